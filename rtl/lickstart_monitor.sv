// ---------------------------------------------------------------------------
// lickstart_monitor.sv  ck4 frequency monitor over 32 reference cycles
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_monitor (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [1:0]        sel,
    input  logic [3:0]        edges,
    input  logic              valid,
    input  logic              test,
    input  logic              cancel,
    output logic [8:0]        total,
    output logic signed [9:0] error,
    output logic              up,
    output logic              down,
    output logic              slip,
    output logic              done,
    output logic              window_end,
    output logic              test_busy,
    output logic              test_pass,
    output logic              test_fail
);

    localparam int CYCLES = 32;

    typedef enum logic [1:0] {NORMAL, SHORT, LONG} window_t;

    window_t    window;
    logic [5:0] cycle;
    logic [5:0] last;
    logic [8:0] sum;
    logic       counting;
    logic       judging;     // the normal window after the test windows
    logic       good;
    logic [5:0] ratio;
    logic [8:0] nominal;
    logic signed [9:0] difference;
    logic signed [9:0] reading;
    logic signed [13:0] scaled;
    logic signed [13:0] margin;
    logic       over;
    logic       under;
    logic signed [3:0]  drift;
    logic signed [10:0] moved;
    logic       slipped;

    // ratios 24, 28 and 32 give 6, 7 and 8 ck4 edges a cycle
    always_comb
        case (sel)
            2'd0:    ratio = 6'd24;
            2'd1:    ratio = 6'd28;
            default: ratio = 6'd32;
        endcase

    // window lengths
    always_comb
        case (window)
            SHORT:   last = 6'(CYCLES - 2);
            LONG:    last = 6'(CYCLES);
            default: last = 6'(CYCLES - 1);
        endcase

    assign nominal    = {ratio, 3'b000};
    assign difference = $signed({1'b0, sum}) - $signed({1'b0, nominal});
    assign reading    = difference + $signed({6'b0, edges});
    assign scaled     = 14'(reading) <<< 3;
    assign margin     = $signed({8'b0, ratio});

    // A step is flagged at 1/64 of the nominal count, half way between the
    // one-edge reading error of a window and 2 %.
    assign over  = scaled >= margin;
    assign under = scaled <= -margin;

    // The normal windows run back to back, so the sum of their readings is
    // the count of ck4 edges gained or lost since the first of them began:
    // the phase of ck4 in whole edges, off by at most one edge while the
    // loop holds it. Four edges is a phase moved by more than three ck4
    // periods, 1.5 ns at ratio 32 and 2 ns at 24, most of the half
    // reference period over which the detector's decision keeps its sign:
    // the ring has slipped, where the locked loop's own noise moves the
    // phase by a few ps. drift keeps that sum, up to 4 either side, and
    // starts again wherever the windows do.
    assign moved   = 11'(drift) + 11'(reading);
    assign slipped = moved >= 11'sd4 || moved <= -11'sd4;

    // Windows run back to back while enabled, and each result is held until
    // the next one ends. A self-test counts one window over 31 cycles and one
    // over 33 against the 32-cycle nominal, each 1/32 off, so the first must
    // give under alone and the second over alone. Their flags stay inside,
    // so that neither the outputs nor the loss-of-lock detector sees them.
    // The normal window after them judges the test, and if that window
    // flags, the ring itself is off and the test runs again once enabled.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            window     <= NORMAL;
            cycle      <= '0;
            sum        <= '0;
            counting   <= 1'b0;
            judging    <= 1'b0;
            good       <= 1'b0;
            total      <= '0;
            error      <= '0;
            up         <= 1'b0;
            down       <= 1'b0;
            slip       <= 1'b0;
            drift      <= '0;
            done       <= 1'b0;
            window_end <= 1'b0;
            test_busy  <= 1'b0;
            test_pass  <= 1'b0;
            test_fail  <= 1'b0;
        end else begin
            window_end <= 1'b0;

            // request, taken once while no test is pending
            if (test && !test_busy) begin
                test_pass <= 1'b0;
                test_fail <= 1'b0;
            end
            if (cancel)
                test_busy <= 1'b0;
            else if (test)
                test_busy <= 1'b1;

            if (!enable || !valid || cancel) begin
                window   <= NORMAL;
                judging  <= 1'b0;
                cycle    <= '0;
                sum      <= '0;
                drift    <= '0;
                counting <= 1'b0;
            end else if (!counting || (test_busy && window == NORMAL && !judging)) begin
                if (test_busy)
                    window <= SHORT;
                cycle    <= '0;
                sum      <= '0;
                drift    <= '0;
                counting <= 1'b1;
            end else if (cycle == last) begin
                cycle <= '0;
                sum   <= '0;
                case (window)
                    SHORT: begin
                        good   <= under && !over;
                        window <= LONG;
                    end
                    LONG: begin
                        good    <= good && over && !under;
                        window  <= NORMAL;
                        judging <= 1'b1;
                    end
                    default: begin
                        total      <= sum + 9'(edges);
                        error      <= reading;
                        up         <= over;
                        down       <= under;
                        slip       <= slipped;
                        drift      <= slipped ? (moved > 0 ? 4'sd4 : -4'sd4) : 4'(moved);
                        done       <= 1'b1;
                        window_end <= 1'b1;
                        judging    <= 1'b0;
                        if (judging && !over && !under) begin
                            test_busy <= 1'b0;
                            test_pass <= good;
                            test_fail <= !good;
                        end
                    end
                endcase
            end else begin
                sum   <= sum + 9'(edges);
                cycle <= cycle + 6'd1;
            end
        end

endmodule
