"""Waveform tables written by ngspice's wrdata, and threshold crossings."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that can't be measured: missing, empty, garbled or without the event sought."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, names=(), scale="time"):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name. The first
    column is the scale: time for a transient, v-sweep or the swept source for a DC sweep, any with None."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if scale and header[0].lower() != scale:
        raise MeasureError(f"{path}: the first line is not a header starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: values not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if absent := [name for name in names if name.lower() not in columns]:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    return columns


def crossings(time, values, level, edge):
    """Times where values pass level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def first_between(times, start, stop):
    inside = times[(times >= start) & (times <= stop)]
    return inside[0] if inside.size else None


def last_between(times, start, stop):
    inside = times[(times >= start) & (times <= stop)]
    return inside[-1] if inside.size else None


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def read_raw(path):
    """{lower-case vector name: array over the points} of an ASCII raw file, with its scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        begin = lines.index("Values:") + 1
        words = " ".join(lines[begin:]).split()
        if points < 1 or len(words) != points * (count + 1):
            raise ValueError
        table = np.array(words, dtype=float).reshape(points, count + 1)
        if np.any(table[:, 0] != np.arange(points)):
            raise ValueError
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not a whole ASCII raw file") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value that is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def read_last_point(path):
    """{lower-case vector name: value} at the last point of an ASCII raw file."""
    return {name: float(values[-1]) for name, values in read_raw(path).items()}


def read_printed(path):
    """{lower-case vector name: value} from the lines that ngspice's print writes for one point of
    each vector, "v(node)[last] = 1.08e+00", with the index dropped from the name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not math.isfinite(number_value):
            raise MeasureError(f"{path}:{number}: not a printed value: {line!r}")
        found[name.strip().split("[")[0].lower()] = number_value
    if not found:
        raise MeasureError(f"{path}: empty")
    return found


def post(bench, compute):
    """Run a bench's measurement and print its figures as 'name = value'; 1 when it can't be measured."""
    try:
        values = compute()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def read_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    return log.read_text(errors="replace")


def refuse_fallback(log_text):
    """ngspice's transient fallback for a failed operating point leaves latches and floating nodes unsettled."""
    if "transient op" in log_text.lower():
        raise MeasureError("an operating point was reached only through ngspice's transient fallback")


def settled_start(folder):
    """The run log of a bench that starts from an operating point, refused if that point is a fallback."""
    text = read_log(folder)
    refuse_fallback(text)
    return text
