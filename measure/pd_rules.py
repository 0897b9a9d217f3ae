"""Figures of the two port-rule benches of PD: the clock stopped high, and PD's window about a write."""

import os
import sys

import numpy as np

from stimulus import plans

from . import readout
from .macro import read_cycles, wrong
from .standby import cells_lost
from .waves import MeasureError, crossings, post, read_printed, read_table, run_folder

OLD, NEW, MIXED = 0, 1, 2


def stopped_figures(table, cells, vdd):
    plan = plans.stopped_high()
    results = read_cycles(plan, table, vdd)
    stopped = results[0]
    time = table["time"]
    taken = crossings(time, table["v(xdut.pdc)"], vdd / 2, "rise")
    if not taken.size:
        raise MeasureError("PDC never rose, so PD was never taken")
    pins = [table[f"v(q{bit})"] for bit in range(plans.BITS)]
    middle = (stopped["fall"] + plan.release) / 2
    return {
        "stopped_errors": readout.wrong_bits(stopped["at_fall"], stopped["cycle"].expect),
        "pd_taken_after_fall_ps": (taken[0] - stopped["fall"]) * 1e12,
        "q_high_asleep": bin(readout.word_at(time, pins, middle, vdd)).count("1"),
        "final_errors": wrong(results, ("final",), both=False),
        "bits_lost": cells_lost(cells, plan.contents, cells["v(vdda)"]),
    }


def window_state(word, old, new):
    """OLD or NEW where the word read is one of them, else MIXED."""
    return OLD if word == old else NEW if word == new else MIXED


def window_figures(table, vdd):
    plan = plans.pd_window()
    results = read_cycles(plan, table, vdd)
    write, again, other = results
    old = plan.contents[write["cycle"].address]
    time, word_line = table["time"], table[f"v(xdut.wl{write['cycle'].address})"]
    during = (time >= write["rise"]) & (time <= write["fall"] + 1e-9)
    if not np.any(during):
        raise MeasureError("no point of the run lies in the write cycle")
    return {
        "word_state": window_state(again["at_fall"], old, write["cycle"].data),
        "other_errors": readout.wrong_bits(other["at_fall"], other["cycle"].expect),
        "wl_peak_mv": float(word_line[during].max()) * 1e3,
    }


def main(arguments):
    def compute():
        vdd = float(os.environ["SIGNOFF_VDD"])
        if arguments == ["stopped"]:
            folder = run_folder()
            return stopped_figures(read_table(folder / "stopped_high.dat"), read_printed(folder / "cells.txt"), vdd)
        if arguments == ["window"]:
            return window_figures(read_table(run_folder() / "pd_window.dat"), vdd)
        raise MeasureError(f"give stopped or window, not {arguments}")
    return post("pd_rules", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
