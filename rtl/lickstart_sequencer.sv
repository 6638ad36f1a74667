// ---------------------------------------------------------------------------
// lickstart_sequencer.sv  start-up, restart, tracking and standby sequencer
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_sequencer (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic [5:0]  ratio,
    input  logic        standby,
    input  logic        recalibrate,
    input  logic        manual,
    input  logic [6:0]  manual_coarse,
    input  logic [6:0]  manual_units,
    input  logic [4:0]  manual_trim,
    input  logic [4:0]  manual_presets,
    input  logic [7:0]  manual_band,
    input  logic [2:0]  prop_acquire,
    input  logic [1:0]  prop_wide,
    input  logic [1:0]  prop_narrow,

    output logic        search_start,
    input  logic        search_done,
    input  logic        search_alarm,
    input  logic [6:0]  search_coarse,
    input  logic [6:0]  search_units,
    input  logic [7:0]  band_units,

    input  logic        narrow,
    input  logic        acquiring,
    input  logic [12:0] integral,
    output logic        filter_preset,
    output logic        filter_enable,
    output logic        acquire_skip,
    output logic [12:0] integ_init,

    input  logic        lost_phase,
    input  logic        lost_frequency,
    input  logic        holdover_ref,

    output logic [6:0]  coarse,
    output logic        run_ring,
    output logic        run_div,
    output logic [4:0]  trim,
    output logic [1:0]  div4_start,
    output logic [2:0]  div678_start,
    output logic        clr,
    output logic        gate_en,
    output logic        locked,
    output logic        alarm,
    output logic        monitor_enable,
    output logic        lock_enable,
    output logic        holdover_arm,
    output logic        decision,
    output logic        moving,
    output logic [7:0]  band_step,
    output logic [3:0]  state_code
);

    localparam int         HOLD_CYCLES   = 16;
    localparam int         PRESET_TRIALS = 8;
    localparam logic [6:0] TRACK_LOW     = 7'd8;
    localparam logic [6:0] TRACK_HIGH    = 7'd56;
    localparam logic [6:0] LAND_GUARD    = 7'd2;   // units past the other margin, over a learned step's spread
    localparam int         PIN_BACK      = 16;     // cycles at the clamp before a move back across a new carry
    localparam logic [12:0] FULL         = 13'd4096;  // the integral's clamp, 64.0 units
    localparam int         CLAMP_MOVES   = 2;         // band moves from the clamp before a new search

    typedef enum logic [3:0] {
        HOLD, SEARCH, PRESET, TRIM, START, ACQUIRE, REFINE, RESUME,
        LOCKED, STANDBY, WAKE, REALIGN, ALARM
    } state_t;

    state_t      state;
    logic [4:0]  cycle;
    logic [1:0]  step;
    logic [2:0]  bit_index;
    logic [3:0]  trials;
    logic [5:0]  count;
    logic [4:0]  trim_result;
    logic        early_sampled;
    logic        cold;
    logic        settling;     // a cold start under standby, settling its first band move
    logic        learn;
    logic        pinned;
    logic [3:0]  pin_count;    // cycles at the clamp in ACQUIRE, up to PIN_BACK - 1
    logic [1:0]  clamp_moves;
    logic        at_clamp;
    logic        holdover_last;
    logic        holdover_event;
    logic [5:0]  ratio_last;
    logic [4:0]  presets_kept;
    logic [12:0] mean_kept;
    logic        realigned;

    // Detector decision, sampled half a cycle after it is made
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) early_sampled <= 1'b0;
        else        early_sampled <= early;

    // -----------------------------------------------------------------------
    // Integral presets
    // -----------------------------------------------------------------------
    // An element toggling in lock moves the mean code by half its weight
    // (the unit element 32, the quarter 8 in 1/64 unit), and so do the
    // acquisition's units (32 each). A preset keeps the mean frequency of the
    // gear it leaves.
    logic [12:0] half_wide;
    logic [12:0] half_narrow;
    logic [12:0] half_acquire;
    logic [12:0] mean;
    logic [13:0] band;
    logic [13:0] steps [7];
    logic [6:0]  stepped;
    logic [2:0]  level;
    logic [2:0]  level_up;
    logic [2:0]  level_down;
    logic [13:0] step_up;
    logic [13:0] step_down;
    logic        move_up;
    logic [12:0] move_from;
    logic [13:0] learned;
    logic        fresh;
    logic        clamp_back;
    logic [13:0] bound_step;

    assign half_wide    = 13'({prop_wide[1], 1'b0, prop_wide[0], 3'b000});
    assign half_narrow  = 13'({prop_narrow[1], 1'b0, prop_narrow[0], 3'b000});
    assign half_acquire = half_wide + 13'({prop_acquire, 5'b00000});
    assign mean         = integral + half_narrow;
    assign learned      = move_up ? 14'(move_from) - 14'(integral) : 14'(integral) - 14'(move_from);

    // The step of a band depends mostly on how many bits its carry toggles,
    // because the binary slices do not add up exactly, so a step is learned
    // for each carry length (the trailing ones of the lower code). A carry
    // not yet crossed takes the last step learned, or the search's. On the
    // cycle that the narrow gear returns after a tracking move, the step
    // just measured serves a move back across the same carry at once. A
    // tracking move whose acquisition meets the clamp on the side it came
    // from may only be swinging past a lock code near the bank's end, so it
    // moves back only after PIN_BACK cycles there; it then took a step too
    // small, the step is at least the distance from the integral it left to
    // that clamp, and that is kept for the carry and brings the move back
    // to the integral it left.
    function automatic logic [2:0] carry_length(logic [6:0] code);
        logic [2:0] length;
        length = 3'd0;
        for (int position = 0; position < 7; position++)
            if (code[position] && length == 3'(position))
                length = length + 3'd1;
        return (length == 3'd7) ? 3'd6 : length;
    endfunction

    assign level_up   = carry_length(coarse);
    assign level_down = carry_length(coarse - 7'd1);
    assign fresh      = moving && learn && narrow && !filter_preset && !learned[13] && (learned[12:6] >= 7'd4);
    assign clamp_back = moving && learn && (move_up ? (integral == '0) : (integral == FULL));
    assign bound_step = move_up ? 14'(move_from) : 14'(FULL) - 14'(move_from);
    assign step_up    = (fresh && level_up == level) ? learned
                      : (clamp_back && level_up == level) ? bound_step
                      : stepped[level_up] ? steps[level_up] : band;
    assign step_down  = (fresh && level_down == level) ? learned
                      : (clamp_back && level_down == level) ? bound_step
                      : stepped[level_down] ? steps[level_down] : band;

    function automatic logic [12:0] within_bank(logic signed [15:0] value);
        if (value < 0)
            return '0;
        if (value > 16'sd4096)
            return 13'd4096;
        return 13'(value);
    endfunction

    // A band move goes towards the integral's side of the bank: up from its
    // upper half (the tracking margin at 56 units and the clamp at 64.0),
    // down from its lower half. The integral is offset by the band's step
    // and preset into the acquisition. A tracking move waits until the
    // integral offset by the step lands LAND_GUARD units clear of the new
    // band's other margin: where a step exceeds 48 units the two margins
    // overlap, and a lock code in both would move the band to and fro for
    // as long as the ring stays there; the guard covers the spread of a
    // learned step. In the bank's last unit the move is taken anyway, for a
    // step read high. A move back across the same carry takes the step
    // measured by the move, so it then needs a step over 62 units, where
    // the specification's fine range of 1.2 steps keeps each under 54.
    logic        toward_up;
    logic        move_possible;
    logic signed [15:0] landing;
    logic        lands_clear;
    logic        track;
    logic [6:0]  move_coarse;
    logic [2:0]  move_level;
    logic [12:0] move_init;

    assign toward_up     = (integral >= 13'd2048);
    assign move_possible = toward_up ? (coarse != 7'd127) : (coarse != 7'd0);
    assign landing       = toward_up ? $signed({3'b0, integral}) - $signed({2'b0, step_up})
                                     : $signed({3'b0, integral}) + $signed({2'b0, step_down});
    assign lands_clear   = toward_up ? (landing >= $signed({3'b0, TRACK_LOW + LAND_GUARD, 6'b0}))
                                     : (landing < $signed({3'b0, TRACK_HIGH - LAND_GUARD, 6'b0}));
    assign track         = (integral[12:6] >= TRACK_HIGH || integral[12:6] < TRACK_LOW) && move_possible
                           && (lands_clear || integral[12:6] >= 7'd63 || integral[12:6] == 7'd0);
    assign move_coarse   = toward_up ? coarse + 7'd1 : coarse - 7'd1;
    assign move_level    = toward_up ? level_up : level_down;
    assign move_init     = toward_up
                           ? within_bank($signed({3'b0, mean}) - $signed({2'b0, step_up}) - $signed({3'b0, half_acquire}))
                           : within_bank($signed({3'b0, mean}) + $signed({2'b0, step_down}) - $signed({3'b0, half_acquire}));

    // -----------------------------------------------------------------------
    // Mean code over a stop
    // -----------------------------------------------------------------------
    // A running filter's mean is its integral plus half the weight that its
    // phase toggles, and a preset not yet loaded adds that of the phase it
    // will start in. REALIGN holds the filter at the mean kept on entry. A
    // wake goes back into the acquisition if the filter was acquiring, so
    // that an interrupted move keeps its pull-in, and into the wide gear
    // otherwise.
    logic [12:0] half_running;
    logic [12:0] current_mean;
    logic        resume_acquire;
    logic [12:0] wake_init;

    assign half_running   = narrow ? half_narrow : (acquiring ? half_acquire : half_wide);
    assign current_mean   = (state == REALIGN) ? mean_kept
                          : filter_preset      ? integ_init + (acquire_skip ? half_wide : half_acquire)
                          :                      integral + half_running;
    assign resume_acquire = (state != REALIGN) && (filter_preset ? !acquire_skip : acquiring);
    assign wake_init      = within_bank($signed({3'b0, current_mean})
                                        - $signed({3'b0, resume_acquire ? half_acquire : half_wide}));

    // -----------------------------------------------------------------------
    // Trial restarts
    // -----------------------------------------------------------------------
    // A restart takes four reference cycles. Step 0 drops run, so the
    // retimer holds the ring and dividers on the next edge. Step 1 raises
    // run, so they are released one edge later, and the first divided edge
    // meets the reference on the edge after. Its decision is sampled on the
    // falling edge and read at step 0 of the next trial.
    logic trial_end;

    assign trial_end      = (step == 2'd0) && (cycle != 0);
    assign holdover_event = holdover_ref & ~holdover_last;

    // div678 first sets div on ck4 edge start + 1 after its release, but a
    // held state with the counter's top bit set skips the states that the
    // modulus leaves out, so at moduli 6 and 7 the starts 4 to 7 come
    // 8 - modulus ck4 edges sooner (div678 bench, first edges). The presets
    // invert that table for a first divided edge on ring edge edges, and
    // edges_for reads it back from any presets, a manual start's included.
    function automatic logic [4:0] presets_for(logic [5:0] edges, logic [5:0] ring_ratio);
        logic [5:0] earlier;
        logic [2:0] quarter;
        earlier = edges - 6'd1;
        quarter = earlier[4:2];
        if (quarter >= 3'd4)
            quarter = quarter + 3'(6'd8 - 6'(ring_ratio[5:2]));
        return {quarter, earlier[1:0]};
    endfunction

    function automatic logic [5:0] edges_for(logic [4:0] presets, logic [5:0] ring_ratio);
        logic [2:0] quarter;
        quarter = presets[4:2];
        if (quarter[2])
            quarter = quarter - 3'(6'd8 - 6'(ring_ratio[5:2]));
        return {1'b0, quarter, presets[1:0]} + 6'd1;
    endfunction

    // REALIGN's trials count ring edges modulo the ratio, because with the
    // ring running a first divided edge on ring edge edges - ratio is
    // followed by one on ring edge edges, which meets the same reference.
    function automatic logic [5:0] realign_first(logic [5:0] edges, logic [5:0] ring_ratio);
        return (edges + 6'd3 > ring_ratio) ? edges + 6'd3 - ring_ratio : edges + 6'd3;
    endfunction

    function automatic logic [5:0] earlier_edge(logic [5:0] edges, logic [5:0] ring_ratio);
        return (edges <= 6'd1) ? ring_ratio : edges - 6'd1;
    endfunction

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state         <= HOLD;
            cycle         <= '0;
            step          <= '0;
            bit_index     <= '0;
            trials        <= '0;
            count         <= '0;
            trim_result   <= '0;
            cold          <= 1'b0;
            settling      <= 1'b0;
            search_start  <= 1'b0;
            filter_preset <= 1'b1;
            filter_enable <= 1'b0;
            acquire_skip  <= 1'b0;
            integ_init    <= 13'd2048;
            coarse        <= 7'd64;
            run_ring      <= 1'b0;
            run_div       <= 1'b0;
            trim          <= '0;
            div4_start    <= '0;
            div678_start  <= '0;
            clr           <= 1'b1;
            gate_en       <= 1'b0;
            locked        <= 1'b0;
            alarm         <= 1'b0;
            holdover_last <= 1'b0;
            ratio_last    <= '0;
            presets_kept  <= '0;
            mean_kept     <= '0;
            realigned     <= 1'b0;
            band          <= '0;
            stepped       <= '0;
            level         <= '0;
            for (int index = 0; index < 7; index++)
                steps[index] <= '0;
            moving        <= 1'b0;
            move_up       <= 1'b0;
            move_from     <= '0;
            learn         <= 1'b0;
            pinned        <= 1'b0;
            pin_count     <= '0;
            clamp_moves   <= '0;
        end else begin
            search_start  <= 1'b0;
            holdover_last <= holdover_ref;
            ratio_last    <= ratio;
            pinned        <= (state == ACQUIRE) && at_clamp && !filter_preset && !pinned;
            if (state != ACQUIRE || !at_clamp || filter_preset)
                pin_count <= '0;
            else if (pin_count != 4'(PIN_BACK - 1))
                pin_count <= pin_count + 4'd1;
            if (state != REFINE && state != RESUME && state != ACQUIRE)
                settling <= 1'b0;
            step          <= step + 2'd1;
            if (cycle != 5'd31)
                cycle <= cycle + 5'd1;

            if (recalibrate || (ratio != ratio_last && state != HOLD)) begin
                state         <= HOLD;
                cycle         <= '0;
                run_ring      <= 1'b0;
                run_div       <= 1'b0;
                clr           <= 1'b1;
                filter_enable <= 1'b0;
                filter_preset <= 1'b1;
                gate_en       <= 1'b0;
                locked        <= 1'b0;
                alarm         <= 1'b0;
                moving        <= 1'b0;
                learn         <= 1'b0;
                clamp_moves   <= '0;
            end else
                case (state)
                    // ring and dividers held, counter cleared
                    HOLD: begin
                        run_ring      <= 1'b0;
                        run_div       <= 1'b0;
                        clr           <= 1'b1;
                        filter_preset <= 1'b1;
                        filter_enable <= 1'b0;
                        integ_init    <= 13'd2048;
                        if (manual) begin
                            // Manual start, held while standby is requested.
                            // WAKE is entered at step 1, so it releases the
                            // ring on the next edge. clr drops here because
                            // the monitor and the lock detector need cntfe
                            // counting once locked.
                            if (!standby) begin
                                state         <= WAKE;
                                step          <= 2'd1;
                                coarse        <= manual_coarse;
                                trim          <= manual_trim;
                                {div678_start, div4_start} <= manual_presets;
                                band          <= {manual_band, 6'b000000};
                                stepped       <= '0;
                                acquire_skip  <= 1'b1;
                                clr           <= 1'b0;
                                integ_init    <= within_bank($signed({3'b0, manual_units, 6'b100000})
                                                             + $signed({3'b0, half_narrow})
                                                             - $signed({3'b0, half_wide}));
                            end
                        end else if (cycle == 5'(HOLD_CYCLES - 1)) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                            run_ring     <= 1'b1;
                            run_div      <= 1'b1;
                            trim         <= '0;
                            clr          <= 1'b0;
                        end
                    end

                    // The filter is held in preset, so its fine code is the
                    // search's.
                    SEARCH: begin
                        run_ring      <= 1'b1;
                        run_div       <= 1'b1;
                        filter_preset <= 1'b1;
                        filter_enable <= 1'b0;
                        gate_en       <= 1'b0;
                        locked        <= 1'b0;
                        coarse        <= search_coarse;
                        integ_init    <= {search_units, 6'b000000};
                        if (search_done) begin
                            if (search_alarm) begin
                                state <= ALARM;
                                alarm <= 1'b1;
                            end else begin
                                band         <= {band_units, 6'b000000};
                                stepped      <= '0;
                                state        <= PRESET;
                                count        <= ratio;
                                trials       <= '0;
                                trim         <= '0;
                                {div678_start, div4_start} <= presets_for(ratio, ratio);
                                step         <= '0;
                                cycle        <= '0;
                            end
                        end
                    end

                    // Presets by trial restarts at the least trim, from the
                    // latest first divided edge down, until the edge is early.
                    PRESET: begin
                        run_ring <= (step != 2'd0);
                        run_div  <= (step != 2'd0);
                        if (trial_end) begin
                            if (early_sampled) begin
                                state       <= TRIM;
                                bit_index   <= 3'd4;
                                trim_result <= '0;
                                trim        <= 5'b10000;
                                cycle       <= '0;
                            end else if (trials == 4'(PRESET_TRIALS - 1)) begin
                                state <= ALARM;
                                alarm <= 1'b1;
                            end else begin
                                count  <= count - 6'd1;
                                {div678_start, div4_start} <= presets_for(count - 6'd1, ratio);
                                trials <= trials + 4'd1;
                            end
                        end
                    end

                    // Trim by successive approximation: an early edge keeps
                    // the bit, because more delay moves the edge later. A
                    // cold start under a standby request rests in STANDBY
                    // once the trim is refined. If its integral ends in a
                    // tracking margin, it first resumes with the gate
                    // closed, takes the band move and rests once the narrow
                    // gear returns, so that the wake does not move the band
                    // within the restart's first compared edges.
                    TRIM, REFINE: begin
                        run_ring      <= (step != 2'd0);
                        run_div       <= (step != 2'd0);
                        filter_enable <= 1'b0;
                        if (trial_end) begin
                            if (bit_index == 3'd0) begin
                                trim  <= early_sampled ? trim : trim_result;
                                if (state == TRIM)
                                    state <= START;
                                else if (standby && !track)
                                    state <= STANDBY;
                                else begin
                                    state    <= RESUME;
                                    settling <= standby;
                                end
                                step  <= '0;
                                cycle <= '0;
                            end else begin
                                trim_result <= early_sampled ? trim : trim_result;
                                trim        <= (early_sampled ? trim : trim_result) | (5'd1 << (bit_index - 3'd1));
                                bit_index   <= bit_index - 3'd1;
                            end
                        end
                    end

                    // Phase-aligned restart: into the acquisition after the
                    // search, into the wide gear after refinement, and after
                    // standby or a manual start from the preset that STANDBY
                    // or HOLD left.
                    START, RESUME, WAKE:
                        if (state != START && standby && !settling) begin
                            state         <= STANDBY;
                            gate_en       <= 1'b0;
                            filter_enable <= 1'b0;
                            cycle         <= '0;
                            learn         <= 1'b0;
                        end else if (step == 2'd0) begin
                            run_ring      <= 1'b0;
                            run_div       <= 1'b0;
                            filter_preset <= 1'b1;
                            filter_enable <= 1'b0;
                            if (state == START) begin
                                acquire_skip <= 1'b0;
                                integ_init   <= within_bank($signed({3'b0, search_units, 6'b0})
                                                            - $signed({3'b0, half_acquire}));
                            end else if (state == RESUME) begin
                                acquire_skip <= 1'b1;
                                integ_init   <= within_bank($signed({3'b0, mean}) - $signed({3'b0, half_wide}));
                            end
                        end else begin
                            run_ring      <= 1'b1;
                            run_div       <= 1'b1;
                            clr           <= 1'b0;
                            filter_preset <= 1'b0;
                            filter_enable <= 1'b1;
                            gate_en       <= (state == WAKE);
                            cold          <= (state == START);
                            state         <= ACQUIRE;
                        end

                    // Narrow gear: after the cold start's acquisition on to
                    // refinement, after any other restart into lock (refinement's,
                    // a wake, the reference's return, a band move or the
                    // fallback from a loss of lock) into tracking. Outside the
                    // cold start a standby request, the holdover detector and
                    // the loss-of-lock detector are acted on, in that order.
                    // An integral that sits at its clamp moves the band one
                    // towards the clamp's side while a band is left and the
                    // moves from the clamp are fewer than CLAMP_MOVES; else a
                    // new search, or in the cold start, whose search has just
                    // run, the alarm.
                    ACQUIRE: begin
                        filter_preset <= 1'b0;
                        if (cold && narrow && !filter_preset) begin
                            state       <= REFINE;
                            bit_index   <= 3'd4;
                            trim_result <= '0;
                            trim        <= 5'b10000;
                            step        <= '0;
                            cycle       <= '0;
                            moving      <= 1'b0;
                            clamp_moves <= '0;
                        end else if (!cold && standby && !settling) begin
                            state         <= STANDBY;
                            gate_en       <= 1'b0;
                            filter_enable <= 1'b0;
                            cycle         <= '0;
                            learn         <= 1'b0;
                        end else if (!cold && holdover_event) begin
                            state         <= REALIGN;
                            filter_enable <= 1'b0;
                            step          <= '0;
                            cycle         <= '0;
                            mean_kept     <= current_mean;
                            presets_kept  <= {div678_start, div4_start};
                            moving        <= 1'b0;
                            learn         <= 1'b0;
                        end else if (!cold && (lost_phase || lost_frequency)) begin
                            state         <= SEARCH;
                            search_start  <= 1'b1;
                            filter_enable <= 1'b0;
                            gate_en       <= 1'b0;
                            moving        <= 1'b0;
                            learn         <= 1'b0;
                            clamp_moves   <= '0;
                        end else if (!cold && narrow && !filter_preset) begin
                            clamp_moves <= '0;
                            // Back in the narrow gear after a tracking move: the
                            // integral's change is that band's step, taken for
                            // the next move.
                            if (fresh) begin
                                band           <= learned;
                                steps[level]   <= learned;
                                stepped[level] <= 1'b1;
                            end
                            // An integral already in a tracking margin moves on
                            // at once, so locked does not rise for one cycle.
                            if (track) begin
                                coarse        <= move_coarse;
                                level         <= move_level;
                                integ_init    <= move_init;
                                moving        <= 1'b1;
                                learn         <= 1'b1;
                                move_up       <= toward_up;
                                move_from     <= integral;
                                filter_preset <= 1'b1;
                                acquire_skip  <= 1'b0;
                            end else if (settling && standby) begin
                                state         <= STANDBY;
                                filter_enable <= 1'b0;
                                cycle         <= '0;
                                moving        <= 1'b0;
                                learn         <= 1'b0;
                            end else begin
                                state   <= LOCKED;
                                gate_en <= 1'b1;
                                locked  <= 1'b1;
                                moving  <= 1'b0;
                                learn   <= 1'b0;
                            end
                        end else if (at_clamp && !filter_preset && (clamp_back ? pin_count == 4'(PIN_BACK - 1) : pinned)) begin
                            if (clamp_moves != 2'(CLAMP_MOVES) && move_possible) begin
                                if (clamp_back) begin
                                    steps[level]   <= bound_step;
                                    stepped[level] <= 1'b1;
                                end
                                clamp_moves   <= clamp_moves + 2'd1;
                                coarse        <= move_coarse;
                                level         <= move_level;
                                integ_init    <= move_init;
                                moving        <= 1'b1;
                                learn         <= 1'b0;
                                move_up       <= toward_up;
                                move_from     <= integral;
                                filter_preset <= 1'b1;
                                acquire_skip  <= 1'b0;
                            end else if (cold) begin
                                state         <= ALARM;
                                alarm         <= 1'b1;
                                moving        <= 1'b0;
                            end else begin
                                state         <= SEARCH;
                                search_start  <= 1'b1;
                                filter_enable <= 1'b0;
                                gate_en       <= 1'b0;
                                moving        <= 1'b0;
                                learn         <= 1'b0;
                                clamp_moves   <= '0;
                            end
                        end
                    end

                    // Tracking in the narrow gear. A fine code near either end
                    // moves the coarse code one band and offsets the integral
                    // by the band's measured step, and the filter reacquires
                    // from there in ACQUIRE with locked low. A loss of lock in
                    // phase falls back into the acquisition with the gate
                    // open, from the same mean code, because the wide gear's
                    // integral slews too slowly for a supply step of 0.5 mV;
                    // a loss in frequency (the monitor) starts a new search.
                    LOCKED: begin
                        filter_preset <= 1'b0;
                        acquire_skip  <= 1'b0;
                        clamp_moves   <= '0;
                        if (standby || holdover_event || lost_phase || lost_frequency) begin
                            moving <= 1'b0;
                            learn  <= 1'b0;
                        end
                        if (standby) begin
                            state         <= STANDBY;
                            gate_en       <= 1'b0;
                            locked        <= 1'b0;
                            filter_enable <= 1'b0;
                            cycle         <= '0;
                        end else if (holdover_event) begin
                            state         <= REALIGN;
                            filter_enable <= 1'b0;
                            locked        <= 1'b0;
                            step          <= '0;
                            cycle         <= '0;
                            mean_kept     <= current_mean;
                            presets_kept  <= {div678_start, div4_start};
                        end else if (lost_frequency) begin
                            state         <= SEARCH;
                            search_start  <= 1'b1;
                            filter_enable <= 1'b0;
                            gate_en       <= 1'b0;
                            locked        <= 1'b0;
                        end else if (lost_phase) begin
                            state         <= ACQUIRE;
                            cold          <= 1'b0;
                            locked        <= 1'b0;
                            filter_preset <= 1'b1;
                            integ_init    <= within_bank($signed({3'b0, mean}) - $signed({3'b0, half_acquire}));
                        end else if (narrow && !filter_preset && track) begin
                            state         <= ACQUIRE;
                            locked        <= 1'b0;
                            coarse        <= move_coarse;
                            level         <= move_level;
                            integ_init    <= move_init;
                            moving        <= 1'b1;
                            learn         <= 1'b1;
                            move_up       <= toward_up;
                            move_from     <= integral;
                            filter_preset <= 1'b1;
                        end
                    end

                    // The gate closes first, and the ring and dividers are
                    // held two cycles later with every code kept. The filter
                    // is held in preset at the wake's integral from the first
                    // cycle. cntfe is cleared with the hold, because with ck4
                    // resting it would keep its state only dynamically. A hold
                    // waits while holdover is high, so that the dividers run
                    // until the detector has seen the reference back. A wake
                    // after ALARM returns to it.
                    STANDBY: begin
                        gate_en       <= 1'b0;
                        locked        <= 1'b0;
                        filter_enable <= 1'b0;
                        if (cycle == 5'd0) begin
                            filter_preset <= 1'b1;
                            integ_init    <= wake_init;
                            acquire_skip  <= !resume_acquire;
                        end
                        if (cycle == 5'd2) begin
                            if (holdover_ref)
                                cycle <= cycle;
                            else begin
                                run_ring <= 1'b0;
                                run_div  <= 1'b0;
                                clr      <= 1'b1;
                            end
                        end
                        if (cycle > 5'd3 && !standby) begin
                            if (alarm)
                                state <= ALARM;
                            else
                                state <= WAKE;
                            step <= '0;
                        end
                    end

                    // Reference back after holdover. The presets in force
                    // were found for a restart, whose first ring edge comes
                    // a trim delay and the ring's start delay after the
                    // release, so with the ring running they bring the
                    // divided edge back 1 to 2.6 ring periods early. Trials
                    // of the dividers alone, timed as PRESET's, step from
                    // the restart's count plus three one ring edge earlier
                    // until the decision is early, with the gate open and
                    // the filter held at the kept mean code. The early
                    // trial's dividers run on, up to a ring period early, and
                    // the filter starts in its acquisition, because the wide
                    // gear's pull-in from a whole period runs long enough to
                    // trip the loss-of-lock detector. The trials wait, with
                    // the dividers running, until holdover falls, and a
                    // second gap sets it again and starts them over, because
                    // a decision taken across a gap is meaningless. A
                    // standby request restores the restart's presets for the
                    // wake.
                    REALIGN: begin
                        filter_enable <= 1'b0;
                        run_div       <= (step != 2'd0);
                        if (standby) begin
                            state         <= STANDBY;
                            gate_en       <= 1'b0;
                            cycle         <= '0;
                            run_div       <= 1'b1;
                            filter_preset <= 1'b1;
                            acquire_skip  <= 1'b1;
                            integ_init    <= within_bank($signed({3'b0, mean_kept}) - $signed({3'b0, half_wide}));
                            {div678_start, div4_start} <= presets_kept;
                        end else if (holdover_ref) begin
                            cycle         <= '0;
                            step          <= '0;
                            run_div       <= 1'b1;
                            realigned     <= 1'b0;
                            filter_preset <= 1'b1;
                            acquire_skip  <= 1'b1;
                            integ_init    <= mean_kept;
                        end else if (cycle == 5'd0) begin
                            realigned     <= 1'b0;
                            count         <= realign_first(edges_for(presets_kept, ratio), ratio);
                            {div678_start, div4_start} <= presets_for(realign_first(edges_for(presets_kept,
                                                                      ratio), ratio), ratio);
                            trials        <= '0;
                            filter_preset <= 1'b1;
                            acquire_skip  <= 1'b1;
                            integ_init    <= mean_kept;
                        end else if (realigned) begin
                            realigned     <= 1'b0;
                            filter_preset <= 1'b0;
                            filter_enable <= 1'b1;
                            cold          <= 1'b0;
                            state         <= ACQUIRE;
                        end else if (trial_end) begin
                            if (early_sampled || trials == 4'(PRESET_TRIALS - 1)) begin
                                run_div       <= 1'b1;
                                realigned     <= 1'b1;
                                acquire_skip  <= 1'b0;
                                {div678_start, div4_start} <= presets_kept;
                                integ_init    <= within_bank($signed({3'b0, mean_kept}) - $signed({3'b0, half_acquire}));
                            end else begin
                                count  <= earlier_edge(count, ratio);
                                {div678_start, div4_start} <= presets_for(earlier_edge(count, ratio), ratio);
                                trials <= trials + 4'd1;
                            end
                        end
                    end

                    ALARM: begin
                        alarm         <= 1'b1;
                        gate_en       <= 1'b0;
                        locked        <= 1'b0;
                        filter_enable <= 1'b0;
                        if (standby) begin
                            state <= STANDBY;
                            cycle <= '0;
                        end
                    end

                    default:
                        state <= HOLD;
                endcase
        end

    // The loss-of-lock detector watches every restart into lock but the cold
    // start's first acquisition, and the holdover detector REALIGN as well;
    // the monitor's windows run in tracking only.
    assign at_clamp       = (integral == '0) || (integral == FULL);
    assign monitor_enable = (state == LOCKED) & ~holdover_ref;
    assign lock_enable    = ((state == LOCKED) | ((state == ACQUIRE) & ~cold)) & ~holdover_ref;
    assign holdover_arm   = (state == LOCKED) | ((state == ACQUIRE) & ~cold) | (state == REALIGN);
    assign decision       = early_sampled;
    assign band_step      = band[13:6];
    assign state_code     = state;

endmodule
