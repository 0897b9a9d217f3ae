"""Cycle sequences of the whole-macro benches, their expected Q, and the PWL stimulus that drives them."""

import argparse
import dataclasses
import sys
from pathlib import Path

WORDS = 16
BITS = 8
PERIOD = 20e-9
HIGH = 10e-9
SETUP = 0.5e-9
HOLD = 0.3e-9
RAMP = 50e-12
FIRST_RISE = 20e-9
PD_AFTER_RISE = 0.5e-9
RELEASE_BEFORE_RISE = 5e-9
# column bench sources, which lead its pins by about 0.1 ns of driver delay. The macro at tt has PCHB
# high 0.07 ns after the CLK rise, the word line at half supply 0.24 ns after the rise and 0.30 ns
# after the fall, and PCHB low 0.77 ns after the fall
WORD_LINE_AFTER = 0.2e-9
PRECHARGE_AFTER = 0.7e-9
ASLEEP = 1e-6
STOPPED_HIGH = 40e-9
SHORT_SLEEP = 100e-9
WINDOW_WORD = 5
INPUTS = ["ce", "we", *(f"a{bit}" for bit in range(4)), *(f"d{bit}" for bit in range(BITS))]


def pattern(address):
    """The self-test word: the address in the low nibble, its complement in the high one."""
    return (~address & 0xF) << 4 | address


def complement(word):
    return ~word & 0xFF


@dataclasses.dataclass
class Cycle:
    rise: float
    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    phase: str = ""
    expect: int = None      # Q from this CLK fall to the next rise; None is not checked
    access: bool = False    # a read whose access time counts
    high: float = HIGH      # CLK high time; longer where the clock stops high

    @property
    def fall(self):
        return self.rise + self.high


@dataclasses.dataclass
class Sequence:
    name: str
    cycles: list
    contents: list          # the array at the start
    pd: list                # (time, level) edges of the PD pin
    stop: float
    glitches: bool = True   # inputs take the complement of the next value between hold and setup
    release: float = None

    def inputs(self, cycle):
        levels = {"ce": cycle.ce, "we": cycle.we}
        levels |= {f"a{bit}": cycle.address >> bit & 1 for bit in range(4)}
        levels |= {f"d{bit}": cycle.data >> bit & 1 for bit in range(BITS)}
        return levels


class Memory:
    """The array as the port rules say it behaves. PD acts and releases only while CLK is low."""

    def __init__(self, contents):
        self.words = list(contents)
        self.q = None

    def clock(self, cycle, asleep):
        if asleep or not cycle.ce:
            return self.q
        if cycle.we:
            self.words[cycle.address] = cycle.data
        else:
            self.q = self.words[cycle.address]
        return self.q


def _read(rise, address, memory, phase, access=True):
    cycle = Cycle(rise, ce=1, we=0, address=address, data=complement(memory.words[address]), phase=phase, access=access)
    cycle.expect = memory.clock(cycle, False)
    return cycle


def _write(rise, address, data, memory, phase, check=True):
    cycle = Cycle(rise, ce=1, we=1, address=address, data=data, phase=phase)
    held = memory.clock(cycle, False)
    cycle.expect = held if check else None
    return cycle


def pair_order():
    """Each read after the first of a pair returns the complement of the one before it."""
    return [address for low in range(WORDS // 2) for address in (low, WORDS - 1 - low)]


def macro():
    start = [complement(pattern(address)) for address in range(WORDS)]
    memory, cycles = Memory(start), []

    def rise():
        return FIRST_RISE + len(cycles) * PERIOD

    for address in range(WORDS):
        cycles.append(_write(rise(), address, pattern(address), memory, "pattern", check=False))
    for address in pair_order():
        cycles.append(_read(rise(), address, memory, "read"))

    # Q holds through a write and a deselected cycle, and CE low writes nothing
    cycles.append(_read(rise(), 5, memory, "hold"))
    cycles.append(_write(rise(), 9, 0x3C, memory, "hold"))
    deselected = Cycle(rise(), ce=0, we=1, address=10, data=0x00, phase="hold")
    deselected.expect = memory.clock(deselected, False)
    cycles.append(deselected)
    cycles.append(_read(rise(), 10, memory, "hold"))
    cycles.append(_read(rise(), 9, memory, "hold"))

    # the write whose CLK rise launches PD must complete
    last = memory.q
    entry = _write(rise(), 6, complement(last), memory, "entry", check=False)
    cycles.append(entry)
    entered = entry.rise + PD_AFTER_RISE

    # CE and WE high while PD is high must write nothing
    for address in range(3):
        cycles.append(Cycle(rise(), ce=1, we=1, address=address, data=complement(memory.words[address]), phase="pd"))

    release = entered + ASLEEP
    first = release + RELEASE_BEFORE_RISE
    wake_word = entry.address

    def after():
        return first + (len(cycles) - wake_start) * PERIOD

    wake_start = len(cycles)
    for _ in range(3):
        cycles.append(_read(after(), wake_word, memory, "wake"))
    for address in pair_order():
        cycles.append(_read(after(), address, memory, "final"))
    pd = [(entered, 1), (release, 0)]
    return Sequence("macro", cycles, start, pd, cycles[-1].rise + PERIOD, release=release)


def power():
    """Writes of a word's complement alternate with reads of the complementary address."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles = Memory(start), []
    for step in range(11):
        rise = FIRST_RISE + step * PERIOD
        address = step // 2
        if step % 2 == 0:
            cycles.append(_write(rise, address, complement(memory.words[address]), memory, "power", check=False))
        else:
            cycles.append(_read(rise, WORDS - 1 - address, memory, "power"))
    return Sequence("power", cycles, start, [], cycles[-1].rise + PERIOD, glitches=False)


def wake(scenario):
    """From the fully collapsed power-down state: 'edge' releases PD at the port rule's limit, writes and reads
    back, 'late' releases PD just after a CLK rise and reads. The bench then checks every cell's nodes."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles = Memory(start), []

    def rise():
        return FIRST_RISE + len(cycles) * PERIOD

    if scenario == "edge":
        release = FIRST_RISE - RELEASE_BEFORE_RISE
        cycles.append(_write(rise(), 3, complement(memory.words[3]), memory, "first", check=False))
        cycles.append(_read(rise(), 3, memory, "first"))
    elif scenario == "late":
        release = FIRST_RISE + PD_AFTER_RISE
        ignored = Cycle(rise(), ce=1, we=1, address=12, data=0x00, phase="asleep")
        memory.clock(ignored, True)
        cycles.append(ignored)
        for _ in range(2):
            cycles.append(_read(rise(), 12, memory, "wake"))
    else:
        raise ValueError(f"no wake scenario {scenario!r}")
    return Sequence(f"wake_{scenario}", cycles, start, [(0.0, 1), (release, 0)], cycles[-1].rise + PERIOD, release=release)


def column():
    """The column alone: a checkerboard written over its complement and read, then the complement written
    and read in the opposite order, so that every write flips its cell and every read flips Q."""
    start = [1 - (row & 1) for row in range(WORDS)]
    memory, cycles = Memory(start), []

    def rise():
        return FIRST_RISE + len(cycles) * PERIOD

    for row in range(WORDS):
        cycles.append(_write(rise(), row, row & 1, memory, "write", check=False))
    for row in range(WORDS):
        cycles.append(_read(rise(), row, memory, "read"))
    for row in range(WORDS):
        cycles.append(_write(rise(), row, 1 - (row & 1), memory, "write"))
    for row in reversed(range(WORDS)):
        cycles.append(_read(rise(), row, memory, "read"))
    return Sequence("column", cycles, start, [], cycles[-1].rise + PERIOD, glitches=False)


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


def stopped_high():
    """A read whose clock stops high, PD raised while it is high, then every word read after a short sleep."""
    start = [pattern(address) for address in range(WORDS)]
    memory = Memory(start)
    stopped = _read(FIRST_RISE, 3, memory, "stopped")
    stopped.high = STOPPED_HIGH
    entered = stopped.rise + PD_AFTER_RISE
    release = stopped.fall + SHORT_SLEEP
    first = release + RELEASE_BEFORE_RISE
    cycles = [stopped]
    for address in pair_order():
        cycles.append(_read(first + (len(cycles) - 1) * PERIOD, address, memory, "final"))
    return Sequence("stopped_high", cycles, start, [(entered, 1), (release, 0)], cycles[-1].rise + PERIOD, release=release)


def pd_window():
    """A write of every bit's complement whose CLK rise comes with a PD rise at the offset pd_offset, then a
    read of that word and of its complementary address after a short sleep. PD's edges are left to the deck."""
    start = [pattern(address) for address in range(WORDS)]
    memory = Memory(start)
    write = _write(FIRST_RISE, WINDOW_WORD, complement(start[WINDOW_WORD]), memory, "window", check=False)
    release = write.fall + SHORT_SLEEP
    cycles = [write]
    for address in (WINDOW_WORD, WORDS - 1 - WINDOW_WORD):
        cycles.append(_read(release + RELEASE_BEFORE_RISE + (len(cycles) - 1) * PERIOD, address, memory, "window"))
    return Sequence("pd_window", cycles, start, [], cycles[-1].rise + PERIOD, release=release)


def pd_window_source(plan):
    """PD rising at the write's CLK rise plus pd_offset, a deck parameter, and falling at the release."""
    rise, release = plan.cycles[0].rise, plan.release
    points = ["0", "0", f"{{{rise:.6g}+pd_offset}}", "0", f"{{{rise + RAMP:.6g}+pd_offset}}", "{vdd}",
              _picoseconds(release), "{vdd}", _picoseconds(release + RAMP), "0"]
    return f"vpd_source pd_source 0 pwl({' '.join(points)})"


def input_window():
    """Write the complement of one word and read it back, with the inputs held only inside a window about
    each rise, then read the complementary address in full."""
    start = [pattern(address) for address in range(WORDS)]
    memory = Memory(start)
    write = _write(FIRST_RISE, WINDOW_WORD, complement(start[WINDOW_WORD]), memory, "window", check=False)
    read = _read(write.rise + PERIOD, WINDOW_WORD, memory, "window")
    other = _read(read.rise + PERIOD, WORDS - 1 - WINDOW_WORD, memory, "window")
    return Sequence("input_window", [write, read, other], start, [], other.rise + PERIOD)


def input_window_sources(plan):
    """One PWL source a pin. In the first two cycles each input holds its value only from the rise less
    input_setup to the rise plus input_hold, deck parameters, and its complement outside; the last cycle
    keeps the bench's own setup and hold."""
    lines = [pwl(name, pin_edges) for name, pin_edges in edges(plan).items() if name in ("clk", "pd")]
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
    """(time, level) edges of every input pin, CLK and PD included."""
    found = {"clk": [(0.0, 0)], "pd": [(0.0, 0)] if not sequence.pd or sequence.pd[0][0] > 0 else []}
    found["pd"] += sequence.pd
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


def cell_node(bit, row, side):
    """A cell's node in the macro. The column is simulated from its extracted netlist, which is flat, so
    its cells' nodes are named xcellN_q there."""
    return f"xdut.xcolumn{bit}.xcell{row}_{side}"


def initial_data(contents):
    """.ic of every cell. ngspice holds these nodes through the operating point, which a
    .nodeset does not, and a failed .nodeset leaves the cells at mid-supply."""
    lines = []
    for row, word in enumerate(contents):
        for bit in range(BITS):
            value = word >> bit & 1
            # one node a line, because ngspice rejects a line that ends in a substituted parameter
            lines.append(f".ic v({cell_node(bit, row, 'q')})={_array(value)}")
            lines.append(f".ic v({cell_node(bit, row, 'qb')})={_array(1 - value)}")
    return lines


def collapsed_start():
    """.ic of the periphery after a long sleep, for a transient that skips the operating point (uic): VDDP
    and every bitline at 0 V, and the always-on PD path in power-down with CLK low. Nodes left out start
    at 0 V, as the whole periphery does."""
    # the supplies too, because a node left out starts at 0 V under uic, and the supplies' step at the
    # first time point would couple the floating bitlines up through the extracted wiring
    # PD's pin as well: the bench buffer's output would start low, and the PD latch, open with CLK low,
    # would turn the header on for the buffer's delay
    lines = [".ic v(vdd)={vdd}", ".ic v(vdda)={vdd_array}", ".ic v(vbench)={vdd}", ".ic v(pd)={vdd}",
             ".ic v(xdut.vddp)=0"]
    for bit in range(BITS):
        lines += [f".ic v(xdut.xcolumn{bit}.{side})=0" for side in ("bl", "blb")]
    always_on = {"xdut.xheader.clk_b": 1, "xdut.xheader.pd_n": 0, "xdut.xheader.pdi": 1, "xdut.pdb": 0, "xdut.pdc": 1,
                 "xdut.xheader.header_gate": 1}
    lines += [f".ic v({node})={_level(level)}" for node, level in always_on.items()]

    # VDDP is held at 0 V for the first nanosecond, because the devices' internal nodes start at 0 V under
    # uic and turn the header on for about 300 ps before they settle
    lines += ["vhold_vddp hold_vddp 0 pwl(0 1 1n 1 1.05n 0)", "shold_vddp xdut.vddp 0 hold_vddp 0 hold_switch",
              ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12"]
    return lines


def read_latch_node(bit):
    """The read latch of one column in the macro, in the extracted netlist's flat names."""
    return f"xdut.xcolumn{bit}.xread_latch"


def model_read(addresses=(0, WORDS - 1, 0), first_rise=5e-9):
    """Reads of complementary words for the model bench, with every column's read latch set to the
    complement of the first word read, so that every read moves every Q bit."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles = Memory(start), []
    for address in addresses:
        cycles.append(_read(first_rise + len(cycles) * PERIOD, address, memory, "read"))
    return Sequence("model_read", cycles, start, [], cycles[-1].fall)


def model_stimulus(plan):
    """The sources and initial data of a model deck, and the read latches at the complement of the first read."""
    first = plan.cycles[0].expect
    latches = [f".ic v({read_latch_node(bit)})={_level(1 - (first >> bit & 1))}" for bit in range(BITS)]
    return stimulus(plan) + latches


def cell_saves():
    nodes = [f"v({cell_node(bit, row, side)})" for row in range(WORDS) for bit in range(BITS) for side in ("q", "qb")]
    return [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def _array(bit):
    return "{vdd_array}" if bit else "0"


def stimulus(sequence):
    """Sources named v<pin>_source on nodes <pin>_source, and the array's initial data."""
    lines = [pwl(name, pin_edges) for name, pin_edges in edges(sequence).items()]
    return lines + initial_data(sequence.contents)


def decks():
    """The include file of each bench: the stimulus of its sequence and the stop time."""
    found = {}
    plans = {"macro": macro(), "power": power(), "wake": wake("late"), "first_write": wake("edge"),
             "stopped_high": stopped_high(), "pd_window": pd_window()}
    for name, plan in plans.items():
        lines = [f"* {name} stimulus, written by measure/sequence.py", f".param tstop={_picoseconds(plan.stop)}", *stimulus(plan)]
        if name == "pd_window":
            lines = [line for line in lines if not line.startswith("vpd_source")] + [pd_window_source(plan)]
        if name in ("wake", "first_write"):
            lines += cell_saves()
        if name == "power":
            lines.append(f".param power_from={_picoseconds(plan.cycles[1].rise)} power_to={_picoseconds(plan.stop)}")
        found[name] = "\n".join(lines) + "\n"
    plan = column()
    found["column"] = "\n".join(["* column stimulus, written by measure/sequence.py", f".param tstop={_picoseconds(plan.stop)}",
                                  *column_stimulus(plan)]) + "\n"
    found["standby"] = "\n".join(["* standby initial state, written by measure/sequence.py",
                                   *initial_data([pattern(address) for address in range(WORDS)]), *cell_saves()]) + "\n"
    found["collapsed"] = "\n".join(["* collapsed periphery, written by measure/sequence.py", *collapsed_start()]) + "\n"
    plan = input_window()
    found["input_window"] = "\n".join(["* input window stimulus, written by measure/sequence.py", f".param tstop={_picoseconds(plan.stop)}",
                                        *input_window_sources(plan), *initial_data(plan.contents)]) + "\n"
    found["cosim"] = "\n".join(["* cosim initial state, every word the complement of the self-test's, written by measure/sequence.py",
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
