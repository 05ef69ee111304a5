import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tubrel import kit, mismatch, spice

KIT = spice.library().parents[2]
DELVTO_TERM = "+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
COPIES = 50


def kit_copy(tmp_path, relative, edit=None):
    """A kit under tmp_path that links to the real one, except one file, which is edited or left out."""
    real, copy = KIT, tmp_path / "sky130A"
    for part in Path(relative).parts:
        copy.mkdir()
        for entry in real.iterdir():
            if entry.name != part:
                (copy / entry.name).symlink_to(entry)
        real, copy = real / part, copy / part
    if edit:
        copy.write_text(edit(real.read_text()))
    return tmp_path


def replaced(old, new):
    def edit(text):
        assert text.count(old) == 1, f"the kit file no longer holds {old!r} exactly once"
        return text.replace(old, new)
    return edit


# coefficients of the kit

@pytest.mark.parametrize("name, length, finger", [
    ("nfet_01v8_lvt", 1, 10),
    ("pfet_01v8_lvt", 3.5, 10),
    ("nfet_03v3_nvt", 0.9, 10),
])
def test_each_device_has_a_plausible_coefficient(name, length, finger):
    coefficients = kit.pelgrom(name, length, finger)
    assert 1e-3 <= coefficients.avt <= 20e-3
    assert coefficients.abeta >= 0


# Monte Carlo against the coefficients

def spread_deck(name, width, length, vgs, seed):
    """COPIES separate devices at one gate voltage, each with its own drain source to read its current."""
    supply = 1.8 if kit.DEVICES[name].polarity == "p" else 0.0
    gate = supply - vgs if supply else vgs
    header = mismatch.with_mismatch(f".lib {spice.library()} tt\n.param MC_MM_SWITCH=0\n", seed)
    lines = [f"* mismatch spread of {name}", header, f"vs s 0 {supply:g}", f"vg g 0 {gate:g}", "vd d 0 0.9"]
    for i in range(1, COPIES + 1):
        lines.append(f"v{i} d d{i} 0")
        lines.append(f"x{i} d{i} g s s sky130_fd_pr__{name} w={width:g} l={length:g} nf=1")
    lines += [".control", "op"]
    for i in range(1, COPIES + 1):
        lines.append(f"let id{i} = abs(i(v{i}))")
        lines.append(f"let gm{i} = @m.x{i}.msky130_fd_pr__{name}[gm]")
        lines.append(f"print id{i} gm{i}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread_ratio(name, width, length, vgs, folder, seed=11):
    """The measured spread of ln(ID) over the spread that the coefficients predict, and the mean gm/ID."""
    text = spice.run(spread_deck(name, width, length, vgs, seed), folder)
    names = [f"{kind}{i}" for i in range(1, COPIES + 1) for kind in ("id", "gm")]
    values = spice.figures(text, names)
    currents = [values[f"id{i}"] for i in range(1, COPIES + 1)]
    assert len(set(currents)) == COPIES, "some copies drew the same mismatch sample"
    gm_id = statistics.fmean(values[f"gm{i}"] / values[f"id{i}"] for i in range(1, COPIES + 1))
    measured = statistics.stdev(math.log(current) for current in currents)
    coefficients = kit.pelgrom(name, length, width)
    predicted = math.hypot(gm_id * coefficients.avt, coefficients.abeta) / math.sqrt(width * length)
    return measured / predicted, gm_id


@pytest.mark.parametrize("name, width, length, vgs", [
    ("nfet_01v8_lvt", 10, 1, 0.45),
    ("pfet_01v8_lvt", 10, 3.5, 0.5),
    ("nfet_03v3_nvt", 10, 0.9, 0.1),
])
def test_monte_carlo_spread_matches_the_coefficients(tmp_path, name, width, length, vgs):
    ratio, gm_id = spread_ratio(name, width, length, vgs, tmp_path / name)
    print(f"{name}: measured over predicted spread {ratio:.3f}, gm/ID {gm_id:.1f} /V")
    assert gm_id > 10, f"gm/ID = {gm_id:.1f}, so the devices are not in weak or moderate inversion"
    assert 0.7 < ratio < 1.4, f"measured over predicted spread of ln(ID) is {ratio:.2f}"


# broken kit files

def test_a_missing_file_is_named(tmp_path):
    root = kit_copy(tmp_path, "libs.tech/combined/continuous/models_global.spice")
    with pytest.raises(kit.KitError, match=r"models_global\.spice: no such model file"):
        kit.pelgrom("nfet_01v8_lvt", 1, 10, root=root)


def test_a_garbled_coefficient_is_named_with_its_file(tmp_path):
    line = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = "
    root = kit_copy(tmp_path, "libs.tech/combined/continuous/models_global.spice",
                    replaced(line + "5.456e-03", line + "unknown"))
    with pytest.raises(kit.KitError, match=re.escape(f"models_global.spice: {line}unknown is not a number")):
        kit.pelgrom("nfet_01v8_lvt", 1, 10, root=root)


def test_a_device_without_a_mismatch_term_is_refused(tmp_path):
    root = kit_copy(tmp_path, "libs.tech/combined/continuous/models_fet.spice", replaced(DELVTO_TERM, "}"))
    with pytest.raises(kit.KitError, match=r"models_fet\.spice: sky130_fd_pr__nfet_01v8_lvt has no threshold mismatch"):
        kit.pelgrom("nfet_01v8_lvt", 1, 10, root=root)


@pytest.mark.parametrize("name, length, finger", [
    ("nfet_01v8_lvt", 25, 10),
    ("nfet_01v8_lvt", 1, 0.3),
    ("nfet_03v3_nvt", 1.0, 10),
])
def test_a_size_outside_every_bin_is_refused(name, length, finger):
    with pytest.raises(kit.KitError, match=r"models_fet\.spice: no \w+ bin of "):
        kit.pelgrom(name, length, finger)


def test_a_mobility_mismatch_term_gives_abeta(tmp_path):
    term = "+ mulu0 = {1+0.02*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
    root = kit_copy(tmp_path, "libs.tech/combined/continuous/models_fet.spice",
                    replaced(DELVTO_TERM + "\n", DELVTO_TERM + "\n" + term + "\n"))
    coefficients = kit.pelgrom("nfet_01v8_lvt", 1, 10, root=root)
    assert coefficients.avt == pytest.approx(5.456e-3)
    assert coefficients.abeta == pytest.approx(0.02)


def test_one_seed_draws_the_same_devices_twice(tmp_path):
    deck = spread_deck("nfet_01v8_lvt", 10, 1, 0.45, 11)
    with ThreadPoolExecutor(2) as pool:
        texts = list(pool.map(lambda run: spice.run(deck, tmp_path / run), ("first", "second")))
    names = [f"id{i}" for i in range(1, COPIES + 1)]
    assert spice.figures(texts[0], names) == spice.figures(texts[1], names)
