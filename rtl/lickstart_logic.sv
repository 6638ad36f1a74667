// ---------------------------------------------------------------------------
// lickstart_logic.sv  control logic top
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_logic (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        early,
    input  logic [7:0]  count,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,
    output logic [6:0]  coarse,
    output logic [63:0] fine,
    output logic [1:0]  prop,
    output logic        run_ring,
    output logic        run_div,
    output logic [4:0]  trim,
    output logic [1:0]  sel,
    output logic [1:0]  div4_start,
    output logic [2:0]  div678_start,
    output logic        clr,
    output logic        gate_en,
    output logic        locked,
    output logic        holdover,
    output logic        alarm
);

    // registers
    logic        standby;
    logic        recalibrate;
    logic        manual;
    logic        selftest;
    logic [6:0]  manual_coarse;
    logic [6:0]  manual_units;
    logic [4:0]  manual_trim;
    logic [4:0]  manual_presets;
    logic [7:0]  manual_band;
    logic [5:0]  ki_acquire;
    logic [5:0]  ki_wide;
    logic [5:0]  ki_narrow;
    logic [2:0]  prop_acquire;
    logic [1:0]  prop_wide;
    logic [1:0]  prop_narrow;
    logic [4:0]  acquire_changes;
    logic [4:0]  gear_changes;
    logic [7:0]  fine_gain;

    // internal
    logic [5:0]        ratio;
    logic [3:0]        edges;
    logic              edges_valid;
    logic [8:0]        monitor_total;
    logic signed [9:0] monitor_error;
    logic              monitor_up;
    logic              monitor_down;
    logic              monitor_slip;
    logic              monitor_done;
    logic              monitor_end;
    logic              monitor_enable;
    logic              lock_enable;
    logic              search_start;
    logic              search_done;
    logic              search_alarm;
    logic [6:0]        search_coarse;
    logic [6:0]        search_units;
    logic [7:0]        band_units;
    logic [7:0]        band_step;
    logic              filter_preset;
    logic              filter_enable;
    logic              acquire_skip;
    logic [12:0]       integ_init;
    logic [12:0]       integral;
    logic              narrow;
    logic              acquiring;
    logic              lost_phase;
    logic              lost_frequency;
    logic              decision;
    logic              holdover_arm;
    logic              holdover_ref;
    logic [3:0]        state_code;
    logic [7:0]        status;
    logic [7:0]        monitor_reading;
    logic              moving;
    logic [5:0]        ki_move;
    logic              selftest_busy;
    logic              selftest_pass;
    logic              selftest_fail;

    always_comb
        case (sel)
            2'd0:    ratio = 6'd24;
            2'd1:    ratio = 6'd28;
            default: ratio = 6'd32;
        endcase

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    assign status = {1'b0, monitor_done, monitor_down, monitor_up, narrow, alarm, holdover_ref, locked};

    always_comb
        if (monitor_error > 10'sd127)
            monitor_reading = 8'd127;
        else if (monitor_error < -10'sd128)
            monitor_reading = 8'h80;
        else
            monitor_reading = 8'(monitor_error);

    lickstart_registers registers (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .sel             (sel),
        .standby         (standby),
        .recalibrate     (recalibrate),
        .manual          (manual),
        .selftest        (selftest),
        .manual_coarse   (manual_coarse),
        .manual_units    (manual_units),
        .manual_trim     (manual_trim),
        .manual_presets  (manual_presets),
        .manual_band     (manual_band),
        .ki_acquire      (ki_acquire),
        .ki_wide         (ki_wide),
        .ki_narrow       (ki_narrow),
        .prop_acquire    (prop_acquire),
        .prop_wide       (prop_wide),
        .prop_narrow     (prop_narrow),
        .acquire_changes (acquire_changes),
        .gear_changes    (gear_changes),
        .fine_gain       (fine_gain),
        .status          (status),
        .monitor_error   (monitor_reading),
        .coarse          (coarse),
        .units           (integral[12:6]),
        .trim            (trim),
        .presets         ({div678_start, div4_start}),
        .band_units      (band_step),
        .state           (state_code),
        .selftest_status ({selftest_fail, selftest_pass, selftest_busy})
    );

    // -----------------------------------------------------------------------
    // Counter front end, monitor and search
    // -----------------------------------------------------------------------
    lickstart_edges counter (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .count   (count),
        .edges   (edges),
        .valid   (edges_valid)
    );

    // A self-test runs only in tracking, where the monitor is enabled, and a
    // request waits through every other state. The alarm drops it, because
    // no lock follows without a new start.
    lickstart_monitor monitor (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .enable     (monitor_enable),
        .sel        (sel),
        .edges      (edges),
        .valid      (edges_valid),
        .test       (selftest),
        .cancel     (alarm),
        .total      (monitor_total),
        .error      (monitor_error),
        .up         (monitor_up),
        .down       (monitor_down),
        .slip       (monitor_slip),
        .done       (monitor_done),
        .window_end (monitor_end),
        .test_busy  (selftest_busy),
        .test_pass  (selftest_pass),
        .test_fail  (selftest_fail)
    );

    lickstart_search search (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .start      (search_start),
        .ratio      (ratio),
        .fine_gain  (fine_gain),
        .edges      (edges),
        .valid      (edges_valid),
        .coarse     (search_coarse),
        .units      (search_units),
        .band_units (band_units),
        .done       (search_done),
        .alarm      (search_alarm)
    );

    // -----------------------------------------------------------------------
    // Loop filter
    // -----------------------------------------------------------------------
    // After a tracking move the integral must cover the error of the band's
    // step estimate, which the proportional step cannot hold, so the
    // acquisition then runs at twice its integral step.
    assign ki_move = ki_acquire[5] ? 6'd63 : {ki_acquire[4:0], 1'b0};

    // The filter stops on the first edge after the reference returns from
    // holdover, before the sequencer has seen it, so that no decision made
    // against unaligned dividers is applied.
    lickstart_filter filter (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .preset          (filter_preset),
        .run             (run_ring & filter_enable & ~holdover_ref),
        .early           (early),
        .integ_init      (integ_init),
        .ki_acquire      (moving ? ki_move : ki_acquire),
        .ki_wide         (ki_wide),
        .ki_narrow       (ki_narrow),
        .prop_acquire    (prop_acquire),
        .prop_wide       (prop_wide),
        .prop_narrow     (prop_narrow),
        .acquire_changes (acquire_skip ? 5'd0 : acquire_changes),
        .gear_changes    (gear_changes),
        .narrow_force    (1'b0),
        .fine            (fine),
        .prop            (prop),
        .narrow          (narrow),
        .acquiring       (acquiring),
        .integral        (integral)
    );

    // -----------------------------------------------------------------------
    // Sequencer, lock and holdover
    // -----------------------------------------------------------------------
    lickstart_sequencer sequencer (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .early          (early),
        .ratio          (ratio),
        .standby        (standby),
        .recalibrate    (recalibrate),
        .manual         (manual),
        .manual_coarse  (manual_coarse),
        .manual_units   (manual_units),
        .manual_trim    (manual_trim),
        .manual_presets (manual_presets),
        .manual_band    (manual_band),
        .prop_acquire   (prop_acquire),
        .prop_wide      (prop_wide),
        .prop_narrow    (prop_narrow),
        .search_start   (search_start),
        .search_done    (search_done),
        .search_alarm   (search_alarm),
        .search_coarse  (search_coarse),
        .search_units   (search_units),
        .band_units     (band_units),
        .narrow         (narrow),
        .acquiring      (acquiring),
        .integral       (integral),
        .filter_preset  (filter_preset),
        .filter_enable  (filter_enable),
        .acquire_skip   (acquire_skip),
        .integ_init     (integ_init),
        .lost_phase     (lost_phase),
        .lost_frequency (lost_frequency),
        .holdover_ref   (holdover_ref),
        .coarse         (coarse),
        .run_ring       (run_ring),
        .run_div        (run_div),
        .trim           (trim),
        .div4_start     (div4_start),
        .div678_start   (div678_start),
        .clr            (clr),
        .gate_en        (gate_en),
        .locked         (locked),
        .alarm          (alarm),
        .monitor_enable (monitor_enable),
        .lock_enable    (lock_enable),
        .holdover_arm   (holdover_arm),
        .decision       (decision),
        .moving         (moving),
        .band_step      (band_step),
        .state_code     (state_code)
    );

    lickstart_lock lock (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .enable         (lock_enable),
        .windows        (monitor_enable),
        .decision       (decision),
        .monitor_end    (monitor_end),
        .monitor_up     (monitor_up),
        .monitor_down   (monitor_down),
        .monitor_slip   (monitor_slip),
        .lost_phase     (lost_phase),
        .lost_frequency (lost_frequency)
    );

    lickstart_holdover detector (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .arm          (holdover_arm),
        .holdover     (holdover),
        .holdover_ref (holdover_ref)
    );

endmodule
