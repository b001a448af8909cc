// puctapline tap cell
`include "constants.vams"
`include "disciplines.vams"

module tap(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical lowpass, slope, allpass;

    (* type="instance" *) parameter real code = 0 from [-31:31];
    parameter real g = 10m;
    parameter real vl = 1.0 from (0:inf);
    parameter real fn = 30G from (0:inf);
    parameter real q = 0.7 from (0:inf);
    parameter real fz = 1T from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real gf = 0;
    parameter real cin = 10f from [0:inf);
    parameter real cout = 250f from [0:inf);
    parameter real icm = 3m;

    real vin, weight, wn, wz, u, y, vx, id;

    analog begin
        vin = V(inp, inn);
        weight = code / 32;
        wn = `M_TWO_PI * fn;
        wz = `M_TWO_PI * fz;

        // path H(s) = (1 + s / wz) / (1 + s / (q wn) + s^2 / wn^2) * (1 - s tau / 2) / (1 + s tau / 2)
        // The low-pass runs on internal nodes of 1 S: V(lowpass) is u, and V(slope) is du/dt over wn.
        I(lowpass) <+ ddt(V(lowpass)) / wn - V(slope);
        I(slope) <+ ddt(V(slope)) / wn + V(slope) / q + V(lowpass) - vin;
        u = V(lowpass);

        // zero at fz
        y = u + V(slope) * wn / wz;

        // all-pass of delay tau: (1 + s tau / 2) v_x = (1 - s tau / 2) y
        // Kept as one equation on its own node. Written as twice a low-pass of y less y, it lost the
        // path's gain in OpenVAF's AC matrix, while its operating point and transient were right.
        I(allpass) <+ V(allpass) - y + tau / 2 * ddt(V(allpass) + y);
        vx = V(allpass);

        // gain and feedthrough
        id = weight * g * vl * tanh(vx / vl) + gf * vin;

        // input and output pins
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ icm / 2 + id / 2 + cout * ddt(V(outp));
        I(outn) <+ icm / 2 - id / 2 + cout * ddt(V(outn));
    end
endmodule
