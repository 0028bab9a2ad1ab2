// sadmpd_amp: behavioural model of the channel's amplifier (sadmpd_ota driving sadmpd_out) and trim DAC
`include "constants.vams"
`include "disciplines.vams"

module sadmpd_amp(avdd, avss, inp, inn, out, trim5, trim4, trim3, trim2, trim1, trim0);
    inout avdd, avss, inp, inn, out;
    input trim5, trim4, trim3, trim2, trim1, trim0;
    electrical avdd, avss, inp, inn, out, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical n1, n2;

    // small signal
    parameter real a0 = 1e5 from (0:inf);        // DC gain (V/V)
    parameter real fp1 = 50 from (0:inf);        // dominant pole (Hz)
    parameter real fp2 = 20e6 from (0:inf);      // effective second pole (Hz)
    parameter real tz = 0;                       // effective zero as 1 / (2 pi fz) (s), negative in the right half-plane
    parameter real cin = 0.5e-12 from [0:inf);   // each input to avss (F)
    parameter real rout = 1 from (0:inf);        // output resistance (Ohm)
    parameter real vo0 = 1.2;                    // out at zero input, above avss (V)

    // large signal
    parameter real voh = 0.2 from [0:inf);       // highest out below avdd (V)
    parameter real vol = 0.05 from [0:inf);      // lowest out above avss (V)
    parameter real vclip = 0.01 from (0:inf);    // knee of the output limits (V)
    parameter real vsat = 10 from (0:inf);       // swing of the first stage, against wind-up (V)

    // offset as out - ref at zero input, code 0, and the DAC's bit weights
    parameter real vos = 0;                      // (V)
    parameter real up4 = 6.976e-3, up3 = 3.488e-3, up2 = 1.744e-3, up1 = 0.872e-3, up0 = 0.436e-3;
    parameter real dn4 = 6.976e-3, dn3 = 3.488e-3, dn2 = 1.744e-3, dn1 = 0.872e-3, dn0 = 0.436e-3;
    parameter real vth = 0.6;                    // trim pin threshold above avss (V)
    parameter real vknee = 0.02 from (0:inf);    // trim pin transition width (V)

    real b5, b4, b3, b2, b1, b0, vdac, vd, x, vo;

    analog begin
        // trim pins, sign on trim5
        b5 = 0.5 * (1 + tanh((V(trim5, avss) - vth) / vknee));
        b4 = 0.5 * (1 + tanh((V(trim4, avss) - vth) / vknee));
        b3 = 0.5 * (1 + tanh((V(trim3, avss) - vth) / vknee));
        b2 = 0.5 * (1 + tanh((V(trim2, avss) - vth) / vknee));
        b1 = 0.5 * (1 + tanh((V(trim1, avss) - vth) / vknee));
        b0 = 0.5 * (1 + tanh((V(trim0, avss) - vth) / vknee));
        vdac = (1 - b5) * (up4 * b4 + up3 * b3 + up2 * b2 + up1 * b1 + up0 * b0)
               - b5 * (dn4 * b4 + dn3 * b3 + dn2 * b2 + dn1 * b1 + dn0 * b0);

        // input
        vd = V(inp, inn) + vos + vdac;
        I(inp, avss) <+ cin * ddt(V(inp, avss));
        I(inn, avss) <+ cin * ddt(V(inn, avss));

        // dominant pole: n1 = a0 vd / (1 + s / wp1)
        I(n1, avss) <+ V(n1, avss) - vsat * tanh(a0 * vd / vsat);
        I(n1, avss) <+ ddt(V(n1, avss)) / (2 * `M_PI * fp1);

        // second pole and zero: n2 = n1 (1 + s tz) / (1 + s / wp2)
        I(n2, avss) <+ V(n2, avss) - V(n1, avss) - tz * ddt(V(n1, avss));
        I(n2, avss) <+ ddt(V(n2, avss)) / (2 * `M_PI * fp2);

        // output limits, smooth at the knees: vo = vol + softplus(vo0 + n2 - vol) - softplus(vo0 + n2 - vhigh)
        x = (vo0 + V(n2, avss) - vol) / vclip;
        vo = vol + vclip * (max(x, 0) + ln(1 + exp(-abs(x))));
        x = (vo0 + V(n2, avss) - V(avdd, avss) + voh) / vclip;
        vo = vo - vclip * (max(x, 0) + ln(1 + exp(-abs(x))));
        I(out, avss) <+ (V(out, avss) - vo) / rout;
    end
endmodule
