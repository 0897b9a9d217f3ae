import re

import numpy as np
import pytest

from measure import window
from measure.pd_rules import MIXED, NEW, OLD
from measure.waves import MeasureError
from stimulus import plans, sources

from test_pd_rules import VDD, waves


def table(read_word, other_word=None):
    plan = plans.input_window()
    write, read, other = plan.cycles
    return waves(plan, [plan.contents[write.address], read_word,
                        other.expect if other_word is None else other_word], {})


def test_states_of_the_word_read_back():
    plan = plans.input_window()
    write = plan.cycles[0]
    assert window.figures(table(write.data), VDD) == {"word_state": NEW, "other_errors": 0}
    assert window.figures(table(plan.contents[write.address]), VDD)["word_state"] == OLD
    assert window.figures(table(write.data ^ 0x01), VDD)["word_state"] == MIXED


def test_a_write_to_the_other_word_is_counted():
    plan = plans.input_window()
    other = plan.cycles[2]
    assert window.figures(table(plan.cycles[0].data, other.expect ^ 0x30), VDD)["other_errors"] == 2


def test_missing_clock_fails():
    broken = table(plans.input_window().cycles[0].data)
    broken["v(clk)"] = np.zeros_like(broken["time"])
    with pytest.raises(MeasureError):
        window.figures(broken, VDD)


def edge_times(line, setup, hold):
    """Times of a PWL source's points with the deck parameters put in, in ns."""
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = []
    for text in points[0::2]:
        expression = text.strip("{}").replace("input_setup", repr(setup)).replace("input_hold", repr(hold))
        times.append(eval(expression) * 1e9)
    return times


def test_each_input_is_valid_only_inside_the_window():
    plan = plans.input_window()
    write = plan.cycles[0]
    lines = {line.split()[0]: line for line in sources.input_window_sources(plan)}
    times = edge_times(lines["vce_source"], 0.2e-9, 0.1e-9)
    rise = write.rise * 1e9
    assert times[1:5] == pytest.approx([rise - 0.2, rise - 0.15, rise + 0.1, rise + 0.15])
    assert lines["vce_source"].split("pwl(")[1].startswith("0 0 ")


def test_write_data_returns_to_its_complement_after_the_hold():
    plan = plans.input_window()
    bit = next(bit for bit in range(plans.BITS) if plan.cycles[0].data >> bit & 1)
    line = next(line for line in sources.input_window_sources(plan) if line.startswith(f"vd{bit}_source"))
    levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
    assert levels[:5] == ["0", "0", "{vdd}", "{vdd}", "0"]
    times = edge_times(line, 0.3e-9, 0.2e-9)
    assert times[3] == pytest.approx(plan.cycles[0].rise * 1e9 + 0.2)
