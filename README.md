# Tubrel

Tubrel is a gm/ID sizing tool for low-noise audio gain stages on SKY130, running from a 1.2 V supply. Its first block is the current-controlled transconductance-ratio VGA for a hearing-aid front end.

The VGA is built from four identical linearized weak-inversion OTA cells. Three of them work in parallel as OTA1, which turns the input voltage into a current. The fourth is OTA2, connected with unity feedback to `vref`, and it acts as the load that turns that current back into the output voltage. The gain is the ratio of the two transconductances. In weak inversion a cell's transconductance follows its tail current, and the tails are mirrored from the two control currents, so the gain is iin1/iin2.

Each OTA cell has a native input pair with diode degeneration and a bump pair for linearity, and symmetrical low-voltage cascode mirrors, so that every mirror device sees the same VDS as its partner. The tails and references are unit devices in a mirror bank (I1 = 4·iin1, I2 = 4·iin2), and a small bias cell makes the cascode gate voltages from iin2.

| Port | Direction | Use |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.2 V supply and ground |
| `inp`, `inn` | input | differential input |
| `vref` | input | output reference, taken by OTA2 |
| `out` | output | single-ended output, for a load of 5 pF, at which every row is met. OTA2's unity-feedback loop needs that capacitance to be stable and oscillates with 0.2 pF or with no load, so a lighter load must be made up to 5 pF with a capacitor. |
| `iin1` | input | control current of OTA1 |
| `iin2` | input | control current of OTA2 and the cascode bias |

## Working with it

The two commands that a fresh machine needs are `make`, which builds the VGA and signs it off, and `make test`, which runs the tests. Both take `PYTHON=...` to name the Python 3.11 interpreter that the checkout's environment is made from (default `python3`).

| Target | What it does |
| --- | --- |
| `make` (`make all`) | runs `netlist`, `layout`, `centroids` and `signoff` in that order |
| `make sizes` | runs `tubrel size design/vga.yaml`, which sizes the VGA, runs the benches on the candidate at the six corners, prints predicted against simulated figures, and writes `design/vga.sizes.yaml` and `cells/vga.spice` when nothing binding misses (1 min 34 s on 8 cores from `time tubrel size` with its outputs outside the checkout at commit 24df161, and 5 min 29 s on 2 cores under `taskset -c 0,1` on an earlier tree with two benches fewer, with the environment in place) |
| `make search` | runs `tubrel size design/vga.yaml --search --passes 2`, which walks each group's length and inversion target and keeps the sizes of least estimated area whose predictions hold every binding row and our own rows with margins; it writes the chosen specification to `build/size/search.yaml` and the trade table and plot to `build/size/search_trade.md` and `.png` (see `doc/sizing.md`, section The search, for the run behind the committed design and its table in `doc/search_trade.md`) |
| `make netlist` | renders `build/cells/vga.spice` from `design/vga.sizes.yaml` and the templates |
| `make views` | renders the committed `cells/vga.spice`, after a change of sizes or templates |
| `make layout` | draws `build/layout/vga.gds` with Magic from `build/cells/vga.spice`, then checks the substrate ring round each OTA cell with `tubrel check-rings` |
| `make centroids` | prints each matched group's offsets from its common centre in every OTA cell with `tubrel centroids`, and fails over 0.5 µm |
| `make signoff` | runs `signoff run signoff/vga.toml` on what was built, about 16 minutes on 8 cores (spec 532 s and faults 370 s in CI's run on a clean clone of commit 731f970) |
| `make test` | runs the tests with pytest, 3 to 5 minutes on 8 cores (3 min 6 s at commit 7c32c80, and 3 min 36 s and 4 min 33 s on earlier trees) |
| `make tables` | sweeps the three VGA devices at the finger widths the VGA draws, at the six corners of the specification and at the kit's sf and fs sections, into `tests/cases/tables/` (1 min 54 s on 8 cores, from `time python -m tubrel.cli tables`, before the array widths were added). `make tables FINGER=1` sweeps 1 um fingers of every device into `build/tables/` |
| `make setup` | makes the checkout's environment `.venv` and installs the package and its test tools into it with `pip install -e .[test]`, again only after `pyproject.toml` changes or `make clean` |
| `make clean` | removes `build/` and keeps `.venv` |

Each clone installs the package into an environment of its own, `.venv` at the top of the checkout, so two clones on one machine never share an install. `make setup` makes it with `$(PYTHON) -m venv .venv` and installs the package into it with `pip install -e '.[test]'`, and every other target runs `make setup` first, so the first command on a fresh clone does all the set-up. The environment does not see the machine's site-packages. The install must be editable, because the netlist renderer finds its templates in `templates/cells/` of the repository. Every package named in `pyproject.toml` (numpy, pandas, jinja2, PyYAML, matplotlib, klayout for the layout checks, and pytest for the tests) is served by PyPI. To start afresh, for example after the machine's Python has changed, remove the folder with `rm -rf .venv`.

The targets and `.ci/run` put `.venv/bin` first on `PATH`, because the sign-off's benches and the tests call `python3 -m tubrel.*` by name. Do the same to run `signoff run signoff/vga.toml` by hand (`export PATH="$PWD/.venv/bin:$PATH"`). The tests run ngspice and `signoff sim`, so `make test` needs the tools of the machine image and the kit in `$PDK_ROOT`, like `make` does, and one test fails when they run outside the checkout's `.venv`.

The device tables hold one LZMA-compressed CSV per device, corner and finger width (`<device>_<corner>_w<finger>.csv.xz`), at the six corners of the specification and the kit's sf and fs sections at 0 and 50 °C. The committed set holds every finger width that `design/vga.yaml` draws (5, 10, 12.5, 15.5 and 25 µm, and the 0.42 µm triode devices of the bias cell), 29.4 MB against a 40 MB budget. The widths of the finger arrays (5, 12.5, 15.5 and 25 µm) are committed only in the length bins that the VGA draws in them, with both edges of each bin. Widths and bins that are not committed are swept into `build/tables/` on demand (`make tables FINGER=...`), and the reader refuses a length in a bin that no table holds, naming that command. Each row is one bias point of a single finger, with ID in amperes, gm, gds, gmb, cgg and the drain noise current density at 100 Hz, 1 kHz and 10 kHz. The length grid holds both edges of every model bin and points inside, and the reader interpolates in ln L only between two lengths of one bin, and in VDS, VSB and VGS inside the sweep. It never extrapolates, and it refuses a length, bias, current or finger width that no table covers, naming the device, the value and what the tables hold. A table answers for fingers within 5 % of its own width in the same model bin, scaled by W, so the 10.16 µm fingers of OTA1's trimmed tail units read the 10 µm table. `tubrel/tables.py` also refuses a missing file, a garbled row, a missing column or an unexpected unit, naming the file and the column. `tubrel/ekv.py` extracts the slope factor and the specific current, and `tubrel/design.py` reads the gm/ID design curve. The tests rebuild two tables and compare them with the committed ones, and `tests/test_usecase1.py` holds use case 1 (gm at ten sizing points and at 60 random points drawn with a fixed seed, the slope factor, and one absolute drain current). `doc/gmid.md` is the device study.

The make targets call the `tubrel` command line, which can also be run alone as `.venv/bin/tubrel`, or as `tubrel` with `.venv/bin` first on `PATH`.

| Command | Options (default) |
| --- | --- |
| `tubrel size` | the specification file (`design/vga.yaml`), `--sizes` (`design/vga.sizes.yaml`), `--netlist` (`cells/vga.spice`), `--candidate` folder (`build/size`), `--no-bench`, `--workers` (one a core); `--search` with `--output` (`build/size/search.yaml`), `--trade` (a stem for the table and plot) and `--passes` (3) |
| `tubrel netlist` | `--sizes` (`design/vga.sizes.yaml`), `--output` (`build/cells/vga.spice`) |
| `tubrel layout` | `--netlist` (`build/cells/vga.spice`), `--output` folder (`build/layout`) |
| `tubrel check-rings` | the GDS, `--cells` (`*_xota*`) |
| `tubrel centroids` | the GDS and the netlist it was drawn from, `--cells` (`*_xota*`), `--bound` in µm (0.5) |
| `tubrel tables` | `--device`, `--corner` and `--finger`, each repeatable (every device and corner, and each device's committed finger widths), `--output` (`tests/cases/tables`, or `build/tables` with `--finger`), `--workers` (one a core) |

A failing command prints `tubrel: <file>: <reason>` and exits 1, and leaves every output file as it was. Ctrl-C ends the workers too, prints `tubrel: interrupted` and exits 130. `tubrel size` checks its outputs before the work (two distinct regular files or new paths, neither of them the specification file, each in a folder where a file can be made), renders the sizes and the netlist into the candidate folder, runs the benches there, and then writes both outputs or neither. It leaves both outputs as they were when a headroom or binding row misses, predicted or simulated, or when a prediction lies more than 25 % from simulation. `tubrel tables` writes its tables only once every sweep has run. The layout is built in `<output>.partial` and replaces the output folder only when Magic has written the GDS, and a failed run keeps that folder for its logs. The command benches of the sign-off (`python3 -m tubrel.mismatch`, `python3 -m tubrel.crossings`) and the post scripts (`python3 -m tubrel.measure thd|noise|contributions|step|pick`) are called from `signoff/vga.toml`.

The VGA's specification as Tubrel reads it is `design/vga.yaml`: the rows of `signoff/vga.limits.toml` by name, the corners and crossing points, the control currents and the designer's choices (unit counts, and each group's device, length, finger width and target inversion coefficient). Every quantity carries its unit. The loader refuses a missing or unknown field, a garbled file, a quantity in the wrong unit, a negative limit, a row that differs from the locked limits and any kit but sky130, naming the file and the field. Each condition is held against what it stands for: the supply against the corners' 1.2 V, the load, signal and noise band against the bandwidth, thd and input_noise rows of the locked limits, the input common mode against the benches' drive, and each crossing supply to within 10 % of the supply. Numbers are read as YAML 1.2 reads them, so `ic: 5e-4` is a number. Before any sizing, `tubrel size` checks that every group's finger width has a table at every corner and crossing point, and that the tables answer for every group's length. `tubrel size` sizes every group at its greatest current and worst corner from the tables, trims OTA1's tail units to centre the predicted gain law, and prints the predicted noise, bandwidth, gain law with its mismatch spread, headroom, gate area and the 8kT·f·SNR power floor beside the chosen current. It then runs every bench that a row reads on the candidate schematic at the six corners (`signoff sim signoff/vga.toml BENCH --schematic --corner C -D schematic=build/size/vga.spice`, one run a core, with progress printed) and prints each row's predicted and simulated figure, limit and margin, with "not predicted" where the model makes no prediction. `doc/sizing.md` explains the model and compares it with simulation.

The sizes that `tubrel size` writes live in `design/vga.sizes.yaml`, a generated file. Widths and lengths are in um, and `w` is the total width of a device, drawn as `nf` fingers. The loader refuses a device whose length or finger width lies outside the kit's model bins or whose finger width has no table, an unknown or repeated key, and a garbled file, naming the line and column. `cell` names the block, whose top template is `templates/cells/<cell>.spice.j2`. The layout refuses a netlist device outside the same bins (one table in `tubrel/kit.py`) or off the 10 nm drawing grid. After changing the specification file, run `make sizes` and commit the sizes and the refreshed `cells/vga.spice` together. A test fails when they differ from what `tubrel size` writes, and the sign-off's `rebuilt` check fails when the committed netlist does not match the sizes.

## Layout

`tubrel layout` draws each top-level instance as a cell of its own inside one substrate ring, and places the six cells in rows. Inside an OTA cell the transistors are rows of fingers painted with the kit generator's geometry. One function turns a sequence of device names into a row, sharing diffusion where neighbouring fingers share a net and breaking it where they do not, and a dummy takes the net of the diffusion it shares on gate, drain and source (or `vss` on diffusion of its own). The arrangements are these.

| Group | Row |
| --- | --- |
| NMOS mirror | `A B B A` with the diffusion broken between the diode and the copy, two fingers a device, end dummies on `vss` |
| input pair | two-finger islands with the sources outside, `(AA)(BB)(BB)(AA)`, end dummies on their own diffusion tied to `vss` |
| degeneration diodes and bump stacks | one diffusion `A C B D D B C A` repeated, every group ending on the tail, end dummies on the tail |
| PMOS loads and copies | two rows in one n-well of two-finger groups ending on `vdd`, the second row the first reversed, end dummies on `vdd` |

The cascodes sit beside the mirror and in the second PMOS row. P-tap strips run between the NMOS rows and join the ring, and the n-well's n-tap strips run along both long sides of every PMOS row and join into one ring. Each row's nets run on metal2 tracks, and a net with several tracks, or one that leaves the cell, has a metal3 spine at the cell's right edge, whose top is the cell's pin. The bank and the bias cell are drawn by the same function in netlist order for now. `tubrel check-rings` reads the GDS with KLayout and fails unless each OTA cell's p-tap ring and n-tap ring are each one polygon under one piece of li1 with every gate inside their holes. `tubrel centroids` extracts every finger of each OTA cell with KLayout, names it by its gate and diffusion nets, and prints each matched device's gate-area centroid against its group's common centre.

## Sign-off

The project needs `signoff`, a sign-off command that is installed on the project's machines and is not a Python package. `make` ends with `signoff run signoff/vga.toml`, and the last line it prints is the verdict. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed in `signoff/pending`, one row for each open item. The specification's corners and limits are in `signoff/vga.limits.toml`, and `signoff help` explains the rest.

Besides the specification's rows, `signoff/vga.toml` holds binding rows of our own. The gain error and THD must hold in each of 40 fixed-seed mismatch samples at every corner (`python3 -m tubrel.mismatch`). The gain rows must also hold at crossing points outside the six corners, namely the kit's sf and fs sections at 0 and 50 °C and ss_0c and ff_50c at 1.08 V (`python3 -m tubrel.crossings`). The DC input current must stay under 1 nA. The least bandwidth over I1/I2 = 0.5, 1, 3.16 and 10 must be at least 20 kHz. The supply rejection at 1 kHz must be at least 50 dB at each of the same four settings (`psrr_settings` bench), beside the specification's stretch row at 1 and 10. The gain law and THD must hold at input common modes of 0.45 V and 0.65 V (`input_cm` bench). With a 10 mV input, a 1 ms ramp of I1/I2 from 1 to 10 and back must settle within 500 µs, timed until the output stays within 1 dB of the DC operating point solved at the new setting, and that DC point must itself lie within 1 dB of the input times the setting, or the ramp counts as not settled. With no input the same ramps must move the output by at most 15 mV (`gain_step` bench).

The other tools (ngspice, Magic, Netgen and KLayout) and the sky130A PDK in `$PDK_ROOT` come with the machine image.

## Repository layout

| Folder | Contents |
| --- | --- |
| `design/` | the VGA's specification file `vga.yaml` and the sizes generated from it |
| `templates/cells/` | Jinja2 templates of the SPICE cells |
| `templates/tables/` | the Jinja2 template of the device sweep deck |
| `cells/` | the rendered netlist, committed |
| `benches/` | ngspice testbenches: `supply`, `gain`, `thd`, `noise`, `psrr`, `psrr_settings`, `offset`, `input`, `input_cm`, `gain_step` and `gain_law` (the mismatch samples) for the specification and our own rows, `dc_step` for the output step over mismatch, and `headroom`, `bump` and `noise_devices` for characterisation on the schematic |
| `signoff/` | sign-off configuration, limits and the pending list |
| `tubrel/` | the Python package: specification and sizes loaders, the sizing step, netlist renderer, layout generator, device tables, EKV and gm/ID design functions, use case 1, the THD and noise post scripts of the benches, the mismatch and crossing-corner command benches, and the command line |
| `tests/` | pytest tests, with the device tables in `tests/cases/tables/` and the planted faults in `tests/faults/` |
| `doc/` | `results.md` (figures at every corner), `design_review.rst` (review findings and their coverage), `sizing.md` (how `tubrel size` works, against simulation) and `gmid.md` (the device study, with its plots and their generator `gmid_figures.py`) |
