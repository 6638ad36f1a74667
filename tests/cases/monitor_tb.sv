// ---------------------------------------------------------------------------
// monitor_tb.sv  known-answer testbench of the edge counter and the monitor
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module monitor_tb;

    // -----------------------------------------------------------------------
    // Timing and limits
    // -----------------------------------------------------------------------
    localparam real REF_PERIOD = 4000.0;    // 250 MHz reference
    localparam time TCQ        = 40;        // ck4 rise to count, as cntfe
    localparam time RELEASE    = 10500;     // rst_n rises between reference edges
    localparam time CK4_START  = 3100;      // first ck4 rise, 1.1 ns after a reference rise
    localparam int  CYCLES     = 32;
    localparam int  EDGES      = 400;       // watchdog, reference rises

    // Reference rises after the release up to the first result: two for the
    // synchroniser, one for the first index, one for the first difference,
    // one that starts the count, then the 32 of the window.
    localparam int  LATENCY    = 37;

    // -----------------------------------------------------------------------
    // Devices under test
    // -----------------------------------------------------------------------
    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       enable  = 1'b0;
    logic [1:0] sel     = 2'd2;
    logic       ck4     = 1'b0;
    logic [7:0] count   = '0;
    logic       test    = 1'b0;
    logic       cancel  = 1'b0;

    logic [3:0]        edges;
    logic              valid;
    logic [8:0]        total;
    logic signed [9:0] error;
    logic              up;
    logic              down;
    logic              slip;
    logic              done;
    logic              window_end;
    logic              busy;
    logic              pass;
    logic              failed;

    lickstart_edges counter (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .count   (count),
        .edges   (edges),
        .valid   (valid)
    );

    lickstart_monitor dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .enable     (enable),
        .sel        (sel),
        .edges      (edges),
        .valid      (valid),
        .test       (test),
        .cancel     (cancel),
        .total      (total),
        .error      (error),
        .up         (up),
        .down       (down),
        .slip       (slip),
        .done       (done),
        .window_end (window_end),
        .test_busy  (busy),
        .test_pass  (pass),
        .test_fail  (failed)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // ck4 runs from CK4_START at half period ck4_half, and count steps as the
    // Johnson counter of cntfe one TCQ after each rise
    real ck4_half = 0.0;

    initial begin
        wait (ck4_half > 0.0);
        #(CK4_START - ck4_half);
        forever #(ck4_half) ck4 = ~ck4;
    end

    always @(posedge ck4)
        count <= #(TCQ) {count[6:0], ~count[7]};

    // reference rises since the release
    int rises = 0;

    always @(posedge clk_ref)
        if (rst_n)
            rises++;

    // -----------------------------------------------------------------------
    // Checking
    // -----------------------------------------------------------------------
    string name;
    int    checks   = 0;
    int    failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s (reference rise %0d, %0t)", name, message, rises, $time);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good)
            fail(message);
    endtask

    initial begin
        repeat (EDGES) @(posedge clk_ref);
        fail("watchdog: the case did not finish");
        $display("RESULT %s checks=%0d failures=%0d", name, checks, failures);
        $finish;
    end

    // Johnson word after index edges from the cleared state
    function automatic logic [7:0] johnson(input int index);
        logic [7:0] word;
        word = '0;
        for (int k = 0; k < index % 16; k++)
            word = {word[6:0], ~word[7]};
        return word;
    endfunction

    // -----------------------------------------------------------------------
    // One window at ratio 24, 28 or 32 with ck4 moved by step
    // -----------------------------------------------------------------------
    // The window holds 32 reference periods of ck4 edges, so its total is the
    // exact number of edges rounded either way. The flags follow the rule of
    // the monitor, 8 times the error against the ratio, and must also give
    // the step that the case names.
    task automatic expect_result(input int ratio, input real step, input logic want_up, input logic want_down,
                                 input string what);
        real exact;
        int  nominal;
        exact   = CYCLES * REF_PERIOD / (2.0 * ck4_half);
        nominal = 8 * ratio;
        check(done === 1'b1, $sformatf("%s: done is %b", what, done));
        check(total >= $floor(exact) && total <= $ceil(exact),
              $sformatf("%s: total %0d for %.3f edges", what, total, exact));
        check(error === 10'(int'(total) - nominal),
              $sformatf("%s: error %0d for total %0d and nominal %0d", what, error, total, nominal));
        check(up === (8 * int'(error) >= ratio) && down === (8 * int'(error) <= -ratio),
              $sformatf("%s: up %b, down %b against the rule for error %0d", what, up, down, error));
        check(up === want_up && down === want_down,
              $sformatf("%s: up %b, down %b for a step of %+.1f %%", what, up, down, 100.0 * step));
    endtask

    task automatic window(input logic [1:0] select, input int ratio, input real step,
                          input logic want_up, input logic want_down);
        sel      = select;
        ck4_half = 2.0 * REF_PERIOD / (ratio * (1.0 + step));
        #(RELEASE) rst_n = 1'b1;
        enable = 1'b1;

        // the first result ends a full window after the latency
        while (!done && rises < LATENCY + 4)
            @(negedge clk_ref);
        check(rises == LATENCY, $sformatf("first result after %0d reference rises, not %0d", rises, LATENCY));
        expect_result(ratio, step, want_up, want_down, "first window");
        check(slip === (error >= 10'sd4 || error <= -10'sd4),
              $sformatf("first window: slip %b for error %0d", slip, error));

        // the next window follows back to back
        while (rises < LATENCY + CYCLES)
            @(negedge clk_ref);
        expect_result(ratio, step, want_up, want_down, "second window");
    endtask

    // -----------------------------------------------------------------------
    // ck4 off by step, less than one window flags: the running count of the
    // windows since the first began is the exact count rounded either way,
    // and slip must rise where its floor is 4 edges or more, not where its
    // ceiling is below 4, and stay high after
    // -----------------------------------------------------------------------
    task automatic drift(input logic [1:0] select, input int ratio, input real step);
        int  ends;
        real exact;
        logic seen;
        sel      = select;
        ck4_half = 2.0 * REF_PERIOD / (ratio * (1.0 + step));
        #(RELEASE) rst_n = 1'b1;
        enable = 1'b1;
        ends = 0;
        seen = 1'b0;
        while (ends < 6 && rises < LATENCY + 6 * CYCLES + 4) begin
            @(negedge clk_ref);
            if (window_end) begin
                ends++;
                exact = ends * CYCLES * ratio * step / 4.0;
                check(!up && !down, $sformatf("window %0d: up %b, down %b", ends, up, down));
                if ($floor($abs(exact)) >= 4.0)
                    check(slip === 1'b1, $sformatf("window %0d: slip low at %.2f edges", ends, exact));
                if ($ceil($abs(exact)) < 4.0)
                    check(slip === 1'b0, $sformatf("window %0d: slip high at %.2f edges", ends, exact));
                if (seen)
                    check(slip === 1'b1, $sformatf("window %0d: slip fell again", ends));
                seen = seen | slip;
            end
        end
        check(ends == 6 && seen, $sformatf("%0d window ends, slip seen %b", ends, seen));
    endtask

    // -----------------------------------------------------------------------
    // A counter that starts away from zero: every difference marked valid,
    // the first one too, must be the edges of one reference period
    // -----------------------------------------------------------------------
    task automatic stray_start;
        count    = johnson(3);
        ck4_half = REF_PERIOD / 16.0;
        #(RELEASE) rst_n = 1'b1;
        enable = 1'b1;
        repeat (12) begin
            @(negedge clk_ref);
            if (valid)
                check(edges == 4'd8, $sformatf("edges %0d at 2.0 GHz, not 8", edges));
        end
        check(valid === 1'b1, "valid never rose");
    endtask

    // -----------------------------------------------------------------------
    // Self-test after the first window
    // -----------------------------------------------------------------------
    // The request is taken on the rise after it is written and the windows
    // start on the next: 31 and 33 cycles of test, then the normal window of
    // 32 that judges them, whose end gives the result.
    localparam int TEST_CYCLES = 2 + 31 + 33 + 32;

    task automatic request;
        @(negedge clk_ref);
        test = 1'b1;
        @(negedge clk_ref);
        test = 1'b0;
    endtask

    task automatic report;
        $display("SELFTEST %s busy=%0b pass=%0b fail=%0b", name, busy, pass, failed);
    endtask

    // No window ends and the normal result holds through the test windows,
    // and the window that judges them is quiet.
    task automatic selftest(input logic [1:0] select, input int ratio);
        int asked;
        int seen;
        logic [8:0] held;
        sel      = select;
        ck4_half = 2.0 * REF_PERIOD / ratio;
        #(RELEASE) rst_n = 1'b1;
        enable = 1'b1;
        while (!done)
            @(negedge clk_ref);
        check(!busy && !pass && !failed, $sformatf("busy %b, pass %b, fail %b before the request", busy, pass, failed));
        request();
        asked   = rises;
        held    = total;
        seen    = 0;
        while (busy && rises < asked + TEST_CYCLES + 4) begin
            if (rises < asked + TEST_CYCLES - 1)
                seen += int'(window_end || total != held);
            @(negedge clk_ref);
        end
        report();
        check(rises == asked + TEST_CYCLES - 1, $sformatf("result %0d rises after the request, not %0d",
                                                          rises - asked, TEST_CYCLES - 1));
        check(pass === 1'b1 && failed === 1'b0, $sformatf("pass %b, fail %b", pass, failed));
        check(seen == 0, $sformatf("a window ended or the total moved in %0d cycles of the test windows", seen));
        check(window_end && !up && !down, $sformatf("window_end %b, up %b, down %b at the result", window_end, up,
                                                    down));
    endtask

    // ck4 2 % fast: the judging window flags, so the test runs again and
    // never reports while the ring stays off
    task automatic selftest_off;
        sel      = 2'd2;
        ck4_half = 2.0 * REF_PERIOD / (32 * 1.02);
        #(RELEASE) rst_n = 1'b1;
        enable = 1'b1;
        while (!done)
            @(negedge clk_ref);
        request();
        repeat (2 * TEST_CYCLES + 8)
            @(negedge clk_ref);
        report();
        check(busy === 1'b1 && !pass && !failed, $sformatf("busy %b, pass %b, fail %b with ck4 2 %% fast",
                                                           busy, pass, failed));
    endtask

    // enable low for 10 cycles in the long window: the test waits and runs
    // whole from the return; cancel then drops a second request
    task automatic selftest_break;
        int back;
        sel      = 2'd2;
        ck4_half = 2.0 * REF_PERIOD / 32;
        #(RELEASE) rst_n = 1'b1;
        enable = 1'b1;
        while (!done)
            @(negedge clk_ref);
        request();
        repeat (40)
            @(negedge clk_ref);
        enable = 1'b0;
        repeat (10)
            @(negedge clk_ref);
        check(busy === 1'b1 && !pass && !failed, $sformatf("busy %b, pass %b, fail %b while disabled",
                                                           busy, pass, failed));
        enable = 1'b1;
        back   = rises;
        while (busy && rises < back + TEST_CYCLES + 4)
            @(negedge clk_ref);
        report();
        check(rises == back + TEST_CYCLES - 1, $sformatf("result %0d rises after the return, not %0d",
                                                         rises - back, TEST_CYCLES - 1));
        check(pass === 1'b1 && failed === 1'b0, $sformatf("pass %b, fail %b", pass, failed));
        request();
        repeat (5)
            @(negedge clk_ref);
        check(busy === 1'b1 && !pass && !failed, "a second request did not clear the result");
        cancel = 1'b1;
        @(negedge clk_ref);
        cancel = 1'b0;
        repeat (TEST_CYCLES)
            @(negedge clk_ref);
        check(!busy && !pass && !failed, $sformatf("busy %b, pass %b, fail %b after cancel", busy, pass, failed));
    endtask

    // -----------------------------------------------------------------------
    // Dispatch
    // -----------------------------------------------------------------------
    initial begin
        $timeformat(-12, 1, " ps", 0);
        if (!$value$plusargs("case=%s", name)) begin
            name = "none";
            fail("no +case=NAME given");
        end else begin
            // Icarus does not take a case statement on a string
            if      (name == "r24_nominal") window(2'd0, 24,  0.00, 1'b0, 1'b0);
            else if (name == "r24_up"     ) window(2'd0, 24,  0.02, 1'b1, 1'b0);
            else if (name == "r24_down"   ) window(2'd0, 24, -0.02, 1'b0, 1'b1);
            else if (name == "r28_nominal") window(2'd1, 28,  0.00, 1'b0, 1'b0);
            else if (name == "r28_up"     ) window(2'd1, 28,  0.02, 1'b1, 1'b0);
            else if (name == "r28_down"   ) window(2'd1, 28, -0.02, 1'b0, 1'b1);
            else if (name == "r32_nominal") window(2'd2, 32,  0.00, 1'b0, 1'b0);
            else if (name == "r32_up"     ) window(2'd2, 32,  0.02, 1'b1, 1'b0);
            else if (name == "r32_down"   ) window(2'd2, 32, -0.02, 1'b0, 1'b1);
            else if (name == "drift_r32_fast") drift(2'd2, 32,  0.007);
            else if (name == "drift_r24_slow") drift(2'd0, 24, -0.009);
            else if (name == "stray_start") stray_start();
            else if (name == "selftest_r24") selftest(2'd0, 24);
            else if (name == "selftest_r28") selftest(2'd1, 28);
            else if (name == "selftest_r32") selftest(2'd2, 32);
            else if (name == "selftest_off") selftest_off();
            else if (name == "selftest_break") selftest_break();
            else                            fail("unknown case");
        end
        $display("RESULT %s checks=%0d failures=%0d", name, checks, failures);
        $finish;
    end

endmodule
