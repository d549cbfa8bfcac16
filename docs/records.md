# Records through the Verilog-A model

Two records that are too long for CI, run through the macro's Verilog-A
model (model/isle_drive.va) with its parameters fitted to the transistors
at each corner, each with a cross-check on the transistors themselves: the
output noise integrated over 1 kHz to 100 MHz, and a telemetry schedule of
100 wake and sleep cycles. They are records, judged by no row; failures are
recorded here as plainly as the figures.

"Transistors" below means the C-only extraction of the drawn core: the GDS
that `make layout` builds from layout/isle_drive.py, extracted by signoff
(Magic, `parasitics = "c"`), the netlist the model was fitted to at the
same corner. "Model" means the compiled model (build/model/isle_drive.osdi)
with the card that the model bench (model/fit.py) fitted to that extraction
at that corner.

## How it is run

`make records` (outside CI; it needs the model and the layout built):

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

### The run recorded here

2026-12-25, by hand, the two commands above one after the other, output
to build/records.log (the recipe of `make records` less its prerequisites
`make model` and `make layout`, whose outputs were there and up to date),
on commit 66f6db1 with model/, ip/, layout/, bench/records and
tools/records.py unmodified at the start (git status); build/records.fit
and build/records were deleted first. At 09:08:21, during the fit, the
module docstring of model/fit.py was edited in the working tree; the
ff_hot fit, which started near 09:11, ran with that file, whose code is
the commit's (the two parse to the same syntax tree apart from the
docstring). build/model/isle_drive.osdi was compiled from
model/isle_drive.va at that commit (OpenVAF on the committed source into a
scratch folder gave the same bytes), the GDS built from layout/ at that
commit. signoff 1.6c, ngspice 45; two ngspice processes at a time,
beside a sign-off run on the same machine (so the run times below are
longer than on an idle one).

| step | when (UTC) | result |
|---|---|---|
| fit, tt, ss_hot, ff_hot | 09:08:16 to 09:13:24 | exit 0; the model's settling error against the transistors 3.343 % (tt), 5.236 % (ss_hot), 3.657 % (ff_hot); limit 15 % |
| tools/records.py | 09:13:24 to 09:16:23 | exit 0; figures below |

### What changed since the earlier run

An earlier run (2026-12-25 08:53 to 09:02 UTC) was made before the model
and its fit were committed. Since then model/isle_drive.va has changed:
R2 returns OUT to s x vout0 in place of vout0, so that asleep the model
ties OUT to VSS where it held it at 10.9 mV (Design failures, "The model
asleep held OUT at 11 mV"). model/fit.py is the file the earlier run used
(the same SHA-256), ip/ and layout/ are as they were. What moved:

| figure (tt) | earlier run | this run |
|---|---|---|
| model, OUT asleep | 10.9 mV | 0.0 mV (within 2.2e-13 V of VSS at the end of each sleep) |
| model, tau_wake as fitted | 63 ns | 62.94 ns |
| model, wake time, worst (INP 0.15 V) | 336.3 ns | 335.0 ns |
| model, wake time, shortest (INP 0.165 V) | 235.4 ns | 238.3 ns |
| model, wake time, mean | 288.7 ns | 289.6 ns |
| model, overshoot at INP 0.15 V | 0.26 mV near 270 ns | 0.24 mV near 276 ns |
| model, supply current, mean over the sleeps | 2.151 uA | 2.148 uA |
| worst wake difference, model against transistors | 30.3 % | 29.5 % (INP 0.165 V) |
| run time, ngspice: model; transistors | 15.7 s; 190 s | 15.3 s; 176 s |

By level, the model's wake moved by -1.3 ns at 0.15 V (its overshoot
there now peaks lower), +2.9 ns at 0.165 V, and less the higher the
level, +0.01 ns at 0.3 V: with OUT starting from VSS, it has 10.9 mV
more to rise.

Everything else came out the same to the digits given: the three fits'
settling errors, every noise figure on the model and on the transistors,
the model's sample errors, its supply current averaged over the schedule
and over the on-times, its energy a cycle, and all the transistors'
telemetry figures. The model's wake and energy differences from the
transistors remain (below).

## Output noise, 1 kHz to 100 MHz

**What.** bench/records/noise.sp: the unity-gain buffer (FB tied to OUT)
into the 2 pF MIM load, INP = 0.225 V through the 1 kOhm rppd source, EN
high through 1 kOhm; one .noise sweep of v(out) against the source, 20
points a decade from 1 kHz to 100 MHz, one point per summary so that each
device's spectrum is listed. At each fitted corner on the model, and as a
cross-check on the transistors at the same corner.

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
| tt | 115.5 | 36.82 | 109.4 | 123.7 | 36.69 | 118.1 | -6.6 % |
| ss_hot | 122.4 | 38.66 | 116.1 | 132.6 | 38.40 | 126.9 | -7.7 % |
| ff_hot | 126.7 | 40.84 | 120.0 | 134.6 | 40.81 | 128.3 | -5.9 % |

Run: `make records` as above, 2026-12-25 09:13:24 to 09:13:27 UTC, fit
folder build/records.fit, commit 66f6db1; ngspice's integral (the printed
totals) and numpy's on the spectra (the shares).

**Where the model falls short.** Up to 10 MHz the model's output noise is
the transistors' within 0.3 % (integrated from 1 kHz: 17.37 against
17.35 uV rms to 1 MHz, 41.84 against 41.96 uV rms to 10 MHz, tt). Above
it the transistors' input-referred noise rises (at 100 MHz 16.4 nV/rtHz
against the model's 13.0) and their output rolls off later (10.8 against
8.7 nV/rtHz at 100 MHz), so the model gives 6 to 8 % less over the whole
band. The model carries only an input noise fitted from 1 kHz to 1 MHz
(white plus 1/f, model/fit.py); it has no noise source behind stage 1. Its
noise figure is good below 10 MHz and low above it.

**For scale** (computed, not simulated): kT/C of the ADC's 2 pF at 27 C is
45.5 uV rms, and 0.1 % of the lowest input, 0.15 V, is 150 uV. The
buffer's 124 uV rms over 1 kHz to 100 MHz (transistors, tt) is of the
order of the 0.1 % band that the wake time is counted to. The noise of one
sample is not this figure: the ADC's switch and capacitor set its band,
and what lies above 100 MHz and folds into the sample is not simulated.

## Telemetry schedule, 100 cycles

**What.** bench/records/telemetry.sp, at tt: a housekeeping ADC that scans
ten channels in turn, each with the reference level its range needs (a tap
chosen ahead of the 1 kOhm source). Each cycle, on one clock edge, the
sequencer moves the tap and raises EN (1 ns edges; EN through 1 kOhm); the
buffer has 2 us to wake and settle (twice the 1 us wake limit), the ADC
samples at 1.99 us, 10 ns before EN falls, and converts for 8 us with the
buffer asleep: 10 us a cycle, 100 kS/s in all, 10 kS/s a channel, 20 % of
the time awake. The ten levels, 0.15, 0.3, 0.18, 0.27, 0.225, 0.165, 0.285,
0.195, 0.255 and 0.21 V, alternate large and small moves and take both
ends of the range; ten scans make 100 cycles (1 ms). Into 2 pF, FB tied to
OUT. Time steps of at most 1 ns.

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
on the transistors at tt (a full 1 ms would take about 30 minutes on
them); the model's first ten cycles are compared with it cycle by cycle.

| | model, 100 cycles | transistors, first 10 cycles |
|---|---|---|
| wake time, worst | 335.0 ns (INP 0.15 V) | 341.8 ns (INP 0.15 V) |
| wake time, mean | 289.6 ns | 330.3 ns |
| sample error, worst | +1.878 mV (INP 0.15 V) | +2.080 mV (INP 0.15 V) |
| sample error, mean | +1.658 mV | +1.692 mV |
| supply current, average over the schedule | 53.99 uA | 47.94 uA |
| supply current, mean over the on-times | 261.3 uA | 239.4 uA |
| supply current, mean over the sleeps | 2.148 uA | 0.091 uA |
| energy a cycle (10 us) | 0.648 nJ | 0.575 nJ |
| run time, ngspice | 15.3 s (1 ms, 1.0 million points) | 176 s (0.1 ms) |

By level (each of the model's ten cycles at a level gave the same figures
within 0.01 ns and 1 uV):

| INP (V) | model wake (ns) | transistors wake (ns) | model error (mV) | transistors error (mV) |
|---|---|---|---|---|
| 0.150 | 335.03 | 341.82 | 1.878 | 2.080 |
| 0.165 | 238.33 | 337.84 | 1.834 | 1.971 |
| 0.180 | 251.09 | 335.47 | 1.789 | 1.878 |
| 0.195 | 263.27 | 333.26 | 1.744 | 1.795 |
| 0.210 | 274.64 | 331.20 | 1.699 | 1.721 |
| 0.225 | 284.99 | 329.30 | 1.654 | 1.654 |
| 0.255 | 302.37 | 325.80 | 1.564 | 1.534 |
| 0.270 | 309.49 | 324.20 | 1.519 | 1.480 |
| 0.285 | 315.72 | 322.69 | 1.473 | 1.429 |
| 0.300 | 321.17 | 321.25 | 1.428 | 1.381 |

Run: `make records` as above, 2026-12-25 09:13:27 to 09:16:23 UTC, tt,
fit folder build/records.fit, commit 66f6db1; the model is the card
fitted there at tt.

**What the schedule shows.** On the transistors every wake is within 342
ns, a third of the 1 us limit, and every sample within 2.1 mV of INP (the
settled error: the systematic offset and the gain error, largest at
0.15 V; within the function row's 10 mV). The schedule costs 48 uA on
average and 0.58 nJ a sample: less than the 20 % duty cycle of the enabled
270 uA (54 uA), since the bias brings the supply current up only 200 to
300 ns after EN (2.6 uA at 50 ns, 54 uA at 200 ns, 242 uA at 300 ns). The
sleeps cost almost nothing (0.09 uA on average, the current under 0.1 uA
within 60 ns of EN falling), and OUT sits at VSS in them (within 0.11 uV
over the last 4 us of each sleep). Read from the same run's waveforms:
when the bias comes up, the transistors' OUT rises past its level to a
peak of 0.30 to 0.32 V, 234 to 237 ns after EN whatever the level, and
comes back down: more than 10 mV above the level for 7 ns at 0.3 V and
up to 29 ns at 0.15 V. The lower the level, the further it comes back,
which fits their wake being the longer the lower the level. The ADC
samples 1.75 us after it.

**Where the model falls short** (scan figures: worst wake difference
29.5 %, worst sample error difference 0.20 mV, average current and energy
+12.6 %):

- Wake time by level. tau_wake is fitted to the transistors' wake at
  INP = 0.3 V only (the wake bench), where the two agree (321.17 against
  321.25 ns). The transistors wake more slowly at lower levels (321 to
  342 ns; their peak near 0.3 V above); the model, which rises without
  such a peak, does the opposite (321 down to 238 ns) except at 0.15 V,
  where its output overshoots its final value by up to 0.24 mV (near
  276 ns), beyond the 0.150 mV band, and leaves the band only at 335 ns.
  The worst wake over the schedule comes out right (335 against 342 ns),
  the mean does not (290 against 330 ns).
- Supply current. The model's current follows its enable state, which
  rises and falls with tau_wake (62.9 ns): it draws 148 uA 50 ns after EN
  where the transistors draw 2.6 uA, and keeps drawing as EN falls (55 uA
  100 ns after, 2.3 uA after 300 ns, under 0.1 uA only after 500 ns),
  where the transistors are under 0.1 uA within 60 ns. Both add up to the
  model's 12.6 % more charge a cycle.
- Sample error: within 0.20 mV of the transistors; the model's gain error
  is fitted at INP = 0.225 V, where the two agree to 1 uV.
- OUT asleep: no longer short. The model ties OUT to VSS in sleep (within
  2.2e-13 V at the end of each), as the transistors do; in the earlier run
  it held it at 10.9 mV (above). Each wake is counted to its own final
  value, so the wake times moved only as much as a start 10.9 mV lower
  moves them (-1.3 to +2.9 ns).

**Time step.** The schedule on the model again with steps of at most
0.25 ns in place of 1 ns (the same card and deck with only the .tran step
changed, measured by tools/records.py's own functions, by hand,
2026-12-25 09:16:55 to 09:18:01 UTC, ngspice 62 s, 4.0 million points,
188 repeated ones dropped; exit 0): every cycle's wake time within
0.025 ns and sample error within 1e-14 V of the 1 ns run, the supply
figures within 0.02 %.

## What was not done

- The telemetry schedule at ss_hot and ff_hot, on the model or the
  transistors: it was run at tt only, although the fits are there
  (build/records.fit) and the model runs it in seconds.
- All 100 cycles on the transistors (about 30 minutes at tt): one scan of
  ten, each level once. Mismatch: none, at any corner.
- The noise record at ss_cold (not fitted), and at INP = 0.15 and 0.3 V.
- Noise above 100 MHz, and the noise of a sample (ngspice has no periodic
  noise analysis, so nothing of what folds into a sampled value); noise in
  the transients (the kit's devices are silent in ngspice's transient
  noise).
- The supply current counts the VDD pin only; the EN and INP drivers'
  currents (into 1 kOhm and the gates) are not in it, nor the ADC's own.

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
  own integral.
- **Repeated time points.** The first run of tools/records.py on the
  schedule stopped: "t must have two or more strictly increasing points".
  Late in the 1 ms run (after 460 us) ngspice took steps of zero length
  where EN's pulse and INP's repeated PWL have edges at the same instant:
  116 points repeat the time before them, every vector the same there
  within 2e-13 V and 4e-16 A. Fix: tools/records.py drops a point that
  repeats the time before it when every vector agrees within a millionth
  of its largest value, refuses the run otherwise, and prints how many
  were dropped. This run had the same: 116 points from 460 us on, every
  vector the same within 1.5e-13 V and 3.7e-16 A, dropped (188 in the
  0.25 ns run).
- **The model's sleep output at 10.9 mV.** The earlier run found the model
  holding OUT at 10.9 mV asleep, where the transistors hold it at VSS: R2
  returned OUT to vout0 whatever the enable state. Mended in the model
  (Design failures, "The model asleep held OUT at 11 mV": R2 returns to
  s x vout0); in this run OUT asleep is within 2.2e-13 V of VSS.
- **The model's wake and supply current against the transistors'** (the
  telemetry section above): 29.5 % on the wake time at INP = 0.165 V
  (30.3 % in the earlier run) and 12.6 % on the schedule's energy (the
  same), both still there after the sleep output was mended, as expected:
  tau_wake is fitted at one level, and the model's supply current follows
  its enable state, not the bias start-up. Not mended here: the model and
  its fit are model/; the model's figures above are what it gives.
