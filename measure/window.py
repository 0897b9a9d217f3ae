"""The input window bench: a write and a read whose inputs hold their values only from input_setup before
to input_hold after the CLK rise, deck parameters, and the complement of that value outside."""

import os
import sys

from . import readout, sequence
from .macro import read_cycles
from .pd_rules import window_state
from .waves import MeasureError, post, read_table, run_folder

WORD = sequence.WINDOW_WORD


def plan():
    """Write the complement of one word, read it back, then read the complementary address in full."""
    start = [sequence.pattern(address) for address in range(sequence.WORDS)]
    memory = sequence.Memory(start)
    write = sequence._write(sequence.FIRST_RISE, WORD, sequence.complement(start[WORD]), memory, "window", check=False)
    read = sequence._read(write.rise + sequence.PERIOD, WORD, memory, "window")
    other = sequence._read(read.rise + sequence.PERIOD, sequence.WORDS - 1 - WORD, memory, "window")
    return sequence.Sequence("input_window", [write, read, other], start, [], other.rise + sequence.PERIOD)


def sources(plan):
    """One PWL source a pin. In the first two cycles each input holds its value only from the rise less
    input_setup to the rise plus input_hold, and its complement outside; the last cycle keeps the bench's
    own setup and hold."""
    found = {name: edges for name, edges in sequence.edges(plan).items() if name in ("clk", "pd")}
    lines = [sequence.pwl(name, edges) for name, edges in found.items()]
    last = plan.cycles[-1]
    for pin in sequence.INPUTS:
        levels = [plan.inputs(cycle)[pin] for cycle in plan.cycles]
        moments = []
        for index, cycle in enumerate(plan.cycles[:-1]):
            moments.append((f"{cycle.rise:.6g}-input_setup", levels[index]))
            moments.append((f"{cycle.rise:.6g}+input_hold", 1 - levels[index]))
        moments.append((f"{last.rise - sequence.SETUP:.6g}", levels[-1]))
        points, level = ["0", sequence._level(1 - levels[0])], 1 - levels[0]
        for moment, new in moments:
            if new == level:
                continue
            points += [f"{{{moment}}}", sequence._level(level), f"{{{moment}+{sequence.RAMP:.6g}}}", sequence._level(new)]
            level = new
        lines.append(f"v{pin}_source {pin}_source 0 pwl({' '.join(points)})")
    return lines


def deck():
    found = plan()
    lines = ["* input window stimulus, written by measure/sequence.py", f".param tstop={sequence._picoseconds(found.stop)}",
             *sources(found), *sequence.initial_data(found.contents)]
    return "\n".join(lines) + "\n"


def figures(table, vdd):
    found = plan()
    write, again, other = read_cycles(found, table, vdd)
    return {
        "word_state": window_state(again["at_fall"], found.contents[WORD], write["cycle"].data),
        "other_errors": readout.wrong_bits(other["at_fall"], other["cycle"].expect),
    }


def main():
    def compute():
        return figures(read_table(run_folder() / "input_window.dat"), float(os.environ["SIGNOFF_VDD"]))
    return post("input_window", compute)


if __name__ == "__main__":
    sys.exit(main())
