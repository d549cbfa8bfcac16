# isle-drive datasheet (drawn core, extracted)

Power-gated unity-gain reference buffer, IHP SG13G2 hard macro, 162.7 x
75.5 um. Every figure here is from the C-only extraction of the drawn core
(layout/isle_drive.py), measured by the benches named beside it in
`signoff run signoff/isle_drive.toml` of 2026-12-25 06:27 UTC; the full table
over corners is the README's. Nothing here is signed off: that run is SIGNOFF
OPEN while the Verilog-A model and its row are pending. This sheet is
completed with the model.

## Operating conditions
| | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 85 C |
| INP (through the source's 1 kOhm) | 0.15 V | | 0.3 V |
| load on OUT (on-chip MIM) | | 2 pF | |
| EN | CMOS, VDD level, high = on | | |

## Pins
| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | VSS is the substrate |
| EN | input | enable; low = sleep: all currents cut, OUT and Cc at VSS |
| INP | input | non-inverting input, gate only (sleep too) |
| FB | input | inverting input; tie to OUT at the load (Kelvin sense) |
| OUT | output | buffered INP into 2 pF; pulled to VSS in sleep |

## Main figures
tt is 1.2 V, 27 C; worst is over tt, ss_cold, ss_hot and ff_hot.

| figure | tt | worst | limit | bench |
|---|---|---|---|---|
| loop crossing into 2 pF | 52.8 MHz | 42.7 MHz (ss_hot) | >= 35 MHz | loop |
| phase margin | 64.4 deg | 60.9 deg (ff_hot) | >= 55 deg | loop |
| crossing over 16 mismatch samples | 50.6 MHz lowest | | >= 44 MHz (project row) | loop |
| 0.1 % settling, 0.15 V rise / fall | 14.0 / 15.2 ns | 18.4 ns (fall, ss_hot) | <= 100 ns | settle |
| input noise at 100 kHz (1 kOhm source included) | 19.4 nV/rtHz | 22.1 (ss_hot) | <= 30 | noise |
| crossing spread 0 to 85 C | 5.6 % | 6.4 % (ff_hot) | <= 8 % | spread |
| wake from EN, INP = 0.3 V | 321 ns | 469 ns (ss_cold) | <= 1000 ns | wake |
| power-on, 100 ns ramp | 420 ns | 572 ns (ss_hot) | <= 1000 ns | startup |
| enabled supply current | 270.2 uA | | <= 400 uA (tt) | supply |
| disabled supply current | | 0.24 uA (ff_hot) | <= 1 uA (stretch) | supply |
| PSRR at 1 MHz | 68.4 dB | 64.5 dB (ss_hot) | >= 30 dB (stretch) | psrr |
| offset, sigma of 30 mismatch samples | 0.86 mV | | untrimmed | offset |
| settled tracking error through enable, steps, sleep | 2.08 mV | 2.89 mV (ss_cold) | <= 10 mV | function |

Known limits: the loop gain at 10 kHz is 45 to 53 dB (stage gains printed by
the loop bench), so the settled error is a few tenths of a percent, and at tt
OUT sits 1.4 to 2.1 mV above INP (systematic offset, docs/failures.md). M6
works at the edge of saturation at OUT = 0.15 V when hot (stage 2's gain 8.7
at ff_hot); at the crossing sf_hot the input pair keeps 7.6 mV beyond Vdsat
(signoff/pending). PB moves 0.72 to 0.94 mV after a 0.15 V step.

## Curves
Made by tools/plots.py (make plots) from the loop, settle, noise and wake
benches at tt, on the extraction. The drawn core (tools/layout_png.py from
the GDS of `make layout`):

![layout](img/layout.png)

![loop gain](img/loop.png)

![settling](img/settle.png)

![noise](img/noise.png)

![wake](img/wake.png)

## Bias and devices
docs/transistors.md lists every device's size, current, Vgs, Vds, margin
beyond Vdsat, gm and gds at tt, from the settled end of a transient on the
schematic (make summary; the extraction renames the devices).
