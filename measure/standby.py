"""Figures of the standby bench: the settled power-down current and the data that it holds."""

import re
import sys

import numpy as np

from stimulus import plans, sources

from .waves import MeasureError, post, read_last_point, read_log, read_raw, refuse_fallback, run_folder

PINS = ["clk", "ce", "we", "a3", "a2", "a1", "a0", *(f"d{bit}" for bit in range(7, -1, -1)), "pd", "ret"]


def current_na(point):
    """Current into VDD, VDDA and every input pin. A pin counts whichever way its current flows."""
    supplies = -point["i(vdd)"] - point["i(vdda)"]
    pins = sum(abs(point[f"i(v.xharness.vsense_{pin})"]) for pin in PINS)
    return supplies * 1e9, pins * 1e9


def cells_lost(point, contents, vdd_array):
    """Cells whose two nodes no longer differ by half the array supply in the stored direction."""
    lost = 0
    for row, word in enumerate(contents):
        for bit in range(plans.BITS):
            difference = point[f"v({sources.cell_node(bit, row, 'q')})"] - point[f"v({sources.cell_node(bit, row, 'qb')})"]
            if (difference if word >> bit & 1 else -difference) < vdd_array / 2:
                lost += 1
    return lost


def level_points(run):
    """Indices of the point with the inputs high, the last before they fall, and of the last point,
    with the inputs low, from CE's source, which the bench saves."""
    inputs = run["v(ce_source)"]
    top = float(np.max(inputs))
    if top < 0.5:
        raise MeasureError("the inputs never stand high")
    high = np.nonzero(inputs >= top * (1 - 1e-6))[0]
    if high[0] != 0 or np.any(np.diff(high) != 1):
        raise MeasureError("the inputs are not high from the start in one stretch")
    if inputs[-1] > 0.1 * top:
        raise MeasureError("the inputs do not end low")
    return int(high[-1]), len(inputs) - 1


def at(run, index):
    return {name: float(values[index]) for name, values in run.items()}


def settled_points(run):
    """The points with the inputs high and low of the run from the settled state, and how far the current
    with the inputs low still moved over the second half of its stretch, in percent."""
    high, low = level_points(run)
    time = run["time"]
    middle = int(np.searchsorted(time, (time[high] + time[low]) / 2))
    end, half_way = (sum(current_na(at(run, index))) for index in (low, middle))
    return at(run, high), at(run, low), (end - half_way) / end * 100


def collapsed_start(log_text):
    """True where the bench started from the collapsed periphery, as its log says."""
    flag = re.search(r"^collapsed_start = ([01])\s*$", log_text, re.M)
    if not flag:
        raise MeasureError("the run log does not say whether the bench started from the collapsed periphery")
    return flag.group(1) == "1"


def refuse_stop(log_text):
    """A transient that stopped short leaves its last point anywhere in the run."""
    if re.search(r"timestep too small|simulation\(s\) aborted", log_text, re.I):
        raise MeasureError("a transient of the bench stopped short")


def figures(high, low, log_text):
    refuse_fallback(log_text)
    refuse_stop(log_text)
    contents = [plans.pattern(address) for address in range(plans.WORDS)]
    found = {}
    for name, point in (("high", high), ("low", low)):
        supplies, pins = current_na(point)
        found[f"idd_inputs_{name}_na"] = supplies + pins
        found[f"pins_inputs_{name}_na"] = pins
        found[f"cells_lost_inputs_{name}"] = cells_lost(point, contents, point["v(vdda)"])
        found[f"vddp_inputs_{name}_mv"] = point["v(xdut.vddp)"] * 1e3
    found["idd_na"] = max(found["idd_inputs_high_na"], found["idd_inputs_low_na"])
    found["cells_lost"] = found["cells_lost_inputs_high"] + found["cells_lost_inputs_low"]
    return found


def settling(point):
    """The 500 us run from power-down entry: its current and data at the last point."""
    contents = [plans.pattern(address) for address in range(plans.WORDS)]
    supplies, pins = current_na(point)
    return {"idd_settling_na": supplies + pins, "pins_settling_na": pins,
            "cells_lost_settling": cells_lost(point, contents, point["v(vdda)"]),
            "vddp_settling_mv": point["v(xdut.vddp)"] * 1e3}


def main(arguments):
    def compute():
        folder = run_folder()
        log_text = read_log(folder)
        if arguments == ["settling"]:
            return settling(read_last_point(folder / "standby_settling.raw"))
        if arguments:
            raise MeasureError(f"unknown arguments {arguments}")
        if collapsed_start(log_text):
            return figures(read_last_point(folder / "standby_high.raw"), read_last_point(folder / "standby_low.raw"),
                           log_text)
        high, low, drift = settled_points(read_raw(folder / "standby.raw"))
        return figures(high, low, log_text) | {"drift_inputs_low_pct": drift}
    return post("standby", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
