import numpy as np
import pytest

from measure.race import race_margins
from measure.waves import MeasureError

TIME = np.linspace(0, 40e-9, 40001)
VDD, VTN, LEVEL = 1.2, 0.4, 0.8


def ramp_pulse(up, down, width=100e-12):
    rising = np.clip((TIME - up) / width, 0, 1)
    falling = np.clip((TIME - down) / width, 0, 1)
    return VDD * (rising - falling)


def crossing(start, level, width=100e-12):
    return start + width * level / VDD


EDGES = [(2e-9, 12e-9), (22e-9, 32e-9)]


def test_margins_of_one_cycle():
    pchb = ramp_pulse(2.1e-9, 12.6e-9) + ramp_pulse(22.1e-9, 32.6e-9)
    word_line = ramp_pulse(2.5e-9, 12.2e-9)
    late = [ramp_pulse(2.4e-9, 12.3e-9), np.zeros_like(TIME)]
    off, on = race_margins(TIME, EDGES, pchb, LEVEL, word_line, late, VTN)
    assert off == pytest.approx(crossing(2.5e-9, VTN) - crossing(2.1e-9, LEVEL), abs=2e-12)
    assert on == pytest.approx((12.6e-9 + 100e-12 - crossing(0, LEVEL)) - (12.3e-9 + 100e-12 - crossing(0, VTN)), abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_on_margin_takes_the_last_signal_whichever_it_is(order):
    pchb = ramp_pulse(2.1e-9, 12.6e-9) + ramp_pulse(22.1e-9, 32.6e-9)
    word_line = ramp_pulse(2.5e-9, 12.1e-9)
    late = [ramp_pulse(2.4e-9, 12.2e-9), ramp_pulse(2.4e-9, 12.4e-9)]
    if order:
        late.reverse()
    _, on = race_margins(TIME, EDGES, pchb, LEVEL, word_line, late, VTN)
    assert on == pytest.approx(0.2e-9 - 100e-12 * (LEVEL - VTN) / VDD, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_off_margin_is_the_smaller_cycle_in_either_order(order):
    gaps = [0.3e-9, 0.6e-9] if order else [0.6e-9, 0.3e-9]
    pchb = ramp_pulse(2.1e-9, 12.6e-9) + ramp_pulse(22.1e-9, 32.6e-9)
    word_line = ramp_pulse(2.1e-9 + gaps[0], 12.1e-9) + ramp_pulse(22.1e-9 + gaps[1], 32.1e-9)
    off, _ = race_margins(TIME, EDGES, pchb, LEVEL, word_line, [], VTN)
    assert off == pytest.approx(0.3e-9 + 100e-12 * (VTN - LEVEL) / VDD, abs=2e-12)


def test_a_word_line_ahead_of_precharge_gives_a_negative_margin():
    pchb = ramp_pulse(2.6e-9, 12.6e-9) + ramp_pulse(22.6e-9, 32.6e-9)
    word_line = ramp_pulse(2.3e-9, 12.1e-9)
    off, _ = race_margins(TIME, EDGES, pchb, LEVEL, word_line, [], VTN)
    assert off < -0.2e-9


def test_cycles_where_nothing_fired_are_skipped():
    pchb = ramp_pulse(2.1e-9, 12.6e-9) + ramp_pulse(22.1e-9, 32.6e-9)
    off, on = race_margins(TIME, EDGES, pchb, LEVEL, np.zeros_like(TIME), [], VTN)
    assert off is None and on is None


def test_precharge_that_never_returns_fails():
    pchb = ramp_pulse(2.1e-9, 50e-9)
    with pytest.raises(MeasureError):
        race_margins(TIME, EDGES[:1], pchb, LEVEL, ramp_pulse(2.5e-9, 12.1e-9), [], VTN)
