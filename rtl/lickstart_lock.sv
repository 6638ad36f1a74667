// ---------------------------------------------------------------------------
// lickstart_lock.sv  loss-of-lock detector
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_lock (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic decision,
    input  logic monitor_end,
    input  logic monitor_up,
    input  logic monitor_down,
    output logic lost_phase,
    output logic lost_frequency
);

    // Lock is lost in phase on a run of same-sign decisions far longer than
    // tracking a drift produces, and in frequency on a monitor window off by
    // 1.5 % or more. A run that declares a loss starts the count again, so a
    // second loss takes a run of its own.
    localparam int RUN = 96;

    logic       last;
    logic [6:0] run;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            last           <= 1'b0;
            run            <= '0;
            lost_phase     <= 1'b0;
            lost_frequency <= 1'b0;
        end else begin
            last           <= decision;
            lost_phase     <= 1'b0;
            lost_frequency <= 1'b0;
            if (!enable)
                run <= '0;
            else begin
                if (run == 7'(RUN - 1)) begin
                    lost_phase <= 1'b1;
                    run        <= '0;
                end else
                    run <= (decision == last) ? run + 7'd1 : 7'd0;
                if (monitor_end && (monitor_up || monitor_down))
                    lost_frequency <= 1'b1;
            end
        end

endmodule
