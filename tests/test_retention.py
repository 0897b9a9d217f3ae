import pytest

from measure import retention
from measure.waves import MeasureError
from test_standby import point

VSSA = 0.22


def retention_point(vdd_na, vdda_na, pin_na=0.0, flip=None, vssa=VSSA):
    """A standby point with the cells' 0 nodes raised to VSSA."""
    found = point(vdd_na, vdda_na, pin_na, flip)
    for name, value in found.items():
        if name.endswith("_q)") or name.endswith("_qb)"):
            found[name] = value if value else vssa
    found["v(xdut.vssa)"] = vssa
    return found


def runs():
    return {(start, level): retention_point(20, 40, vssa=VSSA if start == "clamp" else 0.01)
            for start in retention.STARTS for level in retention.LEVELS}


def test_current_is_the_clamp_start_and_the_worse_inputs():
    found = retention.figures(runs(), "")
    assert found["idd_na"] == pytest.approx(60)
    assert found["vssa_clamp_inputs_low_mv"] == pytest.approx(220)
    assert found["vssa_zero_inputs_high_mv"] == pytest.approx(10)


@pytest.mark.parametrize("level", retention.LEVELS)
def test_idd_picks_the_worse_level_in_either_order(level):
    higher = {("clamp", level): retention_point(20, 40, pin_na=30)}
    found = retention.figures({**runs(), **higher}, "")
    assert found["idd_na"] == pytest.approx(90)
    assert found["idd_zero_start_na"] == pytest.approx(60)


def test_a_cell_lost_in_any_run_is_counted():
    found = retention.figures({**runs(), ("zero", "low"): retention_point(20, 40, flip=(3, 9), vssa=0.0)}, "")
    assert found["cells_lost"] == 1
    assert found["cells_lost_zero_inputs_low"] == 1


@pytest.mark.parametrize("high, low, lost", [(0.85, 0.25, 0), (0.75, 0.30, 1)])
def test_a_cell_is_judged_against_half_of_vdda_less_vssa(high, low, lost):
    weak = retention_point(20, 40)
    weak["v(xdut.xcolumn2_xcell4_q)"], weak["v(xdut.xcolumn2_xcell4_qb)"] = high, low
    assert retention.figures({**runs(), ("clamp", "high"): weak}, "")["cells_lost"] == lost


def test_a_missing_run_or_vector_fails():
    partial = runs()
    del partial[("zero", "high")]
    with pytest.raises(MeasureError):
        retention.figures(partial, "")
    broken = runs()
    del broken[("clamp", "low")]["v(xdut.vssa)"]
    with pytest.raises(KeyError):
        retention.figures(broken, "")


def test_a_transient_fallback_fails():
    with pytest.raises(MeasureError):
        retention.figures(runs(), "transient op finished successfully")
