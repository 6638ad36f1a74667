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

    localparam int         SETTLE   = 4;
    localparam logic [6:0] MIDDLE   = 7'd32;
    localparam logic [6:0] EDGE_LOW = 7'd8;
    localparam logic [6:0] EDGE_TOP = 7'd56;

    typedef enum logic [3:0] {
        IDLE, SETTLING, COUNTING, COARSE_TRIAL, FINE_FIRST, BAND, CHECK, FINE_SECOND, MOVE, FINISHED
    } state_t;

    state_t             state;
    state_t             judge;
    logic [5:0]         wait_cycles;
    logic [7:0]         window_cycles;
    logic [7:0]         cycle;
    logic [11:0]        sum;
    logic [2:0]         bit_index;
    logic [6:0]         trial;
    logic               moved;
    logic signed [12:0] first_error;
    logic signed [12:0] error;
    logic signed [12:0] target;
    logic [12:0]        gain;
    logic signed [11:0] offset;
    logic signed [11:0] remaining;
    logic signed [8:0]  bands;
    logic [6:0]         base;
    logic signed [8:0]  first_units;
    logic signed [8:0]  second_units;
    logic signed [11:0] band_step;

    // -----------------------------------------------------------------------
    // Gain and error
    // -----------------------------------------------------------------------
    // fine_gain holds the fine units of one ck4 edge in a 128-cycle count at
    // ratio 32, in 1/16 unit. An edge is a larger share at a lower ratio.
    always_comb
        case (ratio)
            6'd24:   gain = 13'(fine_gain) * 13'd43 >> 5;
            6'd28:   gain = 13'(fine_gain) * 13'd37 >> 5;
            default: gain = 13'(fine_gain);
        endcase

    assign target = $signed(13'(14'(window_cycles) * 14'(ratio) >> 2));
    assign error  = $signed({1'b0, sum}) - target;

    // Units for an error, in the window that counted it: 64 cycles weigh an
    // edge twice. Rounded to the nearest unit. The gain is an argument,
    // because a simulator re-evaluates a continuous assignment only on the
    // function's arguments, and a change of sel with a first error of zero
    // left first_units unknown.
    function automatic logic signed [11:0] correction(logic signed [12:0] edge_error, logic [7:0] cycles,
                                                      logic [12:0] edge_gain);
        logic signed [25:0] scaled;
        scaled = 26'(edge_error) * $signed({1'b0, edge_gain});
        if (cycles == 8'd64)
            scaled = scaled <<< 1;
        return 12'((scaled + 26'sd8) >>> 4);
    endfunction

    assign first_units  = 9'($signed({2'b00, MIDDLE})) + 9'(correction(first_error, 8'd64, gain));
    assign second_units = 9'($signed({2'b00, units})) + 9'(correction(error, 8'd128, gain));
    assign band_step    = correction((base == 7'd127) ? error - first_error : first_error - error, 8'd64, gain);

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
            moved         <= 1'b0;
            first_error   <= '0;
            remaining     <= '0;
            bands         <= '0;
            base          <= '0;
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
                moved         <= 1'b0;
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
                    // capacitance slows the ring.
                    COARSE_TRIAL: begin
                        if (error > 0)
                            trial <= coarse;
                        if (bit_index == 3'd0) begin
                            coarse        <= (error > 0) ? coarse : trial;
                            judge         <= FINE_FIRST;
                            window_cycles <= 8'd64;
                            state         <= SETTLING;
                        end else begin
                            coarse        <= ((error > 0) ? coarse : trial) | (7'd1 << (bit_index - 3'd1));
                            window_cycles <= (bit_index > 3'd3) ? 8'd16 : 8'd64;
                            bit_index     <= bit_index - 3'd1;
                            state         <= SETTLING;
                        end
                        wait_cycles <= 6'(SETTLE);
                    end

                    // First fine count at the middle code, then one band up
                    // (down from the top code) to measure the band's step.
                    // A search that has moved its band already knows it.
                    FINE_FIRST: begin
                        first_error <= error;
                        base        <= coarse;
                        if (moved)
                            state <= CHECK;
                        else begin
                            coarse      <= (coarse == 7'd127) ? coarse - 7'd1 : coarse + 7'd1;
                            judge       <= BAND;
                            state       <= SETTLING;
                            wait_cycles <= 6'(SETTLE);
                        end
                    end

                    BAND: begin
                        coarse     <= base;
                        band_units <= (band_step < 0) ? 8'd0 : 8'(band_step);
                        state      <= CHECK;
                    end

                    CHECK:
                        if (first_units < $signed({2'b00, EDGE_LOW}) || first_units > $signed({2'b00, EDGE_TOP})) begin
                            remaining <= 12'(first_units) - 12'($signed({5'b0, MIDDLE}));
                            bands     <= '0;
                            state     <= MOVE;
                        end else begin
                            units         <= 7'(first_units);
                            judge         <= FINE_SECOND;
                            window_cycles <= 8'd128;
                            state         <= SETTLING;
                            wait_cycles   <= 6'(SETTLE);
                        end

                    // Bands for the measured error, nearest first: each pass
                    // takes one band's units off the remaining error.
                    MOVE:
                        if (moved || band_units == 8'd0) begin
                            alarm <= 1'b1;
                            state <= FINISHED;
                        end else if (remaining > $signed({5'b0, band_units[7:1]})) begin
                            remaining <= remaining - $signed({4'b0, band_units});
                            bands     <= bands + 9'sd1;
                        end else if (remaining < -$signed({5'b0, band_units[7:1]})) begin
                            remaining <= remaining + $signed({4'b0, band_units});
                            bands     <= bands - 9'sd1;
                        end else if (bands == 0) begin
                            alarm <= 1'b1;
                            state <= FINISHED;
                        end else if ($signed({2'b00, coarse}) + bands < 0
                                  || $signed({2'b00, coarse}) + bands > 9'sd127) begin
                            alarm <= 1'b1;
                            state <= FINISHED;
                        end else begin
                            coarse        <= 7'($signed({2'b00, coarse}) + bands);
                            units         <= MIDDLE;
                            moved         <= 1'b1;
                            judge         <= FINE_FIRST;
                            window_cycles <= 8'd64;
                            state         <= SETTLING;
                            wait_cycles   <= 6'(SETTLE);
                        end

                    FINE_SECOND:
                        if (second_units < $signed({2'b00, EDGE_LOW}) || second_units > $signed({2'b00, EDGE_TOP})) begin
                            remaining <= 12'(second_units) - 12'($signed({5'b0, MIDDLE}));
                            bands     <= '0;
                            state     <= MOVE;
                        end else begin
                            units <= 7'(second_units);
                            state <= FINISHED;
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
