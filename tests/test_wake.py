import numpy as np
import pytest

from measure import sequence, wake
from measure.waves import MeasureError

VDD = 1.2
STEP = 50e-12


def table(plan, corrupt=None):
    """CLK as planned, and Q taking each read's word 0.7 ns after the rise, as a good macro does."""
    time = np.arange(0.0, plan.stop, STEP)
    clk = np.zeros_like(time)
    word = np.zeros(time.size, dtype=int)
    held = 0
    for index, cycle in enumerate(plan.cycles):
        clk[(time >= cycle.rise) & (time < cycle.fall)] = VDD
        if cycle.expect is not None and cycle.ce and not cycle.we:
            held = cycle.expect
            if corrupt == index:
                held ^= 0x10
        word[time >= cycle.rise + 0.7e-9] = held
    found = {"time": time, "v(clk)": clk}
    for bit in range(sequence.BITS):
        found[f"v(q{bit})"] = np.where(word >> bit & 1, VDD, 0.0)
    return found


def test_a_good_release_just_after_a_rise():
    found = wake.figures("late", table(sequence.wake("late")), VDD)
    assert found == {"bits_lost": 0, "wake_cycles": 1}


def test_a_good_first_write():
    found = wake.figures("edge", table(sequence.wake("edge")), VDD)
    assert found == {"bits_lost": 0, "first_write_errors": 0}


def test_a_first_write_that_was_dropped_is_counted():
    plan = sequence.wake("edge")
    readback = next(index for index, cycle in enumerate(plan.cycles) if cycle.phase == "first" and not cycle.we)
    assert wake.figures("edge", table(plan, corrupt=readback), VDD)["first_write_errors"] == 1


def test_a_slow_wake_counts_cycles_and_a_lost_bit_counts_once():
    plan = sequence.wake("late")
    first_read = next(index for index, cycle in enumerate(plan.cycles) if cycle.phase == "wake")
    assert wake.figures("late", table(plan, corrupt=first_read), VDD)["wake_cycles"] == 2
    last = len(plan.cycles) - 1
    assert wake.figures("late", table(plan, corrupt=last), VDD)["bits_lost"] == 1


def test_a_missing_clock_and_a_wrong_scenario_fail(monkeypatch, tmp_path):
    broken = table(sequence.wake("late"))
    broken["v(clk)"] = np.zeros_like(broken["time"])
    with pytest.raises(MeasureError):
        wake.figures("late", broken, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert wake.main(["early"]) == 1
    assert wake.main(["late"]) == 1

