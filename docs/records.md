# Records through the Verilog-A model

Made on the core before the chopped mode (commit ac0850b and earlier), with
no CHOP pin; not yet run again on the chopped core (signoff/pending,
records-chop).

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
`make model` and `make layout`, whose outputs were there; see below), on
commit a6b0007 with model/, ip/, layout/, bench/records and
tools/records.py unmodified from the start to the end (git status before
the fit and after tools/records.py; files in docs/ and README.md, which
neither command reads, were changed in the working tree meanwhile);
build/records.fit and build/records were deleted first.
build/model/isle_drive.osdi was compiled from model/isle_drive.va at that
commit: OpenVAF on the committed source, in a scratch folder with the same
relative paths, gave the same bytes three times (under another output name
it gives other bytes). build/gds/isle_drive.gds was built at 11:34 UTC,
after the last change to layout/ (11:04 UTC); it was not rebuilt, nor
compared with a fresh build, for this run, and its SHA-256 was the same
before the fit and after tools/records.py. signoff 1.6c, ngspice 45; two
ngspice processes at a time, beside other work on the same machine (so
the run times below are longer than on an idle one).

| step | when (UTC) | result |
|---|---|---|
| fit, tt, ss_hot, ff_hot | 11:50:00 to 11:54:56 | exit 0; the model's settling error against the transistors 3.179 % (tt), 6.188 % (ss_hot), 13.77 % (ff_hot); limit 15 % |
| tools/records.py | 11:54:57 to 11:57:42 | exit 0; figures below |

The settling error at ff_hot is within 1.3 points of its limit. It comes
from the falling edge (14.52 ns on the model against 12.76 ns on the
transistors), and is the band's edge more than the waveforms' gap: read
from the fit's settle runs at ff_hot, the ring 15 ns after the fall peaks
at 0.132 mV on the transistors, inside the 0.150 mV band, and at 0.167 mV
on the model, just outside it (as in Design failures, "The model missed
the transistors' settling after the bias change").

### What changed since the earlier run

The earlier run (2026-12-25 09:08 to 09:16 UTC, commit 66f6db1) was made
before commit a6b0007 changed both sides of the comparison. The circuit:
the input pair's n-well on VDD, the bias at half its current with the PB
line at L = 0.5 um, the core redrawn, so the extraction the model is
fitted to differs. The model: it now carries the PB line and the PC line
as slow nodes that move M7's current, and its fit brings the pair's
excess-phase pole fpe to the transistors' loop phase margin (518 MHz at
tt, against 710 MHz from the blocks). bench/records and tools/records.py
are as they were. What moved:

| figure | earlier run (66f6db1) | this run (a6b0007) |
|---|---|---|
| fit's settling error, tt; ss_hot; ff_hot | 3.343; 5.236; 3.657 % | 3.179; 6.188; 13.77 % |
| model, tau_wake as fitted at tt | 62.94 ns | 56.13 ns |
| output noise at tt, model; transistors | 115.5; 123.7 uV rms | 114.1; 121.6 uV rms |
| model against transistors, noise total, over the three corners | -5.9 to -7.7 % | -5.3 to -7.4 % |
| transistors, wake time, worst; mean (tt) | 341.8; 330.3 ns | 297.0; 289.1 ns |
| model, wake time, worst; mean (tt) | 335.0; 289.6 ns | 303.6; 261.7 ns |
| worst wake difference, model against transistors | 29.5 % (INP 0.165 V) | 24.6 % (INP 0.18 V) |
| worst sample error difference | 0.20 mV | 0.085 mV |
| supply current over the schedule, model; transistors | 53.99; 47.94 uA | 50.95; 45.79 uA |
| energy a cycle, model; transistors | 0.648; 0.575 nJ | 0.611; 0.549 nJ |
| model against transistors, current and energy | +12.6 % | +11.3 % |
| run time, ngspice, schedule: model; transistors | 15.3 s; 176 s | 24.4 s; 160 s |

The transistors wake sooner and more evenly across the levels (282 to
297 ns, against 321 to 342 ns), and their supply current comes up sooner
(65 against 54 uA at 200 ns after EN). The model's wake and supply
current still differ from theirs in the same ways as before (below): the
PB and PC lines it now carries are excursions about the fitted operating
point, not the bias's start-up at wake.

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
| tt | 114.1 | 36.69 | 108.0 | 121.6 | 36.34 | 116.1 | -6.2 % |
| ss_hot | 120.4 | 38.45 | 114.1 | 130.1 | 38.06 | 124.4 | -7.4 % |
| ff_hot | 124.9 | 40.71 | 118.1 | 131.9 | 40.41 | 125.6 | -5.3 % |

Run: `make records` as above, 2026-12-25 11:54:58 to 11:55:02 UTC, fit
folder build/records.fit, commit a6b0007; ngspice's integral (the printed
totals) and numpy's on the spectra (the shares).

**Where the model falls short.** Up to 1 MHz the model's output noise is
the transistors' within 0.05 % (integrated from 1 kHz: 17.35 against
17.35 uV rms, tt); to 10 MHz it is 0.4 to 0.6 % lower (41.65 against
41.89 uV rms, tt). Above it the transistors' input-referred noise rises
(at 100 MHz 16.2 nV/rtHz against the model's 12.8) and their output rolls
off later (10.5 against 8.6 nV/rtHz at 100 MHz), so the model gives 5.3
to 7.4 % less over the whole band. The model carries only an input noise
fitted from 1 kHz to 1 MHz (white plus 1/f, model/fit.py); it has no noise
source behind stage 1, nor on the PB and PC lines. Its noise figure is
good below 10 MHz and low above it.

**For scale** (computed, not simulated): kT/C of the ADC's 2 pF at 27 C is
45.5 uV rms, and 0.1 % of the lowest input, 0.15 V, is 150 uV. The
buffer's 122 uV rms over 1 kHz to 100 MHz (transistors, tt) is of the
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
on the transistors at tt (a full 1 ms would take about 27 minutes on
them); the model's first ten cycles are compared with it cycle by cycle.

| | model, 100 cycles | transistors, first 10 cycles |
|---|---|---|
| wake time, worst | 303.6 ns (INP 0.15 V) | 297.0 ns (INP 0.15 V) |
| wake time, mean | 261.7 ns | 289.1 ns |
| sample error, worst | +1.791 mV (INP 0.15 V) | +1.875 mV (INP 0.15 V) |
| sample error, mean | +1.581 mV | +1.598 mV |
| supply current, average over the schedule | 50.95 uA | 45.79 uA |
| supply current, mean over the on-times | 247.5 uA | 228.6 uA |
| supply current, mean over the sleeps | 1.815 uA | 0.083 uA |
| energy a cycle (10 us) | 0.611 nJ | 0.549 nJ |
| run time, ngspice | 24.4 s (1 ms, 1.0 million points) | 160 s (0.1 ms) |

By level (each of the model's ten cycles at a level gave the same figures
within 0.01 ns and 1 uV):

| INP (V) | model wake (ns) | transistors wake (ns) | model error (mV) | transistors error (mV) |
|---|---|---|---|---|
| 0.150 | 303.56 | 297.01 | 1.791 | 1.875 |
| 0.165 | 267.60 | 295.11 | 1.748 | 1.807 |
| 0.180 | 221.19 | 293.24 | 1.705 | 1.743 |
| 0.195 | 231.73 | 291.49 | 1.662 | 1.684 |
| 0.210 | 241.63 | 289.89 | 1.619 | 1.629 |
| 0.225 | 250.74 | 288.41 | 1.577 | 1.577 |
| 0.255 | 266.23 | 285.70 | 1.491 | 1.480 |
| 0.270 | 272.66 | 284.47 | 1.448 | 1.435 |
| 0.285 | 278.29 | 283.30 | 1.405 | 1.393 |
| 0.300 | 283.26 | 282.19 | 1.361 | 1.352 |

Run: `make records` as above, 2026-12-25 11:55:02 to 11:57:42 UTC, tt,
fit folder build/records.fit, commit a6b0007; the model is the card
fitted there at tt.

**What the schedule shows.** On the transistors every wake is within 297
ns, under a third of the 1 us limit, and every sample within 1.9 mV of INP
(the settled error: the systematic offset and the gain error, largest at
0.15 V; within the function row's 10 mV). The schedule costs 45.8 uA on
average and 0.55 nJ a sample: less than the 20 % duty cycle of the
enabled 255 uA (51 uA; the transistors' current awake on the wake bench at
tt, as the fit reads it), since the bias brings the supply current up only
200 to 300 ns after EN (2.5 uA at 50 ns, 29 uA at 100 ns, 65 uA at
200 ns, 250 uA at 300 ns). The sleeps cost almost nothing (0.083 uA on
average, the current under 0.1 uA within 54 ns of EN falling), and OUT
sits at VSS in them (within 0.13 uV over the last 4 us of each sleep).
Read from the same run's waveforms: before the bias comes up, OUT dips
6.9 to 9.2 mV below VSS (near 115 ns after EN); when it comes up, OUT
rises past its level to a peak of 0.27 to 0.38 V, 75 mV (at 0.3 V) to
121 mV (at 0.15 V) above the level, 212 to 218 ns after EN, and comes back
down: more than 10 mV above the level for 13 ns at 0.3 V and 21 ns at
0.15 V. The lower the level, the larger the overshoot, which fits their
wake being the longer the lower the level. The ADC samples 1.77 us after
the peak.

**Where the model falls short** (scan figures: worst wake difference
24.6 %, worst sample error difference 0.085 mV, average current and
energy +11.3 %):

- Wake time by level. tau_wake is fitted to the transistors' wake at
  INP = 0.3 V only (the wake bench: 283.4 against 283.2 ns), and in the
  schedule the two agree there (283.26 against 282.19 ns). The
  transistors wake more slowly at lower levels (282 to 297 ns; their
  overshoot above); the model, which rises without such a peak, does the
  opposite (283 down to 221 ns at 0.18 V) except at 0.15 and 0.165 V,
  where its output overshoots its final value by 0.27 and 0.17 mV (near
  243 and 258 ns), beyond the 0.152 and 0.167 mV bands, and leaves the
  band only at 304 and 268 ns; from 0.18 V up its overshoot (0.10 mV at
  most) stays inside the band. The worst wake over the schedule comes out
  close (304 against 297 ns, the model 2.2 % longer), the mean does not
  (262 against 289 ns); the largest difference is at 0.18 V (221 against
  293 ns, 24.6 %).
- Supply current. The model's current follows its enable state, which
  rises and falls with tau_wake (56.1 ns): it draws 150 uA 50 ns after EN
  where the transistors draw 2.5 uA, and keeps drawing as EN falls
  (43 uA 100 ns after, 1.2 uA after 300 ns, under 0.1 uA only after
  444 ns), where the transistors are under 0.1 uA within 54 ns. Both add
  up to the model's 11.3 % more charge a cycle.
- Sample error: within 0.085 mV of the transistors (at 0.15 V); the
  model's gain error is fitted at INP = 0.225 V, where the two agree to
  0.1 uV.
- OUT asleep: not short. The model ties OUT to VSS in sleep (within
  1.4e-13 V at the end of each), as the transistors do.

**Time step.** The schedule on the model again with steps of at most
0.25 ns in place of 1 ns (the same card and deck with only the .tran step
changed, measured by tools/records.py's own functions, by hand,
2026-12-25 11:58:15 to 11:59:32 UTC, ngspice 72 s, 4.0 million points,
188 repeated ones dropped; exit 0): every cycle's wake time within
0.038 ns and sample error within 1.1e-14 V of the 1 ns run, the supply
figures within 0.04 % (the mean over the sleeps; the others within
0.002 %).

## What was not done

- The telemetry schedule at ss_hot and ff_hot, on the model or the
  transistors: it was run at tt only, although the fits are there
  (build/records.fit) and the model runs it in seconds.
- All 100 cycles on the transistors (about 27 minutes at tt): one scan of
  ten, each level once. Mismatch: none, at any corner.
- The noise record at ss_cold (not fitted), and at INP = 0.15 and 0.3 V.
- Noise above 100 MHz, and the noise of a sample (ngspice has no periodic
  noise analysis, so nothing of what folds into a sampled value); noise in
  the transients (the kit's devices are silent in ngspice's transient
  noise).
- The supply current counts the VDD pin only; the EN and INP drivers'
  currents (into 1 kOhm and the gates) are not in it, nor the ADC's own.
- The GDS was not rebuilt for this run (see above).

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
  many were dropped. This run had the same: 116 points from 460 us on
  (188 in the 0.25 ns run, from 70 us on), each at a cycle's start or at
  the end of its 1 ns edges. Every voltage is the same there within
  1.3e-13 V, but the supply current differs by up to 2.1e-10 A (where it
  is 2.3 uA), against 3.7e-16 A in the earlier run: 0.84 of the tolerance
  (a millionth of the largest current, 254.7 uA), so a jump a fifth
  larger would have stopped the run. Not looked into further.
- **The model's sleep output at 10.9 mV.** A run before the model was
  committed (2026-12-25 08:53 to 09:02 UTC) found the model holding OUT at
  10.9 mV asleep, where the transistors hold it at VSS: R2 returned OUT to
  vout0 whatever the enable state. Mended in the model (Design failures,
  "The model asleep held OUT at 11 mV": R2 returns to s x vout0); in this
  run OUT asleep is within 1.4e-13 V of VSS.
- **The model's wake and supply current against the transistors'** (the
  telemetry section above): 24.6 % on the wake time at INP = 0.18 V
  (29.5 % at 0.165 V in the earlier run) and 11.3 % on the schedule's
  energy (12.6 %), both still there after the PB and PC lines entered the
  model, as expected: tau_wake is fitted at one level, and the model's
  supply current follows its enable state, not the bias start-up. Not
  mended here: the model and its fit are model/; the model's figures above
  are what it gives.
