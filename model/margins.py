"""Mean and sigma of the bitcell's read and write margins from its sensitivities to the kit's mismatch
parameters, each device shifted by plus and minus one sigma of one parameter at a time."""

import dataclasses
import math
import os
import re
from pathlib import Path

from measure.margins import butterfly_lobes, read_columns, write_margin

from . import equations
from .spice import SimulationError, environment, fill, simulate, spice_number, subcircuits

CELL = "bitcell"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# the kit's mismatch parameters, as the names of the PSP instance parameters that they vary
PARAMETERS = {"delvto": "delvto", "factuo": "factuo", "dw": "w", "dl": "l"}
# the nominal cell must come back to this after every shift has been undone
RESTORED = 1e-5


def models_folder():
    return Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"


def mismatch_sigmas(path):
    """{(kind, parameter): one-sigma value} from the kit's ngspice mismatch parameters."""
    found = {}
    for kind, parameter, value in re.findall(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)",
                                             Path(path).read_text(), re.MULTILINE | re.IGNORECASE):
        found[(kind.lower(), parameter.lower())] = float(value)
    missing = [f"{kind} {parameter}" for kind in ("nmos", "pmos") for parameter in PARAMETERS if (kind, parameter) not in found]
    if missing:
        raise SimulationError(f"{path}: no mismatch value for {', '.join(missing)}")
    return found


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float
    multiplier: float

    def sigma(self, parameter, sigmas):
        """One sigma of a parameter for this device, scaled by its area as the kit scales it."""
        value = sigmas[(self.kind, parameter)]
        if parameter in ("delvto", "factuo"):
            return value / math.sqrt(self.multiplier * self.width * self.length * 1e12)
        return value


def _settings(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def devices(cell_text):
    """The MOS devices of a cell's subcircuit text, in order."""
    found = []
    for line in cell_text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MODELS:
            continue
        settings = _settings(words[6:])
        found.append(Device(words[0].lower(), MODELS[words[5].lower()], spice_number(settings["w"]), spice_number(settings["l"]),
                            spice_number(settings.get("m", "1"))))
    if not found:
        raise SimulationError("the cell holds no sg13_lv device")
    return found


@dataclasses.dataclass
class Shift:
    name: str
    device: Device
    parameter: str
    sign: int

    def value(self, sigmas):
        """The PSP instance parameter's shifted value."""
        amount = self.sign * self.device.sigma(self.parameter, sigmas)
        return {"delvto": amount, "factuo": 1 + amount, "dw": self.device.width + amount, "dl": self.device.length + amount}[self.parameter]

    def nominal(self):
        return {"delvto": 0.0, "factuo": 1.0, "dw": self.device.width, "dl": self.device.length}[self.parameter]


def shifts(cell_devices):
    return [Shift(f"{device.name}_{parameter}_{'plus' if sign > 0 else 'minus'}", device, parameter, sign)
            for device in cell_devices for parameter in PARAMETERS for sign in (1, -1)]


def alter(instances, shift, value):
    """ngspice lines that set one device's parameter in every instance of the cell. The kit's device
    subcircuit holds one PSP instance, named after the subcircuit."""
    return [f"alter @n.{instance}.{shift.device.name}.nsg13_lv_{shift.device.kind}[{PARAMETERS[shift.parameter]}] = {value:.9g}"
            for instance in instances]


def steps(instances, sweep, vectors, cell_shifts, sigmas, table):
    """The control lines: the nominal sweep, each shift's sweep with that shift undone after it, and the
    nominal sweep again."""
    lines = [sweep, f"wrdata {table}_nominal.dat {vectors}"]
    for shift in cell_shifts:
        lines += alter(instances, shift, shift.value(sigmas))
        lines += [sweep, f"wrdata {table}_{shift.name}.dat {vectors}"]
        lines += alter(instances, shift, shift.nominal())
    return lines + [sweep, f"wrdata {table}_restored.dat {vectors}"]


BUTTERFLY = ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"]
WRITE = ["v(blw)", "v(xw.q)", "v(xw.qb)"]


def butterfly_lobes_file(path):
    return butterfly_lobes(*read_columns(path, BUTTERFLY))


def write_margin_file(path):
    return write_margin(*read_columns(path, WRITE))


def spread(folder, cell_shifts):
    """Read and write margin statistics from the sweeps' tables, and each shift's lobes and write margin."""
    nominal = (butterfly_lobes_file(folder / "butterfly_nominal.dat"), write_margin_file(folder / "write_nominal.dat"))
    restored = (butterfly_lobes_file(folder / "butterfly_restored.dat"), write_margin_file(folder / "write_restored.dat"))
    if max(abs(a - b) for a, b in zip(nominal[0] + (nominal[1],), restored[0] + (restored[1],))) > RESTORED:
        raise SimulationError("the cell did not come back to nominal after its shifts were undone")

    effects = {shift.name: (butterfly_lobes_file(folder / f"butterfly_{shift.name}.dat"), write_margin_file(folder / f"write_{shift.name}.dat"))
               for shift in cell_shifts}
    plus = [shift for shift in cell_shifts if shift.sign > 0]
    minus = {(shift.device.name, shift.parameter): shift for shift in cell_shifts if shift.sign < 0}
    pairs = [(effects[shift.name], effects[minus[(shift.device.name, shift.parameter)].name]) for shift in plus]
    read = equations.read_margin(nominal[0], [high[0] for high, _ in pairs], [low[0] for _, low in pairs])
    written = equations.write_margin(nominal[1], [high[1] for high, _ in pairs], [low[1] for _, low in pairs])
    return read, written, effects


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    os.chdir(folder)
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    cells = subcircuits(Path(netlist).read_text())
    if CELL not in cells:
        raise SimulationError(f"{netlist} holds no {CELL} subcircuit")
    cell_shifts = shifts(devices(cells[CELL]))
    sigmas = mismatch_sigmas(models_folder() / "sg13g2_moslv_mismatch.lib")

    control = steps(["xa", "xb"], "dc VSWEEP 0 1 0.001", " ".join(BUTTERFLY), cell_shifts, sigmas, "butterfly")
    simulate(fill("model_butterfly.sp", header=header, netlist=netlist, steps="\n".join(control)), folder, "butterfly")
    # a falling DC sweep keeps the cell on its Q = 1 branch until it flips
    control = steps(["xw"], "dc VWRITE 1 0 -0.001", " ".join(WRITE), cell_shifts, sigmas, "write")
    simulate(fill("model_write.sp", header=header, netlist=netlist, steps="\n".join(control)), folder, "write")

    read, written, effects = spread(folder, cell_shifts)
    with open(folder / "shifts.csv", "w") as table:
        table.write("shift,first_lobe_mv,second_lobe_mv,write_margin_mv\n")
        for name, (lobes, margin) in effects.items():
            table.write(f"{name},{lobes[0] * 1e3:.3f},{lobes[1] * 1e3:.3f},{margin * 1e3:.3f}\n")
    return {
        "rsnm_nominal_mv": read["nominal"] * 1e3,
        "rsnm_mean_mv": read["mean"] * 1e3,
        "rsnm_sigma_mv": read["sigma"] * 1e3,
        "rsnm_lobe_sigma_mv": read["lobe_sigma"] * 1e3,
        "rsnm_3sigma_mv": equations.three_sigma(read) * 1e3,
        "write_mean_mv": written["mean"] * 1e3,
        "write_sigma_mv": written["sigma"] * 1e3,
        "write_3sigma_mv": equations.three_sigma(written) * 1e3,
    }
