# VGA results

The VGA is four identical linearized OTA cells and a mirror bank. Its sizes are written
directly in `design/vga.sizes.yaml` until `tubrel size` exists. Each cell has a native input
pair (50/0.9 in five fingers) over lvt degeneration diodes (800/0.75 in 40 µm fingers). The
bump pair is two stacks of two devices of one diode's size, with the gate order swapped between
the stacks, so that the bump current is even in the input. The PMOS and NMOS mirrors are
low-voltage cascode mirrors (PMOS loads and copies 400/3.5, NMOS mirrors 120/6), so every
mirror device sits under a cascode and sees the same small VDS as its partner. The cascode
gates come from the bias cell, where each gate is a diode over a narrow device in triode, fed
from the iin2 reference. The bank references and tails are 40/12 units, with OTA1's tail
units drawn 1.5 % wider.

Every figure here was taken on the tree of commit 91a7d9b. The sign-off figures are from
`signoff run signoff/vga.toml` on the extracted layout (Magic, parasitic capacitance), which
ended SIGNOFF PASS, as written to `build/signoff/vga/spec/values.csv` and the command benches'
logs. Figures marked as schematic come from `signoff sim signoff/vga.toml BENCH --schematic
--corner CORNER` on the same tree.

## Specification rows after extraction

| Row | Limit | tt_0c | tt_50c | ss_0c | ss_50c | ff_0c | ff_50c |
|---|---|---|---|---|---|---|---|
| supply_current (µA) | ≤ 10 | 7.54 | 7.70 | 7.46 | 7.63 | 7.62 | 7.81 |
| gain_range (dB) | ≥ 20 | 24.83 | 24.72 | 24.84 | 24.84 | 24.71 | 25.30 |
| gain_error_r1 (dB) | ±1 | +0.49 | +0.58 | +0.51 | +0.52 | +0.58 | +0.40 |
| gain_error_r3p16 (dB) | ±1 | +0.09 | +0.09 | +0.09 | +0.10 | +0.09 | +0.09 |
| gain_error_r10 (dB) | ±1 | -0.46 | -0.44 | -0.48 | -0.39 | -0.44 | -0.51 |
| bandwidth (kHz) | ≥ 20 | 99.9 | 88.2 | 98.6 | 87.0 | 100.8 | 90.0 |
| thd (%) | ≤ 1 | 0.46 | 0.43 | 0.44 | 0.43 | 0.47 | 0.39 |
| input_noise (µVrms) | ≤ 20 | 10.50 | 12.53 | 10.70 | 12.70 | 10.32 | 12.39 |
| psrr at I1/I2 = 1, stretch (dB) | ≥ 50 | 71.7 | 72.6 | 71.6 | 72.2 | 71.8 | 72.4 |
| psrr at I1/I2 = 10, stretch (dB) | ≥ 50 | 83.7 | 83.5 | 84.4 | 84.3 | 82.9 | 82.7 |
| offset_sigma, stretch (mV) | ≤ 2 | 1.08 | | | | | |
| area, stretch (µm²) | ≤ 40,000 | 118,959, missed | | | | | |

Every binding row is met at every corner. signoff runs the offset row's 40 samples at tt_0c
only. The area row is missed by a factor of three, because the headroom mend below made the
PMOS loads and the degeneration devices larger and the floorplan still places each instance
in rows of its own.

## Rows of our own

These rows are binding in `signoff/vga.toml` and are run in the same sign-off run.

**Over mismatch.** The `mismatch` and `mismatch_thd` command benches run the gain and thd
benches on the extracted layout with the kit's mismatch models, 40 fixed seeds at each corner,
and hold the worst sample to the row's limit.

| Corner | Worst at 1 (dB) | Worst at 3.16 (dB) | Worst at 10 (dB) | Sigma at 1 (dB) | Worst THD (%) | THD sigma (%) |
|---|---|---|---|---|---|---|
| tt_0c | +0.68 | +0.28 | -0.64 | 0.088 | 0.61 | 0.075 |
| tt_50c | +0.75 | +0.25 | -0.59 | 0.079 | 0.56 | 0.058 |
| ss_0c | +0.70 | +0.27 | -0.66 | 0.089 | 0.60 | 0.070 |
| ss_50c | +0.69 | +0.26 | -0.55 | 0.079 | 0.55 | 0.055 |
| ff_0c | +0.77 | +0.27 | -0.61 | 0.087 | 0.64 | 0.078 |
| ff_50c | +0.57 | +0.25 | -0.66 | 0.080 | 0.53 | 0.066 |

The tightest margin is 0.23 dB, at I1/I2 = 1 at ff_0c. The spread depends on how the devices
are split into fingers, because the kit draws each extracted finger's mismatch on its own. On
the same tree with the PMOS loads in 40 µm fingers (a layout that failed the latch-up rule
LU.3), the worst sample at 1 was +0.86 dB at ff_0c.

**At the crossings.** The `crossings` command bench runs the gain bench on the extracted
layout at the kit's sf and fs sections and at the supply less 10 %, with a header written from
the kit's library section of each process.

| Point | Error at 1 (dB) | Error at 3.16 (dB) | Error at 10 (dB) | Range (dB) | Bandwidth (kHz) |
|---|---|---|---|---|---|
| sf_0c | +0.57 | +0.08 | -0.62 | 24.61 | 99.0 |
| sf_50c | +0.49 | +0.09 | -0.46 | 24.81 | 88.0 |
| fs_0c | +0.63 | +0.09 | -0.49 | 24.62 | 99.0 |
| fs_50c | -0.68 | +0.14 | -0.08 | 27.08 | 85.9 |
| ss_0c at 1.08 V | +0.55 | +0.09 | -0.58 | 24.68 | 97.0 |
| ff_50c at 1.08 V | +0.42 | +0.08 | -0.54 | 25.23 | 89.5 |
| sf_0c at 1.08 V, open | +3.08 | -0.32 | -5.43 | 16.12 | 36.4 |

The last point is not a row, and it stays under `tubrel:corners:crossings` in
`signoff/pending`. It was run with the same command on the extracted netlist of that run
(`python3 -m tubrel.crossings benches/gain.sp --point sf:0:1.08 ...`). At fs_50c the error at 1
is low because OTA1's PMOS load and its input cascode run out of VSD at the lowest setting, where
the arm current is smallest and the fs section's PMOS threshold is lowest.

**Input current.** The `input` bench reads the DC current into `inp` and `inn` at
I1/I2 = 0.5 and 10. It is 0 nA at every corner, because no gate current is modelled, so the row
catches any DC path to an input, such as the `vcp_short` fault (18.6 to 107 nA).

## Distortion

The `thd` bench drives 150 mVpp differential at 1 kHz with I1/I2 = 1, lets the block settle
for one period, and records one more at 128 points. The post script
(`python3 -m tubrel.measure thd`) refuses a record that is not a whole number of periods of
the stated frequency, or that has too few points for ten harmonics, and takes the harmonics
from exact FFT bins. `tests/test_measure.py` compares it with ngspice's `fourier` on the same
waveform at tt_0c on the schematic, to 2 %.

| Corner | tt_0c | tt_50c | ss_0c | ss_50c | ff_0c | ff_50c |
|---|---|---|---|---|---|---|
| HD2 (dBc) | -46.9 | -47.4 | -47.2 | -47.4 | -46.6 | -48.3 |
| HD3 (dBc) | -68.5 | -69.3 | -67.4 | -68.1 | -65.3 | -69.5 |

With a single bump stack THD read 1.19 to 2.05 %, nearly all second harmonic, because the
stack's current is not even in the input and OTA1's and OTA2's second harmonics add. Two
stacks with swapped gate order take that part out, and on the schematic with the earlier sizes
THD fell to 0.31 to 0.38 %. The smaller pair of the headroom mend raised it to 0.39 to 0.47 %.
What is left is still mostly second harmonic, from a source not traced yet.

Three planted faults fail the thd row on the extracted layout (all six corners):

| Fault | THD (%) |
|---|---|
| `degeneration_short`, OTA1's degeneration diodes shorted | 3.11 to 4.67 (4.38 at tt_0c) |
| `bump_device_wide`, one bump device of each cell twice as wide | 2.42 to 2.55 |

## Noise

The `noise` bench runs `.noise` from the differential input to `out` at I1/I2 = 10, 20 points
a decade from 100 Hz to 10 kHz, and the post script (`python3 -m tubrel.measure noise`)
integrates the input-referred density over exactly that band. It takes the power density as
a power law between points, which is exact for white and 1/f spans. `tests/test_measure.py`
compares it at tt_0c on the schematic with three narrower `.noise` runs on a linear grid, each
integrated by ngspice and added in power, to 3 %.

The `noise_devices` bench repeats the run with a noise summary, and its post script adds
each device's contribution in power over the three OTA1 cells. Device names exist only in
the schematic, so it runs with `--schematic`. Contributions at the 50 °C corners, in µVrms,
for one device of each matched pair:

| Device | tt_50c | ss_50c | ff_50c | flicker part at tt_50c |
|---|---|---|---|---|
| OTA1 NMOS output mirror, copy | 5.41 | 5.48 | 5.35 | 0.61 |
| OTA1 NMOS output mirror, diode | 5.40 | 5.48 | 5.35 | 0.61 |
| OTA1 input device | 3.61 | 3.64 | 3.57 | 2.30 |
| OTA1 degeneration diode | 3.26 | 3.29 | 3.23 | 0.30 |
| OTA1 PMOS copy | 3.08 | 3.13 | 3.04 | 0.62 |
| OTA1 PMOS load | 2.95 | 3.01 | 2.88 | 0.59 |
| all of OTA1 | 11.92 | 12.09 | 11.78 | |
| all of OTA2 | 3.84 | 3.87 | 3.83 | |
| bank and bias | 0.20 | 0.20 | 0.20 | |
| total | 12.53 | 12.69 | 12.39 | 3.65 |

The OTA1 NMOS output mirror gives the most, and nearly all of it is shot noise. Its diode and
its copy each pass the full 2qI of the arm current to the output whatever their size, as the
plan expected of every mirror device. The input devices carry the most flicker noise, which
grew when the pair was halved, and flicker is about 8 % of the total noise power. The row has
7.3 µV of margin at the worst corner (ss_50c).

## Headroom

Voltages of OTA1 cell 1 and OTA2 at the two ends of the control range, in mV, from the
schematic (`headroom` bench). The three OTA1 cells are interchangeable to netgen, so the
extracted netlist has no names for their inner nets, and the extraction adds only capacitance,
which leaves the operating point alone.

| Device | ss_0c at 0.5 | ss_0c at 10 | ff_50c at 0.5 | ff_50c at 10 |
|---|---|---|---|---|
| OTA1 tail (VDS) | 342 | 204 | 550 | 390 |
| OTA1 degeneration diode (VDS) | 269 | 333 | 181 | 257 |
| OTA1 input pair (VDS) | 268 | 224 | 424 | 386 |
| OTA1 PMOS load (VSD) | 295 | 208 | 45 | 151 |
| OTA1 PMOS input cascode (VSD) | 27 | 232 | 0 | 17 |
| OTA1 PMOS copy (VSD) | 319 | 212 | 325 | 217 |
| OTA1 PMOS output cascode (VSD) | 331 | 439 | 326 | 435 |
| OTA1 NMOS output mirror (VDS) | 229 | 150 | 232 | 148 |
| OTA1 NMOS output cascode (VDS) | 321 | 399 | 317 | 401 |
| OTA2 tail (VDS) | 261 | 261 | 456 | 455 |
| OTA2 input pair (VDS) | 244 | 244 | 406 | 405 |
| OTA2 NMOS output mirror (VDS) | 183 | 184 | 186 | 186 |
| iin1 reference (VDS) | 315 | 417 | 226 | 341 |
| iin2 reference (VDS) | 374 | 374 | 293 | 293 |
| output (V) | 0.550 | 0.549 | 0.549 | 0.548 |

The tail keeps 204 mV at ss_0c at full current, above the 144 mV target. The weakness of the
first cut is larger now. At ff_50c and the lowest gain the lvt PMOS load keeps only 45 mV of
VSD (69 mV before), because the wider load has a lower VSG, and its input cascode has none.
The load then gives a few percent more current than a saturated copy would take, which raises
Gm1 at the lowest setting. No row reads the gain error at I1/I2 = 0.5, and the range row has
4.7 dB of margin.

## Bump ratio

At balance, the two bump stacks together carry 1.07 to 1.09 times an outer arm at every
corner, in OTA2 and in OTA1 at I1/I2 = 1 and 10 (`bump` bench, schematic). Each stack's
series pair matches half a diode, so the ideal ratio is 1.

## Crossing corners, the attempts

The first cut lost the gain law at sf_0c (-1.35 dB at I1/I2 = 10 after extraction) and at ss_0c
with 1.08 V (-1.02 dB on the schematic), and it collapsed at sf_0c with 1.08 V. OTA1's pair drain
sits one PMOS VSG below vdd, and the pair source sits one native VGS below the 0.55 V input,
so the pair VDS is what is left between them. The kit's sf section has the slowest lvt PMOS
(threshold 0.654 V at 0 °C against 0.253 V in fs at 50 °C), and the pair VDS at I1/I2 = 10 fell
to 56 mV at sf_0c and 3 mV at sf_0c with 1.08 V.

Three things move it. A wider PMOS load lowers its VSG, a smaller pair raises its VGS and
lowers its source, and wider degeneration diodes give the tail back the VDS that the lower
source takes. Each costs something elsewhere. The wider load runs out of VSD at fs_50c and
ff_50c at the lowest setting, and the smaller pair widens the spread between the errors at 1
and at 10. These attempts were run on the schematic at the six corners and the seven
crossing points with a scratch configuration that adds the sf and fs corners, outside the
repository. Figures are the error at I1/I2 = 10 at sf_0c with 1.08 V, and the worst error at
the six binding corners.

| Pair | Degeneration and bump | PMOS load | sf_0c at 1.08 V (dB) | Six corners (dB) |
|---|---|---|---|---|
| 100/0.9 | 200/1.5 | 200/3.5 | -9.54, range 8.5 | +0.59 / -0.55 |
| 100/0.9 | 800/1.5 | 200/3.5 | -9.48 | +0.55 / -0.47 |
| 30/0.9 | 400/1.5 | 400/3.5 | -4.46 | +0.66 / -0.62 |
| 30/0.9 | 800/1.5 | 400/3.5 | -4.44 | +0.64 / -0.58 |
| 50/0.9 | 400/1.5 | 400/3.5 | -5.38 | +0.62 / -0.56 |
| 50/0.9, chosen | 800/0.75 | 400/3.5 | -5.33 | +0.58 / -0.50 |
| 50/0.9 | 400/0.75 | 800/3.5 | -3.16 | +0.61 / -0.49 |
| 50/0.9 | 800/0.75 | 800/3.5 | -3.14 | +0.60 / -0.47 |
| 10/0.9 | 800/1.5 | 800/3.5 | -1.29 | +0.76 / -0.73 |
| 10/0.9 | 400/1.5 | 800/3.5 | -1.32 | +0.78 / -0.77 |
| 10/0.9 | 800/0.75 | 200/0.75 | -1.12 | +1.27 / -1.34 |
| 5/0.9 | 800/0.75 | 800/3.5 | -1.01 | +0.82 / -0.81 |
| 15/0.9 | 800/0.75 | 1200/3.5 | -1.06 | +0.70 / -0.63 |
| 20/0.9 | 800/0.75 | 1600/3.5 | -0.95 | +0.68 / -0.60 |
| 5/0.9 | 800/0.75 | 1600/3.5 | -0.85 | +0.83 / -0.84 |
| 10/0.9 | 800/0.75 | 1600/3.5 | -0.86 | +0.75 / -0.71 |

Only the last three hold sf_0c at 1.08 V, the first of them with 0.05 dB to spare, and all
three leave the binding corners with less margin than the chosen sizes. The last was also run whole through `signoff run` on the extracted
layout, with sf_0c at 1.08 V added to the crossing rows. Every row passed, sf_0c at 1.08 V
read -0.86 dB, and the worst mismatch samples at ff_0c read +0.94 and -0.94 dB. It also read
2.17 mV of offset sigma (over its stretch row), 57 to 66 kHz of bandwidth and up to 15.2 µVrms
of noise. That layout drew the PMOS loads in 40 µm fingers, which fail LU.3, so it is not a
valid layout as it stands. We chose the sizes with the margin at the binding corners, and left
the one point open.

## How the design got here

The plan's probe sizes, with simple mirrors, gave a gain error sigma of 0.27 dB over mismatch
(`signoff sim signoff/vga.toml gain --schematic --corner tt_0c --samples 40` at that time).
Exploratory schematic runs outside the repository, whose figures are not kept here, then
replaced the PMOS and NMOS mirrors by ideal ones and found that more than half of the gain law
error came from mirror copies at another VDS than their diodes. The low-voltage cascode
mirrors took it out and also removed a systematic offset of the output at maximum gain. Wider
and longer mirror and bank devices narrowed the spread over mismatch, and the 1.5 % wider
OTA1 tail units centered the law between the two ends. The split bump pair then mended THD,
and the headroom sizes above mended the crossings.

The degeneration diodes and bump devices are drawn in 40 µm fingers. In 10 µm fingers the
extracted netlist held 2,846 transistors, and a sign-off run of that layout, stopped after 12
minutes, had finished only 34 of the 240 THD mismatch samples (with other runs sharing the
machine). A 40 µm finger lies in the same model bin as a 10 µm one, and its gm/ID
is within 0.05 % of four 10 µm fingers (`tests/test_tables.py`). The tables are still swept at
10 µm, so the test that holds the tables to the drawn finger width stands as an expected
failure. The PMOS loads stay in 10 µm fingers, because 40 µm p-diffusion fails LU.3.
