# Tubrel

Tubrel is a gm/ID sizing tool for low-noise audio gain stages on SKY130, running from a 1.2 V supply. Its first block is the current-controlled transconductance-ratio VGA for a hearing-aid front end.

The VGA is built from four identical linearized weak-inversion OTA cells. Three of them work in parallel as OTA1, which turns the input voltage into a current. The fourth is OTA2, connected with unity feedback to `vref`, and it acts as the load that turns that current back into the output voltage. The gain is the ratio of the two transconductances. In weak inversion a cell's transconductance follows its tail current, and the tails are mirrored from the two control currents, so the gain is iin1/iin2.

Each OTA cell has a native input pair with diode degeneration and a bump pair for linearity, and symmetrical low-voltage cascode mirrors, so that every mirror device sees the same VDS as its partner. The tails and references are unit devices in a mirror bank (I1 = 4·iin1, I2 = 4·iin2), and a small bias cell makes the cascode gate voltages from iin2.

| Port | Direction | Use |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.2 V supply and ground |
| `inp`, `inn` | input | differential input |
| `vref` | input | output reference, taken by OTA2 |
| `out` | output | single-ended output |
| `iin1` | input | control current of OTA1 |
| `iin2` | input | control current of OTA2 and the cascode bias |

## Working with it

| Command | What it does |
| --- | --- |
| `make` | renders the netlist `build/cells/vga.spice` from the sizes, draws the layout with Magic into `build/layout/`, and runs the sign-off |
| `make test` | runs the tests |

Each command does all the set-up that a fresh machine needs, starting with `pip install -e .[test]` when the package is not installed yet. The install must be editable, because the netlist renderer finds its templates in `templates/cells/` of the repository. Every package named in `pyproject.toml` (numpy, scipy, pandas, jinja2, PyYAML, matplotlib, and pytest for the tests) is served by PyPI.

The sizes live in `design/vga.sizes.yaml`. Widths and lengths are in um, and `w` is the total width of a device, drawn as `nf` fingers. The loader refuses a device whose length or finger width lies outside the kit's model bins. After changing a size, run `make views` and commit the refreshed `cells/vga.spice` with the sizes. The sign-off's `rebuilt` check and a test both fail when the committed netlist does not match the sizes.

## Sign-off

The project needs `signoff`, a sign-off command that is installed on the project's machines and is not a Python package. `make` ends with `signoff run signoff/vga.toml`, and the last line it prints is the verdict. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed in `signoff/pending`, one row for each open item. The specification's corners and limits are in `signoff/vga.limits.toml`, and `signoff help` explains the rest.

The other tools (ngspice, Magic, Netgen and KLayout) and the sky130A PDK in `$PDK_ROOT` come with the machine image.

## Repository layout

| Folder | Contents |
| --- | --- |
| `design/` | sizes of the VGA |
| `templates/cells/` | Jinja2 templates of the SPICE cells |
| `cells/` | the rendered netlist, committed |
| `benches/` | ngspice testbenches: `supply`, `gain`, and `headroom` and `bump` for characterisation |
| `signoff/` | sign-off configuration, limits and the pending list |
| `tubrel/` | the Python package: sizes loader, netlist renderer, layout generator, the mismatch bench and command line |
| `tests/` | pytest tests |
| `doc/` | `results.md` (figures at every corner) and `design_review.rst` (review findings and their coverage) |
