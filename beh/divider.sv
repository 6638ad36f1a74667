// ---------------------------------------------------------------------------
// divider.sv  behavioural divider with a preset first edge
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

// div4 and div678 differ only in their parameter names and in whether the
// modulus is fixed (div4) or read from the file (div678).
module divider_beh #(
    parameter string TCQ     = "div4_tcq_s",
    parameter string FIRST   = "div4_k0",
    parameter string MODULUS = "",
    parameter int    FIXED   = 4
) (
    input  logic active,
    input  logic ck,
    input  logic ck_analog,
    input  logic rel,
    input  logic rel_analog,
    output logic q,
    output logic q_ahead
);

    real    tcq;
    integer modulus;
    integer first;
    real    advance;
    real    ck_lag;
    real    rel_lag;
    real    release_time;
    real    edge_time;
    integer count;
    integer phase;
    bit     ready = 0;

    initial begin
        q       = 1'b0;
        q_ahead = 1'b0;
        count   = 0;
        wait (active !== 1'bx);
        if (active) begin
            tcq     = beh_params::value(TCQ) * 1e12;
            modulus = (MODULUS == "") ? FIXED : beh_params::whole(MODULUS, 6, 8);
            first   = beh_params::whole(FIRST, 1, modulus);
            advance    = beh_params::out_advance();
            ck_lag  = ck_analog ? beh_params::in_lag() : 0.0;
            rel_lag = rel_analog ? beh_params::in_lag() : 0.0;
            if (tcq < advance + ck_lag || tcq < advance + rel_lag)
                $fatal(1, "%s = %g ps is shorter than the bridge advance and lag", TCQ, tcq);
            ready = 1;
        end
    end

    task automatic place(input logic level, input real at);
        q_ahead <= #(at - advance - $realtime) level;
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

    // The output rises on clock edge first and then every modulus edges, and
    // falls modulus/2 edges (rounded down) after each rise. Counting starts at
    // the first clock edge after the release.
    always @(posedge ck)
        if (ready && rel === 1'b1) begin
            edge_time = $realtime - ck_lag;
            if (edge_time > release_time) begin
                count = count + 1;
                if (count >= first) begin
                    phase = (count - first) % modulus;
                    if (phase == 0)
                        place(1'b1, edge_time + tcq);
                    else if (phase == modulus / 2)
                        place(1'b0, edge_time + tcq);
                end
            end
        end

endmodule
