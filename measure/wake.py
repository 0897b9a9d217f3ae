"""Figures of the wake benches, each a release from the settled power-down state: 'late' releases PD
just after a CLK rise and reads, 'edge' releases it at the port rule's limit and writes first."""

import os
import sys

from . import sequence
from .macro import read_cycles, wake_cycles, wrong
from .waves import MeasureError, read_table, run_folder


def figures(scenario, table, vdd):
    plan = sequence.wake(scenario)
    results = read_cycles(plan, table, vdd)
    found = {"bits_lost": wrong(results, ("final",), both=False)}
    if scenario == "late":
        found["wake_cycles"] = wake_cycles(results, plan)
    else:
        found["first_write_errors"] = wrong(results, ("first",), both=False)
    return found


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0] not in ("late", "edge"):
            raise MeasureError(f"give the scenario, late or edge, not {arguments}")
        folder = run_folder()
        values = figures(arguments[0], read_table(folder / "wake.dat"), float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError) as error:
        print(f"wake post: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
