// ---------------------------------------------------------------------------
// logic_cosim.sv  d_cosim top of the whole logic in the transistor loop
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

// The Icarus shim of d_cosim passes at most 32 bits per port, so the fine
// code takes two ports of its own. The first node of each XSPICE list goes
// to the most significant bit.
module logic_cosim (
    input  wire  [11:0] in,         // rst_n first ... count[0] last
    output logic [27:0] out,        // coarse[6] first ... done last
    output logic [31:0] fine_high,  // fine63 first
    output logic [31:0] fine_low    // fine31 first
);

    // -----------------------------------------------------------------------
    // Inputs
    // -----------------------------------------------------------------------
    wire       rst_n   = in[11];
    wire       clk_ref = in[10];
    wire       clk_div = in[9];
    wire       early   = in[8];
    wire [7:0] count   = in[7:0];

    // -----------------------------------------------------------------------
    // Logic
    // -----------------------------------------------------------------------
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic        reg_write;
    logic [7:0]  reg_rdata;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic [1:0]  prop;
    logic        run_ring, run_div;
    logic [4:0]  trim;
    logic [1:0]  sel;
    logic [1:0]  div4_start;
    logic [2:0]  div678_start;
    logic        clr, gate_en, locked, holdover, alarm;

    lickstart_logic logic_top (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .early        (early),
        .count        (count),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .reg_rdata    (reg_rdata),
        .coarse       (coarse),
        .fine         (fine),
        .prop         (prop),
        .run_ring     (run_ring),
        .run_div      (run_div),
        .trim         (trim),
        .sel          (sel),
        .div4_start   (div4_start),
        .div678_start (div678_start),
        .clr          (clr),
        .gate_en      (gate_en),
        .locked       (locked),
        .holdover     (holdover),
        .alarm        (alarm)
    );

    wire narrow = logic_top.filter.narrow;

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------
    logic done = 1'b0;

    assign out = {coarse, prop, run_ring, run_div, trim, sel, div4_start, div678_start,
                  clr, gate_en, locked, narrow, done};
    assign fine_high = fine[63:32];
    assign fine_low  = fine[31:0];

    // -----------------------------------------------------------------------
    // Register master
    // -----------------------------------------------------------------------
    // The script holds one command a line, a # starting a comment:
    //   write ADDRESS DATA         one bus write
    //   until ADDRESS MASK VALUE   read ADDRESS every cycle until its bits
    //                              under MASK equal VALUE
    //   end EDGES                  raise done once the ring's next release
    //                              has been followed by EDGES reference edges
    //   stop EDGES                 raise done once EDGES reference edges have
    //                              followed the command before
    // The bus is driven on the falling reference edge, half a cycle ahead of
    // the rising edge that samples it, and the master idles after the script.
    localparam int COMMANDS = 64;

    typedef enum logic [1:0] {WRITE, UNTIL, FINISH, STOP} command_t;

    command_t    kind     [COMMANDS];
    logic [3:0]  address  [COMMANDS];
    logic [7:0]  data     [COMMANDS];
    logic [7:0]  mask     [COMMANDS];
    integer      commands = 0;
    integer      next     = 0;
    integer      trace    = 0;
    integer      cycle    = 0;

    initial begin : script
        string  file;
        string  line;
        string  word;
        integer stream;
        integer number;
        integer first, second, third;

        reg_addr  = '0;
        reg_wdata = '0;
        reg_write = 1'b0;

        if (!$value$plusargs("registers:%s", file))
            $fatal(1, "no +registers:FILE register script given");
        stream = $fopen(file, "r");
        if (stream == 0)
            $fatal(1, "cannot open the register script %s", file);
        number = 0;
        while (!$feof(stream)) begin
            line = "";
            if ($fgets(line, stream) == 0)
                break;
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            word = "";
            if ($sscanf(line, "%s", word) != 1)
                continue;
            if (commands == COMMANDS)
                $fatal(1, "%s holds more than %0d commands", file, COMMANDS);
            if (word == "write" && $sscanf(line, "%s %d %d", word, first, second) == 3
                    && first >= 0 && first < 16 && second >= 0 && second < 256) begin
                kind[commands]    = WRITE;
                address[commands] = 4'(first);
                data[commands]    = 8'(second);
                mask[commands]    = 8'hff;
            end else if (word == "until" && $sscanf(line, "%s %d %d %d", word, first, second, third) == 4
                    && first >= 0 && first < 16 && second > 0 && second < 256
                    && third >= 0 && third < 256 && (third & ~second) == 0) begin
                kind[commands]    = UNTIL;
                address[commands] = 4'(first);
                mask[commands]    = 8'(second);
                data[commands]    = 8'(third);
            end else if (word == "end" && $sscanf(line, "%s %d", word, first) == 2 && first > 0 && first < 256) begin
                kind[commands]    = FINISH;
                address[commands] = '0;
                data[commands]    = 8'(first);
                mask[commands]    = '0;
            end else if (word == "stop" && $sscanf(line, "%s %d", word, first) == 2 && first > 0 && first < 256) begin
                kind[commands]    = STOP;
                address[commands] = '0;
                data[commands]    = 8'(first);
                mask[commands]    = '0;
            end else
                $fatal(1, "%s line %0d is no command: %s", file, number, line);
            commands++;
        end
        $fclose(stream);
        if (commands == 0)
            $fatal(1, "the register script %s holds no command", file);

        if ($value$plusargs("trace:%s", file)) begin
            trace = $fopen(file, "w");
            if (trace == 0)
                $fatal(1, "cannot open the trace file %s", file);
            $fdisplay(trace, "# cycle  time_ps  state    gear     early  stepped  units  prop  integral  accumulator  locked  command  coarse");
        end
    end

    // A read address goes out on one falling edge and its data is taken on
    // the next, and a command that follows a met condition goes out on the
    // edge that saw it.
    logic polled = 1'b0;

    // The first falling edge comes before any rising one, when the bridged
    // reference leaves its unknown start, so the master waits for a rise.
    always @(negedge clk_ref) if (cycle > 0) begin
        reg_write = 1'b0;
        while (next < commands && kind[next] == UNTIL) begin
            if (!polled || reg_addr != address[next]) begin
                reg_addr = address[next];
                polled   = 1'b1;
                break;
            end
            if ((reg_rdata & mask[next]) != data[next])
                break;
            polled = 1'b0;
            next   = next + 1;
        end
        if (next < commands && kind[next] == WRITE) begin
            reg_addr  = address[next];
            reg_wdata = data[next];
            reg_write = 1'b1;
            next      = next + 1;
        end
    end

    // The retimer takes run_ring on each rising edge, so the release is the
    // first edge that sees it high after one that saw it low.
    logic   run_before = 1'b0;
    integer counted    = -1;

    always @(posedge clk_ref) begin
        if (next < commands && kind[next] == FINISH) begin
            if (counted >= 0)
                counted = counted + 1;
            else if (run_ring && !run_before)
                counted = 0;
        end
        run_before = run_ring;
    end

    always @(negedge clk_ref)
        if (next < commands && kind[next] == FINISH && counted >= 0 && counted >= integer'(data[next]))
            done = 1'b1;

    // stop counts the rising edges since the master reached it
    integer waited = 0;

    always @(posedge clk_ref)
        if (next < commands && kind[next] == STOP)
            waited = waited + 1;

    always @(negedge clk_ref)
        if (next < commands && kind[next] == STOP && waited >= integer'(data[next]))
            done = 1'b1;

    // -----------------------------------------------------------------------
    // Cycle trace
    // -----------------------------------------------------------------------
    // One line a reference edge, written on the falling edge after it. early
    // is the decision of this edge, stepped tells whether the edge applied a
    // decision, the codes are those driven on it, and command counts the
    // script commands done so far.
    function automatic string state_name(integer code);
        case (code)
            0:       return "HOLD";
            1:       return "SEARCH";
            2:       return "PRESET";
            3:       return "TRIM";
            4:       return "START";
            5:       return "ACQUIRE";
            6:       return "REFINE";
            7:       return "RESUME";
            8:       return "LOCKED";
            9:       return "STANDBY";
            10:      return "WAKE";
            11:      return "REALIGN";
            12:      return "ALARM";
            default: return "unknown";
        endcase
    endfunction

    real    ref_time = 0.0;
    logic   stepped  = 1'b0;

    // The filter's step enable is read before the edge's own updates, so it
    // tells whether this edge applied a decision.
    always @(posedge clk_ref) begin
        cycle    = cycle + 1;
        ref_time = $realtime;
        stepped  = logic_top.filter.step;
    end

    always @(negedge clk_ref)
        if (trace != 0 && cycle > 0) begin : trace_line
            string gear;
            string state;
            gear  = narrow ? "narrow" : (logic_top.filter.acquiring ? "acquire" : "wide");
            state = state_name(logic_top.sequencer.state_code);
            $fdisplay(trace, "%7d %14.3f %-8s %-7s %6b %7b %6d %5b %9d %12d %7b %8d %7d", cycle, ref_time, state,
                      gear, early, stepped, $countones(fine), prop, logic_top.filter.integral,
                      logic_top.filter.accumulator, locked, next, coarse);
            $fflush(trace);
        end

    `include "input_check.svh"

endmodule
