# Design review table

One row per finding of the plan's design review (F1 to F10), per case of its
second review (R2-1 to R2-3), and per finding of the review of the first
circuit (C1 to C5): the test or run that shows it handled, and what that run
gives now. "signoff run" is `signoff run signoff/isle_drive.toml` of
2026-12-25 09:19 UTC, as in the README's tables; every row there runs on the
C-only extraction of the drawn core. A bench at a corner is `signoff sim
signoff/isle_drive.toml BENCH --corner CORNER`, on the extraction too. Device
figures (headroom, gm1/(2 pi Cc), noise shares) are from the devices bench on
the schematic (`make devices`, 2026-12-25), whose operating point the C-only
extraction shares; Vdsat is the PSP model's vdss. The crossings of the ranges
are in docs/crossings.md.

| finding | test or run | result now |
|---|---|---|
| F1 headroom at the bottom of the input range, worst at ff_hot | devices bench at every corner: Vds - Vdsat of the tail, both pair devices, the mirror's X-side device, M6, M7 and its cascode at INP = 0.15, 0.225 and 0.3 V; function row at every corner; stage gains (C5) | Met as rows, and as a rule by every device but M6. At INP = 0.15 V, ff_hot: X-side pair device 61.5 mV, mirror 93.7 mV (80.5 mV at INP = 0.3 V; 31 mV in the first circuit), M7 231 mV, M6 -0.1 mV. For M6 the rule is replaced by stage 2's gain, as C5 asks. function at ff_hot 0.54 mV, worst 2.89 mV at ss_cold (limit 10). Outside the locked corners, at sf_hot, the X-side pair device keeps 7.6 mV (schematic, crossings record): listed in signoff/pending (headroom-sf). |
| F2 loop and noise benches at one input | loop, noise and psrr step INP through 0.15, 0.225 and 0.3 V (psrr: 0.15 and 0.3) and print every point; every printed value is judged | Done. signoff run judges 12 crossing and 12 noise values over the four corners; the lowest crossing is at INP = 0.15 V, ss_hot (42.7 MHz, extracted). |
| F3 bandwidth budgeted as gm1/(2 pi Cc) | devices bench prints gm1/(2 pi Cc) at each input point beside the loop bench's crossing; ss_hot corner | Done. gm1/(2 pi Cc) at INP = 0.15 V: 66.8 MHz at tt against a 52.8 MHz crossing (21 % below), 54.0 MHz at ss_hot against 42.7 MHz. The crossing meets its budget at ss_hot (42.7 MHz, budget 40, limit 35). The F3 print moved from the loop bench to the devices bench, since the extraction renames the pair's devices. |
| F4 holding Cc at its working charge | isle_pd clamps X (so Cc's X-side plate, through Rz) and OUT to VSS, no switch in the Miller branch; wake at every corner; idd_off at ff_hot | Done. wake 231 to 469 ns over the corners (limit 1000); idd_off 0.24 uA at ff_hot (stretch limit 1). |
| F5 the start-up bench tested almost nothing | startup: 100 ns ramp counted from its start, kick_pct at 2 us, as a command bench that finds the start-up pull-down and MB1 in the netlist it runs; two planted faults, each drawn in the layout as in the schematic | Done. startup 266 to 572 ns, startup_release at most 7.8e-5 % (extracted). Fault startup_never_fires is caught by the wake row, startup_never_lets_go by startup_release; both pass signoff run's faults check on the rebuilt layout. Slow ramps (20 us, 1 ms): docs/crossings.md. |
| F6 mirror noise share against the bottom headroom | noise at every corner; each device's share of the output noise power at 100 kHz from the devices bench (C4) | Met as a row: 19.0 to 22.1 nV/rtHz (limit 30, budget 20 at tt: 19.4). Shares at tt, INP = 0.15 V: pair 28.1 + 28.2 %, mirror 20.5 + 18.8 %, source resistor 4.4 %, every other device under 0.5 %; at ff_hot 28.8 + 28.8, 20.0 + 17.8 and 4.4 %. |
| F7 tail headroom at the top of the input range | devices bench at ss_cold and ss_hot, INP = 0.3 V | Done: 195 mV (ss_cold), 189 mV (ss_hot), against the 50 mV rule. |
| F8 steps kicking the beta multiplier's node | settle at every corner prints the PB excursion after each edge | Done (see C1). Tail and stage 2 sit on a PB diode outside the beta multiplier's loop; PB moves 0.72 to 0.94 mV over the four corners (worst ff_hot, rise), target under 1 mV. |
| F9 the model lacked the mirror's pole-zero pair | the model bench at every corner (model_settling); at tt, twice more on scratch copies without the pair | Met: settle_err_pct 3.34 (tt), 5.45 (ss_cold), 5.24 (ss_hot), 3.66 (ff_hot), signoff run; the model's loop at tt 54.0 MHz, 65.1 deg against the transistors' 53.9 MHz, 64.6 deg. Without the pair (`signoff sim signoff/isle_drive.toml model --corner tt`, 2026-12-25): with the rest of the model refitted (the mirror made instantaneous in the .va and in the fit) the stage-1 fit's residual rose from 1.2 to 3.3 % rms and settle_err_pct from 3.34 to 7.61 (the tail and excess-phase poles moved to 16 and 184 MHz to stand in for it); with the signoff run's fitted card kept and only the pair taken out (fpm set to 1e15 Hz), the model's phase margin rose from 65.1 to 74.2 deg (the review's 9 deg) and it settled in 15.6 / 16.3 ns against the transistors' 14.0 / 15.2, settle_err_pct 11.5. The row holds at tt in both, so it depends on the pair less than the review expected; with the pair the error is two to three times smaller. |
| F10 smaller corrections | Rz, wake budget, spread, slew, bench load | Rz: the zero near p2 needed 1.1 kOhm with M6 at 120u/0.2u (isle_comp's comments). Wake: 231 to 469 ns, inside the 600 ns budget. Spread: 3.1 to 6.4 % (limit 8; the 4 % target at tt is missed, 5.6 %: signoff/pending, spread-target). Bench load: a 2 pF cap_cmim in every bench. Slew was not measured as a waveform of its own; the model bench measures the slew currents (tail 50.4 uA and M7 171 uA at tt), so stage 1 slews at i1max/Cc = 46 V/us at tt (signoff run). |
| R2-1 bias mismatch can pull the crossing below 35 MHz | project row ugf_mismatch: the loop bench over 16 fixed-seed mismatch samples at tt, every input point, at least 44 MHz | Met: lowest 50.6 MHz (sample 9, extracted). |
| R2-2 the extra layout rules only reported, and one worst space hiding a violation | layout/rules.py computes each rule's margin per layer and width class; rows of isle_drive_core (min 0) judge LU.b and the wide-line classes that have lines; tests/test_layout_rules.py with unequal violations in both orders; the layout fault | Done. LU.b margin 9.0 um; space beside wide lines: Metal1 +0.25 um, Metal2 +0.16, Metal3 +0.19; Metal4, Metal5 and TopMetal2 have no wide line with a neighbour within reach of the rule, and no line passes 10 um on Metal1 to Metal4 (printed as notes, no figure). The layout fault layout_missing_tie (MB2's well tie left out) is caught by the kit's DRC deck (LU.a) and by LVS. |
| R2-3 the spread bench at 0.3 V alone misses the low-input headroom | spread at INP = 0.15, 0.225 and 0.3 V, each input's spread judged, the worst counts | Done: 3.1 to 6.4 % over the corners, worst at INP = 0.15 V, ff_hot (extracted). |
| the model's circuit fault: Cc typed at half its width | [[fault]] cc_half_width (tests/faults/cc_half_width.patch: Cc w=13.5u for 27u, in ip/isle_comp.sp and the layout), caught by the phase margin row; the model bench run on the patched copy at tt | Caught: the patched core's loop at tt gives 84.3 to 86.6 MHz and 35.6 to 36.9 deg (ff_hot 32.0 to 34.4 deg), against the 55 deg limit (loop bench on the patched extraction). The fitted cc moves with it, from 1.099 pF to 0.551 pF (model bench at tt, unpatched and patched, 2026-12-25), with rz 1.106 and 1.109 kOhm; the model follows the slower patched transistors (settling 36.6 / 31.5 ns, model 33.1 / 31.9 ns, settle_err_pct 9.4). |
| C1 PB kick sets the last 0.1 % of settling | settle at every corner: rise_ns, fall_ns and the PB excursion | Fixed at the cause (docs/failures.md): M7 cascoded on PC, a 6.5 pF MIM from PB to VDD, the PB diode and its feed doubled. PB 0.72 to 0.94 mV; rise 14.0 ns at tt (31.9 in the first circuit), worst 18.4 ns (fall, ss_hot), now set by the loop. |
| C2 the spread has the least margin of any row | spread at every corner, schematic budget 6.5 % | Met after three recorded attempts and a fix (docs/failures.md): M6 120u/0.2u and Rz 1.1 kOhm gave 6.33 % at ff_hot on the schematic (before PB's MIM grew from 5.4 to 6.5 pF); on the extraction 6.41 % at ff_hot, 5.62 % at tt; the plan's 4 % target at tt stays unmet (signoff/pending). |
| C3 low loop gain | loop bench stage gains; function row | Not a row. Stage 1 gives 19.9 to 29.3 and stage 2 8.7 to 15.8 at 10 kHz over the corners and inputs (loop bench, extracted); tracking error 0.54 to 2.89 mV (limit 10). The shorter M6 raised the systematic offset at tt (2.08 mV against 0.46 mV): noted in docs/failures.md, not mended. |
| C4 noise shares can be printed | devices bench: .noise with one point per summary, the output noise of the pair, mirror, tail, M6, M7, its cascode, the PB diode, Rz and the source resistor, as shares of the output noise power at 100 kHz | Done (see F6). The shares come from the schematic: the extraction renames devices. |
| C5 the 50 mV rule cannot be judged for M6 in weak inversion | loop bench: stage 1's gain from FB to X and stage 2's from X to OUT at 10 kHz, at each input point, every corner (nets only, so on the extraction) | Done. At INP = 0.15 V: stage 2's gain 10.8 (tt), 12.6 (ss_cold), 9.3 (ss_hot), 8.7 (ff_hot); stage 1's 22.7, 24.0, 21.0, 19.9; tracking error at ff_hot 0.54 mV. The gains are printed in the loop bench's log, not beside the function row, since the function bench is a transient. |
