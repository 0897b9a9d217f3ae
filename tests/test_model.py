import math

import numpy as np
import pytest

from measure.waves import MeasureError
from model import access, equations, margins
from model.__main__ import main
from model.spice import SimulationError, check_log, port_capacitance, printed, spice_number, subcircuits
from stimulus import plans, sources

BITCELL = """.subckt bitcell BL BLB WL VDDA VSS
XMPL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.4u ng=1 m=1 as=0.0585p ad=0.1005p ps=0.78u pd=1.34u
XMNL Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.153p ad=0.07425p ps=1.32u pd=0.92u
XMAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1 as=0.07425p ad=0.0555p ps=0.92u pd=0.74u
.ends bitcell
"""

MISMATCH = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


# read access

def test_bitline_time_known_answer():
    # 20 fF over 0.6 V at 40 uA is 0.3 ns
    assert equations.bitline_time(20e-15, 1.2, 0.6, 40e-6) == pytest.approx(0.3e-9, rel=1e-12)


def test_bitline_time_refuses_a_trip_point_above_the_start():
    with pytest.raises(ValueError):
        equations.bitline_time(20e-15, 0.6, 1.2, 40e-6)
    with pytest.raises(ValueError):
        equations.bitline_time(20e-15, 1.2, 0.6, -40e-6)


def test_read_access_adds_the_terms():
    assert equations.read_access(0.25e-9, 0.35e-9, 0.2e-9) == pytest.approx(0.8e-9)


def test_following_time_with_a_constant_current_is_charge_over_current():
    times = np.linspace(0, 1e-9, 11)
    assert equations.following_time(12e-15, times, np.full(11, 40e-6)) == pytest.approx(0.3e-9, rel=1e-9)


def test_following_time_loses_half_the_ramp():
    # a current rising linearly to 40 uA over 0.2 ns, then flat, takes tau / 2 longer than a step
    times = np.linspace(0, 1e-9, 101)
    currents = np.minimum(times / 0.2e-9, 1) * 40e-6
    assert equations.following_time(12e-15, times, currents) == pytest.approx(0.3e-9 + 0.1e-9, rel=1e-6)


def test_following_time_inside_the_ramp_and_past_the_waveform():
    times = np.linspace(0, 0.2e-9, 21)
    currents = times / 0.2e-9 * 40e-6
    # 1 fC is reached inside the ramp, where charge = I0 t^2 / (2 tau)
    assert equations.following_time(1e-15, times, currents) == pytest.approx(math.sqrt(2 * 1e-15 * 0.2e-9 / 40e-6), rel=1e-6)
    # past the last sample the last current holds
    assert equations.following_time(12e-15, times, currents) == pytest.approx(0.2e-9 + (12e-15 - 4e-15) / 40e-6, rel=1e-9)


def test_following_time_refuses_bad_waveforms():
    with pytest.raises(ValueError):
        equations.following_time(1e-15, [0, 1e-9], [0, 0])
    with pytest.raises(ValueError):
        equations.following_time(1e-15, [1e-9, 0], [1e-6, 1e-6])
    with pytest.raises(ValueError):
        equations.following_time(1e-15, [0], [1e-6])


def test_read_one_and_the_slower_path_in_either_order():
    assert equations.read_one(0.35e-9, 0.55e-9) == pytest.approx(0.9e-9)
    assert equations.slower(0.8e-9, 0.9e-9) == pytest.approx(0.9e-9)
    assert equations.slower(0.9e-9, 0.8e-9) == pytest.approx(0.9e-9)
    with pytest.raises(ValueError):
        equations.slower(0.8e-9, 0.0)


def test_model_figures_predict_the_slower_path_in_either_order():
    found = {"capacitance": 20e-15, "start": 1.2, "trip": 0.6, "current": 40e-6, "threshold": 0.4, "periphery": 1.15,
             "clock": 0.25e-9, "bitline": 0.35e-9, "readout": 0.2e-9, "enable": 0.3e-9, "latch": 0.4e-9}
    figures = access.model_figures(found)
    assert figures["zero_ns"] == pytest.approx(0.8)
    assert figures["one_ns"] == pytest.approx(0.7)
    assert figures["model_access_ns"] == pytest.approx(0.8)
    assert figures["bitline_step_ns"] == pytest.approx(0.3)
    figures = access.model_figures(found | {"latch": 0.6e-9})
    assert figures["model_access_ns"] == pytest.approx(0.9)


def test_error_pct_is_a_distance_in_both_directions():
    assert equations.error_pct(0.8, 1.0) == pytest.approx(20)
    assert equations.error_pct(1.2, 1.0) == pytest.approx(20)
    assert equations.error_pct(1.0, 0.8) == pytest.approx(25)
    with pytest.raises(ValueError):
        equations.error_pct(1.0, 0.0)


def read(address, access_time, wrong=0, bitline=0.3e-9, latch=0.4e-9, periphery=1.1):
    return {"address": address, "access": access_time, "wrong": wrong, "clock": 0.2e-9, "bitline": bitline, "readout": 0.2e-9,
            "enable": 0.3e-9, "latch": latch, "periphery": periphery, "start": 1.2}


def test_agreement_takes_the_slower_read_in_either_order():
    model = {"model_access_ns": 0.9}
    for reads in ([read(0, 0.8e-9, bitline=0.4e-9, periphery=1.05), read(15, 1.0e-9, latch=0.7e-9)],
                  [read(15, 1.0e-9, latch=0.7e-9), read(0, 0.8e-9, bitline=0.4e-9, periphery=1.05)]):
        figures = access.agreement(model, reads)
        assert figures["deck_access_ns"] == pytest.approx(1.0)
        assert figures["deck_word"] == 15
        assert figures["error_pct"] == pytest.approx(10)
        # the 0 path is slowest in one read and the 1 path in the other
        assert figures["deck_bitline_ns"] == pytest.approx(0.4)
        assert figures["deck_zero_ns"] == pytest.approx(0.8)
        assert figures["deck_vddp_mv"] == pytest.approx(1050)
        assert figures["deck_latch_ns"] == pytest.approx(0.7)
        assert figures["deck_one_ns"] == pytest.approx(1.0)


def test_agreement_refuses_a_deck_that_read_wrong():
    with pytest.raises(MeasureError):
        access.agreement({"model_access_ns": 0.9}, [read(0, 0.8e-9, wrong=1)])


def test_model_reads_change_every_address_bit_against_its_neighbours():
    plan = plans.model_read()
    for cycle in plan.cycles:
        # the inputs hold the complement until the setup point, so every bit changes there, and
        # neighbouring bits, on neighbouring tracks, change in opposite directions
        bits = [cycle.address >> bit & 1 for bit in range(4)]
        assert all(bits[bit] != bits[bit + 1] for bit in range(3))


def access_table(word_line_delay=0.3e-9, enable_delay=0.4e-9, threshold=0.4, vdd=1.2, periphery=1.1):
    time = np.linspace(0, 3e-9, 3001)
    clk = np.clip((time - 1e-9) / 50e-12, 0, 1) * vdd
    word_line = np.clip((time - 1e-9 - word_line_delay) / 100e-12, 0, 1) * periphery
    enable = np.clip((time - 1e-9 - enable_delay) / 200e-12, 0, 1) * periphery
    return {"time": time, "v(clk)": clk, "v(xdut.wl0)": word_line, "v(xdut.le)": enable, "v(vtn)": np.full_like(time, threshold),
            "v(xdut.vddp)": np.full_like(time, periphery), "v(xdut.xcolumn0_bl)": np.full_like(time, 1.22)}


def test_access_crossings_known_answer():
    cycle = plans.model_read(addresses=(0,), first_rise=1e-9).cycles[0]
    start = access.access_crossings(access_table(), 1.2, cycle, "v(xdut.xcolumn0_bl)")
    # CLK is at half supply 25 ps after 1 ns; the word line passes 0.4 V of its 1.1 V at 4/11 of its 100 ps ramp
    assert start.clock == pytest.approx(0.3e-9 + 100e-12 * 4 / 11 - 25e-12, abs=2e-12)
    # LE is timed at half of VDDP, halfway up its own ramp, not at half of VDD
    assert start.enable == pytest.approx(0.4e-9 + 100e-12 - 25e-12, abs=2e-12)
    assert start.enable_level == pytest.approx(0.55)
    assert start.periphery == pytest.approx(1.1)
    assert start.bitline == pytest.approx(1.22)
    assert start.word_line[0][0] == 0 and start.word_line[1][0] == pytest.approx(0.4)


def test_access_crossings_refuses_a_word_line_that_stays_low():
    cycle = plans.model_read(addresses=(0,), first_rise=1e-9).cycles[0]
    table = access_table()
    table["v(xdut.wl0)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        access.access_crossings(table, 1.2, cycle, "v(xdut.xcolumn0_bl)")


def test_access_crossings_refuses_a_latch_that_never_opens():
    cycle = plans.model_read(addresses=(0,), first_rise=1e-9).cycles[0]
    table = access_table()
    table["v(xdut.le)"] = np.full_like(table["time"], 0.5)
    with pytest.raises(MeasureError):
        access.access_crossings(table, 1.2, cycle, "v(xdut.xcolumn0_bl)")


def latch_table(latch_delay=0.5e-9, start_high=False, vdd=1.2, periphery=1.1):
    time = np.linspace(0, 2e-9, 2001)
    enable = np.clip((time - 0.2e-9) / 200e-12, 0, 1) * periphery
    q = np.clip((time - 0.3e-9 - latch_delay + 50e-12) / 100e-12, 0, 1) * vdd
    if start_high:
        q = np.maximum(q, vdd)
    return {"time": time, "v(latch_enable)": enable, "v(q)": q}


def test_latch_crossing_known_answer():
    # LE passes half of VDDP 100 ps into its ramp, Q passes half supply latch_delay later
    assert access.latch_crossing(latch_table(), 1.2, 0.55) == pytest.approx(0.5e-9, abs=2e-12)
    assert access.latch_crossing(latch_table(latch_delay=0.25e-9), 1.2, 0.55) == pytest.approx(0.25e-9, abs=2e-12)
    # timed from a lower LE level, the delay grows by the ramp's time between the two levels
    assert access.latch_crossing(latch_table(), 1.2, 0.275) == pytest.approx(0.55e-9, abs=2e-12)


def test_latch_crossing_refuses_a_q_that_is_already_high_or_never_rises():
    with pytest.raises(MeasureError):
        access.latch_crossing(latch_table(start_high=True), 1.2, 0.55)
    table = latch_table()
    table["v(q)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        access.latch_crossing(table, 1.2, 0.55)
    table = latch_table()
    table["v(latch_enable)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        access.latch_crossing(table, 1.2, 0.55)


def test_model_access_stimulus_switches_every_input_at_setup():
    plan = plans.model_read(addresses=(0,), first_rise=1.1e-9)
    lines = sources.model_access_stimulus(plan)
    sources_by_pin = {line.split()[0][1:-len("_source")]: line for line in lines if line.startswith("v")}
    assert sources_by_pin["clk"] == "vclk_source clk_source 0 pwl(0 0 1100.0p 0 1150.0p {vdd})"
    assert sources_by_pin["pd"] == "vpd_source pd_source 0 pwl(0 0)"
    assert sources_by_pin["ret"] == "vret_source ret_source 0 pwl(0 0)"
    # the read takes CE high, WE low and address 0 at 0.1 ns, from their complements
    assert sources_by_pin["ce"] == "vce_source ce_source 0 pwl(0 0 100.0p 0 150.0p {vdd})"
    assert sources_by_pin["we"] == "vwe_source we_source 0 pwl(0 {vdd} 100.0p {vdd} 150.0p 0)"
    assert sources_by_pin["a3"] == "va3_source a3_source 0 pwl(0 {vdd} 100.0p {vdd} 150.0p 0)"
    assert len(sources_by_pin) == 3 + len(plans.INPUTS)
    assert ".ic v(xdut.xcolumn7.xread_latch)=0" in lines
    with pytest.raises(ValueError):
        sources.model_access_stimulus(plans.model_read())
    with pytest.raises(ValueError):
        sources.model_access_stimulus(plans.model_read(addresses=(0,), first_rise=0.4e-9))


def test_port_capacitance_sums_the_port_alone():
    netlist = """.subckt column WL0 LE Q VSS
Cw0 D LE 4.2e-16
Cw1 LE VSS 1.0f
Cw2 latch le_b 3e-16
X0 Q LE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends column
.subckt other LE VSS
C1 LE VSS 1p
.ends other
"""
    assert port_capacitance(netlist, "column", "le") == pytest.approx(1.42e-15)
    with pytest.raises(SimulationError):
        port_capacitance(netlist, "missing", "le")
    with pytest.raises(SimulationError):
        port_capacitance(netlist, "column", "pchb")
    with pytest.raises(SimulationError):
        port_capacitance(netlist.replace("1.0f", "wide"), "column", "le")


def test_model_read_moves_every_bit():
    plan = plans.model_read()
    words = [cycle.expect for cycle in plan.cycles]
    assert words == [plans.pattern(5), plans.pattern(10), plans.pattern(5)]
    assert all(first ^ second == 0xFF for first, second in zip(words, words[1:]))
    latches = [line for line in sources.model_stimulus(plan) if "xread_latch" in line]
    # pattern(5) is 0xA5: the latches start at its complement, bit 0 low and bit 1 high
    assert latches[0].endswith("=0") and latches[1].endswith("={vdd}") and latches[7].endswith("=0")


# margins

def test_sensitivity_and_quadrature():
    assert equations.sensitivity(0.110, 0.090) == pytest.approx(0.010)
    assert equations.sensitivity(0.090, 0.110) == pytest.approx(-0.010)
    assert equations.quadrature([0.003, 0.004]) == pytest.approx(0.005)


def test_lower_of_two_independent_equal():
    mean, sigma = equations.lower_of_two(0.0, 1.0, 0.0, 1.0, 0.0)
    assert mean == pytest.approx(-1 / math.sqrt(math.pi))
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi))


def test_lower_of_two_picks_the_lower_in_either_order():
    assert equations.lower_of_two(0.1, 0.01, 0.5, 0.01, 0.0) == pytest.approx((0.1, 0.01), rel=1e-6)
    assert equations.lower_of_two(0.5, 0.01, 0.1, 0.01, 0.0) == pytest.approx((0.1, 0.01), rel=1e-6)


def test_read_margin_of_opposed_lobes():
    # one parameter moving the lobes by +10 and -10 mV: min(X, -X) about 0.2 V
    statistics = equations.read_margin((0.2, 0.2), [(0.21, 0.19)], [(0.19, 0.21)])
    assert statistics["mean"] == pytest.approx(0.2 - 0.01 * math.sqrt(2 / math.pi))
    assert statistics["sigma"] == pytest.approx(0.01 * math.sqrt(1 - 2 / math.pi))
    assert statistics["lobe_sigma"] == pytest.approx(0.01)
    assert equations.three_sigma(statistics) == pytest.approx(statistics["mean"] - 3 * statistics["sigma"])


def test_write_margin_statistics():
    statistics = equations.write_margin(0.4, [0.406, 0.392], [0.394, 0.408])
    assert statistics["mean"] == pytest.approx(0.4)
    assert statistics["sigma"] == pytest.approx(0.01)
    assert equations.three_sigma(statistics) == pytest.approx(0.37)
    with pytest.raises(ValueError):
        equations.write_margin(0.4, [0.41], [])


def test_mismatch_sigmas_and_device_scaling(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(MISMATCH)
    sigmas = margins.mismatch_sigmas(path)
    cell_devices = margins.devices(BITCELL)
    assert [(device.name, device.kind) for device in cell_devices] == [("xmpl", "pmos"), ("xmnl", "nmos"), ("xmal", "nmos")]
    pull_down = cell_devices[1]
    assert pull_down.sigma("delvto", sigmas) == pytest.approx(0.0039 / math.sqrt(0.3 * 0.13))
    assert pull_down.sigma("dw", sigmas) == pytest.approx(4e-9)
    shift = margins.Shift("xmnl_factuo_minus", pull_down, "factuo", -1)
    assert shift.value(sigmas) == pytest.approx(1 - 0.005 / math.sqrt(0.3 * 0.13))
    assert margins.Shift("xmnl_dl_plus", pull_down, "dl", 1).value(sigmas) == pytest.approx(0.13e-6 + 2e-9)


def test_mismatch_sigmas_refuses_a_missing_parameter(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(MISMATCH.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""))
    with pytest.raises(SimulationError):
        margins.mismatch_sigmas(path)


def test_alter_names_the_kit_instance():
    device = margins.devices(BITCELL)[0]
    lines = margins.alter(["xa", "xb"], margins.Shift("x", device, "dw", 1), 0.154e-6)
    assert lines == ["alter @n.xa.xmpl.nsg13_lv_pmos[w] = 1.54e-07", "alter @n.xb.xmpl.nsg13_lv_pmos[w] = 1.54e-07"]


def test_devices_refuses_a_cell_without_devices():
    with pytest.raises(SimulationError):
        margins.devices(".subckt bitcell A B\nR1 A B 1k\n.ends\n")


def test_spread_refuses_missing_sweeps(tmp_path):
    with pytest.raises(MeasureError):
        margins.spread(tmp_path, margins.shifts(margins.devices(BITCELL)))


# simulation output

def test_printed_reads_the_last_value():
    log = "q_fall              =  6.3649970e-10\nq_fall = 6.3649970000e-10\nother = 2\n"
    assert printed(log, ["q_fall", "other"]) == {"q_fall": pytest.approx(6.364997e-10), "other": 2.0}


@pytest.mark.parametrize("log", ["", "charge = nan\n", "charge = 1.0e-15x\n", "current = 1\n"])
def test_printed_refuses_missing_or_garbled_values(log):
    with pytest.raises(SimulationError):
        printed(log, ["charge"])


@pytest.mark.parametrize("log", ["Error: no such vector q_fall\n", "doAnalyses: TRAN:  Timestep too small\n",
                                 "Note: transient op failed, trying transient op\n"])
def test_check_log_refuses_failures(log):
    with pytest.raises(SimulationError):
        check_log(log, "deck")


def test_check_log_accepts_a_solved_operating_point():
    log = "Warning: singular matrix:  check node xdut.xcolumn1_xcell15_q\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert check_log(log, "deck") == log


def test_spice_numbers():
    assert spice_number("0.15u") == pytest.approx(0.15e-6)
    assert spice_number("74.24999f") == pytest.approx(74.24999e-15)
    assert spice_number("2e-9") == pytest.approx(2e-9)
    assert spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        spice_number("wide")


def test_subcircuits_refuses_an_unclosed_cell():
    assert set(subcircuits(BITCELL)) == {"bitcell"}
    with pytest.raises(SimulationError):
        subcircuits(BITCELL.replace(".ends bitcell\n", ""))


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["margins"]) == 1
    assert main(["access"]) == 1
    assert "SIGNOFF" in capsys.readouterr().err


def deck_table(plan, vdd=1.2, trip_level=0.6, word_line_delay=0.3e-9, slope=2e9, readout_delay=0.2e-9, one_delay=0.9e-9,
               enable_delay=0.35e-9, late_one=None):
    """A read deck's table with straight edges: CLK 50 ps ramps, word lines rising over 100 ps, each BL
    that reads 0 falling at slope from the word line's 0.4 V crossing, its Q falling readout_delay after BL
    passes trip_level, LE rising over 100 ps enable_delay after CLK, and Q of every 1 rising one_delay
    after CLK, or 0.1 ns later for the bit late_one."""
    time = np.arange(0, plan.stop + 0.2e-9, 1e-12)
    columns = {"time": time, "v(vtn)": np.full_like(time, 0.4), "v(xdut.vddp)": vdd - 0.05 - time * 1e6}

    def ramps(edges, ramp):
        points = [(0.0, edges[0][1])]
        for moment, level in edges[1:]:
            points += [(moment, points[-1][1]), (moment + ramp, level)]
        return np.interp(time, *zip(*points))

    columns["v(clk)"] = ramps([(0, 0)] + [edge for cycle in plan.cycles for edge in ((cycle.rise, vdd), (cycle.fall, 0))], 50e-12)
    columns["v(xdut.le)"] = ramps([(0, 0)] + [edge for cycle in plan.cycles for edge in ((cycle.rise + 25e-12 + enable_delay, vdd),
                                                                                        (cycle.fall + 0.2e-9, 0))], 100e-12)
    for address in {cycle.address for cycle in plan.cycles}:
        edges = [(0, 0)]
        for cycle in plan.cycles:
            if cycle.address == address:
                edges += [(cycle.rise + 25e-12 + word_line_delay, vdd), (cycle.fall + 0.2e-9, 0)]
        columns[f"v(xdut.wl{address})"] = ramps(edges, 100e-12)
    on = word_line_delay + 100e-12 / 3
    previous = plan.cycles[0].expect ^ 0xFF
    for bit in range(8):
        bitline, q = [(0.0, vdd)], [(0.0, float(previous >> bit & 1) * vdd)]
        for cycle in plan.cycles:
            start = cycle.rise + 25e-12 + on
            if cycle.expect >> bit & 1:
                risen = cycle.rise + 25e-12 + one_delay + (0.1e-9 if bit == late_one else 0.0)
                q += [(risen - 5e-12, 0.0), (risen + 5e-12, vdd)]
            else:
                tripped = start + (vdd - trip_level) / slope
                bitline += [(start, vdd), (start + vdd / slope, 0.0), (cycle.fall + 1e-9, 0.0), (cycle.fall + 1.1e-9, vdd)]
                q += [(tripped + readout_delay - 5e-12, vdd), (tripped + readout_delay + 5e-12, 0.0)]
        columns[f"v(xdut.xcolumn{bit}_bl)"] = np.interp(time, *zip(*bitline))
        columns[f"v(q{bit})"] = np.interp(time, *zip(*q))
    return columns


def test_deck_reads_known_answer():
    plan = plans.model_read()
    reads = access.deck_reads(deck_table(plan), plan, 1.2, 0.6, 0.6)
    assert len(reads) == 3
    for cycle, found in zip(plan.cycles, reads):
        assert found["wrong"] == 0
        assert found["clock"] == pytest.approx(0.3e-9 + 100e-12 / 3, abs=3e-12)
        assert found["bitline"] == pytest.approx(0.3e-9, abs=3e-12)
        assert found["readout"] == pytest.approx(0.2e-9, abs=3e-12)
        # LE passes 0.6 V halfway up its ramp; the 1s rise 0.9 ns after the clock edge's start, after every 0 has fallen
        assert found["enable"] == pytest.approx(0.35e-9 + 50e-12, abs=3e-12)
        assert found["latch"] == pytest.approx(0.9e-9 - 0.35e-9 - 50e-12, abs=3e-12)
        assert found["access"] == pytest.approx(0.9e-9, abs=3e-12)
        # VDDP falls by 1 mV a nanosecond, and BL still stands at the supply when the word line passes Vtn
        on = cycle.rise + 25e-12 + 0.3e-9 + 100e-12 / 3
        assert found["periphery"] == pytest.approx(1.2 - 0.05 - on * 1e6, abs=1e-6)
        assert found["start"] == pytest.approx(1.2, abs=1e-3)


def test_deck_reads_times_le_at_the_level_given():
    plan = plans.model_read()
    reads = access.deck_reads(deck_table(plan), plan, 1.2, 0.6, 0.3)
    assert reads[0]["enable"] == pytest.approx(0.35e-9 + 25e-12, abs=3e-12)


def test_deck_reads_catches_a_slow_zero():
    plan = plans.model_read()
    reads = access.deck_reads(deck_table(plan, readout_delay=0.5e-9), plan, 1.2, 0.6, 0.6)
    assert reads[0]["access"] == pytest.approx(0.3e-9 + 100e-12 / 3 + 0.3e-9 + 0.5e-9, abs=3e-12)


@pytest.mark.parametrize("late", [4, 7, 0, 3])
def test_deck_reads_takes_the_slowest_one(late):
    # the deck's words are complements, so each late bit reads 1, and is slow, in some of its reads
    plan = plans.model_read()
    reads = access.deck_reads(deck_table(plan, late_one=late), plan, 1.2, 0.6, 0.6)
    for cycle, found in zip(plan.cycles, reads):
        extra = 0.1e-9 if cycle.expect >> late & 1 else 0.0
        assert found["latch"] == pytest.approx(0.9e-9 - 0.35e-9 - 50e-12 + extra, abs=3e-12)


def test_deck_reads_refuses_a_bitline_that_never_trips():
    plan = plans.model_read()
    table = deck_table(plan)
    table["v(xdut.xcolumn2_bl)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(MeasureError):
        access.deck_reads(table, plan, 1.2, 0.6, 0.6)


def test_deck_reads_refuses_a_latch_that_never_opens_or_a_one_that_stays():
    plan = plans.model_read()
    table = deck_table(plan)
    table["v(xdut.le)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        access.deck_reads(table, plan, 1.2, 0.6, 0.6)
    table = deck_table(plan)
    table["v(q5)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        access.deck_reads(table, plan, 1.2, 0.6, 0.6)


def drawn_netlist(tmp_path, column_le="1f"):
    """An extraction with every net that the access deck loads: 3 fF on each in the macro, and on those that
    enter the columns 0.1 fF in the column, LE's given; word line k carries k + 1 fF in the macro."""
    words = [access.word_net(row) for row in range(plans.WORDS)]
    lines = [".subckt tisram CLK VSS"]
    lines += [f"Cw{index} {net} VSS 3f" for index, net in enumerate(access.ROUTED)]
    lines += [f"Cl{row} {net} VSS {row + 1}f" for row, net in enumerate(words)]
    lines += [f"Cx{index} xdecoder_{net} VSS 2f" for index, net in enumerate(access.PREDECODED)]
    lines += [".ends tisram", ".subckt column LE VSS"]
    lines += [f"Cw{index} {net} VSS {column_le if net == 'le' else '0.1f'}" for index, net in enumerate(access.COLUMN_NETS + tuple(words))]
    lines += [".ends column"]
    path = tmp_path / "netlist.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wire_loads_take_the_columns_own_wiring_off_the_nets_that_enter_them(tmp_path):
    routed, predecoded = access.wire_loads(drawn_netlist(tmp_path, column_le="0.25f"), 2)
    loads = {line.split()[1]: spice_number(line.split()[3]) for line in routed}
    assert loads["clke"] == pytest.approx(3e-15)
    assert loads["le"] == pytest.approx(3e-15 - plans.BITS * 0.25e-15)
    assert loads["pchb"] == pytest.approx(3e-15 - plans.BITS * 0.1e-15)
    # only the word line read, less the columns' own share of it
    assert loads["wl2"] == pytest.approx(3e-15 - plans.BITS * 0.1e-15)
    assert not {"wl0", "wl5"} & set(loads)
    routed, _ = access.wire_loads(drawn_netlist(tmp_path, column_le="0.25f"), 5)
    assert {line.split()[1]: spice_number(line.split()[3]) for line in routed}["wl5"] == pytest.approx(6e-15 - plans.BITS * 0.1e-15)
    assert {line.split()[1] for line in predecoded} == set(access.PREDECODED)
    assert all(spice_number(line.split()[3]) == pytest.approx(2e-15) for line in predecoded)


def test_wire_loads_keep_couplings_between_address_lines(tmp_path):
    path = drawn_netlist(tmp_path, column_le="0.25f")
    # one coupling written in each order, and one to a net that enters the columns, which stays lumped
    text = path.read_text().replace(".ends tisram", "Cc1 a0_l a1_l 1f\nCc2 a2_lb a1_lb 0.5f\nCc3 a3_l le 0.2f\n.ends tisram", 1)
    path.write_text(text)
    routed, _ = access.wire_loads(path, 5)
    loads = {line.split()[0]: (line.split()[1], line.split()[2], spice_number(line.split()[3])) for line in routed}
    assert loads["ccouple_a0_l_a1_l"] == ("a0_l", "a1_l", pytest.approx(1e-15))
    assert loads["ccouple_a1_lb_a2_lb"] == ("a1_lb", "a2_lb", pytest.approx(0.5e-15))
    assert not any(name.startswith("ccouple") and "le" in name.split("_")[1:] for name in loads)
    assert loads["cwire_a0_l"][2] == pytest.approx(3e-15)
    assert loads["cwire_a1_lb"][2] == pytest.approx(3e-15)
    assert loads["cwire_a3_l"][2] == pytest.approx(3.2e-15)
    assert loads["cwire_le"][2] == pytest.approx(3.2e-15 - plans.BITS * 0.25e-15)


def test_wire_loads_refuse_a_column_that_carries_more_than_the_macro(tmp_path):
    with pytest.raises(SimulationError):
        access.wire_loads(drawn_netlist(tmp_path, column_le="1f"), 2)
    (tmp_path / "netlist.spice").write_text(".subckt tisram CLK VSS\n.ends tisram\n")
    with pytest.raises(SimulationError):
        access.wire_loads(tmp_path / "netlist.spice", 2)


def test_level_file_places_loads_inside_their_subcircuit(tmp_path):
    class Folder:
        folder = tmp_path

    text = access.level_file(Folder, "decoder", loads={"decoder": ["cwire_low0 low0 VSS 2f"]}).read_text()
    lines = text.splitlines()
    assert lines.index("cwire_low0 low0 VSS 2f") == lines.index(".ends decoder") - 1
    assert not any(line.lower().startswith(".include") for line in lines)
    assert access.level_file(Folder).read_text() == ""
