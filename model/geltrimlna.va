`include "constants.vams"
`include "disciplines.vams"

module geltrimlna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical port, tail;

    (* type="instance" *) parameter real a1 = 1.0;
    (* type="instance" *) parameter real a3 = 0.0;
    (* type="instance" *) parameter real rin = 50.0 from (0:inf);
    (* type="instance" *) parameter real xin = 0.0;
    (* type="instance" *) parameter real f0 = 2.44e9 from (0:inf);
    (* type="instance" *) parameter real nf = 0.0 from [0:inf);
    (* type="instance" *) parameter real rs = 50.0 from (0:inf);

    localparam real boltzmann = 1.380649e-23;
    localparam real t0 = 290.0;

    real vin;

    analog begin
        // vin is sensed behind the noise voltage, which therefore adds to the
        // source EMF and gives F = 1 + vn^2 / (4 k T0 rs)
        V(rfin, port) <+ white_noise(4 * boltzmann * t0 * rs * (pow(10, nf / 10) - 1), "input");

        // input impedance rin + j xin at f0
        I(port, tail) <+ V(port, tail) / rin;
        if (xin >= 0)
            V(tail, vss) <+ ddt(xin / (2 * `M_PI * f0) * I(tail, vss));
        else
            I(tail, vss) <+ ddt(-1 / (2 * `M_PI * f0 * xin) * V(tail, vss));

        // voltage gain into the mixer load
        vin = V(port, vss);
        V(rfout, vss) <+ a1 * vin + a3 * vin * vin * vin;
    end
endmodule
