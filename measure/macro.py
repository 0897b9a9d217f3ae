"""Figures of the macro bench, from the table that its deck writes (macro.dat)."""

import os
import sys

import numpy as np

from stimulus import plans

from . import readout
from .race import race_margins
from .waves import MeasureError, post, read_table, run_folder

BEFORE_PD = ("read", "hold")
READ_SETTLING = 0.5e-9


def read_cycles(plan, table, vdd):
    """Per cycle: measured edges, the word on Q at CLK fall and just before the next rise, and the access time."""
    time, clk = table["time"], table["v(clk)"]
    pins = [table[f"v(q{bit})"] for bit in range(plans.BITS)]
    edges = readout.clock_edges(time, clk, plan.cycles, vdd)
    found = []
    for index, (cycle, (rise, fall)) in enumerate(zip(plan.cycles, edges)):
        following = edges[index + 1][0] if index + 1 < len(edges) else min(fall + plans.HIGH, time[-1])
        at_fall = readout.word_at(time, pins, fall, vdd)
        before_next = readout.word_at(time, pins, following - readout.BEFORE_RISE, vdd)
        access = readout.access_time(time, pins, rise, fall, vdd) if cycle.access else None
        found.append({"cycle": cycle, "rise": rise, "fall": fall, "at_fall": at_fall, "before_next": before_next, "access": access})
    return found


def wrong(results, phases, both=True):
    total = 0
    for result in results:
        cycle = result["cycle"]
        if cycle.phase in phases and cycle.expect is not None:
            total += readout.wrong_bits(result["at_fall"], cycle.expect)
            if both:
                total += readout.wrong_bits(result["before_next"], cycle.expect)
    return total


def access_figures(results, phases):
    reads = [result for result in results if result["cycle"].access and result["cycle"].phase in phases]
    measured = [result["access"] for result in reads if result["access"] is not None]
    if not measured:
        raise MeasureError("no read moved Q, so no access time was measured")
    return max(measured), len(measured), len(reads)


def highest_in_reads(time, values, results):
    """The highest value from the CLK rise of any read to its word line's fall, which ends within the
    read settling time after CLK falls."""
    reads = np.zeros(time.size, dtype=bool)
    for result in results:
        if result["cycle"].ce and not result["cycle"].we:
            reads |= (time >= result["rise"]) & (time <= result["fall"] + READ_SETTLING)
    if not reads.any():
        raise MeasureError("no point of the run lies in a read")
    return float(values[reads].max())


def wake_errors(results, plan):
    """Wrong bits in the wake-up reads after the first correct read that the wake-up count finds, at the CLK
    fall and before the next rise: once the macro has woken, every read counts."""
    after = [result for result in results if result["rise"] > plan.release]
    return sum(readout.wrong_bits(result["at_fall"], result["cycle"].expect)
               + readout.wrong_bits(result["before_next"], result["cycle"].expect)
               for result in after[wake_cycles(results, plan):] if result["cycle"].phase == "wake")


def wake_cycles(results, plan):
    after = [result for result in results if result["rise"] > plan.release]
    reads = [(result["cycle"].address if result["cycle"].ce and not result["cycle"].we else None,
              result["at_fall"], result["cycle"].expect) for result in after]
    wake_word = next(result["cycle"].address for result in after if result["cycle"].phase == "wake")
    return readout.wake_count(reads, wake_word)


def figures(table, vdd, plan=None):
    plan = plan or plans.macro()
    results = read_cycles(plan, table, vdd)
    access, measured, reads = access_figures(results, (*BEFORE_PD, "final"))
    vtn, pchb_level = float(table["v(vtn)"][0]), float(table["v(vtp)"][0])
    edges = [(result["rise"], result["fall"]) for result in results]
    off, on = race_margins(table["time"], edges, table["v(xdut.pchb)"], pchb_level, table["wlmax"],
                           [table["v(xdut.le)"], table["v(xdut.wen)"]], vtn)
    if off is None or on is None:
        raise MeasureError("no word line fired, so the race margins are undefined")
    entry = next(result for result in results if result["cycle"].phase == "entry")
    time = table["time"]
    asleep = (time > entry["fall"] + 1e-9) & (time < plan.release)
    late = wake_errors(results, plan)
    return {
        "errors": wrong(results, BEFORE_PD) + late,
        "wake_errors": late,
        "read_access_ns": access * 1e9,
        "reads_timed": measured,
        "reads_total": reads,
        "wake_cycles": wake_cycles(results, plan),
        "bits_lost": wrong(results, ("final",), both=False),
        "pch_off_margin_ps": off * 1e12,
        "pch_on_margin_ps": on * 1e12,
        "pd_wl_peak_mv": float(table["wlmax"][asleep].max()) * 1e3,
        "vssa_read_mv": highest_in_reads(time, table["v(xdut.vssa)"], results) * 1e3,
        "vtn_mv": vtn * 1e3,
        "pchb_level_mv": pchb_level * 1e3,
    }


def main():
    return post("macro", lambda: figures(read_table(run_folder() / "macro.dat"), float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
