import numpy as np


def edge_array(edges, name, least=2):
    values = np.asarray(edges, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f"{name}: {least} or more edges needed, {values.size} given")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: edge times hold nan or inf")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: edge times must rise strictly")
    return values


def phase_errors(ref_edges, fb_edges):
    """FB edge minus the nearest REF edge (s), one per FB edge.

    Positive means FB is late: the oscillator lags REF and the PFD answers
    with UP pulses.

    Returns (nearest REF index, error) arrays.
    """
    ref = edge_array(ref_edges, "REF")
    fb = edge_array(fb_edges, "FB", least=1)
    after = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
    before = after - 1
    nearest = np.where(fb - ref[before] <= ref[after] - fb, before, after)
    return nearest, fb - ref[nearest]


def phase_error_sequence(ref_edges, fb_edges):
    """FB edge minus REF edge (s) at every REF edge inside the FB record.

    Each REF edge is paired with the nearest FB edge. REF edges more than
    half a reference period before the first FB edge or after the last one
    are left out, since FB has not started or the record has ended there.

    Returns (REF edge times, errors).
    """
    ref = edge_array(ref_edges, "REF")
    fb = edge_array(fb_edges, "FB")
    half = np.median(np.diff(ref)) / 2
    inside = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if len(inside) == 0:
        raise ValueError("REF: no edge within the FB record")
    after = np.clip(np.searchsorted(fb, inside), 1, len(fb) - 1)
    before = after - 1
    nearest = np.where(inside - fb[before] <= fb[after] - inside, before, after)
    return inside, fb[nearest] - inside


def write_phase_errors(path, ref_times, errors):
    """Two columns: REF edge time (s) and FB minus REF (s)."""
    table = np.column_stack([np.asarray(ref_times, dtype=float), np.asarray(errors, dtype=float)])
    np.savetxt(path, table, fmt="%.9e", header="ref_edge_s fb_minus_ref_s")


def last_cycles(ref_edges, cycles):
    ref = edge_array(ref_edges, "REF")
    if len(ref) < cycles + 1:
        raise ValueError(
            f"REF: {len(ref) - 1} reference cycles recorded, {cycles} needed")
    return ref, len(ref) - cycles


def max_phase_error_ps(ref_edges, fb_edges, cycles=10):
    """Largest |phase error| (ps) over the FB edges nearest the last REF edges."""
    ref, first = last_cycles(ref_edges, cycles)
    nearest, errors = phase_errors(ref, fb_edges)
    recent = errors[nearest >= first]
    if len(recent) == 0:
        raise ValueError(f"FB: no edge near the last {cycles} REF edges")
    return float(np.max(np.abs(recent)) * 1e12)


def frequency_error_ppm(ref_edges, out_edges, target_hz, cycles=10):
    """Mean output frequency against target_hz (ppm) over the last reference cycles.

    The frequency is the number of output periods between the first and the
    last output edge inside the window, divided by the time between them.
    """
    ref, first = last_cycles(ref_edges, cycles)
    out = edge_array(out_edges, "output")
    inside = out[(out >= ref[first - 1]) & (out <= ref[-1])]
    if len(inside) < 2:
        raise ValueError(f"output: {len(inside)} edges in the last {cycles} reference cycles")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    return float((frequency / target_hz - 1) * 1e6)


def lock_figures(ref_edges, fb_edges, out_edges, target_hz, cycles=10):
    """phase_error_ps and freq_error_ppm over the last reference cycles."""
    return {
        "phase_error_ps": max_phase_error_ps(ref_edges, fb_edges, cycles),
        "freq_error_ppm": frequency_error_ppm(ref_edges, out_edges, target_hz, cycles),
    }
