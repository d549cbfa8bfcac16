# isle-drive datasheet (first circuit, schematic)

Power-gated unity-gain reference buffer, IHP SG13G2 hard macro. Every figure
here is from the schematic with the kit's junction areas and estimated wire
loads (no layout is drawn yet), measured by the benches named beside it; the
full table over corners is the README's (made by `signoff run
signoff/isle_drive.toml`). Nothing here is signed off: the run is SIGNOFF
OPEN while the model, the layout and the extracted netlist are pending.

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
| loop crossing into 2 pF | 52.8 MHz | 42.6 MHz (ss_hot) | >= 35 MHz | loop |
| phase margin | 66.4 deg | 62.0 deg (ff_hot) | >= 55 deg | loop |
| crossing over 16 mismatch samples | 49.6 MHz lowest | | >= 44 MHz (project row) | loop |
| 0.1 % settling, 0.15 V rise / fall | 31.9 / 31.2 ns | 38.3 ns (ss_cold) | <= 100 ns | settle |
| input noise at 100 kHz (1 kOhm source included) | 19.3 nV/rtHz | 22.0 (ss_hot) | <= 30 | noise |
| crossing spread 0 to 85 C | 6.0 % | 7.2 % (ff_hot) | <= 8 % | spread |
| wake from EN, INP = 0.3 V | 175 ns | 243 ns (ss_cold) | <= 1000 ns | wake |
| power-on, 100 ns ramp | 266 ns | 357 ns (ss_hot) | <= 1000 ns | startup |
| enabled supply current | 264.5 uA | | <= 400 uA (tt) | supply |
| disabled supply current | | 0.19 uA (ff_hot) | <= 1 uA (stretch) | supply |
| PSRR at 1 MHz | 68.4 dB | 64.8 dB (ss_hot) | >= 30 dB (stretch) | psrr |
| offset, sigma of 30 mismatch samples | 0.83 mV | | untrimmed | offset |
| settled tracking error through enable, steps, sleep | 0.46 mV | 2.16 mV (ff_hot) | <= 10 mV | function |

Known limits of this first cut: the loop gain at 10 kHz is about 50 dB (loop
bench), so the settled error is a few tenths of a percent (the tracking error
above); PB moves about
5 mV after each 0.15 V step (it does not set the settling); M6 and the
mirror work closer to Vdsat at ff_hot than the budgets' 50 mV. Each is in
docs/failures.md or signoff/pending.

## Curves
Made by tools/plots.py (make plots) from the loop, settle, noise and wake
benches at tt.

![loop gain](img/loop.png)

![settling](img/settle.png)

![noise](img/noise.png)

![wake](img/wake.png)

## Bias and devices
docs/transistors.md lists every device's size, current, Vgs, Vds, margin
beyond Vdsat, gm and gds at tt, from the settled end of a transient.
