// ---------------------------------------------------------------------------
// beh_loop_tb.sv  behavioural closed loop without ngspice
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module beh_loop_tb;

    logic rst_n    = 1'b0;
    logic preset   = 1'b0;
    logic run_ring = 1'b0;
    logic run_div  = 1'b0;
    logic ref_in   = 1'b0;

    wire [9:0]  out;
    wire [31:0] fine_high;
    wire [31:0] fine_low;

    loop_cosim dut (
        .in        ({rst_n, preset, run_ring, run_div, ref_in, 7'b0}),
        .out       (out),
        .fine_high (fine_high),
        .fine_low  (fine_low)
    );

    always @(out)
        if ($realtime > 0.0)
            $display("out %b %0.3f", out, $realtime);

    always @(fine_high or fine_low)
        if ($realtime > 0.0)
            $display("fine %h%h %0.3f", fine_high, fine_low, $realtime);

    // 250 MHz reference, first rising edge at 1 ns
    initial begin
        #1000;
        forever begin
            ref_in = 1'b1;
            #2000;
            ref_in = 1'b0;
            #2000;
        end
    end

    // reset, preset, then release between reference edges
    integer cycles;

    initial begin
        if (!$value$plusargs("cycles:%d", cycles))
            $fatal(1, "no +cycles:N given");
        #10000 rst_n = 1'b1;
        #2000  preset = 1'b1;
        #16000 preset = 1'b0;
        #14000 begin
            run_ring = 1'b1;
            run_div  = 1'b1;
        end
        #(cycles * 4000.0);
        $finish;
    end

endmodule
