"""Figures of the modes bench: RET toggled in operation and in power-down, two entries into retention and
two releases, every cell's nodes at the end, and the order of the word lines and the footer on entry."""

import os
import sys

import numpy as np

from stimulus import plans

from .macro import highest_in_reads, read_cycles, wrong
from .standby import cells_lost
from .wake import final_contents
from .waves import MeasureError, crossings, first_between, last_between, post, read_printed, read_table, run_folder


def level_at(pin_edges, moment):
    """The level of a pin with (time, level) edges at a moment, low before its first edge."""
    level = 0
    for time, new in pin_edges:
        if time > moment:
            break
        level = new
    return level


def entry_order(time, word_line, footer_gate, vtn, entries):
    """For each entry, the footer's gate below Vtn less the fall through Vtn of the last word line that rose
    before the entry. A gate already low when that word line rose counts from the rise, so a footer that
    turns off under a live word line gives a negative figure. The lowest is returned."""
    gate_falls = crossings(time, footer_gate, vtn, "fall")
    line_rises = crossings(time, word_line, vtn, "rise")
    line_falls = crossings(time, word_line, vtn, "fall")
    found = []
    for entered in entries:
        rise = last_between(line_rises, time[0], entered)
        if rise is None:
            raise MeasureError(f"no word line rose before the entry at {entered * 1e9:.2f} ns")
        fall = first_between(line_falls, rise, time[-1])
        if fall is None:
            raise MeasureError(f"the word line that rose at {rise * 1e9:.2f} ns never fell")
        if np.interp(rise, time, footer_gate) < vtn:
            gate = rise
        else:
            gate = first_between(gate_falls, rise, time[-1])
        if gate is None:
            raise MeasureError(f"the footer's gate never fell through Vtn after the entry at {entered * 1e9:.2f} ns")
        found.append(gate - fall)
    return min(found)


def figures(table, cells, vdd):
    plan = plans.modes()
    results = read_cycles(plan, table, vdd)
    entries = [moment for moment, level in plan.pd if level and level_at(plan.ret, moment)]
    if not entries:
        raise MeasureError("the plan enters retention nowhere")
    time = table["time"]
    vtn = float(table["v(vtn)"][0])
    return {
        "errors": wrong(results, ("operate",)) + wrong(results, ("entry",), both=False),
        "bits_lost": cells_lost(cells, final_contents(plan), cells["v(vdda)"]),
        "entry_order_ps": entry_order(time, table["wlmax"], table["v(xdut.xfooter_footer_on)"], vtn, entries) * 1e12,
        "vssa_read_mv": highest_in_reads(time, table["v(xdut.vssa)"], results) * 1e3,
    }


def main():
    def compute():
        folder = run_folder()
        return figures(read_table(folder / "modes.dat"), read_printed(folder / "cells.txt"), float(os.environ["SIGNOFF_VDD"]))
    return post("modes", compute)


if __name__ == "__main__":
    sys.exit(main())
