// ----------------------------------------------------------------------
// smoothread.va  -  behavioural model of the readout channel
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module smoothread_va(vdd, vss, vref, pixc, pixn1, pixn2, pixn3, pixn4, pixn5, pixn6, pixn7, pixn8,
                     trim4, trim3, trim2, trim1, trim0, en, out);
    inout vdd, vss, vref, pixc, pixn1, pixn2, pixn3, pixn4, pixn5, pixn6, pixn7, pixn8;
    inout trim4, trim3, trim2, trim1, trim0, en, out;
    electrical vdd, vss, vref, pixc, pixn1, pixn2, pixn3, pixn4, pixn5, pixn6, pixn7, pixn8;
    electrical trim4, trim3, trim2, trim1, trim0, en, out;
    electrical gate, sum, ota, tia, ven, outer;

    // ------------------------------------------------------------------
    // parameters, from benches of each block and probes of the channel
    // ------------------------------------------------------------------
    // input stages: column level at 200 nA and its fall per e-fold of
    // current; output current over pixel current and the output's offset
    // current, neighbours into VREF and the centre into the mirror's diode
    parameter real vpix    = 0.7     from (0:inf);
    parameter real vslope  = 3e-3    from (0:inf);
    parameter real convn   = 1.0     from (0:inf);
    parameter real convc   = 1.0     from (0:inf);
    parameter real ioffn   = 0.0;
    parameter real ioffc   = 0.0;

    // centre mirror: diode gm at 200 nA and its power of current, gate
    // capacitance, ratio at 200 nA and its slope per e-fold of current
    parameter real gm200   = 1e-6    from (0:inf);
    parameter real alpha   = 0.5     from (0:1);
    parameter real cm      = 1e-12   from (0:inf);
    parameter real ratio   = 1.0     from (0:inf);
    parameter real ratio1  = 0.0;

    // summing node, feedback network and transimpedance OTA
    parameter real csum    = 1e-12   from (0:inf);
    parameter real rf      = 500e3   from (0:inf);
    parameter real cf      = 0.5e-12 from [0:inf);
    parameter real again   = 1e4     from (0:inf);
    parameter real gbw     = 10e6    from (0:inf);
    parameter real vostia  = 0.0;

    // buffer: gain, offsets of its pair regions, their handover, bandwidth,
    // rising and falling slew rates and swing
    parameter real gbuf    = 1.0     from (0:inf);
    parameter real vosp    = 0.0;
    parameter real vospn   = 0.0;
    parameter real vosn    = 0.0;
    parameter real vthn    = 1.0     from (0:inf);
    parameter real vthp    = 2.0     from (0:inf);
    parameter real vband   = 0.03    from (0:inf);
    parameter real bw      = 5e6     from (0:inf);
    parameter real srise   = 5e6     from (0:inf);
    parameter real sfall   = 5e6     from (0:inf);
    // The buffer alone follows its input to the rails, so a clip edge
    // measured on it may sit a fraction of a millivolt past its rail.
    parameter real vlow    = 0.15;
    parameter real vhigh   = 0.15;
    parameter real clow    = 0.01    from (0:inf);
    parameter real chigh   = 0.01    from (0:inf);

    // current into SUM at each trim code, and the supply current
    parameter real dac0  = -124e-9; parameter real dac1  = -116e-9; parameter real dac2  = -108e-9; parameter real dac3  = -100e-9;
    parameter real dac4  =  -92e-9; parameter real dac5  =  -84e-9; parameter real dac6  =  -76e-9; parameter real dac7  =  -68e-9;
    parameter real dac8  =  -60e-9; parameter real dac9  =  -52e-9; parameter real dac10 =  -44e-9; parameter real dac11 =  -36e-9;
    parameter real dac12 =  -28e-9; parameter real dac13 =  -20e-9; parameter real dac14 =  -12e-9; parameter real dac15 =   -4e-9;
    parameter real dac16 =    4e-9; parameter real dac17 =   12e-9; parameter real dac18 =   20e-9; parameter real dac19 =   28e-9;
    parameter real dac20 =   36e-9; parameter real dac21 =   44e-9; parameter real dac22 =   52e-9; parameter real dac23 =   60e-9;
    parameter real dac24 =   68e-9; parameter real dac25 =   76e-9; parameter real dac26 =   84e-9; parameter real dac27 =   92e-9;
    parameter real dac28 =  100e-9; parameter real dac29 =  108e-9; parameter real dac30 =  116e-9; parameter real dac31 =  124e-9;
    parameter real idd     = 89e-6   from [0:inf);

    // power-down: supply current with EN low (the power_down bench at tt)
    // and the switch that holds OUT at VSS
    parameter real ipd     = 1.09e-9 from [0:inf);
    parameter real rpd     = 10e3    from (0:inf);

    // noise, S = white + flicker/f; input stages and mirror at 200 nA, scaled with current
    parameter real nmirw   = 0.0     from [0:inf);
    parameter real nmirf   = 0.0     from [0:inf);
    parameter real ninw    = 0.0     from [0:inf);
    parameter real ninf    = 0.0     from [0:inf);
    parameter real notaw   = 0.0     from [0:inf);
    parameter real notaf   = 0.0     from [0:inf);
    parameter real nrfw    = 0.0     from [0:inf);
    parameter real nrff    = 0.0     from [0:inf);
    parameter real ndacw   = 0.0     from [0:inf);
    parameter real ndacf   = 0.0     from [0:inf);

    // numerical: reference current of the exponential laws, output resistance
    parameter real iref    = 200e-9  from (0:inf);
    parameter real rout    = 1.0     from (0:inf);

    real centre, n1, n2, n3, n4, n5, n6, n7, n8, neighbours, conveyed;
    integer code;
    real unit, mirror, half, dac, level, lower, upper, offset, target, low, high, lag, drive, on;

    // exponential, continued as a straight line above e^40
    analog function real safe_exp;
        input x;
        real x;
        if (x > 40)
            safe_exp = exp(40) * (1 + x - 40);
        else
            safe_exp = exp(x);
    endfunction

    // ln(1 + e^x) without overflow
    analog function real soft_plus;
        input x;
        real x;
        if (x > 40)
            soft_plus = x;
        else
            soft_plus = ln(1 + exp(x));
    endfunction

    analog function real column;
        input vcol, vpix, vslope, iref;
        real vcol, vpix, vslope, iref;
        column = iref * safe_exp((vpix - vcol) / vslope);
    endfunction

    // smooth limit of x between low and high, with rounded corners
    analog function real clip;
        input x, low, high, clow, chigh;
        real x, low, high, clow, chigh;
        clip = x - chigh * soft_plus((x - high) / chigh) + clow * soft_plus((low - x) / clow);
    endfunction

    analog begin
        // ------------------------------------------------------------------
        // enable: the channel runs with EN above half the supply; the wake
        // from power-down is not modelled
        // ------------------------------------------------------------------
        half = 0.5 * V(vdd, vss);
        on = V(en, vss) > half;

        // ------------------------------------------------------------------
        // input stages: each column is held near vpix and its current is
        // conveyed, less what the stage loses; in power-down the pins are
        // released
        // ------------------------------------------------------------------
        centre = on * column(V(pixc, vss), vpix, vslope, iref);
        n1 = on * column(V(pixn1, vss), vpix, vslope, iref);
        n2 = on * column(V(pixn2, vss), vpix, vslope, iref);
        n3 = on * column(V(pixn3, vss), vpix, vslope, iref);
        n4 = on * column(V(pixn4, vss), vpix, vslope, iref);
        n5 = on * column(V(pixn5, vss), vpix, vslope, iref);
        n6 = on * column(V(pixn6, vss), vpix, vslope, iref);
        n7 = on * column(V(pixn7, vss), vpix, vslope, iref);
        n8 = on * column(V(pixn8, vss), vpix, vslope, iref);
        neighbours = n1 + n2 + n3 + n4 + n5 + n6 + n7 + n8;
        I(pixc, vss)  <+ -centre;
        I(pixn1, vss) <+ -n1;
        I(pixn2, vss) <+ -n2;
        I(pixn3, vss) <+ -n3;
        I(pixn4, vss) <+ -n4;
        I(pixn5, vss) <+ -n5;
        I(pixn6, vss) <+ -n6;
        I(pixn7, vss) <+ -n7;
        I(pixn8, vss) <+ -n8;
        I(sum, vss)   <+ convn * neighbours + 8 * ioffn;
        conveyed = convc * centre + ioffc;

        // ------------------------------------------------------------------
        // centre mirror: the diode's gate capacitance charges until its unit
        // carries the conveyed centre current, with gm = gm200 (i/iref)^alpha,
        // so the pole follows the current. V(gate) holds the unit current in
        // units of iref, and cm dv/dt = gm dv_gate becomes the charge below.
        // ------------------------------------------------------------------
        unit = iref * max(V(gate, vss), 1e-4);
        I(gate, vss) <+ V(gate, vss) - conveyed / iref
                      + ddt(cm / gm200 * pow(max(V(gate, vss), 1e-4), 1 - alpha) / (1 - alpha));
        mirror = 8 * (ratio + ratio1 * ln(unit / iref)) * unit;
        I(sum, vss)  <+ -mirror;

        // ------------------------------------------------------------------
        // trim DAC, offset binary from the static pins
        // ------------------------------------------------------------------
        code = 16 * (V(trim4, vss) > half) + 8 * (V(trim3, vss) > half) + 4 * (V(trim2, vss) > half)
             + 2 * (V(trim1, vss) > half) + (V(trim0, vss) > half);
        case (code)
             0: dac = dac0;   1: dac = dac1;   2: dac = dac2;   3: dac = dac3;
             4: dac = dac4;   5: dac = dac5;   6: dac = dac6;   7: dac = dac7;
             8: dac = dac8;   9: dac = dac9;  10: dac = dac10; 11: dac = dac11;
            12: dac = dac12; 13: dac = dac13; 14: dac = dac14; 15: dac = dac15;
            16: dac = dac16; 17: dac = dac17; 18: dac = dac18; 19: dac = dac19;
            20: dac = dac20; 21: dac = dac21; 22: dac = dac22; 23: dac = dac23;
            24: dac = dac24; 25: dac = dac25; 26: dac = dac26; 27: dac = dac27;
            28: dac = dac28; 29: dac = dac29; 30: dac = dac30; default: dac = dac31;
        endcase
        I(sum, vss) <+ -on * dac;

        // ------------------------------------------------------------------
        // transimpedance stage: one-pole OTA with finite gain, Rf and Cf
        // ------------------------------------------------------------------
        I(sum, vss) <+ ddt(csum * V(sum, vss));
        I(sum, tia) <+ V(sum, tia) / rf + ddt(cf * V(sum, tia));
        I(ven, vss) <+ V(ven, vss);
        I(ota, vss) <+ (V(sum, vss) - V(vref, vss) - vostia - V(ven, vss)) * 2 * `M_PI * gbw * 1e-12
                     + V(ota, vss) * 2 * `M_PI * gbw * 1e-12 / again + ddt(1e-12 * V(ota, vss));
        I(tia, vss) <+ (V(tia, vss) - V(ota, vss)) / rout;

        // ------------------------------------------------------------------
        // buffer: gain and the offset of the pair region at its input, swing,
        // slew in each direction and pole
        // ------------------------------------------------------------------
        level  = V(tia, vss);
        lower  = 1 / (1 + safe_exp((level - vthn) / vband));
        upper  = 1 / (1 + safe_exp((vthp - level) / vband));
        offset = vosp * lower + vospn * (1 - lower) * (1 - upper) + vosn * upper;
        low    = V(vss) + vlow;
        high   = V(vdd) - vhigh;
        target = clip(gbuf * level - offset, low, high, clow, chigh);
        lag    = target - V(outer, vss);
        if (lag > 0)
            drive = srise * tanh(2 * `M_PI * bw * lag / srise);
        else
            drive = sfall * tanh(2 * `M_PI * bw * lag / sfall);
        // A conductance a thousandth of the pole's keeps the DC solution
        // at the target when the slew term saturates during Newton steps.
        I(outer, vss) <+ -1e-12 * drive + ddt(1e-12 * V(outer, vss))
                        + 2e-15 * `M_PI * bw * (V(outer, vss) - target);
        I(out, vss) <+ on * (V(out, vss) - V(outer, vss)) / rout + (1 - on) * V(out, vss) / rpd;

        // ------------------------------------------------------------------
        // supply and noise
        // ------------------------------------------------------------------
        I(vdd, vss) <+ on * idd + (1 - on) * ipd;
        I(sum, vss)  <+ white_noise(nmirw * unit / iref, "mirror")
                      + flicker_noise(nmirf * pow(unit / iref, 2), 1, "mirror_flicker");
        I(gate, vss) <+ white_noise(ninw * centre / iref / (iref * iref), "centre")
                      + flicker_noise(ninf * pow(centre / iref, 2) / (iref * iref), 1, "centre_flicker");
        I(sum, vss)  <+ white_noise(ninw * neighbours / iref, "neighbours")
                      + flicker_noise(ninf * (n1 * n1 + n2 * n2 + n3 * n3 + n4 * n4 + n5 * n5 + n6 * n6
                                              + n7 * n7 + n8 * n8) / (iref * iref), 1, "neighbours_flicker");
        I(ven, vss)  <+ white_noise(notaw, "ota") + flicker_noise(notaf, 1, "ota_flicker");
        I(sum, tia)  <+ white_noise(nrfw, "rf") + flicker_noise(nrff, 1, "rf_flicker");
        I(sum, vss)  <+ white_noise(ndacw, "dac") + flicker_noise(ndacf, 1, "dac_flicker");
    end
endmodule
