#!/usr/bin/env python3
"""Generates doc/gmid/*.png and the tables of doc/gmid.md from the 10 µm device tables.

Run from the repository root as `python3 doc/gmid_figures.py`. The plots are written to
doc/gmid/ and the Markdown tables are printed to stdout.
"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from tubrel import acceptance, ekv, tables

OUTPUT = Path(__file__).resolve().parent / "gmid"

LENGTHS = {"nfet_01v8_lvt": 1.5, "pfet_01v8_lvt": 3.5, "nfet_03v3_nvt": 0.9}
VDS = 0.2
VSB = 0
# finger width of the tables read
FINGER = 10
# The extremes are drawn wide and pale under the typical corners, which they nearly cover
PLOTTED = {
    "ss_0c": {"color": "tab:green", "linewidth": 4, "alpha": 0.4},
    "ff_50c": {"color": "tab:red", "linewidth": 4, "alpha": 0.4},
    "tt_0c": {"color": "tab:blue", "linewidth": 1.3},
    "tt_50c": {"color": "tab:orange", "linewidth": 1.3},
}
LEVELS = (0.01, 0.1)
MARKED = (0.01, 0.1, 1, 10)


def study(device, corner):
    """The design curve of one corner and the figures that the tables report."""
    length = LENGTHS[device]
    reader = tables.device(device, corner, FINGER, (tables.OUTPUT,))
    curve, n, per_square = acceptance.curve_and_slope(reader, length, VDS, VSB)
    ut = ekv.thermal_voltage(reader.temp)
    limit = ekv.weak_inversion_gm_id(n, ut)

    columns = reader.columns(length, VDS, VSB)
    peak = int((columns["gm"] / columns["id"]).argmax())
    body = 1 + columns["gmb"][peak] / columns["gm"][peak]

    return {
        "curve": curve, "n": n, "ut": ut, "limit": limit, "per_square": per_square, "body": body,
        "peak": float(curve.gm_id[0]),
        "levels": [curve.gm_id_at(level * per_square) / limit for level in LEVELS],
    }


def plot(device, results):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner, style in PLOTTED.items():
        curve = results[corner]["curve"]
        axes.semilogx(curve.density, curve.gm_id, label=corner, **style)

    # EKV and weak-inversion limit for tt_0c
    typical = results["tt_0c"]
    density = typical["curve"].density
    model = [ekv.gm_id(value / typical["per_square"], typical["n"], typical["ut"]) for value in density]
    axes.axhline(typical["limit"], color="black", linestyle="--", linewidth=1,
                 label=f"1/(n UT), tt_0c, n = {typical['n']:.2f}")
    axes.semilogx(density, model, color="black", linestyle=":", linewidth=1.4,
                  label=f"EKV, tt_0c, IS/(W/L) = {typical['per_square'] * 1e9:.0f} nA")

    for level in MARKED:
        point = level * typical["per_square"]
        value = typical["curve"].gm_id_at(point)
        axes.plot(point, value, "o", color="black", markersize=3)
        axes.annotate(f"IC {level:g}", (point, value), textcoords="offset points", xytext=(-4, -12),
                      ha="right", fontsize=8)

    axes.set_xlim(1e-12, 1e-4)
    axes.set_ylim(0, 40)
    axes.set_xlabel("ID/(W/L) (A)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"{device}, {FINGER:g} µm fingers, L = {LENGTHS[device]:g} µm, VDS = {VDS:g} V, VSB = {VSB:g} V", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT / f"{device}.png", dpi=100)
    pyplot.close(figure)


def markdown(device, results):
    lines = [
        f"#### {device}, L = {LENGTHS[device]:g} µm",
        "",
        "| Corner | n, slope | n, 1 + gmb/gm | IS/(W/L) (nA) | Peak gm/ID (1/V) | 1/(n UT) (1/V) "
        "| gm/ID at IC 0.01 | gm/ID at IC 0.1 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        low, high = result["levels"]
        lines.append(f"| {corner} | {result['n']:.3f} | {result['body']:.3f} | {result['per_square'] * 1e9:.0f} "
                     f"| {result['peak']:.1f} | {result['limit']:.1f} | {low:.3f} | {high:.3f} |")
    return "\n".join(lines)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    blocks = []
    for device in LENGTHS:
        results = {corner: study(device, corner) for corner in tables.corners()}
        plot(device, results)
        blocks.append(markdown(device, results))
    print("\n\n".join(blocks))


if __name__ == "__main__":
    main()
