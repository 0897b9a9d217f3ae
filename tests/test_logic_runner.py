import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

LOG = """run normal: done after 34 cycles, pass 1
failure: q6_stuck_low: pass is 1 after done, expected 0
selftest_tb: 5 runs ended
failures = 3
selftest_tb.sv:113: $finish called at 4001000 (1ps)
"""


def test_count_after_the_end_line():
    assert run.read_figure(LOG, "selftest_tb", "failures", "runs ended") == 3


@pytest.mark.parametrize("broken", [
    LOG.replace("selftest_tb: 5 runs ended\n", ""),
    LOG.replace("failures = 3", "failures = three"),
    LOG.replace("failures = 3", "failures = -3"),
    LOG.replace("failures = 3\n", ""),
    LOG + "failures = 0\n",
    "failures = 0\n" + LOG.replace("failures = 3\n", ""),
    "",
])
def test_missing_or_garbled_log_raises(broken):
    with pytest.raises(ValueError):
        run.read_figure(broken, "selftest_tb", "failures", "runs ended")
