# gm/ID of the VGA devices

A device's design curve is its gm/ID plotted against the current density ID/(W/L). The
curve barely depends on W, so one sweep of a single 10 µm finger serves every width drawn in
such fingers. `make tables` sweeps the three VGA devices at the six corners of the
specification, at every length, VDS and VSB of `tubrel/tables.py`, and writes one table per
device and corner to `tests/cases/tables/`. `design.Curve` reads one sweep of a table from
its steepest point upward, because below that point the device leaks and the curve turns
back.

The plots and tables below show each device at the length it has in the VGA (the native
input pair at L = 0.9 µm, the lvt degeneration and bump devices at 1.5 µm and the PMOS loads
at 3.5 µm), with VDS = 0.2 V and VSB = 0. They were made by `python3 doc/gmid_figures.py`
on the committed tables.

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
| tt_0c | 1.246 | 1.224 | 603 | 34.1 | 34.1 | 0.900 | 0.784 |
| tt_50c | 1.245 | 1.231 | 708 | 28.8 | 28.9 | 0.915 | 0.817 |
| ss_0c | 1.246 | 1.224 | 593 | 34.1 | 34.1 | 0.901 | 0.784 |
| ss_50c | 1.244 | 1.231 | 696 | 28.9 | 28.9 | 0.915 | 0.817 |
| ff_0c | 1.247 | 1.223 | 613 | 34.1 | 34.1 | 0.900 | 0.784 |
| ff_50c | 1.245 | 1.230 | 720 | 28.8 | 28.8 | 0.915 | 0.817 |

#### pfet_01v8_lvt, L = 3.5 µm

| Corner | n, slope | n, 1 + gmb/gm | IS/(W/L) (nA) | Peak gm/ID (1/V) | 1/(n UT) (1/V) | gm/ID at IC 0.01 | gm/ID at IC 0.1 |
|---|---|---|---|---|---|---|---|
| tt_0c | 1.455 | 1.315 | 95 | 29.2 | 29.2 | 0.837 | 0.701 |
| tt_50c | 1.443 | 1.325 | 129 | 24.9 | 24.9 | 0.876 | 0.756 |
| ss_0c | 1.453 | 1.313 | 102 | 29.2 | 29.2 | 0.841 | 0.703 |
| ss_50c | 1.442 | 1.327 | 145 | 24.9 | 24.9 | 0.875 | 0.755 |
| ff_0c | 1.458 | 1.313 | 83 | 29.2 | 29.1 | 0.839 | 0.702 |
| ff_50c | 1.445 | 1.323 | 115 | 24.9 | 24.9 | 0.876 | 0.756 |

#### nfet_03v3_nvt, L = 0.9 µm

| Corner | n, slope | n, 1 + gmb/gm | IS/(W/L) (nA) | Peak gm/ID (1/V) | 1/(n UT) (1/V) | gm/ID at IC 0.01 | gm/ID at IC 0.1 |
|---|---|---|---|---|---|---|---|
| tt_0c | 1.143 | 1.208 | 335 | 37.2 | 37.2 | 0.908 | 0.764 |
| tt_50c | 1.142 | 1.215 | 439 | 31.4 | 31.4 | 0.918 | 0.787 |
| ss_0c | 1.144 | 1.207 | 352 | 37.2 | 37.2 | 0.904 | 0.757 |
| ss_50c | 1.142 | 1.215 | 411 | 31.4 | 31.4 | 0.919 | 0.789 |
| ff_0c | 1.143 | 1.208 | 364 | 37.2 | 37.2 | 0.906 | 0.760 |
| ff_50c | 1.142 | 1.216 | 454 | 31.5 | 31.4 | 0.918 | 0.787 |

## What this means for the VGA

The kit's gm/ID is not flat in weak inversion. Its peak meets 1/(n UT) within 0.2 % at every
corner, but at IC = 0.01 it is already 8 to 10 % below the limit for the two nfets and 12 to
16 % below for the lvt pfet, where EKV predicts 1 %. By IC = 0.1 it has fallen to 0.70 to
0.82 of the limit. A cell's Gm therefore grows more slowly than its current. For example, a
tenfold current step from IC = 0.01 to 0.1 takes the native device at tt_0c from 0.908 to
0.764 of the limit, which leaves the Gm ratio 1.5 dB short of the current ratio. This is the
effect behind finding R1 of the design review. The gain law has to be sized from the curve
(`Curve.gm_id_at`), not from 1/(n UT). The EKV curve with the extracted IS fits the tables
only from about IC = 1 to 10.

The native device has the lowest n (1.14, against 1.25 for the lvt nfet and 1.44 to 1.46
for the lvt pfet) and the highest peak gm/ID, 37.2 /V at 0 °C and 31.4 /V at 50 °C. Process
moves IS/(W/L) by up to 13 % from typical (most for the pfet) and n by less than 1 %. Temperature lowers
the peak gm/ID in proportion to 1/UT while n stays put.

The two estimates of n agree within 2 % for the lvt nfet only. For the lvt pfet 1 + gmb/gm
is about 9 % below the slope value, and for the native device about 6 % above it. We use the
slope value for 1/(n UT), and take gmb from the tables where the body effect matters.

As context, Circuits and Systems for Intelligent Hearing Aids gives n of about 1.4 to 1.6
for Si bulk against 1.05 to 1.1 for FD SOI (section 6.6.2), and a weak-inversion gm/ID of
about 25 /V for bulk against 35 /V for FD SOI (section 6.6.7). Our lvt pfet falls in the
bulk range of n, and the lvt nfet and the native device lie between the two. At 0 °C all
three devices peak above the bulk 25 /V (29.2 to 37.2 /V), and at 50 °C the lvt pfet sits
at it (24.9 /V).

## Use case 1

`tests/test_usecase1.py` holds the acceptance figures, and each line below comes from a run
of it (`python3 -m pytest -q -s tests/test_usecase1.py`) on the committed tables.

The tool picks ten sizing points (`acceptance.sizing_points`) that cycle through the three
devices, the six corners, the table lengths and the biases while IC rises from 0.01 to 30.
At each point it takes W as one to eight fingers, sets ID = IC · IS/(W/L) · W/L, and
predicts gm = (gm/ID) · ID from the curve. A direct ngspice sweep of a device of that W, L
and nf at the same VDS and VSB then reads gm where its drain current crosses ID. All ten
predictions lie within 0.12 % of the simulation, against the 10 % limit, from
nfet_03v3_nvt at ff_0c, IC = 0.06 (−0.12 %) to nfet_01v8_lvt at ss_50c, IC = 30 (+0.01 %).
The agreement is close because the tables are swept at the finger width the layout uses,
so a point differs from a table row only by its finger count and by interpolation.

Over all 1,368 sweeps of the 18 tables, the peak gm/ID lies within 0.18 % of 1/(n UT), against
the 5 % limit, and the worst sweep is the pfet at ff_0c, L = 12 µm, VDS = 0.6 V. As the section
above shows, this holds at the peak only, and not across weak inversion.

The absolute point, nfet_01v8_lvt at W = 5 µm, L = 1 µm and VGS = VDS = 0.6 V, reads
10.35 µA from the table (a 10 µm finger scaled to 5 µm) against 10.18 µA from a direct
operating point at tt_0c (+1.7 %), and 13.47 µA against 13.58 µA at tt_50c (−0.8 %). The limit
is 5 %. The 5 µm device sits in another width bin of the models than the table's finger.

Two reported figures have a second simulation in the same test file. The n of
nfet_01v8_lvt at tt_0c, L = 1.5 µm is 1.2462 from the table and 1.2461 from a direct sweep
in 1 mV steps, held to 2 %. A device biased at ID = IS/(W/L) · W/L, that is at IC = 1 by our
IS, shows gm·n·UT/ID of 0.598 (nfet_01v8_lvt, tt_0c) and 0.585 (pfet_01v8_lvt, ss_50c),
against the EKV value of 0.618 at IC = 1, held to 10 %. An IS off by a factor of 2 would
move that figure by about 18 %.

The loader refuses a table whose ID column is not in amperes. The steepest gm/ID of every
sweep must lie between 1/(4 UT) and 1/UT, so a table in microamperes reads about
3·10⁻⁵ /V and fails. The `table_id_microamps` fault of `signoff/vga.toml` plants such a
table and expects that refusal.
