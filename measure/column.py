"""Figures of the column bench, from its transient (column.dat) and its sweep of a lone read inverter (trip.dat)."""

import os
import sys

import numpy as np

from stimulus import plans

from .margins import read_columns
from .readout import BEFORE_RISE
from .waves import MeasureError, crossings, first_between, post, read_table, run_folder, settled_start, value_at

BITLINE = "v(xcolumn.bl)"
SENSE = "v(xtrip.sense)"


def trip_point(bitline, sense, vdd):
    """BL at which the read inverter's output falls through half supply."""
    bitline, sense = np.asarray(bitline, float), np.asarray(sense, float)
    if np.any(np.diff(bitline) <= 0):
        raise MeasureError("the trip sweep does not move BL steadily up")
    found = crossings(bitline, sense, vdd / 2, "fall")
    if found.size != 1:
        raise MeasureError(f"the read inverter crosses half supply {found.size} times in its sweep, once expected")
    return float(found[0])


def read_cycles(plan, table, vdd):
    """Per cycle: the bits on Q where the macro bench samples them, and for a read the word line's rise
    and fall through half supply and the last time Q crossed half supply before the next rise."""
    time, q = table["time"], table["v(q)"]
    found = []
    for index, cycle in enumerate(plan.cycles):
        following = plan.cycles[index + 1].rise if index + 1 < len(plan.cycles) else plan.stop
        result = {"cycle": cycle, "at_fall": int(value_at(time, q, cycle.fall) > vdd / 2),
                  "before_next": int(value_at(time, q, following - BEFORE_RISE) > vdd / 2)}
        if cycle.ce and not cycle.we:
            word_line = table[f"v(wl{cycle.address})"]
            up = first_between(crossings(time, word_line, vdd / 2, "rise"), cycle.rise, following)
            down = None if up is None else first_between(crossings(time, word_line, vdd / 2, "fall"), up, following)
            if down is None:
                raise MeasureError(f"word line {cycle.address} does not rise and fall in the read at {cycle.rise * 1e9:.1f} ns")
            moved = np.concatenate([crossings(time, q, vdd / 2, edge) for edge in ("rise", "fall")])
            moved = moved[(moved > up) & (moved < following)]
            result |= {"word_line": (up, down), "q_moved": float(moved.max()) if moved.size else None}
        found.append(result)
    return found


def errors(results):
    total = 0
    for result in results:
        expect = result["cycle"].expect
        if expect is not None:
            total += (result["at_fall"] != expect) + (result["before_next"] != expect)
    return total


def read_time(results):
    """Word line rise to Q's last crossing, worst over the reads. Every read flips Q, so a read that
    never moved it has no time and fails the measurement."""
    reads = [result for result in results if "word_line" in result]
    if not reads:
        raise MeasureError("the run holds no read")
    stuck = [result["cycle"] for result in reads if result["q_moved"] is None]
    if stuck:
        where = ", ".join(f"word {cycle.address} at {cycle.rise * 1e9:.0f} ns" for cycle in stuck[:4])
        raise MeasureError(f"Q did not move in {len(stuck)} of {len(reads)} reads ({where})")
    return max(result["q_moved"] - result["word_line"][0] for result in reads)


def lowest_one(time, bitline, results):
    """The lowest BL over every read of a 1."""
    # a 1 is read from the word line's rise through half supply to its fall through half supply, the
    # span over which LE holds the read latch open
    lowest = None
    for result in results:
        if "word_line" not in result or result["cycle"].expect != 1:
            continue
        start, stop = result["word_line"]
        inside = bitline[(time > start) & (time < stop)]
        ends = np.interp([start, stop], time, bitline)
        low = float(min(ends.min(), inside.min(initial=np.inf)))
        lowest = low if lowest is None else min(lowest, low)
    if lowest is None:
        raise MeasureError("the run holds no read of a 1")
    return lowest


def figures(table, sweep, vdd, plan=None):
    plan = plan or plans.column()
    if table["time"][-1] < plan.stop - BEFORE_RISE:
        raise MeasureError(f"the run stops at {table['time'][-1] * 1e9:.1f} ns, before the plan's end")
    results = read_cycles(plan, table, vdd)
    wrong = errors(results)
    try:
        read = read_time(results)
    except MeasureError as error:
        raise MeasureError(f"{error}, {wrong} bits read wrong") from None
    trip = trip_point(*sweep, vdd)
    return {
        "errors": wrong,
        "read_one_margin_mv": (lowest_one(table["time"], table[BITLINE], results) - trip) * 1e3,
        "read_ns": read * 1e9,
        "trip_mv": trip * 1e3,
    }


def main():
    def compute():
        folder = run_folder()
        settled_start(folder)
        table = read_table(folder / "column.dat", ["v(q)", BITLINE, *(f"v(wl{row})" for row in range(plans.WORDS))])
        sweep = read_columns(folder / "trip.dat", ["v-sweep", SENSE])
        return figures(table, sweep, float(os.environ["SIGNOFF_VDD"]))
    return post("column", compute)


if __name__ == "__main__":
    sys.exit(main())
