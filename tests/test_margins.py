import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.margins import (MeasureError, butterfly_file, butterfly_lobes, read_columns, read_snm,
                             write_file, write_margin)

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2


def inverter(x, threshold, half_width, supply=SUPPLY):
    corners = np.array([0, threshold - half_width, threshold + half_width, 1]) * supply
    return np.interp(x, corners, [supply, supply, 0, 0])


def sweep(supply=SUPPLY, points=1201):
    return np.linspace(0, supply, points)


def butterfly(first, second, supply=SUPPLY):
    x = sweep(supply)
    return x, first(x), second(x), x


def write_table(path, names, columns):
    lines = ["  ".join(["v-sweep", *names])]
    for row in zip(columns[0], *columns):
        lines.append("  ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def butterfly_columns(q_first, qb_first, q_second, qb_second):
    return ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"], [q_first, qb_first, q_second, qb_second]


def write_sweep(flip=0.35, supply=1.08, points=1001):
    bitline = np.linspace(supply, 0, points)
    held = bitline > flip
    q = np.where(held, supply - 0.3 * (supply - bitline), 0.02)
    qb = np.where(held, 0.12, supply)
    return bitline, q, qb


# butterfly

def test_steep_inverters_give_the_threshold_square():
    # thresholds at 0.45 and 0.35 of the supply: lobes min(0.45, 0.65) and min(0.55, 0.35)
    first = lambda x: inverter(x, 0.45, 0.0005)
    second = lambda x: inverter(x, 0.35, 0.0005)
    lobes = butterfly_lobes(*butterfly(first, second))
    assert lobes == pytest.approx((0.45 * SUPPLY, 0.35 * SUPPLY), abs=2e-3)
    assert read_snm(*butterfly(first, second)) == pytest.approx(0.35 * SUPPLY, abs=2e-3)


def test_symmetric_sloped_inverters():
    # rails flat up to 0.4 and from 0.6 with a slope of -5 between: the square sits on the rails
    same = lambda x: inverter(x, 0.5, 0.1)
    lobes = butterfly_lobes(*butterfly(same, same))
    assert lobes == pytest.approx((0.4 * SUPPLY, 0.4 * SUPPLY), abs=1e-3)


def test_unequal_lobes_in_both_orders():
    # upper lobe: corner (0, 0.5) reaches the first curve's slope where 0.5 + s = 3 - 5 s
    # lower lobe: corner (0.6, 0) reaches the second curve's slope where 0.6 + s = 2.5 - 5 s
    first = lambda x: inverter(x, 0.5, 0.1)
    second = lambda x: inverter(x, 0.4, 0.1)
    upper, lower = 2.5 / 6 * SUPPLY, 1.9 / 6 * SUPPLY

    assert butterfly_lobes(*butterfly(first, second)) == pytest.approx((upper, lower), abs=1e-3)
    assert butterfly_lobes(*butterfly(second, first)) == pytest.approx((lower, upper), abs=1e-3)
    assert read_snm(*butterfly(first, second)) == pytest.approx(lower, abs=1e-3)
    assert read_snm(*butterfly(second, first)) == pytest.approx(lower, abs=1e-3)


def test_scales_with_the_supply():
    first = lambda x: inverter(x, 0.45, 0.0005, supply=1.08)
    second = lambda x: inverter(x, 0.35, 0.0005, supply=1.08)
    assert read_snm(*butterfly(first, second, supply=1.08)) == pytest.approx(0.35 * 1.08, abs=2e-3)


def test_read_disturbed_low_level_narrows_the_lobe():
    # the first curve's low level rises to 0.2 of the supply, so the lower lobe loses that much height
    x = sweep()
    first = np.interp(x, np.array([0, 0.4495, 0.4505, 1]) * SUPPLY, np.array([1, 1, 0.2, 0.2]) * SUPPLY)
    second = inverter(x, 0.45, 0.0005)
    assert read_snm(x, first, second, x) == pytest.approx((0.45 - 0.2) * SUPPLY, abs=2e-3)


@pytest.mark.parametrize("high, low", [(1.0, 0.0), (0.95, 0.1)])
def test_lost_lobe_reads_zero(high, low):
    # the first curve's low level of 0.6 stays above the other threshold, so one state is left
    x = sweep()
    first = np.interp(x, np.array([0, 0.4495, 0.4505, 1]) * SUPPLY, np.array([high, high, 0.6, 0.6]) * SUPPLY)
    second = np.interp(x, np.array([0, 0.3495, 0.3505, 1]) * SUPPLY, np.array([1, 1, low, low]) * SUPPLY)
    assert read_snm(x, first, second, x) == 0.0


def test_curves_that_never_cross_fail():
    x = sweep()
    curve = inverter(x, 0.45, 0.0005)
    with pytest.raises(MeasureError, match="never cross"):
        read_snm(x, curve, x, curve + 0.1)


# write sweep

@pytest.mark.parametrize("flip", [0.25, 0.35, 0.6])
def test_write_margin_finds_the_flip(flip):
    assert write_margin(*write_sweep(flip)) == pytest.approx(flip, abs=2e-3)


def test_write_margin_takes_the_first_flip_in_sweep_order():
    bitline, q, qb = write_sweep(0.4)
    late = bitline < 0.1
    q[late], qb[late] = 0.0, 1.08
    assert write_margin(bitline, q, qb) == pytest.approx(0.4, abs=2e-3)


def test_write_sweep_without_a_flip_fails():
    bitline, q, qb = write_sweep(-1.0)
    with pytest.raises(MeasureError, match="never flips"):
        write_margin(bitline, q, qb)


def test_write_sweep_starting_flipped_fails():
    bitline, q, qb = write_sweep(0.35)
    with pytest.raises(MeasureError, match="Q = 1"):
        write_margin(bitline, qb, q)


def test_rising_write_sweep_fails():
    bitline, q, qb = write_sweep(0.35)
    with pytest.raises(MeasureError, match="steadily down"):
        write_margin(bitline[::-1], q[::-1], qb[::-1])


# files

def test_files_round_trip(tmp_path):
    first = lambda x: inverter(x, 0.45, 0.0005)
    second = lambda x: inverter(x, 0.35, 0.0005)
    write_table(tmp_path / "butterfly.dat", *butterfly_columns(*butterfly(first, second)))
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], list(write_sweep(0.3)))
    assert butterfly_file(tmp_path / "butterfly.dat") == pytest.approx(0.35 * SUPPLY, abs=2e-3)
    assert write_file(tmp_path / "write.dat") == pytest.approx(0.3, abs=2e-3)


def test_columns_are_found_by_name(tmp_path):
    names, columns = butterfly_columns(*butterfly(lambda x: inverter(x, 0.45, 0.0005), lambda x: inverter(x, 0.35, 0.0005)))
    write_table(tmp_path / "butterfly.dat", names[::-1], columns[::-1])
    assert butterfly_file(tmp_path / "butterfly.dat") == pytest.approx(0.35 * SUPPLY, abs=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        butterfly_file(tmp_path / "butterfly.dat")


def test_empty_file_fails(tmp_path):
    (tmp_path / "write.dat").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        write_file(tmp_path / "write.dat")


def test_garbled_file_fails(tmp_path):
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], list(write_sweep(0.3)))
    lines = (tmp_path / "write.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0x", 1)
    (tmp_path / "write.dat").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not numeric"):
        write_file(tmp_path / "write.dat")


def test_truncated_row_fails(tmp_path):
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], list(write_sweep(0.3)))
    text = (tmp_path / "write.dat").read_text()
    (tmp_path / "write.dat").write_text(text[:len(text) // 2].rsplit(" ", 1)[0])
    with pytest.raises(MeasureError, match="fields"):
        write_file(tmp_path / "write.dat")


def test_wrong_columns_fail(tmp_path):
    write_table(tmp_path / "write.dat", ["v(bl)", "v(q)", "v(qb)"], list(write_sweep(0.3)))
    with pytest.raises(MeasureError, match="no column"):
        read_columns(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"])


def test_nan_fails(tmp_path):
    bitline, q, qb = write_sweep(0.3)
    q[10] = np.nan
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], [bitline, q, qb])
    with pytest.raises(MeasureError, match="not finite"):
        write_file(tmp_path / "write.dat")


# post entry point

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.bitcell"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_both_figures(tmp_path):
    first = lambda x: inverter(x, 0.45, 0.0005)
    second = lambda x: inverter(x, 0.35, 0.0005)
    write_table(tmp_path / "butterfly.dat", *butterfly_columns(*butterfly(first, second)))
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], list(write_sweep(0.3)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2
    name, value = lines[0].split(" = ")
    assert name == "rsnm_mv" and float(value) == pytest.approx(420, abs=2)
    name, value = lines[1].split(" = ")
    assert name == "write_margin_mv" and float(value) == pytest.approx(300, abs=2)


def test_post_fails_without_a_file(tmp_path):
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], list(write_sweep(0.3)))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "butterfly.dat" in done.stderr
    assert "rsnm_mv" not in done.stdout


def test_post_fails_when_the_cell_never_flips(tmp_path):
    first = lambda x: inverter(x, 0.45, 0.0005)
    write_table(tmp_path / "butterfly.dat", *butterfly_columns(*butterfly(first, first)))
    write_table(tmp_path / "write.dat", ["v(blw)", "v(xw.q)", "v(xw.qb)"], list(write_sweep(-1.0)))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "never flips" in done.stderr
