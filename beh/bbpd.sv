// ---------------------------------------------------------------------------
// bbpd.sv  behavioural bang-bang phase detector
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module bbpd_beh (
    input  logic active,
    input  logic clk,
    input  logic clk_analog,
    input  logic d,
    input  logic d_analog,
    output logic q,
    output logic q_ahead
);

    real offset;
    real tcq;
    real advance;
    real clk_lag;
    real d_lag;
    bit  ready = 0;

    initial begin
        q       = 1'b0;
        q_ahead = 1'b0;
        wait (active !== 1'bx);
        if (active) begin
            offset  = beh_params::value("pd_offset_s") * 1e12;
            tcq     = beh_params::value("pd_tcq_s") * 1e12;
            advance    = beh_params::out_advance();
            clk_lag = clk_analog ? beh_params::in_lag() : 0.0;
            d_lag   = d_analog ? beh_params::in_lag() : 0.0;
            if (tcq - advance < offset + d_lag || tcq - advance < clk_lag)
                $fatal(1, "pd_tcq_s = %g ps is too short for pd_offset_s and the bridges", tcq);
            ready = 1;
        end
    end

    // -----------------------------------------------------------------------
    // Recent d edges
    // -----------------------------------------------------------------------
    real rise [0:1];
    real fall [0:1];

    initial
        for (int k = 0; k < 2; k++) begin
            rise[k] = -1.0e30;
            fall[k] = -1.0e30;
        end

    always @(posedge d) begin
        rise[1] = rise[0];
        rise[0] = $realtime - d_lag;
    end

    always @(negedge d) begin
        fall[1] = fall[0];
        fall[0] = $realtime - d_lag;
    end

    // d level at time t from its recorded edges
    function automatic logic level_at(real t);
        real  latest;
        logic level;
        latest = -1.0e31;
        level  = 1'b0;
        for (int k = 0; k < 2; k++) begin
            if (rise[k] < t && rise[k] > latest) begin latest = rise[k]; level = 1'b1; end
            if (fall[k] < t && fall[k] > latest) begin latest = fall[k]; level = 1'b0; end
        end
        return level;
    endfunction

    // -----------------------------------------------------------------------
    // Decision
    // -----------------------------------------------------------------------
    // early is d's level at the clock edge plus the offset, which is 1 when
    // the divided edge came before that instant. The decision waits until
    // every d edge up to that instant has arrived.
    real  edge_time;
    real  decide_time;
    logic decision;

    always @(posedge clk)
        if (ready) begin
            edge_time   = $realtime - clk_lag;
            decide_time = edge_time + offset;
            if (decide_time + d_lag > $realtime)
                #(decide_time + d_lag - $realtime);
            decision = level_at(decide_time);
            q_ahead <= #(edge_time + tcq - advance - $realtime) decision;
            q       <= #(edge_time + tcq - $realtime) decision;
        end

endmodule
