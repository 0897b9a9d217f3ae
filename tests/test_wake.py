import numpy as np
import pytest

from measure import wake
from measure.waves import MeasureError
from stimulus import plans, sources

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
    for bit in range(plans.BITS):
        found[f"v(q{bit})"] = np.where(word >> bit & 1, VDD, 0.0)
    return found


def cells(plan, flipped=()):
    """Every cell's two nodes at the end of a good run, with the (row, bit) cells in flipped the wrong way."""
    found = {"v(vdda)": VDD}
    for row, word in enumerate(wake.final_contents(plan)):
        for bit in range(plans.BITS):
            value = (word >> bit & 1) ^ ((row, bit) in flipped)
            found[f"v({sources.cell_node(bit, row, 'q')})"] = VDD * value
            found[f"v({sources.cell_node(bit, row, 'qb')})"] = VDD * (1 - value)
    return found


def test_a_good_release_just_after_a_rise():
    plan = plans.wake("late")
    found = wake.figures("late", table(plan), cells(plan), VDD)
    assert found == {"bits_lost": 0, "wake_cycles": 1}


def test_a_good_first_write():
    plan = plans.wake("edge")
    found = wake.figures("edge", table(plan), cells(plan), VDD)
    assert found == {"bits_lost": 0, "first_write_errors": 0}


def test_the_first_write_is_kept_in_the_final_contents():
    plan = plans.wake("edge")
    write = plan.cycles[0]
    assert wake.final_contents(plan)[write.address] == write.data
    assert wake.final_contents(plan)[write.address] != plan.contents[write.address]


def test_the_write_while_asleep_is_not_in_the_final_contents():
    plan = plans.wake("late")
    assert wake.final_contents(plan) == plan.contents


def test_flipped_cells_are_counted_and_a_missing_cell_fails():
    plan = plans.wake("late")
    assert wake.figures("late", table(plan), cells(plan, {(0, 0), (15, 7)}), VDD)["bits_lost"] == 2
    missing = cells(plan)
    del missing[f"v({sources.cell_node(3, 9, 'qb')})"]
    with pytest.raises(KeyError):
        wake.figures("late", table(plan), missing, VDD)


def test_a_first_write_that_was_dropped_is_counted():
    plan = plans.wake("edge")
    readback = next(index for index, cycle in enumerate(plan.cycles) if cycle.phase == "first" and not cycle.we)
    assert wake.figures("edge", table(plan, corrupt=readback), cells(plan), VDD)["first_write_errors"] == 1


def test_a_slow_wake_counts_cycles():
    plan = plans.wake("late")
    first_read = next(index for index, cycle in enumerate(plan.cycles) if cycle.phase == "wake")
    assert wake.figures("late", table(plan, corrupt=first_read), cells(plan), VDD)["wake_cycles"] == 2


def test_a_missing_clock_and_a_wrong_scenario_fail(monkeypatch, tmp_path):
    broken = table(plans.wake("late"))
    broken["v(clk)"] = np.zeros_like(broken["time"])
    with pytest.raises(MeasureError):
        wake.figures("late", broken, cells(plans.wake("late")), VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert wake.main(["early"]) == 1
    assert wake.main(["late"]) == 1



def retention_run(vssa_start=0.23, decay=1e-9):
    """VSSA falling from the clamp level with time constant decay after the release."""
    plan = plans.retention_wake()
    found = table(plan)
    time = found["time"]
    found["v(xdut.vssa)"] = np.where(time < plan.release, vssa_start, vssa_start * np.exp(-(time - plan.release) / decay))
    return plan, found


def test_a_good_wake_from_retention_counts_the_write_as_the_first_cycle():
    plan, found = retention_run()
    result = wake.figures("retention", found, {**cells(plan), "v(xdut.vssa)": 0.0}, VDD)
    assert (result["wake_cycles"], result["bits_lost"]) == (2, 0)
    assert result["vssa_at_first_rise_mv"] == pytest.approx(230 * np.exp(-5), rel=0.05)


def test_a_slow_footer_shows_at_the_first_rise():
    plan, found = retention_run(decay=10e-9)
    result = wake.figures("retention", found, {**cells(plan), "v(xdut.vssa)": 0.0}, VDD)
    assert result["vssa_at_first_rise_mv"] == pytest.approx(230 * np.exp(-0.5), rel=0.05)


def test_a_wrong_first_read_after_retention_adds_a_cycle():
    plan, found = retention_run()
    found |= {name: value for name, value in table(plan, corrupt=1).items() if name.startswith("v(q")}
    assert wake.figures("retention", found, {**cells(plan), "v(xdut.vssa)": 0.0}, VDD)["wake_cycles"] == 3


def test_retention_cells_need_vssa():
    plan, found = retention_run()
    with pytest.raises(KeyError):
        wake.figures("retention", found, cells(plan), VDD)
