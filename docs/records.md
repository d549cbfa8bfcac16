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

2026-12-25, by hand, the two commands above one after the other (the
recipe of `make records` less its prerequisites `make model` and
`make layout`, whose outputs were there and up to date), with ip/ and
layout/ as at commit e45e737; signoff 1.6c, ngspice 45; two ngspice
processes at a time. model/ is not committed yet, so the files are named by
their SHA-256 (first 12 digits): model/fit.py bed59200d150,
model/isle_drive.va 613458def119, build/model/isle_drive.osdi d43da3bbaf17,
build/gds/isle_drive.gds 94abb0491e42.

| step | when (UTC) | result |
|---|---|---|
| fit, tt, ss_hot, ff_hot | 08:53:53 to 08:58:42 | exit 0; the model's settling error against the transistors 3.343 % (tt), 5.236 % (ss_hot), 3.657 % (ff_hot); limit 15 % |
| tools/records.py | 08:58:42 to 09:01:55 | exit 0; figures below |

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

Run: `make records` as above, 2026-12-25 08:58 UTC, fit folder
build/records.fit; ngspice's integral (the printed totals) and numpy's on
the spectra (the shares).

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
| wake time, worst | 336.3 ns (INP 0.15 V) | 341.8 ns (INP 0.15 V) |
| wake time, mean | 288.7 ns | 330.3 ns |
| sample error, worst | +1.878 mV (INP 0.15 V) | +2.080 mV (INP 0.15 V) |
| sample error, mean | +1.658 mV | +1.692 mV |
| supply current, average over the schedule | 53.99 uA | 47.94 uA |
| supply current, mean over the on-times | 261.3 uA | 239.4 uA |
| supply current, mean over the sleeps | 2.151 uA | 0.091 uA |
| energy a cycle (10 us) | 0.648 nJ | 0.575 nJ |
| run time, ngspice | 15.7 s (1 ms, 1.0 million points) | 190 s (0.1 ms) |

By level (each of the model's ten cycles at a level gave the same figures
within 0.01 ns and 1 uV):

| INP (V) | model wake (ns) | transistors wake (ns) | model error (mV) | transistors error (mV) |
|---|---|---|---|---|
| 0.150 | 336.31 | 341.82 | 1.878 | 2.080 |
| 0.165 | 235.40 | 337.84 | 1.834 | 1.971 |
| 0.180 | 248.71 | 335.47 | 1.789 | 1.878 |
| 0.195 | 261.41 | 333.26 | 1.744 | 1.795 |
| 0.210 | 273.24 | 331.20 | 1.699 | 1.721 |
| 0.225 | 283.98 | 329.30 | 1.654 | 1.654 |
| 0.255 | 301.93 | 325.80 | 1.564 | 1.534 |
| 0.270 | 309.23 | 324.20 | 1.519 | 1.480 |
| 0.285 | 315.60 | 322.69 | 1.473 | 1.429 |
| 0.300 | 321.16 | 321.25 | 1.428 | 1.381 |

Run: `make records` as above, 2026-12-25 08:58 to 09:02 UTC, tt, fit
folder build/records.fit; the model is the card fitted there at tt.

**What the schedule shows.** On the transistors every wake is within 342
ns, a third of the 1 us limit, and every sample within 2.1 mV of INP (the
settled error: the systematic offset and the gain error, largest at
0.15 V; within the function row's 10 mV). The schedule costs 48 uA on
average and 0.58 nJ a sample: less than the 20 % duty cycle of the enabled
270 uA (54 uA), since the bias brings the supply current up only 200 to
300 ns after EN (2.6 uA at 50 ns, 53 uA at 200 ns, 242 uA at 300 ns). The
sleeps cost almost nothing (0.09 uA on average, the current under 0.1 uA
within 100 ns of EN falling).

**Where the model falls short** (scan figures: worst wake difference
30.3 %, worst sample error difference 0.20 mV, average current and energy
+12.6 %):

- Wake time by level. tau_wake is fitted to the transistors' wake at
  INP = 0.3 V only (the wake bench), where the two agree (321.16 against
  321.25 ns). The transistors wake more slowly at lower levels (321 to
  342 ns); the model does the opposite (321 down to 235 ns) except at
  0.15 V, where its output overshoots its final value by up to 0.26 mV
  (near 270 ns), beyond the 0.150 mV band, and leaves the band only at
  336 ns. The worst wake over the schedule comes out right (336
  against 342 ns), the mean does not (289 against 330 ns).
- Supply current. The model's current follows its enable state, which
  rises and falls with tau_wake (63 ns): it draws 147 uA 50 ns after EN
  where the transistors draw 2.6 uA, and keeps drawing as EN falls (56 uA
  100 ns after, 2.3 uA after 300 ns), where the transistors stop within
  100 ns. Both add up to the model's 12.6 % more charge a cycle.
- Sample error: within 0.20 mV of the transistors; the model's gain error
  is fitted at INP = 0.225 V, where the two agree to 1 uV.
- OUT asleep: the model holds OUT at 10.9 mV in sleep, the transistors at
  0.0 mV (the model's R2 returns OUT to vout0 also while asleep). No figure
  here depends on it, since each wake is counted to its own final value.

**Time step.** The schedule on the model again with steps of at most
0.25 ns in place of 1 ns (the same card and deck, by hand, 2026-12-25
09:03 UTC, 59 s): every cycle's wake time within 0.025 ns and sample error
within 0.04 uV of the 1 ns run, the supply figures within 0.05 %.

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
  the card of an earlier fit at tt, 08:40 UTC) it gave 54.30 uV rms for the 1 kOhm source, whose
  spectrum integrates to 36.81 uV (and whose three noise sources, which
  ngspice integrates as 35.50, 6.89 and 6.89 uV, add up in power to
  36.8 uV), and 164.0 uV for the model's device, more than the circuit's
  total of 115.4 uV (its white and 1/f sources, 108.3 and 15.5 uV, add up
  to 109.4 uV). The circuit's total agrees with its spectrum within 0.03 %.
  Fix: tools/records.py integrates the spectra itself and reads only
  ngspice's circuit total, as the cross-check of its own integral.
- **Repeated time points.** The first run of tools/records.py on the
  schedule stopped: "t must have two or more strictly increasing points".
  Late in the 1 ms run (after 460 us) ngspice took steps of zero length
  where EN's pulse and INP's repeated PWL have edges at the same instant:
  116 points repeat the time before them, every vector the same there
  within 2e-13 V and 4e-16 A. Fix: tools/records.py drops a point that
  repeats the time before it when every vector agrees within a millionth
  of its largest value, refuses the run otherwise, and prints how many
  were dropped.
- **The model's wake and supply current against the transistors'** (the
  telemetry section above): 30 % on the wake time at INP = 0.165 V and
  12.6 % on the schedule's energy. Not mended here: the model and its fit
  are model/; the model's figures above are what it gives.
