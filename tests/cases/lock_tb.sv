// ---------------------------------------------------------------------------
// lock_tb.sv  loss-of-lock detector driven from a decision stream
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lock_tb;

    localparam time PERIOD = 4000;

    logic clk_ref  = 1'b0;
    logic rst_n    = 1'b0;
    logic decision = 1'b0;
    logic windows  = 1'b0;
    logic lost_phase;
    logic lost_frequency;

    lickstart_lock dut (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .windows        (windows),
        .decision       (decision),
        .monitor_end    (1'b0),
        .monitor_up     (1'b0),
        .monitor_down   (1'b0),
        .monitor_slip   (1'b0),
        .lost_phase     (lost_phase),
        .lost_frequency (lost_frequency)
    );

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // One character a decision, 1 early and 0 late; each loss is printed with
    // the index of the decision registered on its edge. +windows runs the
    // detector as in lock, with the monitor's windows running and silent.
    string path;
    int    stream;
    int    character;
    int    index;

    initial begin
        windows = $test$plusargs("windows");
        if (!$value$plusargs("stream=%s", path)) begin
            $display("ERROR no +stream=");
            $finish;
        end
        stream = $fopen(path, "r");
        if (stream == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        #(PERIOD / 4) rst_n = 1'b1;
        index = 0;
        forever begin
            character = $fgetc(stream);
            if (character == -1)
                break;
            if (character != "0" && character != "1")
                continue;
            @(negedge clk_ref) decision = (character == "1");
            @(posedge clk_ref) #1;
            if (lost_phase)
                $display("LOST %0d", index);
            if (lost_frequency)
                $display("ERROR lost_frequency at %0d", index);
            index++;
        end
        $display("DONE %0d", index);
        $finish;
    end

endmodule
