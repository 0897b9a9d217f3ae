"""Figures of the wake benches, each a release from the fully collapsed power-down state: 'late' releases PD
just after a CLK rise and reads, 'edge' releases it at the port rule's limit and writes first, and 'retention'
does the same from retention with VSSA at the clamp level."""

import os
import sys

import numpy as np

from stimulus import plans

from .macro import read_cycles, wake_cycles, wrong
from .standby import cells_lost
from .waves import MeasureError, post, read_printed, read_table, run_folder, settled_start


def final_contents(plan):
    """The array after every cycle of the plan, as the port rules say; a cycle before the release is asleep."""
    memory = plans.Memory(plan.contents)
    for cycle in plan.cycles:
        memory.clock(cycle, plan.release is not None and cycle.rise < plan.release)
    return memory.words


SCENARIOS = {"late": lambda: plans.wake("late"), "edge": lambda: plans.wake("edge"), "retention": plans.retention_wake}
TABLES = {"late": "wake.dat", "edge": "wake.dat", "retention": "retention_wake.dat"}


def figures(scenario, table, cells, vdd):
    plan = SCENARIOS[scenario]()
    results = read_cycles(plan, table, vdd)
    supply = cells["v(vdda)"] - (cells["v(xdut.vssa)"] if scenario == "retention" else 0.0)
    found = {"bits_lost": cells_lost(cells, final_contents(plan), supply)}
    if scenario == "edge":
        found["first_write_errors"] = wrong(results, ("first",), both=False)
    else:
        found["wake_cycles"] = wake_cycles(results, plan)
    if scenario == "retention":
        first = results[0]["rise"]
        found["vssa_at_first_rise_mv"] = float(np.interp(first, table["time"], table["v(xdut.vssa)"])) * 1e3
    return found


def main(arguments):
    def compute():
        if len(arguments) != 1 or arguments[0] not in SCENARIOS:
            raise MeasureError(f"give the scenario, one of {', '.join(SCENARIOS)}, not {arguments}")
        folder = run_folder()
        settled_start(folder)
        return figures(arguments[0], read_table(folder / TABLES[arguments[0]]), read_printed(folder / "cells.txt"),
                       float(os.environ["SIGNOFF_VDD"]))
    return post("wake", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
