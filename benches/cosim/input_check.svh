// ---------------------------------------------------------------------------
// input_check.svh  report of inputs applied at an output's time
// ---------------------------------------------------------------------------
// Included in a d_cosim top whose ports are in, out, fine_high and fine_low.
//
// When an output changes less than the d_cosim delay before an input event,
// ivlng applies that input at the output's time, up to one delay early, and
// an output that follows in the same ngspice step drops the first one. Such
// an input lands in the same time step just after an output change, which no
// true input does, so each one is reported.
real    output_time = -1.0;
integer mistimed    = 0;

always @(out or fine_high or fine_low)
    output_time = $realtime;

always @(in)
    if ($realtime > 0.0 && $realtime == output_time) begin
        mistimed = mistimed + 1;
        if (mistimed <= 10 || mistimed % 100 == 0)
            $display("warning: input %b applied at the output time %0.3f ps (%0d so far)",
                     in, $realtime, mistimed);
    end
