Design review table
===================

Each row is a finding of the reviews of the plan (with R2-1 to R2-3 of its
second review), of the first circuit, of the drawn core, of the plan's next
steps and of the chopped compact core. Severities are the review's where it
gave one, and otherwise set from the failing case: a locked row at risk is
high, a budget or a project row medium, a document or a convenience low.
Figures stand in the datasheet and the records, not here.

.. list-table::
   :header-rows: 1
   :widths: 18 24 9 26 23

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - F1 headroom at the bottom of the input range
     - At INP = OUT = 0.15 V and ff_hot the X-side pair device and M6 keep
       0 to 30 mV beyond Vdsat
     - high
     - Headroom judged at each device's own worst corner. For M6 the rule
       became the stage gains (C5).
     - devices bench at every corner and input, row function at every corner
       (Runs behind the design review, F1)
   * - F2 loop and noise benches at one input
     - Least crossing at INP = 0.3 V (slow) and least phase margin at 0.15 V
       (fast, hot), neither run
     - high
     - loop, noise and psrr step INP through 0.15, 0.225 and 0.3 V, every
       point judged
     - rows ugf, phase_margin and noise at every corner and input
       (Runs behind the design review, F2)
   * - F3 bandwidth budgeted as gm1/(2 pi Cc)
     - Crossing about 36 MHz at 85 C with slow devices and high passives
     - high
     - Corner ss_hot added, the crossing budgeted at 40 MHz there
     - row ugf at ss_hot, devices bench printing gm1/(2 pi Cc)
       (Runs behind the design review, F3)
   * - F4 Cc held at its working charge in sleep
     - X clamped through Rz draws 0.3 to 0.85 mA, and a Miller-branch switch
       costs tens of degrees
     - high
     - Both plates of Cc at VSS in sleep, no switch in the Miller branch
     - row wake at every corner, row idd_off at ff_hot
       (Runs behind the design review, F4)
   * - F5 the start-up bench could not fail
     - On a 20 us ramp the start time reads the ramp, and a branch that never
       lets go passes every row
     - high
     - A 100 ns ramp counted from its start, and locked row startup_release
     - rows startup and startup_release, [[fault]] startup_never_fires and
       startup_never_lets_go (Runs behind the design review, F5)
   * - F6 mirror noise against the bottom headroom
     - Mirror at 0.07 V overdrive gives 26 to 28 nV/rtHz at ff_hot against 30
     - medium
     - Pair near weak inversion, the mirror's share budgeted again
     - row noise at every corner, each device's share in the devices bench
       (Runs behind the design review, F6)
   * - F7 tail headroom at the top of the input range
     - Tail 50 mV short at INP = 0.3 V, 1.08 V, ss_cold
     - high
     - Pair near weak inversion, the tail on its own low-density PB diode
     - devices bench at ss_cold and ss_hot with INP = 0.3 V, row ugf
       (Runs behind the design review, F7)
   * - F8 each step kicks the beta multiplier's node
     - About 0.7 mV at OUT 35 ns after a 0.15 V step, five times the 0.1 % band
     - high
     - Tail and stage 2 on a PB diode outside the beta multiplier's loop,
       then C1
     - settle bench printing PB's excursion at every corner
       (Runs behind the design review, F8)
   * - F9 the model lacked the mirror's pole-zero pair
     - The model settles 20 to 35 % faster than the transistors
     - high
     - The pair in the model's stage 1, its pole from the stage-1 fit
     - row model_settling at every corner, held at tt without the pair
       (Runs behind the design review, F9)
   * - F10 smaller corrections
     - Rz off p2, bias start slowed by PB's gate load, spread estimate, slew,
       bench load
     - medium
     - Rz near (1 + CL/Cc)/gm6, 400 ns for bias start, a 2 pF cap_cmim load.
       Slew is not run as a waveform.
     - rows wake and ugf_spread, slew currents (Runs behind the design
       review, F10). Spread target at tt missed (pending list, spread-target).
   * - R2-1 bias mismatch moves the crossing
     - Mismatch in the beta multiplier can pull the crossing below 35 MHz
     - high
     - Project row ugf_mismatch at 44 MHz (35 MHz scaled by the budget's
       50/40)
     - row ugf_mismatch, loop bench over 16 samples at tt, every input
       (Runs behind the design review, R2-1)
   * - R2-2 the extra layout rules only reported
     - One worst space over every class can hide a violation
     - medium
     - A margin per rule, layer and width class, each judged
     - rows lu_b_margin, space_metal1_wide to space_metal3_wide, tests in
       both orders, layout_missing_tie (Runs behind the design review, R2-2)
   * - R2-3 the spread at INP = 0.3 V alone
     - The low-input headroom sets the spread, and 0.15 V was not run
     - high
     - Spread at 0.15, 0.225 and 0.3 V, each judged
     - row ugf_spread at every corner and input
       (Runs behind the design review, R2-3)
   * - Model fault, Cc at half its width
     - A circuit slip that must move a figure of the model
     - medium
     - [[fault]] cc_half_width, Cc typed at half width in the schematic and
       the layout alike
     - caught by row phase_margin, model bench on the patched copy at tt
       (Runs behind the design review, Model fault)
   * - C1 PB's kick sets the last 0.1 % of settling
     - PB moves 5.4 mV at tt, and its recovery sets the rise time
     - high
     - M7 cascoded on PC, a MIM from PB to VDD, a faster PB line, both lines
       in the model (Design failures, 'PB kicked by every output step')
     - rows settle_rise, settle_fall and model_settling, settle bench with
       PB and a 2.2 pF load (Runs behind the design review, C1)
   * - C2 the spread with the least margin
     - 7.2 % at ff_hot against 8 % on the schematic
     - high
     - M6 short and wide, Rz 1.1 kOhm, the pair's well on VDD (Design
       failures, 'Crossing spread 7.0 % at ff_hot after the cascode')
     - row ugf_spread at every corner (Runs behind the design review, R2-3).
       The 4 % target at tt is missed (pending list, spread-target).
   * - C3 low loop gain
     - About 50 dB at 10 kHz, 2.16 mV tracking error at ff_hot
     - low
     - None, not a row. More loop gain is a later step (P5), and the
       datasheet gives the gain error ('Gain error over the input range').
     - loop bench printing each stage's gain, row function
       (Runs behind the design review, C3)
   * - C4 noise shares can be printed
     - F6's shares stood pending for want of a print
     - low
     - .noise with one point per summary in the devices bench
     - devices bench (``make devices``) at every corner, on the schematic
       (Runs behind the design review, F6)
   * - C5 the 50 mV rule for M6 in weak inversion
     - PSP's vdss floor leaves M6 no margin at OUT = 0.15 V
     - medium
     - The rule replaced by each stage's gain at INP = 0.15 V
     - loop bench printing both stages' gains at every corner, row function
       (Runs behind the design review, C5)
   * - N1 ``make sim`` on a fresh clone
     - No GDS is built, so the README's main job fails while CI passes
     - low
     - ``make sim`` and ``make bench`` build the layout and the model
     - CI in a clean clone runs ``make sim`` after ``make check``
       (Runs behind the design review, N1)
   * - L1 mirror side by side, M6's return on its rail
     - Centroids 7.1 um apart, about 0.13 mV at the input from M6's return
     - medium
     - Mirror interdigitated, M6 on its own tie and VSS line
     - DRC and LVS in the core's run, rows function and offset_sigma on the
       RC extraction (Runs behind the design review, L1)
   * - L2 MB1 at the end of its row
     - MB1 20.7 um from MB2's centroid, MB2a 0.74 um from its well edge
     - medium
     - MB1 among MB2's units, each 1.0 um from its well's edge
     - DRC and LVS in the core's run
   * - L3 pins inside the core, no LEF
     - Metal1 labels 6 to 34 um inside, out of a router's reach
     - medium
     - Pins on the core's edges on Metal2 and Metal3, a LEF from the GDS
       (``make lef``)
     - signoff's lef check in the core's run, the LEF's tests
   * - L4 the MIMs beside the rows
     - The two MIMs take 4.3k of 11.2k um2
     - medium
     - PB's MIM over the PMOS rows, Cc over the NMOS rows on a VSS sheet
     - row area in the core's run, every row on the RC extraction (Runs
       behind the design review, L4). model_settling missed there (pending).
   * - P1 the chopper's targets rested on a folded cascode
     - No current density centres the settled error at both ss_cold and
       ff_hot
     - medium
     - The systematic offset printed, not targeted, the choppers on today's
       stage 1
     - function bench in both phases, rows function and function_crossed
       (Runs behind the design review, P1)
   * - P2 what the chopper cannot flip
     - A 50 uV sigma target fails about one seed in five
     - medium
     - Target 100 uV
     - row chop_offset, chop_offset bench over 30 samples at tt
       (Runs behind the design review, P2)
   * - P3 the input chopper's cost against 0.24 pF
     - 5.6 deg lost at ff_hot (62.2 to 56.5), CH2 another 1.6
     - high
     - CH1 at most 2 deg, CH2 at most 1 deg, Rz 1.2 kOhm
     - rows phase_margin and phase_margin_crossed (Runs behind the design
       review, P3). CH2's and all choppers' budgets missed (chop-ch2-budget).
   * - P4 the controller's bench could not fail after a flip
     - The model had no offset and no edge kick
     - medium
     - The model's stage-1 offset flipped by CHOP, each edge's kick fitted
     - model bench (Runs behind the design review, P4). The controller's
       bench comes with the controller (pending list, isle_ctrl).
   * - P5 X holds no sink and cascode at 85 C
     - Cascode in triode at ff_hot, INP = 0.3 V, 53 dB against the 60 dB aim
     - medium
     - No fix yet. More loop gain waits for new stages, a later step.
     - none yet
   * - P6 the mirror's diode side above X
     - Systematic offset 2.5 mV at tt, 4.6 to 5 mV at ff_hot
     - medium
     - No fix yet, as P5
     - none yet
   * - P7 the sinks' noise
     - 25 nV/rtHz at tt and 28 at ss_hot against a 24 budget
     - medium
     - No fix yet, as P5
     - none yet
   * - P8 the folding nodes' poles near 0.5 GHz
     - 53 to 55 deg phase margin before the choppers
     - high
     - No fix yet, as P5
     - none yet
   * - K1 three chop rows pass on a buffer that does not chop
     - A copy with the choppers' gates on the rails met chop_noise (1.013,
       bar 1.2), chop_settle (0 ns) and chop_gap at tt
     - high
     - Each device's class (chopped share) from a sign run in chop_noise, a
       1 mV threshold shift per MOS in both phases with OUT's change read by
       an operating point. The chopped 1/f variance against the white variance
       as project row chop_flicker (at most 10 %), the unchopped figure
       printed beside it.
     - row chop_flicker at every corner; [[fault]] choppers_stuck (the phase
       generator's CHOP input typed EN) caught by chop_flicker, the chop
       bench giving no value there (PH and PHB never cross); the review's
       copy misses chop_flicker too (Runs behind the design review, K1 and K3)
   * - K2 INP is not gate only when chopped
     - Each CHOP edge moves 12.7 fC (INP 0.15 V) out of INP at ss_cold, same
       sign both edges
     - low
     - The chop bench prints the charge per edge out of INP. The datasheet's
       pin table gives the average INP current at 1 M flips/s.
     - chop bench at every corner; figures in Runs behind the design review
       (K2)
   * - K3 the 1/f claim worked on paper
     - The datasheet's 1/f claim is worked on paper
     - medium
     - Follows K1
     - the chop_noise bench's sign run at every corner; its table at tt in
       Runs behind the design review (K1 and K3)
   * - I1 CHOP near the antenna limit, no antenna data in the LEF
     - A 15 um Metal3 stub on CHOP fails Ant.b (200.66 against 200)
     - high
     - Open. The next step adds antenna diodes at EN and CHOP, antenna areas
       in the LEF and the kit's antenna deck as a row.
     - none yet
   * - I2 TopMetal2 free over PB's and Cc's plates
     - A 2 um TopMetal2 wire across the core kicks PB by about 1.7 mV
     - medium-high
     - Open. The next step adds VDD and VSS straps over both plates as pins
       and shield, and OBS where nothing may be routed.
     - none yet
   * - I3 CH1 symmetric in devices, not in wiring
     - Feedback path 58 Ohm straight and 119 Ohm crossed on the RC extraction
     - medium
     - Open. The next step feeds INP and FB to the quad's centre on equal
       branches.
     - none yet
   * - I4 A's line ends on the core's edge
     - A chip wire at the LEF's spacing couples 5.81 fF into A
     - medium-low
     - Open. The next step keeps high-impedance nets 1.5 um inside, adds a
       VSS guard ring and gives a halo in the datasheet.
     - none yet
   * - I5 what the extraction leaves out is not said
     - No n-well junction capacitance, resistor bodies or substrate network,
       and no document says so
     - low
     - Open. The next step states it in the RC record and the datasheet.
     - none yet
   * - D1 the review table is not the specification's
     - The review table had no severity and cells of a paragraph
     - low
     - This table, the documents in doc/
     - none (a document)
