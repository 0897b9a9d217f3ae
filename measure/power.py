"""Read errors of the power bench, so that its power figure belongs to a working macro."""

import os
import sys

from stimulus import plans

from .macro import read_cycles, wrong
from .waves import post, read_table, run_folder


def main():
    def compute():
        results = read_cycles(plans.power(), read_table(run_folder() / "power.dat"), float(os.environ["SIGNOFF_VDD"]))
        return {"errors": wrong(results, ("power",), both=False)}
    return post("power", compute)


if __name__ == "__main__":
    sys.exit(main())
