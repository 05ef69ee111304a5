# Sizing the VGA with `tubrel size`

`tubrel size design/vga.yaml` (or `make sizes`) reads the VGA's specification, sizes every
device group from the device tables, and prints what it predicts for every corner, the
headroom at the corners and crossings, the gate area and the power floor. It then writes
`design/vga.sizes.yaml` and refreshes `cells/vga.spice`, both together. When a tail or input
device is predicted under 4 UT of VDS it exits with 1 and writes neither.

The specification file holds the rows of `signoff/vga.limits.toml` by name, and the loader
refuses a row whose figure, unit or limit differs from the locked one. Every quantity carries
its unit (`0.35 uA`), so a current written in the wrong unit, a bare number or a negative
noise limit fails with the file and the field named. The file also holds the choices that the
tool does not derive: the control currents, the unit counts of the bank, each group's device,
length and finger width, and its target inversion coefficient.

## How a group is sized

Each group is sized at its greatest current, which for the OTA devices is a branch of an
OTA1 cell at I1/I2 = 10. The width follows from the target inversion coefficient IC as
W = I·L/(IC·IS□), with IS□ the specific current per square that use case 1 extracts from the
table (see `doc/gmid.md`). We take IS□ at every binding corner and keep the widest result, so
that no corner puts the group above its target, and round to whole fingers of the group's
finger width. Three groups follow rules instead:

| Group | Rule |
|---|---|
| bump | the size of a degeneration diode, because the bump is two stacks of two devices |
| OTA1 tail unit | the bank unit widened until the predicted gain error is centred over the corners |
| triode bias devices | fixed at the least width, with the length setting the mirrors' VDS |

The branch current depends on how the tail splits between the two pairs and the bump, so the
tool sizes once at a third of the tail, solves the cells, and sizes again at the split it finds.

The targets in `design/vga.yaml` are the inversion coefficients of the hand sizes that passed
sign-off, to two digits, so the first run of `tubrel size` gives the same devices. The only
change is OTA1's tail unit, which the gain law puts at 40.56 µm instead of the hand-set
40.6 µm (a 0.1 % step, or 0.009 dB).

### Worked example: the PMOS loads

The noise row sets I2 = 0.35 µA, so at I1/I2 = 10 each OTA1 cell has a tail of
0.875 µA · 4/3 = 1.167 µA. The operating point puts 32.3 % of it in each pair branch, so the
loads carry 377 nA. Their target is IC = 0.04 at L = 3.5 µm. IS□ from the pfet tables ranges
from 83.3 nA (ff_0c) to 145 nA (ss_50c), so ff_0c needs the widest device:
W = 377 nA · 3.5 µm/(0.04 · 83.3 nA) = 396 µm, which is 40 fingers of 10 µm (400 µm).
The loads' shot noise does not depend on their size, but their flicker noise does, and the
large gate area keeps it below the shot noise in the band.

## What the tool predicts

The operating point of each cell is found from the tables. The pair's source follows from its
VGS at the input common mode, the tail node from the degeneration diode's VGS, and the bump
stacks' middle node from equal currents in their two devices. The tail current itself depends
on the bank unit's VDS at the tail node against its diode's, which the tool iterates.

| Figure | Model |
|---|---|
| gain law | 3·Gm(OTA1 cell)/(Gm(OTA2 cell) + Go), each Gm from the pair and diode transconductances at their operating point |
| gain spread | bank units and output mirrors from the kit's Pelgrom coefficients, the worst of 40 samples taken as 2.16 sigma |
| input noise | each device's drain noise from its table, through its transfer to the output, over 3·Gm1, integrated over 100 Hz to 10 kHz |
| bandwidth | -3 dB point of Gm1(f)/(Go + jωC + Gm2(f)), where each Gm(f) carries the poles of its mirror paths |
| headroom | the least tail and pair VDS of OTA1 over the control range |
| gate area | W·L of every transistor |

In the noise sum each of the six mirror devices of a cell passes its full drain noise. The
pair and the degeneration diode pass the fractions gd/(gp + gbp + gd) and
(gp + gbp)/(gp + gbp + gd), because each divides the other's current at the source node.
The bump and the tail only move the cell in common mode and pass nothing.

The diode nodes of OTA2's mirrors sit at 79 kHz (PMOS) and 108 kHz (NMOS) at tt_0c, close
to the 55 kHz output pole. The loop then peaks slightly, which is why the single-pole estimate
Gm2/(2π·C) is about half the simulated bandwidth. The plan asks for the PMOS node to stay five
times above the output pole, and the large PMOS loads hold only 1.4 times. The bandwidth row is
met with the peaking included, and `tubrel size` does not check that ratio yet.

## Predictions against simulation

The predictions come from `tubrel size design/vga.yaml`, and the simulated figures from
`signoff sim signoff/vga.toml BENCH --schematic`, both on the sizes and netlist that
`tubrel size` wrote at commit e97b95d. The later commits leave them unchanged.
`tests/test_size.py` repeats this comparison on every CI run and requires noise and
bandwidth within 25 %.

| Corner | Noise predicted | Noise simulated | Error | Bandwidth predicted | Bandwidth simulated | Error |
|---|---|---|---|---|---|---|
| tt_0c | 10.70 µV | 10.50 µV | +1.9 % | 96.6 kHz | 103.9 kHz | -7.0 % |
| ss_0c | 10.86 µV | 10.70 µV | +1.5 % | 95.1 kHz | 102.4 kHz | -7.1 % |
| ff_50c | 12.48 µV | 12.40 µV | +0.6 % | 87.3 kHz | 93.9 kHz | -7.1 % |

The single-pole bandwidth at tt_0c is 55.5 kHz, 47 % below the simulation.

| Figure at tt_0c | Predicted | Simulated |
|---|---|---|
| gain error at I1/I2 = 1, 3.16, 10 | +0.45, +0.07, -0.46 dB | +0.48, +0.08, -0.47 dB |
| gain range | 24.93 dB | 24.83 dB |
| supply current | 7.49 µA | 7.54 µA |
| gain sigma at I1/I2 = 10 (40 samples) | 0.114 dB | 0.087 dB |
| tail and pair VDS at ss_0c, I1/I2 = 10 | 202 and 224 mV | 204 and 224 mV (the `headroom` bench) |

The predicted gain spread is about 30 % above the schematic Monte Carlo at tt_0c. We have not
traced the difference. Over the corners the tool predicts a worst gain error of +0.72 and
-0.70 dB over 40 samples, against +0.74 and -0.72 dB from the `mismatch` bench on the
extracted layout in CI's sign-off run at commit e97b95d (`doc/results.md`).

The gain error splits into four terms, which `tubrel size` prints for every corner. At tt_0c:

| Term | I1/I2 = 1 | I1/I2 = 10 |
|---|---|---|
| the cells' gm/ID falling with current | +0.196 dB | -0.371 dB |
| Go of the four cells against Gm2 | -0.012 dB | -0.066 dB |
| OTA1's and OTA2's tail VDS against their diodes' | +0.146 dB | -0.139 dB |
| the OTA1 tail trim | +0.121 dB | +0.121 dB |
| mismatch, 2.16 sigma | ±0.257 dB | ±0.247 dB |

Of the 0.91 dB of tilt between the two ratios, the cells give 0.62 dB (gm/ID and Go) and the
bank's VDS difference 0.29 dB. We checked the tail VDS term with a second simulation, in which
every tail of the bank is an ideal current-controlled copy of its reference. With the `gain`
bench at tt_0c (run through `python3 -m tubrel.crossings` on the same netlist), the real bank
reads +0.48 and -0.47 dB at I1/I2 = 1 and 10 and the ideal one +0.34 and -0.35 dB. The
difference of +0.14 and -0.12 dB stands against the predicted +0.146 and -0.139 dB.
`tests/test_size.py` repeats this check.

## Headroom

| Point | Tail VDS | Pair VDS | 4 UT |
|---|---|---|---|
| ss_0c | 202 mV | 224 mV | 94 mV |
| sf_0c | 306 mV | 100 mV | 94 mV |
| fs_0c | 181 mV | 468 mV | 94 mV |
| ss_0c at 1.08 V | 196 mV | 111 mV | 94 mV |

The pair is tightest at sf_0c and the tail at fs_0c. The sf and fs points use tables swept at
the kit's sf and fs sections. The
tool does not check sf_0c at 1.08 V, which is not a point of the `crossings` bench and stays
open under `tubrel:corners:crossings`.

## Power floor

The thesis's floor for a class-A stage (Circuits and Systems for Intelligent Hearing Aids,
section 6.2.1) is P = 8kT·f·SNR·(Vdd/Vpp). With kT at 300 K, f the bandwidth row's 20 kHz,
the THD row's 150 mVpp (53.0 mVrms) over the 20 µVrms noise limit (an SNR of 7.03·10⁶, or
68.5 dB) and Vdd/Vpp = 1.2/0.15 = 8, the floor is 37.3 nW, or 31.1 nA from 1.2 V. The
chosen design draws 7.71 µA at ff_50c by the prediction, 248 times the floor. Most of that
goes into OTA1's three cells at maximum gain. Each cell draws its branch currents twice, once
in the PMOS diodes and once in their copies, and its bump takes about a third of the tail.

## What is not done yet

The lengths and inversion targets are the designer's, and the tool does not search them or run
the benches over the corners itself. That stays open under `tubrel:size:built`. The gain spread
leaves out the mismatch of the pair and the degeneration diodes.
