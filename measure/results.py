"""The stretch entry of the results table: the read noise margin at mean minus 4 sigma."""

import sys

STRETCH_MV = 40


def stretch_entry(mean_mv, sigma_mv):
    """(figure, met) from the lowest mean and the highest sigma over the corners."""
    if sigma_mv < 0:
        raise ValueError(f"a sigma of {sigma_mv} mV")
    figure = mean_mv - 4 * sigma_mv
    return figure, figure >= STRETCH_MV


def line(mean_mv, sigma_mv):
    figure, met = stretch_entry(mean_mv, sigma_mv)
    return f"| rsnm_4sigma_mv | {figure:.1f} mV | at least {STRETCH_MV} mV (stretch) | {'met' if met else 'unmet'} |"


if __name__ == "__main__":
    print(line(float(sys.argv[1]), float(sys.argv[2])))
