import pytest

from measure.waves import MeasureError, read_last_point, read_printed, read_raw, read_table, settled_start

TABLE = " time v(clk) v(q0)\n 0 0 0\n 1e-9 1.2 0\n 2e-9 1.2 1.2\n"


def test_table_columns_by_lower_case_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(TABLE.replace("v(clk)", "V(CLK)"))
    table = read_table(path, ["v(clk)", "v(q0)"])
    assert list(table["v(q0)"]) == [0, 0, 1.2]
    assert table["time"][1] == 1e-9


@pytest.mark.parametrize("text", ["", " v(clk) time\n 0 0\n 1 1\n", TABLE.replace(" 1.2 1.2", " 1.2 x"),
                                  TABLE + " 3e-9 1.2\n", " time v(clk)\n 0 0\n", TABLE.replace("2e-9", "0.5e-9"),
                                  TABLE.replace("1.2 1.2", "1.2 nan")])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_table_or_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")
    path = tmp_path / "run.dat"
    path.write_text(TABLE)
    with pytest.raises(MeasureError):
        read_table(path, ["v(q7)"])


RAW = """Title: * standby
Plotname: Operating Point
No. Variables: 2
No. Points: 1
Variables:
	0	v(vdd)	voltage
	1	i(vdd)	current
Values:
 0	1.32
	-2.5e-07
"""


def test_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert read_last_point(path) == {"v(vdd)": 1.32, "i(vdd)": -2.5e-07}


def test_last_of_several_points(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text(RAW.replace("No. Points: 1", "No. Points: 2") + " 1\t1.30\n\t-3.5e-07\n")
    assert read_last_point(path) == {"v(vdd)": 1.30, "i(vdd)": -3.5e-07}


def test_every_point_of_a_raw_file_in_order(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text(RAW.replace("No. Points: 1", "No. Points: 2") + " 1\t1.30\n\t-3.5e-07\n")
    found = read_raw(path)
    assert list(found["v(vdd)"]) == [1.32, 1.30]
    assert list(found["i(vdd)"]) == [-2.5e-07, -3.5e-07]


def test_points_out_of_order_fail(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text(RAW.replace("No. Points: 1", "No. Points: 2").replace(" 0\t1.32", " 1\t1.32") + " 0\t1.30\n\t-3.5e-07\n")
    with pytest.raises(MeasureError):
        read_raw(path)


@pytest.mark.parametrize("text", ["", RAW.replace("No. Variables: 2", "No. Variables: 3"), RAW.replace("-2.5e-07", "oops"),
                                  RAW.replace("No. Points: 1", "No. Points: 2")])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_last_point(path)


def test_settled_start_refuses_the_transient_fallback(tmp_path):
    with pytest.raises(MeasureError):
        settled_start(tmp_path)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert "completed" in settled_start(tmp_path)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        settled_start(tmp_path)


def test_printed_values_by_name(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("v(vdda)[last] = 1.080000e+00\nv(xdut.xcolumn0_xcell3_q)[last] = -2.500000e-03\n\n")
    assert read_printed(path) == {"v(vdda)": 1.08, "v(xdut.xcolumn0_xcell3_q)": -2.5e-3}


def test_printed_values_missing_empty_or_garbled_fail(tmp_path):
    path = tmp_path / "cells.txt"
    with pytest.raises(MeasureError):
        read_printed(path)
    path.write_text("\n")
    with pytest.raises(MeasureError):
        read_printed(path)
    for garbled in ("v(vdda)[last] 1.08\n", "v(vdda)[last] = nan\n", "Error: no such vector v(x)\n"):
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            read_printed(path)
