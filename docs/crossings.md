# Crossings of the ranges and slow supply ramps

Records made outside CI, as the specification asks before the corners count
as closed: the short benches at the crossings that the operating ranges
allow, and power-on from slow supply ramps. Failures would be recorded here
as plainly as passes; in these runs no row was missed. Budget rules that are
no row (the headroom) are listed with their misses.

Every row figure below is from the **extraction of the drawn core**: the GDS
that `make layout` builds from layout/isle_drive.py, extracted by signoff
with Magic 8.3 as C only (`parasitics = "c"`: 207 devices and 168 wire
capacitances, no wire resistance), simulated by `signoff sim` (signoff 1.6c,
ngspice 45). The headroom table alone is from the **schematic** (ip/), since
the devices bench probes devices by their schematic names; the C-only
extraction adds capacitance only, so its operating point is the schematic's.

## How it was run

Configuration: signoff/crossings/isle_drive_crossings.toml. It holds the same
schematic, layout, `parasitics = "c"`, [spice] options and benches as
signoff/isle_drive.toml, and includes the locked signoff/isle_drive.limits.toml
(the four locked corners and every row, by which `signoff sim` judges each
figure). It adds the crossing corners, the startup_slow command bench
(`python3 -m measure.command startup_slow`, which finds the start-up pull-down
and MB1 in the netlist it is given, as the startup command bench does, and
runs bench/startup_slow.sp with the sweep's tramp; its post is tested in
tests/test_startup_slow.py, the command in tests/test_command.py) and two rows
for it. It sits in a sub-folder, so `make signoff` and CI do not run it; it
passes signoff's lock check (`signoff run ... --only lock --out
build/crossings.lock`, PASS) but is used only through `signoff sim`.

All runs on 2026-12-25, with ip/ and layout/ as at commit d2c77c1 (PB's MIM
6.5 pF), three ngspice processes at a time, seed 1, no mismatch
(`--samples 0`). Every extracted run simulated the same netlist (the
crossings' and the locked corners' cells.spice are the same file; the ramps'
differs only in the order of its capacitors), and both schematic runs the
same schematic.

| run | command | when (UTC) | netlist | output |
|---|---|---|---|---|
| crossings | `make crossings`, first `signoff sim signoff/crossings/isle_drive_crossings.toml loop settle wake startup noise function --corner ss_cold_bcs,ss_hot_hv,ff_hot_lv_wcs,ff_hot_lv_bcs,ff_cold_hv,tt_wcs,tt_bcs,tt_rwcs_cbcs,tt_rbcs_cwcs,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 3 --out build/crossings` (after `make layout`) | 06:10 to 06:33 | extraction | build/crossings/spec |
| crossings, headroom | `make crossings`, then `signoff sim signoff/crossings/isle_drive_crossings.toml devices --corner (the same 13) --schematic --samples 0 -j 3 --out build/crossings.devices` | 06:33 | schematic | build/crossings.devices/spec |
| ramps | `make ramps`, that is `signoff sim signoff/crossings/isle_drive_crossings.toml startup_slow --corner tt,ss_cold,ss_hot,ff_hot --at tramp=20u,1m --samples 0 -j 3 --out build/ramps` (after `make layout`) | 06:34 to 06:40 | extraction | build/ramps/spec |
| locked corners, for comparison | `signoff sim signoff/isle_drive.toml loop settle wake startup noise function --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/locked` | 06:40 to 06:46 | extraction | build/locked/spec |
| locked corners, headroom | `signoff sim signoff/isle_drive.toml devices --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 -j 3 --out build/locked.devices` | 06:46 | schematic | build/locked.devices/spec |

## Corners

The ranges: supply 1.08 to 1.32 V, 0 to 85 C, process ss, tt, ff and the
kit's sf (slow NMOS, fast PMOS) and fs (the reverse) from cornerMOSlv.lib,
resistors and MIM capacitors at wcs (high: rppd 286 ohm/sq, MIM +10 %) or
bcs (low: 234 ohm/sq, -10 %). The locked corners pair slow transistors with
high passives and fast with low; the crossings take the other pairings. hbt
follows the passives (the macro has no HBT).

| corner | process | VDD (V) | temp (C) | res | cap | crossing |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | 0 | bcs | bcs | slow and cold, passives low: the most bias current on the slowest devices |
| ss_hot_hv | ss | 1.32 | 85 | wcs | wcs | slow and hot at high supply |
| ff_hot_lv_wcs | ff | 1.08 | 85 | wcs | wcs | fast and hot at low supply, passives high |
| ff_hot_lv_bcs | ff | 1.08 | 85 | bcs | bcs | fast and hot at low supply, passives low |
| ff_cold_hv | ff | 1.32 | 0 | bcs | bcs | fast and cold at high supply |
| tt_wcs | tt | 1.2 | 27 | wcs | wcs | passives high against typical transistors |
| tt_bcs | tt | 1.2 | 27 | bcs | bcs | passives low against typical transistors |
| tt_rwcs_cbcs | tt | 1.2 | 27 | wcs | bcs | resistor high, capacitors low |
| tt_rbcs_cwcs | tt | 1.2 | 27 | bcs | wcs | resistor low, capacitors high |
| sf_cold | sf | 1.2 | 0 | typ | typ | slow NMOS, fast PMOS, cold |
| sf_hot | sf | 1.2 | 85 | typ | typ | slow NMOS, fast PMOS, hot |
| fs_cold | fs | 1.2 | 0 | typ | typ | fast NMOS, slow PMOS, cold |
| fs_hot | fs | 1.2 | 85 | typ | typ | fast NMOS, slow PMOS, hot |

## Result

Every row is met at every crossing corner on the extraction of the drawn
core. Worst figure of each row over the 13 crossing corners (`make
crossings`, 06:10 to 06:33), beside the worst over the four locked corners
(`signoff sim signoff/isle_drive.toml ... --out build/locked`, 06:40 to
06:46), both on the extraction:

| row | limit | worst at the crossings | where | worst at the locked corners | where |
|---|---|---|---|---|---|
| ugf | >= 35 MHz | 43.20 | ff_hot_lv_wcs, INP 0.15 V | 42.72 | ss_hot, INP 0.15 V |
| phase_margin | >= 55 deg | **59.85** | ff_cold_hv, INP 0.3 V | 60.89 | ff_hot, INP 0.3 V |
| settle_rise | <= 100 ns | **18.52** | tt_rwcs_cbcs | 17.75 | ss_cold |
| settle_fall | <= 100 ns | **18.56** | ff_hot_lv_wcs | 18.42 | ss_hot |
| noise | <= 30 nV/rtHz | 22.03 | ss_hot_hv, INP 0.15 V | 22.12 | ss_hot, INP 0.15 V |
| wake | <= 1000 ns | 382.3 | ss_cold_bcs | 469.2 | ss_cold |
| startup | <= 1000 ns | 467.1 | ss_hot_hv | 571.8 | ss_hot |
| startup_release | <= 1 % | **1.7e-4** | ff_hot_lv_wcs | 7.8e-5 | ff_hot |
| function | <= 10 mV | **2.906** | sf_cold | 2.893 | ss_cold |

In bold, the rows whose worst case lies outside the locked corners. Phase
margin is 1.0 deg lower at ff_cold_hv (fast and cold at high supply, passives
low) than at ff_hot, and 2.9 deg above the budget's 57 deg; rising settling
is 0.8 ns longer at tt_rwcs_cbcs (resistor high, capacitors low) than at
ss_cold, and falling settling 0.14 ns longer at ff_hot_lv_wcs than at ss_hot,
both far inside the budget's 85 ns; the start-up branch's residue is twice
ff_hot's, still 6000 times under the limit; and the tracking error at
sf_cold is 13 uV above ss_cold's. None comes near its limit or its budget
(crossing >= 40 MHz, phase margin >= 57 deg, settling <= 85 ns, wake
<= 600 ns, power-on start <= 700 ns): no block stopped working or missed a
row at a crossing, so nothing was mended and no crossing case is kept as a
row. The crossing with the least loop crossing, ff_hot_lv_wcs, sits 0.5 MHz
above ss_hot: with passives high the crossing follows Rb and Cc, not the
process, as the constant-gm bias intends.

## Figures by corner and bench

Each table is the figures that the benches' posts printed, per corner, on the
extraction of the drawn core. The last four rows of each, marked (locked),
are the locked corners from `signoff sim signoff/isle_drive.toml ... --out
build/locked` (06:40 to 06:46); the other rows are from `make crossings`
(06:10 to 06:33).

### Loop bench: crossing (MHz) and phase margin (deg) at each input

Extraction; `make crossings` and the locked run, 2026-12-25. Limits: ugf
>= 35 MHz, phase margin >= 55 deg.

| corner | ugf 0.15 V | ugf 0.225 V | ugf 0.3 V | PM 0.15 V | PM 0.225 V | PM 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 62.6 | 63.5 | 63.8 | 61.7 | 61.3 | 61.2 |
| ss_hot_hv | 43.8 | 45.1 | 45.6 | 69.5 | 68.8 | 68.5 |
| ff_hot_lv_wcs | 43.2 | 44.6 | 45.1 | 68.5 | 67.8 | 67.5 |
| ff_hot_lv_bcs | 59.9 | 62.0 | 62.8 | 62.3 | 61.3 | 60.9 |
| ff_cold_hv | 65.0 | 66.3 | 66.9 | 60.5 | 60.1 | 59.9 |
| tt_wcs | 45.0 | 45.9 | 46.3 | 68.0 | 67.6 | 67.4 |
| tt_bcs | 62.8 | 64.1 | 64.7 | 61.7 | 61.1 | 60.8 |
| tt_rwcs_cbcs | 53.0 | 54.0 | 54.5 | 62.7 | 62.2 | 62.0 |
| tt_rbcs_cwcs | 53.4 | 54.5 | 55.0 | 67.1 | 66.6 | 66.4 |
| sf_cold | 53.8 | 54.9 | 55.5 | 64.6 | 64.1 | 63.9 |
| sf_hot | 50.6 | 52.7 | 53.5 | 66.4 | 65.2 | 64.9 |
| fs_cold | 53.3 | 54.1 | 54.5 | 64.5 | 64.2 | 64.0 |
| fs_hot | 50.6 | 52.1 | 52.7 | 66.1 | 65.3 | 65.0 |
| tt (locked) | 52.8 | 53.9 | 54.4 | 65.1 | 64.6 | 64.4 |
| ss_cold (locked) | 44.8 | 45.4 | 45.6 | 68.0 | 67.8 | 67.7 |
| ss_hot (locked) | 42.7 | 43.9 | 44.3 | 69.4 | 68.8 | 68.5 |
| ff_hot (locked) | 61.1 | 63.4 | 64.3 | 62.3 | 61.3 | 60.9 |

### Noise bench: input-referred noise at 100 kHz (nV/rtHz) at each input

Extraction; `make crossings` and the locked run, 2026-12-25, from .noise with
the 1 kOhm source included. Limit: <= 30 nV/rtHz.

| corner | 0.15 V | 0.225 V | 0.3 V |
|---|---|---|---|
| ss_cold_bcs | 18.64 | 18.49 | 18.40 |
| ss_hot_hv | 22.03 | 21.84 | 21.75 |
| ff_hot_lv_wcs | 21.08 | 20.93 | 20.85 |
| ff_hot_lv_bcs | 20.39 | 20.23 | 20.15 |
| ff_cold_hv | 17.71 | 17.57 | 17.48 |
| tt_wcs | 19.67 | 19.52 | 19.44 |
| tt_bcs | 19.08 | 18.93 | 18.84 |
| tt_rwcs_cbcs | 19.67 | 19.52 | 19.44 |
| tt_rbcs_cwcs | 19.08 | 18.93 | 18.84 |
| sf_cold | 18.55 | 18.28 | 18.17 |
| sf_hot | 21.42 | 21.01 | 20.88 |
| fs_cold | 18.44 | 18.33 | 18.26 |
| fs_hot | 21.22 | 21.11 | 21.04 |
| tt (locked) | 19.38 | 19.23 | 19.14 |
| ss_cold (locked) | 19.19 | 19.04 | 18.95 |
| ss_hot (locked) | 22.12 | 21.93 | 21.85 |
| ff_hot (locked) | 20.33 | 20.17 | 20.08 |

### Settle, wake, startup and function benches

Extraction; `make crossings` and the locked run, 2026-12-25. Limits:
settling <= 100 ns each edge, wake <= 1000 ns, startup (100 ns ramp, from
the ramp's start) <= 1000 ns, start-up branch 2 us after power-on (kick) <=
1 % of the beta multiplier's branch, tracking error (function) <= 10 mV.
start ns and kick % are from the startup command bench
(`python3 -m measure.command startup`), which found the start-up pull-down
(one device) and MB1 (four pieces) in the extraction by the nets on their
terminals.

| corner | rise ns | fall ns | wake ns | start ns | kick % | track err mV |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 16.0 | 15.6 | 382.3 | 465.8 | 6.3e-11 | 2.82 |
| ss_hot_hv | 16.7 | 17.7 | 355.8 | 467.1 | 6.4e-07 | 2.09 |
| ff_hot_lv_wcs | 17.3 | 18.6 | 326.7 | 356.1 | 0.00017 | 0.87 |
| ff_hot_lv_bcs | 16.2 | 16.1 | 270.6 | 299.7 | 6.4e-05 | 0.61 |
| ff_cold_hv | 15.7 | 15.5 | 240.1 | 342.9 | 1.6e-07 | 1.76 |
| tt_wcs | 17.1 | 17.8 | 359.2 | 457.3 | 1.5e-07 | 2.14 |
| tt_bcs | 15.8 | 15.5 | 286.3 | 386.8 | 5.8e-08 | 2.01 |
| tt_rwcs_cbcs | 18.5 | 14.9 | 320.8 | 418.9 | 1.5e-07 | 2.14 |
| tt_rbcs_cwcs | 14.0 | 15.0 | 317.8 | 418.3 | 5.8e-08 | 2.01 |
| sf_cold | 16.7 | 14.9 | 327.0 | 412.0 | 9.9e-10 | 2.91 |
| sf_hot | 14.0 | 15.6 | 306.0 | 357.0 | 1.8e-06 | 2.08 |
| fs_cold | 16.9 | 15.1 | 332.8 | 421.9 | 4e-08 | 1.98 |
| fs_hot | 14.3 | 15.7 | 312.0 | 389.8 | 3e-05 | 0.97 |
| tt (locked) | 14.0 | 15.2 | 321.1 | 420.4 | 9.7e-08 | 2.08 |
| ss_cold (locked) | 17.7 | 18.1 | 469.2 | 550.3 | 1.6e-10 | 2.89 |
| ss_hot (locked) | 17.5 | 18.4 | 428.5 | 571.8 | 5.1e-07 | 2.15 |
| ff_hot (locked) | 15.8 | 15.8 | 230.5 | 266.3 | 7.8e-05 | 0.54 |

## Headroom at the crossings (a budget rule, no row)

Schematic (its operating point is the C-only extraction's); devices bench,
`make crossings` (second command, `... devices ... --schematic --out
build/crossings.devices`, 06:33) and, marked (locked), `signoff sim
signoff/isle_drive.toml devices ... --schematic --out build/locked.devices`
(06:46), 2026-12-25. Vds - Vdsat (PSP's vdss) in mV, the least over INP =
0.15, 0.225 and 0.3 V; where it falls short of the architecture's 50 mV, the
input (V) at which it does is given.

| corner | tail | pair, X side | pair, FB side | mirror, X side | M6 | M7 | M7's cascode |
|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 174 | 71 | 142 | 285 | 40.1 (0.15) | 141 | 363 |
| ss_hot_hv | 426 | 52 | 100 | 186 | 10.7 (0.15) | 194 | 485 |
| ff_hot_lv_wcs | 288 | 65 | 84 | 76 | 3.1 (0.15) | 175 | 266 |
| ff_hot_lv_bcs | 262 | 61 | 74 | 81 | 0.2 (0.15) | 203 | 220 |
| ff_cold_hv | 507 | 83 | 125 | 178 | 32.3 (0.15) | 172 | 570 |
| tt_wcs | 357 | 76 | 128 | 196 | 26.8 (0.15) | 152 | 461 |
| tt_bcs | 334 | 73 | 121 | 201 | 24.3 (0.15) | 176 | 420 |
| tt_rwcs_cbcs | 357 | 76 | 128 | 196 | 26.8 (0.15) | 152 | 461 |
| tt_rbcs_cwcs | 334 | 73 | 121 | 201 | 24.3 (0.15) | 176 | 420 |
| sf_cold | 374 | 29.7 (0.15) | 95 | 255 | 38.8 (0.15) | 144 | 486 |
| sf_hot | 368 | 7.6 (0.15) | 44.9 (0.15) | 159 | 6.9 (0.15) | 196 | 355 |
| fs_cold | 328 | 129 | 181 | 202 | 34.6 (0.15) | 148 | 484 |
| fs_hot | 320 | 109 | 132 | 105 | 2.7 (0.15) | 201 | 351 |
| tt (locked) | 347 | 75 | 125 | 198 | 25.7 (0.15) | 163 | 443 |
| ss_cold (locked) | 195 | 74 | 149 | 281 | 42.6 (0.15) | 121 | 398 |
| ss_hot (locked) | 189 | 52 | 101 | 186 | 11.0 (0.15) | 168 | 271 |
| ff_hot (locked) | 499 | 62 | 73 | 80 | -0.1 (0.15) | 230 | 432 |

Misses of the 50 mV budget, all at INP = 0.15 V:
- M6, at every corner: 0.2 mV at ff_hot_lv_bcs, 2.7 mV at fs_hot, 3.1 mV at
  ff_hot_lv_wcs, 6.9 mV at sf_hot, 10.7 mV at ss_hot_hv, 24 to 40 mV
  elsewhere (-0.1 mV at the locked ff_hot). The PSP model's vdss floor for
  M6 (docs/failures.md) is the known cause; for M6 the rule is replaced by
  stage 2's gain at 10 kHz (loop bench, extraction), at INP = 0.15 V 8.8
  to 12.4 at the crossings and 8.7 to 12.6 at the locked corners.
- The input pair's X-side device at sf_cold (29.7 mV) and sf_hot (7.6 mV),
  and its FB-side device at sf_hot (44.9 mV). The budget puts this device's
  worst case at ff_hot (62 mV there); the skewed corner is worse: slow NMOS
  raise X (= Vgs of M6), fast PMOS lower the pair's common source. At
  INP = 0.15 V stage 1's gain at 10 kHz (loop bench, extraction) falls to
  15.0 at sf_hot and 19.3 at sf_cold, against 22.7 at tt. The rows that the
  rule guards still hold there, on the extraction: at sf_hot and
  INP = 0.15 V, ugf 50.6 MHz and phase margin 66.4 deg; tracking error
  2.08 mV.
The tail, the mirror, M7 and M7's cascode keep 50 mV everywhere (least: the
mirror's 76 mV at ff_hot_lv_wcs).

## Start-up from slow supply ramps

Extraction; startup_slow command bench (`python3 -m measure.command
startup_slow`), `make ramps`, 2026-12-25, 06:34 to 06:40, at the four locked
corners. VDD and EN (through 1 kOhm) ramp together from 0 to the corner's
supply in tramp (20 us, then 1 ms), with INP = 0.3 V through 1 kOhm from
the start; the run begins with no current and ends 3 us after the ramp, the
largest time step held to 10 ns. start_ns counts from the ramp's end to the
output's last exit of +-0.1 % of its final value (0: inside the band from
the ramp's end on); kick_pct is the start-up branch's current 2 us after
the ramp's end as a share of MB1's branch, read as the startup bench reads
it (the same four pieces of MB1 and the pull-down, found in the extraction);
settled_vdd_v is the supply at which the output entered that band for good.
Rows: startup_slow (start_ns <= 1000 ns) and startup_slow_release
(kick_pct <= 1 %), this configuration's own, the startup and
startup_release limits taken to slow ramps.

| corner | ramp | start_ns | kick_pct | settled_vdd_v |
|---|---|---|---|---|
| tt | 20 us | 0 | 9.7e-08 | 0.800 |
| tt | 1000 us | 0 | 9.7e-08 | 0.800 |
| ss_cold | 20 us | 0 | 1.6e-10 | 0.822 |
| ss_cold | 1000 us | 0 | 1.6e-10 | 0.821 |
| ss_hot | 20 us | 0 | 5.1e-07 | 0.835 |
| ss_hot | 1000 us | 0 | 5.1e-07 | 0.835 |
| ff_hot | 20 us | 0 | 7.8e-05 | 0.788 |
| ff_hot | 1000 us | 0 | 7.8e-05 | 0.788 |

Both ramps start the macro at every locked corner: the output is within
0.1 % of its final value by VDD = 0.79 to 0.84 V, well before the ramp ends,
and stays there, so start_ns is 0; the start-up branch has let go (at most
7.8e-5 % at ff_hot, the same residue as after the 100 ns ramp of the startup
bench). The 20 us and 1 ms ramps agree within 0.7 mV of supply.

## What was not run

- Mismatch at the crossings (`--samples 0`): the rows ugf_mismatch,
  wake_mismatch and offset_sigma stay at the typical corner.
- The spread, supply, psrr and offset benches at the crossings: they are not
  the short benches, so the ugf_spread, idd_on, idd_off and psrr rows were
  not judged at the crossing corners.
- Wire resistance: the extraction is C only, as for every row of
  signoff/isle_drive.toml; no RC extraction was simulated.
- The devices bench on the extraction: it probes devices by their schematic
  names, so the headroom is from the schematic. Its gm1/(2 pi Cc) and noise
  shares are in its logs (build/crossings.devices) and are not recorded here.
- The skewed processes (sf, fs) at 1.08 and 1.32 V, and the split passives
  (resistor against capacitors) at other than the typical corner.
- The slow ramps at the crossing corners: only at the four locked corners.
- A supply that ramps and falls back (brown-out), or EN held low through the
  ramp and raised later: not in either bench.
