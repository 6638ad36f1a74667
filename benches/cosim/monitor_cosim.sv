// ---------------------------------------------------------------------------
// monitor_cosim.sv  d_cosim top of the monitor bench
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

// The edge counter and the frequency monitor on cntfe's count. Ports keep
// their declared order, and the first node of each XSPICE list goes to the
// most significant bit.
module monitor_cosim (
    input  wire [13:0] in,     // rst_n, enable, test, sel1, sel0, clk_ref, count7 ... count0
    output wire [24:0] out     // done, up, down, busy, pass, fail, total8 ... total0, error9 ... error0
);

    wire       rst_n   = in[13];
    wire       enable  = in[12];
    wire       test    = in[11];
    wire [1:0] sel     = in[10:9];
    wire       clk_ref = in[8];
    wire [7:0] count   = in[7:0];

    logic [3:0]        edges;
    logic              valid;
    logic [8:0]        total;
    logic signed [9:0] error;
    logic              up;
    logic              down;
    logic              done;
    logic              busy;
    logic              pass;
    logic              fail;
    logic signed [9:0] short_reading;
    logic signed [9:0] long_reading;

    lickstart_edges counter (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .count   (count),
        .edges   (edges),
        .valid   (valid)
    );

    lickstart_monitor monitor (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .enable     (enable),
        .sel        (sel),
        .edges      (edges),
        .valid      (valid),
        .test       (test),
        .cancel     (1'b0),
        .total      (total),
        .error      (error),
        .up         (up),
        .down       (down),
        .slip       (),
        .done       (done),
        .window_end (),
        .test_busy  (busy),
        .test_pass  (pass),
        .test_fail  (fail)
    );

    // -----------------------------------------------------------------------
    // Self-test readings
    // -----------------------------------------------------------------------
    // The monitor keeps the errors of its test windows inside, so they are
    // taken here as each of the two windows ends and go to the trace. Out
    // through dac_bridges they stopped the transistor run at 4.9 ps where
    // the first of them changed.
    always @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            short_reading <= '0;
            long_reading  <= '0;
        end else if (enable && valid && monitor.counting && monitor.cycle == monitor.last) begin
            if (monitor.window == monitor.SHORT)
                short_reading <= monitor.reading;
            if (monitor.window == monitor.LONG)
                long_reading <= monitor.reading;
        end

    assign out = {done, up, down, busy, pass, fail, total, error};

    // -----------------------------------------------------------------------
    // Cycle trace, +trace:FILE
    // -----------------------------------------------------------------------
    // One line per reference rise since the start, written on the fall after
    // it: the image's time of the rise, rst_n at the fall, and the edge
    // counter's and the monitor's outputs and the test windows' errors after
    // the rise.
    integer cycle = 0;
    integer trace = 0;
    real    rise_time = 0.0;

    initial begin : options
        string file;
        if ($value$plusargs("trace:%s", file)) begin
            trace = $fopen(file, "w");
            if (trace == 0)
                $fatal(1, "cannot open the trace file %s", file);
            $fdisplay(trace, "# cycle  time_ps  rst_n  valid  edges  done  total  error  up  down  busy  pass  fail  short  long");
        end
    end

    always @(posedge clk_ref) begin
        cycle     = cycle + 1;
        rise_time = $realtime;
    end

    always @(negedge clk_ref)
        if (trace != 0 && cycle > 0) begin
            $fdisplay(trace, "%7d %12.3f %6b %6b %6d %5b %6d %6d %3b %5b %5b %5b %5b %6d %5d", cycle, rise_time, rst_n,
                      valid, edges, done, total, error, up, down, busy, pass, fail, short_reading, long_reading);
            $fflush(trace);
        end

endmodule
