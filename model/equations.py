"""The model's equations: read access from its measured terms, and margin spread from mismatch sensitivities."""

import math


def bitline_time(capacitance, vdd, trip, current):
    """Seconds for the cell's read current to pull BL from the supply to the read inverter's trip point."""
    if capacitance <= 0 or current <= 0:
        raise ValueError(f"C_BL {capacitance:.4g} F and I_read {current:.4g} A must be positive")
    if not 0 < trip < vdd:
        raise ValueError(f"the trip point {trip:.4g} V lies outside 0 to {vdd:.4g} V")
    return capacitance * (vdd - trip) / current


def following_time(charge, times, currents):
    """Seconds for a current that follows a waveform (times from the word line's threshold crossing, and the
    cell's current at each) to remove charge; after the last sample the current stays at its last value.
    With a constant current this is charge / current."""
    times, currents = list(times), list(currents)
    if len(times) != len(currents) or len(times) < 2:
        raise ValueError(f"{len(times)} times and {len(currents)} currents")
    if charge <= 0:
        raise ValueError(f"the charge {charge:.4g} C must be positive")
    if currents[-1] <= 0:
        raise ValueError("the current never flows")
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the times must start at 0 and increase")
    drawn = 0.0
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        added = (currents[index] + currents[index - 1]) / 2 * step
        if drawn + added >= charge:
            # the current is linear across the step, so the time inside it solves a quadratic
            start, slope = currents[index - 1], (currents[index] - currents[index - 1]) / step
            need = charge - drawn
            if abs(slope) * step < 1e-9 * max(abs(start), 1e-30):
                return times[index - 1] + need / start
            inside = (-start + math.sqrt(max(start * start + 2 * slope * need, 0.0))) / slope
            return times[index - 1] + inside
        drawn += added
    return times[-1] + (charge - drawn) / currents[-1]


def read_access(clock, bitline, readout):
    """t_CLK-Vtn + the bitline's fall to the trip point + t_trip-Q, in seconds."""
    return clock + bitline + readout


def read_one(enable, latch):
    """CLK rise to LE, then LE to Q of a 1 whose sense output has settled, in seconds."""
    return enable + latch


def slower(zero, one):
    """Read access as the slower of the read-0 and read-1 paths."""
    if zero <= 0 or one <= 0:
        raise ValueError(f"the paths {zero:.4g} s and {one:.4g} s must be positive")
    return max(zero, one)


def error_pct(model, deck):
    """Distance of the model from the deck, in percent of the deck's figure."""
    if deck <= 0:
        raise ValueError(f"the deck's read access {deck:.4g} s is not positive")
    return abs(model - deck) / deck * 100


def sensitivity(plus, minus):
    """Change of a figure per sigma of one parameter, from runs at plus and minus one sigma."""
    return (plus - minus) / 2


def quadrature(sensitivities):
    return math.sqrt(sum(value * value for value in sensitivities))


def covariance(first, second):
    """Covariance of two figures from their sensitivities to the same independent parameters."""
    if len(first) != len(second):
        raise ValueError(f"{len(first)} and {len(second)} sensitivities")
    return sum(a * b for a, b in zip(first, second))


def _normal_pdf(x):
    return math.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def _normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def lower_of_two(mean_first, sigma_first, mean_second, sigma_second, covariance_between):
    """Mean and sigma of min(X, Y) for jointly normal X and Y (C. E. Clark, "The greatest of a finite set
    of random variables", Operations Research 9, 1961, applied to -X and -Y)."""
    spread_squared = sigma_first ** 2 + sigma_second ** 2 - 2 * covariance_between
    if spread_squared < -1e-18:
        raise ValueError("the covariance exceeds what the two sigmas allow")
    spread = math.sqrt(max(spread_squared, 0.0))
    if spread < 1e-12:
        low = min((mean_first, sigma_first), (mean_second, sigma_second))
        return low
    alpha = (mean_second - mean_first) / spread
    share = _normal_cdf(alpha)
    mean = mean_first * share + mean_second * (1 - share) - spread * _normal_pdf(alpha)
    square = ((mean_first ** 2 + sigma_first ** 2) * share + (mean_second ** 2 + sigma_second ** 2) * (1 - share)
              - (mean_first + mean_second) * spread * _normal_pdf(alpha))
    return mean, math.sqrt(max(square - mean * mean, 0.0))


def read_margin(lobes, plus, minus):
    """The read noise margin as the smaller of the butterfly's two lobes.

    lobes holds the nominal (first, second) lobe, plus and minus the lobes at plus and minus one sigma of
    each parameter, in the same order. Each lobe is smooth in every parameter, while their minimum has a
    kink at the symmetric nominal cell, so the sensitivities are taken per lobe and the minimum's mean and
    sigma follow from the two lobes' joint normal spread.
    """
    if len(plus) != len(minus) or not plus:
        raise ValueError(f"{len(plus)} plus and {len(minus)} minus runs")
    first = [sensitivity(high[0], low[0]) for high, low in zip(plus, minus)]
    second = [sensitivity(high[1], low[1]) for high, low in zip(plus, minus)]
    sigma_first, sigma_second = quadrature(first), quadrature(second)
    mean, sigma = lower_of_two(lobes[0], sigma_first, lobes[1], sigma_second, covariance(first, second))
    return {"mean": mean, "sigma": sigma, "nominal": min(lobes), "lobe_sigma": max(sigma_first, sigma_second)}


def write_margin(nominal, plus, minus):
    if len(plus) != len(minus) or not plus:
        raise ValueError(f"{len(plus)} plus and {len(minus)} minus runs")
    sigma = quadrature([sensitivity(high, low) for high, low in zip(plus, minus)])
    return {"mean": nominal, "sigma": sigma, "nominal": nominal}


def three_sigma(statistics):
    return statistics["mean"] - 3 * statistics["sigma"]
