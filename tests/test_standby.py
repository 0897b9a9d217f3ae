import numpy as np
import pytest

from measure import standby
from measure.waves import MeasureError
from stimulus import plans


def point(vdd_na, vdda_na, pin_na=0.0, flip=None):
    found = {"i(vdd)": -vdd_na * 1e-9, "i(vdda)": -vdda_na * 1e-9, "v(vdda)": 1.32, "v(xdut.vddp)": 0.2}
    for pin in standby.PINS:
        found[f"i(v.xharness.vsense_{pin})"] = 0.0
    found["i(v.xharness.vsense_d3)"] = -pin_na * 1e-9
    for row in range(plans.WORDS):
        word = plans.pattern(row)
        for bit in range(plans.BITS):
            high = bool(word >> bit & 1) != (flip == (bit, row))
            found[f"v(xdut.xcolumn{bit}_xcell{row}_q)"] = 1.32 if high else 0.0
            found[f"v(xdut.xcolumn{bit}_xcell{row}_qb)"] = 0.0 if high else 1.32
    return found


def run(*points, inputs=None):
    """A run of the standby bench: its points in order, 1 us apart, with CE's source high for the first
    ones and low for the last unless inputs gives its levels."""
    if inputs is None:
        inputs = [1.2] * (len(points) - 1) + [0.0]
    table = {"time": np.arange(len(points)) * 1e-6, "v(ce_source)": np.array(inputs, dtype=float)}
    for name in points[0]:
        table[name] = np.array([point[name] for point in points])
    return table


def test_current_counts_both_supplies_and_a_pin_either_way():
    supplies, pins = standby.current_na(point(150, 40, pin_na=5))
    assert supplies == pytest.approx(190)
    assert pins == pytest.approx(5)


def test_inputs_high_is_read_before_their_fall_and_low_at_the_end():
    high, low, _ = standby.settled_points(run(point(900, 0), point(150, 40), point(700, 0), point(100, 40),
                                              inputs=[1.2, 1.2, 0, 0]))
    found = standby.figures(high, low, "")
    assert found["idd_inputs_high_na"] == pytest.approx(190)
    assert found["idd_inputs_low_na"] == pytest.approx(140)


@pytest.mark.parametrize("order", [0, 1])
def test_idd_is_the_worse_of_inputs_high_and_low(order):
    points = [point(150, 40), point(100, 40, pin_na=80)]
    if order:
        points.reverse()
    found = standby.figures(*points, "")
    assert found["idd_na"] == pytest.approx(220)


def test_drift_is_the_low_current_s_change_over_the_second_half_of_its_stretch():
    # the inputs fall after 0 us; half way to the end at 4 us is 2 us
    rising = run(point(50, 0), point(60, 0), point(80, 0), point(90, 0), point(100, 0), inputs=[1.2, 0, 0, 0, 0])
    assert standby.settled_points(rising)[2] == pytest.approx(20)
    falling = run(point(50, 0), point(60, 0), point(120, 0), point(110, 0), point(100, 0), inputs=[1.2, 0, 0, 0, 0])
    assert standby.settled_points(falling)[2] == pytest.approx(-20)


def test_a_cell_that_lost_its_data_is_counted():
    assert standby.figures(point(1, 1, flip=(7, 3)), point(1, 1), "")["cells_lost"] == 1
    assert standby.figures(point(1, 1), point(1, 1, flip=(0, 15)), "")["cells_lost_inputs_low"] == 1
    assert standby.figures(point(1, 1), point(1, 1), "")["cells_lost"] == 0


@pytest.mark.parametrize("log", ["Note: Transient op started\n",
                                 "doAnalyses: TRAN:  Timestep too small; time = 8.26e-08\ntran simulation(s) aborted\n"])
def test_a_transient_fallback_or_a_stopped_run_fails(log):
    with pytest.raises(MeasureError):
        standby.figures(point(1, 1), point(1, 1), log)


@pytest.mark.parametrize("inputs", [[0.1, 0.1, 0.0], [1.2, 1.2, 1.2], [0.0, 1.2, 0.0], [1.2, 0.0, 1.2, 0.0]])
def test_inputs_that_are_not_high_then_low_fail(inputs):
    with pytest.raises(MeasureError):
        standby.settled_points(run(*[point(1, 1)] * len(inputs), inputs=inputs))


def test_the_log_says_which_start_was_taken():
    assert standby.collapsed_start("x\ncollapsed_start = 1\n")
    assert not standby.collapsed_start("collapsed_start = 0\nx\n")
    for log in ("", "collapsed_start = maybe\n"):
        with pytest.raises(MeasureError):
            standby.collapsed_start(log)


def test_a_missing_vector_fails():
    broken = point(1, 1)
    del broken["i(v.xharness.vsense_pd)"]
    with pytest.raises(KeyError):
        standby.figures(broken, point(1, 1), "")
    with pytest.raises(KeyError):
        standby.settled_points({name: values for name, values in run(point(1, 1), point(1, 1)).items()
                                if name != "v(ce_source)"})


def test_settling_counts_pins_and_data():
    found = standby.settling(point(150, 40, pin_na=5, flip=(0, 0)))
    assert found["idd_settling_na"] == pytest.approx(195)
    assert found["cells_lost_settling"] == 1
    assert found["vddp_settling_mv"] == pytest.approx(200)


def test_unknown_arguments_fail(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert standby.main(["hourly"]) == 1
    assert standby.main(["settling"]) == 1


@pytest.mark.parametrize("start", ["0", "1"])
def test_a_missing_raw_file_fails(tmp_path, monkeypatch, start):
    (tmp_path / "run.log").write_text(f"collapsed_start = {start}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert standby.main([]) == 1
