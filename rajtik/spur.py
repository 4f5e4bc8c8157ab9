import numpy as np

MIN_PERIODS = 3


def phase_deviation(edge_times):
    """Phase of each rising edge against a straight-line fit, in radians of the carrier.

    The fit of edge time against edge number removes the carrier frequency
    and any constant offset. An edge later than the fit has a negative phase.
    """
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise ValueError("need three or more edge times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise strictly")

    number = np.arange(len(edges))
    slope, offset = np.polyfit(number, edges, 1)
    return -2 * np.pi * (edges - (offset + slope * number)) / slope


def sideband_levels(edge_times, fm, max_offset):
    """Sideband level in dBc at every multiple of fm up to max_offset.

    The phase deviation is sampled at the edge times, which are not evenly
    spaced, so a DFT is evaluated directly at each offset. A Hann window
    keeps the leakage from neighbouring multiples low once the record holds
    three or more fm periods, and the sum is scaled by the window's own
    sum so that a phase tone of amplitude beta reads beta/2. The level is
    20 log10(beta/2), the narrow-band PM approximation of J1(beta)/J0(beta),
    which is within 0.02 dB for beta below 0.1 (sidebands below -26 dBc).
    Both sidebands of a phase tone are equal, so one level stands for each
    offset.

    Returns (offsets in Hz, levels in dBc).
    """
    edges = np.asarray(edge_times, dtype=float)
    phase = phase_deviation(edges)
    if fm <= 0 or max_offset < fm:
        raise ValueError("need fm > 0 and max_offset >= fm")
    span = edges[-1] - edges[0]
    if span * fm < MIN_PERIODS:
        raise ValueError(
            f"record spans {span * fm:.2f} periods of fm, {MIN_PERIODS} or more needed")

    count = int(np.floor(max_offset / fm * (1 + 1e-9)))
    offsets = fm * np.arange(1, count + 1)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (edges - edges[0]) / span)
    weighted = window * phase
    tones = np.exp(-2j * np.pi * np.outer(offsets, edges - edges[0])) @ weighted
    beta = 2 * np.abs(tones) / np.sum(window)
    levels = 20 * np.log10(np.maximum(beta / 2, 1e-15))
    return offsets, levels


def last_periods(edge_times, fm, periods):
    """The last edges that span at least a whole number of periods of fm.

    The record starts at the last edge that lies a whole `periods` of fm or
    more before the final edge, so it is longer than the window by less than
    one carrier period.
    """
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise ValueError("need three or more edge times")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rise strictly")
    if fm <= 0 or periods <= 0:
        raise ValueError("need fm > 0 and periods > 0")
    start = edges[-1] - periods / fm
    before = np.flatnonzero(edges <= start)
    if len(before) == 0:
        raise ValueError(
            f"record spans {(edges[-1] - edges[0]) * fm:.2f} periods of fm, {periods} needed")
    return edges[before[-1]:]


def reference_spur(edge_times, fm, max_offset):
    """Largest sideband (dBc) at a multiple of fm up to max_offset, and its offset (Hz)."""
    offsets, levels = sideband_levels(edge_times, fm, max_offset)
    k = int(np.argmax(levels))
    return float(levels[k]), float(offsets[k])
