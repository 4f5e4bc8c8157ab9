import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def check_bands(low_mhz, high_mhz):
    """Raise ValueError unless every band tunes upward and the bands rise in order."""
    low = np.asarray(low_mhz, dtype=float)
    high = np.asarray(high_mhz, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or len(low) < 2:
        raise ValueError("band table needs low and high frequencies for two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band table holds nan or inf")
    if np.any(low <= 0):
        raise ValueError("band table holds a frequency of zero or less")

    for k in range(len(low)):
        if high[k] <= low[k]:
            raise ValueError(
                f"band {k} falls across the window: {low[k]:g} MHz at the low end, "
                f"{high[k]:g} MHz at the high end")
    for k in range(len(low) - 1):
        if low[k + 1] <= low[k] or high[k + 1] <= high[k]:
            raise ValueError(
                f"bands {k} and {k + 1} are out of order: "
                f"{low[k]:g}..{high[k]:g} MHz then {low[k + 1]:g}..{high[k + 1]:g} MHz")


def overlaps_pct(low_mhz, high_mhz):
    """Overlap of each band k with band k+1, in % of the bottom of band k+1."""
    check_bands(low_mhz, high_mhz)
    low = np.asarray(low_mhz, dtype=float)
    high = np.asarray(high_mhz, dtype=float)
    return (high[:-1] - low[1:]) / low[1:] * 100


def min_overlap_pct(low_mhz, high_mhz):
    """Smallest overlap in % and the lower band k of the pair that has it."""
    overlaps = overlaps_pct(low_mhz, high_mhz)
    k = int(np.argmin(overlaps))
    return float(overlaps[k]), k


def read_figures(text, names, source="run.log"):
    """Values of the named `name = number` lines in text.

    Other lines are ignored. A named figure that is missing, repeated or
    not a finite number raises ValueError.
    """
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        if name in found:
            raise ValueError(f"{source}: line {number}: {name} is given twice")
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{source}: line {number}: {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: line {number}: {name} is {field}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    return found


def read_band_table(text, bands=8, source="run.log"):
    """Low-end and high-end frequencies (MHz) of each band from f_bK_wl_mhz / f_bK_wh_mhz lines."""
    low_names = [f"f_b{k}_wl_mhz" for k in range(bands)]
    high_names = [f"f_b{k}_wh_mhz" for k in range(bands)]
    figures = read_figures(text, low_names + high_names, source)
    low = np.array([figures[name] for name in low_names])
    high = np.array([figures[name] for name in high_names])
    return low, high
