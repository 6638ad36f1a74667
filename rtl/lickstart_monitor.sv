// ---------------------------------------------------------------------------
// lickstart_monitor.sv  ck4 frequency monitor over 32 reference cycles
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_monitor (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [1:0]        sel,
    input  logic [3:0]        edges,
    input  logic              valid,
    output logic [8:0]        total,
    output logic signed [9:0] error,
    output logic              up,
    output logic              down,
    output logic              done,
    output logic              window_end
);

    localparam int CYCLES = 32;

    logic [4:0] cycle;
    logic [8:0] sum;
    logic       counting;
    logic [5:0] ratio;
    logic [8:0] nominal;
    logic signed [9:0] difference;
    logic signed [9:0] reading;
    logic signed [13:0] scaled;
    logic signed [13:0] margin;

    // ratios 24, 28 and 32 give 6, 7 and 8 ck4 edges a cycle
    always_comb
        case (sel)
            2'd0:    ratio = 6'd24;
            2'd1:    ratio = 6'd28;
            default: ratio = 6'd32;
        endcase

    assign nominal    = {ratio, 3'b000};
    assign difference = $signed({1'b0, sum}) - $signed({1'b0, nominal});
    assign reading    = difference + $signed({6'b0, edges});
    assign scaled     = 14'(reading) <<< 3;
    assign margin     = $signed({8'b0, ratio});

    // Windows run back to back while enabled, and each result is held until
    // the next one ends. A step is flagged at 1/64 of the nominal count, half
    // way between the one-edge reading error of a window and 2 %.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            cycle      <= '0;
            sum        <= '0;
            counting   <= 1'b0;
            total      <= '0;
            error      <= '0;
            up         <= 1'b0;
            down       <= 1'b0;
            done       <= 1'b0;
            window_end <= 1'b0;
        end else if (!enable || !valid) begin
            window_end <= 1'b0;
            cycle      <= '0;
            sum        <= '0;
            counting   <= 1'b0;
        end else if (!counting) begin
            window_end <= 1'b0;
            cycle      <= '0;
            sum        <= '0;
            counting   <= 1'b1;
        end else begin
            if (cycle == 5'(CYCLES - 1)) begin
                total <= sum + 9'(edges);
                error <= reading;
                up    <= scaled >= margin;
                down  <= scaled <= -margin;
                done  <= 1'b1;
                sum   <= '0;
            end else begin
                sum <= sum + 9'(edges);
            end
            window_end <= (cycle == 5'(CYCLES - 1));
            cycle <= cycle + 5'd1;
        end

endmodule
