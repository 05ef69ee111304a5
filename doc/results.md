# VGA results

The VGA is four identical linearized OTA cells and a mirror bank. Its sizes are written
directly in `design/vga.sizes.yaml` until `tubrel size` exists. Each cell has a native input pair (100/0.9 in ten fingers), lvt
degeneration diodes (200/1.5) and a bump pair of twice their width at the same length. Its
PMOS and NMOS mirrors are low-voltage cascode mirrors, so every mirror device sits under a
cascode and sees the same small VDS as its partner. The cascode gates come from the bias
cell, where each gate is a diode over a narrow device in triode, fed from the iin2 reference.
The bank references and tails are 40/12 units, with OTA1's tail units drawn 1.5 % wider.

The sizes have not changed since commit 094a5bc, and the figures of the gain, supply and
mismatch benches below were first taken there. Every figure in this file was taken again by
`signoff run signoff/vga.toml` on the tree of commit bb5d01a, which added the thd, noise, psrr
and offset benches, and the gain and supply figures came out unchanged. The sign-off figures are from the extracted layout (Magic, parasitic
capacitance), as written to `build/signoff/vga/spec/values.csv`. Figures marked as schematic
come from `signoff sim signoff/vga.toml BENCH --schematic --corner CORNER` on the same tree.

## Specification rows after extraction

| Row | Limit | tt_0c | tt_50c | ss_0c | ss_50c | ff_0c | ff_50c |
|---|---|---|---|---|---|---|---|
| supply_current (µA) | ≤ 10 | 7.51 | 7.66 | 7.43 | 7.59 | 7.58 | 7.76 |
| gain_range (dB) | ≥ 20 | 24.72 | 24.67 | 24.69 | 24.79 | 24.64 | 24.75 |
| gain_error_r1 (dB) | ±1 | +0.53 | +0.60 | +0.56 | +0.52 | +0.59 | +0.59 |
| gain_error_r3p16 (dB) | ±1 | +0.09 | +0.09 | +0.09 | +0.10 | +0.09 | +0.08 |
| gain_error_r10 (dB) | ±1 | -0.53 | -0.45 | -0.55 | -0.44 | -0.50 | -0.53 |
| bandwidth (kHz) | ≥ 20 | 94.4 | 83.0 | 92.1 | 81.1 | 96.4 | 85.3 |
| thd (%) | ≤ 1 | 2.02 | 1.25 | 2.05 | 1.29 | 1.97 | 1.19 |
| input_noise (µVrms) | ≤ 20 | 10.23 | 12.24 | 10.42 | 12.41 | 10.07 | 12.12 |
| psrr at I1/I2 = 1, stretch (dB) | ≥ 50 | 58.5 | 57.5 | 58.5 | 57.6 | 58.4 | 57.5 |
| psrr at I1/I2 = 10, stretch (dB) | ≥ 50 | 76.9 | 76.1 | 77.0 | 76.2 | 76.7 | 75.8 |
| offset_sigma, stretch (mV) | ≤ 2 | 0.92 | | | | | |
| area, stretch (µm²) | ≤ 40,000 | 63,502, missed | | | | | |

Every binding row is met at every corner except thd, which misses by a factor of 1.2 to 2
and stays in `signoff/pending`. signoff runs the offset row's 40 samples at tt_0c only. The
same bench at tt_50c and ss_50c (`signoff sim signoff/vga.toml offset --corner CORNER
--samples 40`, extracted) gave 0.95 and 0.96 mV.

## Distortion

The `thd` bench drives 150 mVpp differential at 1 kHz with I1/I2 = 1, lets the block settle
for four periods, and records four more at 256 points a period. The post script
(`python3 -m tubrel.measure thd`) refuses a record that is not a whole number of periods of
the stated frequency, or that has too few points for ten harmonics, and takes the harmonics
from exact FFT bins. At tt_0c on the schematic it read 2.0196 %, and ngspice's `fourier` on
the same waveform read 2.0193 % (`tests/test_measure.py`).

| Corner | tt_0c | tt_50c | ss_0c | ss_50c | ff_0c | ff_50c |
|---|---|---|---|---|---|---|
| HD2 (dBc) | -33.9 | -38.1 | -33.8 | -37.8 | -34.1 | -38.5 |
| HD3 (dBc) | -67.5 | -79.7 | -68.2 | -78.3 | -74.2 | -93.0 |

The distortion is almost all second harmonic. The design review's second simulation traced it
to the bump pair. It is one series stack, so its current is not even in the differential
input, and the odd part of that current modulates the sum of the outer arms. OTA1 and OTA2
each make a second harmonic of this kind, and in the loop the two add instead of cancelling. The cell is not mended yet, so the 40-sample THD row over mismatch
is not written yet either, because it could only repeat the nominal miss.

The `degeneration_short` fault shorts the degeneration diodes of the three OTA1 cells in the
netlist and the layout. On a patched copy, `signoff sim signoff/vga.toml thd --corner tt_0c`
on the extracted layout read 4.69 % against 2.02 % for the healthy block. signoff's faults
check does not count it as caught, because spec:thd already fails without it, and the row
`vga:faults:degeneration_short` stays in `signoff/pending` until the healthy block passes.

## Noise

The `noise` bench runs `.noise` from the differential input to `out` at I1/I2 = 10, 20 points
a decade from 100 Hz to 10 kHz, and the post script (`python3 -m tubrel.measure noise`)
integrates the input-referred density over exactly that band. It takes the power density as
a power law between points, which is exact for white and 1/f spans. At tt_0c on the
schematic it read 10.2324 µVrms. Three narrower `.noise` runs on a linear grid (100 Hz to
1 kHz, 1 to 3 kHz and 3 to 10 kHz), each integrated by ngspice and added in power, gave
10.232 µVrms, and ngspice's own total for the full band gave 10.231 µVrms.

The `noise_devices` bench repeats the run with a noise summary, and its post script adds
each device's contribution in power over the three OTA1 cells. Device names exist only in
the schematic, so it runs with `--schematic`. Contributions at the 50 °C corners, in µVrms,
for one device of each matched pair:

| Device | tt_50c | ss_50c | ff_50c | flicker part at tt_50c |
|---|---|---|---|---|
| OTA1 NMOS output mirror, copy | 5.38 | 5.46 | 5.32 | 0.60 |
| OTA1 NMOS output mirror, diode | 5.37 | 5.46 | 5.32 | 0.60 |
| OTA1 degeneration diode | 3.24 | 3.27 | 3.22 | 0.47 |
| OTA1 input device | 3.21 | 3.23 | 3.18 | 1.60 |
| OTA1 PMOS copy | 3.06 | 3.12 | 3.03 | 0.84 |
| OTA1 PMOS load | 2.94 | 2.99 | 2.89 | 0.80 |
| all of OTA1 | 11.64 | 11.80 | 11.52 | |
| all of OTA2 | 3.77 | 3.82 | 3.76 | |
| bank and bias | 0.21 | 0.21 | 0.21 | |
| total | 12.24 | 12.40 | 12.12 | 3.05 |

The OTA1 NMOS output mirror gives the most, and nearly all of it is shot noise. Its diode and
its copy each pass the full 2qI of the arm current to the output whatever their size, as the
plan expected of every mirror device. The input devices carry the most flicker noise, and
flicker is about 6 % of the total noise power. The row has 7.6 µV of margin at the worst
corner (ss_50c).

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
