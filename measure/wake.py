"""Figures of the wake benches, each a release from the fully collapsed power-down state: 'late' releases PD
just after a CLK rise and reads, 'edge' releases it at the port rule's limit and writes first."""

import os
import sys


from stimulus import plans

from .macro import read_cycles, wake_cycles, wrong
from .standby import cells_lost
from .waves import MeasureError, post, read_printed, read_table, run_folder, settled_start


def final_contents(plan):
    """The array after every cycle of the plan, as the port rules say."""
    memory = plans.Memory(plan.contents)
    for cycle in plan.cycles:
        memory.clock(cycle, cycle.rise < plan.release)
    return memory.words


def figures(scenario, table, cells, vdd):
    plan = plans.wake(scenario)
    results = read_cycles(plan, table, vdd)
    found = {"bits_lost": cells_lost(cells, final_contents(plan), cells["v(vdda)"])}
    if scenario == "late":
        found["wake_cycles"] = wake_cycles(results, plan)
    else:
        found["first_write_errors"] = wrong(results, ("first",), both=False)
    return found


def main(arguments):
    def compute():
        if len(arguments) != 1 or arguments[0] not in ("late", "edge"):
            raise MeasureError(f"give the scenario, late or edge, not {arguments}")
        folder = run_folder()
        settled_start(folder)
        return figures(arguments[0], read_table(folder / "wake.dat"), read_printed(folder / "cells.txt"),
                       float(os.environ["SIGNOFF_VDD"]))
    return post("wake", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
