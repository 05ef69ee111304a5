# gm/ID of the VGA devices

A device's design curve is its gm/ID plotted against the current density ID/(W/L). `make
tables` sweeps the three VGA devices in ngspice and writes one table per device, corner and
finger width to `tests/cases/tables/` (for example `nfet_01v8_lvt_tt_0c_w10.csv.xz`). A row is
one bias point of a single finger. The length grid holds both edges of every model length bin
from the device's least length up to 12 µm (20 µm for the lvt nfet) and points inside the
wide bins. Each device has its own VDS and VSB grid, and VGS is swept in 30 mV steps.

The committed tables hold every finger width that the VGA draws (0.42, 5, 10 and 25 µm for
nfet_01v8_lvt, 0.42, 10 and 15.5 µm for pfet_01v8_lvt, and 12.5 µm for nfet_03v3_nvt) at ten
corners. These are the six corners of the specification and the kit's sf and fs sections at
0 and 50 °C. The widths of the finger arrays (5, 25, 15.5 and 12.5 µm) are committed only in
the length bins that the VGA draws in them, with both edges of each bin, since whole tables
at those widths would pass the budget. The 80 tables take 29.4 MB of the 40 MB budget. The
rest of an array width, and any other finger width, is swept on demand into `build/tables/`,
for example with `make tables FINGER=1`, and a length in a bin that no table holds is refused
with that command.

`tables.Device` reads a table at any length inside one model bin and at any VDS, VSB and VGS
inside the sweep. It interpolates in ln L only between two swept lengths of the same bin, so
it does not read across a bin edge, and it never extrapolates. A length, bias, current or
finger width that no table covers is refused with a message that names the device, the value
and what the tables hold. `design.Curve` reads the columns of one bias from the steepest
point of gm/ID upward, because below that point the device leaks and the curve turns back.

The plots and tables below are read from the 10 µm tables at VDS = 0.2 V and VSB = 0. The
native input pair is shown at its length in the VGA (L = 0.9 µm) and the PMOS loads at
theirs (3.5 µm). The lvt nfet is shown at 1.5 µm, a length that the VGA does not draw (its
degeneration and bump devices are 0.35 µm long and drawn in 25 µm fingers). The plots and
tables were made by `python3 doc/gmid_figures.py` on the committed tables.

## Slope factor and specific current

The slope factor n is taken from the steepest step of ln ID against VGS, as
n = 1/(UT · d ln ID/dVGS), from the ID column alone. A sweep whose steepest step lies at
either end has not shown its peak, and `ekv.slope_factor` refuses it. For a second view of
the body factor the tables also give 1 + gmb/gm at the peak of gm/ID.

The specific current follows from the charge-based EKV relation
gm·n·UT/ID = 2/(1 + sqrt(1 + 4 IC)), with IC = ID/IS and IS = 2 n β UT² (Circuits and
Systems for Intelligent Hearing Aids, section 6.6.8). With n known, every point where
gm·n·UT/ID lies between 0.3 and 0.7 (IC of about 0.6 to 8) gives one estimate of IS/(W/L),
and we take their median.

![nfet_01v8_lvt](gmid/nfet_01v8_lvt.png)
![pfet_01v8_lvt](gmid/pfet_01v8_lvt.png)
![nfet_03v3_nvt](gmid/nfet_03v3_nvt.png)

The dashed line is 1/(n UT) and the dotted line the EKV curve, both with the n and
IS/(W/L) extracted at tt_0c. The process corners at one temperature lie almost on top of
each other, so the wide pale lines of ss_0c and ff_50c are nearly hidden under tt_0c and
tt_50c. In the tables, the last two columns give gm/ID as a fraction of 1/(n UT), read at
ID/(W/L) = IC · IS/(W/L).

#### nfet_01v8_lvt, L = 1.5 µm

| Corner | n, slope | n, 1 + gmb/gm | IS/(W/L) (nA) | Peak gm/ID (1/V) | 1/(n UT) (1/V) | gm/ID at IC 0.01 | gm/ID at IC 0.1 |
|---|---|---|---|---|---|---|---|
| tt_0c | 1.247 | 1.225 | 606 | 34.1 | 34.1 | 0.900 | 0.784 |
| tt_50c | 1.245 | 1.233 | 710 | 28.8 | 28.8 | 0.915 | 0.817 |
| ss_0c | 1.246 | 1.224 | 599 | 34.1 | 34.1 | 0.900 | 0.783 |
| ss_50c | 1.244 | 1.232 | 693 | 28.9 | 28.9 | 0.915 | 0.817 |
| ff_0c | 1.247 | 1.226 | 618 | 34.1 | 34.1 | 0.899 | 0.783 |
| ff_50c | 1.245 | 1.230 | 721 | 28.8 | 28.8 | 0.915 | 0.817 |

#### pfet_01v8_lvt, L = 3.5 µm

| Corner | n, slope | n, 1 + gmb/gm | IS/(W/L) (nA) | Peak gm/ID (1/V) | 1/(n UT) (1/V) | gm/ID at IC 0.01 | gm/ID at IC 0.1 |
|---|---|---|---|---|---|---|---|
| tt_0c | 1.457 | 1.315 | 92 | 29.2 | 29.2 | 0.840 | 0.703 |
| tt_50c | 1.444 | 1.325 | 130 | 24.9 | 24.9 | 0.876 | 0.756 |
| ss_0c | 1.455 | 1.315 | 105 | 29.2 | 29.2 | 0.840 | 0.703 |
| ss_50c | 1.442 | 1.325 | 146 | 24.9 | 24.9 | 0.875 | 0.755 |
| ff_0c | 1.458 | 1.315 | 81 | 29.1 | 29.1 | 0.841 | 0.704 |
| ff_50c | 1.446 | 1.325 | 115 | 24.9 | 24.8 | 0.876 | 0.756 |

#### nfet_03v3_nvt, L = 0.9 µm

| Corner | n, slope | n, 1 + gmb/gm | IS/(W/L) (nA) | Peak gm/ID (1/V) | 1/(n UT) (1/V) | gm/ID at IC 0.01 | gm/ID at IC 0.1 |
|---|---|---|---|---|---|---|---|
| tt_0c | 1.144 | 1.208 | 345 | 37.2 | 37.1 | 0.907 | 0.761 |
| tt_50c | 1.142 | 1.215 | 425 | 31.4 | 31.4 | 0.919 | 0.789 |
| ss_0c | 1.144 | 1.208 | 340 | 37.2 | 37.1 | 0.905 | 0.760 |
| ss_50c | 1.142 | 1.215 | 411 | 31.4 | 31.4 | 0.919 | 0.788 |
| ff_0c | 1.144 | 1.208 | 387 | 37.2 | 37.2 | 0.904 | 0.755 |
| ff_50c | 1.142 | 1.216 | 442 | 31.5 | 31.4 | 0.920 | 0.789 |

## What this means for the VGA

The kit's gm/ID is not flat in weak inversion. Its peak meets 1/(n UT) within 0.15 % at every
corner, but at IC = 0.01 it is already 8 to 10 % below the limit for the two nfets and 12 to
16 % below for the lvt pfet, where EKV predicts 1 %. By IC = 0.1 it has fallen to 0.70 to
0.82 of the limit. A cell's Gm therefore grows more slowly than its current. For example, a
tenfold current step from IC = 0.01 to 0.1 takes the native device at tt_0c from 0.907 to
0.761 of the limit, which leaves the Gm ratio 1.5 dB short of the current ratio. This is the
effect behind finding R1 of the design review. The gain law has to be sized from the curve
(`Curve.gm_id_at`), not from 1/(n UT). The EKV curve with the extracted IS fits the tables
only from about IC = 1 to 10.

The native device has the lowest n (1.14, against 1.25 for the lvt nfet and 1.44 to 1.46 for
the lvt pfet) and the highest peak gm/ID, 37.2 /V at 0 °C and 31.4 /V at 50 °C. Process
moves IS/(W/L) by up to 14 % from typical (most for the pfet) and n by less than 0.2 %.
Temperature lowers the peak gm/ID in proportion to 1/UT while n stays put.

The two estimates of n agree within 2 % for the lvt nfet only. For the lvt pfet 1 + gmb/gm
is 8 to 10 % below the slope value, and for the native device about 6 % above it. We use the
slope value for 1/(n UT), and take gmb from the tables where the body effect matters.

As context, Circuits and Systems for Intelligent Hearing Aids gives n of about 1.4 to 1.6
for Si bulk against 1.05 to 1.1 for FD SOI (section 6.6.2), and a weak-inversion gm/ID of
about 25 /V for bulk against 35 /V for FD SOI (section 6.6.7). Our lvt pfet falls in the
bulk range of n, and the lvt nfet and the native device lie between the two. At 0 °C all
three devices peak above the bulk 25 /V (29.1 to 37.2 /V), and at 50 °C the lvt pfet sits
at it (24.9 /V).

## Use case 1

`tests/test_usecase1.py` holds the acceptance figures. Every figure in this section comes from
a run of `python3 -m pytest -q -s tests/test_usecase1.py` on the committed tables, except
where it says otherwise. The limit is 10 % on every gm and ID figure.

### Ten sizing points

The tool picks ten sizing points (`acceptance.sizing_points`) that cycle through the three
devices, the six corners, the table lengths and the biases while IC rises from 0.01 to 30.
At each point it takes W as one to eight 10 µm fingers, sets ID = IC · IS/(W/L) · W/L, and
predicts gm = (gm/ID) · ID from the curve. A direct ngspice sweep of a device of that W, L
and nf at the same VDS and VSB then reads gm where its drain current crosses ID. All ten
predictions lie within 0.37 % of the simulation, from nfet_03v3_nvt at tt_50c, W/L = 20/0.8,
IC = 0.855 (−0.37 %) to nfet_03v3_nvt at ff_0c, IC = 12.3 (+0.14 %). The worst is the one
point that sits between two swept biases (VSB = 0.2 V, between the native device's 0 and
0.25 V). The agreement is close because the tables are swept at the finger width the layout
uses, so a point differs from a table row only by its finger count and by interpolation.

### Random points

The ten points lie on swept lengths and, but for one, on swept biases. To test the reader
between the swept points, `acceptance.random_points` draws 60 more with seed 1. The points
take every committed finger width in turn, and each draws one of the six corners, a length
log-uniform inside the swept range (so nearly every length lies off the grid), VDS from 0.05
to 1.0 V, VSB from 0 to 0.4 V (0.8 V for the native device), one to eight fingers, and IC
log-uniform from 0.01 to 30. A device in 0.42 µm fingers gets one finger, because ngspice
rounds W/nf of several such fingers below the bin edge and finds no model (w = 2.1 µm with
nf = 5, for example).

For each point the tables predict ID, gm and VGS. One direct ngspice sweep per corner holds
all the points of that corner as separate devices, each with its gate at the predicted VGS
± 60 mV. From it we read gm at the predicted ID, and ID and gm at the predicted VGS. A point
misses when any of the three errors is beyond 10 % or when the tables refuse it. The test
prints the table below (`acceptance.summary`), with weak inversion below IC = 0.1 and strong
inversion above IC = 10. The median and 90th percentile are of the error's size, and the
worst error keeps its sign.

| Device | Finger (µm) | Region | Points | gm at ID: median, 90th, worst (%) | ID at VGS: median, 90th, worst (%) | Refused | Beyond 10 % |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.42 | weak | 3 | 0.38, 0.66, -0.73 | 0.51, 1.11, +1.26 | 0 | 0 |
| nfet_01v8_lvt | 0.42 | moderate | 5 | 0.54, 0.69, -0.72 | 0.74, 5.34, -6.95 | 0 | 0 |
| nfet_01v8_lvt | 0.42 | strong | 2 | 0.39, 0.61, -0.66 | 0.57, 0.83, -0.89 | 0 | 0 |
| nfet_01v8_lvt | 10 | weak | 6 | 0.18, 0.23, -0.26 | 0.70, 2.28, -2.92 | 0 | 0 |
| nfet_01v8_lvt | 10 | moderate | 2 | 0.16, 0.23, -0.25 | 1.00, 1.49, -1.61 | 0 | 0 |
| nfet_01v8_lvt | 10 | strong | 2 | 3.04, 5.10, -5.62 | 2.52, 4.12, -4.52 | 0 | 0 |
| nfet_01v8_lvt | 40 | weak | 2 | 0.27, 0.38, -0.41 | 0.50, 0.62, -0.65 | 0 | 0 |
| nfet_01v8_lvt | 40 | moderate | 6 | 0.84, 2.52, -4.03 | 1.45, 3.33, -4.42 | 0 | 0 |
| nfet_01v8_lvt | 40 | strong | 2 | 0.40, 0.41, -0.41 | 0.81, 1.19, -1.28 | 0 | 0 |
| pfet_01v8_lvt | 0.42 | weak | 3 | 0.19, 0.27, +0.29 | 0.82, 0.85, -0.86 | 0 | 0 |
| pfet_01v8_lvt | 0.42 | moderate | 7 | 0.56, 1.55, -1.79 | 0.74, 1.94, -3.53 | 0 | 0 |
| pfet_01v8_lvt | 10 | weak | 4 | 0.30, 0.60, -0.71 | 1.78, 4.11, +4.78 | 0 | 0 |
| pfet_01v8_lvt | 10 | moderate | 5 | 0.27, 0.67, -0.83 | 0.70, 1.40, -1.81 | 0 | 0 |
| pfet_01v8_lvt | 10 | strong | 1 | 1.61, 1.61, -1.61 | 2.85, 2.85, -2.85 | 0 | 0 |
| nfet_03v3_nvt | 10 | weak | 2 | 0.65, 0.86, -0.91 | 5.22, 5.54, -5.62 | 0 | 0 |
| nfet_03v3_nvt | 10 | moderate | 8 | 0.69, 1.69, -2.11 | 2.71, 4.43, -5.32 | 0 | 0 |
| all | |  | 60 | 0.38, 1.41, -5.62 | 0.87, 4.43, -6.95 | 0 | 0 |

No point missed in this run. The worst gm at ID is −5.62 %, for nfet_01v8_lvt in 10 µm
fingers at ss_50c, L = 0.22 µm and IC = 16.7. The worst ID at VGS is −6.95 %, for
nfet_01v8_lvt in 0.42 µm fingers at ss_0c, L = 0.29 µm and IC = 0.22, and the same point
gives the worst gm at VGS (−6.98 %, from the per-point lines that the test prints). ID at a
given VGS is the harder figure, because in weak and moderate inversion gm/ID of 20 to 35 /V
turns each millivolt of VGS error into 2 to 3.5 % of ID.

A point that misses in a later run must be listed in the test's `KNOWN_MISSES` with its
cause, and as `tubrel:tables:gm_prediction` in `signoff/pending`.

### Slope factor

Over all 15,030 sweeps of the 36 tables at the six corners (every committed finger width),
the peak gm/ID lies within 0.89 % of 1/(n UT), against the 5 % limit. The worst sweep is
pfet_01v8_lvt in 0.42 µm fingers at ss_0c, L = 12 µm, VDS = 0.6 V and VSB = 0.4 V
(+0.89 %). As the section above shows, this holds at the peak only, and not across weak
inversion.

### Absolute drain current

The absolute point is nfet_01v8_lvt at W = 5 µm, L = 1 µm and VGS = VDS = 0.6 V. No committed
table holds 5 µm fingers, and a 10 µm table does not answer for them, so the test sweeps a
5 µm table of its own at that length and bias (as `make tables FINGER=5` would) and reads it
through `tables.device`. It reads 10.18 µA from the table against 10.18 µA from a direct
operating point at tt_0c, and 13.58 µA against 13.58 µA at tt_50c. The limit is 5 %. The
point lies on the table's own length and bias, so it checks the units of the table pipeline
and not the interpolation.

### Second simulations

Two reported figures have a second simulation in the same test file, and both read the 10 µm
tables through `tables.Device`. The n of nfet_01v8_lvt at tt_0c, L = 1.5 µm is held to 2 %
of a direct sweep in 1 mV steps. A device biased at ID = IS/(W/L) · W/L, that is at IC = 1
by our IS, must show gm·n·UT/ID within 10 % of the EKV value of 0.618 (nfet_01v8_lvt at
tt_0c and pfet_01v8_lvt at ss_50c). An IS off by a factor of 2 would move that figure by
about 18 %. The tests print n = 1.2469 from the table against 1.2461 direct, and gm·n·UT/ID
of 0.597 (nfet_01v8_lvt) and 0.585 (pfet_01v8_lvt), in the same run as the figures above.

### Table units

The loader refuses a table whose ID column is not in amperes. The steepest gm/ID of every
sweep must lie between 1/(4 UT) and 1/UT, so a table in microamperes reads about
3·10⁻⁵ /V and fails. The `table_id_microamps` fault of `signoff/vga.toml` plants such a
table and expects that refusal.
