import numpy as np
import pytest

from measure import pd_rules
from measure.waves import MeasureError
from stimulus import plans, sources
from test_wake import cells as wake_cells

VDD = 1.2
STEP = 50e-12


def waves(plan, words, extra):
    """CLK as planned and Q taking words[index] 0.7 ns after each rise; extra adds columns by name."""
    time = np.arange(0.0, plan.stop, STEP)
    clk = np.zeros_like(time)
    word = np.zeros(time.size, dtype=int)
    for cycle, held in zip(plan.cycles, words):
        clk[(time >= cycle.rise) & (time < cycle.fall)] = VDD
        word[time >= cycle.rise + 0.7e-9] = held
    found = {"time": time, "v(clk)": clk}
    for bit in range(plans.BITS):
        found[f"v(q{bit})"] = np.where(word >> bit & 1, VDD, 0.0)
    for name, make in extra.items():
        found[name] = make(time)
    return found


def stopped_table(pdc_after_fall, lose=False, q_asleep=True):
    plan = plans.stopped_high()
    words = [cycle.expect for cycle in plan.cycles]
    if lose:
        words[-1] ^= 0x81
    fall = plan.cycles[0].fall
    found = waves(plan, words, {"v(xdut.pdc)": lambda time: np.where((time > fall + pdc_after_fall) & (time < plan.release), VDD, 0.0)})
    if not q_asleep:
        return found
    asleep = (found["time"] > fall + pdc_after_fall + 0.2e-9) & (found["time"] < plan.release + 1e-9)
    for bit in range(plans.BITS):
        found[f"v(q{bit})"] = np.where(asleep, 0.0, found[f"v(q{bit})"])
    return found


def stopped_cells(flipped=()):
    return wake_cells(plans.stopped_high(), flipped)


def test_pd_taken_at_the_fall_with_every_word_kept():
    found = pd_rules.stopped_figures(stopped_table(0.3e-9), stopped_cells(), VDD)
    assert found["pd_taken_after_fall_ps"] == pytest.approx(300, abs=STEP * 1e12)
    assert (found["stopped_errors"], found["q_high_asleep"], found["final_errors"], found["bits_lost"]) == (0, 0, 0, 0)


def test_pd_taken_while_the_clock_is_high_is_negative():
    found = pd_rules.stopped_figures(stopped_table(-2e-9), stopped_cells(), VDD)
    assert found["pd_taken_after_fall_ps"] == pytest.approx(-2000, abs=STEP * 1e12)


def test_lost_bits_and_q_left_high_are_counted():
    assert pd_rules.stopped_figures(stopped_table(0.3e-9, lose=True), stopped_cells(), VDD)["final_errors"] == 2
    assert pd_rules.stopped_figures(stopped_table(0.3e-9), stopped_cells({(3, 0), (12, 7), (15, 4)}), VDD)["bits_lost"] == 3
    plan = plans.stopped_high()
    high = bin(plan.cycles[0].expect).count("1")
    assert pd_rules.stopped_figures(stopped_table(0.3e-9, q_asleep=False), stopped_cells(), VDD)["q_high_asleep"] == high


def test_stopped_clock_without_the_cells_fails():
    cells = stopped_cells()
    del cells[f"v({sources.cell_node(2, 9, 'qb')})"]
    with pytest.raises(KeyError):
        pd_rules.stopped_figures(stopped_table(0.3e-9), cells, VDD)


def test_pd_never_taken_fails():
    broken = stopped_table(0.3e-9)
    broken["v(xdut.pdc)"] = np.zeros_like(broken["time"])
    with pytest.raises(MeasureError):
        pd_rules.stopped_figures(broken, stopped_cells(), VDD)


def window_table(read_word, peak):
    plan = plans.pd_window()
    write = plan.cycles[0]
    words = [plan.contents[write.address], read_word, plan.cycles[2].expect]
    rise = write.rise

    def word_line(time):
        return np.where((time > rise + 0.3e-9) & (time < rise + 1e-9), peak, 0.0)

    return waves(plan, words, {f"v(xdut.wl{write.address})": word_line})


def test_window_states_and_peak():
    plan = plans.pd_window()
    old = plan.contents[plans.WINDOW_WORD]
    new = plan.cycles[0].data
    assert pd_rules.window_figures(window_table(new, 1.2), VDD) == {"word_state": pd_rules.NEW, "other_errors": 0, "wl_peak_mv": pytest.approx(1200)}
    assert pd_rules.window_figures(window_table(old, 0.55), VDD)["word_state"] == pd_rules.OLD
    assert pd_rules.window_figures(window_table(old, 0.55), VDD)["wl_peak_mv"] == pytest.approx(550)
    assert pd_rules.window_figures(window_table(old ^ 0x0F, 0.7), VDD)["word_state"] == pd_rules.MIXED


def test_window_states_in_both_orders():
    assert pd_rules.window_state(0x5A, 0x5A, 0xA5) == pd_rules.OLD
    assert pd_rules.window_state(0xA5, 0x5A, 0xA5) == pd_rules.NEW
    assert pd_rules.window_state(0x5A, 0xA5, 0x5A) == pd_rules.NEW
    assert pd_rules.window_state(0x55, 0x5A, 0xA5) == pd_rules.MIXED


def test_a_missing_word_line_and_wrong_arguments_fail(monkeypatch, tmp_path):
    broken = window_table(0, 1.2)
    del broken[f"v(xdut.wl{plans.WINDOW_WORD})"]
    with pytest.raises(KeyError):
        pd_rules.window_figures(broken, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pd_rules.main(["sideways"]) == 1
    assert pd_rules.main(["window"]) == 1
