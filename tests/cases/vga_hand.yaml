# The specification file of the hand sizes, design/vga.yaml as commit ba359ec held it, kept as
# the start of the search that chose the present design/vga.yaml (doc/sizing.md, section The
# search). tests/test_search.py checks that it still loads.
# The VGA's specification as `tubrel size` reads it, with the choices that the tool does not
# derive. Quantities carry their unit. The rows repeat signoff/vga.limits.toml by name, and the
# loader refuses a row whose figure, unit or limit differs from it.
kit: sky130
cell: vga

supply: 1.2 V
load: 5 pF
input_common_mode: 0.55 V

# I2 is fixed, and I1 follows the control ratio I1/I2. The benches drive the same currents.
control:
  i2: 0.35 uA
  ratios: [0.5, 1, 3.16, 10]

# THD row's input, peak to peak, and the noise row's band
signal: 150 mV
noise_band: [100 Hz, 10 kHz]

rows:
  supply_current:   {figure: supply.idd_ua, max: 10, unit: uA}
  gain_range:       {figure: gain.range_db, min: 20, unit: dB}
  gain_error_r1:    {figure: gain.error_r1_db, min: -1, max: 1, unit: dB}
  gain_error_r3p16: {figure: gain.error_r3p16_db, min: -1, max: 1, unit: dB}
  gain_error_r10:   {figure: gain.error_r10_db, min: -1, max: 1, unit: dB}
  bandwidth:        {figure: gain.bw_khz, min: 20, unit: kHz}
  thd:              {figure: thd.thd_pct, max: 1, unit: "%"}
  input_noise:      {figure: noise.vn_uvrms, max: 20, unit: uVrms}
  area:             {figure: vga.area_um2, max: 40000, unit: um2}
  psrr:             {figure: psrr.psrr_db, min: 50, unit: dB}
  offset_sigma:     {figure: offset.vos_mv, max: 2, unit: mV}

corners:
  tt_0c:  {process: tt, temp: 0}
  tt_50c: {process: tt, temp: 50}
  ss_0c:  {process: ss, temp: 0}
  ss_50c: {process: ss, temp: 50}
  ff_0c:  {process: ff, temp: 0}
  ff_50c: {process: ff, temp: 50}

# The points of the crossings bench, outside the binding corners
crossings:
  - {process: sf, temp: 0, supply: 1.2 V}
  - {process: sf, temp: 50, supply: 1.2 V}
  - {process: fs, temp: 0, supply: 1.2 V}
  - {process: fs, temp: 50, supply: 1.2 V}
  - {process: ss, temp: 0, supply: 1.08 V}
  - {process: ff, temp: 50, supply: 1.08 V}

# Designer's choices
topology:
  ota1_cells: 3
  ota2_cells: 1
  iin1_reference_units: 3
  iin2_reference_units: 1
  ota1_tail_units: 4
  ota2_tail_units: 4
  sink_units: 1

# Each group is sized for an inversion coefficient at its greatest current, at the corner that
# needs the widest device. The targets are those of the hand sizes that passed signoff, to two
# digits. The native pair sits at its longest model bin. The degeneration diodes are short and
# far into weak inversion to give the tail its VDS, and are drawn in 40 um fingers to keep the
# extracted netlist small. The long PMOS loads and NMOS mirrors cut flicker noise, and the
# long bank units cut mismatch and the tails' output conductance.
groups:
  pair:          {device: nfet_03v3_nvt, l: 0.9 um, finger: 10 um, ic: 0.02}
  degeneration:  {device: nfet_01v8_lvt, l: 0.75 um, finger: 40 um, ic: 0.00053}
  pmos_load:     {device: pfet_01v8_lvt, l: 3.5 um, finger: 10 um, ic: 0.04}
  pmos_cascode:  {device: pfet_01v8_lvt, l: 1.2 um, finger: 10 um, ic: 0.27}
  nmos_mirror:   {device: nfet_01v8_lvt, l: 6 um, finger: 10 um, ic: 0.037}
  nmos_cascode:  {device: nfet_01v8_lvt, l: 1.2 um, finger: 10 um, ic: 0.036}
  unit:          {device: nfet_01v8_lvt, l: 12 um, finger: 10 um, ic: 0.17}
  pmos_diode:    {device: pfet_01v8_lvt, l: 3 um, finger: 10 um, ic: 0.074}
  pmos_stack:    {device: pfet_01v8_lvt, l: 1.2 um, finger: 10 um, ic: 0.062}
  nmos_stack:    {device: nfet_01v8_lvt, l: 1.2 um, finger: 10 um, ic: 0.0084}

# The triode devices under the cascode bias stacks are drawn at the least width and set the
# mirrors' VDS by their length. The tool does not size them.
fixed:
  pmos_triode:   {device: pfet_01v8_lvt, w: 0.42 um, l: 5 um}
  nmos_triode:   {device: nfet_01v8_lvt, w: 0.42 um, l: 5 um}
