import os

import numpy as np


def read_wrdata(path, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from lower-case vector name to a numpy array. The first
    column is also stored under "time", whatever the header calls it.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file not found")

    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = lines[0][1]
    names = [name.lower() for name in header.split()]
    if not any(name[0].isalpha() for name in names):
        raise ValueError(f"{path}: first line holds no vector names (wr_vecnames not set?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header: {header.strip()}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric: {line.strip()}") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}: line {number} holds nan or inf: {line.strip()}")
        rows.append(row)

    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    time = table[:, 0]
    back = np.flatnonzero(np.diff(time) < 0)
    if len(back):
        raise ValueError(f"{path}: time decreases at line {lines[back[0] + 2][0]}")

    vectors = {name: table[:, column] for column, name in enumerate(names)}
    vectors["time"] = time
    return vectors


def vector(vectors, name, source="data"):
    """Look a vector up by name, ignoring case and a v(...) wrapper."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in vectors:
            return vectors[candidate]
    known = ", ".join(sorted(vectors))
    raise ValueError(f"{source}: no vector {name} (has {known})")


def crossings(time, values, threshold, direction="rising", hysteresis=0.0):
    """Times at which values cross threshold, by linear interpolation.

    A crossing counts only once the signal has been beyond threshold -
    hysteresis/2 on one side and then reached threshold + hysteresis/2 on
    the other. The time given is that of the last pass through threshold
    itself, so the hysteresis rejects glitches without biasing the edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be 1-d arrays of equal length")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if direction == "falling":
        values = -values
        threshold = -threshold
    elif direction != "rising":
        raise ValueError(f"direction must be rising or falling, not {direction}")

    # schmitt state, held through the band between the two levels
    state = np.zeros(len(values), dtype=int)
    state[values < threshold - hysteresis / 2] = -1
    state[values > threshold + hysteresis / 2] = 1
    held = np.where(state != 0, np.arange(len(state)), 0)
    np.maximum.accumulate(held, out=held)
    state = state[held]
    armed = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1
    if len(armed) == 0:
        return np.array([])

    # last pass through the threshold before each armed sample
    passes = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    index = passes[np.searchsorted(passes, armed, side="left") - 1]

    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
