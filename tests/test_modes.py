import numpy as np
import pytest

from measure import modes
from measure.waves import MeasureError
from stimulus import plans
from test_wake import STEP, VDD, table
from test_wake import cells as wake_cells

VTN = 0.35
WORD_LINE_AFTER_RISE = 0.2e-9
WORD_LINE_AFTER_FALL = 0.3e-9


def waves(gate_delays=(2e-9, 3e-9), vssa_in_read=0.012):
    """A good modes run: word lines high from just after each rise to just after each fall, the footer's gate
    falling gate_delays after each entry's word line falls and rising at each release, and VSSA raised in reads."""
    plan = plans.modes()
    found = table(plan)
    time = found["time"]
    word_line = np.zeros_like(time)
    vssa = np.zeros_like(time)
    for cycle in plan.cycles:
        on = (time >= cycle.rise + WORD_LINE_AFTER_RISE) & (time < cycle.fall + WORD_LINE_AFTER_FALL)
        word_line[on] = VDD
        if cycle.ce and not cycle.we:
            vssa[on] = vssa_in_read
    gate = np.full_like(time, VDD)
    entries = [cycle for cycle in plan.cycles if cycle.phase == "entry"]
    releases = [moment for moment, level in plan.pd if not level]
    for cycle, delay, release in zip(entries, gate_delays, releases):
        gate[(time >= cycle.fall + WORD_LINE_AFTER_FALL + delay) & (time < release)] = 0.0
    found |= {"wlmax": word_line, "v(xdut.xfooter_footer_on)": gate, "v(xdut.vssa)": vssa, "v(vtn)": np.full_like(time, VTN)}
    return found


def cells(flipped=()):
    return wake_cells(plans.modes(), flipped)


def test_the_plan_enters_retention_twice_and_toggles_ret_while_awake():
    plan = plans.modes()
    entries = [moment for moment, level in plan.pd if level and modes.level_at(plan.ret, moment)]
    assert len(entries) == 2
    awake = [moment for moment, _ in plan.ret if moment < plan.pd[0][0]]
    assert len(awake) == 3


def test_a_good_run():
    found = modes.figures(waves(), cells(), VDD)
    assert (found["errors"], found["bits_lost"]) == (0, 0)
    assert found["entry_order_ps"] == pytest.approx(2000, abs=STEP * 1e12)
    assert found["vssa_read_mv"] == pytest.approx(12)


@pytest.mark.parametrize("delays, lowest", [((2e-9, 0.5e-9), 500), ((0.5e-9, 2e-9), 500)])
def test_entry_order_takes_the_lower_entry_in_either_order(delays, lowest):
    assert modes.figures(waves(delays), cells(), VDD)["entry_order_ps"] == pytest.approx(lowest, abs=STEP * 1e12)


def test_a_footer_that_turns_off_under_a_live_word_line_is_negative():
    found = modes.figures(waves((-0.25e-9, 2e-9)), cells(), VDD)
    assert found["entry_order_ps"] == pytest.approx(-250, abs=STEP * 1e12)


def test_wrong_reads_and_lost_cells_are_counted():
    assert modes.figures(waves(), cells({(7, 0), (0, 3)}), VDD)["bits_lost"] == 2
    wrong_read = {name: value for name, value in table(plans.modes(), corrupt=3).items() if name.startswith("v(q")}
    assert modes.figures({**waves(), **wrong_read}, cells(), VDD)["errors"] == 2


def test_a_footer_already_off_counts_from_the_word_line_rise():
    broken = waves()
    broken["v(xdut.xfooter_footer_on)"] = np.zeros_like(broken["time"])
    assert modes.figures(broken, cells(), VDD)["entry_order_ps"] == pytest.approx(-10100, abs=STEP * 1e12)


def test_a_footer_that_never_turns_off_fails():
    broken = waves()
    broken["v(xdut.xfooter_footer_on)"] = np.full_like(broken["time"], VDD)
    with pytest.raises(MeasureError):
        modes.figures(broken, cells(), VDD)


def test_a_missing_vector_fails():
    broken = waves()
    del broken["v(xdut.vssa)"]
    with pytest.raises(KeyError):
        modes.figures(broken, cells(), VDD)
