// ---------------------------------------------------------------------------
// lickstart_holdover.sv  missing-reference detector in the divided domain
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_holdover (
    input  logic clk_ref,
    input  logic clk_div,
    input  logic rst_n,
    input  logic arm,
    output logic holdover,
    output logic holdover_ref
);

    localparam int MISSING = 4;
    localparam int PRESENT = 8;

    // The toggle moves on the falling reference edge, half a cycle from the
    // divided edge that samples it, because the two rising edges are aligned
    // in lock.
    logic toggle;

    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    // The arm is a decode of the sequencer's state, so it is registered in
    // clk_ref before its synchroniser to keep decode glitches out of it.
    logic arm_ref;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) arm_ref <= 1'b0;
        else        arm_ref <= arm;

    // -----------------------------------------------------------------------
    // Divided domain
    // -----------------------------------------------------------------------
    logic       toggle_div;
    logic       toggle_last;
    logic       armed;
    logic [2:0] missing;
    logic [3:0] present;

    lickstart_sync toggle_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (toggle),
        .q     (toggle_div)
    );

    lickstart_sync arm_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (arm_ref),
        .q     (armed)
    );

    // Holdover is held for PRESENT divided cycles with reference edges after
    // the reference returns, so the reference domain sees it on its second
    // edge back.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            toggle_last <= 1'b0;
            missing     <= '0;
            present     <= '0;
            holdover    <= 1'b0;
        end else begin
            toggle_last <= toggle_div;
            if (toggle_div != toggle_last) begin
                missing <= '0;
                if (holdover) begin
                    present <= present + 4'd1;
                    if (present == 4'(PRESENT - 1))
                        holdover <= 1'b0;
                end
            end else if (armed && !holdover) begin
                missing <= missing + 3'd1;
                if (missing == 3'(MISSING - 1)) begin
                    holdover <= 1'b1;
                    present  <= '0;
                end
            end
        end

    lickstart_sync holdover_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (holdover),
        .q     (holdover_ref)
    );

endmodule
