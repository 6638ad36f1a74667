// ---------------------------------------------------------------------------
// filter_tb.sv  known-answer testbench of the loop filter
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module filter_tb;

    // -----------------------------------------------------------------------
    // Timing and limits
    // -----------------------------------------------------------------------
    localparam time        PERIOD       = 4000;    // 250 MHz reference
    localparam time        SETTLE       = 300;     // detector output after the rising edge
    localparam int         EDGES        = 20000;   // watchdog, rising edges
    localparam logic       EARLY        = 1'b1;
    localparam logic       LATE         = 1'b0;
    localparam logic [1:0] ONE_UNIT     = 2'b10;
    localparam logic [1:0] QUARTER_UNIT = 2'b01;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        preset  = 1'b0;
    logic        run     = 1'b0;
    logic        early   = 1'b0;
    logic [12:0] integ_init      = '0;
    logic [5:0]  ki_acquire      = 6'd12;
    logic [5:0]  ki_wide         = 6'd4;
    logic [5:0]  ki_narrow       = 6'd1;
    logic [2:0]  prop_acquire    = 3'd4;
    logic [1:0]  prop_wide       = ONE_UNIT;
    logic [1:0]  prop_narrow     = QUARTER_UNIT;
    logic [4:0]  acquire_changes = '0;
    logic [4:0]  gear_changes    = '0;
    logic        narrow_force    = 1'b0;
    logic [63:0] fine;
    logic [1:0]  prop;
    logic        narrow;

    lickstart_filter dut (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .preset          (preset),
        .run             (run),
        .early           (early),
        .integ_init      (integ_init),
        .ki_acquire      (ki_acquire),
        .ki_wide         (ki_wide),
        .ki_narrow       (ki_narrow),
        .prop_acquire    (prop_acquire),
        .prop_wide       (prop_wide),
        .prop_narrow     (prop_narrow),
        .acquire_changes (acquire_changes),
        .gear_changes    (gear_changes),
        .narrow_force    (narrow_force),
        .fine            (fine),
        .prop            (prop),
        .narrow          (narrow)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // -----------------------------------------------------------------------
    // Checking
    // -----------------------------------------------------------------------
    string name;
    int    checks   = 0;
    int    failures = 0;
    int    edges    = 0;
    bit    watch    = 1'b0;
    bit    scramble = 1'b0;

    always @(posedge clk_ref) edges++;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s (rising edge %0d, %0t ps)", name, message, edges, $time);
    endtask

    // Unit count of a thermometer code, or -1 when the code is not one
    function automatic int units_of(input logic [63:0] code);
        for (int n = 0; n <= 64; n++)
            if (code === (n == 64 ? {64{1'b1}} : (64'd1 << n) - 64'd1))
                return n;
        return -1;
    endfunction

    // Icarus misreads $isunknown on a concatenation, so reduce instead
    function automatic bit unknown;
        return (^{fine, prop, narrow}) === 1'bx;
    endfunction

    task automatic expect_integral(input int value, input logic acquiring, input string what);
        checks++;
        if (dut.integral !== 13'(value) || dut.acquiring !== acquiring)
            fail($sformatf("%s: expected integral %0d, acquiring %b, got %0d, %b",
                           what, value, acquiring, dut.integral, dut.acquiring));
    endtask

    task automatic expect_codes(input int units, input logic [1:0] element, input logic gear,
                                input string what);
        checks++;
        if (unknown())
            fail($sformatf("%s: unknown output fine=%h prop=%b narrow=%b", what, fine, prop, narrow));
        else if (units_of(fine) != units || prop !== element || narrow !== gear)
            fail($sformatf("%s: expected %0d units, prop %b, narrow %b, got %0d units (fine=%h), prop %b, narrow %b",
                           what, units, element, gear, units_of(fine), fine, prop, narrow));
    endtask

    // Every output stays known once the first reset has been applied
    always @(negedge clk_ref)
        if (watch && unknown()) begin
            checks++;
            fail($sformatf("unknown output fine=%h prop=%b narrow=%b", fine, prop, narrow));
        end

    initial begin
        repeat (EDGES) @(posedge clk_ref);
        fail("watchdog: the case did not finish");
        $display("RESULT %s checks=%0d failures=%0d", name, checks, failures);
        $finish;
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // One rising edge with the decision the detector makes on it. With
    // scramble set, the opposite value is driven except around the falling
    // edge, so that only the falling-edge sample can see the decision.
    task automatic clock(input logic decision);
        @(posedge clk_ref);
        if (scramble) begin
            #(SETTLE)                    early = ~decision;
            #(PERIOD / 2 - SETTLE - 100) early = decision;
            #200                         early = ~decision;
        end else begin
            #(SETTLE) early = decision;
        end
    endtask

    // The cases before the acquisition cases run without an acquisition
    task automatic defaults;
        ki_acquire      = 6'd12;
        ki_wide         = 6'd4;
        ki_narrow       = 6'd1;
        prop_acquire    = 3'd4;
        prop_wide       = ONE_UNIT;
        prop_narrow     = QUARTER_UNIT;
        acquire_changes = '0;
        gear_changes    = '0;
        narrow_force    = 1'b0;
    endtask

    // Preset with the loop open; the codes follow on the next rising edge
    task automatic load(input int init, input logic force_narrow);
        integ_init   = 13'(init);
        narrow_force = force_narrow;
        preset       = 1'b1;
        clock(LATE);
        preset       = 1'b0;
    endtask

    // Reset, then preset
    task automatic restart(input int init, input logic force_narrow);
        run   = 1'b0;
        early = 1'b0;
        @(posedge clk_ref);
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(posedge clk_ref);
        #(PERIOD / 4) rst_n = 1'b1;
        watch = 1'b1;
        load(init, force_narrow);
    endtask

    // The next rising edge is the release edge
    task automatic release_loop;
        run = 1'b1;
    endtask

    task automatic stop_loop;
        run = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    // Codes clear at once on reset, stay clear through it, and the gear
    // follows narrow_force while reset is asserted.
    task automatic test_reset;
        defaults();
        restart(2080, 1'b0);
        expect_codes(33, 2'b00, 1'b0, "preset before reset");
        release_loop();
        repeat (4) clock(EARLY);
        expect_codes(33, ONE_UNIT, 1'b0, "running before reset");

        #(PERIOD / 4) rst_n = 1'b0;
        #1 expect_codes(0, 2'b00, 1'b0, "just after reset is asserted");
        for (int e = 0; e < 5; e++) begin
            clock(e[0]);
            expect_codes(0, 2'b00, 1'b0, "reset held, loop running");
        end

        narrow_force = 1'b1;
        #1 expect_codes(0, 2'b00, 1'b1, "reset held, narrow_force set");
        #(PERIOD / 4) rst_n = 1'b1;
        for (int e = 0; e < 3; e++) begin
            clock(LATE);
            expect_codes(0, 2'b00, 1'b1, "after reset, narrow forced");
        end

        // integral starts from zero: 8 early steps of 4/64 reach half a unit
        narrow_force = 1'b0;
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 2) rst_n = 1'b1;
        expect_codes(0, 2'b00, 1'b0, "second reset, wide");
        clock(LATE);
        for (int e = 1; e <= 10; e++) begin
            clock(EARLY);
            if (e >= 2)
                expect_codes(e - 2 >= 8 ? 1 : 0, e >= 3 ? ONE_UNIT : 2'b00, 1'b0,
                             $sformatf("%0d early steps from reset", e - 2));
        end
    endtask

    // A lone early decision on edge j moves the codes on edge j+2 only
    task automatic test_latency;
        int units;
        defaults();
        restart(2096, 1'b0);
        expect_codes(33, 2'b00, 1'b0, "preset");
        release_loop();
        for (int e = 0; e <= 10; e++) begin
            clock(e == 6 ? EARLY : LATE);
            case (e)
                7:       units = 32;
                8:       units = 33;
                9, 10:   units = 32;
                default: units = 33;
            endcase
            expect_codes(units, e == 8 ? ONE_UNIT : 2'b00, 1'b0,
                         $sformatf("release edge + %0d, early decision on release edge + 6", e));
        end
    endtask

    // The decision is taken from the falling edge, not before or after it.
    // From 2076 the decisions E L L E E E L E give these counts and elements.
    task automatic test_sample_edge;
        logic [7:0] decisions = 8'b1011_1001;
        int         counts [1:8];
        counts = '{33, 32, 32, 32, 33, 33, 33, 33};
        defaults();
        restart(2076, 1'b0);
        scramble = 1'b1;
        release_loop();
        for (int e = 0; e <= 10; e++) begin
            clock((e >= 1 && e <= 8) ? decisions[e - 1] : LATE);
            if (e >= 3)
                expect_codes(counts[e - 2], decisions[e - 3] ? ONE_UNIT : 2'b00, 1'b0,
                             $sformatf("after %0d scrambled decisions", e - 2));
        end
        scramble = 1'b0;
    endtask

    // Early raises the count and sets the element, late lowers it. From 32.0,
    // 8 early steps of 4/64 round to 33 and 17 late steps then round to 31.
    // The step of the other gear is set apart to show that it is not used.
    task automatic test_sign;
        int k;
        defaults();
        ki_narrow = 6'd50;
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 27; e++) begin
            clock((e >= 1 && e <= 8) ? EARLY : LATE);
            k = e - 2;
            expect_codes(k == 8 ? 33 : (k == 25 ? 31 : 32),
                         (k >= 1 && k <= 8) ? ONE_UNIT : 2'b00, 1'b0,
                         $sformatf("after %0d used decisions", k < 0 ? 0 : k));
        end
    endtask

    // One used decision after a preset; the opposite decision on the release
    // edge must be ignored.
    task automatic one_step(input logic force_narrow, input int init, input logic decision,
                            input int units_before, input int units_after, input string what);
        logic [1:0] element;
        element = decision ? (force_narrow ? prop_narrow : prop_wide) : 2'b00;
        restart(init, force_narrow);
        expect_codes(units_before, 2'b00, force_narrow, {what, ", preset"});
        release_loop();
        for (int e = 0; e <= 2; e++) begin
            clock(e == 0 ? ~decision : decision);
            expect_codes(units_before, 2'b00, force_narrow, {what, ", before the step"});
        end
        clock(decision);
        expect_codes(units_after, element, force_narrow, {what, ", after the step"});
    endtask

    // The rounding threshold at 32.5 (2080) pins the wide step exactly
    task automatic test_step_wide;
        defaults();
        ki_narrow = 6'd50;
        one_step(1'b0, 2075, EARLY, 32, 32, "2075 + 4");
        one_step(1'b0, 2076, EARLY, 32, 33, "2076 + 4");
        one_step(1'b0, 2084, LATE,  33, 33, "2084 - 4");
        one_step(1'b0, 2083, LATE,  33, 32, "2083 - 4");
        ki_wide = 6'd37;
        one_step(1'b0, 2042, EARLY, 32, 32, "2042 + 37");
        one_step(1'b0, 2043, EARLY, 32, 33, "2043 + 37");
    endtask

    // The first narrow step after a preset shows floor(I), which pins the
    // narrow step at 32.0 (2048)
    task automatic test_step_narrow;
        defaults();
        ki_wide = 6'd50;
        one_step(1'b1, 2046, EARLY, 31, 31, "2046 + 1");
        one_step(1'b1, 2047, EARLY, 31, 32, "2047 + 1");
        one_step(1'b1, 2049, LATE,  32, 32, "2049 - 1");
        one_step(1'b1, 2048, LATE,  32, 31, "2048 - 1");
        ki_narrow = 6'd5;
        one_step(1'b1, 2042, EARLY, 31, 31, "2042 + 5");
        one_step(1'b1, 2043, EARLY, 31, 32, "2043 + 5");
    endtask

    task automatic test_saturation;
        int k;
        defaults();

        // top, wide: 63.875 + 5 early steps saturates at 64.0, then 9 late steps reach 63
        restart(4088, 1'b0);
        expect_codes(64, 2'b00, 1'b0, "63.875, preset");
        release_loop();
        for (int e = 0; e <= 16; e++) begin
            clock((e >= 1 && e <= 5) ? EARLY : LATE);
            k = e - 2;
            expect_codes(k == 14 ? 63 : 64, (k >= 1 && k <= 5) ? ONE_UNIT : 2'b00, 1'b0,
                         $sformatf("top, wide, after %0d used decisions", k < 0 ? 0 : k));
        end

        // bottom, wide: 0.125 - 5 late steps saturates at 0, then 8 early steps reach 1
        restart(8, 1'b0);
        expect_codes(0, 2'b00, 1'b0, "0.125, preset");
        release_loop();
        for (int e = 0; e <= 15; e++) begin
            clock((e >= 6 && e <= 13) ? EARLY : LATE);
            k = e - 2;
            expect_codes(k == 13 ? 1 : 0, (k >= 6 && k <= 13) ? ONE_UNIT : 2'b00, 1'b0,
                         $sformatf("bottom, wide, after %0d used decisions", k < 0 ? 0 : k));
        end

        // top, narrow: 4095 + 3 saturates at 4096, so one late step gives 4095
        restart(4095, 1'b1);
        expect_codes(63, 2'b00, 1'b1, "4095, narrow, preset");
        release_loop();
        for (int e = 0; e <= 6; e++) begin
            clock((e >= 1 && e <= 3) ? EARLY : LATE);
            k = e - 2;
            expect_codes((k >= 1 && k <= 3) ? 64 : 63, (k >= 1 && k <= 3) ? QUARTER_UNIT : 2'b00, 1'b1,
                         $sformatf("top, narrow, after %0d used decisions", k < 0 ? 0 : k));
        end

        // a preset above 64.0 loads 64.0
        restart(5000, 1'b0);
        expect_codes(64, 2'b00, 1'b0, "5000, preset");
        release_loop();
        for (int e = 0; e <= 11; e++) begin
            clock(LATE);
            k = e - 2;
            expect_codes(k == 9 ? 63 : 64, 2'b00, 1'b0,
                         $sformatf("from 5000, after %0d late steps", k < 0 ? 0 : k));
        end
    endtask

    // The decision on the release edge is ignored, the next one is used
    task automatic test_ignored_first;
        defaults();
        restart(2076, 1'b0);
        release_loop();
        clock(EARLY);
        expect_codes(32, 2'b00, 1'b0, "release edge");
        clock(EARLY);
        expect_codes(32, 2'b00, 1'b0, "release edge + 1");
        clock(LATE);
        expect_codes(32, 2'b00, 1'b0, "release edge + 2, release decision ignored");
        clock(LATE);
        expect_codes(33, ONE_UNIT, 1'b0, "release edge + 3, second decision used");
        clock(LATE);
        expect_codes(32, 2'b00, 1'b0, "release edge + 4");
    endtask

    // Codes hold while run is low, the decisions in flight at the stop are
    // dropped, and the sigma-delta state survives the stop.
    task automatic test_hold;
        defaults();

        // wide: 7 early steps from 32.0 give 2076; the 8th would give 33
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 9; e++)
            clock(EARLY);
        expect_codes(32, ONE_UNIT, 1'b0, "after 7 early steps");
        stop_loop();
        for (int e = 0; e < 20; e++) begin
            clock(e[0]);
            expect_codes(32, ONE_UNIT, 1'b0, $sformatf("run low, edge %0d", e));
        end
        release_loop();
        clock(EARLY);
        expect_codes(32, ONE_UNIT, 1'b0, "restart, release edge");
        clock(LATE);
        expect_codes(32, ONE_UNIT, 1'b0, "restart, release edge + 1");
        clock(LATE);
        expect_codes(32, ONE_UNIT, 1'b0, "restart, release edge + 2");
        clock(LATE);
        expect_codes(32, 2'b00, 1'b0, "restart, first used decision");

        // narrow at 32.5 with a zero step: the count alternates 32, 33 from the preset
        ki_narrow = 6'd0;
        restart(2080, 1'b1);
        release_loop();
        for (int e = 0; e <= 5; e++)
            clock(LATE);
        expect_codes(32, 2'b00, 1'b1, "after 3 narrow steps");
        stop_loop();
        for (int e = 0; e < 20; e++) begin
            clock(e[0]);
            expect_codes(32, 2'b00, 1'b1, $sformatf("narrow, run low, edge %0d", e));
        end
        release_loop();
        for (int e = 0; e < 3; e++) begin
            clock(EARLY);
            expect_codes(32, 2'b00, 1'b1, $sformatf("narrow, restart, release edge + %0d", e));
        end
        clock(EARLY);
        expect_codes(33, QUARTER_UNIT, 1'b1, "narrow, restart, fourth step");
        clock(EARLY);
        expect_codes(32, QUARTER_UNIT, 1'b1, "narrow, restart, fifth step");
    endtask

    // Alternating decisions from the first used one. The shift comes with the
    // decision that completes the count and is applied in the narrow gear.
    task automatic alternate(input int shift_at, input int count, input string what);
        int k;
        logic gear;
        release_loop();
        for (int e = 0; e <= count + 2; e++) begin
            clock(e[0]);
            k = e - 2;
            gear = (shift_at > 0 && k >= shift_at);
            checks++;
            if (narrow !== gear)
                fail($sformatf("%s: narrow %b after %0d used decisions, expected %b",
                               what, narrow, k < 0 ? 0 : k, gear));
        end
    endtask

    task automatic test_gear_threshold;
        defaults();
        gear_changes = 5'd6;
        restart(2048, 1'b0);
        alternate(7, 40, "6 changes");

        gear_changes = 5'd15;
        restart(2048, 1'b0);
        alternate(16, 40, "15 changes");

        gear_changes = 5'd16;
        restart(2048, 1'b0);
        alternate(0, 40, "16 changes, above the window");

        gear_changes = 5'd0;
        restart(2048, 1'b0);
        alternate(0, 40, "shift disabled");

        // one change below the threshold, then constant decisions
        gear_changes = 5'd6;
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 42; e++) begin
            clock(e <= 6 ? e[0] : LATE);
            checks++;
            if (narrow !== 1'b0)
                fail($sformatf("5 changes against 6: shifted after %0d used decisions", e - 2));
        end
    endtask

    // The window holds the last 16 used decisions: two changes within 16
    // decisions shift, two changes spread over 17 do not.
    task automatic test_gear_window;
        logic decision;
        defaults();
        gear_changes = 5'd2;
        for (int span = 15; span <= 16; span++) begin
            restart(2048, 1'b0);
            release_loop();
            for (int e = 0; e <= span + 20; e++) begin
                decision = (e == 1 || e >= span + 1) ? EARLY : LATE;
                clock(decision);
                checks++;
                if (narrow !== (span == 15 && e - 2 >= span + 1))
                    fail($sformatf("second change on decision %0d: narrow %b after %0d used decisions",
                                   span + 1, narrow, e - 2));
            end
        end
    endtask

    // Alternating decisions, 6 changes, shift on the 7th (early) decision. The
    // preset is chosen so that the integral then reads the target with zero
    // sigma-delta state, so 2048 shows 32 and 2047 shows 31. Every preset
    // used here rounds to 32 in the wide gear.
    task automatic shift_bump(input logic [1:0] wide_element, input logic [1:0] narrow_element,
                              input int bump, input string what);
        for (int target = 2047; target <= 2048; target++) begin
            defaults();
            prop_wide    = wide_element;
            prop_narrow  = narrow_element;
            gear_changes = 5'd6;
            restart(target - bump - 1, 1'b0);
            release_loop();
            for (int e = 0; e <= 8; e++)
                clock(e[0]);
            expect_codes(32, 2'b00, 1'b0, {what, ", before the shift"});
            clock(LATE);
            expect_codes(target / 64, narrow_element, 1'b1,
                         $sformatf("%s, shift to %0d", what, target));
            if (target == 2048) begin
                clock(EARLY);
                expect_codes(31, 2'b00, 1'b1, {what, ", first late narrow step"});
            end
        end
    endtask

    task automatic test_shift_bump;
        shift_bump(ONE_UNIT,     QUARTER_UNIT,  24, "one unit to quarter unit");
        shift_bump(QUARTER_UNIT, ONE_UNIT,     -24, "quarter unit to one unit");
        shift_bump(ONE_UNIT,     ONE_UNIT,       0, "one unit to one unit");
    endtask

    // With a zero narrow step the integral stays at its preset, and any 64
    // consecutive counts sum to exactly 64 times it.
    task automatic sigma_delta_mean(input int whole, input int fraction);
        int counts [1:70];
        int sum;
        defaults();
        ki_narrow = 6'd0;
        restart(whole * 64 + fraction, 1'b1);
        release_loop();
        repeat (3) clock(EARLY);
        for (int e = 1; e <= 70; e++) begin
            clock(e[0]);
            counts[e] = units_of(fine);
            checks++;
            if (counts[e] != whole && counts[e] != whole + 1)
                fail($sformatf("%0d + %0d/64: count %0d on step %0d", whole, fraction, counts[e], e));
        end
        for (int first = 1; first <= 7; first += 6) begin
            sum = 0;
            for (int e = first; e < first + 64; e++)
                sum += counts[e];
            checks++;
            if (sum != whole * 64 + fraction)
                fail($sformatf("%0d + %0d/64: steps %0d to %0d sum to %0d, expected %0d",
                               whole, fraction, first, first + 63, sum, whole * 64 + fraction));
        end
    endtask

    task automatic test_sigma_delta;
        int fractions [5];
        fractions = '{0, 1, 17, 32, 63};
        foreach (fractions[i])
            sigma_delta_mean(32, fractions[i]);
        sigma_delta_mean(0, 5);
        sigma_delta_mean(63, 45);

        // the wide gear does not dither
        defaults();
        ki_wide = 6'd0;
        restart(2080, 1'b0);
        release_loop();
        for (int e = 0; e < 70; e++) begin
            clock(e[0]);
            expect_codes(33, (e >= 3 && e[0] == 1'b1) ? ONE_UNIT : 2'b00, 1'b0,
                         $sformatf("wide at 32.5, edge %0d", e));
        end
    endtask

    // Every count from a preset, with rounding in the wide gear and the floor
    // in the narrow gear
    task automatic test_thermometer;
        defaults();
        restart(0, 1'b0);
        for (int n = 0; n <= 64; n++) begin
            load(n * 64, 1'b0);
            expect_codes(n, 2'b00, 1'b0, $sformatf("%0d.0 wide", n));
            if (n < 64) begin
                load(n * 64 + 31, 1'b0);
                expect_codes(n, 2'b00, 1'b0, $sformatf("%0d + 31/64 wide", n));
                load(n * 64 + 32, 1'b0);
                expect_codes(n + 1, 2'b00, 1'b0, $sformatf("%0d + 32/64 wide", n));
                load(n * 64 + 63, 1'b1);
                expect_codes(n, 2'b00, 1'b1, $sformatf("%0d + 63/64 narrow", n));
            end
        end
    endtask

    // Preset clears the sign history, the sigma-delta state, the element and
    // the gear
    task automatic test_preset;
        defaults();

        // three changes, preset, then an early that would be the fourth
        gear_changes = 5'd4;
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 6; e++)
            clock(e[0]);
        expect_codes(32, 2'b00, 1'b0, "three changes");
        stop_loop();
        clock(LATE);
        load(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 10; e++) begin
            clock(EARLY);
            expect_codes(e >= 10 ? 33 : 32, e >= 3 ? ONE_UNIT : 2'b00, 1'b0,
                         $sformatf("history cleared, edge %0d", e));
        end

        // narrow at 32.5: three steps leave the accumulator at 32/64
        defaults();
        ki_narrow = 6'd0;
        restart(2080, 1'b1);
        release_loop();
        for (int e = 0; e <= 5; e++)
            clock(EARLY);
        expect_codes(32, QUARTER_UNIT, 1'b1, "three narrow steps");
        stop_loop();
        clock(LATE);
        load(2080, 1'b1);
        expect_codes(32, 2'b00, 1'b1, "preset clears the element");
        release_loop();
        repeat (4) clock(EARLY);
        expect_codes(32, QUARTER_UNIT, 1'b1, "first step after preset");
        clock(EARLY);
        expect_codes(33, QUARTER_UNIT, 1'b1, "second step after preset");

        // preset returns to the wide gear
        stop_loop();
        clock(LATE);
        load(2080, 1'b0);
        expect_codes(33, 2'b00, 1'b0, "preset to wide");
    endtask

    // A preset with the loop running acts as a release: the decisions in
    // flight and the one on the first edge after it are dropped.
    task automatic test_preset_running;
        defaults();
        restart(2048, 1'b0);
        release_loop();
        repeat (12) clock(EARLY);
        expect_codes(33, ONE_UNIT, 1'b0, "running");
        integ_init = 13'd2076;
        preset     = 1'b1;
        clock(EARLY);
        preset     = 1'b0;
        expect_codes(32, 2'b00, 1'b0, "preset edge");
        for (int e = 1; e <= 3; e++) begin
            clock(EARLY);
            expect_codes(32, 2'b00, 1'b0, $sformatf("preset edge + %0d", e));
        end
        clock(LATE);
        expect_codes(33, ONE_UNIT, 1'b0, "preset edge + 4");
    endtask

    // While acquiring, the step is ki_acquire and an early decision adds
    // prop_acquire units to the rounded integral as well as the wide
    // elements. The other gains are set apart to show that they are unused.
    task automatic test_acquire_step;
        int k;
        int value;
        defaults();
        ki_wide         = 6'd50;
        ki_narrow       = 6'd50;
        ki_acquire      = 6'd8;
        prop_wide       = 2'b11;
        acquire_changes = 5'd20;
        gear_changes    = 5'd2;
        restart(2048, 1'b0);
        expect_codes(32, 2'b00, 1'b0, "preset, no boost");
        expect_integral(2048, 1'b1, "preset starts the acquisition");
        release_loop();
        for (int e = 0; e <= 10; e++) begin
            clock((e >= 1 && e <= 4) ? EARLY : LATE);
            k = e - 2;
            if (k < 1) begin
                expect_codes(32, 2'b00, 1'b0, $sformatf("edge %0d, before the first step", e));
                continue;
            end
            value = (k <= 4) ? 2048 + 8 * k : 2080 - 8 * (k - 4);
            expect_integral(value, 1'b1, $sformatf("after %0d acquisition steps", k));
            if (k <= 4)
                expect_codes((value + 32) / 64 + 4, 2'b11, 1'b0, $sformatf("early step %0d, boosted", k));
            else
                expect_codes((value + 32) / 64, 2'b00, 1'b0, $sformatf("late step %0d, no boost", k));
        end

        // 20 alternating decisions hold 19 changes in all and 15 in the window,
        // but the gear stays wide while acquiring
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 22; e++) begin
            clock(e[0]);
            checks++;
            if (narrow !== 1'b0 || dut.acquiring !== 1'b1)
                fail($sformatf("alternating, edge %0d: narrow %b, acquiring %b", e, narrow, dut.acquiring));
        end
    endtask

    // The boost is clamped at 64 units, and the integral saturates as in the
    // wide gear.
    task automatic test_acquire_clamp;
        int k;
        defaults();
        ki_acquire      = 6'd8;
        prop_acquire    = 3'd7;
        acquire_changes = 5'd20;

        // 62.5 rounds to 63; with 7 units the count would be 70
        restart(4000, 1'b0);
        expect_codes(63, 2'b00, 1'b0, "62.5, preset");
        release_loop();
        for (int e = 0; e <= 18; e++) begin
            clock((e >= 1 && e <= 14) ? EARLY : LATE);
            k = e - 2;
            if (k >= 1 && k <= 14) begin
                expect_codes(64, ONE_UNIT, 1'b0, $sformatf("top, early step %0d", k));
                expect_integral(k >= 12 ? 4096 : 4000 + 8 * k, 1'b1, $sformatf("top, early step %0d", k));
            end else if (k >= 15) begin
                expect_codes(64, 2'b00, 1'b0, $sformatf("top, late step %0d", k));
                expect_integral(4096 - 8 * (k - 14), 1'b1, $sformatf("top, late step %0d", k));
            end
        end

        // bottom: the integral saturates at 0 and an early decision shows the boost alone
        restart(8, 1'b0);
        release_loop();
        for (int e = 0; e <= 6; e++) begin
            clock((e >= 1 && e <= 3) ? LATE : EARLY);
            k = e - 2;
            if (k >= 1 && k <= 3) begin
                expect_codes(0, 2'b00, 1'b0, $sformatf("bottom, late step %0d", k));
                expect_integral(0, 1'b1, $sformatf("bottom, late step %0d", k));
            end else if (k >= 4) begin
                expect_codes(7, ONE_UNIT, 1'b0, $sformatf("bottom, early step %0d", k));
                expect_integral(8 * (k - 3), 1'b1, $sformatf("bottom, early step %0d", k));
            end
        end
    endtask

    // The acquisition ends on the step that completes acquire_changes sign
    // changes. That step takes ki_wide, no boost, and a bump of 32 per
    // acquisition unit, and it clears the window, so the gear shift counts
    // only the changes after it.
    task automatic test_acquire_end;
        defaults();
        ki_acquire      = 6'd8;
        ki_wide         = 6'd2;
        ki_narrow       = 6'd1;
        prop_acquire    = 3'd4;
        prop_wide       = 2'b11;
        acquire_changes = 5'd3;
        gear_changes    = 5'd2;
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 10; e++) begin
            clock(e[0]);
            case (e - 2)
                1: begin expect_integral(2056, 1'b1, "E, acquiring");              expect_codes(36, 2'b11, 1'b0, "E, acquiring"); end
                2: begin expect_integral(2048, 1'b1, "L, first change");           expect_codes(32, 2'b00, 1'b0, "L, first change"); end
                3: begin expect_integral(2056, 1'b1, "E, second change");          expect_codes(36, 2'b11, 1'b0, "E, second change"); end
                4: begin expect_integral(2182, 1'b0, "L, third change, bump 128"); expect_codes(34, 2'b00, 1'b0, "L, acquisition ends"); end
                5: begin expect_integral(2184, 1'b0, "E, wide step");              expect_codes(34, 2'b11, 1'b0, "E, wide, no boost"); end
                6: begin expect_integral(2182, 1'b0, "L, one change counted");     expect_codes(34, 2'b00, 1'b0, "L, still wide"); end
                7: begin expect_integral(2215, 1'b0, "E, shift, bump 32");         expect_codes(34, 2'b01, 1'b1, "E, narrow"); end
                8: begin expect_integral(2214, 1'b0, "L, narrow step");            expect_codes(35, 2'b00, 1'b1, "L, sigma-delta carry"); end
                default: ;
            endcase
        end

        // ending on an early decision: wide elements, no boost
        acquire_changes = 5'd2;
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 5; e++) begin
            clock(e[0]);
            if (e - 2 == 3) begin
                expect_integral(2178, 1'b0, "E, second change ends the acquisition");
                expect_codes(34, 2'b11, 1'b0, "E, acquisition ends");
            end
        end
    endtask

    // Only a preset starts the acquisition, and not with narrow_force or
    // acquire_changes at zero. A preset during the acquisition restarts its
    // count.
    task automatic test_acquire_start;
        defaults();
        ki_acquire      = 6'd8;
        acquire_changes = 5'd3;

        // reset alone
        restart(2048, 1'b0);
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 2) rst_n = 1'b1;
        expect_integral(0, 1'b0, "reset");
        release_loop();
        for (int e = 0; e <= 4; e++)
            clock(EARLY);
        expect_codes(0, ONE_UNIT, 1'b0, "after reset, wide step without boost");
        expect_integral(8, 1'b0, "after reset, two wide steps of 4");

        // narrow_force
        restart(2048, 1'b1);
        expect_integral(2048, 1'b0, "narrow_force");
        release_loop();
        for (int e = 0; e <= 3; e++)
            clock(EARLY);
        expect_codes(32, QUARTER_UNIT, 1'b1, "narrow_force, narrow step");

        // no acquisition when acquire_changes is zero
        acquire_changes = 5'd0;
        restart(2048, 1'b0);
        expect_integral(2048, 1'b0, "acquire_changes 0");
        release_loop();
        for (int e = 0; e <= 3; e++)
            clock(EARLY);
        expect_codes(32, ONE_UNIT, 1'b0, "acquire_changes 0, wide step");
        expect_integral(2052, 1'b0, "acquire_changes 0, wide step");

        // two changes, a preset, then two more changes still acquire
        acquire_changes = 5'd3;
        restart(2048, 1'b0);
        release_loop();
        for (int e = 0; e <= 5; e++)
            clock(e[0]);
        expect_integral(2056, 1'b1, "two changes");
        stop_loop();
        clock(LATE);
        load(2048, 1'b0);
        expect_integral(2048, 1'b1, "second preset");
        release_loop();
        for (int e = 0; e <= 5; e++)
            clock(e[0]);
        expect_integral(2056, 1'b1, "two changes after the second preset");
        clock(LATE);
        expect_integral(2048 + 8 + 128 - 4, 1'b0, "third change after the second preset");
    endtask

    // -----------------------------------------------------------------------
    // Dispatch
    // -----------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("case=%s", name)) begin
            name = "none";
            fail("no +case=NAME given");
        end else begin
            #100 rst_n = 1'b0;
            // Icarus does not take a case statement on a string
            if      (name == "reset"          ) test_reset();
            else if (name == "latency"        ) test_latency();
            else if (name == "sample_edge"    ) test_sample_edge();
            else if (name == "sign"           ) test_sign();
            else if (name == "step_wide"      ) test_step_wide();
            else if (name == "step_narrow"    ) test_step_narrow();
            else if (name == "saturation"     ) test_saturation();
            else if (name == "ignored_first"  ) test_ignored_first();
            else if (name == "hold"           ) test_hold();
            else if (name == "gear_threshold" ) test_gear_threshold();
            else if (name == "gear_window"    ) test_gear_window();
            else if (name == "shift_bump"     ) test_shift_bump();
            else if (name == "sigma_delta"    ) test_sigma_delta();
            else if (name == "thermometer"    ) test_thermometer();
            else if (name == "preset"         ) test_preset();
            else if (name == "preset_running" ) test_preset_running();
            else if (name == "acquire_step"   ) test_acquire_step();
            else if (name == "acquire_clamp"  ) test_acquire_clamp();
            else if (name == "acquire_end"    ) test_acquire_end();
            else if (name == "acquire_start"  ) test_acquire_start();
            else                              fail("unknown case");
        end
        $display("RESULT %s checks=%0d failures=%0d", name, checks, failures);
        $finish;
    end

endmodule
