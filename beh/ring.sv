// ---------------------------------------------------------------------------
// ring.sv  behavioural NAND-gated ring oscillator
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module ring_beh (
    input  logic        active,
    input  logic        rel,
    input  logic        rel_analog,
    input  logic [63:0] fine,
    input  logic [1:0]  prop,
    output logic        ck,
    output logic        ck_ahead
);

    // -----------------------------------------------------------------------
    // Parameters (ps and Hz)
    // -----------------------------------------------------------------------
    real start;
    real extra;
    real f0;
    real kfine;
    real kfine2;
    real kprop0;
    real kprop1;
    real advance;
    real lag;
    bit  ready = 0;

    initial begin
        ck       = 1'b0;
        ck_ahead = 1'b0;
        wait (active !== 1'bx);
        if (active) begin
            start  = beh_params::value("ring_start_s") * 1e12;
            extra  = beh_params::value("ring_first_extra_s") * 1e12;
            f0     = beh_params::value("ring_f0_hz");
            kfine  = beh_params::value("ring_kfine_hz");
            kfine2 = beh_params::value("ring_kfine2_hz");
            kprop0 = beh_params::value("ring_kprop0_hz");
            kprop1 = beh_params::value("ring_kprop1_hz");
            advance   = beh_params::out_advance();
            lag    = rel_analog ? beh_params::in_lag() : 0.0;
            if (start < advance + lag)
                $fatal(1, "ring_start_s = %g ps is shorter than the bridge advance and lag", start);
            ready = 1;
        end
    end

    // Frequency of the present codes, in cycles per ps.
    function automatic real frequency();
        int  units;
        real f;
        if ((^{fine, prop}) === 1'bx)
            $fatal(1, "ring codes unknown while running at %0.3f ps (fine %h, prop %b)", $realtime, fine, prop);
        units = $countones(fine);
        f = f0 + kfine * units + kfine2 * units * units + kprop0 * prop[0] + kprop1 * prop[1];
        if (f <= 0.0)
            $fatal(1, "ring frequency %g Hz at %0d units is not positive", f, units);
        return f * 1e-12;
    endfunction

    // -----------------------------------------------------------------------
    // Phase integration
    // -----------------------------------------------------------------------
    // phase is in cycles, 0 at the first rising edge, and an edge falls at
    // every half cycle. The first cycle runs slow by ring_first_extra_s.
    real    release_time;
    real    phase;
    real    phase_time;
    real    rate;
    real    next_time;
    integer half;
    bit     stopping;
    bit     timed_out;
    bit     stopped;

    function automatic real segment_rate(real f, integer crossing);
        return (crossing <= 2) ? f / (1.0 + f * extra) : f;
    endfunction

    // Each edge is placed on ck_ahead at its predicted time less the advance,
    // and ck follows exactly one advance later. A code change inside that last
    // advance before an edge moves later edges but not that one.
    task automatic place_edge(input logic level);
        ck_ahead = level;
        ck <= #(advance) level;
    endtask

    // rel can rise again while ck finishes its last half cycle, so every
    // rise is recorded here as well as in the loop below.
    always @(posedge rel)
        release_time = $realtime - lag;

    always begin
        wait (ready);
        if (rel !== 1'b1) begin
            @(posedge rel);
            release_time = $realtime - lag;
        end
        stopped  = 0;
        stopping = 0;

        // first rising edge
        next_time = release_time + start;
        timed_out = 0;
        if (next_time - advance > $realtime) begin
            fork : first_wait
                begin #(next_time - advance - $realtime); timed_out = 1; disable first_wait; end
                begin @(negedge rel); disable first_wait; end
            join
        end else begin
            timed_out = 1;
        end

        if (timed_out) begin
            place_edge(1'b1);
            phase      = 0.0;
            phase_time = next_time;
            half       = 1;
            rate       = segment_rate(frequency(), half);
        end else begin
            stopped = 1;
        end

        // running
        while (!stopped) begin
            next_time = phase_time + (half * 0.5 - phase) / rate;
            timed_out = 0;
            if (next_time - advance > $realtime) begin
                fork : edge_wait
                    begin #(next_time - advance - $realtime); timed_out = 1; disable edge_wait; end
                    begin @(fine or prop); disable edge_wait; end
                    begin @(negedge rel); disable edge_wait; end
                join
            end else begin
                timed_out = 1;
            end

            if (timed_out) begin
                place_edge(half % 2 == 0);
                phase      = half * 0.5;
                phase_time = next_time;
                half       = half + 1;
                rate       = segment_rate(frequency(), half);
                if (stopping && half % 2 == 0)
                    stopped = 1;
            end else if (rel !== 1'b1) begin
                // hold: a high ck finishes its half cycle, a low ck stays low
                if (half % 2 == 0)
                    stopped = 1;
                else
                    stopping = 1;
            end else begin
                phase      = phase + rate * ($realtime - phase_time);
                phase_time = $realtime;
                rate       = segment_rate(frequency(), half);
            end
        end
    end

endmodule
