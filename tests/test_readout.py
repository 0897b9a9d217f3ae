import numpy as np
import pytest

from measure import readout
from measure.waves import MeasureError

VDD = 1.2
TIME = np.linspace(0, 20e-9, 20001)


def step(at, start=0.0, end=VDD, width=20e-12):
    return start + (end - start) * np.clip((TIME - at) / width, 0, 1)


def pulse(up, down):
    return step(up) - step(down)


def steady(level):
    return np.full_like(TIME, level)


def pins_with(**bits):
    pins = [steady(0.0) for _ in range(8)]
    for name, values in bits.items():
        pins[int(name[1:])] = values
    return pins


def test_access_takes_the_last_crossing_of_a_glitch():
    rise, fall = 2e-9, 12e-9
    pins = pins_with(q0=pulse(rise + 0.1e-9, rise + 1.8e-9), q1=steady(VDD), q2=step(rise + 1.5e-9))
    assert readout.access_time(TIME, pins, rise, fall, VDD) == pytest.approx(1.81e-9, abs=5e-12)


def test_access_takes_a_late_rise_after_an_early_fall():
    rise, fall = 2e-9, 12e-9
    pins = pins_with(q3=pulse(rise + 0.2e-9, rise + 0.6e-9), q6=step(rise + 1.2e-9))
    assert readout.access_time(TIME, pins, rise, fall, VDD) == pytest.approx(1.21e-9, abs=5e-12)


def test_access_ignores_crossings_after_clk_fall():
    rise, fall = 2e-9, 12e-9
    pins = pins_with(q0=step(rise + 0.7e-9), q1=step(fall + 1e-9))
    assert readout.access_time(TIME, pins, rise, fall, VDD) == pytest.approx(0.71e-9, abs=5e-12)


def test_access_is_none_when_q_never_moves():
    assert readout.access_time(TIME, pins_with(q2=steady(VDD)), 2e-9, 12e-9, VDD) is None


def test_word_takes_bit_k_from_pin_k():
    assert readout.word_at(TIME, pins_with(q0=steady(VDD)), 5e-9, VDD) == 0x01
    assert readout.word_at(TIME, pins_with(q7=steady(VDD)), 5e-9, VDD) == 0x80
    assert readout.word_at(TIME, pins_with(q1=step(6e-9)), 5e-9, VDD) == 0
    assert readout.word_at(TIME, pins_with(q1=step(6e-9)), 7e-9, VDD) == 0x02


def test_word_needs_eight_pins_and_a_moment_inside_the_run():
    with pytest.raises(MeasureError):
        readout.word_at(TIME, [steady(0.0)] * 7, 5e-9, VDD)
    with pytest.raises(MeasureError):
        readout.word_at(TIME, pins_with(), 30e-9, VDD)


def test_wrong_bits():
    assert readout.wrong_bits(0x3C, 0xC3) == 8
    assert readout.wrong_bits(0x01, 0x00) == 1
    assert readout.wrong_bits(0xA5, 0xA5) == 0


def test_wake_count_counts_cycles_to_the_first_correct_read():
    reads = [(None, 0x00, None), (6, 0x00, 0xC3), (6, 0xC3, 0xC3)]
    assert readout.wake_count(reads, 6) == 3
    assert readout.wake_count([(6, 0xC3, 0xC3), (6, 0x00, 0xC3)], 6) == 1


def test_wake_count_ignores_another_word_that_holds_the_same_value():
    reads = [(3, 0xC3, 0xC3), (6, 0xC3, 0xC3)]
    assert readout.wake_count(reads, 6) == 2


def test_wake_count_fails_when_no_read_is_correct():
    with pytest.raises(MeasureError):
        readout.wake_count([(6, 0x00, 0xC3)], 6)


class Planned:
    def __init__(self, rise):
        self.rise, self.fall = rise, rise + 5e-9


def test_clock_edges_match_the_plan():
    clk = pulse(2e-9, 7e-9) + pulse(12e-9, 17e-9)
    edges = readout.clock_edges(TIME, clk, [Planned(2e-9), Planned(12e-9)], VDD)
    assert edges[0][0] == pytest.approx(2.01e-9, abs=2e-12)
    assert edges[1][1] == pytest.approx(17.01e-9, abs=2e-12)


def test_clock_edges_fail_on_a_missing_or_extra_rise():
    clk = pulse(2e-9, 7e-9)
    with pytest.raises(MeasureError):
        readout.clock_edges(TIME, clk, [Planned(2e-9), Planned(12e-9)], VDD)
    with pytest.raises(MeasureError):
        readout.clock_edges(TIME, clk + pulse(12e-9, 17e-9), [Planned(2e-9)], VDD)
