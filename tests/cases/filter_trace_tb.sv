// ---------------------------------------------------------------------------
// filter_trace_tb.sv  loop filter driven by a decision string
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module filter_trace_tb;

    localparam time PERIOD = 4000;
    localparam time SETTLE = 300;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        preset  = 1'b0;
    logic        run     = 1'b0;
    logic        early   = 1'b0;
    logic [12:0] integ_init;
    logic [5:0]  ki_acquire;
    logic [5:0]  ki_wide;
    logic [5:0]  ki_narrow;
    logic [2:0]  prop_acquire;
    logic [1:0]  prop_wide;
    logic [1:0]  prop_narrow;
    logic [4:0]  acquire_changes;
    logic [4:0]  gear_changes;
    logic        narrow_force;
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
    // Plusargs
    // -----------------------------------------------------------------------
    function automatic int field(string name, int high);
        int value;
        if (!$value$plusargs({name, ":%d"}, value))
            $fatal(1, "no +%s:VALUE given", name);
        if (value < 0 || value > high)
            $fatal(1, "+%s:%0d is outside 0 to %0d", name, value, high);
        return value;
    endfunction

    // Unit count of a thermometer code, or -1 when the code is not one
    function automatic int units_of(input logic [63:0] code);
        for (int n = 0; n <= 64; n++)
            if (code === (n == 64 ? {64{1'b1}} : (64'd1 << n) - 64'd1))
                return n;
        return -1;
    endfunction

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    // The first decision of the string is made on the release edge. One line
    // follows every rising edge from the release edge on.
    string decisions;

    initial begin
        integ_init      = 13'(field("integ_init", 8191));
        ki_acquire      = 6'(field("ki_acquire", 63));
        ki_wide         = 6'(field("ki_wide", 63));
        ki_narrow       = 6'(field("ki_narrow", 63));
        prop_acquire    = 3'(field("prop_acquire", 7));
        prop_wide       = 2'(field("prop_wide", 3));
        prop_narrow     = 2'(field("prop_narrow", 3));
        acquire_changes = 5'(field("acquire_changes", 31));
        gear_changes    = 5'(field("gear_changes", 31));
        narrow_force    = 1'(field("narrow_force", 1));
        if (!$value$plusargs("decisions:%s", decisions))
            $fatal(1, "no +decisions:STRING given");
        for (int i = 0; i < decisions.len(); i++)
            if (decisions[i] != "0" && decisions[i] != "1")
                $fatal(1, "decision %0d is '%s', not 0 or 1", i, decisions.substr(i, i));

        // reset, preset on one edge, release on the next
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 2) rst_n = 1'b1;
        @(posedge clk_ref);
        #(SETTLE) preset = 1'b1;
        @(posedge clk_ref);
        #(SETTLE) begin
            preset = 1'b0;
            run    = 1'b1;
        end

        for (int e = 0; e < decisions.len(); e++) begin
            @(posedge clk_ref);
            #(SETTLE) early = (decisions[e] == "1");
            $display("edge %0d integral %0d accumulator %0d units %0d prop %0d narrow %0d acquiring %0d",
                     e, dut.integral, dut.accumulator, units_of(fine), prop, narrow, dut.acquiring);
        end
        $display("END %0d", decisions.len());
        $finish;
    end

endmodule
