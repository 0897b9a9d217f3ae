"""Cycle sequences of the whole-macro benches, with the Q that the port rules expect after each."""

import dataclasses

WORDS = 16
BITS = 8
PERIOD = 20e-9
HIGH = 10e-9
# the inputs' setup before each CLK rise, at the bench drivers' inputs. At 0.5 ns the drawn macro's A0
# latch resolved the wrong way at ss_cold, its QB rising into 19 fF of wiring and the predecoder
SETUP = 1.0e-9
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
PD_AFTER_FALL = 0.2e-9
RET_IN_PHASE = 2e-9
RET_BEFORE_RELEASE = 1e-9
MODES_SLEEP = 60e-9
WINDOW_WORD = 5
# the model bench reads words 5 and 10: every address bit changes at the setup point, each against its
# neighbours on the address tracks, the slowest change that the port rules allow
MODEL_READS = (5, WORDS - 1 - 5, 5)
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
    ret: tuple = ()         # (time, level) edges of the RET pin, low from the start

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


def function():
    """Two words at the ends of the array written with 0x55 and 0xAA and read back, then their complements, so
    that every bit is written and read both ways and every read moves every Q bit."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles = Memory(start), []

    def rise():
        return FIRST_RISE + len(cycles) * PERIOD

    for data, order in ((0x55, (0, WORDS - 1)), (0xAA, (WORDS - 1, 0))):
        cycles.append(_write(rise(), 0, data, memory, "function", check=False))
        cycles.append(_write(rise(), WORDS - 1, complement(data), memory, "function", check=False))
        for address in order:
            cycles.append(_read(rise(), address, memory, "function"))
    return Sequence("function", cycles, start, [], cycles[-1].rise + PERIOD)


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


def stopped_high():
    """A read whose clock stops high, PD raised while it is high, then a read of the complementary word after a
    short sleep. The bench checks every cell's nodes at the end."""
    start = [pattern(address) for address in range(WORDS)]
    memory = Memory(start)
    stopped = _read(FIRST_RISE, 3, memory, "stopped")
    stopped.high = STOPPED_HIGH
    entered = stopped.rise + PD_AFTER_RISE
    release = stopped.fall + SHORT_SLEEP
    after = _read(release + RELEASE_BEFORE_RISE, WORDS - 1 - stopped.address, memory, "final")
    return Sequence("stopped_high", [stopped, after], start, [(entered, 1), (release, 0)], after.rise + PERIOD, release=release)


def retention_wake():
    """From retention with VSSA at the clamp level and the periphery collapsed: PD released at the port rule's
    limit with RET still high, a write in the first cycle, then three reads of that word. The bench checks every
    cell's nodes at the end."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles = Memory(start), []
    release = FIRST_RISE - RELEASE_BEFORE_RISE
    cycles.append(_write(FIRST_RISE, 3, complement(memory.words[3]), memory, "first", check=False))
    for _ in range(3):
        cycles.append(_read(FIRST_RISE + len(cycles) * PERIOD, 3, memory, "wake"))
    return Sequence("retention_wake", cycles, start, [(0.0, 1), (release, 0)], cycles[-1].rise + PERIOD, release=release,
                    ret=((0.0, 1),))


def modes():
    """RET toggled while the macro writes and reads, then two entries into retention just after a read: one with
    PD rising just after the read's CLK fall, released with RET high after RET has fallen and risen again while
    asleep, and one with PD rising during the read, released just after RET falls. Q of a read before an entry
    is checked at its CLK fall alone, because power-down then drives Q low."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles, pd, ret = Memory(start), [], [], []

    def rise():
        return cycles[-1].rise + PERIOD if cycles else FIRST_RISE

    # RET rises in a low phase, falls during a write and rises again during a read
    cycles.append(_write(rise(), 0, complement(memory.words[0]), memory, "operate", check=False))
    ret.append((cycles[-1].fall + RET_IN_PHASE, 1))
    cycles.append(_read(rise(), 0, memory, "operate"))
    cycles.append(_write(rise(), WORDS - 1, complement(memory.words[WORDS - 1]), memory, "operate"))
    ret.append((cycles[-1].rise + RET_IN_PHASE, 0))
    cycles.append(_read(rise(), WORDS - 1, memory, "operate"))
    ret.append((cycles[-1].rise + RET_IN_PHASE, 1))
    cycles.append(_read(rise(), 0, memory, "entry"))

    # first entry just after a read's CLK fall; RET falls and rises while asleep; release with RET high
    entered = cycles[-1].fall + PD_AFTER_FALL
    pd.append((entered, 1))
    ret += [(entered + MODES_SLEEP / 3, 0), (entered + 2 * MODES_SLEEP / 3, 1)]
    release = entered + MODES_SLEEP
    pd.append((release, 0))
    cycles.append(_read(release + RELEASE_BEFORE_RISE, 0, memory, "operate"))
    cycles.append(_write(rise(), 7, complement(memory.words[7]), memory, "operate"))
    cycles.append(_read(rise(), 7, memory, "entry"))

    # second entry during a read; release just after RET falls
    entered = cycles[-1].rise + PD_AFTER_RISE
    pd.append((entered, 1))
    release = cycles[-1].fall + MODES_SLEEP
    ret.append((release - RET_BEFORE_RELEASE, 0))
    pd.append((release, 0))
    cycles.append(_read(release + RELEASE_BEFORE_RISE, WORDS - 1, memory, "operate"))
    cycles.append(_read(rise(), 7, memory, "operate"))
    return Sequence("modes", cycles, start, pd, cycles[-1].rise + PERIOD, ret=tuple(ret))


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


def input_window():
    """Write the complement of one word and read it back, with the inputs held only inside a window about
    each rise, then read the complementary address in full."""
    start = [pattern(address) for address in range(WORDS)]
    memory = Memory(start)
    write = _write(FIRST_RISE, WINDOW_WORD, complement(start[WINDOW_WORD]), memory, "window", check=False)
    read = _read(write.rise + PERIOD, WINDOW_WORD, memory, "window")
    other = _read(read.rise + PERIOD, WORDS - 1 - WINDOW_WORD, memory, "window")
    return Sequence("input_window", [write, read, other], start, [], other.rise + PERIOD)


def model_read(addresses=MODEL_READS, first_rise=5e-9):
    """Reads of complementary words for the model bench, with every column's read latch set to the
    complement of the first word read, so that every read moves every Q bit."""
    start = [pattern(address) for address in range(WORDS)]
    memory, cycles = Memory(start), []
    for address in addresses:
        cycles.append(_read(first_rise + len(cycles) * PERIOD, address, memory, "read"))
    return Sequence("model_read", cycles, start, [], cycles[-1].fall)
