// A bench source: a sine tone that starts at a set time and, once started,
// bounds the simulator's step to a set fraction of its period. The wake bench
// steps at up to 100 ps while the register writes and the amplifier settles,
// and needs steps near tran's (2 ps) only once the tone is on.
`include "disciplines.vams"
`include "constants.vams"

module tone(p, n);
    inout p, n;
    electrical p, n;

    // peak voltage, frequency, start time and points per period
    (* type="instance" *) parameter real level = 1m from [0:inf);
    (* type="instance" *) parameter real freq = 2.44G from (0:inf);
    (* type="instance" *) parameter real start = 0 from [0:inf);
    (* type="instance" *) parameter real points = 200 from [10:inf);

    analog begin
        // a breakpoint at the start, so that the tone begins on a time point
        @(timer(start));
        if ($abstime >= start) begin
            V(p, n) <+ level*sin(`M_TWO_PI*freq*($abstime - start));
            $bound_step(1/(freq*points));
        end else begin
            V(p, n) <+ 0;
        end
    end
endmodule
