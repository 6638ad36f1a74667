// ---------------------------------------------------------------------------
// retimer.sv  behavioural release retimer with delay trim
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module retimer_beh (
    input  logic clk_ref,
    input  logic clk_ref_analog,
    input  logic active,
    input  logic run_ring,
    input  logic run_div,
    output logic rel_ring,
    output logic rel_ring_ahead,
    output logic rel_div,
    output logic rel_div_ahead
);

    real tcq;
    real trim;
    real advance;
    real lag;
    real edge_time;
    bit  ready = 0;

    initial begin
        rel_ring       = 1'b0;
        rel_ring_ahead = 1'b0;
        rel_div        = 1'b0;
        rel_div_ahead  = 1'b0;
        wait (active !== 1'bx);
        if (active) begin
            tcq  = beh_params::value("ret_tcq_s") * 1e12;
            trim = beh_params::item("ret_trim_s", beh_params::whole("ret_trim_code", 0, 31)) * 1e12;
            advance = beh_params::out_advance();
            lag  = clk_ref_analog ? beh_params::in_lag() : 0.0;
            if (tcq < advance + lag || trim < advance + lag)
                $fatal(1, "retimer delays (%g ps, %g ps) are shorter than the bridge advance and lag", tcq, trim);
            ready = 1;
        end
    end

    always @(posedge clk_ref)
        if (ready) begin
            if ((run_ring ^ run_div) === 1'bx)
                $fatal(1, "run_ring or run_div unknown at the reference edge at %0.3f ps", $realtime);
            edge_time = $realtime - lag;
            rel_div_ahead  <= #(edge_time + tcq - advance - $realtime) run_div;
            rel_div        <= #(edge_time + tcq - $realtime) run_div;
            rel_ring_ahead <= #(edge_time + trim - advance - $realtime) run_ring;
            rel_ring       <= #(edge_time + trim - $realtime) run_ring;
        end

endmodule
