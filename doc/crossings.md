# Crossings of the ranges and slow supply ramps

isle-drive's rows are locked at four corners (tt, ss_cold, ss_hot, ff_hot).
These records run its short benches at the other crossings that the
operating ranges allow, in both phases of the chopped mode, and power it on
from slow supply ramps. They are made outside CI, as the specification asks
before the corners count as closed. Misses are recorded here as plainly as
passes; in these runs no row was missed at any crossing. Budget rules that
are no row (the headroom) are listed with their misses.

Every row figure below is from the **extraction of the drawn core**: the GDS
that `make layout` builds from layout/isle_drive.py, extracted by signoff
with Magic as C only (`parasitics = "c"`: 226 MOS, two rppd and two MIM
devices, 362 wire capacitances, no wire resistance), simulated by `signoff
sim` (signoff 1.6c, ngspice 45). The headroom table alone is from the
**schematic** (ip/), since the devices bench probes devices by their
schematic names; the C-only extraction adds capacitance only, so its
operating point is the schematic's.

## How it was run

Configuration: signoff/crossings/isle_drive_crossings.toml. It holds the same
schematic (isle_chop and isle_phase among its files), layout, `parasitics =
"c"`, [spice] options and model, benches and project rows as
signoff/isle_drive.toml, its faults aside (tests/test_crossings_config.py
checks that), and includes the locked signoff/isle_drive.limits.toml (the
four locked corners and every row, by which `signoff sim` judges each
figure). It adds the crossing corners, the startup_slow command bench
(`python3 -m measure.command startup_slow`, which finds the start-up
pull-down and MB1 in the netlist it is given, as the startup command bench
does, and runs bench/startup_slow.sp with the sweep's tramp) and two rows
for it. It sits in a sub-folder, so `make signoff` and CI do not run it; its
lock check passed (`signoff run signoff/crossings/isle_drive_crossings.toml
--only lock --out build/crossings.lock`, PASS, 2026-12-25 23:19 UTC, commit
1ac59e8), and it is used only through `signoff sim`.

The crossed-phase rows (ugf_crossed, phase_margin_crossed,
settle_rise_crossed, settle_fall_crossed, noise_crossed, function_crossed)
run the loop, settle, noise and function benches again with `chop = 1`
(CHOP held high, the crossed phase), against the same limits; `signoff
sim` runs each of those benches once in each phase. The chop bench gives the
chopped mode's own rows, chop_settle (the output's 0.1 % settling after
each CHOP edge, at INP = 0.15 and 0.3 V) and chop_gap (the non-overlap of
the phases PH and PHB, both edges), and so runs isle_chop and isle_phase
through their switching; the chop_noise command bench gives the chop_noise
row (the chopped conversion's rms error over its white part, an estimate
from .noise). `--corner` puts the crossing corners in place of each row's
own, so the rows that name tt alone (function_tt) are judged at every
crossing too; they are the function row's figure and are not listed again.

All runs on commit 1ac59e8 (the merge of d4fa02e: the input chopper CH1
at 20u, the gate lines G1 and G2 of one shape, the phase generator's NMOS
row redrawn), with the GDS built by the targets themselves
(build/gds/isle_drive.gds, the same SHA-256 before and after), three
ngspice processes at a time, one thread each, seed 1, no mismatch
(`--samples 0`). Every extracted run simulated the same netlist (the
cells.spice of all 215, the records' fits among them, differ only in the
comment line that names the bench).

| run | command | when (UTC) | netlist | output |
|---|---|---|---|---|
| crossings | `make crossings`: `signoff sim signoff/crossings/isle_drive_crossings.toml loop settle wake startup noise function chop chop_noise --corner ss_cold_bcs,ss_hot_hv,ff_hot_lv_wcs,ff_hot_lv_bcs,ff_cold_hv,tt_wcs,tt_bcs,tt_rwcs_cbcs,tt_rbcs_cwcs,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 3 --out build/crossings` | 2026-12-25 23:19 to 2026-12-26 00:10 | extraction | build/crossings/spec |
| crossings, headroom | the same `make crossings`: `signoff sim signoff/crossings/isle_drive_crossings.toml devices --corner (the same 13) --schematic --samples 0 -j 3 --out build/crossings.devices` | 2026-12-26 00:10 | schematic | build/crossings.devices/spec |
| ramps | `make ramps`: `signoff sim signoff/crossings/isle_drive_crossings.toml startup_slow --corner tt,ss_cold,ss_hot,ff_hot --at tramp=20u,1m --samples 0 -j 3 --out build/ramps` | 2026-12-26 00:13 to 00:20 | extraction | build/ramps/spec |
| locked corners, for comparison | `signoff sim signoff/isle_drive.toml chop chop_noise --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1 --out build/locked.chop` | 2026-12-26 00:22 to 00:30 | extraction | build/locked.chop/spec |
| locked corners, for comparison | `signoff sim signoff/isle_drive.toml loop settle wake startup noise function --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/locked` | 2026-12-26 00:35 to 00:49 | extraction | build/locked/spec |
| locked corners, headroom | `signoff sim signoff/isle_drive.toml devices --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 -j 3 --out build/locked.devices` | 2026-12-26 00:49 | schematic | build/locked.devices/spec |
| crossings, chop_noise with the sign run | `signoff sim signoff/crossings/isle_drive_crossings.toml chop_noise --corner (the same 13) --samples 0 -j 2 --out build/crossings.chop_noise`, on commit 77793dd, beside `make signoff` | 2026-12-26 04:31 to 04:39 | extraction | build/crossings.chop_noise/spec |

Every run exited 0: every simulation finished and every row was met. The
locked corners' runs, on the same commit and netlist, are there for
comparison; the locked corners' chop bench ran beside `make records` with
one process (so that no more than three ngspice ran at once), the rest
after it.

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

Every row is met at every crossing corner, in both phases, on the
extraction of the drawn core. Worst figure of each row over the 13
crossing corners (the crossings run, `make crossings`, 2026-12-25 23:19 to
2026-12-26 00:10 UTC, commit 1ac59e8), beside the worst over the four
locked corners (the locked corners' runs above, 00:22 to 00:49 UTC, the
same commit), both on the extraction:

| row | limit | worst at the crossings | where | worst at the locked corners | where |
|---|---|---|---|---|---|
| ugf | >= 35 MHz | 43.44 | ff_hot_lv_wcs, INP 0.15 V | 42.72 | ss_hot, INP 0.15 V |
| phase_margin | >= 55 deg | **57.78** | ss_cold_bcs, INP 0.3 V | 60.19 | ff_hot, INP 0.3 V |
| settle_rise | <= 100 ns | **21.60** | ss_cold_bcs | 18.29 | ss_cold |
| settle_fall | <= 100 ns | 18.92 | ff_hot_lv_wcs | 19.03 | ss_hot |
| noise | <= 30 nV/rtHz | 21.81 | ss_hot_hv, INP 0.15 V | 21.97 | ss_hot, INP 0.15 V |
| wake | <= 1000 ns | 354.0 | ss_cold_bcs | 438.5 | ss_cold |
| startup | <= 1000 ns | 448.1 | ss_hot_hv | 563.2 | ss_hot |
| startup_release | <= 1 % | **3.3e-4** | ff_hot_lv_wcs | 1.5e-4 | ff_hot |
| function | <= 10 mV | 2.597 | ss_cold_bcs | 2.676 | ss_cold |
| ugf_crossed | >= 35 MHz | 43.33 | ff_hot_lv_wcs, INP 0.15 V | 42.61 | ss_hot, INP 0.15 V |
| phase_margin_crossed | >= 55 deg | **57.84** | ss_cold_bcs, INP 0.3 V | 60.22 | ff_hot, INP 0.3 V |
| settle_rise_crossed | <= 100 ns | **21.55** | ss_cold_bcs | 18.34 | ss_cold |
| settle_fall_crossed | <= 100 ns | 18.99 | ff_hot_lv_wcs | 19.10 | ss_hot |
| noise_crossed | <= 30 nV/rtHz | 21.81 | ss_hot_hv, INP 0.15 V | 21.97 | ss_hot, INP 0.15 V |
| function_crossed | <= 10 mV | 2.597 | ss_cold_bcs | 2.676 | ss_cold |
| chop_settle | <= 100 ns | 15.45 | tt_rwcs_cbcs, INP 0.15 V, CHOP falling | 16.11 | ss_cold, INP 0.15 V, CHOP falling |
| chop_gap | 0.3 to 2 ns | **0.500** (least); 1.059 (greatest) | ff_cold_hv, CHOP rising; ss_cold_bcs, falling | 0.581 (least); 1.177 (greatest) | ff_hot, rising; ss_hot, falling |
| chop_noise | <= 1.2 | **1.0223** | ss_hot_hv, INP 0.15 V | 1.0221 | ss_hot, INP 0.15 V |
| chop_flicker | <= 10 % | **4.760** | ss_hot_hv, INP 0.15 V | 4.736 | ss_hot, INP 0.15 V |

chop_flicker came later, at commit 77793dd: its worst at the crossings is
from the crossings' chop_noise run with the sign run, beside the locked
corners' in `signoff run signoff/isle_drive.toml` of 2026-12-26 04:54 UTC
on the same commit (Chop bench and chop_noise, below). In bold, the rows
whose worst case lies outside the locked corners; all of them hold, in
both phases. The phase margin is least at ss_cold_bcs (slow
and cold at low supply, passives low: Rb low gives the most bias current,
a 61 MHz crossing on the slowest devices): 57.78 deg straight and 57.84 deg
crossed, 2.4 deg under the locked corners' least (ff_hot) and 0.8 deg above
the budget's 57 deg. The same corner settles slowest on the rising step
(21.6 ns in both phases, against 18.3 ns at ss_cold). The phases' gap is
least at ff_cold_hv (0.500 ns; fast, cold and at high supply, the fastest
gates), 0.20 ns above the row's floor and 0.08 ns under the locked
corners' least. The start-up branch's residue at ff_hot_lv_wcs is twice
ff_hot's, still 3000 times under its limit, and chop_noise at ss_hot_hv is
0.0002 above ss_hot's. The other rows are worst at a locked corner. None
comes near its limit or its budget (crossing >= 40 MHz, phase margin >= 57
deg, settling <= 85 ns, wake <= 600 ns, power-on start <= 700 ns): no
block stopped working or missed a row at a crossing, in either phase, so
nothing was mended and no crossing case is kept as a row. The crossing
with the least loop crossing, ff_hot_lv_wcs, sits 0.7 MHz above ss_hot:
with passives high the crossing follows Rb and Cc, not the process, as the
constant-gm bias intends.

Against the record of the core before the chopped mode (commit a6b0007,
2026-12-25 11:49 to 12:20 UTC, in this file's history), the crossings'
least phase margin fell from 61.07 deg (ff_cold_hv) to 57.78 deg
(ss_cold_bcs, 62.6 deg there before; the choppers' phase cost is largest
at the slow cold corners, signoff/pending, chop-ch2-budget), and the slowest rising step rose from 18.4 ns
(tt_rwcs_cbcs) to 21.6 ns (ss_cold_bcs); the other rows moved by a few
percent.

## Figures by corner and bench

Each table is the figures that the benches' posts printed, per corner, on
the extraction of the drawn core, from the crossings run (`make crossings`,
2026-12-25 23:19 to 2026-12-26 00:10 UTC, commit 1ac59e8, build/crossings).
The last four rows of each, marked (locked), are the locked corners from
the locked corners' runs (2026-12-26 00:22 to 00:49 UTC, the same commit
and netlist).

### Loop bench: crossing (MHz) and phase margin (deg) at each input

CHOP low (the straight phase; rows ugf and phase_margin). Limits: ugf
>= 35 MHz, phase margin >= 55 deg.

| corner | ugf 0.15 V | ugf 0.225 V | ugf 0.3 V | PM 0.15 V | PM 0.225 V | PM 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 61.0 | 61.5 | 61.4 | 58.8 | 58.3 | 57.8 |
| ss_hot_hv | 44.4 | 45.4 | 45.7 | 68.9 | 68.3 | 68.0 |
| ff_hot_lv_wcs | 43.4 | 44.5 | 44.9 | 67.9 | 67.2 | 66.9 |
| ff_hot_lv_bcs | 59.7 | 61.4 | 61.8 | 61.3 | 60.3 | 59.8 |
| ff_cold_hv | 64.5 | 65.5 | 65.9 | 59.7 | 59.3 | 59.1 |
| tt_wcs | 45.1 | 45.7 | 46.0 | 67.3 | 66.9 | 66.7 |
| tt_bcs | 62.3 | 63.3 | 63.6 | 60.6 | 60.1 | 59.7 |
| tt_rwcs_cbcs | 52.8 | 53.6 | 53.9 | 61.7 | 61.3 | 61.0 |
| tt_rbcs_cwcs | 53.2 | 54.0 | 54.3 | 66.4 | 65.9 | 65.6 |
| sf_cold | 53.7 | 54.4 | 54.7 | 63.4 | 63.0 | 62.8 |
| sf_hot | 51.3 | 52.7 | 53.2 | 65.1 | 64.3 | 63.9 |
| fs_cold | 53.0 | 53.5 | 53.7 | 63.7 | 63.4 | 63.2 |
| fs_hot | 50.7 | 51.9 | 52.3 | 65.5 | 64.7 | 64.4 |
| tt (locked) | 52.6 | 53.4 | 53.7 | 64.2 | 63.8 | 63.5 |
| ss_cold (locked) | 44.2 | 44.5 | 44.5 | 66.2 | 65.9 | 65.5 |
| ss_hot (locked) | 42.7 | 43.6 | 43.7 | 68.3 | 67.6 | 67.1 |
| ff_hot (locked) | 61.3 | 63.2 | 63.8 | 61.5 | 60.5 | 60.2 |

CHOP high (the crossed phase; rows ugf_crossed and phase_margin_crossed),
the same limits:

| corner | ugf 0.15 V | ugf 0.225 V | ugf 0.3 V | PM 0.15 V | PM 0.225 V | PM 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 60.8 | 61.3 | 61.3 | 58.9 | 58.4 | 57.8 |
| ss_hot_hv | 44.3 | 45.3 | 45.6 | 68.9 | 68.3 | 68.0 |
| ff_hot_lv_wcs | 43.3 | 44.4 | 44.8 | 67.9 | 67.2 | 66.9 |
| ff_hot_lv_bcs | 59.5 | 61.2 | 61.7 | 61.3 | 60.3 | 59.8 |
| ff_cold_hv | 64.3 | 65.3 | 65.7 | 59.7 | 59.3 | 59.1 |
| tt_wcs | 45.0 | 45.6 | 45.9 | 67.3 | 66.9 | 66.7 |
| tt_bcs | 62.1 | 63.1 | 63.4 | 60.7 | 60.1 | 59.8 |
| tt_rwcs_cbcs | 52.7 | 53.4 | 53.7 | 61.8 | 61.3 | 61.0 |
| tt_rbcs_cwcs | 53.0 | 53.9 | 54.2 | 66.4 | 65.9 | 65.6 |
| sf_cold | 53.6 | 54.2 | 54.5 | 63.5 | 63.1 | 62.8 |
| sf_hot | 51.2 | 52.6 | 53.0 | 65.2 | 64.3 | 63.9 |
| fs_cold | 52.8 | 53.3 | 53.5 | 63.7 | 63.4 | 63.2 |
| fs_hot | 50.5 | 51.8 | 52.2 | 65.5 | 64.7 | 64.4 |
| tt (locked) | 52.5 | 53.3 | 53.6 | 64.3 | 63.8 | 63.5 |
| ss_cold (locked) | 44.1 | 44.4 | 44.4 | 66.2 | 65.9 | 65.5 |
| ss_hot (locked) | 42.6 | 43.5 | 43.6 | 68.3 | 67.6 | 67.1 |
| ff_hot (locked) | 61.1 | 63.0 | 63.6 | 61.5 | 60.6 | 60.2 |

The crossed phase's crossing is 0.1 to 0.2 MHz lower than the straight
one's at each corner and input, and its phase margin within 0.1 deg of it.
The least phase margin, 57.8 deg in both phases at ss_cold_bcs (slow and
cold at low supply, passives low) with INP = 0.3 V, is 2.8 deg above the
limit and 0.8 deg above the budget's 57 deg.

### Noise bench: input-referred noise at 100 kHz (nV/rtHz) at each input

From .noise with the 1 kOhm source included; CHOP low (row noise) and high
(row noise_crossed). Limit: <= 30 nV/rtHz.

| corner | 0.15 V | 0.225 V | 0.3 V | crossed 0.15 V | crossed 0.225 V | crossed 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 18.63 | 18.55 | 18.53 | 18.63 | 18.55 | 18.53 |
| ss_hot_hv | 21.81 | 21.74 | 21.70 | 21.81 | 21.74 | 21.70 |
| ff_hot_lv_wcs | 20.99 | 20.92 | 20.89 | 20.99 | 20.92 | 20.89 |
| ff_hot_lv_bcs | 20.37 | 20.29 | 20.25 | 20.37 | 20.29 | 20.25 |
| ff_cold_hv | 17.78 | 17.69 | 17.62 | 17.78 | 17.69 | 17.62 |
| tt_wcs | 19.61 | 19.53 | 19.48 | 19.61 | 19.53 | 19.48 |
| tt_bcs | 19.07 | 18.99 | 18.94 | 19.07 | 18.99 | 18.94 |
| tt_rwcs_cbcs | 19.61 | 19.53 | 19.48 | 19.61 | 19.53 | 19.48 |
| tt_rbcs_cwcs | 19.07 | 18.99 | 18.94 | 19.07 | 18.99 | 18.94 |
| sf_cold | 18.43 | 18.32 | 18.26 | 18.43 | 18.32 | 18.26 |
| sf_hot | 21.08 | 20.98 | 20.92 | 21.08 | 20.98 | 20.92 |
| fs_cold | 18.43 | 18.37 | 18.33 | 18.43 | 18.37 | 18.33 |
| fs_hot | 21.15 | 21.10 | 21.06 | 21.15 | 21.10 | 21.06 |
| tt (locked) | 19.34 | 19.26 | 19.21 | 19.34 | 19.26 | 19.21 |
| ss_cold (locked) | 19.14 | 19.07 | 19.06 | 19.14 | 19.07 | 19.06 |
| ss_hot (locked) | 21.97 | 21.91 | 21.91 | 21.97 | 21.91 | 21.91 |
| ff_hot (locked) | 20.31 | 20.22 | 20.16 | 20.31 | 20.22 | 20.16 |

With no mismatch the two phases give the same density to the digits
printed at every corner.

### Settle, wake, startup and function benches

Limits: settling <= 100 ns each edge, wake <= 1000 ns, startup (100 ns
ramp, from the ramp's start) <= 1000 ns, start-up branch 2 us after
power-on (kick) <= 1 % of the beta multiplier's branch, tracking error
(function) <= 10 mV. The crossed columns are the settle and function
benches with CHOP high (rows settle_rise_crossed, settle_fall_crossed,
function_crossed); wake and startup run with CHOP low only, as their rows
do. start ns and kick % are from the startup command bench (`python3 -m
measure.command startup`), which found the start-up pull-down (one device)
and MB1 (two pieces) in the extraction by the nets on their terminals.

| corner | rise ns | fall ns | wake ns | start ns | kick % | track err mV | crossed rise ns | crossed fall ns | crossed track err mV |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 21.6 | 17.5 | 354.0 | 416.7 | 1.2e-10 | 2.60 | 21.6 | 17.5 | 2.60 |
| ss_hot_hv | 17.5 | 18.1 | 325.6 | 448.1 | 1.3e-06 | 1.78 | 17.6 | 18.2 | 1.78 |
| ff_hot_lv_wcs | 17.9 | 18.9 | 295.9 | 339.1 | 0.00033 | 0.76 | 18.0 | 19.0 | 0.76 |
| ff_hot_lv_bcs | 17.2 | 17.1 | 241.4 | 286.4 | 0.00013 | 0.53 | 17.3 | 17.2 | 0.53 |
| ff_cold_hv | 16.6 | 16.2 | 218.6 | 327.9 | 3.1e-07 | 1.57 | 16.7 | 16.3 | 1.57 |
| tt_wcs | 17.7 | 18.2 | 332.1 | 434.9 | 2.9e-07 | 1.93 | 17.8 | 18.3 | 1.93 |
| tt_bcs | 16.9 | 16.5 | 261.7 | 367.9 | 1.1e-07 | 1.80 | 16.9 | 16.5 | 1.80 |
| tt_rwcs_cbcs | 19.9 | 18.7 | 293.4 | 396.4 | 2.9e-07 | 1.93 | 19.9 | 18.8 | 1.93 |
| tt_rbcs_cwcs | 14.5 | 15.3 | 293.3 | 399.3 | 1.1e-07 | 1.80 | 14.5 | 15.4 | 1.80 |
| sf_cold | 18.6 | 15.1 | 302.6 | 378.4 | 1.9e-09 | 2.45 | 18.7 | 15.2 | 2.45 |
| sf_hot | 17.4 | 15.7 | 276.7 | 341.7 | 3.5e-06 | 1.50 | 17.4 | 15.8 | 1.50 |
| fs_cold | 18.9 | 15.5 | 308.4 | 397.5 | 7.7e-08 | 1.86 | 18.9 | 15.6 | 1.86 |
| fs_hot | 14.9 | 16.1 | 282.9 | 371.9 | 5.8e-05 | 0.89 | 14.9 | 16.1 | 0.89 |
| tt (locked) | 18.3 | 15.5 | 295.1 | 399.6 | 1.9e-07 | 1.88 | 18.3 | 15.5 | 1.88 |
| ss_cold (locked) | 18.3 | 18.6 | 438.5 | 498.3 | 3.1e-10 | 2.68 | 18.3 | 18.7 | 2.68 |
| ss_hot (locked) | 18.2 | 19.0 | 392.3 | 563.2 | 9.9e-07 | 1.91 | 18.3 | 19.1 | 1.91 |
| ff_hot (locked) | 16.6 | 16.5 | 206.2 | 251.9 | 0.00015 | 0.43 | 16.6 | 16.5 | 0.43 |

The crossed phase settles within 0.1 ns of the straight one, and its
tracking error is the same to the digits printed (1.50 mV at sf_hot in
both; the worst, 2.60 mV at ss_cold_bcs, in both).

### Chop bench and chop_noise: the chopped mode at each crossing

chop bench: two buffers at INP = 0.15 and 0.3 V share one CHOP, raised at
1.2 us and lowered at 1.8 us; settling is to 0.1 % of the output from the
edge of CHOP's source (row chop_settle, <= 100 ns, every edge at both
levels); the OUT kick is the output's largest excursion after the edge
(printed, no row); the gap is PH's and PHB's non-overlap at vdd/2 on each
edge (row chop_gap, 0.3 to 2 ns). chop_ratio is the chop_noise bench's
figure at each input point (row chop_noise, <= 1.2): the rms error of the
mean of 1000 chopped pairs at 1 MS/s over its white-noise part, an
estimate from .noise (ngspice has no periodic noise analysis).

| corner | settle 0.15 V rise; fall (ns) | settle 0.3 V rise; fall (ns) | OUT kick 0.15 V rise; fall (mV) | OUT kick 0.3 V rise; fall (mV) | gap rise; fall (ns) | chop_ratio 0.15; 0.225; 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 14.3; 14.4 | 13.5; 13.6 | 14.6; 14.8 | 10.3; 10.6 | 0.994; 1.059 | 1.011; 1.010; 1.010 |
| ss_hot_hv | 12.3; 12.1 | 11.0; 10.9 | 12.6; 12.8 | 8.5; 8.8 | 0.770; 0.827 | 1.022; 1.021; 1.020 |
| ff_hot_lv_wcs | 12.0; 11.8 | 10.8; 10.6 | 7.2; 7.4 | 7.7; 7.8 | 0.762; 0.814 | 1.021; 1.019; 1.018 |
| ff_hot_lv_bcs | 13.5; 13.6 | 8.7; 8.6 | 8.8; 8.9 | 9.7; 9.7 | 0.763; 0.814 | 1.019; 1.017; 1.016 |
| ff_cold_hv | 12.6; 12.8 | 11.5; 11.8 | 14.3; 14.5 | 9.6; 10.2 | 0.500; 0.535 | 1.010; 1.010; 1.009 |
| tt_wcs | 11.5; 11.3 | 10.6; 10.5 | 11.9; 12.1 | 7.8; 8.0 | 0.703; 0.750 | 1.014; 1.014; 1.013 |
| tt_bcs | 13.2; 13.4 | 11.9; 12.2 | 13.0; 13.3 | 9.2; 9.2 | 0.703; 0.751 | 1.013; 1.012; 1.012 |
| tt_rwcs_cbcs | 15.2; 15.4 | 13.5; 13.8 | 13.4; 13.7 | 8.8; 9.1 | 0.703; 0.750 | 1.012; 1.011; 1.011 |
| tt_rbcs_cwcs | 9.8; 12.9 | 9.1; 9.0 | 11.5; 11.7 | 7.5; 7.7 | 0.703; 0.751 | 1.016; 1.015; 1.014 |
| sf_cold | 14.1; 14.5 | 12.2; 12.7 | 14.1; 14.3 | 9.8; 10.0 | 0.662; 0.709 | 1.011; 1.011; 1.010 |
| sf_hot | 14.1; 14.5 | 9.4; 9.3 | 10.6; 10.8 | 8.7; 8.7 | 0.752; 0.805 | 1.020; 1.019; 1.017 |
| fs_cold | 14.3; 14.8 | 9.2; 12.7 | 12.9; 13.2 | 8.7; 8.9 | 0.686; 0.730 | 1.011; 1.011; 1.010 |
| fs_hot | 14.0; 14.6 | 9.7; 9.7 | 9.4; 9.8 | 9.3; 9.4 | 0.784; 0.838 | 1.020; 1.019; 1.018 |
| tt (locked) | 14.2; 14.6 | 9.2; 12.1 | 12.4; 12.7 | 8.1; 8.4 | 0.703; 0.750 | 1.014; 1.013; 1.012 |
| ss_cold (locked) | 14.9; 16.1 | 11.3; 11.2 | 13.2; 13.3 | 9.3; 9.5 | 0.993; 1.059 | 1.012; 1.011; 1.011 |
| ss_hot (locked) | 12.9; 12.7 | 11.6; 11.5 | 10.1; 10.4 | 6.2; 6.3 | 1.099; 1.177 | 1.022; 1.021; 1.019 |
| ff_hot (locked) | 13.2; 13.3 | 11.3; 11.7 | 10.6; 10.6 | 11.8; 12.1 | 0.581; 0.621 | 1.019; 1.018; 1.016 |

At the crossings the output settles after every edge within 15.5 ns
(tt_rwcs_cbcs, INP = 0.15 V, CHOP falling; 16.1 ns at the locked ss_cold),
against the limit's 100 ns; the OUT kick is 7.2 to 14.8 mV, largest cold at
0.15 V. The phases' gap is least at ff_cold_hv (0.500 ns on CHOP's rise:
fast, cold and at high supply, the fastest gates), 0.20 ns above the row's
0.3 ns floor, and greatest at ss_cold_bcs (1.059 ns; 1.177 ns at the locked
ss_hot), within the 2 ns ceiling. chop_ratio stays within 1.010 to 1.022: the
chopped conversion keeps its error within 2.3 % of its white part at every
crossing (the unchopped conversion's ratio, printed beside it, is 2.73 to
3.29).

The chop_ratio column above is from the crossings run on commit 1ac59e8,
when chop_noise took each device's class from its nets' names and one
phase's .noise. The bench now takes each MOS's class from a sign run (a
1 mV threshold shift per MOS at the operating point, OUT's change read in
both phases) and averages both phases' .noise; row chop_flicker holds the
chopped conversion's 1/f variance to 10 % of its white variance. Its run at
the crossings (crossings, chop_noise with the sign run, in the table of runs)
gave the figures below, at INP = 0.15, 0.225 and 0.3 V. At every crossing
and point the sign run found the same 4 MOS chopped (the pair and the
mirror, chopped share 0.9993 or more), 17 not chopped (share under 0.0001)
and 43 of no effect (OUT moves by under 100 nV in both phases); no device
fell between the classes. chop_ratio in the same run is 1.010 to 1.024.

| corner | chop_flicker 0.15; 0.225; 0.3 V (%, limit 10) | unchopped 1/f over white (%) |
|---|---|---|
| ss_cold_bcs | 2.29; 2.18; 2.07 | 711 to 758 |
| ss_hot_hv | 4.76; 4.47; 4.24 | 926 to 981 |
| ff_hot_lv_wcs | 4.52; 4.14; 3.86 | 815 to 871 |
| ff_hot_lv_bcs | 4.12; 3.70; 3.40 | 656 to 710 |
| ff_cold_hv | 2.24; 2.13; 2.04 | 644 to 679 |
| tt_wcs | 3.10; 2.96; 2.83 | 865 to 910 |
| tt_bcs | 2.78; 2.62; 2.49 | 696 to 737 |
| tt_rwcs_cbcs | 2.56; 2.44; 2.34 | 703 to 741 |
| tt_rbcs_cwcs | 3.37; 3.18; 3.02 | 859 to 908 |
| sf_cold | 2.39; 2.28; 2.19 | 759 to 801 |
| sf_hot | 4.40; 4.01; 3.73 | 776 to 833 |
| fs_cold | 2.42; 2.32; 2.24 | 783 to 820 |
| fs_hot | 4.32; 4.01; 3.77 | 802 to 856 |

The chopped 1/f is largest hot and at the low input: 4.76 % at ss_hot_hv,
INP = 0.15 V, under half the limit. The run exited 0 with both rows met at every crossing.

## Headroom at the crossings (a budget rule, no row)

Schematic (its operating point is the C-only extraction's); devices bench,
`make crossings`'s second run (`signoff sim
signoff/crossings/isle_drive_crossings.toml devices ... --schematic --out
build/crossings.devices`, 2026-12-26 00:10 UTC, commit 1ac59e8), with CHOP
low. Vds - Vdsat (PSP's vdss) in mV, the least over INP = 0.15, 0.225 and
0.3 V; where it falls short of the architecture's 50 mV, the input (V) at
which it does is given.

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
every crossing: -0.0 mV at ff_hot_lv_bcs, 2.5 mV at fs_hot, 3.0 mV at
ff_hot_lv_wcs, 6.3 mV at sf_hot, 10.4 mV at ss_hot_hv, 24 to 40 mV
elsewhere (-0.4 mV at the locked ff_hot). The PSP model's vdss floor for M6 (Design failures,
"Headroom rule for M6 under the PSP model") is the known cause; for M6 the
rule is replaced by stage 2's gain at 10 kHz (loop bench, extraction, the
crossings run), at INP = 0.15 V 8.74 (ff_hot_lv_bcs) to 12.37
(ss_cold_bcs).

The input pair keeps the budget at every crossing, the skewed ones
included, with its n-well on VDD (Design failures, "The input pair near
triode at the skewed crossing sf_hot"): its X-side device's least is
106 mV at sf_hot (119 mV at sf_cold), its FB-side device's 143 mV at
sf_hot. At INP = 0.15 V stage 1's gain at 10 kHz (loop bench, extraction,
the crossings run) is 23.4 at sf_hot, 23.0 at ff_hot_lv_bcs and 25.1 at
sf_cold. The tail, the pair, the mirror, M7 and M7's cascode keep 50 mV
everywhere (least: the mirror's 76 mV at ff_hot_lv_wcs). The choppers carry
no DC current, so these figures are those of the core before the chopped
mode, to the digit.

## Start-up from slow supply ramps

Extraction; startup_slow command bench (`python3 -m measure.command
startup_slow`), `make ramps`: `signoff sim
signoff/crossings/isle_drive_crossings.toml startup_slow --corner
tt,ss_cold,ss_hot,ff_hot --at tramp=20u,1m --samples 0 -j 3 --out
build/ramps`, 2026-12-26 00:13 to 00:20 UTC, commit 1ac59e8, exit 0, at the
four locked corners with CHOP low. VDD and EN (through 1 kOhm) ramp
together from 0 to the corner's supply in tramp (20 us, then 1 ms), with
INP = 0.3 V through 1 kOhm from the start; the run begins with no current
and ends 3 us after the ramp, the largest time step held to 10 ns. start_ns
counts from the ramp's end to the output's last exit of +-0.1 % of its
final value (0: inside the band from the ramp's end on); kick_pct is the
start-up branch's current 2 us after the ramp's end as a share of MB1's
branch, read as the startup bench reads it (the same two pieces of MB1 and
the pull-down, found in the extraction); settled_vdd_v is the supply at
which the output entered that band for good. Rows: startup_slow (start_ns
<= 1000 ns) and startup_slow_release (kick_pct <= 1 %), this
configuration's own, the startup and startup_release limits taken to slow
ramps.

| corner | ramp | start_ns | kick_pct | settled_vdd_v |
|---|---|---|---|---|
| tt | 20 us | 0 | 1.9e-07 | 0.838 |
| tt | 1000 us | 0 | 1.9e-07 | 0.834 |
| ss_cold | 20 us | 0 | 3.1e-10 | 0.851 |
| ss_cold | 1000 us | 0 | 3.1e-10 | 0.842 |
| ss_hot | 20 us | 0 | 9.9e-07 | 0.864 |
| ss_hot | 1000 us | 0 | 9.9e-07 | 0.861 |
| ff_hot | 20 us | 0 | 0.00015 | 0.850 |
| ff_hot | 1000 us | 0 | 0.00015 | 0.843 |

Both ramps start the chopped core at every locked corner: the output is
within 0.1 % of its final value by VDD = 0.83 to 0.86 V, well before the
ramp ends, and stays there, so start_ns is 0; the start-up branch has let go
(at most 1.5e-4 % at ff_hot, the same residue as after the 100 ns ramp of
the startup bench). The 20 us and 1 ms ramps agree within 9.2 mV of supply
(at ss_cold; 6.7 mV at ff_hot, 3.2 and 4.0 mV at ss_hot and tt), the 1 ms
ramp settling at the lower supply at each corner.

## What was not run

- Mismatch at the crossings (`--samples 0`): the rows ugf_mismatch,
  wake_mismatch, offset_sigma and chop_offset stay at the typical corner,
  and the chop bench ran with no mismatch, where each CHOP edge would also
  step OUT by twice the offset.
- The spread, supply, psrr, offset and chop_offset benches at the
  crossings: they are not the short benches, so the ugf_spread, idd_on,
  idd_off, psrr, offset_sigma and chop_offset rows were not judged at the
  crossing corners.
- The model bench (model_settling) at the crossings: the model is fitted at
  tt, ss_hot and ff_hot only (Records through the Verilog-A model).
- The wake, startup and devices benches with CHOP high: no row asks for
  them, and the phase generator holds the phase straight asleep.
- Wire resistance: the extraction is C only, as for every row of
  signoff/isle_drive.toml; no RC extraction was simulated at the crossings.
- The devices bench on the extraction: it probes devices by their schematic
  names, so the headroom is from the schematic. Its gm1/(2 pi Cc) and noise
  shares are in its logs (build/crossings.devices) and are not recorded here.
- The skewed processes (sf, fs) at 1.08 and 1.32 V, and the split passives
  (resistor against capacitors) at other than the typical corner.
- The slow ramps at the crossing corners, and with CHOP high: only at the
  four locked corners, CHOP low.
- A supply that ramps and falls back (brown-out), or EN held low through the
  ramp and raised later: not in either bench.
