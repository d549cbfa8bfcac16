# isle-drive

isle-drive is a power-gated, low-noise unity-gain reference buffer, a hard
macro on IHP SG13G2 (sg13_lv devices, rppd resistors, MIM capacitors). From a
1.2 V rail it drives the 2 pF sampling capacitor of a housekeeping ADC from a
0.15 to 0.3 V bandgap-derived voltage that arrives through 1 kOhm, sleeps
between telemetry bursts, and is back within 0.1 % in well under 1 us of
enable. Its loop bandwidth is held flat over temperature by constant-gm
biasing: a beta multiplier whose resistor-defined PMOS (MB1) has the input
pair's length and current density, so gm1 follows one rppd resistor.

The macro is drawn: layout/isle_drive.py places the kit's PCells by hand
(the input pair in common centroid with dummies, the stage-1 mirror
interdigitated, MB1 among MB2's four units, each chopper as a symmetric quad
beside the devices it swaps, a substrate or well tie along every row, PB's
MIM over the PMOS rows and Cc over the NMOS rows), the drawn core passes
the kit's DRC deck and LVS, and every row of the specification runs on its
C-only extraction at four corners, and once on an RC extraction. The Verilog-A macromodel (model/isle_drive.va,
compiled by OpenVAF) takes its parameters from simulations of the extracted
transistors at each corner (model/fit.py, the model bench) and settles
within 15 % of them, the model_settling row; the datasheet (doc/datasheet.md)
says how to use it in a system deck.

A chopped mode takes stage 1's offset and 1/f noise out of a conversion that
averages many samples. Two choppers of four NMOS switches each swap the
pair's inputs and the mirror's roles on the CHOP pin, which the ADC's
sequencer flips between samples; the ADC takes its samples in pairs, one in
each phase, and the pair's mean keeps what stage 1 cannot flip. Held at
either level, CHOP leaves an ordinary buffer: the locked rows run with CHOP
low, and the loop, settle, noise and function rows run again with CHOP high.
The 1/f left in a chopped conversion (row chop_flicker) is estimated from
.noise with each device's chopped share taken from a sign run, in which
each MOS's threshold is shifted in turn in both phases and OUT's change is
read. A device whose effect flips sign is chopped, so a chopper that never
moves leaves every device unchopped, and the planted fault choppers_stuck (the
phase generator's CHOP input typed EN) fails that row.

## Block diagram

```
           ┌────────────┐
 EN ──────►│isle_pd     │ EN inverter, gate clamps, X and OUT to VSS
           └────────────┘
           ┌────────────┐ PB, PC
           │isle_bias   ├─────────────────┬───────────────────────────┐
           └────────────┘                 │                           │
           ┌────────────┐ PH, PHB         │                           │
 CHOP ────►│isle_phase  ├─────┬───────────┼──────────────┐            │
           └────────────┘     │           │              │            │
                        ┌─────┴─────┐ ┌───┴──────────┐ ┌─┴─────────┐ ┌┴────────────┐
 INP ──────────────────►│isle_chop  │ │isle_stage1   │ │isle_chop  │ │isle_stage2  │
 FB ───────────────────►│CH1        ├►│tail, pair,   ├►│CH2        ├►│M6, M7       ├─┬──► OUT
                        │INP, FB to │ │mirror (gates │A│A, B to    │X└─────────────┘ │
                        │G1, G2     │ │on M)         │B│X, M       │  isle_comp ─────┘
                        └───────────┘ └──────────────┘◄┤           │  (Rz, Cc: X to OUT)
                                                      M└───────────┘
```

Pins: `isle_drive VDD VSS EN CHOP INP FB OUT`. FB is tied to OUT at the load
(a Kelvin sense); unity gain is that wire. EN high is on. CHOP low is the
straight phase (INP on M1, M3 the mirror's diode), high the crossed one (INP
on M2, M4 the diode); it changes only between acquisitions, and either level
is a valid static state. In sleep every current path is cut, every internal
gate sits at a rail, OUT and both plates of Cc sit at VSS, and the phase is
held straight whatever CHOP does.

| block (ip/) | what it is | at tt (summary bench, schematic) |
|---|---|---|
| isle_bias | PMOS beta multiplier (MB1 20u/1u, MB2 4 x 20u/1u, Rb 13 kOhm rppd), cascoded NMOS mirror, start-up branch gated by EN, PB diode (20u/0.5u) fed by a 20 uA NMOS copy with a 5.4 pF MIM to VDD, PC diode for stage 2's cascode | I_B 5.0 uA, gm(MB1) 92 uS, 34.2 uA in all (isle_bias test deck, by hand, schematic) |
| isle_stage1 | PMOS tail 50u/0.5u on PB, PMOS pair 100u/1u with its n-well on VDD, NMOS mirror 21u/1.5u | 50 uA, gm1 0.46 mS (gm/Id 18.1) |
| isle_stage2 | NMOS common source M6 120u/0.2u, PMOS source 175u/0.5u on PB with a 140u/0.3u cascode on PC | 171 uA, gm6 3.7 mS |
| isle_comp | Rz 1.1 kOhm rppd in series with Cc 1.10 pF MIM, X to OUT | |
| isle_pd | EN inverter (ENB), PB and PC clamps to VDD, X and OUT to VSS | no static current |
| isle_chop | CH1: four NMOS switches 20u/0.13u, INP and FB to the pair's gates G1 and G2, straight or crossed; CH2: four NMOS switches, the drain nodes A and B to X (12u/0.13u) and to the mirror's gate line M (4u/0.13u) | no DC current through any switch |
| isle_phase | NAND of CHOP and EN, two cross-coupled NOR gates with delay pairs (L = 0.5 um): PH and PHB without overlap | no static current |

The drawn core is 89.20 x 68.03 um (6,068 um2, signoff's lvs figure, the
area row, in the isle_drive_core run of 2026-12-26 05:02 UTC), its pins on
its edges on Metal2 and Metal3:

![layout](doc/img/layout.png)

| view | file | made by |
|---|---|---|
| SPICE netlist | ip/*.sp, top cell isle_drive | by hand |
| GDS | build/gds/isle_drive.gds | `make layout` (layout/isle_drive.py) |
| LEF | build/lef/isle_drive.lef | `make lef` (layout/lef.py, from the GDS); judged by signoff's lef check |
| Verilog-A model | model/isle_drive.va, build/model/isle_drive.osdi | by hand; `make model` (OpenVAF) |
| datasheet | doc/datasheet.md | by hand, its tables by `make datasheet` and `make pictures` |

The GDS, the LEF and the .osdi are built, not committed. The datasheet's
Integration section gives the pins' layers and places (doc/img/pins.png),
the keep-out layers and the routing advice.

## Results

Only `SIGNOFF PASS` from `signoff run` is signed off; each run below names
its verdict. Every binding row runs on the extraction of the drawn core at
every corner; model_settling compares the model with it. What is still
unmet (budgets, not rows) stands in the pending list, which CI prints.
Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives high), ss_hot
(1.08 V, 85 C, passives high), ff_hot (1.32 V, 85 C, passives low). The drawn core's own configuration (isle_drive_core) adds the
kit's DRC deck, LVS, the loop crossing at tt, ss_hot and ff_hot, and the
project's own measure of two layout rules (layout/rules.py).

<!-- results: begin -->
Generated by tools/results.py from the runs named below. Do not edit by hand.

From `signoff run signoff/isle_drive.toml` of 2026-12-26 04:54 UTC (signoff 1.6c, verdict PASS), read from build/signoff/isle_drive; the netlist column says what each value was simulated on.

| row | limit | at tt | worst over corners | where | netlist | status |
|---|---|---|---|---|---|---|
| ugf | >= 35 MHz | 52.63 | 42.72 | ss_hot | extracted | met |
| phase_margin | >= 55 deg | 63.49 | 60.19 | ff_hot | extracted | met |
| settle_rise | <= 100 ns | 18.26 | 18.29 | ss_cold | extracted | met |
| settle_fall | <= 100 ns | 15.47 | 19.03 | ss_hot | extracted | met |
| noise | <= 30 nV/rtHz | 19.34 | 21.97 | ss_hot | extracted | met |
| ugf_spread | <= 8 % | 4.592 | 5.29 | ff_hot | extracted | met |
| wake | <= 1000 ns | 295.1 | 438.5 | ss_cold | extracted | met |
| idd_on | <= 400 uA | 255.3 | 255.3 | tt | extracted | met |
| psrr | >= 30 dB | 58.22 | 56.61 | ss_cold | extracted | met (stretch) |
| idd_off | <= 1 uA |  | 0.2325 | ff_hot | extracted | met (stretch) |
| offset_sigma | none | 0.9365 | 0.9365 | tt, sigma of 30 samples | extracted | measured (stretch) |
| function_tt | <= 10 mV | 1.876 | 1.876 | tt | extracted | met |
| function | <= 10 mV | 1.876 | 2.676 | ss_cold | extracted | met |
| startup | <= 1000 ns | 399.6 | 563.2 | ss_hot | extracted | met |
| startup_release | <= 1 % | 1.879e-07 | 0.0001516 | ff_hot | extracted | met |
| wake_mismatch | <= 1000 ns | 309.2 | 309.2 | tt sample 11 | extracted | met |
| model_settling | <= 15 % | 5.23 | 14.79 | ss_cold | extracted | met |
| ugf_mismatch | >= 44 MHz | 49.29 | 49.29 | tt sample 11 | extracted | met |
| ugf_crossed | >= 35 MHz | 52.49 | 42.61 | ss_hot chop=1 | extracted | met |
| phase_margin_crossed | >= 55 deg | 63.51 | 60.22 | ff_hot chop=1 | extracted | met |
| settle_rise_crossed | <= 100 ns | 18.26 | 18.34 | ss_cold chop=1 | extracted | met |
| settle_fall_crossed | <= 100 ns | 15.52 | 19.1 | ss_hot chop=1 | extracted | met |
| noise_crossed | <= 30 nV/rtHz | 19.34 | 21.97 | ss_hot chop=1 | extracted | met |
| function_crossed | <= 10 mV | 1.876 | 2.676 | ss_cold chop=1 | extracted | met |
| chop_settle | <= 100 ns | 14.6 | 16.11 | ss_cold | extracted | met |
| chop_gap | 0.3 to 2 ns | 0.7033 | 0.581 | ff_hot | extracted | met |
| chop_offset | <= 0.1 mV | 0.04552 | 0.04552 | tt, sigma of 30 samples | extracted | met |
| chop_noise | <= 1.2  | 1.015 | 1.023 | ss_hot | extracted | met |
| chop_flicker | <= 10 % | 2.94 | 4.736 | ss_hot | extracted | met |

From `signoff run signoff/isle_drive_core.toml` of 2026-12-26 05:02 UTC (signoff 1.6c, verdict PASS), read from build/signoff/isle_drive_core; the netlist column says what each value was simulated on.

| row | limit | at tt | worst over corners | where | netlist | status |
|---|---|---|---|---|---|---|
| ugf_core | >= 35 MHz | 52.63 | 42.72 | ss_hot | extracted | met |
| lu_b_margin | >= 0 um | 9 | 9 | tt | drawn GDS | met |
| space_metal1_wide | >= 0 um | 0.01 | 0.01 | tt | drawn GDS | met |
| space_metal2_wide | >= 0 um | 0.06 | 0.06 | tt | drawn GDS | met |
| space_metal3_wide | >= 0 um | 0.16 | 0.16 | tt | drawn GDS | met |
| area | <= 6500 um2 |  | 6068 | the bounding box of isle_drive | extracted | met |
<!-- results: end -->

Both runs were made on the sources of commit 77793dd. Its netlists and
GDS are those of commit d4fa02e (the compact core with the input chopper
CH1 at 20u, the gate lines G1 and G2 of equal length and the phase
generator's NMOS row drawn the way up of the others); its benches add the
chop_noise bench's sign run and the chop_flicker row, the planted fault
choppers_stuck (caught by chop_flicker at every corner, 659 to 984 %), the
charge out of INP at each CHOP edge (chop bench), OUT's peak on a wake
(wake bench) and the chop_pulse bench, which no row judges. The changes
after that commit are the documents and the plots drawn from these runs.

Every row ran once more on an RC extraction of the same GDS (signoff/rc/,
`make rc`, outside CI): doc/rc.md lists each beside its C-only figure, and
Runs behind the design review (L4) says why the rows that moved did.

Plots of the main curves are in the datasheet (doc/datasheet.md).

## Commands

    make sim      # the main job: the whole buffer through enable, steps and sleep at tt
    make check    # the tests (pytest), the layout and the model (make layout, make model) and signoff run on every configuration in signoff/

Both install the Python packages they use (requirements.txt) first.
`make signoff`, both configurations with their planted faults, took 31
minutes on this machine's 8 cores (`signoff run` of each, 2026-12-26 04:31
to 05:02 UTC, commit 77793dd; the macro's rows 1408 s and its five faults
446 s; another simulation of two processes shared the cores for the first
8 minutes); the tests take under a minute. The whole of CI, `.ci/run` on a clean clone with an empty
HOME (packages, the tests, the layout, the model, both configurations and
`make sim`), took 1336 s (2026-12-26 05:48 to 06:10 UTC, commit bb60dab:
278 tests passed, SIGNOFF PASS on both configurations with their six
planted faults caught, `make sim` met; 2179 s on commit 40fcbc2 before it,
05:08 to 05:44 UTC; `make sim` alone in a second fresh clone of bb60dab met
the function rows in 131 s, 05:48 to 05:50 UTC, beside it). The clone had no
../shared beside it, so its lock check printed N/A; in the project the lock
check of `make signoff` passed (04:31 UTC). One bench
at one corner while designing: `make bench B=settle C=ss_hot`. Also
`make layout` (build/gds/isle_drive.gds), `make devices` (each device's
headroom, gm1/(2 pi Cc) and noise shares at every corner, on the schematic),
`make model` (build/model/isle_drive.osdi, from model/isle_drive.va),
`make summary` (doc/transistors.md), `make results` (the tables above, from
the last `make check`), `make datasheet` (the datasheet's generated tables,
from the same runs), `make plots` (doc/img), and the records outside CI,
`make crossings` and `make ramps` (doc/crossings.md) and `make records`
(through the model: doc/records.md). Both were last run on the chopped
core at commit 1ac59e8: `make crossings` took 51 minutes (2026-12-25 23:19
to 2026-12-26 00:10 UTC; every row met at every crossing, in both phases;
its chop_noise bench ran again with the sign run at commit 77793dd, 04:31
to 04:39 UTC, chop_flicker met at every crossing),
`make ramps` 7 and `make records` 15 (00:13 to 00:35 UTC). Outside CI
too, `make rc` runs every row once on an
RC extraction of the drawn core (signoff/rc/) and writes doc/rc.md,
each row beside the C-only run of the last `make signoff`; its run of the
macro took 78 minutes while other simulations shared the cores (2026-12-25
23:49 to 2026-12-26 01:07 UTC, commit d4fa02e; 65 minutes alone before),
the core's under two.

## What the project needs

- `signoff`, the sign-off command (`signoff help`). It judges the design
  against the specification's locked rows; this project writes no runner,
  parser or judge of its own for what it checks. Only SIGNOFF PASS is signed
  off.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk),
  with the kit's OSDI models (PSP 103, r3_cmc).
- OpenVAF (`openvaf`) for the Verilog-A model, whose .osdi ngspice loads.
- KLayout 0.30 with the kit's PCells (the layout script, and the kit's DRC
  deck that signoff runs), its Python module for layout/rules.py and the
  picture, and Magic and netgen (signoff's extraction and LVS).
- Python 3.11 with numpy, pytest and matplotlib (requirements.txt), make and
  patch. `.ci/run` installs the Debian and Python packages and runs
  `make check` as CI does.

## Layout of the repository

- ip/: one block a file, hand-written SPICE subcircuits, each device's size
  with its reason beside it.
- layout/: isle_drive.py, the hand-placed layout of the whole macro (run in
  `klayout -zz`, by `make layout`); lef.py, the macro's LEF from the GDS
  (`make lef`); rules.py, the project's own measure of LU.b and the space
  beside wide lines on the GDS.
- bench/: plain ngspice decks, one a row family. The row benches probe only
  nets, so they run on the extraction as on the schematic; bench/devices.sp
  probes devices by their schematic names and runs on the schematic
  (`make devices`).
- model/: isle_drive.va, the Verilog-A macromodel; fit.py, the model bench
  (block simulations of the netlist it is given, the fit, the model read
  back, the settle deck on both).
- measure/: the Python measurement code (raw reader, crossing and phase
  margin, settling, spread, spot noise, noise shares), the benches' posts
  (`python3 -m measure BENCH`) and the command benches of start-up
  (`python3 -m measure.command startup`, and `startup_slow` for the slow
  ramps), which find their two devices in the netlist they are given, and
  of the chopped conversion's noise (`python3 -m measure.command
  chop_noise`, with measure/chopnoise.py: the sampling patterns), which
  takes each device's chopped share from a sign run (bench/chop_sign.sp:
  each MOS's threshold shifted in turn in both phases, a device whose effect
  on OUT flips sign is chopped);
  tests/ holds the tests, with the decks they simulate in tests/cases/.
- signoff/: the configurations (isle_drive: every row on the extraction;
  isle_drive_core: DRC, LVS, the LEF, the area, the loop crossing and the
  layout rules of the drawn core), the locked limits (equal copies) and the
  pending list; signoff/crossings/: the configuration of the records outside
  CI; signoff/rc/: both configurations on an RC extraction (`make rc`,
  outside CI);
  tests/faults/: the planted faults.
- tools/: the generators of doc/transistors.md, the tables above, the
  datasheet's tables, the plots, the layout picture and the pin picture
  with the datasheet's pin table (`make pictures`); records.py, the records
  through the model; rc_compare.py, each row on the RC extraction beside
  the C-only run (`make rc`).
- doc/: datasheet, design review table (design_review.rst) and the runs
  behind it (review_runs.md), design failures (failures.md), transistor
  summary (transistors.md), the records at the ranges' crossings and from
  slow ramps (crossings.md), through the model (records.md) and on an RC
  extraction (rc.md).
