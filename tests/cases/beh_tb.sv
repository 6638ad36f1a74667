// ---------------------------------------------------------------------------
// beh_tb.sv  stimulus for the behavioural model tests
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module beh_tb;

    // -----------------------------------------------------------------------
    // Options
    // -----------------------------------------------------------------------
    string  test;
    bit     analog;
    real    release_at;
    real    period;
    integer cycles;

    function automatic real number(string name);
        string text;
        real   x;
        if (!$value$plusargs({name, ":%s"}, text))
            $fatal(1, "no +%s:VALUE given", name);
        if ($sscanf(text, "%f", x) != 1)
            $fatal(1, "+%s:%s is not a number", name, text);
        return x;
    endfunction

    initial begin
        if (!$value$plusargs("test:%s", test))
            $fatal(1, "no +test:NAME given");
        analog = $test$plusargs("analog");
    end

    // -----------------------------------------------------------------------
    // Models
    // -----------------------------------------------------------------------
    logic        on_ring   = 1'bx;
    logic        on_div4   = 1'bx;
    logic        on_div678 = 1'bx;
    logic        on_bbpd   = 1'bx;
    logic        rel    = 1'b0;
    logic        clock  = 1'b0;
    logic        data   = 1'b0;
    logic [63:0] fine   = '0;
    logic [1:0]  prop   = '0;

    logic ck, ck_ahead, q4, q4_ahead, div, div_ahead, early, early_ahead;

    ring_beh ring (
        .active     (on_ring),
        .rel        (rel),
        .rel_analog (analog),
        .fine       (fine),
        .prop       (prop),
        .ck         (ck),
        .ck_ahead   (ck_ahead)
    );

    divider_beh #(.TCQ("div4_tcq_s"), .FIRST("div4_k0"), .MODULUS(""), .FIXED(4)) div4 (
        .active     (on_div4),
        .ck         (clock),
        .ck_analog  (analog),
        .rel        (rel),
        .rel_analog (analog),
        .q          (q4),
        .q_ahead    (q4_ahead)
    );

    divider_beh #(.TCQ("div678_tcq_s"), .FIRST("div678_m0"), .MODULUS("div678_modulus")) div678 (
        .active     (on_div678),
        .ck         (clock),
        .ck_analog  (analog),
        .rel        (rel),
        .rel_analog (analog),
        .q          (div),
        .q_ahead    (div_ahead)
    );

    bbpd_beh bbpd (
        .active     (on_bbpd),
        .clk        (clock),
        .clk_analog (analog),
        .d          (data),
        .d_analog   (analog),
        .q          (early),
        .q_ahead    (early_ahead)
    );

    // -----------------------------------------------------------------------
    // Event log
    // -----------------------------------------------------------------------
    always @(ck)          $display("ck %b %0.4f", ck, $realtime);
    always @(ck_ahead)    $display("ck_ahead %b %0.4f", ck_ahead, $realtime);
    always @(q4)          $display("q %b %0.4f", q4, $realtime);
    always @(q4_ahead)    $display("q_ahead %b %0.4f", q4_ahead, $realtime);
    always @(div)         $display("q %b %0.4f", div, $realtime);
    always @(div_ahead)   $display("q_ahead %b %0.4f", div_ahead, $realtime);
    always @(early)       $display("q %b %0.4f", early, $realtime);
    always @(early_ahead) $display("q_ahead %b %0.4f", early_ahead, $realtime);
    always @(posedge clock) $display("clock 1 %0.4f", $realtime);

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    function automatic logic [63:0] thermometer(integer units);
        return (units >= 64) ? '1 : ((64'd1 << units) - 64'd1);
    endfunction

    initial begin
        #1;
        on_ring   = test == "ring";
        on_div4   = test == "div4";
        on_div678 = test == "div678";
        on_bbpd   = test == "bbpd";

        // ring: constant code, optionally one code change
        if (test == "ring") begin
            fine = thermometer($rtoi(number("units")));
            prop = 2'($rtoi(number("prop")));
            release_at = number("release");
            #(release_at - $realtime) rel = 1'b1;
            if ($test$plusargs("change")) begin
                #(number("change") - $realtime);
                fine = thermometer($rtoi(number("units2")));
                prop = 2'($rtoi(number("prop2")));
            end
            if ($test$plusargs("stop")) begin
                #(number("stop") - $realtime) rel = 1'b0;
            end
            #(number("end") - $realtime) $finish;
        end

        // dividers: rel, then a clock of the given period
        else if (test == "div4" || test == "div678") begin
            release_at = number("release");
            period     = number("period");
            cycles     = $rtoi(number("cycles"));
            #(release_at - $realtime) rel = 1'b1;
            #(number("first") - $realtime);
            repeat (cycles) begin
                clock = 1'b1;
                #(period / 2.0) clock = 1'b0;
                #(period / 2.0);
            end
            if ($test$plusargs("stop")) begin
                rel = 1'b0;
                #(4.0 * period);
            end
            $finish;
        end

        // detector: one clock edge per skew, d rising at the skew
        else if (test == "bbpd") begin : detector
            string list;
            string item;
            real   skew;
            int    first;
            if (!$value$plusargs("skews:%s", list))
                $fatal(1, "no +skews:LIST given");
            first = 0;
            for (int i = 0; i <= list.len(); i++)
                if (i == list.len() || list[i] == ":") begin
                    item = list.substr(first, i - 1);
                    first = i + 1;
                    if ($sscanf(item, "%f", skew) != 1)
                        $fatal(1, "bad skew %s", item);
                    fork
                        begin #2000.0 clock = 1'b1; #1000.0 clock = 1'b0; end
                        begin #(2000.0 + skew) data = 1'b1; #1000.0 data = 1'b0; end
                    join
                    #(1000.0 - skew);
                end
            #4000 $finish;
        end

        else begin
            $fatal(1, "unknown test %s", test);
        end
    end

endmodule
