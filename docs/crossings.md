# Crossings of the ranges and slow supply ramps

Made on the core before the chopped mode (commit ac0850b and earlier), with
no CHOP pin; not yet run again on the chopped core (signoff/pending,
records-chop).

Records made outside CI, as the specification asks before the corners count
as closed: the short benches at the crossings that the operating ranges
allow, and power-on from slow supply ramps. Failures would be recorded here
as plainly as passes; in these runs no row was missed. Budget rules that are
no row (the headroom) are listed with their misses.

Every row figure below is from the **extraction of the drawn core**: the GDS
that `make layout` builds from layout/isle_drive.py, extracted by signoff
with Magic 8.3 as C only (`parasitics = "c"`: 156 devices and 166 wire
capacitances, no wire resistance), simulated by `signoff sim` (signoff 1.6c,
ngspice 45). The headroom table alone is from the **schematic** (ip/), since
the devices bench probes devices by their schematic names; the C-only
extraction adds capacitance only, so its operating point is the schematic's.

## How it was run

Configuration: signoff/crossings/isle_drive_crossings.toml. It holds the same
schematic, layout, `parasitics = "c"`, [spice] options and benches as
signoff/isle_drive.toml, but for that file's model bench and the compiled
Verilog-A model the bench loads, and includes the locked
signoff/isle_drive.limits.toml (the four locked corners and every row, by
which `signoff sim` judges each figure). It adds the crossing corners, the
startup_slow command bench (`python3 -m measure.command startup_slow`, which
finds the start-up pull-down and MB1 in the netlist it is given, as the
startup command bench does, and runs bench/startup_slow.sp with the sweep's
tramp; its post is tested in tests/test_startup_slow.py, the command in
tests/test_command.py) and two rows for it. It sits in a sub-folder, so `make
signoff` and CI do not run it; it passed signoff's lock check (`signoff run
... --only lock --out build/crossings.lock`, PASS, 06:48 UTC; not re-run for
these runs) but is used only through `signoff sim`.

All runs on 2026-12-25, with ip/ and layout/ as at commit a6b0007 (the input
pair's n-well on VDD, the bias at I_B = 5 uA, the PB line at L = 0.5 um with
a 20 uA feed and PB's MIM 5.4 pF), three ngspice processes at a time, seed 1,
no mismatch (`--samples 0`). The commands were run directly, not through
`make crossings` and `make ramps` (which run the same commands after `make
layout`), on the GDS already built from layout/ as at a6b0007
(build/gds/isle_drive.gds, 11:34 UTC). Every extracted run simulated the
same netlist (the crossings', the locked corners' and the ramps'
cells.spice differ only in the comment line that names the bench), and both
schematic runs the same schematic.

| run | command | when (UTC) | netlist | output |
|---|---|---|---|---|
| crossings | `signoff sim signoff/crossings/isle_drive_crossings.toml loop settle wake startup noise function --corner ss_cold_bcs,ss_hot_hv,ff_hot_lv_wcs,ff_hot_lv_bcs,ff_cold_hv,tt_wcs,tt_bcs,tt_rwcs_cbcs,tt_rbcs_cwcs,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 3 --out build/crossings` | 11:49 to 12:09 | extraction | build/crossings/spec |
| crossings, headroom | `signoff sim signoff/crossings/isle_drive_crossings.toml devices --corner (the same 13) --schematic --samples 0 -j 3 --out build/crossings.devices` | 12:09 | schematic | build/crossings.devices/spec |
| ramps | `signoff sim signoff/crossings/isle_drive_crossings.toml startup_slow --corner tt,ss_cold,ss_hot,ff_hot --at tramp=20u,1m --samples 0 -j 3 --out build/ramps` | 12:09 to 12:15 | extraction | build/ramps/spec |
| locked corners, for comparison | `signoff sim signoff/isle_drive.toml loop settle wake startup noise function --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/locked` | 12:15 to 12:20 | extraction | build/locked/spec |
| locked corners, headroom | `signoff sim signoff/isle_drive.toml devices --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 -j 3 --out build/locked.devices` | 12:20 | schematic | build/locked.devices/spec |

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
core. Worst figure of each row over the 13 crossing corners (`signoff sim
signoff/crossings/isle_drive_crossings.toml ... --out build/crossings`,
11:49 to 12:09), beside the worst over the four locked corners (`signoff sim
signoff/isle_drive.toml ... --out build/locked`, 12:15 to 12:20), both on
the extraction:

| row | limit | worst at the crossings | where | worst at the locked corners | where |
|---|---|---|---|---|---|
| ugf | >= 35 MHz | 43.81 | ff_hot_lv_wcs, INP 0.15 V | 43.20 | ss_hot, INP 0.15 V |
| phase_margin | >= 55 deg | **61.07** | ff_cold_hv, INP 0.3 V | 62.15 | ff_hot, INP 0.3 V |
| settle_rise | <= 100 ns | 18.42 | tt_rwcs_cbcs | 19.10 | ss_cold |
| settle_fall | <= 100 ns | 18.79 | ff_hot_lv_wcs | 18.81 | ss_cold |
| noise | <= 30 nV/rtHz | 21.78 | ss_hot_hv, INP 0.15 V | 21.91 | ss_hot, INP 0.15 V |
| wake | <= 1000 ns | 334.9 | ss_cold_bcs | 419.3 | ss_cold |
| startup | <= 1000 ns | 450.9 | ss_hot_hv | 536.4 | ss_hot |
| startup_release | <= 1 % | **3.3e-4** | ff_hot_lv_wcs | 1.5e-4 | ff_hot |
| function | <= 10 mV | 2.597 | ss_cold_bcs | 2.676 | ss_cold |

In bold, the rows whose worst case lies outside the locked corners. Phase
margin is 1.1 deg lower at ff_cold_hv (fast and cold at high supply, passives
low) than at ff_hot, and 4.1 deg above the budget's 57 deg; the start-up
branch's residue at ff_hot_lv_wcs (fast and hot at low supply, passives high)
is twice ff_hot's, still 3000 times under the limit. The other rows are
worst at a locked corner; the nearest crossings are ff_hot_lv_wcs for
falling settling (0.01 ns under ss_cold's), tt_rwcs_cbcs (resistor high,
capacitors low) for rising settling (0.7 ns under ss_cold's) and ss_cold_bcs
for the tracking error (0.08 mV under ss_cold's). None comes near its limit
or its budget (crossing >= 40 MHz, phase margin >= 57 deg, settling <= 85 ns,
wake <= 600 ns, power-on start <= 700 ns): no block stopped working or
missed a row at a crossing, so nothing was mended and no crossing case is
kept as a row. The crossing with the least loop crossing, ff_hot_lv_wcs,
sits 0.6 MHz above ss_hot: with passives high the crossing follows Rb and
Cc, not the process, as the constant-gm bias intends.

## Figures by corner and bench

Each table is the figures that the benches' posts printed, per corner, on the
extraction of the drawn core. The last four rows of each, marked (locked),
are the locked corners from `signoff sim signoff/isle_drive.toml ... --out
build/locked` (12:15 to 12:20); the other rows are from `signoff sim
signoff/crossings/isle_drive_crossings.toml ... --out build/crossings`
(11:49 to 12:09).

### Loop bench: crossing (MHz) and phase margin (deg) at each input

Extraction; the crossings run and the locked run, 2026-12-25. Limits: ugf
>= 35 MHz, phase margin >= 55 deg.

| corner | ugf 0.15 V | ugf 0.225 V | ugf 0.3 V | PM 0.15 V | PM 0.225 V | PM 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 62.5 | 63.0 | 63.0 | 62.8 | 62.6 | 62.6 |
| ss_hot_hv | 44.7 | 45.7 | 46.0 | 70.2 | 69.7 | 69.6 |
| ff_hot_lv_wcs | 43.8 | 44.9 | 45.2 | 69.4 | 68.8 | 68.7 |
| ff_hot_lv_bcs | 60.6 | 62.3 | 62.8 | 63.4 | 62.6 | 62.4 |
| ff_cold_hv | 65.3 | 66.3 | 66.7 | 61.5 | 61.2 | 61.1 |
| tt_wcs | 45.4 | 46.1 | 46.3 | 68.8 | 68.5 | 68.4 |
| tt_bcs | 63.1 | 64.2 | 64.5 | 62.7 | 62.3 | 62.2 |
| tt_rwcs_cbcs | 53.5 | 54.3 | 54.6 | 63.7 | 63.3 | 63.2 |
| tt_rbcs_cwcs | 53.6 | 54.5 | 54.8 | 68.0 | 67.6 | 67.5 |
| sf_cold | 54.3 | 55.0 | 55.3 | 65.4 | 65.1 | 65.1 |
| sf_hot | 51.9 | 53.3 | 53.8 | 66.9 | 66.3 | 66.1 |
| fs_cold | 53.5 | 54.0 | 54.2 | 65.4 | 65.2 | 65.2 |
| fs_hot | 51.2 | 52.5 | 52.9 | 67.1 | 66.4 | 66.3 |
| tt (locked) | 53.2 | 54.0 | 54.3 | 66.0 | 65.7 | 65.6 |
| ss_cold (locked) | 44.9 | 45.1 | 45.1 | 68.9 | 68.8 | 68.8 |
| ss_hot (locked) | 43.2 | 44.0 | 44.2 | 70.3 | 69.8 | 69.7 |
| ff_hot (locked) | 62.1 | 64.0 | 64.7 | 63.2 | 62.4 | 62.2 |

### Noise bench: input-referred noise at 100 kHz (nV/rtHz) at each input

Extraction; the crossings run and the locked run, 2026-12-25, from .noise with
the 1 kOhm source included. Limit: <= 30 nV/rtHz.

| corner | 0.15 V | 0.225 V | 0.3 V |
|---|---|---|---|
| ss_cold_bcs | 18.57 | 18.48 | 18.42 |
| ss_hot_hv | 21.78 | 21.70 | 21.65 |
| ff_hot_lv_wcs | 20.94 | 20.86 | 20.81 |
| ff_hot_lv_bcs | 20.31 | 20.23 | 20.16 |
| ff_cold_hv | 17.75 | 17.65 | 17.58 |
| tt_wcs | 19.57 | 19.49 | 19.43 |
| tt_bcs | 19.04 | 18.95 | 18.88 |
| tt_rwcs_cbcs | 19.57 | 19.49 | 19.43 |
| tt_rbcs_cwcs | 19.04 | 18.95 | 18.88 |
| sf_cold | 18.40 | 18.28 | 18.20 |
| sf_hot | 21.03 | 20.92 | 20.85 |
| fs_cold | 18.40 | 18.33 | 18.28 |
| fs_hot | 21.11 | 21.05 | 21.00 |
| tt (locked) | 19.30 | 19.22 | 19.15 |
| ss_cold (locked) | 19.09 | 19.00 | 18.96 |
| ss_hot (locked) | 21.91 | 21.83 | 21.79 |
| ff_hot (locked) | 20.27 | 20.18 | 20.11 |

### Settle, wake, startup and function benches

Extraction; the crossings run and the locked run, 2026-12-25. Limits:
settling <= 100 ns each edge, wake <= 1000 ns, startup (100 ns ramp, from
the ramp's start) <= 1000 ns, start-up branch 2 us after power-on (kick) <=
1 % of the beta multiplier's branch, tracking error (function) <= 10 mV.
start ns and kick % are from the startup command bench
(`python3 -m measure.command startup`), which found the start-up pull-down
(one device) and MB1 (two pieces) in the extraction by the nets on their
terminals.

| corner | rise ns | fall ns | wake ns | start ns | kick % | track err mV |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 16.1 | 13.1 | 334.9 | 402.0 | 1.2e-10 | 2.60 |
| ss_hot_hv | 17.6 | 17.6 | 313.2 | 450.9 | 1.3e-06 | 1.78 |
| ff_hot_lv_wcs | 18.2 | 18.8 | 284.8 | 342.0 | 0.00033 | 0.76 |
| ff_hot_lv_bcs | 16.1 | 13.2 | 230.3 | 289.3 | 0.00013 | 0.52 |
| ff_cold_hv | 15.8 | 15.1 | 210.8 | 318.4 | 3.1e-07 | 1.56 |
| tt_wcs | 18.1 | 18.2 | 320.2 | 421.2 | 2.9e-07 | 1.93 |
| tt_bcs | 15.8 | 12.7 | 249.7 | 353.9 | 1.1e-07 | 1.80 |
| tt_rwcs_cbcs | 18.4 | 15.4 | 281.5 | 382.8 | 2.9e-07 | 1.93 |
| tt_rbcs_cwcs | 14.8 | 15.4 | 281.3 | 385.3 | 1.1e-07 | 1.80 |
| sf_cold | 14.6 | 15.4 | 290.7 | 368.7 | 1.9e-09 | 2.45 |
| sf_hot | 14.7 | 15.9 | 264.9 | 345.7 | 3.5e-06 | 1.50 |
| fs_cold | 15.0 | 15.7 | 296.6 | 387.8 | 7.7e-08 | 1.86 |
| fs_hot | 15.1 | 16.2 | 271.1 | 378.6 | 5.8e-05 | 0.89 |
| tt (locked) | 14.7 | 15.6 | 283.2 | 385.8 | 1.9e-07 | 1.88 |
| ss_cold (locked) | 19.1 | 18.8 | 419.3 | 483.7 | 3.1e-10 | 2.68 |
| ss_hot (locked) | 18.6 | 18.7 | 373.2 | 536.4 | 9.9e-07 | 1.91 |
| ff_hot (locked) | 15.6 | 12.8 | 198.4 | 254.4 | 0.00015 | 0.43 |

## Headroom at the crossings (a budget rule, no row)

Schematic (its operating point is the C-only extraction's); devices bench,
`signoff sim signoff/crossings/isle_drive_crossings.toml devices ...
--schematic --out build/crossings.devices` (12:09) and, marked (locked),
`signoff sim signoff/isle_drive.toml devices ... --schematic --out
build/locked.devices` (12:20), 2026-12-25. Vds - Vdsat (PSP's vdss) in mV, the
least over INP = 0.15, 0.225 and 0.3 V; where it falls short of the
architecture's 50 mV, the input (V) at which it does is given.

| corner | tail | pair, X side | pair, FB side | mirror, X side | M6 | M7 | M7's cascode |
|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 134 | 136 | 207 | 286 | 40.0 (0.15) | 147 | 361 |
| ss_hot_hv | 341 | 159 | 206 | 186 | 10.4 (0.15) | 201 | 483 |
| ff_hot_lv_wcs | 222 | 153 | 171 | 76 | 3.0 (0.15) | 180 | 265 |
| ff_hot_lv_bcs | 199 | 147 | 159 | 81 | -0.0 (0.15) | 209 | 218 |
| ff_cold_hv | 420 | 188 | 230 | 178 | 32.1 (0.15) | 177 | 569 |
| tt_wcs | 288 | 166 | 218 | 196 | 26.7 (0.15) | 157 | 460 |
| tt_bcs | 268 | 161 | 208 | 201 | 24.1 (0.15) | 182 | 419 |
| tt_rwcs_cbcs | 288 | 166 | 218 | 196 | 26.7 (0.15) | 157 | 460 |
| tt_rbcs_cwcs | 268 | 161 | 208 | 201 | 24.1 (0.15) | 182 | 419 |
| sf_cold | 305 | 119 | 184 | 255 | 38.3 (0.15) | 149 | 485 |
| sf_hot | 290 | 106 | 143 | 159 | 6.3 (0.15) | 202 | 354 |
| fs_cold | 266 | 214 | 265 | 201 | 34.6 (0.15) | 153 | 482 |
| fs_hot | 250 | 202 | 225 | 105 | 2.5 (0.15) | 208 | 349 |
| tt (locked) | 279 | 164 | 214 | 198 | 25.5 (0.15) | 168 | 441 |
| ss_cold (locked) | 152 | 141 | 216 | 281 | 42.5 (0.15) | 126 | 396 |
| ss_hot (locked) | 138 | 127 | 176 | 186 | 10.8 (0.15) | 175 | 270 |
| ff_hot (locked) | 402 | 177 | 188 | 81 | -0.4 (0.15) | 236 | 431 |

Misses of the 50 mV budget, all of them M6's and all at INP = 0.15 V, at
every corner: -0.0 mV at ff_hot_lv_bcs, 2.5 mV at fs_hot, 3.0 mV at
ff_hot_lv_wcs, 6.3 mV at sf_hot, 10.4 mV at ss_hot_hv, 24 to 40 mV elsewhere
(-0.4 mV at the locked ff_hot). The PSP model's vdss floor for M6 (Design
failures, "Headroom rule for M6 under the PSP model") is the known cause; for
M6 the rule is replaced by stage 2's gain at 10 kHz (loop bench, extraction),
at INP = 0.15 V 8.7 to 12.4 at the crossings and 8.7 to 12.6 at the locked
corners.

The input pair keeps the budget at every corner, the skewed ones included,
with its n-well on VDD (Design failures, "The input pair near triode at the
skewed crossing sf_hot"): its X-side device's least is 106 mV at sf_hot
(119 mV at sf_cold; 127 mV at the locked ss_hot), its FB-side device's
143 mV at sf_hot. At INP = 0.15 V stage 1's gain at 10 kHz (loop bench,
extraction) is 23.4 at sf_hot and 25.1 at sf_cold, against 25.6 at tt. The
tail, the pair, the mirror, M7 and M7's cascode keep 50 mV everywhere
(least: the mirror's 76 mV at ff_hot_lv_wcs).

## Start-up from slow supply ramps

Extraction; startup_slow command bench (`python3 -m measure.command
startup_slow`), `signoff sim signoff/crossings/isle_drive_crossings.toml
startup_slow ... --out build/ramps`, 2026-12-25, 12:09 to 12:15, at the four
locked corners. VDD and EN (through 1 kOhm) ramp together from 0 to the
corner's supply in tramp (20 us, then 1 ms), with INP = 0.3 V through 1 kOhm
from the start; the run begins with no current and ends 3 us after the ramp,
the largest time step held to 10 ns. start_ns counts from the ramp's end to
the output's last exit of +-0.1 % of its final value (0: inside the band from
the ramp's end on); kick_pct is the start-up branch's current 2 us after the
ramp's end as a share of MB1's branch, read as the startup bench reads it (the
same two pieces of MB1 and the pull-down, found in the extraction);
settled_vdd_v is the supply at which the output entered that band for good.
Rows: startup_slow (start_ns <= 1000 ns) and startup_slow_release (kick_pct <=
1 %), this configuration's own, the startup and startup_release limits taken
to slow ramps.

| corner | ramp | start_ns | kick_pct | settled_vdd_v |
|---|---|---|---|---|
| tt | 20 us | 0 | 1.9e-07 | 0.838 |
| tt | 1000 us | 0 | 1.9e-07 | 0.834 |
| ss_cold | 20 us | 0 | 3.1e-10 | 0.845 |
| ss_cold | 1000 us | 0 | 3.1e-10 | 0.842 |
| ss_hot | 20 us | 0 | 9.9e-07 | 0.864 |
| ss_hot | 1000 us | 0 | 9.9e-07 | 0.861 |
| ff_hot | 20 us | 0 | 0.00015 | 0.850 |
| ff_hot | 1000 us | 0 | 0.00015 | 0.843 |

Both ramps start the macro at every locked corner: the output is within
0.1 % of its final value by VDD = 0.83 to 0.86 V, well before the ramp ends,
and stays there, so start_ns is 0; the start-up branch has let go (at most
1.5e-4 % at ff_hot, the same residue as after the 100 ns ramp of the startup
bench). The 20 us and 1 ms ramps agree within 6.9 mV of supply (at ff_hot;
3.2 to 4.3 mV at the other three), the 1 ms ramp settling at the lower
supply at each corner.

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
- The model bench (the Verilog-A model's fit and its model_settling row):
  signoff/isle_drive.toml holds it, this configuration does not.
- A supply that ramps and falls back (brown-out), or EN held low through the
  ramp and raised later: not in either bench.
