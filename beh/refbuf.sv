// ---------------------------------------------------------------------------
// refbuf.sv  behavioural reference buffer
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module refbuf_beh (
    input  logic active,
    input  logic ref_in,
    output logic clk_ref,
    output logic clk_ref_ahead
);

    real delay;
    real advance;
    real lag;
    bit  ready = 0;

    initial begin
        clk_ref       = 1'b0;
        clk_ref_ahead = 1'b0;
        wait (active !== 1'bx);
        if (active) begin
            delay = beh_params::value("ref_delay_s") * 1e12;
            advance  = beh_params::out_advance();
            lag   = beh_params::in_lag();
            if (delay < advance + lag)
                $fatal(1, "ref_delay_s = %g ps is shorter than the bridge advance and lag", delay);
            ready = 1;
        end
    end

    // The raw reference always arrives through an adc_bridge.
    always @(ref_in)
        if (ready && ref_in !== 1'bx) begin
            clk_ref_ahead <= #(delay - lag - advance) ref_in;
            clk_ref       <= #(delay - lag) ref_in;
        end

endmodule
