import numpy as np
import pytest

from measure import column
from measure.waves import MeasureError
from stimulus import plans

VDD = 1.2
TRIP = 0.6
STEP = 50e-12
RAMP = 100e-12
WORD_LINE = 0.3e-9
READ = 0.4e-9
HIGH_BITLINE = 1.25
PLAN = plans.column()
READS = [index for index, cycle in enumerate(PLAN.cycles) if cycle.ce and not cycle.we]
ONES = [index for index in READS if PLAN.cycles[index].expect == 1]


def wave(time, start, changes):
    """start, then a linear ramp centred on each (moment, level)."""
    moments, levels, level = [0.0], [start], start
    for moment, new in sorted(changes):
        moments += [moment - RAMP / 2, moment + RAMP / 2]
        levels += [level, new]
        level = new
    return np.interp(time, moments + [time[-1] + 1.0], levels + [level])


def run(q_delay=None, q_extra=(), bitline_extra=(), stuck=(), step=STEP):
    """A good column: each word line 0.3 ns after both CLK edges, Q taking each read 0.4 ns after its word
    line, BL falling for a 0 and held at 1.25 V for a 1. The extras add (moment, level) changes, and Q
    stays put in the stuck reads."""
    q_delay = q_delay or {}
    time = np.arange(0.0, PLAN.stop + step / 2, step)
    lines = {row: [] for row in range(plans.WORDS)}
    q_changes, bitline_changes = list(q_extra), list(bitline_extra)
    for index, cycle in enumerate(PLAN.cycles):
        up, down = cycle.rise + WORD_LINE, cycle.fall + WORD_LINE
        lines[cycle.address] += [(up, VDD), (down, 0.0)]
        if index in READS and index not in stuck:
            q_changes.append((up + q_delay.get(index, READ), VDD * cycle.expect))
        if (index in READS and cycle.expect == 0) or (cycle.we and cycle.data == 0):
            bitline_changes += [(up + 0.2e-9, 0.0), (down + 0.5e-9, HIGH_BITLINE)]
    first = PLAN.cycles[READS[0]].expect
    table = {"time": time, "v(q)": wave(time, VDD * (1 - first), q_changes),
             "v(xcolumn.bl)": wave(time, HIGH_BITLINE, bitline_changes)}
    table |= {f"v(wl{row})": wave(time, 0.0, changes) for row, changes in lines.items()}
    return table


def sweep(trip=TRIP, rising=False):
    bitline = np.arange(0.0, VDD + 0.5e-3, 1e-3)
    sense = VDD / (1 + np.exp(-(bitline - trip) / 0.02 * (1 if rising else -1)))
    return bitline, sense


def word_line_up(index):
    return PLAN.cycles[index].rise + WORD_LINE


def dip(index, level, offset=5e-9):
    moment = word_line_up(index) + offset
    return [(moment, level), (moment + 1e-9, HIGH_BITLINE)]


def test_a_good_column():
    found = column.figures(run(), sweep(), VDD)
    assert found["errors"] == 0
    assert found["read_ns"] == pytest.approx(0.4, abs=1e-3)
    assert found["read_one_margin_mv"] == pytest.approx((HIGH_BITLINE - TRIP) * 1e3, abs=0.5)
    assert found["trip_mv"] == pytest.approx(TRIP * 1e3, abs=0.5)


def test_trip_point_is_where_the_inverter_output_falls_through_half_supply():
    assert column.trip_point(*sweep(0.7), VDD) == pytest.approx(0.7, abs=1e-4)
    assert column.trip_point(*sweep(0.45), 1.08) == pytest.approx(0.45 + 0.02 * np.log(1.2 / 0.54 - 1), abs=1e-4)


def test_trip_point_needs_a_falling_output_and_a_rising_sweep():
    with pytest.raises(MeasureError):
        column.trip_point(*sweep(rising=True), VDD)
    bitline, sense = sweep()
    with pytest.raises(MeasureError):
        column.trip_point(bitline[::-1], sense[::-1], VDD)
    with pytest.raises(MeasureError):
        column.trip_point(bitline, np.full_like(bitline, VDD), VDD)
    with pytest.raises(MeasureError):
        column.trip_point(bitline, np.interp(bitline, [0.3, 0.5, 0.8, 1.0], [VDD, 0.0, VDD, 0.0]), VDD)


@pytest.mark.parametrize("slow, fast", [(READS[0], READS[-1]), (READS[-1], READS[0])])
def test_read_time_is_the_worst_read_from_the_word_line_rise(slow, fast):
    found = column.figures(run(q_delay={slow: 0.9e-9, fast: 0.6e-9}), sweep(), VDD)
    assert found["read_ns"] == pytest.approx(0.9, abs=1e-3)
    assert found["errors"] == 0


@pytest.mark.parametrize("deep, shallow", [(ONES[0], ONES[-1]), (ONES[-1], ONES[0])])
def test_margin_is_the_lowest_bitline_over_the_reads_of_a_one(deep, shallow):
    table = run(bitline_extra=dip(deep, 1.0) + dip(shallow, 1.1))
    assert column.figures(table, sweep(), VDD)["read_one_margin_mv"] == pytest.approx(400, abs=0.5)


def test_margin_is_negative_below_the_trip_point():
    table = run(bitline_extra=dip(ONES[3], 0.5))
    assert column.figures(table, sweep(), VDD)["read_one_margin_mv"] == pytest.approx(-100, abs=0.5)


def test_margin_ignores_the_bitline_outside_the_word_line_pulse_of_a_one():
    index = ONES[2]
    before = dip(index, 0.3, offset=-2e-9)
    after = dip(index, 0.3, offset=10.5e-9)
    inside = dip(index, 1.15, offset=9.8e-9)
    table = run(bitline_extra=before + after + inside)
    assert column.figures(table, sweep(), VDD)["read_one_margin_mv"] == pytest.approx(550, abs=0.5)


def test_q_is_sampled_at_clk_fall_and_just_before_the_next_rise():
    index = READS[5]
    cycle, following = PLAN.cycles[index], PLAN.cycles[index + 1]
    right, wrong = VDD * cycle.expect, VDD * (1 - cycle.expect)
    at_fall = [(cycle.fall - 0.2e-9, wrong), (cycle.fall + 0.2e-9, right)]
    before_next = [(following.rise - 0.3e-9, wrong), (following.rise + 0.1e-9, right)]
    between = [(cycle.fall + 3e-9, wrong), (cycle.fall + 4e-9, right)]
    assert column.figures(run(q_extra=at_fall), sweep(), VDD)["errors"] == 1
    assert column.figures(run(q_extra=before_next), sweep(), VDD)["errors"] == 1
    assert column.figures(run(q_extra=between), sweep(), VDD)["errors"] == 0


def test_q_must_hold_through_a_checked_write():
    index = next(index for index, cycle in enumerate(PLAN.cycles) if cycle.we and cycle.expect is not None)
    cycle = PLAN.cycles[index]
    flipped = [(cycle.rise + 1e-9, VDD * (1 - cycle.expect)), (PLAN.cycles[index + 1].rise + 0.1e-9, VDD * cycle.expect)]
    assert column.figures(run(q_extra=flipped), sweep(), VDD)["errors"] == 2


def test_read_time_takes_the_last_crossing_of_a_glitch():
    index = READS[3]
    right, wrong = VDD * PLAN.cycles[index].expect, VDD * (1 - PLAN.cycles[index].expect)
    glitch = [(word_line_up(index) + 0.8e-9, wrong), (word_line_up(index) + 1.2e-9, right)]
    assert column.figures(run(q_extra=glitch), sweep(), VDD)["read_ns"] == pytest.approx(1.2, abs=1e-3)


def test_a_read_too_late_for_clk_fall_counts_once_and_sets_the_read_time():
    index = READS[7]
    found = column.figures(run(q_delay={index: 10.5e-9}), sweep(), VDD)
    assert found["errors"] == 1
    assert found["read_ns"] == pytest.approx(10.5, abs=1e-3)


def test_a_read_that_never_moves_q_fails():
    with pytest.raises(MeasureError, match="did not move"):
        column.figures(run(stuck=[READS[4]]), sweep(), VDD)


def test_a_missing_word_line_or_a_short_run_fails():
    table = run()
    table["v(wl3)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        column.figures(table, sweep(), VDD)
    short = {name: values[: len(values) // 2] for name, values in run().items()}
    with pytest.raises(MeasureError):
        column.figures(short, sweep(), VDD)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    write_table(tmp_path / "column.dat", run(step=100e-12))
    bitline, sense = sweep()
    write_table(tmp_path / "trip.dat", {"v-sweep": bitline, "v(xtrip.sense)": sense})
    return tmp_path


def test_main_prints_the_figures(folder, capsys):
    assert column.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["errors"]) == 0
    assert float(printed["read_ns"]) == pytest.approx(0.4, abs=1e-3)
    assert float(printed["read_one_margin_mv"]) == pytest.approx(650, abs=0.5)


@pytest.mark.parametrize("damage", ["no table", "no sweep", "garbled row", "flat sweep", "fallback"])
def test_main_fails_on_a_missing_or_garbled_input(folder, capsys, damage):
    if damage == "no table":
        (folder / "column.dat").unlink()
    elif damage == "no sweep":
        (folder / "trip.dat").unlink()
    elif damage == "garbled row":
        lines = (folder / "column.dat").read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        (folder / "column.dat").write_text("\n".join(lines) + "\n")
    elif damage == "flat sweep":
        bitline, _ = sweep()
        write_table(folder / "trip.dat", {"v-sweep": bitline, "v(xtrip.sense)": np.full_like(bitline, VDD)})
    else:
        (folder / "run.log").write_text("Note: Transient op started\n")
    assert column.main() == 1
    assert capsys.readouterr().out == ""
