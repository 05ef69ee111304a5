Design review of the VGA
========================

The plan's design review found fourteen faults (R1 to R14). A second review added the mismatch
case S1, and a second simulation of the first cut added S2 to S5. Two planted faults of a
random draw that no row caught are kept as F1 and F2. A review of the first release's sizes
and of the next steps added T1 to T11, all of which the table holds. A review of the
searched sizes added U1 to U14, and the table holds U1, U2, U8, U9, U10 and U14 so far. A
measurement of OTA2's loop with lighter loads on ``out`` added V1. This table
keeps each finding with the fix we built and the test or run that covers it. A finding whose
part is not built yet names the part, and the row ``tubrel:review:table`` stays in
``signoff/pending`` until every finding has a test or a run.
Figures quoted here come from the sign-off run described in ``doc/results.md``, unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or why there is none yet
     - Test or run that covers it
   * - R1
     - Gain error at I1/I2 = 10. The kit's gm/ID falls with current even in weak
       inversion, so a single OTA1 cell at ten times OTA2's current reads 2 dB or more low.
     - blocks gain_error_r3p16 and gain_error_r10
     - OTA1 is three cells of OTA2's size, so the densities are equal near I1/I2 = 3. We
       found that more than half of the remaining slope came from the mirrors, whose copies
       sat at another VDS than their diodes. Every mirror is now a low-voltage cascode
       mirror with equal VDS on both sides, and OTA1's tail units are drawn 1.5 % wider to
       center what is left. Extracted: +0.52 to +0.60 dB at 1, -0.44 to -0.55 dB at 10.
     - ``gain`` bench at all six corners on the extracted layout (rows gain_error_r1,
       gain_error_r3p16, gain_error_r10)
   * - R2
     - Output conductance. The lvt Early voltage in weak inversion is 7 to 12 V, so OTA1's
       output conductance grows with I1 and costs about 1.3 dB at I1/I2 = 10.
     - blocks gain_error_r10
     - Cascoded output branches, gates from the bias cell. In the schematic, OTA1's output
       mirror VDS is 148 to 150 mV and its cascode VDS 399 to 400 mV at I1/I2 = 10, at
       ss_0c and ff_50c.
     - ``gain`` bench at the 0 °C corners; ``headroom`` bench (cascode VDS)
   * - R3
     - Tail headroom at the real current. The tail fell out of saturation at ss_0c at
       2.5 µA in one cell.
     - blocks gain_error_r10 at ss_0c
     - Three cells halve the cell current, wide degeneration diodes and long tails. OTA1's
       tail VDS in the schematic is 183 mV at ss_0c at I1/I2 = 10, against the 144 mV
       target.
     - ``headroom`` bench at ss_0c and ff_50c, I1/I2 = 0.5 and 10, node voltages in
       ``doc/results.md``
   * - R4
     - Noise at maximum gain. Every mirror device of a symmetrical cell passes its full
       shot noise, so the pair-only budget was 30 % low.
     - blocks input_noise margin
     - I1 is 3.5 µA and I2 0.35 µA at maximum gain, and the PMOS mirrors are 700 µm²
       each, more than the four to eight times the draft's area that the plan asks for. After
       extraction the noise reads 10.07 to 12.41 µVrms. At the 50 °C corners OTA1's NMOS
       output mirror gives the most, 5.3 to 5.5 µV from each of its two devices and nearly
       all of it shot noise. OTA1's degeneration diodes, input devices and PMOS mirrors
       follow at 2.9 to 3.3 µV each.
     - ``noise`` bench at six corners on the extracted layout (row input_noise);
       ``noise_devices`` bench at tt_50c, ss_50c and ff_50c on the schematic, in
       ``doc/results.md``; ``tests/test_measure.py`` (integration against a hand
       calculation and against three narrower .noise runs); ``tests/test_size.py`` (the
       sum over every device predicted within 25 % of the ``noise`` bench at tt_0c, ss_0c
       and ff_50c, see ``doc/sizing.md``)
   * - R5
     - Bandwidth prediction from Gm2 alone was 31 % low, because Go adds to Gm2. S4 corrects
       the cause for the cascoded cell.
     - blocks use case 2
     - ``tubrel size`` adds Go of every cell to Gm2, and S4's mirror poles. The prediction is
       7 % below the schematic's ``gain`` bench at tt_0c, ss_0c and ff_50c (``doc/sizing.md``).
     - ``tests/test_size.py``, against the ``gain`` bench at tt_0c, ss_0c and ff_50c
   * - R6
     - Offset and area. A Pelgrom estimate gives 5.5 mV offset sigma for the draft sizes.
     - stretch rows offset_sigma and area
     - No device was upsized for the offset. Over 40 fixed-seed samples of the extracted
       layout the sigma is 0.92 mV at tt_0c, 0.95 mV at tt_50c and 0.96 mV at ss_50c, against
       the 2 mV stretch row, and the bandwidth at ss_50c stays 81.1 kHz. The area is 63,502 µm²
       against the 40,000 µm² stretch row, because the mismatch rows of S1 needed larger
       mirrors and tails.
     - offset_sigma stretch row at tt_0c; ``signoff sim signoff/vga.toml offset --samples 40``
       at tt_50c and ss_50c; bandwidth row at ss_50c; area stretch row
   * - R7
     - Bump ratio. A bump pair in another model bin gives an effective ratio of 1.2
       instead of 2.
     - minor
     - Bump pair at the degeneration diodes' length (1.5 µm) and twice their width. The
       bump arm carries 1.06 to 1.09 times an outer arm at balance, at every corner.
     - ``bump`` bench (schematic, it reads device currents)
   * - R8
     - Fixed cascode gates collapsed the output at the cold corners.
     - blocks every row at cold corners
     - Each cascode gate comes from a diode over a narrow device in triode, fed from the
       iin2 reference, so the mirror VDS tracks process and temperature. The output sits
       at 548 to 550 mV at every corner and both gain extremes.
     - ``gain`` bench prints the output level (``vout_r1_v``, ``vout_r10_v``) at six corners
   * - R9
     - Native device bins. A native device outside 0.5 to 0.9 µm or wider than 100 µm a
       finger stops ngspice.
     - blocks any bench that uses it
     - The sizes loader refuses a device outside its model bins with a message, and the
       native pair is drawn as 10 µm fingers. The table sweep checks every length against
       the same bins, and sweeps the native device only at 0.55, 0.7 and 0.9 µm.
     - ``tests/test_sizes.py`` (native length 1.0 µm, a 120 µm finger, and 160 µm in four
       fingers that is accepted); ``tests/test_tables.py`` (a native sweep at 1.2 µm is
       refused)
   * - R10
     - The allowed open items copied whole as the pending list fail the run.
     - blocks CI
     - ``signoff/pending`` holds only rows under which something fails, and the project's
       own rows for parts not built yet.
     - ``signoff run signoff/vga.toml`` in CI ends OPEN with no item named ``pending/...``
   * - R11
     - table_id_microamps is invisible to use case 1 as first planned.
     - blocks sign-off
     - Planted as worded: a patch makes the table writer put microamperes in the ID column
       under a header that still names amperes, and rebuilds the native table at tt_0c. The
       unchanged loader refuses it, because the steepest gm/ID of a sweep must lie between
       1/(4 UT) and 1/UT. Use case 1 also holds one absolute drain current, nfet_01v8_lvt at
       W/L = 5/1 and VGS = VDS = 0.6 V, within 5 % of a direct operating point (+1.7 % at
       tt_0c, -0.8 % at tt_50c).
     - ``[[fault]] table_id_microamps``, caught by ``tests/test_usecase1.py`` with the
       loader's message "column id is not in amperes"
   * - R12
     - tail_mirror_2x planted in the netlist template only leaves the layout clean.
     - blocks sign-off
     - Planted in the sizes as eight OTA2 tail units, rebuilt with
       ``make netlist layout``.
     - ``[[fault]] tail_mirror_2x``, caught by spec:gain_error_r1
   * - R13
     - tail_via_open as one via of an array leaves the net whole.
     - blocks sign-off
     - The patch removes the only via3 that joins OTA1 cell 1's tail track to the tail1
       trunk, so the cell's degeneration and bump sources lose the tail.
     - ``[[fault]] tail_via_open``, caught by lvs
   * - R14
     - Tubrel's own ngspice runs without signoff's start-up lines pick other model bins.
     - degrades margin at ss_0c
     - ``tubrel/spice.py`` gives every run folder signoff's start-up lines, and the device
       tables are swept on single fingers. Each group's tables are swept at the finger width
       that its array draws (12.5 µm for the pair, 25 µm for the degeneration and bump
       devices, 15.5 µm for the loads, 5 µm for the NMOS mirror and 10 µm elsewhere).
     - ``tests/test_tables.py``: a native device of 160 µm in four fingers runs and one of
       1.2 µm in four fingers is refused by ngspice; the ``headroom`` bench at ss_0c on the
       schematic agrees with ``signoff sim`` within 1 mV at every node voltage that its summary
       line shows
   * - S1
     - No check applies mismatch to the gain error or THD, so parts can miss limits that
       every nominal row passes. At ff_0c the plan's probe left 0.12 dB, about 0.45 mV of
       mirror threshold difference.
     - blocks the gain error rows over mismatch
     - The case held. Our first cut, with 10/4 mirror units, read a sigma of 0.27 dB in
       40 schematic samples at tt_0c, with samples at +1.24 dB and -1.38 dB. The mirror bank
       units are now 40/12 and the NMOS mirrors 120/6, and the gain law was centered (R1).
       THD is held in every sample as well (S2).
     - ``mismatch`` bench: 40 fixed-seed samples of the extracted VGA at every corner, rows
       gain_error_r1_mismatch, gain_error_r3p16_mismatch and gain_error_r10_mismatch;
       ``mismatch_thd`` bench, row thd_mismatch
   * - S2
     - THD at 0 dB, 150 mVpp, was 1.19 to 2.05 % after extraction, nearly all second harmonic.
       The single bump stack passes a current that is not even in the input, and OTA1's and
       OTA2's second harmonics add.
     - blocks thd at every corner, and degeneration_short could prove nothing
     - The bump pair is two stacks of the same devices with the gate order swapped. A reviewer
       who had no part in the change ran it on the schematic. The odd part of the bump current
       fell from 1.4 nA (3.5 % of the bump current at 75 mV) to the numerical floor, the
       operating points and gain law did not move, start-up was clean, and LVS and DRC
       passed. The reviewer also found that a 10 % width error in one bump device moves THD
       by up to 0.4 percentage points, that the remaining THD is still mostly second harmonic
       from a source not traced yet, and that the two stacks sit common-centroid in their
       row only because of the template's line order. After extraction THD is 0.39 to 0.47 %,
       and the worst of 40 mismatch samples at any corner is 0.64 %.
     - ``thd`` bench at six corners on the extracted layout; ``mismatch_thd`` bench, row
       thd_mismatch; ``[[fault]] degeneration_short`` and ``[[fault]] bump_device_wide``,
       caught by spec:thd
   * - S3
     - Crossings. The gain error at I1/I2 = 10 was -1.35 dB at sf_0c after extraction and
       -1.02 dB at ss_0c with 1.08 V, and at sf_0c with 1.08 V the block collapsed. OTA1's
       pair drain sits one PMOS VSG below vdd, and the kit's sf section has the slowest lvt
       PMOS, so the pair VDS fell to 56 mV.
     - blocks the crossings that the specification's ranges allow
     - The input pair is 50/0.9 instead of 100/0.9, so its VGS rises and its source sits
       lower. The PMOS loads and copies are 400/3.5 instead of 200/3.5, so their VSG falls.
       The degeneration diodes and bump devices are 800/0.75 instead of 200/1.5, which gives
       the tail its VDS back. OTA1's pair VDS at sf_0c and I1/I2 = 10 rose from 56 to 101 mV
       on the schematic. Every crossing row now holds within 0.68 dB after extraction. sf_0c at
       1.08 V stays open at -5.4 dB. The only sizes found that hold it (a 10/0.9 pair and
       PMOS loads of 1600/3.5) read -0.86 dB there after extraction and met every binding
       row. That layout drew the PMOS loads in 40 µm fingers, which fail the latch-up rule
       LU.3, and it left 0.06 dB on the gain error rows over mismatch at ff_0c, an offset
       sigma of 2.17 mV (over its stretch row) and 57 kHz of bandwidth. We kept the margin
       at the binding corners and left this point open.
     - ``crossings`` bench, rows crossing_gain_error_r1, crossing_gain_error_r3p16,
       crossing_gain_error_r10, crossing_gain_range and crossing_bandwidth, on the extracted
       layout; sf_0c at 1.08 V is listed under ``tubrel:corners:crossings``
   * - S4
     - R5's cause was wrong for the cascoded cell. Go is only about 0.5 % of Gm2, and the
       single-pole Gm2/(2π·5 pF) comes out about 45 % below the simulated bandwidth, because
       OTA2's mirror poles add about -27° of phase at 50 kHz.
     - blocks the bandwidth prediction of use case 2
     - ``tubrel size`` gives each cell's transconductance the poles of its mirror paths, the
       PMOS and NMOS diode nodes (79 and 108 kHz in OTA2 at tt_0c) and the cascode sources,
       and finds the -3 dB point of the closed loop. The single-pole figure is 47 % below
       the simulation and the prediction 7 %.
     - ``tests/test_size.py`` (the prediction within 25 % of the ``gain`` bench at three
       corners, and the single-pole figure outside it)
   * - S5
     - Layout matching. Matched devices sit far apart, and the bank units are placed in netlist
       order. The kit's mismatch models have no gradients, so sign-off cannot see it.
     - degrades the gain law on silicon; stretch row area
     - Each OTA cell is drawn as finger arrays inside one substrate ring: the pair as
       (AA)(BB)(BB)(AA), the degeneration and bump row as A C B D D B C A repeated, the PMOS
       loads and copies as two rows of which the second is the first reversed, and the NMOS
       mirror as A B B A, each with dummies. Every device of these groups has its gate-area
       centroid on its group's centre (0.000 µm in every OTA cell against our own 0.5 µm
       bound). The bank is still placed in netlist order, and its common-centroid arrays are
       not built yet.
     - ``make centroids`` (``tubrel centroids`` in CI, ``tests/test_centroids.py``); the bank
       has none yet (``tubrel:layout:common_centroid``)
   * - F1
     - The cascode gate vcp shorted to inp. Every binding row was still met, but the input
       drew 33 nA (tt_0c) to 74 nA (ss_0c), and the PMOS loads kept only about 96 mV of VSD at
       ss_0c.
     - a broken part that passes every row of the specification
     - A row of our own holds the DC input current at either end of the control range under
       1 nA. The healthy block reads 0 nA at every corner, since no gate current is modelled,
       and the fault draws 18.6 to 107 nA after extraction.
     - ``input`` bench, row input_current; ``[[fault]] vcp_short``, caught by
       spec:input_current
   * - F2
     - One bump device drawn twice as wide read 3.9 % THD, which the thd row could not tell
       from the healthy block's 2 %.
     - a broken part hidden by the THD miss
     - With S2 mended the healthy block reads at most 0.47 %, and the same fault on the split
       cell (the lower device of the first stack doubled) reads 2.42 to 2.55 %.
     - ``[[fault]] bump_device_wide``, caught by spec:thd
   * - T1
     - Tables answered only at swept lengths. Of 60 random points, 46 were refused for an
       off-grid length (every pfet point), and 1 µm fingers predicted from VGS were off by
       +35, +31 and -15 %, because a 10 µm finger's current was scaled to any finger width.
     - blocks use case 1 for any design but the VGA
     - A table is one device, corner and finger width. Its length grid holds both edges of
       every model bin and points inside, and the reader interpolates in ln L only inside one
       bin and never extrapolates. A width, length, bias or current that no table covers is
       refused with the device, the value and what the tables hold. Our own 60 random points
       (seed 1, every committed width, lengths off the grid, IC 0.01 to 30) all lie within
       10 %, the worst at -5.6 % in gm and -7.0 % in ID at the predicted VGS.
     - ``tests/test_usecase1.py`` (random-point acceptance with its table of errors, listed
       misses in ``KNOWN_MISSES``), ``tests/test_table_reading.py`` (refusals, bins and a
       point between two swept VDS against a direct run); figures in ``doc/gmid.md``. The
       review's own held-out draw was not rerun here.
   * - T2
     - The bandwidth falls with the gain setting, because OTA1's mirror poles follow I1, and
       the specification reads it only at maximum gain.
     - degrades the block in its audio band
     - The ``gain`` bench finds the -3 dB point at I1/I2 = 0.5, 1, 3.16 and 10, and a row of
       our own holds the least of them at 20 kHz. The hand sizes read 12.8 to 21.3 kHz after
       extraction, always at 0.5. The searched sizes, with a third of the loads' gate area,
       read 27.8 to 42.2 kHz, and ``tubrel size`` predicts the least within 25 %.
     - ``gain`` bench, row bandwidth_least;
       ``tests/test_measure.py`` (the least picked in either order, a missing or repeated
       figure)
   * - T3
     - A cascode gate wired to an input passes every row, because vcn sits at the benches'
       0.55 V input common mode.
     - hides a wiring fault
     - Rows of our own hold the gain law at I1/I2 = 1 and 10 and THD at 0 dB at input
       common modes of 0.45 V and 0.65 V. The healthy block keeps 0.27 dB of margin after
       extraction, and the fault fails the row at all six corners (at worst -47.2 dB at
       ss_0c).
     - ``input_cm`` bench, rows input_cm_gain_error and input_cm_thd;
       ``[[fault]] cascode_gate_on_input``, caught by spec:input_cm_gain_error
   * - T4
     - A 1 µs control step puts about 150 mV on the output with no signal, and the DC step
       over mismatch is not bounded by the offset row.
     - would block a row; a click on silicon
     - The ``gain_step`` bench ramps I1/I2 from 1 to 10 in 1 ms and back and holds the
       settling after each ramp at 500 µs and the departure with no input at 15 mV, both
       nominal. After extraction they read 0 µs and at most 3.24 mV. The 1 µs step
       (52.3 to 56.2 mV) is printed with no limit, and the ``dc_step`` bench gives the step
       over 40 mismatch samples (11.8 mV sigma at tt_0c), with no row.
     - ``gain_step`` bench, rows gain_step_settle and gain_step_glitch;
       ``tests/test_step.py`` (a single-pole step against its hand-worked 1 dB time, on
       synthetic records and through ngspice)
   * - T5
     - A ``tubrel size`` that writes only designs whose predictions pass would never run a
       bench, so a model that reads low would never meet simulation.
     - blocks use case 2
     - ``tubrel size`` always writes its candidate into ``build/size/`` and runs every bench
       that a row reads on it at the six corners, prints predicted against simulated figures
       with their limits and margins, and exits non-zero only on a binding row or a miss of
       the model. Only then does it replace the committed sizes and netlist.
     - ``make sizes``; ``tests/test_simulate.py`` (margins just past each limit, the tightest
       figure in either order, a garbled ``values.csv``, a failing run, and the supply figure
       against a direct run of its deck)
   * - T6
     - One table per finger width would refuse the finger of OTA1's trimmed tail unit.
     - blocks ``tubrel size``
     - A table answers for fingers within 5 % of its own width in the same model width bin,
       scaled by W. The tail unit's 10.13 µm fingers read the 10 µm table, within 1 % of a
       direct run of the drawn device.
     - ``tests/test_table_reading.py`` (the trimmed tail's finger against a direct run, a
       finger just past 5 % on either side, the nearer of two tables in either order, and a
       table in another width bin)
   * - T7
     - Rail-tied end dummies cannot share diffusion with the input pair or the degeneration
       chain, whose ends are the sources or the tail. Such a dummy would short that node to a
       rail or stay in LVS as an extra device, since sign-off drops only dummies whose three
       terminals are one net.
     - blocks lvs
     - A dummy takes the net of the diffusion it shares on gate, drain and source. The
       degeneration row's dummies sit on the tail, the PMOS rows' on ``vdd`` and the NMOS
       mirror's on ``vss``, and the pair's dummies stand on their own diffusion tied to
       ``vss``. LVS matches with the dummies dropped.
     - sign-off's lvs in the sign-off of the arrays (``doc/results.md``, section The OTA
       cells as finger arrays); ``tests/test_arrays.py`` (dummy nets)
   * - T8
     - Tables for every width in every bin would break the 40 MB budget.
     - minor
     - The committed set holds only the widths that the VGA draws (0.42, 5, 10 and 25 µm for
       the lvt nfet, 0.42, 10 and 15.5 µm for the lvt pfet, 12.5 µm for the native device),
       29.4 MB at ten corners, with the array widths in their drawn length bins only (U10).
       ``make tables FINGER=1`` sweeps any other width into ``build/tables/``.
     - ``tests/test_tables.py`` (size of the committed set, a table for every finger width of
       the sizes file)
   * - T9
     - The area row cannot be met with the first release's sizes: their gate area alone is
       1.36 times the 40,000 µm² row.
     - stretch row area
     - ``tubrel size --search`` walks each group's length and target and keeps the least
       estimated area whose predictions hold the binding rows and our own with margins. Its
       run from the hand sizes cut the gate area from 54,983 to 21,185 µm² and the drawn
       block from 121,804 to 66,143 µm². The row is still missed: the floorplan takes about
       31,000 µm² whatever the sizes, and one finger a device still draws 35,552 µm², so it
       waits for the common-centroid floorplan.
     - the search's trade table (``doc/search_trade.md``) and the area row of the sign-off of
       the searched sizes (``doc/results.md``, section The area row), printed as missed;
       ``tests/test_search.py``
   * - T10
     - The mismatch rows depend on the seed set: a 40-sample worst carries the draw of its
       seeds, and the project's seeds drew a sigma about 20 % under the kit's.
     - degrades margin
     - The search holds 0.2 dB at 2.16 sigma of the Pelgrom spread, not at the seeds' worst.
       The ``mismatch_seeds`` bench runs the same 40 samples with seeds 1001 to 1040, printed
       with no row beside the sign-off's seeds 1 to 40.
     - ``mismatch_seeds`` bench (figures in ``doc/results.md``, section Rows of our own);
       ``tests/test_mismatch.py`` (the seeds run from the first one given)
   * - T11
     - At sf_0c with 1.08 V both native pairs leave saturation, so the gain law and the noise
       fail there.
     - a crossing outside the binding corners
     - Not mended. On the searched sizes it reads -5.68 dB at I1/I2 = 10, a 16.2 dB range and
       30.4 µVrms after extraction, and the tool predicts OTA1's pair VDS there at 5.5 mV. The
       point stays under ``tubrel:corners:crossings`` with these figures.
     - ``crossing_sf_1v08`` and ``crossing_sf_1v08_noise`` benches (run by
       ``signoff sim``, figures in ``doc/results.md``)
   * - U1
     - The gain-step settling row read 0 µs on every netlist of a random fault draw, including
       one whose output sat at 1.16 V at I1/I2 = 10, because it timed the settling against the
       output's own final value.
     - a row that cannot fail
     - The ``gain_step`` deck first solves the DC operating points at I1/I2 = 1 and 10 with the
       same 10 mV input, and the settling after each ramp is timed against the DC departure at
       the new setting. That departure must itself lie within 1 dB of the input times the
       setting, or the ramp reads as not settled, the whole 1.5 ms hold after it. The healthy
       block reads 0 µs, since it follows both 1 ms ramps to within 1 dB. The NMOS mirror diode
       of every cell drawn twice as wide puts the output 615 to 620 mV above vref at
       I1/I2 = 10 and reads 1,500 µs at all six corners (``signoff sim signoff/vga.toml
       gain_step`` on a copy with ``tests/faults/nmos_diode_wide.patch`` applied, commit
       7c32c80).
     - ``gain_step`` bench, row gain_step_settle; ``[[fault]] nmos_diode_wide``, caught by
       spec:gain_step_settle; ``tests/test_step.py`` (settling just inside and past 500 µs, a
       DC point just inside and past 1 dB of the law in both directions, an output stuck where
       it was and one stuck at a rail, unequal ramps in both orders, missing and garbled
       records, a single pole against its closed-form 1 dB time, and an RC step in ngspice)
   * - U2
     - With the cascode bias's PMOS source diode-connected, vcn rises with process and
       temperature, OTA1's diode-side NMOS cascode loses its VDS at ff_50c, and PSRR falls to
       34 dB at I1/I2 = 0.5. Only the stretch row printed it.
     - hides a bias fault
     - The ``psrr_settings`` bench reads the rejection at 1 kHz at I1/I2 = 0.5, 1, 3.16 and 10,
       and our own binding row holds the least at 50 dB. The healthy block reads 61.8 to
       63.4 dB, always least at 0.5. The fault reads 33.9 dB at ff_50c and misses at four of
       the six corners (``signoff sim signoff/vga.toml psrr_settings`` on a copy with the
       patch applied, commit 7c32c80).
     - ``psrr_settings`` bench, row psrr_every_setting; ``[[fault]] bias_source_diode``, caught
       by spec:psrr_every_setting
   * - U8
     - Settling held to the ideal law would flag the healthy block, whose departure at
       I1/I2 = 10 sits 0.8 to 1.0 dB under ten times its departure at 1.
     - would fail a healthy design
     - The transient is held to the DC point at the new setting, and only that DC point to the
       law, each setting on its own. The healthy block's DC departure at I1/I2 = 10 lies 0.59
       to 0.92 dB under the law and at 1 within 0.3 dB of it, so the check keeps 0.08 dB at
       ff_50c, its tightest corner.
     - ``gain_step`` bench (the DC points are printed as ``dc_r1_mv`` and ``dc_r10_mv`` beside
       the law's ``law_r1_mv`` and ``law_r10_mv``); ``tests/test_step.py``
   * - U9
     - PMOS rows of 15.5 µm fingers with one n-tap strip a row fail LU.3, which reaches about
       14.5 µm from a tap.
     - blocks drc
     - Every PMOS row has an n-tap strip on both long sides (three strips for two rows, the
       middle one shared), and the strips join into one ring. P-tap strips between the NMOS
       rows serve LU.2 in the same way.
     - sign-off's drc (the kit's KLayout deck and Magic's full rules) in the sign-off of the
       arrays;
       ``make layout`` (``tubrel check-rings``, ``tests/test_rings.py``)
   * - U10
     - Whole tables at the arrays' finger widths come to about 46 MB against the 40 MB budget.
     - breaks a budget
     - The committed tables of the arrays' widths hold only the length bins that each width
       draws, with both edges of each bin, and ``make tables FINGER=...`` sweeps the rest into
       ``build/tables/``.
     - ``tests/test_tables.py`` (size of the committed set, a length in a bin that is not
       committed refused with the command that sweeps it)
   * - U14
     - The PMOS cascode under the inverting side's copy drawn twice as wide passed every row
       that the random draw tried. The review read the systematic offset at I1/I2 = 10 moving
       from -0.27 to -1.21 mV and the 1 ms ramp's departure from 3.0 to 11.2 mV at ff_50c.
     - degrades margins, no row bounded it
     - No row was added for it. On the extracted layout at ff_50c the offset at I1/I2 = 10
       moves from -0.37 to -1.40 mV and the departure from 3.04 to 11.23 mV, still inside
       the 15 mV row. U1's DC point then catches it: the departure at I1/I2 = 10 falls to 80.2
       to 84.4 mV, 1.47 to 1.92 dB under the law, so the settling row fails at all six corners
       (``signoff sim signoff/vga.toml gain_step`` and ``offset --samples 0`` on a copy with
       ``tests/faults/copy_cascode_wide.patch`` applied, commit 7c32c80). The healthy block
       keeps 0.08 dB on that check at ff_50c, so the catch is narrow.
     - ``[[fault]] copy_cascode_wide``, caught by spec:gain_step_settle
   * - V1
     - A light load on ``out`` (0.2 pF or none) makes OTA2's follower loop oscillate.
     - no row bounds it
     - The README states the 5 pF load that the block needs.
     - double-injection return ratio on the extracted block at tt_0c, ss_0c and ff_50c
