# Records through the Verilog-A model

Two records that are too long for CI, run through the macro's Verilog-A
model (model/isle_drive.va) with its parameters fitted to the transistors
at each corner, each with a cross-check on the transistors themselves: the
output noise integrated over 1 kHz to 100 MHz, and a telemetry schedule of
100 wake and sleep cycles. Both run the chopped core (the 7-pin macro,
`isle_drive VDD VSS EN CHOP INP FB OUT`, and the model card with the CHOP
pin) with CHOP held low, the decks' `.param chop = 0`. They are records,
judged by no row; failures are recorded here as plainly as the figures.

"Transistors" below means the C-only extraction of the drawn core: the GDS
that `make layout` builds from layout/isle_drive.py, extracted by signoff
(Magic, `parasitics = "c"`), the netlist the model was fitted to at the
same corner. "Model" means the compiled model (build/model/isle_drive.osdi)
with the card that the model bench (model/fit.py) fitted to that extraction
at that corner.

## How it is run

`make records` (outside CI; it builds the model and the layout first):

1. `signoff sim signoff/isle_drive.toml model --corner tt,ss_hot,ff_hot
   --samples 0 -j 2 --out build/records.fit`: the model bench at three
   corners. At each it fits the card (build/records.fit/spec/model/CORNER/
   isle_drive_model.spice, beside the corner's header.spice and the
   extraction, cells.spice) and prints the model's settling error against
   the transistors (the model_settling row's figure).
2. `python3 tools/records.py build/records.fit build/model/isle_drive.osdi`:
   plain ngspice on the decks of bench/records, with the header and the
   macro (card or extraction) included after each deck's title, each run in
   a folder of its own under build/records, and a .spiceinit that is the
   kit's with the model's OSDI and one thread. It prints each figure as
   `name = value` and exits non-zero on any failure: a fit that did not
   finish, a missing file, a log line with error, fatal, aborted, timestep
   too small or unknown model, a raw file that measure.raw refuses, or a
   figure that cannot be measured. Each cycle's figures are written to
   build/records/telemetry/tt/{model,transistors}/cycles.csv. Its
   measurement functions are tested in tests/test_records.py on an RC's
   noise and a three-cycle first-order follower whose figures are known.

Both decks drive CHOP through 1 kOhm at `{chop*vdd}` and instantiate the
macro with its seven pins, as the row benches do; the model card's
subcircuit has the same pins (model/fit.py checks the netlist's). No
change to tools/records.py or bench/records was needed for the chopped
core: a trial of both steps at tt alone (the fit 2026-12-25 22:23 to 22:28
UTC, tools/records.py 22:29 to 22:32 UTC, on the circuit, model and
decks of commit 02a3d22, outputs
build/trial.fit and build/trial.records, exit 0) ran every deck, and the
run below repeated it at the three corners after the merge.

### The run recorded here

`make records`, 2026-12-26 00:20:02 to 00:35:09 UTC, exit 0, on commit
1ac59e8 (the merge of d4fa02e: the input chopper CH1 at 20u, the gate
lines G1 and G2 of one shape, the phase generator's NMOS row redrawn), the
working tree clean but for doc/ (which neither command reads); output in
build/ramps_records.log. The target rebuilt build/gds/isle_drive.gds from
layout/ (the same SHA-256 as the build of 23:19 UTC that `make crossings`
used) and found build/model/isle_drive.osdi up to date with
model/isle_drive.va (unchanged by the merge). signoff 1.6c, ngspice 45;
two ngspice processes at a time, beside other work on the same machine
(load average near 10 on 8 cores, so the run times below are longer than
on an idle one).

| step | when (UTC) | result |
|---|---|---|
| fit, tt, ss_hot, ff_hot | 00:20:02 to 00:31:11 | exit 0; the model's settling error against the transistors 5.230 % (tt), 4.396 % (ss_hot), 3.525 % (ff_hot); limit 15 % |
| tools/records.py | 00:31:12 to 00:35:09 | exit 0; figures below |

### What changed since the earlier run

The earlier run (2026-12-25 11:50 to 11:57 UTC, commit a6b0007) was made on
the core before the chopped mode and the compact core: no CHOP pin, no
choppers or phase generator, Rz at 1.1 kOhm, the earlier floor plan. Since
then the core gained isle_chop and isle_phase and Rz 1.2 kOhm (commits
d2b1885 to 855acc2), was redrawn compact (0ae3d01), and CH1 went from 24u
to 20u (05d260a); the model gained the CHOP pin, its random offset flipped
by the phase, each edge's charge, and M6 by the EKV law (4db207b). The
extraction the model is fitted to, and the model, both differ.
bench/records gained the CHOP pin and tools/records.py reads spaced
`.param` lines (4db207b); neither changed otherwise. What moved:

| figure | earlier run (a6b0007) | this run (1ac59e8) |
|---|---|---|
| fit's settling error, tt; ss_hot; ff_hot | 3.179; 6.188; 13.77 % | 5.230; 4.396; 3.525 % |
| model, tau_wake as fitted at tt | 56.13 ns | 58.19 ns |
| output noise at tt, model; transistors | 114.1; 121.6 uV rms | 116.9; 125.4 uV rms |
| model against transistors, noise total, over the three corners | -5.3 to -7.4 % | -6.0 to -8.0 % |
| transistors, wake time, worst; mean (tt) | 297.0; 289.1 ns | 309.0; 301.0 ns |
| model, wake time, worst; mean (tt) | 303.6; 261.7 ns | 311.9; 271.0 ns |
| worst wake difference, model against transistors | 24.6 % (INP 0.18 V) | 25.2 % (INP 0.18 V) |
| worst sample error difference | 0.085 mV | 0.095 mV |
| supply current over the schedule, model; transistors | 50.95; 45.79 uA | 50.96; 45.49 uA |
| energy a cycle, model; transistors | 0.611; 0.549 nJ | 0.6115; 0.5458 nJ |
| model against transistors, current and energy | +11.3 % | +12.0 % |
| run time, ngspice, schedule: model; transistors | 24.4 s; 160 s | 19.5 s; 231 s |

The chopped core wakes 12 ns later on the transistors at every level (294
to 309 ns, against 282 to 297 ns), its supply current comes up later in a
wake (45 against 65 uA at 200 ns after EN), and its output noise over the
band is 3 % higher (125.4 against 121.6 uV rms at tt). The model's
settling error is now least at ff_hot, where it was within 1.3 points of
its limit before.

## Output noise, 1 kHz to 100 MHz

**What.** bench/records/noise.sp: the unity-gain buffer (FB tied to OUT)
into the 2 pF MIM load, INP = 0.225 V through the 1 kOhm rppd source, EN
high and CHOP low, each through 1 kOhm; one .noise sweep of v(out) against
the source, 20 points a decade from 1 kHz to 100 MHz, one point per
summary so that each device's spectrum is listed. At each fitted corner on
the model, and as a cross-check on the transistors at the same corner.

**How it is integrated.** The total is ngspice's own integral of the output
noise over the sweep (onoise_total); tools/records.py integrates the
output spectrum (onoise_spectrum) again with numpy, each interval's power
density taken as a power of f between its ends (ngspice's rule, exact for
white, 1/f and 1/f^2), and stops unless the two agree within 0.5 % (they
agreed within 0.03 %). The source resistor's share is the same integral of
its own output spectrum (onoise_n.xrin.nr1); "without the source" is
sqrt(total^2 - share^2), the two being uncorrelated. The output is OUT, so
these are output noise; in the band the buffer's gain is 1, and the input
spectrum differs from the output only near and above the crossing.

| corner | model, total (uV rms) | model, source's share | model, without the source | transistors, total | transistors, source's share | transistors, without the source | model against transistors, total |
|---|---|---|---|---|---|---|---|
| tt | 116.9 | 37.22 | 110.8 | 125.4 | 36.75 | 119.9 | -6.8 % |
| ss_hot | 124.3 | 39.19 | 118.0 | 135.1 | 38.57 | 129.5 | -8.0 % |
| ff_hot | 127.8 | 41.24 | 120.9 | 135.9 | 40.86 | 129.6 | -6.0 % |

Run: `make records` as above, 2026-12-26 00:31:12 to 00:31:18 UTC, fit
folder build/records.fit, commit 1ac59e8; ngspice's integral (the printed
totals) and numpy's on the spectra (the shares).

**Where the model falls short.** Up to 1 MHz the model's output noise is
the transistors' within 0.06 % (integrated from 1 kHz: 17.40 against
17.39 uV rms, tt); to 10 MHz it is 0.4 to 0.6 % lower (41.87 against
42.11 uV rms, tt). Above it the transistors' input-referred noise rises
(at 100 MHz 16.95 nV/rtHz against the model's 13.09, tt) and their output
rolls off later (11.00 against 9.02 nV/rtHz at 100 MHz), so the model
gives 6.0 to 8.0 % less over the whole band. The model carries only an
input noise fitted from 1 kHz to 1 MHz (white plus 1/f, model/fit.py); it
has no noise source behind stage 1, nor on the PB and PC lines. Its noise
figure is good below 10 MHz and low above it. (Integrals to 1 and 10 MHz
and the densities at 100 MHz read from the same run's spectra with
tools/records.py's noise_integral, by hand, 2026-12-26 00:36 UTC.)

**For scale** (computed, not simulated): kT/C of the ADC's 2 pF at 27 C is
45.5 uV rms, and 0.1 % of the lowest input, 0.15 V, is 150 uV. The
buffer's 125 uV rms over 1 kHz to 100 MHz (transistors, tt) is of the
order of the 0.1 % band that the wake time is counted to. The noise of one
sample is not this figure: the ADC's switch and capacitor set its band,
and what lies above 100 MHz and folds into the sample is not simulated.
With CHOP toggled between samples, a conversion's mean loses stage 1's
1/f part as well (the chop_noise row, an estimate from .noise; the
crossings record gives it at every crossing); this record holds CHOP low.

## Telemetry schedule, 100 cycles

**What.** bench/records/telemetry.sp, at tt: a housekeeping ADC that scans
ten channels in turn, each with the reference level its range needs (a tap
chosen ahead of the 1 kOhm source). Each cycle, on one clock edge, the
sequencer moves the tap and raises EN (1 ns edges; EN through 1 kOhm); the
buffer has 2 us to wake and settle (twice the 1 us wake limit), the ADC
samples at 1.99 us, 10 ns before EN falls, and converts for 8 us with the
buffer asleep: 10 us a cycle, 100 kS/s in all, 10 kS/s a channel, 20 % of
the time awake. CHOP is held low through 1 kOhm. The ten levels, 0.15,
0.3, 0.18, 0.27, 0.225, 0.165, 0.285, 0.195, 0.255 and 0.21 V, alternate
large and small moves and take both ends of the range; ten scans make 100
cycles (1 ms). Into 2 pF, FB tied to OUT. Time steps of at most 1 ns.

**Measured by tools/records.py**, for each cycle: the wake time, from EN's
source edge midpoint to the last exit of +-0.1 % of OUT's value at the
sample instant (measure's `started`, the wake bench's measure, on the
cycle's window up to the sample instant); the sample error, OUT - INP at
the sample instant; over the run, the supply current averaged from
-i(vdd), its mean over the on-times and over the sleeps, and the energy a
cycle, the integral of v(vdd) x -i(vdd) over the run over 100. It checks
that the run lasts 100 periods, that EN is high in each on-time and low
in each sleep, and that each sampled INP lies in 0.15 to 0.3 V and differs
from the cycle before's.

**Cross-check.** The same deck with ncycle=10, one scan of the ten levels,
on the transistors at tt (a full 1 ms would take about 40 minutes on
them at this run's pace); the model's first ten cycles are compared with
it cycle by cycle.

| | model, 100 cycles | transistors, first 10 cycles |
|---|---|---|
| wake time, worst | 311.9 ns (INP 0.15 V) | 309.0 ns (INP 0.15 V) |
| wake time, mean | 271.0 ns | 301.0 ns |
| sample error, worst | +1.780 mV (INP 0.15 V) | +1.876 mV (INP 0.15 V) |
| sample error, mean | +1.576 mV | +1.598 mV |
| supply current, average over the schedule | 50.96 uA | 45.49 uA |
| supply current, mean over the on-times | 247.2 uA | 227.1 uA |
| supply current, mean over the sleeps | 1.884 uA | 0.091 uA |
| energy a cycle (10 us) | 0.6115 nJ | 0.5458 nJ |
| run time, ngspice | 19.5 s (1 ms, 1.0 million points) | 231 s (0.1 ms) |

By level (each of the model's ten cycles at a level gave the same figures
within 0.01 ns and 1 uV):

| INP (V) | model wake (ns) | transistors wake (ns) | model error (mV) | transistors error (mV) |
|---|---|---|---|---|
| 0.150 | 311.88 | 308.98 | 1.780 | 1.876 |
| 0.165 | 275.88 | 307.06 | 1.741 | 1.807 |
| 0.180 | 228.38 | 305.18 | 1.701 | 1.743 |
| 0.195 | 239.41 | 303.44 | 1.660 | 1.684 |
| 0.210 | 249.86 | 301.82 | 1.619 | 1.629 |
| 0.225 | 259.57 | 300.33 | 1.577 | 1.577 |
| 0.255 | 276.37 | 297.62 | 1.489 | 1.480 |
| 0.270 | 283.46 | 296.38 | 1.444 | 1.435 |
| 0.285 | 289.76 | 295.21 | 1.398 | 1.393 |
| 0.300 | 295.37 | 294.10 | 1.351 | 1.352 |

Run: `make records` as above, 2026-12-26 00:31:12 to 00:35:09 UTC, tt,
fit folder build/records.fit, commit 1ac59e8; the model is the card
fitted there at tt.

**What the schedule shows.** On the transistors every wake is within 309
ns, under a third of the 1 us limit, and every sample within 1.9 mV of INP
(the settled error: the systematic offset and the gain error, largest at
0.15 V; within the function row's 10 mV). The schedule costs 45.5 uA on
average and 0.55 nJ a sample: less than the 20 % duty cycle of the
enabled 255 uA (51 uA; the transistors' current awake on the wake bench at
tt, as the fit reads it), since the bias brings the supply current up only
200 to 300 ns after EN (1.3 uA at 50 ns, 26 uA at 100 ns, 45 uA at
200 ns, 246 uA at 300 ns). The sleeps cost almost nothing (0.091 uA on
average, the current under 0.1 uA within 59 ns of EN falling), and OUT
sits at VSS in them (within 0.31 uV over the last 4 us of each sleep).
Read from the same run's waveforms: before the bias comes up, OUT dips
6.0 to 8.7 mV below VSS (near 128 ns after EN); when it comes up, OUT
rises past its level to a peak of 0.28 to 0.39 V, 86 mV (at 0.3 V) to
128 mV (at 0.15 V) above the level, 224 to 232 ns after EN, and comes back
down: more than 10 mV above the level for 14.6 ns at 0.3 V and 22.0 ns at
0.15 V. The lower the level, the larger the overshoot, which fits their
wake being the longer the lower the level. The ADC samples 1.77 us after
the peak. (The currents after EN, the dip, the peaks and OUT asleep read
from the run's raw files with tools/records.py's own reader, by hand,
2026-12-26 00:36 UTC.)

**Where the model falls short** (scan figures: worst wake difference
25.2 %, worst sample error difference 0.095 mV, average current and
energy +12.0 %):

- Wake time by level. tau_wake is fitted to the transistors' wake at
  INP = 0.3 V only (the wake bench: 295.40 against 295.13 ns), and in the
  schedule the two agree there (295.37 against 294.10 ns). The
  transistors wake more slowly at lower levels (294 to 309 ns; their
  overshoot above); the model, which rises without such a peak, does the
  opposite (295 down to 228 ns at 0.18 V) except at 0.15 and 0.165 V,
  where its output overshoots its final value by 0.267 and 0.171 mV (near
  251 and 267 ns), beyond the 0.152 and 0.167 mV bands, and leaves the
  band only at 312 and 276 ns; from 0.18 V up its overshoot (0.102 mV at
  most) stays inside the band. The worst wake over the schedule comes out
  close (312 against 309 ns, the model 0.9 % longer), the mean does not
  (271 against 301 ns); the largest difference is at 0.18 V (228 against
  305 ns, 25.2 %).
- Supply current. The model's current follows its enable state, which
  rises and falls with tau_wake (58.2 ns): it draws 147 uA 50 ns after EN
  where the transistors draw 1.3 uA, and keeps drawing as EN falls
  (46 uA 100 ns after, 1.5 uA after 300 ns, under 0.1 uA only after
  462 ns), where the transistors are under 0.1 uA within 59 ns. Both add
  up to the model's 12.0 % more charge a cycle.
- Sample error: within 0.095 mV of the transistors (at 0.15 V); the
  model's gain error is fitted at INP = 0.225 V, where the two agree to
  the digits printed (1.577 mV).
- OUT asleep: not short. The model ties OUT to VSS in sleep (within
  1e-17 V over the last 4 us of each), as the transistors do.

**Time step.** The schedule on the model again with steps of at most
0.25 ns in place of 1 ns (the same card and deck with only the .tran line
changed, run and measured by tools/records.py's own functions from a
scratch script, by hand, 2026-12-26 00:53:20 to 00:54:35 UTC, commit
1ac59e8, ngspice 71 s, 4.0 million points, 188 repeated ones dropped; exit
0): every cycle's wake time within 0.039 ns and sample error within
0.0001 mV (the rounding of cycles.csv) of the 1 ns run, the supply figures
within 0.05 % (the mean over the sleeps, 1.883 against 1.884 uA; the
others within 0.02 %). The earlier core's check (2026-12-25 11:58 UTC,
commit a6b0007) gave 0.038 ns and 0.04 %.

## What was not done

- Either record with CHOP high, or with CHOP toggled between samples (the
  chopped conversion): both decks hold CHOP low, so the model's flipped
  offset (vos1, zero on the fitted card) and its charge at each CHOP edge
  (qchop, dqchop) are not exercised here. The chopped mode's own figures
  on the transistors are in the sign-off rows and, at the crossings, in
  Crossings of the ranges and slow supply ramps.
- The telemetry schedule at ss_hot and ff_hot, on the model or the
  transistors: it was run at tt only, although the fits are there
  (build/records.fit) and the model runs it in seconds.
- All 100 cycles on the transistors (about 40 minutes at tt at this run's
  pace): one scan of ten, each level once. Mismatch: none, at any corner.
- The noise record at ss_cold (not fitted), and at INP = 0.15 and 0.3 V.
- Noise above 100 MHz, and the noise of a sample (ngspice has no periodic
  noise analysis, so nothing of what folds into a sampled value); noise in
  the transients (the kit's devices are silent in ngspice's transient
  noise).
- The supply current counts the VDD pin only; the EN, CHOP and INP
  drivers' currents (into 1 kOhm and the gates) are not in it, nor the
  ADC's own.
- The time-step check on the transistors: the model's alone (above).

## Failures and slips

- **ngspice's integral of one device's noise.** With one point per
  summary, ngspice 45 lists each device's integrated noise beside the
  total (onoise_total_DEVICE in the integrated plot). For the kit's OSDI
  resistor and for the model's OSDI device these disagree with the
  devices' own spectra: in a first run at tt (08:42 UTC, on the model with
  the card of an earlier fit at tt, 08:40 UTC) it gave 54.30 uV rms for
  the 1 kOhm source, whose spectrum integrates to 36.81 uV (and whose
  three noise sources, which ngspice integrates as 35.50, 6.89 and
  6.89 uV, add up in power to 36.8 uV), and 164.0 uV for the model's device,
  more than the circuit's total of 115.4 uV (its white and 1/f sources,
  108.3 and 15.5 uV, add up to 109.4 uV). The circuit's total agrees with
  its spectrum within 0.03 %. Fix: tools/records.py integrates the spectra
  itself and reads only ngspice's circuit total, as the cross-check of its
  own integral. Not looked at again in this run, which does not write the
  devices' integrals.
- **Repeated time points.** The first run of tools/records.py on the
  schedule stopped: "t must have two or more strictly increasing points".
  Late in the 1 ms run (after 460 us) ngspice took steps of zero length
  where EN's pulse and INP's repeated PWL have edges at the same instant:
  116 points repeat the time before them. Fix: tools/records.py drops a
  point that repeats the time before it when every vector agrees within a
  millionth of its largest value, refuses the run otherwise, and prints how
  many were dropped. The run of commit a6b0007 had the same: 116 points
  from 460 us on (188 in its 0.25 ns run, from 70 us on), each at a
  cycle's start or at the end of its 1 ns edges, with the supply current
  differing by up to 2.1e-10 A there, 0.84 of the tolerance. This run
  (1ac59e8) again: 116 points from 460 us on in the model's schedule
  (none in the transistors' ten cycles); every voltage the same there
  within 1.4e-13 V, the supply current within 2.0e-10 A, 0.80 of the
  tolerance (a millionth of the largest current, 254.7 uA), so a jump a
  quarter larger would have stopped the run. Not looked into further.
- **The model's sleep output at 10.9 mV.** A run before the model was
  committed (2026-12-25 08:53 to 09:02 UTC) found the model holding OUT at
  10.9 mV asleep, where the transistors hold it at VSS: R2 returned OUT to
  vout0 whatever the enable state. Mended in the model (Design failures,
  "The model asleep held OUT at 11 mV": R2 returns to s x vout0); in this
  run OUT asleep is within 1e-17 V of VSS over the last 4 us of each
  sleep.
- **The model's wake and supply current against the transistors'** (the
  telemetry section above): 25.2 % on the wake time at INP = 0.18 V
  (24.6 % on commit a6b0007, 29.5 % at 0.165 V before it) and 12.0 % on
  the schedule's energy (11.3 %, 12.6 %), still there on the chopped core
  as after the PB and PC lines entered the model, as expected: tau_wake is fitted at one level, and the model's
  supply current follows its enable state, not the bias start-up. Not
  mended here: the model and its fit are model/; the model's figures above
  are what it gives.
