# Design failures

Each failure met while designing, with its cause and fix: first the first
circuit's, then those met while closing the corners and drawing the core.
Runs are `signoff sim signoff/isle_drive.toml BENCH --corner CORNER` on the
schematic unless said otherwise; scratch runs used the same decks on copies
of ip/ with one device changed.

## Spread at the bottom of the input range (spread bench)
With M6 at 60u/0.5u the loop crossing at INP = 0.15 V fell from 50.9 MHz at
0 C to 45.8 MHz at 85 C at tt: 11.1 % (limit 8), while INP = 0.3 V gave
4.1 %. Cause: with OUT at 0.15 V, M6 (gm/Id 15.7, vdss 0.14 V) slid into
triode when hot (Vds - Vdsat = -24 mV at 85 C), so stage 2's gain at the
crossing fell. Three attempts, recorded: M6 180u/0.35u gave 6.6 % at tt and
8.00005 % at ff_hot; M6 180u/0.3u with Rz 1.46 kOhm, 7.66 % at ff_hot; M6
180u/0.3u with Rz 1.2 kOhm and Cc 1.10 pF, 7.2 % at ff_hot (kept). Fix: a wide,
short M6 at low current density, and a smaller Rz, whose zero had made the
crossing lean on 1/gm6 and on Rz's own temperature coefficient.

## Headroom rule for M6 under the PSP model
The budgets ask for 50 mV beyond Vdsat for M6 at OUT = 0.15 V at ff_hot.
PSP's vdss for M6 did not fall below about 0.12 V at 27 C even at W = 240u
(gm/Id 23), so the rule cannot be met at OUT = 0.15 V by any size of a plain
common-source NMOS; the margin is 1.7 mV at ff_hot and 28 mV at tt. The rows
that the rule guards are met (function, phase margin, spread). It stood in
the pending list (headroom-ff_hot), with the mirror's 31 mV at ff_hot,
until design review C5 replaced the rule for M6 by each stage's gain, which
the loop bench prints (stage 2's gain 8.7 at ff_hot, INP = 0.15 V,
extracted); the mirror now keeps 93.7 mV there (devices bench, schematic).

## Crossing further below gm1/(2 pi Cc) than budgeted
The plan put the crossing 5 to 10 % below gm1/(2 pi Cc); the loop bench
gives 21 % at tt (52.8 against 66.6 MHz). Cause: stage 2's gain at the
crossing is about gm6/(2 pi f CL), 3 to 4, so the Miller integration is far
from ideal. Fix: Cc taken to 1.10 pF for the crossing's budget (42.6 MHz at
ss_hot, budget 40).

## Nulling resistor away from its estimate
(1 + CL/Cc)/gm6 gave about 1 kOhm; at 0.93 kOhm the phase margin was 59 deg
at tt with Cc 1.22 pF and an ideal bias current standing in for isle_bias (scratch runs of
the loop bench). p2 lies below gm6/CL because of X's own capacitance and M6's
Cgd. Rz 1.2 kOhm puts the zero near p2 (66 deg at tt, 62 deg at ff_hot).

## Low DC loop gain
The loop gain at 10 kHz is about 50 dB (loop bench, tt): stage 1 gives about
26 (gm1/(gds1 + gds4) from the summary bench: the NMOS mirror's gds, 14 uS at
25 uA and Vds 0.3 V, is four times the pair's) and stage 2 about 15 (gm6/(gds6
+ gds7) at OUT = 0.225 V). The settled tracking error is
0.46 mV at tt and 2.16 mV at ff_hot (function row, limit 10 mV). Not fixed in
this first cut; a longer mirror moves its pole towards the crossing.

## Beta multiplier current followed the supply
In isle_bias's own test deck (tests/cases/isle_bias_tb.sp, by hand, at tt),
I_B moved +-7 % over 1.08 to 1.32 V, since one mirror drain follows VDD. Fix:
low-voltage cascodes on the NMOS mirror and on the PB feed, biased by a
1.05 uA branch: +-1 %. Rb became 6.5 kOhm for 10 uA.

## Start-up device leaking into the loop
Returned to VSS, the start-up pull-down (xms) leaked 0.22 % of I_B at ff,
85 C, 1.32 V (isle_bias test deck). Fix: its source returns to VD, 0.3 V
above its gate once the loop runs: 7.8e-5 % at ff_hot (startup_release row).

## Bench and tool slips
- The spread deck's loop variable was first named temp, which is ngspice's
  own temperature option: each pass printed "bad type given for option
  temp". Renamed celsius.
- ngspice's `write` of an operating point puts the plot's first node voltage
  in front, so writing v(vdd) gave a vector twice, which the raw reader
  refuses. The benches write untyped differences (vds_*) instead.
- Two planted faults' layout builds, run side by side by signoff, collided:
  the kit's PCell library writes each preprocessed module to the temporary
  folder under a fixed name (/tmp/via_stack_code_pre.py) and removes it, so
  one build found the other's file gone (FileNotFoundError; the faults check
  of CI's run). `make layout` now gives each build its own TMPDIR.
- Written with `write ... all`, a .noise run with one point per summary
  gives a raw file in which some names stand twice (the kit's PSP devices
  have two noise sources both named _flicker), which the raw reader refuses
  as garbled. The devices bench writes each device's total by name instead.
- The rules bench first read only the GDS; signoff refused its figures,
  since a command bench that never reads $SIGNOFF_NETLIST may be measuring
  another circuit. layout/rules.py now takes the extracted netlist too and
  fails unless it is the extraction of the same cell.
- Device quantities saved in a transient come out typed as currents,
  i(@n...[ids]); the startup post first looked for the bare name and failed.
- The chop_noise bench's first sweep ended at 1 GHz, where f S(f) still held
  3.7 % of the output noise power; it now runs to 10 GHz and fails unless
  that share at the sweep's end is under 1 %.
- The rppd's (r3_cmc) noise parts are named with spaces ("nr1_body 1/f
  noise"), which the raw reader cannot take; the chop_noise deck copies the
  1/f part into a vector of its own with `let`. ngspice's `write` refused a
  line of 1000 vectors and took 800, so the chop_noise command fails beyond
  800.

## PB kicked by every output step (design review C1)
In the first circuit the tail and M7 shared PB, and M7 (280u/1u, drain on
OUT) coupled each 0.15 V output step into PB through its Cgd: PB moved
5.4 mV at tt, and PB's own recovery (16.6 ns) set the last 0.1 % of settling
(rise 31.9 ns; settle bench, tt). Attempts, each a settle run at tt on a
copy of ip/: M7 cascoded (140u/0.3u on a new gate line PC): PB 2.4 mV, rise
20.9 ns, the rest of the kick now from the tail's Cgd (its drain CS follows
the input); a 3.75 pF MIM from PB to VDD added: 1.19 mV, rise 13.5 ns; a
5.4 pF and a 7.35 pF MIM: 0.97 and 0.80 mV, but wake at ss_cold grew with
PB's charge to 586 and 706 ns. Fix: the cascode, a 5.4 pF MIM, and the PB
diode and its feed doubled (25 uA), which halves PB's charging time at wake:
PB moved 0.74 to 0.97 mV at the four corners on the schematic, wake 379 ns at
ss_cold. On the extraction of the drawn core PB moved 1.04 mV at ff_hot
(0.95 mV at tt), over the 1 mV target; the MIM went to 6.5 pF (66 um
square): 0.72 to 0.94 mV, rise 14.0 to 17.7 ns, wake 231 to 469 ns (settle
and wake benches, extracted). Cost: 5.7 uA more supply current at tt, won
back later with a shorter PB line ('Bias current over its budget', below).

## Crossing spread 7.0 % at ff_hot after the cascode (design review C2)
With M7 cascoded the spread at ff_hot (INP = 0.15 V) was 7.0 % against the
6.5 % budget for the schematic. gm1/(2 pi Cc) itself moved only 1.6 % over 0
to 85 C (spread bench's operating points), so the rest came from stage 2:
with its cascoded source, stage 2's output conductance is M6's gds alone, and
M6 at OUT = 0.15 V slides out of saturation when hot. Attempts (spread bench
at ff_hot, schematic): more stage-2 current (M7 at 320u and 360u, M6 at 220u
and 260u) 7.2 and 7.4 %; a longer M6 (300u/0.5u) 9.0 %; a shorter mirror
(14u/1u) 7.0 % with more noise; a smaller Rz (1.0 kOhm) 6.8 % with 2.6 deg
less margin. Fix: a short M6 at a low density, 120u/0.2u: 6.4 %, and Rz
1.1 kOhm: 6.3 % (phase margin 61.2 deg at ff_hot). M6 at 90u/0.15u gave 6.2 %
but cost loop gain (3.7 mV tracking error at ff_hot, function bench).

## Systematic offset after the stage-2 change
With M6 at 120u/0.2u the function bench's settled tracking error at tt rose
from 0.46 mV to 2.08 mV (OUT above INP by 1.4 to 2.1 mV at every checkpoint):
M6 needs a Vgs for its 175 uA that the mirror's drain (X) does not give at
balance, and stage 1's gain (about 23 at INP = 0.15 V) leaves the difference
at the input. Within the function row's 10 mV; not mended in this step.

## Bench probes that an extraction does not have
The benches printed headroom from the devices' own quantities
(@n.xdut.xs1.xm1.nsg13_lv_pmos[vdss]) and the startup post read two device
currents. A flat extraction renames every device (X0, X1, ...), so on the
drawn core each such deck would stop with an error. Fix: the row benches
probe only nets, which keep their schematic names; the device figures moved
to the devices bench, run on the schematic (its C-only extraction has the
same operating point); the startup bench became a command that finds its two
devices in whichever netlist it is given, by the nets on their terminals.

## The first model settled 30 % slower than the transistors
The first fit of the model (stage 1 as gm1 with the mirror's pole-zero pair
and one INP-to-X feed-through, R2 to VSS, the input capacitance to VSS)
gave settle_err_pct 30.7 at tt (the model bench, extracted transistors
14.0 / 15.2 ns, model 18.3 / 18.3 ns). Attempts, each at tt: (1) R2 was
returned to VSS, so at OUT = 0.23 V stage 2 carried 66 uA of the model's own
making and its tanh limit cut gm6 by 14 %; R2 returned to vout0, OUT's
level at the fitted point: the loop's phase margin came from 74.5 to 71.3
deg against the transistors' 64.6. (2) The input capacitance is mostly
between INP and FB (the pair's Cgs in series through the tail node, 0.29 pF
of 0.36 pF), which in the follower feeds OUT back to INP through the 1 kOhm
source; modelled as cid between the inputs: 66.2 deg, settle_err_pct 21.9.
(3) The macro's 4-port admittances, measured with X and OUT held, gave the
transistors' closed loop when combined by hand, and swapping in one fitted
element at a time showed stage 1's transconductances from INP and from FB
as the whole remaining error: their phase at the crossing lagged the
pole-zero pair's by 3 to 6 deg, and they differ from each other (a
common-mode part). Fix: stage 1 modelled as the circuit is built, each pair
device's current (the differential part with the tanh limit, and the
common-mode part set by the tail node's pole) delayed by an excess-phase
pole, M1's straight into X and M2's through the mirror's pole, with each
gate-drain capacitance (INP to X, FB into the mirror) beside it; fitted to
both drives at once (1.2 % rms residual). The model's loop then gave 54.1
MHz and 65.1 deg against 53.9 and 64.6, and settle_err_pct 3.65 at tt.

## OpenVAF compiled one form of the tail node wrongly
With the tail node written as a 1 ohm node, `I(t) <+ V(t) - vc` and
`I(t) <+ ddt(V(t) / (2 pi fpt))`, the compiled model lost its Miller
capacitor in ac analysis (X's capacitance read 0.3 pF instead of 1.4 pF, the
open loop crossed at several hundred MHz, and every transient stopped with
'timestep too small'). Written with the same 1 kOhm scaling as the other
current nodes, or with vc spelled out, or with the statements in another
order, the same equations compiled right; no change to the equations was
needed. Cause not found in the compiler; the form that works is kept, and
the model bench now reads the parameters back from the compiled model
(model/fit.py, check_model: OUT's current for 1 V at INP with X's load, from
100 kHz to 300 MHz, within 1 % of what the parameters give) before it uses
the model, so a model that compiles wrong fails the bench instead of
passing through to the row. Run on the
wrongly compiled form (a scratch copy of the model, 2026-12-25), the check
stops the bench: its response is 58,600 % off the parameters' at the worst
frequency; on the form kept it reads back within 0.001 %.

## The model asleep held OUT at 11 mV
The telemetry record through the model (Records through the model) found
OUT at 10.9 mV in sleep where the transistors' sits at VSS: the model's R2
returned OUT to vout0 whatever the enable state. Fix: R2 returns to
s x vout0, so asleep it ties OUT to VSS (wake bench deck on the model at tt:
OUT 1e-15 V at 2.9 us, asleep). The same record found the model's wake and
supply current off the transistors' at input levels other than the fitted
one; not mended, and stated in the datasheet (Using the model). Two tool
slips of that record (ngspice's integral of one OSDI device's noise, and
repeated time points in a long transient) are in its own failures section.


## The input pair near triode at the skewed crossing sf_hot
At the crossing sf_hot (slow NMOS, fast PMOS, 85 C, 1.2 V), the X-side pair
device kept 7.6 mV beyond Vdsat at INP = 0.15 V (devices bench, schematic,
crossings record), against the budgets' 50 mV, and stage 1's gain fell to
15.0 (22.7 at tt). Cause: slow NMOS raise X (the Vgs of M6), and fast PMOS
lower the pair's |Vgs| and with it CS; with the pair's n-well on its own
source, no body effect held CS up. Attempt (devices bench at sf_hot and the
four locked corners, then loop, spread, psrr, settle, noise, function,
wake, startup, supply and offset at the locked corners, all on a copy of ip/,
schematic, 2026-12-25 10:25 to 10:40 UTC, against the same runs on the
unchanged ip/): the pair's n-well on VDD. The body effect raises the pair's
|Vgs| by about 80 mV (0.404 to 0.486 V at tt, summary bench), so CS sits
higher: the X-side device keeps 106 mV at sf_hot and 127 mV at ss_hot (52
before), the tail at INP = 0.3 V on 1.08 V 148 mV at ss_cold (195 before,
rule 50). The spread fell from 6.33 to 5.08 % at ff_hot and from 5.54 to
4.63 % at tt, phase margin rose 1.1 deg; PSRR fell from 65.0 to 57.2 dB at
ss_hot (limit 30, budget 35), as the wells now carry VDD. Fix: the well on
VDD, drawn as one n-well with MB1's and the pair's sources on a CS bar of
their own. Costs found later: INP's capacitance in the follower rose from
about 62 to 236 fF (the pair's gate-to-well capacitance is no longer
bootstrapped by CS; model bench, extraction), which leaves the source's
pole 10.5 to 15 x above the loop crossing (budget 8 x); and on a wake OUT
now overshoots further before it settles, to 0.373 V at tt and 0.429 V at
ss_cold at INP = 0.3 V against 0.317 and 0.375 V with the well on CS, with
the wake time itself unchanged (284 against 286 ns at tt; wake bench,
schematic, 2026-12-25 11:57 UTC).

## Bias current over its budget
isle_bias drew 48.9 uA at tt (its test deck, schematic) against the
budgets' 35 uA, since the PB feed was doubled to 25 uA for design review C1
(PB kicked by every output step, above). Four attempts, each on a copy of
ip/ with the pair's well on VDD, judged by the test deck and by wake,
startup, supply, settle, loop, spread, noise, psrr and function at the four
locked corners (schematic, 2026-12-25 10:30 to 11:00 UTC); budgets held: PB kick under 1 mV, wake
<= 600 ns, power-on <= 700 ns, crossing >= 40 MHz, phase margin >= 57 deg.
Baseline: PB 0.82 mV, wake 410 ns (ss_cold), power-on 509 ns, crossing
43.9 MHz (ss_hot), spread 5.08 %.
- I_B halved to 5 uA (MB1 and the MB2 units at half width, Rb at twice its
  length, the NMOS mirror at half width) and the PB feed and diode halved
  (12.5 uA, L = 1 um): 26.1 uA, but wake 642 ns and power-on 742 ns at
  ss_cold, over their budgets: the 6.5 pF MIM charges from half the current.
- I_B halved and the PB line at L = 0.5 um (tail 40u, M7 140u, diode 10u),
  12.5 uA feed, 4.5 pF MIM: 26.1 uA, PB 0.76 mV, wake 472 ns, power-on
  573 ns, crossing 44.1 MHz, spread 5.00 %. At L = 0.5 um the tail's Cgd,
  which kicks PB, halves (31 to 16 fF) and the line's gates fall from 2.92
  to 0.74 pF (an ac check of the line alone), so a smaller MIM and feed hold
  PB as still.
- As the last, with an 18.75 uA feed (15 NMOS fingers of 1.25 um) and a
  5.4 pF MIM: 32.0 uA, PB 0.63 mV, wake 416 ns, power-on 526 ns, crossing
  43.6 MHz, spread 4.88 %: every budget met, but the 15-finger feed at
  L = 2 um would not fit the drawn N-A row beside Cc.
- Kept: the mirror's 2.5 um finger (I_B/2) stays the unit, so the feed is
  8 fingers, 20 uA, and the PB line's finger carries 5 uA (0.5 uA/sq): tail
  50u/0.5u, M7 175u/0.5u, PB diode 20u/0.5u, 5.4 pF MIM. With the cascode
  bias at 0.5 uA: 33.4 uA, PB 0.54 to 0.74 mV, wake 392 ns (ss_cold),
  power-on 488 ns, crossing 44.1 MHz (ss_hot), phase margin 62.5 deg,
  spread 4.94 %, PSRR 56.7 dB. Drawn, the cascode bias's 0.25 um diode
  (xmcd1) broke Metal1 and gate-spacing rules in its row (DRC), so that
  branch went back to 1 uA: 34.2 uA (test deck). Rb is one 1 um wide rppd
  of 50 um (13 kOhm), which keeps the layout's column; two 2 um segments in
  series gave I_B within 1 %.

## The model missed the transistors' settling after the bias change
With the pair's well on VDD and the shorter PB line, the model bench gave
settle_err_pct 6.6 (tt), 28.0 (ss_cold), 26.8 (ss_hot) and 4.8 % (ff_hot)
on the extraction (limit 15; `make signoff`, 2026-12-25 11:05 to 11:20
UTC, SIGNOFF FAIL on that row): the model fell inside the 0.1 % band at
13.5 ns after the falling step at ss_cold, the transistors at 18.8 ns. The
old model on the old circuit's schematic gave 24.6 % at ss_cold as well
(model bench, schematic, on a copy at commit 9bd6dc1, 11:18 UTC), so its
5.5 % on the old extraction had been a near thing. Cause: the transistors ring more (3.5 mV over after the rise at
ss_cold, against the model's 1.1 mV) and then creep in over 20 to 40 ns;
the model had no slow node, and the excess phase that the blocks give with
X held (a pole at 720 MHz) left its loop 1.2 deg above the transistors'
phase margin. Holding PB with an ideal source in a scratch copy (settle
bench, ss_cold, schematic) took 40 % of the creep away; the rest comes from
PC, the cascode's gate line, which OUT's steps kick through the cascode's
Cgd and whose 2.5 uA diode recovers in about 15 ns, moving M7's drain.
Attempts (model bench at the four corners, extraction, 2026-12-25 11:20
to 11:45 UTC): the PB line in the
model (a node with the diode's conductance and the line's capacitance,
kicked by the tail node and OUT, turned into M7's current), fitted from a
current driven into PB: 28.1 % at ss_cold, no better alone; with the
excess-phase pole then brought to the transistors' loop phase margin (a
secant on the loop deck; 520 MHz): 5.8, 11.4, 13.6 and 17.3 % (ff_hot now
over); with the PC line as well, fitted the same way: 3.2, 3.7, 6.2 and
13.8 %, kept. At ff_hot the transistors' last ring after the fall peaks at
0.127 mV, just inside the 0.15 mV band, and the model's at 0.196 mV, just
outside, so the figure there is the band's edge, not the waveforms' gap
(0.07 mV).

## The choppers' first cut cost 5 to 6.5 deg at ss_cold
With CH1 at 6u/0.13u and CH2 at 4u/0.13u (ng = 2 each), the loop on the
schematic lost 4.8 to 6.5 deg of phase margin at ss_cold against the
unchopped core (62.95 to 64.79 against 69.48 to 69.55 deg) and 3.7 deg at
tt, against a budget of 3 deg for all choppers together (loop bench,
schematic, 2026-12-25 14:20 to 14:30 UTC; the unchopped core's figures from
the same bench on a copy at commit ac0850b). Cause: at 1.08 V and 0 C an
NMOS switch at 0.3 V (CH1) or at X, which sits at M6's Vgs (CH2), has
about 0.1 to 0.2 V of overdrive; with CH1 or CH2 replaced by wires in
scratch copies, each cost 2 to 4 deg there. Attempts (loop bench at ss_cold,
ff_hot and tt, schematic): CH1 12u with CH2 8u, 65.38 to 66.35 deg at
ss_cold; CH1 24u with CH2 8u, 66.22 to 66.69; CH1 24u with CH2 16u, 66.01
to 66.55 (wider CH2 lost: its capacitance on A and B); CH2 split by role,
the switches to X at 12u and those to M, inside the mirror's diode loop, at
4u: 66.46 to 66.97, kept. CH1 at 32u and 40u gained 0.19 and 0.26 deg at
ss_cold while the edge's charge on the inputs grows with the width, so CH1
stays at 24u. Kept: 2.6 to 3.1 deg lost at ss_cold, 1.8 to 2.1 at tt and
ff_hot, the crossing 1.4 to 1.9 % lower (schematic); the figures on the
extraction are in Runs behind the design review, P3.

## The phases' gap was 3 to 4.6 ns
The phase generator's delay pairs at L = 2 um gave a gap of 3.0 (ff_hot)
to 4.6 ns (ss_hot) between PH and PHB, against 0.3 to 2 ns (chop bench,
schematic). The gap is the delay pair's, which a long channel's current
sets as 1/L^2. At L = 1 um it was 1.04 to 1.72 ns, at L = 0.5 um 0.47 to
0.84 ns, kept: the middle of the window, so that the extraction's wires
and the corners keep it inside.

## The model missed the chopped transistors' settling at tt
On the chopped schematic the model bench gave settle_err_pct 16.58 % at tt
(limit 15): the transistors overshoot 8.65 mV after the rising step against
the model's 5.78 mV, and their tail crosses the 0.1 % band once more,
settling in 17.26 ns (model bench, schematic, 2026-12-25 15:00 UTC). Cause:
the model's tanh limits of stage 2 missed the transistors' current by 15 to
30 % at 30 to 50 mV on X, so the model's step was too well damped. Fix: M6
by the EKV law with its inversion coefficient ic6 fitted from the bench's dc
sweep (within 0.1 % over +-0.1 V at every corner), and the mirror's pole
moving with its current, as in weak inversion: 7.6, 9.4, 7.8 and 3.7 % at
tt, ss_cold, ss_hot and ff_hot on the schematic.

## The choppers' phase cost on the extraction
Drawn, the choppers cost more than on the schematic: against the unchopped
core's extraction (loop bench of commit ac0850b at the four corners,
2026-12-25 14:22 UTC) the loop lost 3.4 to 3.9 deg at ss_cold, 2.8 to 3.3
at ss_hot, 2.5 to 2.7 at tt and 2.4 to 2.6 at ff_hot with CHOP low, and up
to 0.25 deg more with CHOP high (loop bench, extraction, 15:10 to 15:25 UTC),
against the 3 deg budget; the A and B lines from the pair down to CH2 and
the gate lines G1 and G2 add their wires to the nodes the switches drive.
Fix: Rz from 1.1 to 1.2 kOhm (rppd 9.02 um long for 8.25), which on the
schematic gave 1.4 to 1.5 deg back at tt, ss_cold and ff_hot with the
crossing 1 % higher and the spread at ff_hot 5.18 % (loop and spread
benches, schematic, 15:27 UTC; 5.08 % for the unchopped core, 'The input
pair near triode at the skewed crossing sf_hot', above). The figures on the
extraction are in Runs behind the design review, P3.
On the compact core the cost came back over the budget: 1.61 to 3.17 deg
with CH1 at 24u and 1.68 to 3.29 deg at 20u, worst at ss_cold with INP =
0.3 V (loop bench, extraction, both phases at the four corners, 2026-12-25
22:32 and 22:39 UTC, against the unchopped core's extraction at commit
ac0850b). Cause: not separated by a run; the compaction moved the
choppers' wires and the loop's (the 15:52 UTC figures were on the core
before it), and CH1 narrowed for the input pole adds 0.12 deg. Not fixed:
signoff/pending, chop-ch2-budget.

## The compact core's first draw: a short and two rule errors
The first draw with the MIMs over the rows (2026-12-25 17:55 UTC, `signoff
run signoff/isle_drive_core.toml --only drc,lvs`) failed LVS on a short of
X to VC, the bias cascodes' gate: M6 moved 3 um right for the interleaved
mirror, and its X riser (Metal3, x 48.5) landed on VC's riser (x 48.67).
DRC found two more: A's new riser from the mirror to CH2 put its via2 0.15
um from the via2 of xs7's stack (V2.b, 0.22 um), and PB's TopVia1 on the
new tab had 0.29 um of TopMetal1 round it (TV1.d, 0.42 um). Fix: X's riser
at x 49.6; A's riser joins xs7's stack on Metal3 and uses its via; PB's
TopMetal1 tab 0.15 um longer. The next run passed DRC and LVS.

## A LEF with its origin off the corner
The core was drawn about the rows' origin, with its lower left at
(-2, -0.03). layout/lef.py then writes a nonzero ORIGIN, which OpenROAD
and KLayout read as meant, but Magic 8.3's `lef read` shifts every shape by
it (found while the LEF script was tested). Fix: the layout script moves
the finished core so that its lower left is (0, 0), and the LEF's ORIGIN is
0 0.

## Three command benches on the RC netlist
The first run of the RC configuration (`signoff run
signoff/rc/isle_drive_rc.toml`, 2026-12-25 18:43 to 19:41 UTC) gave no
figure for four rows. The start-up benches found no xms ("no sg13_lv_nmos
from xbias_pg to xbias_vd with its gate on xbias_st"): an RC extraction
names a net's pieces NET__PIECE, and measure/command.py compared whole node
names. The chop_noise bench stopped at 1,989 noise vectors, past the 800
that one ngspice write line takes, since each of the 1,463 wire resistors
is a noise source. The model bench at ss_cold ran past signoff's 30 minute
time-out. Fix: command.py takes a node's net as the name before `__`, and
runs a long write line on into chop_noise_N.2.raw and further files, which
it reads back together (tests in test_command.py and test_chop_noise.py);
the RC configuration sets patience = 3. The second run (19:47 to 20:52
UTC) measured every row; model_settling misses there (signoff/pending).

## The input pole at ff_hot with CH1 at 20u
With CH1 at 24u/0.13u (ng = 8, 3 um fingers), INP showed 328.8 fF in the
follower at ff_hot, which put the source's 1 kOhm at 7.67 x the loop
crossing against the budget's 8 x (model bench, extraction, 2026-12-25
22:33 UTC); on the schematic 308.0 fF, 225.4 fF with CH1 replaced by wires
(the model bench's follower deck at INP = 0.225 V, 1 MHz). First attempt:
CH1 at 20u (2.5 um fingers) with its wiring as drawn: 294.4 fF on the
schematic, on the extraction 315.6 fF with CHOP low and 313.0 fF with CHOP
high, 7.99 x at ff_hot, just short; the phase margin 0.02 to 0.17 deg lower
than at 24u, worst 65.42 deg at ss_cold, CHOP high, INP = 0.3 V (loop bench
at the four corners in both phases, extraction, 22:37 UTC); CH1 alone cost
0.80 to 1.57 deg on the schematic (budget 2; 0.76 to 1.37 at 24u; loop
bench, schematic, 22:34 UTC, against a copy with CH1 replaced by wires).
Cause: besides the switches, INP drives G1's own line in the follower, 29
fF of it to VDD, VSS, A (the pair's drain) and the phases, 7.7 fF to A.
Fix: G1 and G2 drawn to one shape of equal length (Runs behind the
design review, L1), G1 on its straps away from A, and A's line on Metal4
above both: 311.9 fF with CHOP low and 313.0 fF with CHOP high, 8.08 and
8.07 x at ff_hot (model bench and follower deck, extraction, 22:40 UTC).

## The model's settling on the RC extraction
On the RC extraction the model bench gave settle_err_pct 22.7 % at ff_hot
and 21.4 % at ss_cold (limit 15 %; `make rc`, 2026-12-25 20:52 UTC; the
same figures again from `signoff sim signoff/rc/isle_drive_rc.toml model`
at each of the two corners, 22:17 to 22:55 UTC, commit 02a3d22). At
ff_hot the transistors' third lobe after the rising step peaks at 0.139
mV, inside the 0.15 mV band, and the model's at 0.204 mV, outside, so the
model falls inside the band 3.8 ns later (20.69 against 16.86 ns); on the
C-only extraction both lobes sit inside (0.088 and 0.118 mV). The model's
loop follows the transistors' within 0.8 deg up to 100 MHz but lags 2.9 deg
at 150 MHz and 15 deg at 300 MHz: the wires' phase loss (Runs behind the
design review, L4) lies in poles at several GHz, which the fit folds into its
excess-phase pole (400 MHz on RC, 555 MHz on C only at ff_hot).
Attempts, on scratch copies of the model bench (ss_cold on the C-only
extraction, the row's worst there; ff_hot on the RC extraction;
2026-12-25 22:28 to 23:30 UTC; not committed):
1. The pair's law u/(1 + |u|^n)^(1/n) in place of tanh, n fitted to stage
   1's dc sweep (3.4 at ss_cold; tanh gives 5.6 % less current than the
   pair at 100 mV): the rise's slope matched, but the model then overshot
   10.1 mV against the transistors' 6.9 mV: 18.1 % at ss_cold on C only
   (13.7 % with tanh).
2. The resistance in front of each gate (CH1's switch and the wire) as
   rin and rfb, from each pin's admittance at 1 to 3 GHz (37 and 40 ohm
   on C only, 107 and 112 ohm on RC at ff_hot), with the stage-1 fit taken
   through them: the blocks' excess-phase pole came back to 609 MHz on RC,
   but the figure was 27.2 % at ff_hot on RC and 18.3 % at ss_cold on C
   only (2.5 % at ff_hot on C only).
3. Both: 27.1 % at ff_hot on RC, 21.3 % at ss_cold on C only.
None kept. Each brought the model nearer the transistors in its blocks
and the figure further off: the row reads the last lobe against the
band's edge, where a lobe 8 % larger costs a ring period (about 4 ns, 23 %
of the settling time). With CH1 at 20u the RC run gives 22.45 % at ff_hot
and 20.59 % at ss_cold (`make rc`, 2026-12-26 01:07 UTC); the row stays
open on RC (signoff/pending).

## The chopped conversion's noise row could not fail
A copy of the macro with isle_chop's PH and PHB ports on VDD and VSS, a
buffer that never chops, met chop_noise at tt (1.013 against its 1.2
bar). The chop_noise bench classed a device as chopped by the net on its
gate (G1, G2 or M), so the classes were fixed by the netlist whatever the
switches did, and the bar saw only the 1/f from outside stage 1. Fix: each
device's chopped share comes from a sign run on the netlist being judged
(bench/chop_sign.sp), each MOS's threshold shifted by 1 mV in turn at the
operating point in both phases, and the noise is the mean of both phases'
.noise runs. A new row, chop_flicker, holds the chopped 1/f variance
under 10 % of the white. On the stuck copy of the planted fault choppers_stuck
(the phase generator's CHOP input typed EN) the sign run finds no device
that flips, and chopped and unchopped agree at 782 to 825 % at tt (chop_noise
bench, extraction, `signoff sim signoff/isle_drive.toml chop_noise
--corner tt` on a patched copy, 2026-12-26 03:35 UTC); the drawn core
chops at 2.4 to 4.7 % over the four corners (the same bench, 03:38 UTC).
In `signoff run signoff/isle_drive.toml` of 2026-12-26 04:54 UTC the fault
was caught by chop_flicker at every corner (659 to 984 %).
