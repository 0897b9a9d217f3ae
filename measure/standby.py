"""Figures of the standby bench: the settled power-down current and the data that it holds."""

import re
import sys

from stimulus import plans, sources

from .waves import MeasureError, post, read_last_point, read_log, refuse_fallback, run_folder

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


def case_logs(log_text):
    """The run log of each input level, (high, low), split at the bench's case markers."""
    before, marker, low = log_text.partition("start of inputs low")
    if not marker or "start of inputs high" not in before:
        raise MeasureError("the run log holds no case markers of the standby bench")
    return before.split("start of inputs high", 1)[1], low


def collapsed_fallback(text, name):
    """1 where the level's settled point failed and the collapsed start stands in, else 0. Refused where
    ngspice's transient fallback gave the point that the figure comes from."""
    flag = re.search(rf"^fallback_{name} = ([01])\s*$", text, re.M)
    if not flag:
        raise MeasureError(f"the run log does not say whether inputs {name} fell back to the collapsed start")
    if flag.group(1) == "1":
        refuse_fallback(text[flag.end():])
        return 1
    refuse_fallback(text)
    return 0


def figures(high, low, log_text):
    contents = [plans.pattern(address) for address in range(plans.WORDS)]
    found = {}
    for (name, point), text in zip((("high", high), ("low", low)), case_logs(log_text)):
        supplies, pins = current_na(point)
        found[f"idd_inputs_{name}_na"] = supplies + pins
        found[f"pins_inputs_{name}_na"] = pins
        found[f"cells_lost_inputs_{name}"] = cells_lost(point, contents, point["v(vdda)"])
        found[f"vddp_inputs_{name}_mv"] = point["v(xdut.vddp)"] * 1e3
        found[f"fallback_inputs_{name}"] = collapsed_fallback(text, name)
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
        return figures(read_last_point(folder / "standby_high.raw"), read_last_point(folder / "standby_low.raw"),
                       log_text)
    return post("standby", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
