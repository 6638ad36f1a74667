// ---------------------------------------------------------------------------
// div4.sv  behavioural divide-by-4 with preset start
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module div4_beh (
    input  logic active,
    input  logic ck,
    input  logic ck_analog,
    input  logic rel,
    input  logic rel_analog,
    output logic q,
    output logic q_ahead
);

    real    tcq;
    integer k0;
    real    lead;
    real    ck_lag;
    real    rel_lag;
    real    release_time;
    real    edge_time;
    integer count;
    bit     ready = 0;

    initial begin
        q       = 1'b0;
        q_ahead = 1'b0;
        count   = 0;
        wait (active !== 1'bx);
        if (active) begin
            tcq     = beh_params::value("div4_tcq_s") * 1e12;
            k0      = beh_params::whole("div4_k0", 1, 4);
            lead    = beh_params::out_lead();
            ck_lag  = ck_analog ? beh_params::in_lag() : 0.0;
            rel_lag = rel_analog ? beh_params::in_lag() : 0.0;
            if (tcq < lead + ck_lag || tcq < lead + rel_lag)
                $fatal(1, "div4_tcq_s = %g ps is shorter than the bridge lead and lag", tcq);
            ready = 1;
        end
    end

    task automatic place(input logic level, input real at);
        q_ahead <= #(at - lead - $realtime) level;
        q       <= #(at - $realtime) level;
    endtask

    always @(posedge rel)
        release_time = $realtime - rel_lag;

    // hold
    always @(negedge rel)
        if (ready) begin
            count = 0;
            place(1'b0, $realtime - rel_lag + tcq);
        end

    // Counting starts at the first ck rising edge after the release, and q
    // then toggles on every second edge.
    always @(posedge ck)
        if (ready && rel === 1'b1) begin
            edge_time = $realtime - ck_lag;
            if (edge_time > release_time) begin
                count = count + 1;
                if (count >= k0 && (count - k0) % 2 == 0)
                    place((count - k0) % 4 == 0, edge_time + tcq);
            end
        end

endmodule
