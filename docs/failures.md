# Design failures

Each failure met while designing the first circuit, with its cause and fix.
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
that the rule guards are met (function, phase margin, spread). Open in
signoff/pending (headroom-ff_hot), with the mirror's 31 mV at ff_hot.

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
- Device quantities saved in a transient come out typed as currents,
  i(@n...[ids]); the startup post first looked for the bare name and failed.
