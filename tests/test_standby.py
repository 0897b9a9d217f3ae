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


SETTLED = "start of inputs high\nfallback_high = 0\nstart of inputs low\nfallback_low = 0\n"


def test_current_counts_both_supplies_and_a_pin_either_way():
    supplies, pins = standby.current_na(point(150, 40, pin_na=5))
    assert supplies == pytest.approx(190)
    assert pins == pytest.approx(5)


@pytest.mark.parametrize("order", [0, 1])
def test_idd_is_the_worse_of_inputs_high_and_low(order):
    runs = [point(150, 40), point(100, 40, pin_na=80)]
    if order:
        runs.reverse()
    found = standby.figures(*runs, SETTLED)
    assert found["idd_na"] == pytest.approx(220)


def test_a_cell_that_lost_its_data_is_counted():
    assert standby.figures(point(1, 1, flip=(7, 3)), point(1, 1), SETTLED)["cells_lost"] == 1
    assert standby.figures(point(1, 1), point(1, 1), SETTLED)["cells_lost"] == 0


@pytest.mark.parametrize("log", [
    "start of inputs high\nNote: Transient op finished successfully\nfallback_high = 0\nstart of inputs low\nfallback_low = 0\n",
    "start of inputs high\nfallback_high = 0\nstart of inputs low\nNote: Transient op finished successfully\nfallback_low = 0\n",
])
def test_a_transient_fallback_fails(log):
    with pytest.raises(MeasureError):
        standby.figures(point(1, 1), point(1, 1), log)


def test_a_failed_settled_point_takes_the_collapsed_start_of_that_level_only():
    log = ("start of inputs high\nfallback_high = 0\nstart of inputs low\nNote: Transient op started\n"
           "Error: Transient op failed, timestep too small\nfallback_low = 1\n")
    found = standby.figures(point(1, 1), point(300, 40), log)
    assert (found["fallback_inputs_high"], found["fallback_inputs_low"]) == (0, 1)
    assert found["idd_na"] == pytest.approx(340)


def test_a_transient_fallback_after_the_collapsed_start_fails():
    log = "start of inputs high\nfallback_high = 1\nNote: Transient op started\nstart of inputs low\nfallback_low = 0\n"
    with pytest.raises(MeasureError):
        standby.figures(point(1, 1), point(1, 1), log)


@pytest.mark.parametrize("log", ["", "start of inputs high\nfallback_high = 0\n",
                                 "start of inputs high\nfallback_high = 0\nstart of inputs low\n",
                                 "start of inputs high\nfallback_high = maybe\nstart of inputs low\nfallback_low = 0\n"])
def test_a_log_without_its_markers_fails(log):
    with pytest.raises(MeasureError):
        standby.figures(point(1, 1), point(1, 1), log)


def test_a_missing_vector_fails():
    broken = point(1, 1)
    del broken["i(v.xharness.vsense_pd)"]
    with pytest.raises(KeyError):
        standby.figures(broken, point(1, 1), SETTLED)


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
