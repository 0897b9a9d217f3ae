"""Precharge race margins at device thresholds, cycle by cycle."""

from .waves import MeasureError, crossings, first_between


def race_margins(time, edges, pchb, pchb_level, word_line, late_signals, threshold):
    """The smallest (off, on) margins in seconds over the cycles where the signals fired.

    edges holds (rise, fall) of CLK for each cycle. Off: the first word line through threshold after PCHB
    passed pchb_level rising. On: PCHB falling through pchb_level after the last of the word line and
    late_signals (LE, WEN) has fallen through threshold. None where no cycle fired.
    """
    pchb_up, pchb_down = crossings(time, pchb, pchb_level, "rise"), crossings(time, pchb, pchb_level, "fall")
    signals = [word_line, *late_signals]
    ups = [crossings(time, values, threshold, "rise") for values in signals]
    downs = [crossings(time, values, threshold, "fall") for values in signals]
    off, on = [], []
    for index, (rise, fall) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        fired = [first_between(up, rise, fall) for up in ups]
        if all(moment is None for moment in fired):
            continue
        opened = first_between(pchb_up, rise - 1e-9, fall)
        closed = first_between(pchb_down, fall, stop)
        if opened is None or closed is None:
            raise MeasureError(f"PCHB does not pass {pchb_level:.3f} V in the cycle at {rise:.4g} s")
        if fired[0] is not None:
            off.append(fired[0] - opened)
        released = []
        for moment, down in zip(fired, downs):
            if moment is not None:
                end = first_between(down, moment, time[-1])
                if end is None:
                    raise MeasureError(f"a signal that rose at {moment:.4g} s never falls")
                released.append(end)
        on.append(closed - max(released))
    return (min(off) if off else None), (min(on) if on else None)
