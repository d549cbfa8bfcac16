# Design review table

One row per finding of the plan's design review (F1 to F10, from the design
review of the plan), and per case of its second review (R2-1 to R2-3): the
test or run that shows it handled, and what that run gives now. Figures are
from the schematic with estimated wire loads; "signoff run" is
`signoff run signoff/isle_drive.toml` as in the README's table, and a bench at
a corner is `signoff sim signoff/isle_drive.toml BENCH --corner CORNER`. Vdsat
is the PSP model's vdss.

| finding | test or run | result now |
|---|---|---|
| F1 headroom at the bottom of the input range, worst at ff_hot | loop, settle and function benches at ff_hot print Vds - Vdsat at INP = 0.15 V; function row at ff_hot | Open as a budget, met as rows. loop at ff_hot, INP = 0.15 V: X-side pair device 111 mV, M6 1.7 mV, mirror 43 mV (31 mV at INP = 0.3 V). The 50 mV rule is met by the pair and the tail, not by M6 or the mirror: by PSP's vdss, which does not fall below about 0.12 V for M6 even in weak inversion, 50 mV beyond Vdsat at OUT = 0.15 V cannot be had (docs/failures.md). The rows the rule guards hold at ff_hot: function 2.16 mV (limit 10), phase margin 62.0 deg, crossing spread 7.2 %. Listed in signoff/pending (headroom-ff_hot). |
| F2 loop and noise benches at one input | loop, noise and psrr step INP through 0.15, 0.225 and 0.3 V (psrr: 0.15 and 0.3) and print every point; every printed value is judged | Done. signoff run judges 12 crossing and 12 noise values over the four corners; the lowest crossing is at INP = 0.15 V, ss_hot (42.6 MHz). |
| F3 bandwidth budgeted as gm1/(2 pi Cc) | loop prints gm1/(2 pi Cc) from the operating point beside the crossing; ss_hot corner | Done, and the ratio is not what the plan assumed: the crossing sits 21 % below gm1/(2 pi Cc) at tt (52.8 against 66.6 MHz) and 21 to 26 % below it at the other corners, not 5 to 10 %, because stage 2's gain at the crossing is only gm6/(2 pi f CL), about 3 to 4. The crossing itself meets its budget: 42.6 MHz at ss_hot, INP = 0.15 V (budget 40, limit 35). |
| F4 holding Cc at its working charge | isle_pd clamps X (so Cc's X-side plate, through Rz) and OUT to VSS, no switch in the Miller branch; wake at every corner; idd_off at ff_hot | Done. wake 143 to 243 ns over the corners (limit 1000); idd_off 0.19 uA at ff_hot (stretch limit 1). |
| F5 the start-up bench tested almost nothing | startup: 100 ns ramp counted from its start, kick_pct at 2 us; two planted faults | Done. startup 207 to 357 ns, startup_release at most 7.8e-5 %. Fault startup_never_fires (sense pull-up gated by EN) is caught by the wake row (1600 ns: not awake within the run); it is not caught by the startup row, since from a supply ramp the beta multiplier's PMOS gates start at 0 V and the loop starts without the branch. Fault startup_never_lets_go (sense gate on VSS) is caught by startup_release (41 % at tt). Both pass in signoff run's faults check. |
| F6 mirror noise share against the bottom headroom | noise at every corner | Met as a row: 18.9 to 22.0 nV/rtHz (limit 30, budget 20 at tt: 19.3). The pair is at gm/Id 18.3, the mirror gm3 = 0.83 gm1 (summary bench). Each device's share is not printed: ngspice's .noise here gives only the total spectra. Listed in signoff/pending (noise-shares). |
| F7 tail headroom at the top of the input range | tail margin printed by loop and settle at ss_cold and ss_hot, INP = 0.3 V | Done: 196 mV (ss_cold), 190 mV (ss_hot), against the 50 mV rule. The tail sits on its own PB diode at 0.62 uA/sq. |
| F8 steps kicking the beta multiplier's node | settle at tt and ss_hot prints the PB excursion after each edge | Partly. Tail and stage 2 sit on a PB diode outside the beta multiplier's loop, so the loop's own nodes are not kicked; but PB itself moves 5.4 mV (rise) and 5.0 mV (fall) at tt, 5.2 and 4.9 mV at ss_hot, against the 1 mV target. Settling is not set by it (rise 31.9 ns, fall 31.2 ns at tt; worst 38.3 ns). Listed in signoff/pending (pb-kick). |
| F9 the model lacked the mirror's pole-zero pair | the model bench | Not built yet (the model comes later); model_settling is pending. |
| F10 smaller corrections | Rz, wake budget, spread, slew, bench load | Rz: the zero on p2 needed 1.2 kOhm against the (1 + CL/Cc)/gm6 estimate of about 1 kOhm (isle_comp's comments). Wake: bias start inside the 400 ns budget (whole wake 143 to 243 ns). Spread: 3.2 to 7.2 % (target 4, limit 8). Bench load: a 2 pF cap_cmim in every bench. Slew was not measured separately. |
| R2-1 bias mismatch can pull the crossing below 35 MHz | project row ugf_mismatch: the loop bench over 16 fixed-seed mismatch samples at tt, every input point, at least 44 MHz | Held for the plan: no row covered it. Added and met: lowest 49.6 MHz (sample 14), sigma 1.5 MHz over the samples (signoff sim loop --corner tt --samples 16). |
| R2-2 the extra layout rules only reported, and one worst space hiding a violation | layout/rules.py, to compute each rule's margin per layer and width class and fail on a negative one; the missing-tie layout fault | Not built yet: the layout and its rules script come with the layout step; the rule is written into signoff/pending (layout-rules). |
| R2-3 the spread bench at 0.3 V alone misses the low-input headroom | spread at INP = 0.15, 0.225 and 0.3 V, each input's spread judged, the worst counts | Held for the plan, and it failed the first circuit: with M6 at 60u/0.5u the spread at INP = 0.15 V was 11.1 % at tt while 0.3 V gave 4.1 %. Fixed at the cause (M6 in triode when hot), see docs/failures.md; now 3.2 to 7.2 % over the corners, worst at INP = 0.15 V, ff_hot. |
