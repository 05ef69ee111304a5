# VGA results

The VGA is four identical linearized OTA cells and a mirror bank. Its sizes are written
directly in `design/vga.sizes.yaml` until `tubrel size` exists. Each cell has a native input pair (100/0.9 in ten fingers), lvt
degeneration diodes (200/1.5) and a bump pair of twice their width at the same length. Its
PMOS and NMOS mirrors are low-voltage cascode mirrors, so every mirror device sits under a
cascode and sees the same small VDS as its partner. The cascode gates come from the bias
cell, where each gate is a diode over a narrow device in triode, fed from the iin2 reference.
The bank references and tails are 40/12 units, with OTA1's tail units drawn 1.5 % wider.

All figures below come from runs of commit 094a5bc, and the sizes have not changed since.
The sign-off figures are from `signoff run signoff/vga.toml` on the extracted layout
(Magic, parasitic capacitance), as written to `build/signoff/vga/spec/values.csv`. The
headroom and bump figures are from `signoff sim signoff/vga.toml headroom --schematic` and
`... bump --schematic`.

## Specification rows after extraction

| Row | Limit | tt_0c | tt_50c | ss_0c | ss_50c | ff_0c | ff_50c |
|---|---|---|---|---|---|---|---|
| supply_current (µA) | ≤ 10 | 7.51 | 7.66 | 7.43 | 7.59 | 7.58 | 7.76 |
| gain_range (dB) | ≥ 20 | 24.72 | 24.67 | 24.69 | 24.79 | 24.64 | 24.75 |
| gain_error_r1 (dB) | ±1 | +0.53 | +0.60 | +0.56 | +0.52 | +0.59 | +0.59 |
| gain_error_r3p16 (dB) | ±1 | +0.09 | +0.09 | +0.09 | +0.10 | +0.09 | +0.08 |
| gain_error_r10 (dB) | ±1 | -0.53 | -0.45 | -0.55 | -0.44 | -0.50 | -0.53 |
| bandwidth (kHz) | ≥ 20 | 94.4 | 83.0 | 92.1 | 81.1 | 96.4 | 85.3 |
| thd | ≤ 1 % | no bench yet | | | | | |
| input_noise | ≤ 20 µVrms | no bench yet | | | | | |
| area, stretch (µm²) | ≤ 40,000 | 63,502, missed | | | | | |
| psrr, offset_sigma (stretch) | | no bench yet | | | | | |

Every binding row that has a bench is met at every corner. The thd and noise rows stay in
`signoff/pending` until their benches exist.

## Gain law over mismatch

The `mismatch` bench runs the gain bench on the extracted VGA with the kit's mismatch models,
40 fixed seeds at each corner, and prints the sample farthest from zero and the spread. We
hold each worst sample to the ±1 dB of the gain error rows.

| Corner | Worst at 1 | Worst at 3.16 | Worst at 10 | Sigma at 1 | Sigma at 10 |
|---|---|---|---|---|---|
| tt_0c | +0.85 | +0.40 | -0.81 | 0.120 | 0.119 |
| tt_50c | +0.89 | +0.39 | -0.66 | 0.108 | 0.107 |
| ss_0c | +0.88 | +0.41 | -0.83 | 0.121 | 0.120 |
| ss_50c | +0.82 | +0.39 | -0.66 | 0.109 | 0.106 |
| ff_0c | +0.90 | +0.40 | -0.77 | 0.117 | 0.119 |
| ff_50c | +0.89 | +0.38 | -0.74 | 0.108 | 0.106 |

All values are in dB. The margin at I1/I2 = 1 is only 0.10 dB at ff_0c. In exploratory
schematic runs that switched mismatch on for one device group at a time, the mirror bank, the
PMOS mirrors and the NMOS mirrors gave most of the spread, and the input stage little. OTA2
counts fully because it is a single cell, while the three OTA1 cells average.

## Headroom

Voltages of OTA1 cell 1 and OTA2 at the two ends of the control range, in mV, from the
schematic. The three OTA1 cells are interchangeable to netgen, so the extracted netlist has no
names for their inner nets, and the extraction adds only capacitance, which leaves the
operating point alone.

| Device | ss_0c at 0.5 | ss_0c at 10 | ff_50c at 0.5 | ff_50c at 10 |
|---|---|---|---|---|
| OTA1 tail (VDS) | 318 | 183 | 514 | 356 |
| OTA1 degeneration diode (VDS) | 307 | 369 | 234 | 308 |
| OTA1 input pair (VDS) | 228 | 176 | 383 | 333 |
| OTA1 PMOS load (VSD) | 304 | 209 | 69 | 175 |
| OTA1 PMOS input cascode (VSD) | 43 | 262 | 0 | 28 |
| OTA1 PMOS copy (VSD) | 319 | 212 | 329 | 218 |
| OTA1 PMOS output cascode (VSD) | 331 | 438 | 322 | 434 |
| OTA1 NMOS output mirror (VDS) | 229 | 150 | 236 | 148 |
| OTA1 NMOS output cascode (VDS) | 320 | 399 | 313 | 400 |
| OTA2 tail (VDS) | 239 | 239 | 421 | 421 |
| OTA2 input pair (VDS) | 200 | 200 | 357 | 357 |
| OTA2 NMOS output mirror (VDS) | | 184 | | 187 |
| iin1 reference (VDS) | 315 | 417 | 226 | 341 |
| iin2 reference (VDS) | 374 | 374 | 293 | 293 |
| output (V) | 0.550 | 0.549 | 0.549 | 0.548 |

The tail keeps 183 mV at ss_0c at full current, above the 144 mV target. One weakness
remains. At ff_50c and the lowest gain, an OTA1 arm carries only 19 nA, the lvt PMOS load's
VSG falls to 69 mV, below 4UT, and its input cascode has no VSD left. The load then gives a
few percent more current than a saturated copy would take, which raises Gm1 at the lowest
setting. No row reads the gain error at I1/I2 = 0.5, and the range row has 4.7 dB of margin,
but a longer PMOS load would mend it at the cost of the pair's VDS at ss_0c (176 mV now).

## Bump ratio

At balance, the bump arm carries 1.06 to 1.09 times an outer arm at every corner, in OTA2
and in OTA1 at I1/I2 = 1 and 10. The bump pair is twice the degeneration diodes' width at the
same length, so the series pair matches one diode and the ideal ratio is 1.

## How the design got here

These steps were taken in exploratory schematic runs outside the repository, except where a
command is named. The plan's probe sizes, with simple mirrors, met the nominal rows with little margin
(-0.94 dB at I1/I2 = 10, ss_0c) and gave a gain error sigma of 0.27 dB over mismatch
(`signoff sim signoff/vga.toml gain --schematic --corner tt_0c --samples 40`). With
ideal mirrors in place of the PMOS and NMOS mirrors, one cell's gm/I error across its current
range fell from +0.57/-0.79 dB to +0.21/-0.37 dB, so more than half of the gain law error came
from mirror copies at another VDS than their diodes. The low-voltage cascode mirrors took it
out and also removed the systematic offset (the output had sat 30 to 90 mV below `vref` at
maximum gain). Wider and longer mirror and bank devices brought the spread down from 0.27 dB
to 0.12 dB, and the 1.5 % wider OTA1 tail units centered the law between the two ends.
