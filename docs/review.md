# Design review table

One row per finding of the plan's design review (F1 to F10), per case of its
second review (R2-1 to R2-3), per finding of the review of the first circuit
(C1 to C5), of the review of the drawn core (N1, L1 to L4) and of the review
of the plan's next steps (P1 to P8): the test or run that shows it handled,
and what that run gives. The rows F1 to C5 give the figures of the
unchopped core's run named below; the README's tables and the datasheet give
the same rows from the run of the macro with its choppers, which are the
current figures where they differ. "signoff run" is `signoff run signoff/isle_drive.toml` of
2026-12-25 11:44 UTC, as in the README's tables; every row there runs on the
C-only extraction of the drawn core. A bench at a corner is `signoff sim
signoff/isle_drive.toml BENCH --corner CORNER`, on the extraction too. Device
figures (headroom, gm1/(2 pi Cc), noise shares) are from the devices bench on
the schematic (`make devices`, 2026-12-25 11:51 UTC), whose operating point the C-only
extraction shares; Vdsat is the PSP model's vdss. The crossings of the ranges
are in the record Crossings of the ranges and slow supply ramps.

| finding | test or run | result now |
|---|---|---|
| F1 headroom at the bottom of the input range, worst at ff_hot | devices bench at every corner: Vds - Vdsat of the tail, both pair devices, the mirror's X-side device, M6, M7 and its cascode at INP = 0.15, 0.225 and 0.3 V; function row at every corner; stage gains (C5) | Met as rows, and as a rule by every device but M6. At INP = 0.15 V, ff_hot: X-side pair device 177 mV (61.5 mV while the pair's well sat on CS), mirror 93.5 mV (80.6 mV at INP = 0.3 V; 31 mV in the first circuit), M7 238 mV, M6 -0.4 mV. For M6 the rule is replaced by stage 2's gain, as C5 asks. function at ff_hot 0.43 mV, worst 2.68 mV at ss_cold (limit 10). Outside the locked corners, at sf_hot, the X-side pair device keeps 106 mV (schematic, crossings record); it kept 7.6 mV before its well moved to VDD (Design failures, 'The input pair near triode at the skewed crossing sf_hot'). |
| F2 loop and noise benches at one input | loop, noise and psrr step INP through 0.15, 0.225 and 0.3 V (psrr: 0.15 and 0.3) and print every point; every printed value is judged | Done. signoff run judges 12 crossing and 12 noise values over the four corners; the lowest crossing is at INP = 0.15 V, ss_hot (43.2 MHz, extracted). |
| F3 bandwidth budgeted as gm1/(2 pi Cc) | devices bench prints gm1/(2 pi Cc) at each input point beside the loop bench's crossing; ss_hot corner | Done. gm1/(2 pi Cc) at INP = 0.15 V: 67.1 MHz at tt against a 53.2 MHz crossing (21 % below), 54.5 MHz at ss_hot against 43.2 MHz. The crossing meets its budget at ss_hot (43.2 MHz, budget 40, limit 35). The F3 print moved from the loop bench to the devices bench, since the extraction renames the pair's devices. |
| F4 holding Cc at its working charge | isle_pd clamps X (so Cc's X-side plate, through Rz) and OUT to VSS, no switch in the Miller branch; wake at every corner; idd_off at ff_hot | Done. wake 198 to 419 ns over the corners (limit 1000); idd_off 0.19 uA at ff_hot (stretch limit 1). |
| F5 the start-up bench tested almost nothing | startup: 100 ns ramp counted from its start, kick_pct at 2 us, as a command bench that finds the start-up pull-down and MB1 in the netlist it runs; two planted faults, each drawn in the layout as in the schematic | Done. startup 254 to 536 ns, startup_release at most 1.5e-4 % (extracted). Fault startup_never_fires is caught by the wake row, startup_never_lets_go by startup_release; both pass signoff run's faults check on the rebuilt layout. Slow ramps (20 us, 1 ms): Crossings of the ranges and slow supply ramps. |
| F6 mirror noise share against the bottom headroom | noise at every corner; each device's share of the output noise power at 100 kHz from the devices bench (C4) | Met as a row: 19.0 to 21.9 nV/rtHz (limit 30, budget 20 at tt: 19.3). Shares at tt, INP = 0.15 V: pair 27.9 + 28.0 %, mirror 20.5 + 18.9 %, source resistor 4.4 %, every other device under 0.5 %; at ff_hot 28.5 + 28.5, 20.1 + 18.1 and 4.4 %. |
| F7 tail headroom at the top of the input range | devices bench at ss_cold and ss_hot, INP = 0.3 V | Done: 152 mV (ss_cold), 138 mV (ss_hot), against the 50 mV rule (195 and 189 mV before the pair's well moved to VDD, which lifts CS). |
| F8 steps kicking the beta multiplier's node | settle at every corner prints the PB excursion after each edge | Done (see C1). Tail and stage 2 sit on a PB diode outside the beta multiplier's loop; PB moves 0.52 to 0.72 mV over the four corners (worst ff_hot, rise), target under 1 mV. |
| F9 the model lacked the mirror's pole-zero pair | the model bench at every corner (model_settling); at tt, twice more on scratch copies without the pair | Met: settle_err_pct 3.18 (tt), 3.74 (ss_cold), 6.19 (ss_hot), 13.77 (ff_hot), signoff run; the model's loop at tt 54.4 MHz, 65.6 deg against the transistors' 54.0 MHz, 65.7 deg (its excess-phase pole is fitted to that phase margin). Without the pair (`signoff sim signoff/isle_drive.toml model --corner tt` on scratch copies, 2026-12-25 11:49 to 11:53 UTC, extraction): with the rest of the model refitted (the mirror made instantaneous in the fit) the stage-1 fit's residual rose from 2.0 to 2.7 % rms, the tail node's pole fell from 1.2 GHz to 63 kHz and the excess-phase pole from 710 to 187 MHz to stand in for it (518 and 164 MHz after the loop fit), the tail's coupling into PB came out negative and was held at 0 in that copy, and settle_err_pct was 3.12; with the signoff run's fitted card kept and only the pair taken out (fpm set to 1e15 Hz), the model's loop went to 57.1 MHz and 74.3 deg, 8.6 deg above the transistors' (the review's 9 deg), and settle_err_pct was 0.62 at tt. The row holds at tt in both: at this corner the 0.1 % times do not tell the pair's 9 degrees, which the loop does; the row depends on the pair less than the review expected. |
| F10 smaller corrections | Rz, wake budget, spread, slew, bench load | Rz: the zero near p2 needed 1.1 kOhm with M6 at 120u/0.2u (isle_comp's comments). Wake: 198 to 419 ns, inside the 600 ns budget. Spread: 2.1 to 5.1 % (limit 8; the 4 % target at tt is missed, 4.5 %: signoff/pending, spread-target). Bench load: a 2 pF cap_cmim in every bench. Slew was not measured as a waveform of its own; the model bench measures the slew currents (tail 50.9 uA and M7 171 uA at tt), so stage 1 slews at i1max/Cc = 46 V/us at tt (signoff run). |
| R2-1 bias mismatch can pull the crossing below 35 MHz | project row ugf_mismatch: the loop bench over 16 fixed-seed mismatch samples at tt, every input point, at least 44 MHz | Met: lowest 50.5 MHz (sample 3, extracted). |
| R2-2 the extra layout rules only reported, and one worst space hiding a violation | layout/rules.py computes each rule's margin per layer and width class; rows of isle_drive_core (min 0) judge LU.b and the wide-line classes that have lines; tests/test_layout_rules.py with unequal violations in both orders; the layout fault | Done. LU.b margin 9.0 um; space beside wide lines: Metal1 +0.06 um (the CS via pad beside the pair's well rail), Metal2 +0.16, Metal3 +0.19; Metal4, Metal5 and TopMetal2 have no wide line with a neighbour within reach of the rule, and no line passes 10 um on Metal1 to Metal4 (printed as notes, no figure). The layout fault layout_missing_tie (MB2's well tie left out) is caught by the kit's DRC deck (LU.a) and by LVS. |
| R2-3 the spread bench at 0.3 V alone misses the low-input headroom | spread at INP = 0.15, 0.225 and 0.3 V, each input's spread judged, the worst counts | Done: 2.1 to 5.1 % over the corners, worst at INP = 0.15 V, ff_hot (extracted). |
| the model's circuit fault: Cc typed at half its width | [[fault]] cc_half_width (tests/faults/cc_half_width.patch: Cc w=13.5u for 27u, in ip/isle_comp.sp and the layout), caught by the phase margin row; the model bench run on the patched copy at tt | Caught: the patched core's loop gives 85.1 to 86.6 MHz and 37.6 to 38.4 deg at tt, 34.0 to 35.8 deg at ff_hot, against the 55 deg limit (the fault's loop runs in the signoff run, patched extraction). The fitted cc moves with it, from 1.099 pF to 0.551 pF (model bench at tt, unpatched in the signoff run, patched on a scratch copy, 2026-12-25 11:49 to 11:52 UTC), with rz 1.107 and 1.110 kOhm; the model follows the slower patched transistors (settling 32.6 / 27.7 ns, model 32.5 / 30.8 ns, settle_err_pct 11.2). |
| C1 PB kick sets the last 0.1 % of settling | settle at every corner: rise_ns, fall_ns and the PB excursion | Fixed at the cause (Design failures): M7 cascoded on PC, a MIM from PB to VDD, and a PB line that charges it fast (first a 6.5 pF MIM on a 25 uA feed at L = 1 um; now 5.4 pF on a 20 uA feed at L = 0.5 um, with the bias at half its current). PB 0.52 to 0.72 mV; rise 14.7 ns at tt (31.9 in the first circuit), worst 19.1 ns (rise, ss_cold), set by the loop's ringing; PB's and PC's recovery leaves about 0.1 mV at 20 ns (ss_cold), inside the 0.15 mV band, and the model carries both lines. The settle bench also prints both edges into a 10 % larger load (2.2 pF, a second copy of the buffer in the same deck): at ss_cold 18.99 / 19.04 ns against 19.10 / 18.81 ns into 2 pF, at tt 17.27 / 15.53 ns against 14.74 / 15.65 ns (`signoff sim signoff/isle_drive.toml settle --corner ss_cold,tt`, 2026-12-25 12:30 UTC, extraction). The times move with the load as the loop's ringing does, not with PB's recovery: at ss_cold by under 1.5 %, and at tt the rise by 17 %, where the larger load's last ring peaks just outside the band. |
| C2 the spread has the least margin of any row | spread at every corner, schematic budget 6.5 % | Met after three recorded attempts and a fix (Design failures): M6 120u/0.2u and Rz 1.1 kOhm gave 6.33 % at ff_hot on the schematic; the pair's well on VDD then took it to 5.08 % (schematic); on the extraction 5.14 % at ff_hot, 4.50 % at tt; the plan's 4 % target at tt stays unmet (signoff/pending). |
| C3 low loop gain | loop bench stage gains; function row | Not a row. Stage 1 gives 23.5 to 30.0 and stage 2 8.7 to 15.8 at 10 kHz over the corners and inputs (loop bench, extracted); tracking error 0.43 to 2.68 mV (limit 10). The shorter M6 raised the systematic offset at tt (1.9 mV against 0.46 mV in the first circuit): noted in Design failures, not mended. |
| C4 noise shares can be printed | devices bench: .noise with one point per summary, the output noise of the pair, mirror, tail, M6, M7, its cascode, the PB diode, Rz and the source resistor, as shares of the output noise power at 100 kHz | Done (see F6). The shares come from the schematic: the extraction renames devices. |
| C5 the 50 mV rule cannot be judged for M6 in weak inversion | loop bench: stage 1's gain from FB to X and stage 2's from X to OUT at 10 kHz, at each input point, every corner (nets only, so on the extraction) | Done. At INP = 0.15 V: stage 2's gain 10.8 (tt), 12.6 (ss_cold), 9.3 (ss_hot), 8.7 (ff_hot); stage 1's 25.6, 26.8, 24.7, 23.5; tracking error at ff_hot 0.43 mV. The gains are printed in the loop bench's log, not beside the function row, since the function bench is a transient. |
| N1 `make sim` fails on a fresh clone | `make sim` and `make bench` build the layout and the model first (Makefile); .ci/run runs `make sim` after `make check` | Done: `.ci/run` on a clean clone with an empty HOME ran `make check` and then `make sim`, which built the layout and the model and met function_tt, function and function_crossed at tt (2026-12-25 16:24 to 16:47 UTC, commit 855acc2). |
| L1 the stage-1 mirror side by side, M6's return along its source rail | layout/isle_drive.py: xm4 and xm3 each drawn as a one- and a two-finger part, A B A B (fingers 1 2 2 1) on one gate strap; M6 on a substrate tie of its own (sub_m6), returned to the VSS pin on a Metal2 line of its own; LVS in the core's run; the offset and function rows on the RC extraction, which sees the rails' resistance | Done: the centroids are 1.1 um apart (7.1 before), and the mirror's source rail carries only stage 1's 50 uA (`signoff run signoff/isle_drive_core.toml`, 2026-12-25 18:25 UTC, SIGNOFF PASS); On the RC extraction, which sees the rails' resistance, the systematic offset and the tracking error barely move: function 2.68 to 2.72 mV worst, offset_sigma 0.7896 mV in both (docs/rc.md, run of 20:52 UTC). The choppers' gate lines G1 and G2 are drawn to one shape, G2's 5.18 um left of G1's as CH1's halves are: 62.69 um each, 43.74 um on Metal2 and 18.95 um on Metal3 (G1 67.85 um, 43.74 and 24.11; G2 46.53 um, 28.56 and 17.97 before), G2 reaching its strap by two Metal1 tabs; A's line over the pair moved to Metal4 above them; with CHOP low and high INP shows 311.9 and 313.0 fF in the follower at ff_hot (328.8 and 326.3 before), and the two phases' phase margins differ by at most 0.04 deg (0.12 before) (loop bench and the model bench's follower deck, extraction, 22:39 UTC); DRC, LVS and the lef check pass (`signoff run signoff/isle_drive_core.toml`, 22:54 UTC, SIGNOFF PASS). The phase generator's NMOS row is drawn the way up of every other row, on its own tie below it (between it and the PMOS row, cut round each gate's poly on its way down to the PMOS's gate bar), its drains up; the core stays 89.20 x 68.03 um (6,068 um2), LU.b's margin 9.0 um, and the phases' gap 0.58 to 1.18 ns over the four corners, 0.58 to 1.06 at ff_hot and ss_cold against 0.56 to 1.01 before (chop bench, extraction, 22:51 and 23:01 UTC) (`signoff run signoff/isle_drive_core.toml`, 23:11 UTC, SIGNOFF PASS). |
| L2 MB1 at the end of the beta multiplier's row | layout/isle_drive.py: MB2a MB2b MB1 MB2c MB2d, each in a well of its own 5.06 um wide, each device 1.0 um from its well's edges; DRC and LVS in the core's run; the layout fault now leaves out MB2a's tie | Done: MB1 sits at the MB2 units' centroid (20.7 um from it before) and every unit's gate is 1.0 um from its well edge (0.74 um for MB2a before); DRC clean, LVS matched and layout_missing_tie caught (`signoff run signoff/isle_drive_core.toml`, 2026-12-25 18:25 UTC, SIGNOFF PASS). |
| L3 pins are Metal1 labels inside the core, no LEF | pins on the core's edges on Metal2 and Metal3 (pin and text layers), layout/lef.py writes the LEF from the GDS (`make lef`, run by `make signoff` before the core's run), tests/test_lef.py; signoff's lef check in the core's configuration | Done: VDD, VSS, OUT and FB on the left edge (Metal2), INP on the top (Metal3), EN and CHOP on the bottom (Metal3), as in the datasheet's Integration section; the lef check passes (`signoff run signoff/isle_drive_core.toml`, 2026-12-25 18:25 UTC, SIGNOFF PASS). |
| L4 the MIMs beside the rows | PB's MIM (85 x 42.35 um) over the PMOS rows, its VDD bottom plate over them; Cc (40.5 x 18 um) over the NMOS rows with a Metal4 sheet on VSS beneath it; the area row of the core's configuration (at most 6,500 um2) | Done: 89.20 x 68.03 um, 6,068 um2 (11,173 before), the area row met (`signoff run signoff/isle_drive_core.toml`, 2026-12-25 18:25 UTC, SIGNOFF PASS); every row met on the C-only extraction (`signoff run signoff/isle_drive.toml`, 2026-12-25 18:39 UTC, SIGNOFF PASS). On the RC extraction (`make rc`: signoff runs of signoff/rc/, 2026-12-25 18:43 and 20:52 UTC; docs/rc.md) every row but one is met; four moved by more than a tenth of their margin. The phase margin falls from 60.3 to 58.4 deg (ff_hot), and to 57.7 deg with CHOP high (60.2 on C only). A study at tt on scratch copies of the RC loop deck, shorting one net's wire resistors at a time (2026-12-25 19:00 to 19:40 UTC, not committed), puts the loss of 1.5 deg (CHOP low) and 2.0 deg (CHOP high) on three paths: the feedback path, about 82 ohm from the FB pin through CH1 to the fed gate straight and 128 ohm crossed, whose outer switches sit farther along FB's line (0.7 and 1.1 deg), in series with the pair's gate; OUT's 13 ohm from the pin to the drains, a pole with the 2 pF load near 6 GHz (0.6 deg); and VSS's 5.7 ohm to M6's sources (0.26 deg). C's 41 ohm TopMetal1 bar adds to Rz and gives 0.55 deg back; with every wire resistor shorted the RC netlist gives the C-only figures within 0.001 deg. The crossing's spread over temperature at ff_hot rises from 5.3 to 5.8 % (limit 8 %): the same wires' resistance, which grows with temperature, moves that extra phase with it (not separated by a run). model_settling misses on the RC extraction, 22.7 % at ff_hot and 21.4 % at ss_cold against 15 % (13.7 % on C only): the model, fitted to the RC netlist, takes the wires' phase loss as a lower second pole and rises 3.8 ns slower than the transistors (signoff/pending, isle_drive_rc:spec:model_settling). Again with CH1 at 20u and the gate lines redrawn (`make rc`, 2026-12-25 23:48 UTC and 2026-12-26 01:07 UTC; docs/rc.md): the phase margin falls from 60.2 to 58.6 deg at ff_hot (57.9 deg with CHOP high), the spread at ff_hot rises from 5.3 to 5.8 %, every other row moves by under 5 % of its margin, and model_settling misses at 22.45 % (ff_hot) and 20.59 % (ss_cold), three attempts on the model recorded (Design failures, "The model's settling on the RC extraction"). |
| P1 the chopper's targets rested on a folded cascode; systematic offset printed, not targeted | the choppers on today's stage 1; the function bench prints OUT - INP settled at 0.15 and 0.3 V and the gain error, in both phases at every corner (function and function_crossed rows) | Done. OUT - INP at 0.15 V: 1.88 mV (tt), 2.68 (ss_cold), 1.91 (ss_hot), 0.43 (ff_hot); at 0.3 V 1.35, 2.15, 1.34, -0.09 mV; gain error -0.35 to -0.39 %; the same in both phases to the last digit printed, since without mismatch the two phases are the same circuit (`signoff sim signoff/isle_drive.toml function --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on the extraction, 2026-12-25 15:52 UTC). |
| P2 the pair average keeps what the chopper cannot flip; target 100 uV | chop_offset row: the chop_offset bench over 30 fixed-seed mismatch samples at tt, the sigma of the mean of one settled sample in each phase, at most 0.1 mV | Met: sigma 0.056 mV (extraction, signoff run of 2026-12-25 16:15 UTC; 0.045 mV on the schematic), against 1.07 mV for either phase alone over the same samples; the pair's mean, 1.58 mV, is the systematic offset, which the chopper does not remove (P1). |
| P3 the input chopper's cost budgeted against 0.24 pF; CH1 <= 2 deg, CH2 <= 1 deg | the loop bench in both phases at every corner (ugf, phase_margin and the crossed-phase rows), against the unchopped core's extraction (loop bench at commit ac0850b, 2026-12-25 14:22 UTC); each chopper's share from scratch copies with it replaced by wires (schematic) | Against the unchopped core, the phase margin is 1.0 to 2.4 deg lower with CHOP low and up to 2.6 deg lower with CHOP high (worst ss_cold, INP = 0.3 V), the crossing 0.6 to 1.3 % lower (loop bench, extraction, 2026-12-25 15:52 UTC): within the 3 deg and 3 % of all choppers together, with Rz raised from 1.1 to 1.2 kOhm, which gave back 1.4 to 1.5 deg; with Rz at 1.1 kOhm the drawn choppers cost 3.4 to 3.9 deg at ss_cold (Design failures, 'The choppers' phase cost on the extraction'). Alone, on the schematic: CH1 0.76 to 1.37 deg (budget 2), CH2 1.03 to 1.80 deg (budget 1, missed: signoff/pending, chop-ch2-budget); CH2 is inside the mirror's diode loop and its switches to X sit at M6's Vgs, where an NMOS has least overdrive. The input chopper adds 0.05 to 0.09 nV/rtHz to the input noise (noise bench, schematic, against the same bench at commit ac0850b; budget 1). These figures are of the core before its compaction; the compact core was not compared again with an unchopped twin, and its loop rows are in the datasheet's table. CH1 at 20u (from 24u), with G1 and G2 redrawn (L1), brings INP in the follower to 310 to 315 fF and the input pole to 8.08 x the crossing at ff_hot (9.61 at tt, 11.52 at ss_cold, 11.60 at ss_hot; model bench, extraction, `signoff sim signoff/isle_drive.toml model --corner ff_hot,ss_cold,tt,ss_hot`, 2026-12-25 22:39 to 22:51 UTC), the budget's 8 x met (Design failures, 'The input pole at ff_hot with CH1 at 20u'), the model's settling within 14.79 % of the transistors' at ss_cold (row model_settling, limit 15 %; 13.66 % in the sign-off run with CH1 at 24u), unchanged with the phase NMOS redrawn (L1; model bench, 23:02 UTC); CH1 alone then costs 0.80 to 1.57 deg on the schematic, and on the compact core all choppers together 1.68 to 3.29 deg against the same unchopped extraction (loop bench, extraction, both phases, 22:39 UTC), over the 3 deg (signoff/pending, chop-ch2-budget). |
| P4 the controller's bench could not fail on settling after a flip | the model's stage-1 offset vos1, flipped by CHOP, and each CHOP edge's kick fitted from the transistors' chop deck (model bench) | Done in the model: the model bench reads vos1 = 1 mV back as a step of -2.0 mV at CHOP's rise and +2.0 mV at its fall, and fits the edge's charge to the transistors' OUT kick at INP = 0.15 and 0.3 V (both within 0.5 %). The controller's bench itself comes with the controller (signoff/pending, isle_ctrl). |
| P5 X cannot hold a sink and an NMOS cascode at 85 C | none yet: more loop gain waits for new stages | Open: a later step (Architecture, More loop gain); no folded cascode was built. |
| P6 the PMOS mirror's diode side 0.3 to 0.6 V above X | as P5 | Open: a later step. |
| P7 the sinks' noise | as P5 | Open: a later step. |
| P8 the folding nodes' poles near 0.5 GHz | as P5 | Open: a later step. |
