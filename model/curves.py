"""The datasheet's curves: the model's read access and margins over supply and temperature at the typical
process, beside the transistor figures at the five corners."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.margins import read_columns  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_conditions(folder):
    """Supply and temperature of one run, from the header that signoff wrote for it."""
    header = (folder / "header.spice").read_text()
    supply = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    temperature = re.search(r"^\.temp (\S+)", header, re.MULTILINE)
    if not supply or not temperature:
        raise MeasureError(f"{folder}/header.spice names no supply or temperature")
    return float(supply.group(1)), float(temperature.group(1))


def run_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def grid(folders, names):
    """{(supply, temperature): {name: value}} over the runs in folders, each run holding every name."""
    found = {}
    for folder in folders:
        for run in sorted(path for path in Path(folder).iterdir() if (path / "command.log").is_file()):
            figures = run_figures(run)
            if missing := [name for name in names if name not in figures]:
                raise MeasureError(f"{run}: no {', '.join(missing)}")
            found[run_conditions(run)] = figures
    if not found:
        raise MeasureError(f"no runs in {', '.join(map(str, folders))}")
    return found


def corner_figures(folder, name):
    """One figure of a bench at each of the five corners, from the runs in folder."""
    found = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        figures = run_figures(run)
        if name not in figures:
            raise MeasureError(f"{run}: no {name}")
        found[corner] = (run_conditions(run)[0], figures[name])
    return found


def corner_rows(values, row):
    """The lower of the two mean-minus-3-sigma values of a sampled row at each corner, from values.csv."""
    found = {}
    with open(values) as table:
        for entry in csv.DictReader(table):
            if entry["row"] != row:
                continue
            corner = entry["where"].split()[0]
            value = float(entry["value"])
            found[corner] = min(value, found.get(corner, value))
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise MeasureError(f"{values}: row {row} has no value at {', '.join(missing)}")
    return found


def by_temperature(points, name):
    curves = {}
    for (supply, temperature), figures in sorted(points.items()):
        curves.setdefault(temperature, []).append((supply, figures[name]))
    return curves


def read_access_plot(terms, model_corners, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for temperature, curve in by_temperature(terms, "model_access_ns").items():
        axes.plot(*zip(*curve), marker="o", label=f"model, tt, {temperature:g} C")
    for corner, (supply, value) in model_corners.items():
        axes.plot(supply, value, "k^")
        axes.annotate(corner, (supply, value), textcoords="offset points", xytext=(4, 2), fontsize=7)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Read access: model, and the read deck at the corners (triangles)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def margins_plot(margins, rsnm_corners, write_corners, path):
    figure, axes = plt.subplots(1, 2, figsize=(8.5, 3.6), dpi=110)
    for axis, name, corners, title in ((axes[0], "rsnm_3sigma_mv", rsnm_corners, "read noise margin"),
                                       (axes[1], "write_3sigma_mv", write_corners, "write margin")):
        for temperature, curve in by_temperature(margins, name).items():
            axis.plot(*zip(*curve), marker="o", label=f"model, tt, {temperature:g} C")
        for corner, value in corners.items():
            axis.plot(1.08, value, "k^")
            axis.annotate(corner, (1.08, value), textcoords="offset points", xytext=(4, 0), fontsize=7)
        axis.set_xlabel("VDD = VDDA (V)")
        axis.set_ylabel("mean - 3 sigma (mV)")
        axis.set_title(f"{title}: model, and 100 samples at 1.08 V (triangles)", fontsize=8)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def butterfly_plot(table, path):
    q_first, qb_first, q_second, qb_second = read_columns(table, ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"])
    figure, axes = plt.subplots(figsize=(3.8, 3.8), dpi=110)
    axes.plot(q_first, qb_first, label="QB against Q")
    axes.plot(q_second, qb_second, label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Butterfly, tt, 1.08 V, 27 C, nominal cell", fontsize=8)
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def histogram_plot(samples_folder, corner, path):
    values = []
    for log in sorted(Path(samples_folder).glob(f"{corner}_*sample_*/post.log")):
        found = dict(FIGURE.findall(log.read_text()))
        if "rsnm_mv" not in found:
            raise MeasureError(f"{log}: no rsnm_mv")
        values.append(float(found["rsnm_mv"]))
    if len(values) < 10:
        raise MeasureError(f"{samples_folder}: {len(values)} samples at {corner}")
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    axes.hist(values, bins=15)
    axes.set_xlabel("read noise margin (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Bitcell bench, {len(values)} mismatch samples, {corner}, 1.08 V", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the model's datasheet curves from the runs of make curves")
    parser.add_argument("--terms", nargs="+", required=True, help="run folders of the model's terms over the grid")
    parser.add_argument("--margins", nargs="+", required=True, help="run folders of the margin bench over the grid")
    parser.add_argument("--model", required=True, help="run folder of the model bench at the five corners")
    parser.add_argument("--bitcell", required=True, help="run folder of the bitcell bench at the five corners")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)
    try:
        terms = grid(options.terms, ["model_access_ns"])
        margins = grid(options.margins, ["rsnm_3sigma_mv", "write_3sigma_mv"])
        model_corners = corner_figures(options.model, "deck_access_ns")
        bitcell = Path(options.bitcell)
        rsnm_corners = corner_rows(bitcell / "spec/values.csv", "rsnm")
        write_corners = corner_rows(bitcell / "spec/values.csv", "write_margin")
        read_access_plot(terms, model_corners, options.out / "read_access.png")
        margins_plot(margins, rsnm_corners, write_corners, options.out / "margins.png")
        nominal = next(Path(folder) / "butterfly_nominal.dat" for folder in sorted(
            run for folder in options.margins for run in Path(folder).iterdir()
            if (run / "header.spice").is_file() and run_conditions(run) == (1.08, 27.0)))
        butterfly_plot(nominal, options.out / "butterfly.png")
        histogram_plot(bitcell / "spec/bitcell", "tt", options.out / "rsnm_histogram.png")
    except (MeasureError, OSError, StopIteration, ValueError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
