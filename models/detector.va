// lunartone detector channel: behavioural model with the pins of the top cell

`include "constants.vams"
`include "disciplines.vams"

module detector_va(VDD, VSS, EN, IPD, REF, OUT, VZ, VDDD,
                   OFFSET5, OFFSET4, OFFSET3, OFFSET2, OFFSET1, OFFSET0, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0);
    inout VDD, VSS, EN, IPD, REF, OUT, VZ, VDDD;
    inout OFFSET5, OFFSET4, OFFSET3, OFFSET2, OFFSET1, OFFSET0, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0;
    electrical VDD, VSS, EN, IPD, REF, OUT, VZ, VDDD;
    electrical OFFSET5, OFFSET4, OFFSET3, OFFSET2, OFFSET1, OFFSET0, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0;

    // TIA output against its filtered VCM, integrator output, sink gate,
    // one-shot, reference at the tail pair and inside the multiplier,
    // multiplier output and filter
    electrical tz, ampo, gate, dly, yp, ym, iout, lpo;

    // TIA: IPD held at vcm through rin, transimpedance rf with one pole
    parameter real vcm = 1.0;
    parameter real rin = 500 from (0:inf);
    parameter real rf = 15e3 from (0:inf);
    parameter real fp_tia = 1e6 from (0:inf);
    parameter real swing = 0.9 from (0:inf);

    // restore: integrator, gate low-pass and a degenerated square-law sink,
    // Vg = vt + rs I + 2 c sqrt(I), so that 1/G = rs + c / sqrt(I)
    parameter real tau_int = 1.7e-3 from (0:inf);
    parameter real fp_gate = 2.8e3 from (0:inf);
    parameter real vt = 0.6;
    parameter real rs = 1.2e3 from [0:inf);
    parameter real c_sink = 0.1 from (0:inf);

    // acquisition after EN: loop faster by acq_gain, gate low-pass bypassed
    // 1 + R_int / R_acq as built: 1 + 42.5 Mohm / 1.97 Mohm
    parameter real acq_gain = 22.6 from [1:inf);
    // the fast path's 1.2 ms at tt, then the 0.2 ms one-shot
    parameter real t_acq = 1.4e-3 from (0:inf);

    // reference coupling from REF into the tail pair
    parameter real c_ref = 8e-12 from (0:inf);
    parameter real r_ref = 18e6 from (0:inf);
    parameter real c_yp = 0.5e-12 from [0:inf);

    // multiplier: IOUT = i_off + k_mult vx (1 - a3 vx^2) vy, with vy
    // through the pole fp_mult of the tail nodes
    parameter real k_mult = -17.5e-6;
    parameter real a3 = 0;
    parameter real i_off = 0;
    parameter real fp_mult = 1.5e6 from (0:inf);

    // filter: R_L from IOUT to VZ with C1, then R2 and C2
    parameter real r_l = 1.8e6 from (0:inf);
    parameter real c1 = 17.5e-12 from (0:inf);
    parameter real r2 = 16.8e6 from (0:inf);
    parameter real c2 = 40e-12 from (0:inf);

    // followers, the same for OUT and VZ
    parameter real g_fol = 1.0;
    parameter real v_fol = 0;
    parameter real vz0 = 0.6;
    parameter real r_out = 100 from (0:inf);

    parameter real idd = 30e-6 from [0:inf);

    // trims: offset DAC current into IOUT and R_L change, a code step each
    parameter real offset_step = 2e-9;
    parameter real gain_step = 0.01;

    real en, acq, it, vx, vy, ov, usink, isink, imult, speed;
    real good, offset_code, gain_code, r_trim;

    // a trim input as 0 or 1 against half of VDDD
    analog function real bit;
        input level, supply;
        real level, supply;
        bit = 0.5 * (1 + tanh((level - 0.5 * supply) / 0.02));
    endfunction

    analog begin
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        I(VDD, VSS) <+ en * idd;

        // trim codes, two's complement, all zero while VDDD is below 0.9 V
        good = 0.5 * (1 + tanh((V(VDDD, VSS) - 0.9) / 0.02));
        offset_code = good * (-32 * bit(V(OFFSET5, VSS), V(VDDD, VSS)) + 16 * bit(V(OFFSET4, VSS), V(VDDD, VSS))
            + 8 * bit(V(OFFSET3, VSS), V(VDDD, VSS)) + 4 * bit(V(OFFSET2, VSS), V(VDDD, VSS))
            + 2 * bit(V(OFFSET1, VSS), V(VDDD, VSS)) + bit(V(OFFSET0, VSS), V(VDDD, VSS)));
        gain_code = good * (-16 * bit(V(GAIN4, VSS), V(VDDD, VSS)) + 8 * bit(V(GAIN3, VSS), V(VDDD, VSS))
            + 4 * bit(V(GAIN2, VSS), V(VDDD, VSS)) + 2 * bit(V(GAIN1, VSS), V(VDDD, VSS))
            + bit(V(GAIN0, VSS), V(VDDD, VSS)));
        r_trim = r_l * (1 + gain_step * gain_code);

        // one-shot: charged while asleep, runs down after EN
        I(dly) <+ ddt(t_acq * V(dly)) + en * V(dly) - (1 - en) * (1 - V(dly)) * 1e3;
        acq = en * 0.5 * (1 + tanh((V(dly) - exp(-1)) / 0.02));

        // TIA, with its output swing limited smoothly and far from the tone
        it = en * (V(IPD, VSS) - vcm) / rin;
        I(IPD, VSS) <+ it;
        vx = -rf * it / pow(1 + pow(abs(rf * it / swing), 8), 0.125);
        I(tz) <+ V(tz) - vx + ddt(V(tz) / (`M_TWO_PI * fp_tia));

        // restore integrator on the TIA output, reset while asleep
        speed = 1 + acq * (acq_gain - 1);
        I(ampo) <+ ddt(tau_int * V(ampo)) + en * speed * V(tz) + (1 - en) * V(ampo) * tau_int / 1e-6;
        I(gate) <+ ddt(V(gate) / (`M_TWO_PI * fp_gate)) + (V(gate) - V(ampo)) * (1 + 100 * acq);

        // sink: the square law solved for sqrt(I), zero below vt
        ov = V(gate) - vt;
        if (ov < 0.6)
            ov = 0.02 * ln(1 + exp(ov / 0.02));
        usink = (sqrt(c_sink * c_sink + rs * ov) - c_sink) / rs;
        isink = en * usink * usink;
        I(IPD, VSS) <+ isink;

        // reference through the on-chip coupling
        I(REF, yp) <+ ddt(c_ref * V(REF, yp));
        I(yp) <+ V(yp) / r_ref + ddt(c_yp * V(yp));

        // multiplier into the filter, R_L returns to VZ
        I(ym) <+ V(ym) - V(yp) + ddt(V(ym) / (`M_TWO_PI * fp_mult));
        vy = V(ym);
        imult = en * (i_off + k_mult * V(tz) * (1 - a3 * V(tz) * V(tz)) * vy);
        I(iout, VSS) <+ -imult - en * offset_step * offset_code;
        I(iout, VZ) <+ V(iout, VZ) / r_trim;
        I(iout, VSS) <+ ddt(c1 * V(iout, VSS));
        I(iout, lpo) <+ V(iout, lpo) / r2;
        I(lpo, VSS) <+ ddt(c2 * V(lpo, VSS));

        // followers
        I(OUT, VSS) <+ (V(OUT, VSS) - en * (v_fol + g_fol * V(lpo, VSS))) / r_out;
        I(VZ, VSS) <+ (V(VZ, VSS) - en * (v_fol + g_fol * vz0)) / r_out;
    end
endmodule
