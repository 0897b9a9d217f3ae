import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"]
VDDA = 1.32


def hold_curve(x, threshold, low):
    """A steep inverter between the cell's rails, VSSA below and VDDA above."""
    return np.where(x < threshold, VDDA, low)


def write_butterfly(folder, first, second, low, points=265):
    # the deck forces Q and QB from 0 V up to VDDA, below VSSA too
    sweep = np.linspace(0, 1, points)
    forced = sweep * VDDA
    columns = [sweep, forced, hold_curve(forced, first, low), hold_curve(forced, second, low), forced]
    lines = ["  ".join(["v-sweep", *NAMES])]
    lines += ["  ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    (folder / "butterfly.dat").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "measure.retention_margin"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def margin(done):
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "hold_margin_mv"
    return float(value)


# known answers

def test_margin_is_the_smaller_lobe_in_millivolts(tmp_path):
    # VSSA 0.2 V: lobes min(0.70 - 0.2, 1.32 - 0.85) = 0.47 V and min(1.32 - 0.70, 0.85 - 0.2) = 0.62 V
    write_butterfly(tmp_path, 0.70, 0.85, 0.2)
    assert margin(run_post(tmp_path)) == pytest.approx(470, abs=6)


def test_swapped_halves_give_the_same_worst_lobe(tmp_path):
    write_butterfly(tmp_path, 0.85, 0.70, 0.2)
    assert margin(run_post(tmp_path)) == pytest.approx(470, abs=6)


def test_raised_vssa_narrows_the_margin(tmp_path):
    # VSSA 0.3 V: lobes min(0.40, 0.47) and min(0.62, 0.55), so 0.40 V
    write_butterfly(tmp_path, 0.70, 0.85, 0.3)
    assert margin(run_post(tmp_path)) == pytest.approx(400, abs=6)


def test_a_cell_that_holds_one_state_has_no_margin(tmp_path):
    # both halves switch below VSSA, so the low state is never held
    write_butterfly(tmp_path, 0.15, 0.15, 0.2)
    assert margin(run_post(tmp_path)) == 0.0


# inputs that can't be measured

def test_missing_butterfly_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "butterfly.dat" in done.stderr
    assert "hold_margin_mv" not in done.stdout


def test_garbled_butterfly_fails(tmp_path):
    write_butterfly(tmp_path, 0.70, 0.85, 0.2)
    lines = (tmp_path / "butterfly.dat").read_text().splitlines()
    lines[50] = lines[50].replace("e-01", "e-0x", 1)
    (tmp_path / "butterfly.dat").write_text("\n".join(lines))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "not numeric" in done.stderr


def test_butterfly_without_the_pair_fails(tmp_path):
    write_butterfly(tmp_path, 0.70, 0.85, 0.2)
    text = (tmp_path / "butterfly.dat").read_text()
    (tmp_path / "butterfly.dat").write_text(text.replace("v(xb.qb)", "v(xb.q0)", 1))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no column" in done.stderr


def test_run_folder_must_be_named(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "measure.retention_margin"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
