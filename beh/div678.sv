// ---------------------------------------------------------------------------
// div678.sv  behavioural 6/7/8 counter with preset start
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module div678_beh (
    input  logic active,
    input  logic ck4,
    input  logic ck4_analog,
    input  logic rel,
    input  logic rel_analog,
    output logic div,
    output logic div_ahead
);

    real    tcq;
    integer modulus;
    integer m0;
    real    lead;
    real    ck_lag;
    real    rel_lag;
    real    release_time;
    real    edge_time;
    integer count;
    integer phase;
    bit     ready = 0;

    initial begin
        div       = 1'b0;
        div_ahead = 1'b0;
        count     = 0;
        wait (active !== 1'bx);
        if (active) begin
            tcq     = beh_params::value("div678_tcq_s") * 1e12;
            modulus = beh_params::whole("div678_modulus", 6, 8);
            m0      = beh_params::whole("div678_m0", 1, modulus);
            lead    = beh_params::out_lead();
            ck_lag  = ck4_analog ? beh_params::in_lag() : 0.0;
            rel_lag = rel_analog ? beh_params::in_lag() : 0.0;
            if (tcq < lead + ck_lag || tcq < lead + rel_lag)
                $fatal(1, "div678_tcq_s = %g ps is shorter than the bridge lead and lag", tcq);
            ready = 1;
        end
    end

    task automatic place(input logic level, input real at);
        div_ahead <= #(at - lead - $realtime) level;
        div       <= #(at - $realtime) level;
    endtask

    always @(posedge rel)
        release_time = $realtime - rel_lag;

    // hold
    always @(negedge rel)
        if (ready) begin
            count = 0;
            place(1'b0, $realtime - rel_lag + tcq);
        end

    // div rises on ck4 edge m0 and then every modulus edges, and falls
    // modulus/2 edges (rounded down) after each rise.
    always @(posedge ck4)
        if (ready && rel === 1'b1) begin
            edge_time = $realtime - ck_lag;
            if (edge_time > release_time) begin
                count = count + 1;
                if (count >= m0) begin
                    phase = (count - m0) % modulus;
                    if (phase == 0)
                        place(1'b1, edge_time + tcq);
                    else if (phase == modulus / 2)
                        place(1'b0, edge_time + tcq);
                end
            end
        end

endmodule
