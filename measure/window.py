"""Figures of the input window bench: a write and a read whose inputs hold their values only inside a
window about the CLK rise."""

import os
import sys

from stimulus import plans

from . import readout
from .macro import read_cycles
from .pd_rules import window_state
from .waves import post, read_table, run_folder


def figures(table, vdd):
    found = plans.input_window()
    write, again, other = read_cycles(found, table, vdd)
    return {
        "word_state": window_state(again["at_fall"], found.contents[write["cycle"].address], write["cycle"].data),
        "other_errors": readout.wrong_bits(other["at_fall"], other["cycle"].expect),
    }


def main():
    def compute():
        return figures(read_table(run_folder() / "input_window.dat"), float(os.environ["SIGNOFF_VDD"]))
    return post("input_window", compute)


if __name__ == "__main__":
    sys.exit(main())
