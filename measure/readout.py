"""Q words, wrong bits, read access and wake-up count, taken from the Q pins of a whole-macro run."""

import numpy as np

from .waves import MeasureError, crossings, value_at

BEFORE_RISE = 50e-12


def wrong_bits(word, expected):
    return bin((word ^ expected) & 0xFF).count("1")


def word_at(time, q_pins, moment, vdd):
    """The word on Q at one moment, bit k from q_pins[k], a 1 above half supply."""
    if len(q_pins) != 8:
        raise MeasureError(f"{len(q_pins)} Q pins given, 8 expected")
    return sum(1 << bit for bit, values in enumerate(q_pins) if value_at(time, values, moment) > vdd / 2)


def access_time(time, q_pins, rise, fall, vdd):
    """CLK rise to the last half-supply crossing of any Q bit before CLK fall, glitches included; None if Q never moved."""
    last = None
    for values in q_pins:
        for edge in ("rise", "fall"):
            moments = crossings(time, values, vdd / 2, edge)
            moments = moments[(moments > rise) & (moments <= fall)]
            if moments.size and (last is None or moments[-1] > last):
                last = float(moments[-1])
    return None if last is None else last - rise


def clock_edges(time, clk, cycles, vdd, window=2e-9):
    """The measured (rise, fall) of each planned cycle, matched to the CLK pin's half-supply crossings."""
    rises, falls = crossings(time, clk, vdd / 2, "rise"), crossings(time, clk, vdd / 2, "fall")
    found = []
    for cycle in cycles:
        near_rise = rises[np.abs(rises - cycle.rise) < window]
        near_fall = falls[np.abs(falls - cycle.fall) < window]
        if near_rise.size != 1 or near_fall.size != 1:
            raise MeasureError(f"CLK has {near_rise.size} rises and {near_fall.size} falls near the cycle at {cycle.rise:.4g} s")
        found.append((float(near_rise[0]), float(near_fall[0])))
    if len(rises) != len(cycles):
        raise MeasureError(f"CLK rose {len(rises)} times, {len(cycles)} cycles planned")
    return found


def wake_count(reads, address):
    """Cycles from PD release to the first correct read of one address, counting from 1.

    reads holds (address, word read, word expected) for every cycle after the release, in order.
    """
    for number, (read, word, expected) in enumerate(reads, 1):
        if read == address and word == expected:
            return number
    raise MeasureError(f"none of {len(reads)} cycles after release read word {address} correctly")
