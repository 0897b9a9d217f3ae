"""Read errors of the power bench, so that its power figure belongs to a working macro."""

import os
import sys

from . import sequence
from .macro import read_cycles, wrong
from .waves import MeasureError, read_table, run_folder


def main():
    try:
        table = read_table(run_folder() / "power.dat")
        results = read_cycles(sequence.power(), table, float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError) as error:
        print(f"power post: {error}", file=sys.stderr)
        return 1
    print(f"errors = {wrong(results, ('power',), both=False)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
