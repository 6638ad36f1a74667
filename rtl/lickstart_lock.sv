// ---------------------------------------------------------------------------
// lickstart_lock.sv  loss-of-lock detector
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_lock (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic windows,        // the monitor's windows run
    input  logic decision,
    input  logic monitor_end,
    input  logic monitor_up,
    input  logic monitor_down,
    input  logic monitor_slip,
    output logic lost_phase,
    output logic lost_frequency
);

    // Lock is lost in phase on a run of same-sign decisions far longer than
    // tracking a drift produces. Without the monitor's windows (in the
    // acquisition) it is lost in phase on cycle slips too: a ring off by f
    // of its frequency slips through the detector's window in runs of
    // 1/(2 f) decisions of either sign, which stay below RUN from 0.52 % up,
    // and four successive runs of SLIP or more, two beats, catch them up to
    // 1.56 %. A pull-in from a large phase error gives two long runs, the
    // second its overshoot, and the acquisition after a band move whose
    // step estimate is far off rings in three (78, 62 and 37 decisions at
    // ff and ratio 24), each shorter than the one before.
    //
    // While the windows run (in lock) slips are read from their count
    // instead, because runs of decisions alone can't tell a slip from the
    // locked loop's own noise, which swings the narrow gear's phase by a
    // few ps in runs as long as a slip's (four in a row of 35 to 42
    // decisions at ff). A count off by four ck4 edges, a phase moved by
    // over three ck4 periods, is a loss in frequency, as is a window off by
    // 1.5 % or more: the ring runs where the narrow gear can't hold it. A
    // loss starts the counts again, so a second loss takes runs of its own.
    localparam int RUN  = 96;
    localparam int SLIP = 32;

    logic       last;
    logic [6:0] run;
    logic [1:0] longs;           // long runs just before this one, at most 3
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            last           <= 1'b0;
            run            <= '0;
            longs          <= '0;
            lost_phase     <= 1'b0;
            lost_frequency <= 1'b0;
        end else begin
            last           <= decision;
            lost_phase     <= 1'b0;
            lost_frequency <= 1'b0;
            if (!enable) begin
                run   <= '0;
                longs <= '0;
            end else begin
                if (run == 7'(RUN - 1) || (!windows && longs == 2'd3 && run == 7'(SLIP - 1))) begin
                    lost_phase <= 1'b1;
                    run        <= '0;
                    longs      <= '0;
                end else if (decision == last)
                    run <= run + 7'd1;
                else begin
                    // run + 1 decisions of the other sign have just ended
                    if (windows || run < 7'(SLIP - 1))
                        longs <= '0;
                    else if (longs != 2'd3)
                        longs <= longs + 2'd1;
                    run <= '0;
                end
                if (monitor_end && (monitor_up || monitor_down || monitor_slip))
                    lost_frequency <= 1'b1;
            end
        end

endmodule
