# Runs behind the design review

This record keeps the figures of the runs that showed the design review's
findings handled, where no other document holds them. Each is the figure of
the run named, on the core as it was then, and later changes moved many of
them.

Times are UTC on 2026-12-25 unless a date is given. Most figures of F1 to
C5 and of the model's fault come from two runs of the core before the
chopped mode and before its compaction. The first is `signoff run
signoff/isle_drive.toml` of 11:44 (signoff 1.6c, verdict PASS), every row
on the C-only extraction, called the 11:44 run below. The second is the
devices bench on the schematic (`make devices`, 11:51), whose operating
point the C-only extraction shares. Vdsat is the PSP model's vdss.

## F1 headroom at the bottom of the input range

Vds - Vdsat at INP = 0.15 V and ff_hot, from the devices bench of 11:51.

| device | Vds - Vdsat |
|---|---|
| pair, X side | 177 mV |
| mirror, X side | 93.5 mV (80.6 mV at INP = 0.3 V) |
| M7 | 238 mV |
| M6 | -0.4 mV |

The old table also gave 61.5 mV for the X-side pair device while the pair's
well sat on CS, without naming its run. The first circuit's mirror, M6's
rule and the skewed crossing sf_hot are in Design failures ('Headroom rule
for M6 under the PSP model' and 'The input pair near triode at the skewed
crossing sf_hot'). The chopped core's headroom at every corner is in
Crossings of the ranges and slow supply ramps ('Headroom at the crossings').

## F2 loop and noise benches at one input

The 11:44 run judged 12 crossing and 12 noise values over the four corners.
The lowest crossing was 43.2 MHz, at INP = 0.15 V and ss_hot.

## F3 bandwidth budgeted as gm1/(2 pi Cc)

At INP = 0.15 V, gm1/(2 pi Cc) from the devices bench of 11:51 against the
loop crossing of the 11:44 run.

| corner | gm1/(2 pi Cc) | loop crossing |
|---|---|---|
| tt | 67.1 MHz | 53.2 MHz (21 % below) |
| ss_hot | 54.5 MHz | 43.2 MHz (budget 40, limit 35) |

An earlier circuit's figures are in Design failures ('Crossing further
below gm1/(2 pi Cc) than budgeted').

## F4 Cc held at its working charge in sleep

In the 11:44 run, wake took 198 to 419 ns over the corners (limit 1000 ns,
budget 600 ns), and idd_off was 0.19 uA at ff_hot (stretch limit 1 uA).

## F5 the start-up bench could not fail

In the 11:44 run, startup took 254 to 536 ns and startup_release was at
most 1.5e-4 %. The run's faults check caught startup_never_fires by the
wake row and startup_never_lets_go by startup_release, on the rebuilt
layout. Slow ramps are in Crossings of the ranges and slow supply ramps
('Start-up from slow supply ramps').

## F6 mirror noise against the bottom headroom

The 11:44 run gave 19.0 to 21.9 nV/rtHz over the corners, 19.3 at tt
(limit 30, budget 20 at tt). Each device's share of the output noise power
at 100 kHz and INP = 0.15 V, from the devices bench of 11:51 (schematic,
since the extraction renames the devices).

| device | tt | ff_hot |
|---|---|---|
| pair, both devices | 27.9 + 28.0 % | 28.5 + 28.5 % |
| mirror, both devices | 20.5 + 18.9 % | 20.1 + 18.1 % |
| source resistor | 4.4 % | 4.4 % |

Every other device was under 0.5 % at tt.

## F7 tail headroom at the top of the input range

The devices bench of 11:51 gave the tail 152 mV at ss_cold and 138 mV at
ss_hot, INP = 0.3 V on 1.08 V, against the 50 mV rule. The old table gave
195 and 189 mV before the pair's well moved to VDD, which lifts CS, without
naming that run.

## F8 each step kicks the beta multiplier's node

The settle bench of the 11:44 run found PB moving 0.52 to 0.72 mV over the
four corners, worst at ff_hot on the rise, against the 1 mV target.

## F9 the model lacked the mirror's pole-zero pair

The 11:44 run's model bench gave settle_err_pct 3.18 (tt), 3.74 (ss_cold),
6.19 (ss_hot) and 13.77 (ff_hot), limit 15. At tt the model's loop crossed
at 54.4 MHz with 65.6 deg against the transistors' 54.0 MHz and 65.7 deg,
its excess-phase pole being fitted to that phase margin.

Two scratch copies without the pair ran the same bench at tt
(`signoff sim signoff/isle_drive.toml model --corner tt`, C-only
extraction, 11:49 to 11:53). In the first the rest of the model was fitted
again with the mirror made instantaneous. In the second the 11:44 run's
fitted card was kept and only the pair taken out, with fpm set to 1e15 Hz.

| at tt | with the pair (11:44 run) | pair out, refitted | pair out, card kept |
|---|---|---|---|
| stage-1 fit's residual | 2.0 % rms | 2.7 % rms | |
| tail node's pole | 1.2 GHz | 63 kHz | |
| excess-phase pole, block fit / after the loop fit | 710 / 518 MHz | 187 / 164 MHz | |
| model's loop at tt | 54.4 MHz, 65.6 deg | | 57.1 MHz, 74.3 deg |
| settle_err_pct | 3.18 | 3.12 | 0.62 |

In the refitted copy the tail's coupling into PB came out negative and was
held at 0. The kept card's phase margin was 8.6 deg above the transistors',
the 9 deg the review expected. The row held at tt in both copies, since at
this corner the 0.1 % times do not show the pair's 9 degrees, which the loop
does. The row depends on the pair less than the review expected.

## F10 smaller corrections

Wake is under F4 and the spread under R2-3. Slew was not run as a waveform.
The 11:44 run's model bench fitted the slew currents at tt, 50.9 uA in the
tail and 171 uA in M7, so stage 1 slewed at i1max/Cc = 46 V/us.

## R2-1 bias mismatch moves the crossing

The 11:44 run's ugf_mismatch was 50.5 MHz at its lowest (sample 3), against
44 MHz.

## R2-2 the extra layout rules only reported

The core's run of the same circuit, `signoff run
signoff/isle_drive_core.toml` of 11:48 (signoff 1.6c, verdict PASS),
measured these margins on the GDS.

| rule | margin |
|---|---|
| LU.b | 9.0 um |
| space beside wide Metal1 | +0.06 um (the CS via pad beside the pair's well rail) |
| space beside wide Metal2 | +0.16 um |
| space beside wide Metal3 | +0.19 um |

Metal4, Metal5 and TopMetal2 had no wide line with a neighbour within reach
of the rule, and no line passed 10 um on Metal1 to Metal4, both printed as
notes. The layout fault layout_missing_tie, then MB2's well tie left out,
was caught by the kit's DRC deck (LU.a) and by LVS.

## R2-3 the spread at INP = 0.3 V alone

The 11:44 run's ugf_spread was 2.1 to 5.1 % over the corners, worst at
INP = 0.15 V and ff_hot (5.14 %), and 4.50 % at tt against the 4 % target.
The schematic's figures for C2 are in Design failures ('Crossing spread
7.0 % at ff_hot after the cascode' and 'The input pair near triode at the
skewed crossing sf_hot').

## Model fault, Cc at half its width

[[fault]] cc_half_width types Cc at w=13.5u for 27u, in the schematic and
the layout alike. The 11:44 run's faults check gave the patched extraction's
loop 85.1 to 86.6 MHz and 37.6 to 38.4 deg at tt, and 34.0 to 35.8 deg at
ff_hot, against the 55 deg limit. The model bench at tt, unpatched in the
11:44 run and patched on a scratch copy (11:49 to 11:52), fitted these.

| at tt | unpatched | patched |
|---|---|---|
| cc | 1.099 pF | 0.551 pF |
| rz | 1.107 kOhm | 1.110 kOhm |

On the patched copy the transistors settled in 32.6 / 27.7 ns (rise /
fall) and the model in 32.5 / 30.8 ns, settle_err_pct 11.2.

## C1 PB's kick sets the last 0.1 % of settling

In the 11:44 run the rise took 14.7 ns at tt and 19.1 ns at worst
(ss_cold), set by the loop's ringing. PB's and PC's recovery left about
0.1 mV at 20 ns at ss_cold, inside the 0.15 mV band. PB's excursion is
under F8.

The settle bench then gained a second copy of the buffer into 2.2 pF, 10 %
more load, in the same deck (`signoff sim signoff/isle_drive.toml settle
--corner ss_cold,tt`, 12:30, C-only extraction).

| corner | into 2 pF, rise / fall | into 2.2 pF, rise / fall |
|---|---|---|
| ss_cold | 19.10 / 18.81 ns | 18.99 / 19.04 ns |
| tt | 14.74 / 15.65 ns | 17.27 / 15.53 ns |

The times move with the load as the loop's ringing does, not with PB's
recovery. At ss_cold they moved by under 1.5 %. At tt the rise moved by
17 %, where the larger load's last ring peaks just outside the band.

## C3 low loop gain

The 11:44 run's loop bench gave stage 1 a gain of 23.5 to 30.0 and stage 2
8.7 to 15.8 at 10 kHz, over the corners and inputs. The tracking error was
0.43 to 2.68 mV (limit 10 mV). The old table gave the systematic offset at
tt as 1.9 mV, against 0.46 mV in the first circuit.

## C5 the 50 mV rule for M6 in weak inversion

Each stage's gain at 10 kHz and INP = 0.15 V, from the loop bench of the
11:44 run (on the extraction, since it probes nets only).

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| stage 1, FB to X | 25.6 | 26.8 | 24.7 | 23.5 |
| stage 2, X to OUT | 10.8 | 12.6 | 9.3 | 8.7 |

The tracking error at ff_hot was 0.43 mV. The gains stand in the loop
bench's log, not beside the function row, since the function bench is a
transient.

## N1 make sim on a fresh clone

`.ci/run` on a clean clone with an empty HOME ran `make check` and then
`make sim`, which built the layout and the model and met function_tt,
function and function_crossed at tt (16:24 to 16:47, commit 855acc2). The
latest whole CI run is in the README's Commands section.

## L1 mirror side by side, M6's return on its rail

On the compact core, the core's run of 18:25 (`signoff run
signoff/isle_drive_core.toml`, SIGNOFF PASS) had the mirror's centroids
1.1 um apart, 7.1 um before, and the mirror's source rail carrying only
stage 1's 50 uA. On the RC extraction (`make rc`, run of 20:52) the function
row's worst moved from 2.68 to 2.72 mV, and offset_sigma was 0.7896 mV on
both extractions.

With CH1 at 20u, the choppers' gate lines G1 and G2 were drawn to one
shape, G2's 5.18 um left of G1's as CH1's halves are, G2 reaching its strap
by two Metal1 tabs, and A's line over the pair moved to Metal4 above them.

| gate line | length | on Metal2 | on Metal3 |
|---|---|---|---|
| G1 before | 67.85 um | 43.74 um | 24.11 um |
| G2 before | 46.53 um | 28.56 um | 17.97 um |
| G1 and G2 after, each | 62.69 um | 43.74 um | 18.95 um |

The two phases' phase margins then differed by at most 0.04 deg, against
0.12 deg before (loop bench and the model bench's follower deck, C-only
extraction, 22:39). With CHOP high INP showed 313.0 fF in the follower at
ff_hot, 326.3 fF before. The CHOP low figures and the input pole are in
Design failures ('The input pole at ff_hot with CH1 at 20u'). DRC, LVS and
the lef check passed in the core's run of 22:54 (SIGNOFF PASS).

The phase generator's NMOS row was then drawn the way up of every other
row, on its own tie between it and the PMOS row, with its drains up. The
chop bench (C-only extraction, runs of 22:51 and 23:01) gave the phases'
gap as 0.58 to 1.18 ns over the four corners, and 0.58 to 1.06 ns at ff_hot
and ss_cold against 0.56 to 1.01 ns before. The core's run of 23:11 passed
(SIGNOFF PASS).

## L4 the MIMs beside the rows

With the MIMs over the rows, the core's run of 18:25 (`signoff run
signoff/isle_drive_core.toml`, SIGNOFF PASS) met the area row at 89.20 x
68.03 um, 6,068 um2, against 11,173 um2 before. `signoff run
signoff/isle_drive.toml` of 18:39 (SIGNOFF PASS) met every row on the
C-only extraction.

The first RC runs, with CH1 at 24u and the gate lines as first drawn
(`make rc`, the signoff runs of signoff/rc/ at 18:43 and 20:52), met every
row but model_settling. Four rows moved by more than a tenth of their
margin, and the old table gives these three.

| row, at ff_hot | C-only | RC |
|---|---|---|
| phase_margin | 60.3 deg | 58.4 deg |
| phase_margin_crossed | 60.2 deg | 57.7 deg |
| ugf_spread | 5.3 % | 5.8 % |

A study at tt on scratch copies of the RC loop deck (19:00 to 19:40, not
committed) shorted one net's wire resistors at a time. It put the loss of
1.5 deg with CHOP low and 2.0 deg with CHOP high on three paths, and found
one wire that gives some back.

| net | wire resistance | phase margin it costs |
|---|---|---|
| feedback path, FB pin through CH1 to the fed gate | 82 ohm straight, 128 ohm crossed | 0.7 deg straight, 1.1 deg crossed |
| OUT, pin to the drains | 13 ohm | 0.6 deg |
| VSS to M6's sources | 5.7 ohm | 0.26 deg |
| C's TopMetal1 bar, in series with Rz | 41 ohm | 0.55 deg given back |

The feedback path is in series with the pair's gate, and crossed it is
longer because the outer switches sit farther along FB's line. OUT's 13 ohm
makes a pole with the 2 pF load near 6 GHz. With every wire resistor
shorted the RC netlist gave the C-only figures within 0.001 deg. The spread
rises because the same wires' resistance grows with temperature and moves
the extra phase with it, which no run separated. The study was not run
again after CH1 went to 20u. The later RC runs (2026-12-25 23:48 UTC and
2026-12-26 01:07 UTC) are in isle-drive on an RC extraction, and the
model's miss on RC in Design failures ('The model's settling on the RC
extraction').

## P1 the chopper's targets rested on a folded cascode

OUT - INP settled, from the function bench on the chopped core before its
compaction (`signoff sim signoff/isle_drive.toml function --corner
tt,ss_cold,ss_hot,ff_hot --samples 0`, C-only extraction, 15:52).

| INP | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.15 V | 1.88 mV | 2.68 mV | 1.91 mV | 0.43 mV |
| 0.3 V | 1.35 mV | 2.15 mV | 1.34 mV | -0.09 mV |

The gain error was -0.35 to -0.39 %. Both phases gave the same figures to
the last digit printed, since without mismatch they are the same circuit.

## P2 what the chopper cannot flip

In `signoff run signoff/isle_drive.toml` of 16:15 (signoff 1.6c, verdict
PASS), on the chopped core before its compaction, chop_offset's sigma over
30 samples at tt was 0.056 mV (C-only extraction). Either phase alone gave
a sigma of 1.07 mV over the same samples. The pair's mean, 1.58 mV, is the
systematic offset, which the chopper does not remove (P1). The schematic's
figure and the later runs are in the datasheet ('Input offset').

## P3 the input chopper's cost against 0.24 pF

These are figures of the core before its compaction, with Rz at 1.2 kOhm,
against the unchopped core's extraction (loop bench at commit ac0850b,
14:22). The loop bench ran in both phases at every corner on the C-only
extraction at 15:52. Each chopper alone was run on the schematic, on
scratch copies with it replaced by wires, at a time the old table does not
give.

| cost | figure | budget |
|---|---|---|
| all choppers, phase margin, CHOP low | 1.0 to 2.4 deg | 3 deg |
| all choppers, phase margin, CHOP high | up to 2.6 deg (ss_cold, INP = 0.3 V) | 3 deg |
| all choppers, crossing | 0.6 to 1.3 % lower | 3 % |
| CH2 alone, phase margin (schematic) | 1.03 to 1.80 deg | 1 deg, missed |

CH2 sits inside the mirror's diode loop, and its switches to X sit at M6's
Vgs, where an NMOS has least overdrive. CH1 alone, Rz's part and the
compact core's cost are in Design failures ('The choppers' phase cost on
the extraction' and 'The input pole at ff_hot with CH1 at 20u'), and the
input noise the chopper adds in the datasheet ('The chopped mode').

With CH1 at 20u and G1 and G2 redrawn (L1), the model bench (`signoff sim
signoff/isle_drive.toml model --corner ff_hot,ss_cold,tt,ss_hot`, C-only
extraction, 22:39 to 22:51) gave INP 310 to 315 fF in the follower and put
the input pole as below.

| | ff_hot | tt | ss_cold | ss_hot |
|---|---|---|---|---|
| input pole / loop crossing (budget 8) | 8.08 | 9.61 | 11.52 | 11.60 |

The same runs gave model_settling 14.79 % at ss_cold (limit 15), against
13.66 % in the sign-off run with CH1 at 24u. It stayed so with the phase
generator's NMOS row redrawn (model bench, 23:02).

## P4 the controller's bench could not fail after a flip

The model bench reads vos1 = 1 mV back as a step of OUT of -2.0 mV at
CHOP's rise and +2.0 mV at its fall. It fits each edge's charge to the
transistors' OUT kick at INP = 0.15 and 0.3 V, both within 0.5 %. The old
table names no run or date for these figures, which entered it with commit
855acc2. The kicks fitted in the latest sign-off run are in the datasheet
('Using the model').

## K1 and K3 the sign run

The chop_noise bench's sign run in `signoff run signoff/isle_drive.toml` of
2026-12-26 04:54 UTC (commit 77793dd, C-only extraction, tt, INP = 0.225
V). Each MOS's threshold is shifted by 1 mV, all fingers of one device
together, and OUT's settled change is read at the operating point with
CHOP low (straight) and high (crossed). The extraction's names are matched
to the schematic's by their nets; the bench prints every MOS with its
nets.

| device | extraction | straight | crossed | chopped share | class |
|---|---|---|---|---|---|
| M1, pair, INP side | x21 | +1004 uV | -1004 uV | 1.0000 | chopped |
| M2, pair, FB side | x4 | -1004 uV | +1004 uV | 1.0000 | chopped |
| M3, mirror on B | x3 | +809.6 uV | -845.6 uV | 0.9995 | chopped |
| M4, mirror on A | x74 | -845.6 uV | +809.6 uV | 0.9995 | chopped |
| M6, stage 2 | x52 | +36.72 uV | +36.72 uV | 0.0000 | not chopped |
| MT, the tail | x24 | +32.88 uV | +32.88 uV | 0.0000 | not chopped |
| M7, stage 2's source | x0 | -24.06 uV | -24.06 uV | 0.0000 | not chopped |
| MPB, PB's diode | x23 | -8.781 uV | -8.781 uV | 0.0000 | not chopped |
| M7C, M7's cascode | x16 | -0.3584 uV | -0.3584 uV | 0.0000 | not chopped |
| CH1 and CH2, eight switches | x34, x26, x39, x40, x11, x2, x7, x61 | 0.0011 uV or less | 0.0011 uV or less | | no effect |

A change under 100 nV in both phases is no effect; a share of 0.95 or more
is chopped, 0.05 or less not chopped, and a device between fails the
bench. Over the 64 MOS of the extraction, the same run classed 4 chopped,
17 not chopped (the bias core's among them) and 43 of no effect at every
corner and input point. At the 13 crossings (Crossings of the ranges,
'Chop bench and chop_noise') the classes were the same.

On the copy with the fault choppers_stuck (the phase generator's CHOP input
typed EN) the sign run found no device that flips, and the chopped and
unchopped 1/f agree at 782 to 825 % of the white variance at tt (Design
failures, 'The chopped conversion's noise row could not fail'). The same
`signoff run` caught it.

The review's own copy, isle_chop's PH and PHB ports tied to VDD and VSS
(a scratch clone of commit 895ccfc, not kept as a fault: it is the same
slip as choppers_stuck one level down), ran through the new bench too:
`signoff sim signoff/isle_drive.toml chop_noise --corner tt --schematic`,
2026-12-26 05:47 UTC. The sign run classed no MOS as chopped (21 not
chopped, 42 of no effect, the schematic's 63), and the copy missed
chop_flicker at 752 to 793 % and chop_noise at 2.92 to 2.99, where it had
met chop_noise at 1.013 before the sign run.

## K2 INP's charge at each CHOP edge

The chop bench in the same `signoff run`: the charge that leaves INP
through the source's 1 kOhm at each CHOP edge, from its current less the
leakage before the edge, and the average current at 1 M flips/s.

| corner | INP 0.15 V: rise; fall | current | INP 0.3 V: rise; fall | current |
|---|---|---|---|---|
| tt | 14.72; 14.24 fC | 14.48 nA | 9.52; 9.17 fC | 9.34 nA |
| ss_cold | 11.61; 11.26 fC | 11.43 nA | 7.05; 6.73 fC | 6.89 nA |
| ss_hot | 10.85; 10.47 fC | 10.66 nA | 6.16; 5.84 fC | 6.00 nA |
| ff_hot | 17.23; 16.36 fC | 16.79 nA | 11.34; 11.17 fC | 11.26 nA |

Both edges take charge out of INP, so it does not average away: the
average current grows with the flip rate. The datasheet's pin table gives
it.
