// OTA of the band-pass filter, fitted at one corner by the model bench
//
// The bias pins (vtail, vcasn, vcasp, vdd) are not modelled: the parameters hold the OTA as
// biased by bias_trim at the corner's trim code.

`include "constants.vams"
`include "disciplines.vams"

module ota(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical lag;

    parameter real gm = 200e-6 from (0:inf);      // S, small-signal transconductance
    parameter real gm3 = 0.0;                      // A/V^3, third-order term
    parameter real go = 0.0 from [0:inf);          // S, output conductance
    parameter real vo = 0.0;                       // V, output level where go carries no current
    parameter real cinp = 0.0 from [0:inf);        // F, inp to vss
    parameter real cinn = 0.0 from [0:inf);        // F, inn to vss
    parameter real cout = 0.0 from [0:inf);        // F, out to vss
    parameter real fp = 1e12 from (0:inf);         // Hz, excess-phase pole
    parameter real sw = 0.0 from [0:inf);          // A^2/Hz, white output current noise
    parameter real sf = 0.0 from [0:inf);          // A^2, flicker output current noise at 1 Hz
    parameter real af = 1.0 from (0:inf);          // flicker exponent

    // The lag node holds a copy of the differential input behind one pole. Its branch is a
    // 1 mS conductance, so it stays well scaled against the filter nodes and makes no noise.
    parameter real glag = 1e-3 from (0:inf);       // S

    real vd;
    real vx;

    analog begin
        vd = V(inp, inn);

        // excess phase
        I(lag, vss) <+ glag * (V(lag, vss) - vd);
        I(lag, vss) <+ glag / (`M_TWO_PI * fp) * ddt(V(lag, vss));
        vx = V(lag, vss);

        // output current, into out
        I(out, vss) <+ -(gm * vx + gm3 * vx * vx * vx);
        I(out, vss) <+ go * (V(out, vss) - vo);

        // capacitances
        I(inp, vss) <+ cinp * ddt(V(inp, vss));
        I(inn, vss) <+ cinn * ddt(V(inn, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));

        // output current noise
        I(out, vss) <+ white_noise(sw, "white");
        I(out, vss) <+ flicker_noise(sf, af, "flicker");
    end
endmodule

// vref of bias_trim, fitted at one corner and code by the model bench
//
// A Thevenin source r from vdc with c to vss. Its output current noise is a white part and a
// low-frequency part f^-af behind one pole at ft, the R_REF mirrors' noise reaching vref through
// the tap filter. The pole is an internal node, as the OTA's excess phase.

module reference(out, vss);
    inout out, vss;
    electrical out, vss;
    electrical shaped;

    parameter real vdc = 0.0;                      // V, open-circuit level
    parameter real r = 1e5 from (0:inf);           // Ohm, output resistance
    parameter real c = 0.0 from [0:inf);           // F, out to vss
    parameter real sw = 0.0 from [0:inf);          // A^2/Hz, white output current noise
    parameter real sf = 0.0 from [0:inf);          // A^2 Hz^(af-1), low-frequency part at 1 Hz
    parameter real af = 1.0 from (0:inf);          // exponent of the low-frequency part
    parameter real ft = 1e12 from (0:inf);         // Hz, pole on the low-frequency part
    parameter real gshaped = 1e-3 from (0:inf);    // S, scale of the internal node

    analog begin
        I(out, vss) <+ (V(out, vss) - vdc) / r;
        I(out, vss) <+ c * ddt(V(out, vss));
        I(out, vss) <+ white_noise(sw, "white");

        // low-frequency part behind its pole, handed to out by a noiseless transconductance
        I(shaped, vss) <+ gshaped * V(shaped, vss);
        I(shaped, vss) <+ gshaped / (`M_TWO_PI * ft) * ddt(V(shaped, vss));
        I(shaped, vss) <+ flicker_noise(sf, af, "low");
        I(out, vss) <+ gshaped * V(shaped, vss);
    end
endmodule
