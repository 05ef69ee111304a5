# Sizing the VGA with `tubrel size`

`tubrel size design/vga.yaml` (or `make sizes`) reads the VGA's specification, sizes every
device group from the device tables, and prints what it predicts for every corner, the
headroom at the corners and crossings, the gate area and the power floor. It writes the
candidate sizes and netlist into `build/size/`, and then runs every bench that a row of
`signoff/vga.toml` reads on that schematic at the six corners, one
`signoff sim signoff/vga.toml BENCH --schematic --corner C` a core, and prints each row's
predicted and simulated figure beside its limit and margin. Only when it exits 0 does it
write `design/vga.sizes.yaml` and refresh `cells/vga.spice`, both together. It exits 1 when a
tail or input device is predicted under 4 UT of VDS, when a binding row of the specification
misses, predicted or simulated, or when a prediction lies more than 25 % from simulation.
`--no-bench` skips the runs, says so, and judges the predictions alone. `make sizes` takes
1 min 45 s on 8 cores (`time make sizes`).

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
table (see gm/ID of the VGA devices, section Slope factor and specific current). We take IS□
at every binding corner and keep the widest result, so that no corner puts the group above its
target, and round to the nearest whole finger of the group's finger width. Three groups follow
rules instead:

| Group | Rule |
|---|---|
| bump | the size of a degeneration diode, because the bump is two stacks of two devices |
| OTA1 tail unit | the bank unit widened until the predicted gain error is centred over the corners |
| triode bias devices | fixed at the least width, with the length setting the mirrors' VDS |

The branch current depends on how the tail splits between the two pairs and the bump, so the
tool sizes once at a third of the tail, solves the cells, and sizes again at the split it finds.

Each group's device is read from the table of its own finger width. The degeneration diodes
and the bump devices come from the 40 µm table of nfet_01v8_lvt, and OTA1's tail fingers of
10.13 µm from the 10 µm table, because a table answers for fingers within 5 % of its width in
the same model bin. A group can take any length inside one model bin, since the tool
interpolates in ln L only between two swept lengths of that bin. The VDS and VSB grids cover
every bias of the VGA (the lvt nfet runs from 10 mV to 1.2 V of VDS and up to 0.8 V of VSB,
which covers the lower bump device at 20 to 25 mV), and the tool never reads past the sweep. A
pair whose VDS falls under the least VDS of its table (50 mV for the native device) is reported
as a headroom miss, in the same way as a VDS under 4 UT.

The targets in `design/vga.yaml` are the inversion coefficients of the hand sizes that passed
sign-off, to two digits. With the present tables, `tubrel size` gives the hand sizes in every
group but two. The PMOS loads take 41 fingers instead of 40, because the pfet's IS□ at ff_0c
and the branch current call for 412 µm (see the example below). The gain law puts OTA1's tail unit at 40.52 µm instead
of the hand-set 40.6 µm (a 0.2 % step, or 0.017 dB), which is +1.33 % on the bank unit. The
gate area comes to 54,983 µm².

### Worked example: the PMOS loads

The noise row sets I2 = 0.35 µA, so at I1/I2 = 10 each OTA1 cell has a tail of
0.875 µA · 4/3 = 1.167 µA. The operating point puts 32.6 % of it in each pair branch, so the
loads carry 380.4 nA. Their target is IC = 0.04 at L = 3.5 µm. IS□ from the 10 µm pfet tables
at VDS = 0.2 V and VSB = 0 is:

| Corner | IS□ |
|---|---|
| tt_0c | 92.4 nA |
| tt_50c | 129.9 nA |
| ss_0c | 105.1 nA |
| ss_50c | 145.5 nA |
| ff_0c | 80.8 nA |
| ff_50c | 115.1 nA |

The widest device is needed at ff_0c, W = 380.4 nA · 3.5 µm/(0.04 · 80.8 nA) = 412 µm, which
rounds to 41 fingers of 10 µm (410 µm). Note that rounding down leaves the loads at IC = 0.0402
at ff_0c, just over the target.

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

The diode nodes of OTA2's mirrors sit at 78 kHz (PMOS) and 109 kHz (NMOS) at tt_0c, close
to the 56 kHz output pole. The loop then peaks slightly, which is why the single-pole estimate
Gm2/(2π·C) is about half the simulated bandwidth. The plan asks for the PMOS node to stay five
times above the output pole, and the large PMOS loads hold only 1.4 times. The bandwidth row is
met with the peaking included, and `tubrel size` does not check that ratio yet.

## Predictions against simulation

Every run of `tubrel size` checks the model against the schematic. It runs the benches on
the candidate it has just sized, so a model that reads low shows up on the design it chose,
and the benches are not skipped when the predictions miss. Each row's figure is read from the
`values.csv` of its own `signoff sim` run, and at a corner with several points (psrr at two
ratios) the one of least margin is kept. The model predicts the supply current, the gain law
and its range, the bandwidth at maximum gain, the input noise and the worst gain error over
mismatch. Every other row is printed as not predicted beside its simulated figure: THD, PSRR,
the offset, the bandwidth at the lower settings, the input common-mode rows, the gain step and
the crossing rows. A prediction misses the model when it lies more than 25 % from simulation,
taken as a quarter of the window for a row with two limits (0.5 dB for a ±1 dB gain error) and
a quarter of the simulated figure for a row with one. The rows of our own and the stretch rows
that miss are printed as misses, and only a binding row of the specification decides the exit
code. The verdict on the design stays with `signoff run` on the extracted layout.

The figures below are from `make sizes` on the present tables and sizes (41-finger loads,
40.52 µm tail unit), the run that printed 1 min 45 s above.

| Corner | Noise predicted | Noise simulated | Error | Bandwidth predicted | Bandwidth simulated | Error |
|---|---|---|---|---|---|---|
| tt_0c | 10.73 µV | 10.50 µV | +2.2 % | 96.8 kHz | 103.4 kHz | -6.3 % |
| tt_50c | 12.68 µV | 12.55 µV | +1.0 % | 86.0 kHz | 91.6 kHz | -6.1 % |
| ss_0c | 10.87 µV | 10.71 µV | +1.5 % | 95.4 kHz | 102.0 kHz | -6.5 % |
| ss_50c | 12.84 µV | 12.71 µV | +1.0 % | 84.9 kHz | 90.1 kHz | -5.8 % |
| ff_0c | 10.57 µV | 10.33 µV | +2.3 % | 98.3 kHz | 104.6 kHz | -6.0 % |
| ff_50c | 12.52 µV | 12.41 µV | +0.9 % | 87.1 kHz | 93.6 kHz | -7.0 % |

The single-pole bandwidth at tt_0c is 55.8 kHz, 46 % below the simulation.

| Figure | Predicted | Simulated |
|---|---|---|
| gain error at I1/I2 = 1, 3.16, 10, tt_0c | +0.46, +0.06, -0.47 dB | +0.47, +0.07, -0.48 dB |
| gain error at I1/I2 = 1, 3.16, 10, ff_50c | +0.42, +0.06, -0.42 dB | +0.38, +0.07, -0.52 dB |
| gain range, over the corners | 24.90 to 25.00 dB | 24.72 to 25.33 dB |
| supply current, over the corners | 7.44 to 7.70 µA | 7.45 to 7.80 µA |
| worst gain error of 40 mismatch samples at I1/I2 = 10, ff_50c | -0.64 dB | -0.73 dB (the `mismatch` bench) |
| gain sigma at I1/I2 = 10, tt_0c (40 samples) | 0.114 dB | 0.087 dB (the `mismatch` bench) |
| tail and pair VDS at ss_0c, I1/I2 = 10 | 203 and 225 mV | 204 and 225 mV (the `headroom` bench) |

No prediction misses the model. The bandwidth at I1/I2 = 0.5 is not predicted yet, and on the
schematic it misses our own row at five corners (13.8 to 16.3 kHz, and 22.5 kHz at ff_50c),
which `make sizes` prints as misses of our own row without failing.
`tests/test_size.py` repeats the noise and bandwidth comparison at three corners on every CI
run, and `tests/test_simulate.py` holds the comparison's own tests.

The predicted gain spread is about 30 % above the schematic Monte Carlo at tt_0c. We have not
traced the difference. At tt_0c the tool predicts a worst gain error of +0.72 and -0.71 dB over
40 samples, and the schematic `mismatch` bench reads +0.62 and -0.70 dB. Over the corners the
prediction is also +0.72 and -0.71 dB. The `mismatch` bench on the extracted layout of the
present sizes reads +0.77 dB (ff_0c) and -0.69 dB (ff_50c) over the corners, in the sign-off
of the tables-per-finger sizes (VGA results, section Sign-off after `tubrel size`). With the
40-finger loads of commit e97b95d it read +0.74 and -0.72 dB.

The gain error splits into four terms, which `tubrel size` prints for every corner. At tt_0c:

| Term | I1/I2 = 1 | I1/I2 = 10 |
|---|---|---|
| the cells' gm/ID falling with current | +0.218 dB | -0.377 dB |
| Go of the four cells against Gm2 | -0.012 dB | -0.065 dB |
| OTA1's and OTA2's tail VDS against their diodes' | +0.145 dB | -0.139 dB |
| the OTA1 tail trim | +0.112 dB | +0.112 dB |
| mismatch, 2.16 sigma | ±0.255 dB | ±0.246 dB |

Of the 0.93 dB of tilt between the two ratios, the cells give 0.65 dB (gm/ID and Go) and the
bank's VDS difference 0.28 dB. We checked the tail VDS term with a second simulation, in which
every tail of the bank is an ideal current-controlled copy of its reference, scaled by the trim
(4/3 · 40.52/40 for OTA1). With the `gain` bench at tt_0c (run through
`python3 -m tubrel.crossings` on the same netlist), the real bank reads +0.47 and -0.48 dB at
I1/I2 = 1 and 10 and the ideal one +0.33 and -0.35 dB. The difference of +0.14 and -0.12 dB
stands against the predicted +0.145 and -0.139 dB. `tests/test_size.py` repeats this check.

## Headroom

| Point | Tail VDS | Pair VDS | 4 UT |
|---|---|---|---|
| ss_0c | 203 mV | 225 mV | 94 mV |
| sf_0c | 306 mV | 101 mV | 94 mV |
| fs_0c | 182 mV | 469 mV | 94 mV |
| ss_0c at 1.08 V | 197 mV | 112 mV | 94 mV |

The pair is tightest at sf_0c and the tail at fs_0c. The sf and fs points use tables swept at
the kit's sf and fs sections. The tool does not check sf_0c at 1.08 V, which is not a point of
the `crossings` bench and stays open under `tubrel:corners:crossings`.

## Power floor

The thesis's floor for a class-A stage (Circuits and Systems for Intelligent Hearing Aids,
section 6.2.1) is P = 8kT·f·SNR·(Vdd/Vpp). With kT at 300 K, f the bandwidth row's 20 kHz,
the THD row's 150 mVpp (53.0 mVrms) over the 20 µVrms noise limit (an SNR of 7.03·10⁶, or
68.5 dB) and Vdd/Vpp = 1.2/0.15 = 8, the floor is 37.3 nW, or 31.1 nA from 1.2 V. The
chosen design draws 7.70 µA at ff_50c by the prediction, 248 times the floor. Most of that
goes into OTA1's three cells at maximum gain. Each cell draws its branch currents twice, once
in the PMOS diodes and once in their copies, and its bump takes about a third of the tail.

## What is not done yet

The lengths and inversion targets are the designer's, and the tool does not search them. That
stays open under `tubrel:size:built`. It predicts neither the bandwidth at the lower settings
nor the gain step. The gain spread
leaves out the mismatch of the pair and the degeneration diodes.
