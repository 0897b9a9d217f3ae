import re

import pytest

from stimulus import plans, sources


def test_pattern_puts_the_address_low_and_its_complement_high():
    assert plans.pattern(5) == 0xA5
    assert plans.pattern(0) == 0xF0
    assert plans.pattern(15) == 0x0F


def test_pair_order_reads_every_word_and_flips_every_bit_within_a_pair():
    order = plans.pair_order()
    assert sorted(order) == list(range(16))
    for first, second in zip(order[::2], order[1::2]):
        assert plans.pattern(first) ^ plans.pattern(second) == 0xFF


def test_macro_first_read_after_wake_differs_in_every_bit_from_the_last_before_sleep():
    plan = plans.macro()
    before = [cycle for cycle in plan.cycles if cycle.rise < plan.release and cycle.access][-1]
    after = next(cycle for cycle in plan.cycles if cycle.rise > plan.release)
    assert before.expect ^ after.expect == 0xFF


def test_macro_pd_rises_just_after_the_entry_write_and_sleeps_one_microsecond():
    plan = plans.macro()
    entry = next(cycle for cycle in plan.cycles if cycle.phase == "entry")
    assert entry.we and entry.ce
    assert plan.pd[0] == (pytest.approx(entry.rise + 0.5e-9), 1)
    assert plan.pd[1][0] - plan.pd[0][0] == pytest.approx(1e-6)
    first = next(cycle for cycle in plan.cycles if cycle.rise > plan.release)
    assert first.rise - plan.release == pytest.approx(5e-9)


def test_macro_holds_q_through_a_write_and_a_deselected_cycle():
    plan = plans.macro()
    hold = [cycle for cycle in plan.cycles if cycle.phase == "hold"]
    assert [(cycle.ce, cycle.we) for cycle in hold] == [(1, 0), (1, 1), (0, 1), (1, 0), (1, 0)]
    assert hold[0].expect == hold[1].expect == hold[2].expect
    assert hold[3].expect == plans.pattern(10)
    assert hold[4].expect == hold[1].data != plans.pattern(9)


def test_pd_cycles_write_nothing():
    plan = plans.macro()
    attempts = [cycle for cycle in plan.cycles if cycle.phase == "pd"]
    assert len(attempts) == 3 and all(cycle.ce and cycle.we for cycle in attempts)
    final = {cycle.address: cycle.expect for cycle in plan.cycles if cycle.phase == "final"}
    assert all(final[cycle.address] != cycle.data for cycle in attempts)


def test_inputs_switch_at_the_setup_and_hold_edges():
    plan = plans.macro()
    edges = sources.edges(plan)["a0"]
    cycle, following = plan.cycles[20], plan.cycles[21]
    assert (cycle.rise - plans.SETUP, cycle.address & 1) in edges
    assert (cycle.rise + plans.HOLD, 1 - (following.address & 1)) in edges


def test_pwl_levels_and_ramps():
    line = sources.pwl("ce", [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)])
    assert line == "vce_source ce_source 0 pwl(0 0 1000.0p 0 1050.0p {vdd} 3000.0p {vdd} 3050.0p 0)"


def test_wake_edge_writes_in_the_first_permitted_cycle():
    plan = plans.wake("edge")
    assert plan.cycles[0].rise - plan.release == pytest.approx(5e-9)
    assert plan.cycles[0].we and plan.cycles[1].expect == plan.cycles[0].data


def test_wake_late_releases_while_clk_is_high():
    plan = plans.wake("late")
    first = plan.cycles[0]
    assert first.rise < plan.release < first.fall


def test_stimulus_sets_every_cell():
    text = sources.decks()["standby"]
    assert len(re.findall(r"^\.ic v\(xdut\.xcolumn\d_xcell", text, re.M)) == 256
    assert ".ic v(xdut.xfooter_footer_on)={vdd}" in text and ".ic v(xdut.vssa)=0" in text
    assert len(re.findall(r"xcell\d+_q\)", " ".join(re.findall(r"^\.save.*", text, re.M)))) == 128
    with pytest.raises(ValueError):
        plans.wake("never")


def test_pwl_keeps_edges_apart_late_in_a_long_run():
    line = sources.pwl("clk", [(0.0, 0), (1.7655e-6, 1), (1.7755e-6, 0)])
    assert "1765500.0p 0 1765550.0p {vdd} 1775500.0p {vdd} 1775550.0p 0" in line


def test_pwl_rejects_overlapping_edges():
    with pytest.raises(ValueError):
        sources.pwl("clk", [(0.0, 0), (1e-9, 1), (1.02e-9, 0)])


def test_column_flips_every_cell_it_writes_and_q_in_every_read():
    plan = plans.column()
    cells = list(plan.contents)
    reads = []
    for cycle in plan.cycles:
        if cycle.we:
            assert cycle.data != cells[cycle.address]
            cells[cycle.address] = cycle.data
        else:
            assert cycle.expect == cells[cycle.address]
            reads.append(cycle.expect)
    assert len(reads) == 32 and all(first != second for first, second in zip(reads, reads[1:]))
    assert sorted(cycle.address for cycle in plan.cycles if not cycle.we) == sorted(list(range(16)) * 2)


def test_column_word_line_opens_after_precharge_is_off_and_closes_before_it_is_on():
    plan = plans.column()
    found = sources.column_edges(plan)
    cycle = plan.cycles[20]
    assert (cycle.rise, 1) in found["pchb"]
    assert (cycle.fall + 0.7e-9, 0) in found["pchb"]
    assert (cycle.rise + 0.2e-9, 1) in found[f"wl{cycle.address}"]
    assert (cycle.fall + 0.2e-9, 0) in found[f"wl{cycle.address}"]
    assert (cycle.rise + 0.2e-9, 1) in found["le"] and len(found["wen"]) == 1 + 2 * 32


def test_column_read_latch_starts_at_the_complement_of_the_first_read():
    plan = plans.column()
    first = next(cycle for cycle in plan.cycles if not cycle.we)
    text = sources.decks()["column"]
    assert first.expect == 0 and ".ic v(xcolumn.xread.latch)={vdd}" in text
    assert len(re.findall(r"^\.ic v\(xcolumn\.xcell\d+\.q\)", text, re.M)) == 16
    assert ".ic v(xcolumn.xcell0.q)={vdd_array}" in text and ".ic v(xcolumn.xcell1.q)=0" in text


def test_retention_starts_hold_the_cells_low_nodes_and_vssa_at_the_clamp_level():
    text = sources.decks()["retention"]
    assert ".ic v(xdut.vssa)={vssa_start}" in text
    assert len(re.findall(r"^\.ic v\(xdut\.xcolumn\d_xcell\d+_qb?\)=\{vssa_start\}", text, re.M)) == 128
    collapsed = sources.decks()["collapsed_retention"]
    assert ".ic v(xdut.xfooter_footer_on)=0" in collapsed and ".ic v(ret)={vdd}" in collapsed
    assert ".ic v(xdut.xfooter_footer_on)={vdd}" in sources.decks()["collapsed"]


def test_modes_and_retention_wake_drive_ret():
    decks = sources.decks()
    assert "vret_source ret_source 0 pwl(0 {vdd})" in decks["retention_wake"]
    ret = next(line for line in decks["modes"].split("\n") if line.startswith("vret_source"))
    assert ret.count("{vdd}") == 6
