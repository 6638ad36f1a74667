// ---------------------------------------------------------------------------
// loop_cosim.sv  d_cosim top of the closed-loop runs
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

// The Icarus shim of d_cosim passes at most 32 bits per port, so the codes
// take two ports of their own. Ports keep their declared order, and the
// first node of each XSPICE list goes to the most significant bit.
module loop_cosim (
    input  wire  [11:0] in,         // rst_n first ... div_in last
    output logic [9:0]  out,        // clk_ref first ... narrow last
    output logic [31:0] fine_high,  // fine63 first
    output logic [31:0] fine_low    // fine31 first
);

    // -----------------------------------------------------------------------
    // Inputs
    // -----------------------------------------------------------------------
    wire rst_n       = in[11];
    wire preset      = in[10];
    wire run_ring    = in[9];
    wire run_div     = in[8];
    wire ref_in      = in[7];
    wire clk_ref_in  = in[6];
    wire early_in    = in[5];
    wire rel_ring_in = in[4];
    wire rel_div_in  = in[3];
    wire ck_in       = in[2];
    wire ck4_in      = in[1];
    wire div_in      = in[0];

    // -----------------------------------------------------------------------
    // Run options
    // -----------------------------------------------------------------------
    logic beh_refbuf, beh_retimer, beh_ring, beh_div4, beh_div678, beh_bbpd;
    logic show_clk_ref, show_rel_ring, show_rel_div, show_ck, show_ck4, show_div;
    logic show_early, show_prop, show_fine, show_narrow;

    logic [12:0] integ_init;
    logic [5:0]  ki_acquire;
    logic [5:0]  ki_wide;
    logic [5:0]  ki_narrow;
    logic [2:0]  prop_acquire;
    logic [1:0]  prop_wide;
    logic [1:0]  prop_narrow;
    logic [4:0]  acquire_changes;
    logic [4:0]  gear_changes;
    logic        narrow_force;

    real    lag;
    integer trace = 0;

    // k-th field of a colon-separated list, empty past the end
    function automatic string field(string list, int k);
        int first;
        int index;
        first = 0;
        index = 0;
        for (int i = 0; i <= list.len(); i++)
            if (i == list.len() || list[i] == ":") begin
                if (index == k && i > first)
                    return list.substr(first, i - 1);
                if (index == k)
                    return "";
                index++;
                first = i + 1;
            end
        return "";
    endfunction

    function automatic int fields(string list);
        int n;
        if (list.len() == 0)
            return 0;
        n = 1;
        for (int i = 0; i < list.len(); i++)
            if (list[i] == ":")
                n++;
        return n;
    endfunction

    function automatic bit listed(string list, string name);
        for (int k = 0; k < fields(list); k++)
            if (field(list, k) == name)
                return 1;
        return 0;
    endfunction

    initial begin : options
        string blocks;
        string shown;
        string name;
        string file;

        if (!$value$plusargs("beh:%s", blocks))
            $fatal(1, "no +beh:LIST of behavioural blocks given (refbuf:retimer:ring:div4:div678:bbpd)");
        if (blocks == "none")
            blocks = "";
        for (int k = 0; k < fields(blocks); k++) begin
            name = field(blocks, k);
            if (name != "refbuf" && name != "retimer" && name != "ring" &&
                name != "div4" && name != "div678" && name != "bbpd")
                $fatal(1, "+beh names an unknown block '%s'", name);
        end
        beh_refbuf  = listed(blocks, "refbuf");
        beh_retimer = listed(blocks, "retimer");
        beh_ring    = listed(blocks, "ring");
        beh_div4    = listed(blocks, "div4");
        beh_div678  = listed(blocks, "div678");
        beh_bbpd    = listed(blocks, "bbpd");

        if (!$value$plusargs("show:%s", shown))
            shown = "";
        for (int k = 0; k < fields(shown); k++) begin
            name = field(shown, k);
            if (name == "clk_ref" && !beh_refbuf)
                $fatal(1, "+show:clk_ref needs the behavioural refbuf");
            else if ((name == "rel_ring" || name == "rel_div") && !beh_retimer)
                $fatal(1, "+show:%s needs the behavioural retimer", name);
            else if (name == "ck" && !beh_ring)
                $fatal(1, "+show:ck needs the behavioural ring");
            else if (name == "ck4" && !beh_div4)
                $fatal(1, "+show:ck4 needs the behavioural div4");
            else if (name == "div" && !beh_div678)
                $fatal(1, "+show:div needs the behavioural div678");
            else if (name == "early" && !beh_bbpd)
                $fatal(1, "+show:early needs the behavioural bbpd");
            else if (name != "clk_ref" && name != "rel_ring" && name != "rel_div" && name != "ck" &&
                     name != "ck4" && name != "div" && name != "early" && name != "prop" &&
                     name != "fine" && name != "narrow")
                $fatal(1, "+show names an unknown output '%s'", name);
        end
        show_clk_ref  = listed(shown, "clk_ref");
        show_rel_ring = listed(shown, "rel_ring");
        show_rel_div  = listed(shown, "rel_div");
        show_ck       = listed(shown, "ck");
        show_ck4      = listed(shown, "ck4");
        show_div      = listed(shown, "div");
        show_early    = listed(shown, "early");
        show_prop     = listed(shown, "prop");
        show_fine     = listed(shown, "fine");
        show_narrow   = listed(shown, "narrow");

        // Reading the whole file first stops the run on any unknown name, even
        // one that only a transistor run would leave unread.
        if (beh_params::load() == 0)
            $fatal(1, "the parameter file holds no parameters");

        // filter register fields
        integ_init      = 13'(beh_params::whole("integ_init", 0, 4096));
        ki_acquire      = 6'(beh_params::whole("ki_acquire", 0, 63));
        ki_wide         = 6'(beh_params::whole("ki_wide", 0, 63));
        ki_narrow       = 6'(beh_params::whole("ki_narrow", 0, 63));
        prop_acquire    = 3'(beh_params::whole("prop_acquire", 0, 7));
        prop_wide       = 2'(beh_params::whole("prop_wide", 0, 3));
        prop_narrow     = 2'(beh_params::whole("prop_narrow", 0, 3));
        acquire_changes = 5'(beh_params::whole("acquire_changes", 0, 31));
        gear_changes    = 5'(beh_params::whole("gear_changes", 0, 31));
        narrow_force    = 1'(beh_params::whole("narrow_force", 0, 1));

        lag = beh_params::in_lag();

        if ($value$plusargs("trace:%s", file)) begin
            trace = $fopen(file, "w");
            if (trace == 0)
                $fatal(1, "cannot open the trace file %s", file);
            $fdisplay(trace, "# cycle  time_ps  error_ps  early  used  units  prop  gear  integral");
        end
    end

    // -----------------------------------------------------------------------
    // Behavioural blocks
    // -----------------------------------------------------------------------
    logic        clk_ref_model, clk_ref_ahead;
    logic        rel_ring_model, rel_ring_ahead, rel_div_model, rel_div_ahead;
    logic        ck_model, ck_ahead, ck4_model, ck4_ahead, div_model, div_ahead;
    logic        early_model, early_ahead;
    logic [63:0] fine;
    logic [1:0]  prop;
    logic        narrow;

    // A signal comes from its model when its block is behavioural and from
    // the bridged transistor output otherwise.
    wire clk_ref  = beh_refbuf  ? clk_ref_model  : clk_ref_in;
    wire rel_ring = beh_retimer ? rel_ring_model : rel_ring_in;
    wire rel_div  = beh_retimer ? rel_div_model  : rel_div_in;
    wire ck       = beh_ring    ? ck_model       : ck_in;
    wire ck4      = beh_div4    ? ck4_model      : ck4_in;
    wire div      = beh_div678  ? div_model      : div_in;
    wire early    = beh_bbpd    ? early_model    : early_in;

    refbuf_beh refbuf (
        .active        (beh_refbuf),
        .ref_in        (ref_in & beh_refbuf),
        .clk_ref       (clk_ref_model),
        .clk_ref_ahead (clk_ref_ahead)
    );

    retimer_beh retimer (
        .clk_ref        (clk_ref & beh_retimer),
        .clk_ref_analog (!beh_refbuf),
        .active         (beh_retimer),
        .run_ring       (run_ring),
        .run_div        (run_div),
        .rel_ring       (rel_ring_model),
        .rel_ring_ahead (rel_ring_ahead),
        .rel_div        (rel_div_model),
        .rel_div_ahead  (rel_div_ahead)
    );

    ring_beh ring (
        .active     (beh_ring),
        .rel        (rel_ring & beh_ring),
        .rel_analog (!beh_retimer),
        .fine       (fine),
        .prop       (prop),
        .ck         (ck_model),
        .ck_ahead   (ck_ahead)
    );

    divider_beh #(.TCQ("div4_tcq_s"), .FIRST("div4_k0"), .MODULUS(""), .FIXED(4)) div4 (
        .active     (beh_div4),
        .ck         (ck & beh_div4),
        .ck_analog  (!beh_ring),
        .rel        (rel_div & beh_div4),
        .rel_analog (!beh_retimer),
        .q          (ck4_model),
        .q_ahead    (ck4_ahead)
    );

    divider_beh #(.TCQ("div678_tcq_s"), .FIRST("div678_m0"), .MODULUS("div678_modulus")) div678 (
        .active     (beh_div678),
        .ck         (ck4 & beh_div678),
        .ck_analog  (!beh_div4),
        .rel        (rel_div & beh_div678),
        .rel_analog (!beh_retimer),
        .q          (div_model),
        .q_ahead    (div_ahead)
    );

    bbpd_beh bbpd (
        .active     (beh_bbpd),
        .clk        (clk_ref & beh_bbpd),
        .clk_analog (!beh_refbuf),
        .d          (div & beh_bbpd),
        .d_analog   (!beh_div678),
        .q          (early_model),
        .q_ahead    (early_ahead)
    );

    // -----------------------------------------------------------------------
    // Loop filter
    // -----------------------------------------------------------------------
    // run is run_ring as the retimer samples it, so the decision of the
    // release edge itself is dropped and the first divided edge counts.
    lickstart_filter filter (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .preset          (preset),
        .run             (run_ring),
        .early           (early),
        .integ_init      (integ_init),
        .ki_acquire      (ki_acquire),
        .ki_wide         (ki_wide),
        .ki_narrow       (ki_narrow),
        .prop_acquire    (prop_acquire),
        .prop_wide       (prop_wide),
        .prop_narrow     (prop_narrow),
        .acquire_changes (acquire_changes),
        .gear_changes    (gear_changes),
        .narrow_force    (narrow_force),
        .fine            (fine),
        .prop            (prop),
        .narrow          (narrow)
    );

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------
    // An output toggles only when a transistor block reads it or +show names
    // it, because every output event ends an ngspice time step.
    wire drive_clk_ref  = beh_refbuf  & (!beh_retimer | !beh_bbpd) | show_clk_ref;
    wire drive_rel_ring = beh_retimer & !beh_ring | show_rel_ring;
    wire drive_rel_div  = beh_retimer & (!beh_div4 | !beh_div678) | show_rel_div;
    wire drive_ck       = beh_ring    & !beh_div4 | show_ck;
    wire drive_ck4      = beh_div4    & !beh_div678 | show_ck4;
    wire drive_div      = beh_div678  & !beh_bbpd | show_div;
    wire drive_early    = show_early;
    wire drive_prop     = !beh_ring | show_prop;
    wire drive_fine     = !beh_ring | show_fine;
    wire drive_narrow   = show_narrow;

    assign out = {clk_ref_ahead  & drive_clk_ref,
                  rel_ring_ahead & drive_rel_ring,
                  rel_div_ahead  & drive_rel_div,
                  ck_ahead       & drive_ck,
                  ck4_ahead      & drive_ck4,
                  div_ahead      & drive_div,
                  early_ahead    & drive_early,
                  prop           & {2{drive_prop}},
                  narrow         & drive_narrow};

    assign fine_high = fine[63:32] & {32{drive_fine}};
    assign fine_low  = fine[31:0]  & {32{drive_fine}};

    `include "input_check.svh"

    // -----------------------------------------------------------------------
    // Cycle trace
    // -----------------------------------------------------------------------
    // One line per reference edge, written on the falling edge after it once
    // the divided edge nearest to it is known. error_ps is the divided edge
    // less the reference edge, so a negative error reads as early, and nan
    // while no divided edge lies within half a reference period. early is
    // the decision of this edge, and used the one of two edges before, which
    // the codes on the line answer. gear is acquire while the wide gear's
    // first phase lasts. integral is the filter's integral in 1/64 unit after
    // this edge.
    integer cycle = 0;
    real    ref_time;
    real    ref_period;
    real    div_rise [0:1];
    logic   decided  [0:2];

    initial begin
        ref_time    = -1.0e30;
        ref_period  = 0.0;
        div_rise[0] = -1.0e30;
        div_rise[1] = -1.0e30;
        decided[0]  = 1'bx;
        decided[1]  = 1'bx;
        decided[2]  = 1'bx;
    end

    function automatic real distance(real a, real b);
        return (a > b) ? a - b : b - a;
    endfunction

    always @(posedge div) begin
        div_rise[1] = div_rise[0];
        div_rise[0] = $realtime - (beh_div678 ? 0.0 : lag);
    end

    always @(posedge clk_ref) begin : reference_edge
        real now;
        now        = $realtime - (beh_refbuf ? 0.0 : lag);
        cycle      = cycle + 1;
        ref_period = now - ref_time;
        ref_time   = now;
    end

    always @(negedge clk_ref)
        if (trace != 0 && cycle > 0) begin : trace_line
            real   nearest;
            string gear;
            gear    = narrow ? "narrow" : (filter.acquiring ? "acquire" : "wide");
            nearest = div_rise[0];
            if (distance(div_rise[1], ref_time) < distance(nearest, ref_time))
                nearest = div_rise[1];
            decided[2] = decided[1];
            decided[1] = decided[0];
            decided[0] = early;
            if (distance(nearest, ref_time) > ref_period / 2.0)
                $fdisplay(trace, "%7d %14.3f %9s %6b %5b %6d %5b %7s %9d", cycle, ref_time, "nan",
                          decided[0], decided[2], $countones(fine), prop, gear, filter.integral);
            else
                $fdisplay(trace, "%7d %14.3f %9.3f %6b %5b %6d %5b %7s %9d", cycle, ref_time, nearest - ref_time,
                          decided[0], decided[2], $countones(fine), prop, gear, filter.integral);
        end

endmodule
