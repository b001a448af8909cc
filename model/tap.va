// puctapline tap cell
`include "constants.vams"
`include "disciplines.vams"

module tap(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical x1, x2;

    (* type="instance" *) parameter real code = 0 from [-31:31];
    parameter real g = 10m;
    parameter real vl = 1.0 from (0:inf);
    parameter real fn = 30G from (0:inf);
    parameter real q = 0.7 from (0:inf);
    parameter real gf = 0;
    parameter real cin = 10f from [0:inf);
    parameter real cout = 250f from [0:inf);
    parameter real icm = 3m;

    real vin, weight, id;

    analog begin
        vin = V(inp, inn);
        weight = code / 32;

        // path H(s) = 1 / (1 + s / (q wn) + s^2 / wn^2) on internal nodes of 1 S
        // v_x is V(x2), and V(x1) is its slope over wn.
        I(x2) <+ ddt(V(x2)) / (`M_TWO_PI * fn) - V(x1);
        I(x1) <+ ddt(V(x1)) / (`M_TWO_PI * fn) + V(x1) / q + V(x2) - vin;

        // gain and feedthrough
        id = weight * g * vl * tanh(V(x2) / vl) + gf * vin;

        // input and output pins
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ icm / 2 + id / 2 + cout * ddt(V(outp));
        I(outn) <+ icm / 2 - id / 2 + cout * ddt(V(outn));
    end
endmodule
