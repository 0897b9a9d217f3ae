"""PWL sources, initial data and include files of the benches, typed out from their plans."""

import argparse
import sys
from pathlib import Path

from .plans import (BITS, HOLD, INPUTS, PRECHARGE_AFTER, RAMP, SETUP, WORD_LINE_AFTER, WORDS, column, complement, function,
                    input_window, macro, modes, pattern, pd_window, power, retention_wake, stopped_high, wake)


def column_edges(sequence):
    """(time, level) edges of the column's inputs, placed about the CLK edges as the control block and the
    row drivers place them at tt."""
    found = {"pchb": [(0.0, 0)], "le": [(0.0, 0)], "wen": [(0.0, 0)], "pdc": [(0.0, 0)]}
    found |= {f"wl{row}": [(0.0, 0)] for row in range(WORDS)}
    found["d"] = [(0.0, sequence.cycles[0].data & 1)]
    for cycle in sequence.cycles:
        found["d"].append((cycle.rise - SETUP, cycle.data & 1))
        found["pchb"] += [(cycle.rise, 1), (cycle.fall + PRECHARGE_AFTER, 0)]
        for pin in (f"wl{cycle.address}", "wen" if cycle.we else "le"):
            found[pin] += [(cycle.rise + WORD_LINE_AFTER, 1), (cycle.fall + WORD_LINE_AFTER, 0)]
    return found


def column_stimulus(sequence):
    """The column's sources, its cells, and its read latch at the complement of the first read, so that
    every read moves Q."""
    lines = [pwl(name, pin_edges) for name, pin_edges in column_edges(sequence).items()]
    first = next(cycle.expect for cycle in sequence.cycles if cycle.ce and not cycle.we)
    lines.append(f".ic v(xcolumn.xread.latch)={_level(1 - first)}")
    for row, bit in enumerate(sequence.contents):
        lines.append(f".ic v(xcolumn.xcell{row}.q)={_array(bit)}")
        lines.append(f".ic v(xcolumn.xcell{row}.qb)={_array(1 - bit)}")
    return lines


def pd_window_source(plan):
    """PD rising at the write's CLK rise plus pd_offset, a deck parameter, and falling at the release."""
    rise, release = plan.cycles[0].rise, plan.release
    points = ["0", "0", f"{{{rise:.6g}+pd_offset}}", "0", f"{{{rise + RAMP:.6g}+pd_offset}}", "{vdd}",
              _picoseconds(release), "{vdd}", _picoseconds(release + RAMP), "0"]
    return f"vpd_source pd_source 0 pwl({' '.join(points)})"


def input_window_sources(plan):
    """One PWL source a pin. In the first two cycles each input holds its value only from the rise less
    input_setup to the rise plus input_hold, deck parameters, and its complement outside; the last cycle
    keeps the bench's own setup and hold."""
    lines = [pwl(name, pin_edges) for name, pin_edges in edges(plan).items() if name in ("clk", "pd", "ret")]
    last = plan.cycles[-1]
    for pin in INPUTS:
        levels = [plan.inputs(cycle)[pin] for cycle in plan.cycles]
        moments = []
        for index, cycle in enumerate(plan.cycles[:-1]):
            moments.append((f"{cycle.rise:.6g}-input_setup", levels[index]))
            moments.append((f"{cycle.rise:.6g}+input_hold", 1 - levels[index]))
        moments.append((f"{last.rise - SETUP:.6g}", levels[-1]))
        points, level = ["0", _level(1 - levels[0])], 1 - levels[0]
        for moment, new in moments:
            if new == level:
                continue
            points += [f"{{{moment}}}", _level(level), f"{{{moment}+{RAMP:.6g}}}", _level(new)]
            level = new
        lines.append(f"v{pin}_source {pin}_source 0 pwl({' '.join(points)})")
    return lines


def edges(sequence):
    """(time, level) edges of every input pin, CLK, PD and RET included."""
    found = {"clk": [(0.0, 0)]}
    for pin, pin_edges in (("pd", sequence.pd), ("ret", sequence.ret)):
        found[pin] = [(0.0, 0)] if not pin_edges or pin_edges[0][0] > 0 else []
        found[pin] += pin_edges
    for cycle in sequence.cycles:
        found["clk"] += [(cycle.rise, 1), (cycle.fall, 0)]
    for pin in INPUTS:
        levels = [sequence.inputs(cycle)[pin] for cycle in sequence.cycles]
        pin_edges = [(0.0, levels[0])]
        for index, cycle in enumerate(sequence.cycles):
            pin_edges.append((cycle.rise - SETUP, levels[index]))
            if index + 1 < len(levels):
                after = 1 - levels[index + 1] if sequence.glitches else levels[index + 1]
                pin_edges.append((cycle.rise + HOLD, after))
        found[pin] = pin_edges
    return found


def pwl(name, pin_edges):
    points, level, last = ["0", _level(pin_edges[0][1])], pin_edges[0][1], 0.0
    for time, new in pin_edges[1:]:
        if new == level:
            continue
        if time <= last:
            raise ValueError(f"{name}: an edge at {time} s, not after {last} s")
        points += [_picoseconds(time), _level(level), _picoseconds(time + RAMP), _level(new)]
        level, last = new, time + RAMP
    return f"v{name}_source {name}_source 0 pwl({' '.join(points)})"


def _picoseconds(time):
    return f"{time * 1e12:.1f}p"


def _level(bit):
    return "{vdd}" if bit else "0"


def cell_node(bit, row, side, columns=False):
    """A cell's node in the macro. The macro is simulated from its extracted netlist, which is flat, so the
    schematic's path xcolumn0/xcell3/q is the node xcolumn0_xcell3_q there; a deck built of extracted columns
    (columns) names it xcolumn0.xcell3_q."""
    return f"xdut.xcolumn{bit}{'.' if columns else '_'}xcell{row}_{side}"


def initial_data(contents, low="0", columns=False):
    """.ic of every cell, its 0 node at low. ngspice holds these nodes through the operating point, which a
    .nodeset does not, and a failed .nodeset leaves the cells at mid-supply."""
    lines = []
    for row, word in enumerate(contents):
        for bit in range(BITS):
            value = word >> bit & 1
            # one node a line, because ngspice rejects a line that ends in a substituted parameter
            lines.append(f".ic v({cell_node(bit, row, 'q', columns)})={_array(value, low)}")
            lines.append(f".ic v({cell_node(bit, row, 'qb', columns)})={_array(1 - value, low)}")
    return lines


def footer_on():
    """.ic of the footer on and VSSA at VSS in plain power-down, the levels that its operating point takes; the
    operating point at tt needed ngspice's transient fallback with them left free."""
    return [".ic v(xdut.xfooter_footer_on)={vdd}", ".ic v(xdut.vssa)=0"]


def retention_start(contents):
    """.ic of every cell and of VSSA at vssa_start, a deck parameter that the array's operating point sets."""
    return [".ic v(xdut.vssa)={vssa_start}", *initial_data(contents, "{vssa_start}")]


def collapsed_start(retention=False):
    """.ic of the periphery after a long sleep, for a transient that skips the operating point (uic): VDDP
    and every bitline at 0 V, and the always-on PD path in power-down with CLK low, the footer off in
    retention and on otherwise. Nodes left out start at 0 V, as the whole periphery does."""
    # the supplies too, because a node left out starts at 0 V under uic, and the supplies' step at the
    # first time point would couple the floating bitlines up through the extracted wiring
    # PD's pin as well: the bench buffer's output would start low, and the PD latch, open with CLK low,
    # would turn the header on for the buffer's delay
    lines = [".ic v(vdd)={vdd}", ".ic v(vdda)={vdd_array}", ".ic v(vbench)={vdd}", ".ic v(pd)={vdd}",
             ".ic v(xdut.vddp)=0"]
    for bit in range(BITS):
        lines += [f".ic v(xdut.xcolumn{bit}_{side})=0" for side in ("bl", "blb")]
    always_on = {"xdut.xheader_clk_b": 1, "xdut.xheader_pd_n": 0, "xdut.xheader_pdi": 1, "xdut.pdb": 0, "xdut.pdc": 1,
                 "xdut.xheader_header_gate": 1, "xdut.xfooter_footer_on": 0 if retention else 1}
    lines += [f".ic v({node})={_level(level)}" for node, level in always_on.items()]

    # VDDP is held at 0 V for the first nanosecond, because the devices' internal nodes start at 0 V under
    # uic and turn the header on for about 300 ps before they settle
    lines += ["vhold_vddp hold_vddp 0 pwl(0 1 1n 1 1.05n 0)", "shold_vddp xdut.vddp 0 hold_vddp 0 hold_switch",
              ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12"]

    # in retention RET's pin starts high, for the reason given for PD, and VSSA is held at its start for
    # the same nanosecond, because those internal nodes lift it by up to 250 mV in the first 100 ps
    if retention:
        lines += [".ic v(ret)={vdd}", "vhold_vssa_level hold_vssa_level 0 {vssa_start}",
                  "shold_vssa xdut.vssa hold_vssa_level hold_vddp 0 hold_switch"]
    return lines


def read_latch_node(bit, columns=False):
    """The read latch of one column in the macro, in the extracted netlist's flat names, or in a deck of
    extracted columns."""
    return f"xdut.xcolumn{bit}{'.' if columns else '_'}xread_latch"


def model_latches(plan, columns=False):
    """Every column's read latch at the complement of the plan's first read, so that the read moves every Q bit."""
    first = plan.cycles[0].expect
    return [f".ic v({read_latch_node(bit, columns)})={_level(1 - (first >> bit & 1))}" for bit in range(BITS)]


def model_stimulus(plan):
    """The sources and initial data of a model deck, and the read latches at the complement of the first read."""
    return stimulus(plan) + model_latches(plan)


def model_access_stimulus(plan):
    """The sources of the model's access deck, which runs one read. Every input starts at the complement of
    its level in that read and takes the level at the setup time before the CLK rise, as the whole-macro
    benches drive inputs between two cycles, so that the latches and predecoders switch as late as the
    port rules allow."""
    if len(plan.cycles) != 1:
        raise ValueError(f"the access deck runs one read, the plan holds {len(plan.cycles)} cycles")
    cycle = plan.cycles[0]
    if cycle.rise - SETUP <= 0:
        raise ValueError(f"the CLK rise at {cycle.rise} s leaves no room for the inputs' setup")
    found = {"clk": [(0.0, 0), (cycle.rise, 1)], "pd": [(0.0, 0)], "ret": [(0.0, 0)]}
    found |= {pin: [(0.0, 1 - level), (cycle.rise - SETUP, level)] for pin, level in plan.inputs(cycle).items()}
    return [pwl(name, pin_edges) for name, pin_edges in found.items()] + initial_data(plan.contents, columns=True) \
        + model_latches(plan, columns=True)


def cell_saves():
    nodes = [f"v({cell_node(bit, row, side)})" for row in range(WORDS) for bit in range(BITS) for side in ("q", "qb")]
    return [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def _array(bit, low="0"):
    return "{vdd_array}" if bit else low


def stimulus(sequence):
    """Sources named v<pin>_source on nodes <pin>_source, and the array's initial data."""
    lines = [pwl(name, pin_edges) for name, pin_edges in edges(sequence).items()]
    return lines + initial_data(sequence.contents)


def decks():
    """The include file of each bench: the stimulus of its sequence and the stop time."""
    found = {}
    plans = {"macro": macro(), "function": function(), "power": power(), "wake": wake("late"), "first_write": wake("edge"),
             "stopped_high": stopped_high(), "pd_window": pd_window(), "retention_wake": retention_wake(), "modes": modes()}
    for name, plan in plans.items():
        lines = [f"* {name} stimulus, written by stimulus/sources.py", f".param tstop={_picoseconds(plan.stop)}", *stimulus(plan)]
        if name == "pd_window":
            lines = [line for line in lines if not line.startswith("vpd_source")] + [pd_window_source(plan)]
        if name == "retention_wake":
            lines = [line for line in lines if not line.startswith(".ic")] + retention_start(plan.contents)
        if name in ("wake", "first_write", "stopped_high", "retention_wake", "modes"):
            lines += cell_saves()
        if name == "power":
            lines.append(f".param power_from={_picoseconds(plan.cycles[1].rise)} power_to={_picoseconds(plan.stop)}")
        found[name] = "\n".join(lines) + "\n"
    plan = column()
    found["column"] = "\n".join(["* column stimulus, written by stimulus/sources.py", f".param tstop={_picoseconds(plan.stop)}",
                                  *column_stimulus(plan)]) + "\n"
    found["standby"] = "\n".join(["* standby initial state, written by stimulus/sources.py", *footer_on(),
                                   *initial_data([pattern(address) for address in range(WORDS)]), *cell_saves()]) + "\n"
    found["collapsed"] = "\n".join(["* collapsed periphery, written by stimulus/sources.py", *collapsed_start()]) + "\n"
    found["collapsed_retention"] = "\n".join(["* collapsed periphery in retention, written by stimulus/sources.py",
                                               *collapsed_start(retention=True)]) + "\n"
    found["retention"] = "\n".join(["* retention initial state, written by stimulus/sources.py",
                                     *retention_start([pattern(address) for address in range(WORDS)]), *cell_saves()]) + "\n"
    plan = input_window()
    found["input_window"] = "\n".join(["* input window stimulus, written by stimulus/sources.py", f".param tstop={_picoseconds(plan.stop)}",
                                        *input_window_sources(plan), *initial_data(plan.contents)]) + "\n"
    found["cosim"] = "\n".join(["* cosim initial state, every word the complement of the self-test's, written by stimulus/sources.py",
                                 *initial_data([complement(pattern(address)) for address in range(WORDS)])]) + "\n"
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the PWL stimulus of the whole-macro benches")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    options.folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks().items():
        (options.folder / f"{name}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
