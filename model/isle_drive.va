// isle_drive_va: the isle-drive buffer as a two-stage macromodel
// Ports as the transistor macro's, so any bench takes either

`include "constants.vams"
`include "disciplines.vams"

module isle_drive_va(VDD, VSS, EN, CHOP, INP, FB, OUT);
    inout VDD, VSS, EN, CHOP, INP, FB, OUT;
    electrical VDD, VSS, EN, CHOP, INP, FB, OUT;
    electrical s, k, t, d1, d2, m, x, c, n, p, q;

    // Round defaults of the right order, not a corner's: model/fit.py gives
    // every one on the .model card (vos1 0 there, set for a mismatch study).
    // stage 1
    parameter real gm1 = 1.0e-3 from (0:inf);     // pair transconductance (S)
    parameter real i1max = 40e-6 from (0:inf);    // slew current: the tail's (A)
    parameter real fpm = 150e6 from (0:inf);      // mirror pole (Hz); its zero is at 2 fpm
    parameter real fpt = 1e9 from (0:inf);        // tail node's pole: 2 gm1 over its capacitance (Hz)
    parameter real fpe = 1e9 from (0:inf);        // the pair's excess-phase pole (Hz)
    parameter real cgd1 = 0.1e-12 from [0:inf);   // INP side: gate to X (F)
    parameter real cgd2 = 0.1e-12 from [0:inf);   // FB side: gate to the mirror (F)
    parameter real r1 = 200e3 from (0:inf);       // X to VSS: stage 1's output resistance (ohm)
    parameter real c1 = 0.2e-12 from [0:inf);     // X to VSS (F)
    parameter real vos = 0 ;                      // systematic input offset (V)
    parameter real vos1 = 0;                      // random offset, flipped by CHOP (V)
    parameter real cid = 0.3e-12 from [0:inf);    // INP to FB: the pair's Cgs in series (F)
    parameter real cin = 50e-15 from [0:inf);     // INP to VSS (F)
    parameter real cfb = 50e-15 from [0:inf);     // FB to VSS (F)
    // compensation
    parameter real rz = 1.1e3 from (0:inf);       // nulling resistor (ohm)
    parameter real cc = 1.1e-12 from (0:inf);     // Miller capacitor (F)
    parameter real cxo = 0.1e-12 from [0:inf);    // direct X to OUT (F)
    // stage 2
    parameter real gm6 = 3e-3 from (0:inf);       // M6 transconductance (S)
    parameter real i7 = 150e-6 from (0:inf);      // largest current into OUT (A)
    parameter real i6max = 1e-3 from (0:inf);     // largest current out of OUT (A)
    parameter real ic6 = 1 from (0:inf);          // M6's inversion coefficient at the point
    parameter real r2 = 30e3 from (0:inf);        // stage 2's output resistance (ohm)
    parameter real vout0 = 0.225;                 // OUT's level where R2 carries nothing (V)
    parameter real co = 0.3e-12 from [0:inf);     // OUT to VSS, the macro's own (F)
    // the PB line
    parameter real gpb = 300e-6 from (0:inf);     // PB's conductance: the PB diode's gm (S)
    parameter real cpb = 6e-12 from (0:inf);      // PB's capacitance: its MIM and gates (F)
    parameter real ckt = 20e-15 from [0:inf);     // tail node to PB: the tail's Cgd (F)
    parameter real cko = 20e-15 from [0:inf);     // OUT to PB, through M7's cascode and Cgd (F)
    parameter real gm7 = 2.5e-3 from [0:inf);     // M7's transconductance from PB (S)
    // the PC line
    parameter real gpc = 10e-6 from (0:inf);      // PC's conductance: the PC diode's gm (S)
    parameter real cpc = 0.3e-12 from (0:inf);    // PC's capacitance: the cascode's gate (F)
    parameter real cqo = 50e-15 from [0:inf);     // OUT to PC: the cascode's Cgd (F)
    parameter real gmc = 10e-6 from [0:inf);      // M7's current per volt of PC, through its drain (S)
    // supply, sleep, enable
    parameter real idd_on = 270e-6 from [0:inf);  // enabled supply current (A)
    parameter real idd_off = 0.1e-6 from [0:inf); // asleep (A)
    parameter real gx_off = 1e-3 from [0:inf);    // X clamp in sleep (S)
    parameter real gout_off = 5e-3 from [0:inf);  // OUT pull-down in sleep (S)
    parameter real tau_wake = 100e-9 from (0:inf);// enable state's time constant (s)
    // chopper
    parameter real tau_chop = 1e-9 from (0:inf);  // phase state's time constant (s)
    parameter real qchop = 10e-15;                // charge out of X at each CHOP edge, INP = vout0 (C)
    parameter real dqchop = 0;                    // its change per volt of INP (C/V)
    // input noise, at the inputs
    parameter real sv_white = 1e-16 from [0:inf); // white density (V^2/Hz)
    parameter real kf = 1e-12 from [0:inf);       // 1/f: density kf/f (V^2/Hz)

    // The current nodes d1, d2 and m are scaled by rn: V(m) = rn i.
    localparam real rn = 1e3;
    // EN's and CHOP's logic threshold is half the supply; 20 mV of smoothing.
    localparam real ven = 20e-3;

    real en, ch, vd, vc, id, ic, im, i2, u6, a6;

    // ln(1 + e^u) without overflow: EKV's interpolation.
    analog function real lnexp;
        input u;
        real u;
        lnexp = max(u, 0) + ln(1 + exp(-abs(u)));
    endfunction

    analog begin
        // Continuous time only, since OpenVAF compiles cross, timer,
        // transition, idtmod and absdelay wrongly: enable and the chopper's
        // phase are states s and k.
        // Enable: en is EN's logic level, s follows it: s + tau_wake ds/dt = en.
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / ven));
        I(s) <+ V(s) - en;
        I(s) <+ ddt(tau_wake * V(s));
        // Chopper phase: ch is CHOP's logic level, held straight asleep as
        // the phase generator does; k follows it: k + tau_chop dk/dt = ch.
        ch = en * 0.5 * (1 + tanh((V(CHOP, VSS) - 0.5 * V(VDD, VSS)) / ven));
        I(k) <+ V(k) - ch;
        I(k) <+ ddt(tau_chop * V(k));

        // Input noise on the differential input: V(n) has density sv_white + kf/f.
        I(n) <+ V(n);
        I(n) <+ white_noise(sv_white, "white");
        I(n) <+ flicker_noise(kf, 1, "flicker");
        // vos1 flipped by the choppers: +vos1 straight (CHOP low), -vos1 crossed.
        vd = V(INP, FB) + V(n) + vos + vos1 * (1 - 2 * V(k));

        // Stage 1. The pair splits the differential current id, limited at
        // the tail's and gated by s; both devices also carry the common-mode
        // current ic, set by the tail node t, which follows the inputs' mean
        // vc with the pole fpt (vc's change charges the tail's capacitance).
        vc = (V(INP, VSS) + V(FB, VSS)) / 2;
        I(t) <+ (V(t) - vc) / rn;
        I(t) <+ ddt(V(t) / (rn * `M_TWO_PI * fpt));
        id = V(s) * i1max * tanh(gm1 * vd / i1max);
        ic = V(s) * gm1 * (V(t) - vc);
        // Each device's drain current, delayed by the excess-phase pole fpe:
        // V(d1) = rn iM1 (INP side), V(d2) = rn iM2 (FB side).
        I(d1) <+ V(d1) / rn - (ic - id / 2);
        I(d1) <+ ddt(V(d1) / (rn * `M_TWO_PI * fpe));
        I(d2) <+ V(d2) / rn - (ic + id / 2);
        I(d2) <+ ddt(V(d2) / (rn * `M_TWO_PI * fpe));
        // The mirror: iM2, and what FB's gate-drain capacitance puts into
        // the diode, reach X through the mirror's pole: V(m) = rn iM4, about
        // its bias i1max/2. The diode's gm follows its current im, as in
        // weak inversion, so the pole is fpm im/(i1max/2), fpm at the bias;
        // im floored softly at 5 % of the bias.
        im = i1max / 2 + V(m) / rn;
        im = 0.5 * (im + sqrt(im * im + pow(0.05 * i1max / 2, 2)));
        I(m) <+ V(m) / rn - V(d2) / rn - ddt(cgd2 * V(FB, VSS));
        I(m) <+ ddt(i1max / 2 / (`M_TWO_PI * fpm) * ln(im / (i1max / 2)));
        // Out of X: M4's current less M1's and what INP's gate-drain
        // capacitance puts in. For vd alone this is id (1 + s/2pm)/(1 + s/pm)
        // (with fpe's lag): the mirror's pole-zero pair (design review F9).
        I(x, VSS) <+ V(m) / rn - V(d1) / rn - ddt(cgd1 * V(INP, VSS));
        I(x, VSS) <+ V(x, VSS) / r1 + ddt(c1 * V(x, VSS));
        // Each CHOP edge, either way, takes its charge out of X: q |dk/dt|.
        // The choppers trade A's and B's charge between X and M, and their
        // switches' channels move with the input level, hence dqchop.
        I(x, VSS) <+ (qchop + dqchop * (V(INP, VSS) - vout0)) * abs(ch - V(k)) / tau_chop;
        // Input capacitance: mostly between the inputs, through the tail node.
        I(INP, FB) <+ ddt(cid * V(INP, FB));
        I(INP, VSS) <+ ddt(cin * V(INP, VSS));
        I(FB, VSS) <+ ddt(cfb * V(FB, VSS));

        // Miller branch and the direct X-OUT capacitance.
        I(x, c) <+ V(x, c) / rz;
        I(c, OUT) <+ ddt(cc * V(c, OUT));
        I(x, OUT) <+ ddt(cxo * V(x, OUT));

        // Stage 2: the current into OUT, i7 less M6's current
        // i7 (F(u6 + a6 V(x))/F(u6))^2, F = lnexp, F(u6)^2 = ic6, with a6
        // such that its slope at V(x) = 0 is gm6 (EKV's gm/Id); tanh-limited
        // at i6max out; gated by s. M7 gives i7 from VDD; M6 takes the rest
        // to VSS.
        u6 = ln(exp(sqrt(ic6)) - 1);
        a6 = gm6 * sqrt(ic6) / (2 * i7 * (1 - exp(-sqrt(ic6))));
        i2 = i7 - i7 * pow(lnexp(u6 + a6 * V(x, VSS)) / sqrt(ic6), 2);
        if (i2 < 0)
            i2 = i6max * tanh(i2 / i6max);
        I(VDD, OUT) <+ V(s) * i7;
        I(OUT, VSS) <+ V(s) * (i7 - i2);
        // The PB line, the tail's and M7's gate (design review C1):
        // gpb V(p) + cpb dV(p)/dt = ckt dV(t)/dt + cko dV(OUT)/dt, V(t)
        // standing for the tail node's swing; PB up takes gm7 V(p) off M7's
        // current.
        I(p) <+ gpb * V(p) + ddt(cpb * V(p)) - ddt(ckt * V(t)) - ddt(cko * V(OUT, VSS));
        I(VDD, OUT) <+ -V(s) * gm7 * V(p);
        // The PC line: gpc V(q) + cpc dV(q)/dt = cqo dV(OUT)/dt; PC up raises
        // M7's drain and takes gmc V(q) off its current.
        I(q) <+ gpc * V(q) + ddt(cpc * V(q)) - ddt(cqo * V(OUT, VSS));
        I(VDD, OUT) <+ -V(s) * gmc * V(q);
        // R2 returns to the fitted operating point's OUT level, so stage 2
        // carries no current there and works at its full gm6, and X sits at
        // 0 there, not at the transistors' X level; asleep, to VSS.
        I(OUT, VSS) <+ (V(OUT, VSS) - V(s) * vout0) / r2 + ddt(co * V(OUT, VSS));

        // Supply: the enabled current less M7's (drawn above), or sleep's.
        I(VDD, VSS) <+ V(s) * (idd_on - i7) + (1 - V(s)) * idd_off;

        // Sleep clamps, turned on as s falls: X and OUT to VSS.
        I(x, VSS) <+ (1 - V(s)) * gx_off * V(x, VSS);
        I(OUT, VSS) <+ (1 - V(s)) * gout_off * V(OUT, VSS);
    end
endmodule
