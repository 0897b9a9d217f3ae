import numpy as np
import pytest

from measure import function
from measure.waves import MeasureError
from stimulus import plans

from test_wake import VDD, table


def test_a_good_run_has_no_wrong_bit():
    assert function.figures(table(plans.function()), VDD) == {"errors": 0, "reads": 4}


def test_every_bit_is_written_and_read_both_ways():
    reads = [cycle.expect for cycle in plans.function().cycles if cycle.ce and not cycle.we]
    for bit in range(plans.BITS):
        assert {word >> bit & 1 for word in reads} == {0, 1}
    assert all(first ^ second == 0xFF for first, second in zip(reads, reads[1:]))


def test_a_wrong_bit_counts_at_the_fall_and_before_the_next_rise():
    plan = plans.function()
    last = max(index for index, cycle in enumerate(plan.cycles) if cycle.ce and not cycle.we)
    first = min(index for index, cycle in enumerate(plan.cycles) if cycle.ce and not cycle.we)
    assert function.figures(table(plan, corrupt=last), VDD)["errors"] == 2
    assert function.figures(table(plan, corrupt=first), VDD)["errors"] == 2


def test_q_that_never_moves_counts_every_changed_bit():
    plan = plans.function()
    stuck = table(plan)
    for bit in range(plans.BITS):
        stuck[f"v(q{bit})"] = np.zeros_like(stuck["time"])
    assert function.figures(stuck, VDD)["errors"] == 2 * 4 * 4


def test_a_missing_q_column_or_clock_fails():
    plan = plans.function()
    missing = table(plan)
    del missing["v(q3)"]
    with pytest.raises(KeyError):
        function.figures(missing, VDD)
    short = table(plan)
    short["v(clk)"] = np.zeros_like(short["time"])
    with pytest.raises(MeasureError):
        function.figures(short, VDD)
