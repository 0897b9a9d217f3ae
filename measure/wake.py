"""Figures of the wake bench: two releases from the settled power-down state."""

import os
import sys

from . import sequence
from .macro import read_cycles, wake_cycles, wrong
from .waves import MeasureError, read_table, run_folder


def figures(table, vdd):
    edge = read_cycles(sequence.wake("edge"), table, vdd, "edge_")
    late_plan = sequence.wake("late")
    late = read_cycles(late_plan, table, vdd, "late_")
    return {
        "wake_cycles": wake_cycles(late, late_plan),
        "first_write_errors": wrong(edge, ("first",), both=False),
        "bits_lost": wrong(edge, ("final",), both=False) + wrong(late, ("final",), both=False),
    }


def main():
    try:
        values = figures(read_table(run_folder() / "wake.dat"), float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError) as error:
        print(f"wake post: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
