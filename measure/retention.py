"""Figures of the retention bench: the current and the data of the macro in retention, from the clamp level
that the array's operating point gives and from VSSA at 0 V, with the inputs high and low."""

import sys

from stimulus import plans

from .standby import cells_lost, current_na
from .waves import MeasureError, post, read_last_point, read_log, refuse_fallback, run_folder

STARTS = ("clamp", "zero")
LEVELS = ("high", "low")


def figures(points, log_text):
    """points maps (start, level) to the last point of that run."""
    refuse_fallback(log_text)
    missing = [key for key in ((start, level) for start in STARTS for level in LEVELS) if key not in points]
    if missing:
        raise MeasureError(f"no run for {missing}")
    contents = [plans.pattern(address) for address in range(plans.WORDS)]
    found = {}
    for (start, level), point in points.items():
        supplies, pins = current_na(point)
        name = f"{start}_inputs_{level}"
        found[f"idd_{name}_na"] = supplies + pins
        found[f"pins_{name}_na"] = pins
        found[f"cells_lost_{name}"] = cells_lost(point, contents, point["v(vdda)"] - point["v(xdut.vssa)"])
        found[f"vssa_{name}_mv"] = point["v(xdut.vssa)"] * 1e3
    found["idd_na"] = max(found["idd_clamp_inputs_high_na"], found["idd_clamp_inputs_low_na"])
    found["idd_zero_start_na"] = max(found["idd_zero_inputs_high_na"], found["idd_zero_inputs_low_na"])
    found["cells_lost"] = sum(value for name, value in found.items() if name.startswith("cells_lost_"))
    return found


def main():
    def compute():
        folder = run_folder()
        points = {(start, level): read_last_point(folder / f"retention_{start}_{level}.raw") for start in STARTS for level in LEVELS}
        return figures(points, read_log(folder))
    return post("retention", compute)


if __name__ == "__main__":
    sys.exit(main())
