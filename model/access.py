"""The read-delay model at one corner: its terms from short simulations of their blocks, and a
three-cycle read deck of the whole macro to hold it against."""

import os
from pathlib import Path

import numpy as np

from measure import readout
from measure.column import trip_point
from measure.margins import read_columns
from measure.waves import MeasureError, crossings, first_between, last_between, read_table, value_at
from stimulus import plans, sources

from . import equations
from .spice import ROOT, SimulationError, couplings, environment, fill, port_capacitance, printed, simulate, without_includes

# the C_BL ramp takes about as long as a read's bitline swing
CHARGE_RAMP = 0.5e-9
# the access deck's inputs switch at their setup time before this rise
ACCESS_RISE = 1.1e-9
ACCESS_AFTER_RISE = 2.5e-9
ACCESS_TMAX = "20p"
LATCH_EDGE = 0.1e-9
LATCH_AFTER_EDGE = 2e-9
READOUT_AFTER_TRIP = 2e-9
TERM_TMAX = "5p"
# the macro bench's own step limit, so that the deck measures read access as that bench does
DECK_TMAX = "500p"
RAMP_START = 0.2e-9


# nets that the drawn macro routes between the access deck's blocks, those of them that also run in the
# columns, and the predecoder's outputs inside the decoder; the word line read joins both lists
ROUTED = ("clk", "clke", "pdb", "latg", "latgb", "ce_l", "we_l", "a0_l", "a0_lb", "a1_l", "a1_lb", "a2_l", "a2_lb",
          "a3_l", "a3_lb", "pchb", "le", "wen", "pdc", "vddp")
COLUMN_NETS = ("pchb", "le", "wen", "pdc", "vddp")
PREDECODED = ("low0", "low1", "low2", "low3", "high0", "high1", "high2", "high3")


class Corner:
    """The run's files and supply, from signoff's environment."""

    def __init__(self, folder=None):
        self.folder = Path(folder or environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))

    def deck(self, template, **values):
        return fill(template, header=self.header, netlist=self.netlist, **values)


def read_current(corner, start):
    """The cell's current into a 0 with BL halfway from its starting level to the trip point: at the word
    line's full level (the periphery's supply at the read), and swept against the word line up to VDD."""
    middle = (start.bitline + start.trip) / 2
    deck = corner.deck("model_read_current.sp", word_line=f"{start.periphery:.6f}", bitline=f"{middle:.6f}", high=f"{start.bitline:.6f}")
    values = printed(simulate(deck, corner.folder, "read_current"), ["read_current", "cell_low"])
    if values["cell_low"] > corner.vdd / 2:
        raise SimulationError(f"the read-current cell flipped (its 0 node at {values['cell_low']:.3f} V)")
    if values["read_current"] <= 0:
        raise SimulationError(f"the cell draws {values['read_current']:.3g} A from BL")
    sweep = read_columns(corner.folder / "word_line.dat", ["v-sweep", "current"])
    if abs(np.interp(start.periphery, *sweep) - values["read_current"]) > 5e-3 * values["read_current"]:
        raise SimulationError("the word-line sweep misses the read current at the periphery's supply")
    return values["read_current"], sweep


def trip(corner, periphery):
    """BL at which the read inverter, on the periphery's supply, passes half that supply."""
    simulate(corner.deck("model_trip.sp", vddp=f"{periphery:.6f}"), corner.folder, "trip")
    sweep = read_columns(corner.folder / "trip.dat", ["v-sweep", "v(xtrip.sense)"])
    return trip_point(*sweep, periphery)


def _picoseconds(seconds):
    return f"{seconds * 1e12:.3f}p"


def bitline_deck(corner, start, end, final, stop, measures):
    return corner.deck("model_bitline.sp", vddp=f"{start.periphery:.6f}", high=f"{start.bitline:.6f}", start=_picoseconds(RAMP_START),
                       end=_picoseconds(end), final=final, stop=_picoseconds(stop), tmax=TERM_TMAX, measures=measures)


def bitline_charge(corner, start):
    """Charge drawn from BL of the extracted column while a source pulls it from its starting level to the
    trip point, over that swing: C_BL."""
    end = RAMP_START + CHARGE_RAMP
    measures = f"meas tran charge integ i(vbl) from={_picoseconds(RAMP_START)} to={_picoseconds(end)}\nprint charge"
    deck = bitline_deck(corner, start, end, f"{start.trip:.6f}", end + 0.1e-9, measures)
    charge = printed(simulate(deck, corner.folder, "bitline_charge"), ["charge"])["charge"]
    if charge <= 0:
        raise SimulationError(f"BL gave up {charge:.3g} C on its way down")
    return charge / start.swing


def readout_delay(corner, start, slope):
    """BL falling at slope (V/s) from its starting level: its crossing of the trip point to Q at half supply."""
    end = RAMP_START + start.bitline / slope
    crossing = RAMP_START + start.swing / slope
    measures = f"meas tran q_fall when v(q)={corner.vdd / 2:.6f} fall=1\nprint q_fall"
    deck = bitline_deck(corner, start, end, "0", crossing + READOUT_AFTER_TRIP, measures)
    fall = printed(simulate(deck, corner.folder, "readout"), ["q_fall"])["q_fall"]
    if fall <= crossing:
        raise SimulationError(f"Q fell at {fall * 1e9:.3f} ns, before BL reached the trip point at {crossing * 1e9:.3f} ns")
    return fall - crossing


def level_file(corner, *levels, loads=None):
    """The hand-written levels named, without their includes, whose cells the netlist holds; loads maps a
    level to capacitor lines placed in its subcircuit."""
    text = ""
    for level in levels:
        lines = without_includes(ROOT / f"spice/{level}.spice").splitlines()
        ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
        text += "\n".join(lines[:ends] + (loads or {}).get(level, []) + lines[ends:]) + "\n"
    path = corner.folder / "levels.spice"
    path.write_text(text)
    return path


def wire_loads(netlist, word):
    """The access deck's wiring from the drawn macro's extraction, as capacitor lines for the access subcircuit
    and for the decoder: each routed net's capacitance, less what the eight columns' own extraction, which the
    deck holds, already carries on the nets that enter them. Capacitance between two routed nets that stay
    out of the columns stays between them, because neighbouring address lines that switch in opposite
    directions slow each other."""
    text = Path(netlist).read_text()
    nets = ROUTED + (word_net(word),)
    signals = [net for net in ROUTED if net not in COLUMN_NETS]
    coupled = couplings(text, "tisram", signals)
    access, decoder = [], []
    for net in nets:
        load = port_capacitance(text, "tisram", net) - sum(value for pair, value in coupled.items() if net in pair)
        if net in COLUMN_NETS + (word_net(word),):
            load -= plans.BITS * port_capacitance(text, "column", net)
        if load <= 0:
            raise SimulationError(f"the macro's wiring on {net} is no more than its columns' own and its couplings")
        access.append(f"cwire_{net} {net} VSS {load:.4g}")
    access += [f"ccouple_{first}_{second} {first} {second} {value:.4g}" for (first, second), value in coupled.items() if value > 0]
    for net in PREDECODED:
        load = port_capacitance(text, "tisram", f"xdecoder_{net}")
        decoder.append(f"cwire_{net} {net} VSS {load:.4g}")
    return access, decoder


def transient(corner, template, name, lines, vectors, stop, tmax, **values):
    """A transient deck with its stimulus file, whose vectors come back as a table."""
    stimulus = corner.folder / f"{name}_stimulus.spice"
    stimulus.write_text("\n".join(lines) + "\n")
    table = f"{name}.dat"
    deck = corner.deck(template, stimulus=stimulus, stop=_picoseconds(stop), tmax=tmax, vectors=" ".join(vectors), table=table, **values)
    simulate(deck, corner.folder, name)
    return read_table(corner.folder / table, vectors)


def word_net(address):
    return f"wl{address}"


def word_line(address):
    return f"v(xdut.{word_net(address)})"


def bitline(bit, columns=False):
    """BL of one column in the macro's flat extraction, or in a deck of extracted columns."""
    return f"v(xdut.xcolumn{bit}{'.' if columns else '_'}bl)"


def q_pin(bit):
    return f"v(q{bit})"


class Start:
    """The read at the word line's threshold crossing, where the clock term hands over to the bitline term:
    the periphery's supply VDDP, which sags under the access current, and the level of a BL about to
    discharge. The trip point follows from the first. LE is timed at half of that VDDP."""

    def __init__(self, clock, threshold, periphery, bitline, word_line, enable):
        self.clock, self.threshold, self.periphery, self.bitline = clock, threshold, periphery, bitline
        self.word_line, self.enable = word_line, enable
        self.trip = None

    @property
    def swing(self):
        return self.bitline - self.trip

    @property
    def enable_level(self):
        return self.periphery / 2


def access(corner):
    """The access deck: CLK rise at half supply to the word line read at the NMOS threshold and to LE at half
    of VDDP, with VDDP and the BL of a column reading 0 at the threshold crossing. It reads the read deck's
    first word, whose address change at the setup point is the slowest that the port rules allow."""
    plan = plans.model_read(addresses=plans.MODEL_READS[:1], first_rise=ACCESS_RISE)
    cycle = plan.cycles[0]
    zero = next(bit for bit in range(plans.BITS) if not cycle.expect >> bit & 1)
    vectors = ["v(clk)", word_line(cycle.address), "v(xdut.le)", "v(vtn)", "v(xdut.vddp)", bitline(zero, columns=True)]
    routed, predecoded = wire_loads(corner.netlist, cycle.address)
    rows = " ".join(word_net(row).upper() if row == cycle.address else "VSS" for row in range(plans.WORDS))
    decoded = " ".join(word_net(row).upper() if row == cycle.address else f"IDLE{row}" for row in range(plans.WORDS))
    table = transient(corner, "model_access.sp", "access", sources.model_access_stimulus(plan), vectors, cycle.rise + ACCESS_AFTER_RISE,
                      ACCESS_TMAX, levels=level_file(corner, "decoder", loads={"decoder": predecoded}), loads="\n".join(routed),
                      harness=ROOT / "benches/harness.spice", rows=rows, decoded=decoded)
    return access_crossings(table, corner.vdd, cycle, bitline(zero, columns=True))


def access_crossings(table, vdd, cycle, bitline_name):
    time = table["time"]
    rise = first_between(crossings(time, table["v(clk)"], vdd / 2, "rise"), cycle.rise - 1e-9, cycle.rise + 1e-9)
    if rise is None:
        raise MeasureError(f"CLK does not rise near {cycle.rise * 1e9:.2f} ns")
    threshold = float(table["v(vtn)"][0])
    on = first_between(crossings(time, table[word_line(cycle.address)], threshold, "rise"), rise, time[-1])
    if on is None:
        raise MeasureError(f"word line {cycle.address} never reaches the NMOS threshold ({threshold * 1e3:.0f} mV)")
    periphery = value_at(time, table["v(xdut.vddp)"], on)
    opened = first_between(crossings(time, table["v(xdut.le)"], periphery / 2, "rise"), rise, time[-1])
    if opened is None:
        raise MeasureError(f"LE never reaches half of VDDP ({periphery / 2 * 1e3:.0f} mV)")
    after = time > on
    word_line_wave = (np.concatenate(([0.0], time[after] - on)), np.concatenate(([threshold], table[word_line(cycle.address)][after])))
    return Start(on - rise, threshold, periphery, value_at(time, table[bitline_name], on), word_line_wave, opened - rise)


def latch_delay(corner, start):
    """The latch deck: LE at half of VDDP to Q at half supply in a column reading 1, with LE loaded as by
    eight columns."""
    rest = (plans.BITS - 1) * port_capacitance(Path(corner.netlist).read_text(), "column", "le")
    deck = corner.deck("model_latch.sp", vddp=f"{start.periphery:.6f}", start=_picoseconds(LATCH_EDGE),
                       end=_picoseconds(LATCH_EDGE + plans.RAMP), rest=f"{rest * 1e15:.4f}f", stop=_picoseconds(LATCH_EDGE + LATCH_AFTER_EDGE),
                       tmax=TERM_TMAX, table="latch.dat")
    simulate(deck, corner.folder, "latch")
    table = read_table(corner.folder / "latch.dat", ["v(latch_enable)", "v(q)"])
    return latch_crossing(table, corner.vdd, start.enable_level)


def latch_crossing(table, vdd, enable_level):
    time = table["time"]
    opened = first_between(crossings(time, table["v(latch_enable)"], enable_level, "rise"), time[0], time[-1])
    if opened is None:
        raise MeasureError(f"LE never reaches {enable_level * 1e3:.0f} mV")
    if value_at(time, table["v(q)"], opened) > vdd / 2:
        raise MeasureError("Q is high before LE opens its latch")
    moved = first_between(crossings(time, table["v(q)"], vdd / 2, "rise"), opened, time[-1])
    if moved is None:
        raise MeasureError("Q never rises after LE")
    return moved - opened


def deck_reads(table, plan, vdd, trip_level, enable_level):
    """Per read of the deck: read access as the macro bench defines it, the bits read wrong at CLK fall, the
    crossings of the slowest bit whose BL discharged (CLK rise, word line at Vtn, BL at the trip point and
    that bit's last Q crossing) with VDDP and that BL at Vtn, and those of the slowest 1 (CLK rise, LE at
    enable_level, Q's rise)."""
    time = table["time"]
    pins = [table[q_pin(bit)] for bit in range(plans.BITS)]
    threshold = float(table["v(vtn)"][0])
    edges = readout.clock_edges(time, table["v(clk)"], plan.cycles, vdd)
    found = []
    for cycle, (rise, fall) in zip(plan.cycles, edges):
        word = readout.word_at(time, pins, fall, vdd)
        access_time = readout.access_time(time, pins, rise, fall, vdd)
        if access_time is None:
            raise MeasureError(f"Q did not move in the read of word {cycle.address} at {cycle.rise * 1e9:.0f} ns")
        on = first_between(crossings(time, table[word_line(cycle.address)], threshold, "rise"), rise, fall)
        if on is None:
            raise MeasureError(f"word line {cycle.address} does not reach Vtn in the read at {cycle.rise * 1e9:.0f} ns")
        opened = first_between(crossings(time, table["v(xdut.le)"], enable_level, "rise"), rise, fall)
        if opened is None:
            raise MeasureError(f"LE does not open in the read at {cycle.rise * 1e9:.0f} ns")
        zero, one = None, None
        for bit in range(plans.BITS):
            moved = last_between(np.concatenate([crossings(time, pins[bit], vdd / 2, edge) for edge in ("rise", "fall")]), rise, fall)
            if moved is None:
                raise MeasureError(f"Q{bit} never moved in the read of word {cycle.address}")
            if cycle.expect >> bit & 1:
                one = moved if one is None else max(one, moved)
                continue
            tripped = first_between(crossings(time, table[bitline(bit)], trip_level, "fall"), on, fall)
            if tripped is None:
                raise MeasureError(f"bit {bit} of word {cycle.address}: BL never reached the trip point")
            if zero is None or moved > zero[1]:
                zero = (tripped, moved, value_at(time, table[bitline(bit)], on))
        if zero is None or one is None:
            raise MeasureError(f"word {cycle.address} holds no {'0' if zero is None else '1'}, so one path goes unmeasured")
        tripped, moved, start = zero
        found.append({"address": cycle.address, "access": access_time, "wrong": readout.wrong_bits(word, cycle.expect),
                      "clock": on - rise, "bitline": tripped - on, "readout": moved - tripped,
                      "enable": opened - rise, "latch": one - opened,
                      "periphery": value_at(time, table["v(xdut.vddp)"], on), "start": start})
    return found


def read_deck(corner, trip_level, enable_level):
    plan = plans.model_read()
    addresses = sorted({cycle.address for cycle in plan.cycles})
    vectors = ["v(clk)", "v(vtn)", "v(xdut.le)", "v(xdut.vddp)", *map(q_pin, range(plans.BITS)), *map(word_line, addresses), *map(bitline, range(plans.BITS))]
    # the deck stops just after the last CLK fall, where its last read is judged
    table = transient(corner, "model_macro.sp", "read", sources.model_stimulus(plan), vectors, plan.stop + 0.2e-9, DECK_TMAX,
                      levels=level_file(corner), harness=ROOT / "benches/harness.spice")
    return deck_reads(table, plan, corner.vdd, trip_level, enable_level)


def cell_following(start, sweep):
    """The cell's current at each point of the word line's rise after its threshold crossing."""
    times, levels = start.word_line
    word_line_levels, currents = sweep
    return times, np.interp(levels, word_line_levels, np.maximum(currents, 0.0))


def terms(corner):
    start = access(corner)
    start.trip = trip(corner, start.periphery)
    if start.swing <= 0:
        raise SimulationError(f"BL starts at {start.bitline:.3f} V, below the trip point {start.trip:.3f} V")
    current, sweep = read_current(corner, start)
    capacitance = bitline_charge(corner, start)
    readout_time = readout_delay(corner, start, current / capacitance)
    times, currents = cell_following(start, sweep)
    bitline_time = equations.following_time(capacitance * start.swing, times, currents)
    return {"clock": start.clock, "capacitance": capacitance, "start": start.bitline, "trip": start.trip, "current": current,
            "readout": readout_time, "threshold": start.threshold, "periphery": start.periphery, "bitline": bitline_time,
            "enable": start.enable, "latch": latch_delay(corner, start)}


def model_figures(found):
    step = equations.bitline_time(found["capacitance"], found["start"], found["trip"], found["current"])
    zero = equations.read_access(found["clock"], found["bitline"], found["readout"])
    one = equations.read_one(found["enable"], found["latch"])
    return {
        "clock_ns": found["clock"] * 1e9,
        "bitline_ns": found["bitline"] * 1e9,
        "bitline_step_ns": step * 1e9,
        "readout_ns": found["readout"] * 1e9,
        "zero_ns": zero * 1e9,
        "enable_ns": found["enable"] * 1e9,
        "latch_ns": found["latch"] * 1e9,
        "one_ns": one * 1e9,
        "model_access_ns": equations.slower(zero, one) * 1e9,
        "read_current_ua": found["current"] * 1e6,
        "bitline_ff": found["capacitance"] * 1e15,
        "trip_mv": found["trip"] * 1e3,
        "bitline_start_mv": found["start"] * 1e3,
        "vddp_mv": found["periphery"] * 1e3,
        "vtn_mv": found["threshold"] * 1e3,
    }


def agreement(model, reads):
    """The model against the deck's worst read, with the crossings of the read whose 0 is slowest and of
    the read whose 1 is slowest beside the model's terms."""
    wrong = sum(read["wrong"] for read in reads)
    if wrong:
        raise MeasureError(f"the read deck read {wrong} bits wrong, so its read access means nothing")
    worst = max(reads, key=lambda read: read["access"])
    zero = max(reads, key=lambda read: read["clock"] + read["bitline"] + read["readout"])
    one = max(reads, key=lambda read: read["enable"] + read["latch"])
    figures = dict(model)
    figures |= {
        "deck_clock_ns": zero["clock"] * 1e9,
        "deck_bitline_ns": zero["bitline"] * 1e9,
        "deck_readout_ns": zero["readout"] * 1e9,
        "deck_vddp_mv": zero["periphery"] * 1e3,
        "deck_bitline_start_mv": zero["start"] * 1e3,
        "deck_zero_ns": (zero["clock"] + zero["bitline"] + zero["readout"]) * 1e9,
        "deck_enable_ns": one["enable"] * 1e9,
        "deck_latch_ns": one["latch"] * 1e9,
        "deck_one_ns": (one["enable"] + one["latch"]) * 1e9,
        "deck_access_ns": worst["access"] * 1e9,
        "deck_word": worst["address"],
        "error_pct": equations.error_pct(model["model_access_ns"], worst["access"] * 1e9),
    }
    return figures


def run(terms_only=False):
    corner = Corner()
    os.chdir(corner.folder)
    found = terms(corner)
    model = model_figures(found)
    if terms_only:
        return model
    return agreement(model, read_deck(corner, found["trip"], found["periphery"] / 2))
