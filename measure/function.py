"""Wrong bits of the macro's function bench, from the table that its deck writes (function.dat)."""

import os
import sys

from stimulus import plans

from .macro import read_cycles, wrong
from .waves import MeasureError, post, read_table, run_folder


def figures(table, vdd):
    plan = plans.function()
    results = read_cycles(plan, table, vdd)
    reads = sum(1 for result in results if result["cycle"].phase == "function" and result["cycle"].expect is not None)
    if not reads:
        raise MeasureError("the plan holds no checked read")
    return {"errors": wrong(results, ("function",)), "reads": reads}


def main():
    return post("function", lambda: figures(read_table(run_folder() / "function.dat"), float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
