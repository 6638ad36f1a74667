// ---------------------------------------------------------------------------
// lickstart_search.sv  coarse-then-fine band search on cntfe
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_search (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              start,
    input  logic [5:0]        ratio,
    input  logic [7:0]        fine_gain,
    input  logic [3:0]        edges,
    input  logic              valid,
    output logic [6:0]        coarse,
    output logic [6:0]        units,
    output logic [7:0]        band_units,
    output logic              done,
    output logic              alarm
);

    localparam int                 SETTLE   = 4;
    localparam logic         [2:0] LOOKS    = 3'd4;
    localparam logic         [6:0] MIDDLE   = 7'd32;
    localparam logic signed [10:0] CENTRE   = 11'sd32;
    localparam logic signed [10:0] EDGE_LOW = 11'sd8;
    localparam logic signed [10:0] EDGE_TOP = 11'sd56;
    localparam logic signed [10:0] FULL     = 11'sd64;

    typedef enum logic [3:0] {
        IDLE, SETTLING, COUNTING, COARSE_TRIAL, FINE_FIRST, FIRST_COUNTED, BAND, BAND_COUNTED, STEP, LOOK, FINISHED
    } state_t;

    state_t             state;
    state_t             judge;
    logic [5:0]         wait_cycles;
    logic [7:0]         window_cycles;
    logic [7:0]         cycle;
    logic [11:0]        sum;
    logic [2:0]         bit_index;
    logic [6:0]         trial;
    logic signed [12:0] error;
    logic signed [12:0] target;
    logic [12:0]        gain;

    // 64-cycle counts at the fine middle code
    logic signed [12:0] kept_error;
    logic               kept_known;
    logic signed [12:0] dropped_error;
    logic               dropped_known;
    logic signed [12:0] first_error;
    logic signed [12:0] band_error;
    logic               band_known;
    logic [6:0]         base;
    logic [6:0]         neighbour;
    logic signed [10:0] rough_step;
    logic signed [10:0] first_units;
    logic signed [10:0] band_first;

    // 128-cycle looks
    logic [2:0]         looks;
    logic               walked_up;
    logic [6:0]         last_code;
    logic signed [10:0] last_units;
    logic signed [10:0] looked;
    logic signed [10:0] step;
    logic               take_last;
    logic               picked_centred;
    logic               picked_reach;
    logic               going_up;
    logic               further;
    logic               walk;
    logic signed [10:0] offset;
    logic [6:0]         next_units;

    // -----------------------------------------------------------------------
    // Gain and error
    // -----------------------------------------------------------------------
    // fine_gain holds the fine units of one ck4 edge in a 128-cycle count at
    // ratio 32, in 1/16 unit. An edge is a share 32/ratio larger at a lower
    // ratio, and a fine unit a share about 32/ratio smaller of the longer
    // period, less the few per cent that the unit grows with it (model fits
    // at every corner: 1.27 to 1.29 at ratio 28, 1.68 at 24).
    always_comb
        case (ratio)
            6'd24:   gain = 13'(fine_gain) * 13'd54 >> 5;
            6'd28:   gain = 13'(fine_gain) * 13'd41 >> 5;
            default: gain = 13'(fine_gain);
        endcase

    assign target = $signed(13'(14'(window_cycles) * 14'(ratio) >> 2));
    assign error  = $signed({1'b0, sum}) - target;

    // Units for an error, in the window that counted it: 64 cycles weigh an
    // edge twice. Rounded to the nearest unit and held within 255 either
    // way, so a ring far off every band cannot wrap into the bank. The gain
    // is an argument, because a simulator re-evaluates a continuous
    // assignment only on the function's arguments, and a change of sel with
    // a first error of zero left the fine estimate unknown.
    function automatic logic signed [10:0] correction(logic signed [12:0] edge_error, logic [7:0] cycles,
                                                      logic [12:0] edge_gain);
        logic signed [26:0] scaled;
        scaled = 27'(edge_error) * $signed({1'b0, edge_gain});
        if (cycles == 8'd64)
            scaled = scaled <<< 1;
        scaled = (scaled + 27'sd8) >>> 4;
        if (scaled > 27'sd255)
            return 11'sd255;
        if (scaled < -27'sd255)
            return -11'sd255;
        return 11'(scaled);
    endfunction

    function automatic logic signed [10:0] distance(logic signed [10:0] value);
        return (value < CENTRE) ? CENTRE - value : value - CENTRE;
    endfunction

    function automatic logic [6:0] within_bank(logic signed [10:0] value);
        if (value < 0)
            return 7'd0;
        if (value > FULL)
            return 7'(FULL);
        return 7'(value);
    endfunction

    function automatic logic is_centred(logic signed [10:0] value);
        return value >= EDGE_LOW && value <= EDGE_TOP;
    endfunction

    function automatic logic in_reach(logic signed [10:0] value);
        return value >= 0 && value <= FULL;
    endfunction

    assign neighbour   = (base == 7'd127) ? base - 7'd1 : base + 7'd1;
    assign first_units = CENTRE + correction(first_error, 8'd64, gain);
    assign band_first  = CENTRE + correction(band_error, 8'd64, gain);
    assign rough_step  = (base == 7'd127) ? band_first - first_units : first_units - band_first;
    assign looked      = $signed({4'b0, units}) + correction(error, 8'd128, gain);

    // Of two bands looked at, the one nearer the middle is taken. The step
    // is measured between the first two, the second being the next band
    // towards the side where the first lies, and a walk goes on from the
    // later band while it lies further out on the far side, so it never
    // turns back. Each next look starts from the last result offset by the
    // step.
    assign step           = walked_up ? last_units - looked : looked - last_units;
    assign take_last      = distance(last_units) < distance(looked);
    assign picked_centred = take_last ? is_centred(last_units) : is_centred(looked);
    assign picked_reach   = take_last ? in_reach(last_units) : in_reach(looked);
    assign further        = !take_last && (walked_up ? looked > EDGE_TOP : looked < EDGE_LOW);
    assign walk           = looks == 3'd0 || (!picked_centred && further && looks != LOOKS
                                          && (walked_up ? coarse != 7'd127 : coarse != 7'd0));
    assign going_up       = (looks != 3'd0) ? walked_up : (looked > CENTRE && coarse != 7'd127) || coarse == 7'd0;
    assign offset         = (looks == 3'd1) ? step : $signed({3'b0, band_units});
    assign next_units     = within_bank(going_up ? looked - offset : looked + offset);

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            judge         <= IDLE;
            wait_cycles   <= '0;
            window_cycles <= '0;
            cycle         <= '0;
            sum           <= '0;
            bit_index     <= '0;
            trial         <= '0;
            kept_error    <= '0;
            kept_known    <= 1'b0;
            dropped_error <= '0;
            dropped_known <= 1'b0;
            first_error   <= '0;
            band_error    <= '0;
            band_known    <= 1'b0;
            base          <= '0;
            looks         <= '0;
            walked_up     <= 1'b0;
            last_code     <= '0;
            last_units    <= '0;
            coarse        <= 7'd64;
            units         <= MIDDLE;
            band_units    <= '0;
            done          <= 1'b0;
            alarm         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                state         <= SETTLING;
                judge         <= COARSE_TRIAL;
                bit_index     <= 3'd6;
                trial         <= 7'd0;
                coarse        <= 7'd64;
                units         <= MIDDLE;
                window_cycles <= 8'd16;
                wait_cycles   <= 6'(SETTLE);
                kept_known    <= 1'b0;
                dropped_known <= 1'b0;
                looks         <= '0;
                alarm         <= 1'b0;
            end else begin
                case (state)
                    SETTLING:
                        if (wait_cycles != 0)
                            wait_cycles <= wait_cycles - 6'd1;
                        else if (valid) begin
                            state <= COUNTING;
                            cycle <= '0;
                            sum   <= '0;
                        end

                    COUNTING: begin
                        sum   <= sum + 12'(edges);
                        cycle <= cycle + 8'd1;
                        if (cycle == window_cycles - 8'd1)
                            state <= judge;
                    end

                    // Successive approximation, most significant bit first. A
                    // count above the target keeps the bit, because more
                    // capacitance slows the ring. The last trial kept was
                    // counted at the result and the last one dropped one code
                    // above it, so their 64-cycle counts serve the fine search.
                    COARSE_TRIAL: begin
                        if (error > 0) begin
                            trial      <= coarse;
                            kept_error <= error;
                            kept_known <= (window_cycles == 8'd64);
                        end else begin
                            dropped_error <= error;
                            dropped_known <= (window_cycles == 8'd64);
                        end
                        if (bit_index == 3'd0) begin
                            coarse <= (error > 0) ? coarse : trial;
                            base   <= (error > 0) ? coarse : trial;
                            state  <= FINE_FIRST;
                        end else begin
                            coarse        <= ((error > 0) ? coarse : trial) | (7'd1 << (bit_index - 3'd1));
                            window_cycles <= (bit_index > 3'd3) ? 8'd16 : 8'd64;
                            bit_index     <= bit_index - 3'd1;
                            state         <= SETTLING;
                            wait_cycles   <= 6'(SETTLE);
                        end
                    end

                    // 64-cycle counts at the result and one band up (down from
                    // the top code, where no trial was dropped), counted here
                    // only where the trials left none.
                    FINE_FIRST: begin
                        band_error <= dropped_error;
                        band_known <= dropped_known;
                        if (kept_known) begin
                            first_error <= kept_error;
                            state       <= BAND;
                        end else begin
                            judge         <= FIRST_COUNTED;
                            window_cycles <= 8'd64;
                            state         <= SETTLING;
                            wait_cycles   <= 6'(SETTLE);
                        end
                    end

                    FIRST_COUNTED: begin
                        first_error <= error;
                        state       <= BAND;
                    end

                    BAND:
                        if (band_known)
                            state <= STEP;
                        else begin
                            coarse        <= neighbour;
                            judge         <= BAND_COUNTED;
                            window_cycles <= 8'd64;
                            state         <= SETTLING;
                            wait_cycles   <= 6'(SETTLE);
                        end

                    BAND_COUNTED: begin
                        band_error <= error;
                        state      <= STEP;
                    end

                    // The first look goes to whichever of the two bands lies
                    // nearer the middle, at its own fine estimate.
                    STEP: begin
                        band_units <= (rough_step < 0) ? 8'd0 : (rough_step > 11'sd255) ? 8'd255 : 8'(rough_step);
                        if (distance(band_first) < distance(first_units)) begin
                            coarse <= neighbour;
                            units  <= within_bank(band_first);
                        end else begin
                            coarse <= base;
                            units  <= within_bank(first_units);
                        end
                        judge         <= LOOK;
                        window_cycles <= 8'd128;
                        state         <= SETTLING;
                        wait_cycles   <= 6'(SETTLE);
                    end

                    // A 128-cycle count at a band and its fine estimate. A
                    // second look that shows no step means that the bank or
                    // the gain is broken.
                    LOOK: begin
                        if (looks == 3'd1)
                            band_units <= (step < 0) ? 8'd0 : (step > 11'sd255) ? 8'd255 : 8'(step);
                        if (looks == 3'd1 && step <= 0) begin
                            alarm <= 1'b1;
                            state <= FINISHED;
                        end else if (walk) begin
                            looks       <= looks + 3'd1;
                            walked_up   <= going_up;
                            last_code   <= coarse;
                            last_units  <= looked;
                            coarse      <= going_up ? coarse + 7'd1 : coarse - 7'd1;
                            units       <= next_units;
                            state       <= SETTLING;
                            wait_cycles <= 6'(SETTLE);
                        end else begin
                            if (!picked_reach)
                                alarm <= 1'b1;
                            else if (take_last) begin
                                coarse <= last_code;
                                units  <= within_bank(last_units);
                            end else
                                units <= within_bank(looked);
                            state <= FINISHED;
                        end
                    end

                    FINISHED: begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
