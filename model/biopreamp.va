// Behavioural model of the capacitively coupled preamplifier channel.
`include "constants.vams"
`include "disciplines.vams"

module biopreamp_channel(inp, inn, out, atb, mode, settle, inject_en, vdd, vss);
    inout inp, inn, out, atb, mode, settle, inject_en, vdd, vss;
    electrical inp, inn, out, atb, mode, settle, inject_en, vdd, vss;
    electrical p, n, tb, vcm, x, white, flicker;

    // CAPACITOR ARRAY
    parameter real cin = 30e-12 from (0:inf);       // input capacitor, each side
    parameter real cf = 0.3e-12 from (0:inf);       // feedback capacitor
    parameter real ctest = 0.3e-12 from [0:inf);    // test capacitor on n
    parameter real cdummy = 0.3e-12 from [0:inf);   // its twin on p, to vcm
    parameter real camp = 0 from [0:inf);           // op-amp input, each side

    // FEEDBACK ELEMENT
    parameter real gpr = 1e-14 from (0:inf);        // pseudo-resistor and open settle switch
    parameter real cpr = 0 from (-inf:inf);         // their admittance's capacitive term, across cf
    parameter real gsettle = 1e-6 from [0:inf);     // closed settle switch

    // OP-AMP, WIDE-BAND AND LOW-POWER
    parameter real a0_wb = 1e4 from (1:inf);
    parameter real gbw_wb = 1e6 from (0:inf);
    parameter real a0_lp = 1e4 from (1:inf);
    parameter real gbw_lp = 1e5 from (0:inf);
    parameter real vout_low = 0.1 from (-inf:inf);  // output swing with the channel load
    parameter real vout_high = 1.7 from (-inf:inf);
    parameter real vcm_ratio = 0.5 from (0:1);      // vcm over the supply

    // INPUT-REFERRED NOISE OF THE OP-AMP, V^2/Hz AND V^2
    parameter real white_wb = 1e-16 from [0:inf);
    parameter real flicker_wb = 1e-13 from [0:inf);
    parameter real white_lp = 1e-16 from [0:inf);
    parameter real flicker_lp = 1e-13 from [0:inf);

    // SUPPLY CURRENT
    parameter real idd_wb = 44e-6 from [0:inf);
    parameter real idd_lp = 19e-6 from [0:inf);

    // LOGIC THRESHOLD
    // Control pins switch through a tanh of this width instead of an event, since OpenVAF
    // gives wrong results with transition and cross.
    parameter real vsharp = 0.02 from (0:inf);

    real vsupply, wide, inject, closed, a0, pole, white_density, flicker_density, vlinear, vlimited;

    analog function real smooth_max;
        input a, b, width;
        real a, b, width;
        smooth_max = 0.5 * (a + b + sqrt((a - b) * (a - b) + width * width));
    endfunction

    analog begin
        vsupply = V(vdd, vss);
        wide = 0.5 * (1 + tanh((V(mode, vss) - 0.5 * vsupply) / vsharp));
        inject = 0.5 * (1 + tanh((V(inject_en, vss) - 0.5 * vsupply) / vsharp));
        closed = 0.5 * (1 + tanh((V(settle, vss) - 0.5 * vsupply) / vsharp));

        // MODE-PROGRAMMED OP-AMP
        a0 = wide * a0_wb + (1 - wide) * a0_lp;
        pole = `M_TWO_PI * (wide * gbw_wb + (1 - wide) * gbw_lp) / a0;
        white_density = wide * white_wb + (1 - wide) * white_lp;
        flicker_density = wide * flicker_wb + (1 - wide) * flicker_lp;

        // COMMON-MODE REFERENCE
        V(vcm, vss) <+ vcm_ratio * vsupply;

        // INPUT AND FEEDBACK NETWORK
        I(inp, p) <+ cin * ddt(V(inp, p));
        I(inn, n) <+ cin * ddt(V(inn, n));
        I(n, out) <+ (cf + cpr) * ddt(V(n, out)) + (gpr + closed * gsettle) * V(n, out);
        I(p, vcm) <+ (cf + cpr) * ddt(V(p, vcm)) + (gpr + closed * gsettle) * V(p, vcm);
        I(p, vcm) <+ cdummy * ddt(V(p, vcm));
        I(p, vss) <+ camp * ddt(V(p, vss));
        I(n, vss) <+ camp * ddt(V(n, vss));

        // TEST INJECTION
        V(tb, vcm) <+ inject * V(atb, vcm);
        I(n, tb) <+ ctest * ddt(V(n, tb));

        // INPUT-REFERRED NOISE ON 1 OHM NODES
        I(white, vss) <+ V(white, vss);
        I(white, vss) <+ white_noise(white_density, "white");
        I(flicker, vss) <+ V(flicker, vss);
        I(flicker, vss) <+ flicker_noise(flicker_density, 1, "flicker");

        // ONE-POLE GAIN STAGE
        // x holds the output less vcm on 1 S to ground. Its pole capacitor is tens of
        // millifarads, and on the vcm branch that current stopped transients.
        I(x, vss) <+ V(x, vss) - a0 * (V(p, n) + V(white, vss) + V(flicker, vss));
        I(x, vss) <+ ddt(V(x, vss)) / pole;

        // OUTPUT SWING
        vlinear = V(vcm, vss) + V(x, vss);
        vlimited = -smooth_max(-smooth_max(vlinear, vout_low, 0.01), -vout_high, 0.01);
        V(out, vss) <+ vlimited;

        // SUPPLY
        I(vdd, vss) <+ wide * idd_wb + (1 - wide) * idd_lp;
    end
endmodule
