// ---------------------------------------------------------------------------
// lickstart_filter.sv  proportional-integral bang-bang loop filter
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_filter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        preset,
    input  logic        run,
    input  logic        early,
    input  logic [12:0] integ_init,
    input  logic [5:0]  ki_acquire,
    input  logic [5:0]  ki_wide,
    input  logic [5:0]  ki_narrow,
    input  logic [2:0]  prop_acquire,
    input  logic [1:0]  prop_wide,
    input  logic [1:0]  prop_narrow,
    input  logic [4:0]  acquire_changes,
    input  logic [4:0]  gear_changes,
    input  logic        narrow_force,
    output logic [63:0] fine,
    output logic [1:0]  prop,
    output logic        narrow,
    output logic        acquiring,
    output logic [12:0] integral
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam int          UNITS    = 64;
    localparam int          WINDOW   = 16;
    localparam logic [12:0] FULL     = 13'd4096;   // 64.0 units
    localparam logic [12:0] HALF     = 13'd32;     // half a unit

    // -----------------------------------------------------------------------
    // Decision pipeline
    // -----------------------------------------------------------------------
    logic       early_sampled;
    logic       decision;
    logic [2:0] run_history;
    logic       active;
    logic       step;
    logic       load;

    // Sampled on the falling edge, half a cycle after the detector decides,
    // so that its output latch has settled.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) early_sampled <= 1'b0;
        else        early_sampled <= early;

    // A decision is applied two rising edges after it was made, and only when
    // the loop was active (run high, preset low) from the edge before it to the
    // edge that applies it. This drops the decision of the release edge and
    // those in flight at a stop.
    assign active = run & ~preset;
    assign step   = active & (&run_history);
    assign load   = preset | step;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            decision    <= 1'b0;
            run_history <= '0;
        end else begin
            decision    <= early_sampled;
            run_history <= {run_history[1:0], active};
        end

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    logic [5:0]        accumulator;
    logic [WINDOW-2:0] history;
    logic [WINDOW-2:0] history_valid;
    logic [4:0]        changes_seen;
    logic              started;
    logic              narrow_held;

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------
    logic [WINDOW-1:0]  window;
    logic [WINDOW-1:0]  window_valid;
    logic [WINDOW-2:0]  flips;
    logic [WINDOW-2:0]  history_next;
    logic [WINDOW-2:0]  history_valid_next;
    logic [4:0]         changes;
    logic [4:0]         changes_seen_next;
    logic               acquired;
    logic               acquire_step;
    logic               acquiring_next;
    logic               shift;
    logic               gear;
    logic [5:0]         step_size;
    logic [5:0]         half_wide;
    logic [5:0]         half_narrow;
    logic signed [9:0]  bump;
    logic signed [14:0] total;
    logic [12:0]        integral_next;
    logic [5:0]         fraction;
    logic [6:0]         whole;
    logic [5:0]         accumulator_next;
    logic               carry;
    logic [6:0]         boosted;
    logic [6:0]         units;
    logic [63:0]        fine_next;
    logic [1:0]         prop_next;

    // sign changes in the window
    assign window             = {history, decision};
    assign window_valid       = {history_valid, 1'b1};
    assign flips              = (window[WINDOW-1:1] ^ window[WINDOW-2:0]) & window_valid[WINDOW-1:1];
    assign history_next       = (preset | acquired) ? '0 : window[WINDOW-2:0];
    assign history_valid_next = (preset | acquired) ? '0 : window_valid[WINDOW-2:0];

    always_comb begin
        changes = '0;
        for (int k = 0; k < WINDOW - 1; k++)
            changes += 5'(flips[k]);
    end

    // Acquisition, the first phase of the wide gear, starts at a preset and
    // ends on the step that completes acquire_changes sign changes. That step
    // is applied with the wide gear's own gains.
    assign changes_seen_next = preset ? 5'd0 : changes_seen + 5'(acquiring & flips[0]);
    assign acquired          = step & acquiring & (changes_seen_next >= acquire_changes);
    assign acquire_step      = acquiring & ~acquired;
    assign acquiring_next    = preset ? (acquire_changes != 5'd0) & ~narrow_force : acquire_step;

    // gear for this step
    assign shift = step & ~narrow & ~acquiring & (gear_changes != 5'd0) & (changes >= gear_changes);
    assign gear  = preset ? narrow_force : (narrow | shift);

    // The bump keeps the mean capacitance across a change of gains. An element
    // toggles with a mean of half its weight (prop[1] 64, prop[0] 16 in 1/64
    // unit), and so do the acquisition's fine units (32 each).
    assign half_wide   = {prop_wide[1], 1'b0, prop_wide[0], 3'b000};
    assign half_narrow = {prop_narrow[1], 1'b0, prop_narrow[0], 3'b000};

    always_comb
        if (shift)
            bump = 10'(half_wide) - 10'(half_narrow);
        else if (acquired)
            bump = 10'({prop_acquire, 5'b00000});
        else
            bump = 10'sd0;

    // integral
    assign step_size = gear ? ki_narrow : (acquire_step ? ki_acquire : ki_wide);
    assign total     = 15'($signed({2'b00, integral})) + 15'(bump)
                     + (decision ? 15'($signed({9'b0, step_size})) : -15'($signed({9'b0, step_size})));

    always_comb
        if (preset)
            integral_next = (integ_init > FULL) ? FULL : integ_init;
        else if (total < 0)
            integral_next = '0;
        else if (total > 15'($signed({2'b00, FULL})))
            integral_next = FULL;
        else
            integral_next = 13'(total);

    // Unit count. The wide gear rounds half up, and the narrow gear adds the
    // sigma-delta carry of the fraction, which needs no clamp because the
    // fraction is zero at 64.0. While acquiring, an early decision adds
    // prop_acquire units, and a count above 64 turns every unit on.
    assign fraction = integral_next[5:0];
    assign whole    = integral_next[12:6];

    always_comb begin
        if (preset || !gear)
            {carry, accumulator_next} = 7'd0;
        else
            {carry, accumulator_next} = {1'b0, accumulator} + {1'b0, fraction};

        boosted = 7'((integral_next + HALF) >> 6)
                + ((!preset && acquire_step && decision) ? 7'(prop_acquire) : 7'd0);

        if (gear)
            units = whole + 7'(carry);
        else
            units = boosted;

        for (int i = 0; i < UNITS; i++)
            fine_next[i] = (7'(i) < units);

        prop_next = preset ? 2'b00 : ((gear ? prop_narrow : prop_wide) & {2{decision}});
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            integral      <= '0;
            accumulator   <= '0;
            history       <= '0;
            history_valid <= '0;
            acquiring     <= 1'b0;
            changes_seen  <= '0;
            fine          <= '0;
            prop          <= '0;
        end else if (load) begin
            integral      <= integral_next;
            accumulator   <= accumulator_next;
            history       <= history_next;
            history_valid <= history_valid_next;
            acquiring     <= acquiring_next;
            changes_seen  <= changes_seen_next;
            fine          <= fine_next;
            prop          <= prop_next;
        end

    // The gear follows narrow_force from reset until the first clock edge,
    // because the kit's flow has no cell for an asynchronous load.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            started     <= 1'b0;
            narrow_held <= 1'b0;
        end else begin
            started <= 1'b1;
            if (load || !started)
                narrow_held <= gear;
        end

    assign narrow = started ? narrow_held : narrow_force;

endmodule
