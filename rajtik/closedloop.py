import numpy as np

from rajtik.lock import phase_error_sequence

WINDOW_LOW = 0.30
WINDOW_HIGH = 0.70
HALF_POWER = 1 / np.sqrt(2)


class UnsettledError(ValueError):
    """The step response is still moving at the end of its record; a longer record may settle."""


def frequency_grid(period, points=4000, lowest=1e4):
    """Log-spaced frequencies from lowest up to the Nyquist frequency of the sampling."""
    return np.logspace(np.log10(lowest), np.log10(0.5 / period), points)


def step_to_impulse(errors, step):
    """Impulse response of the jitter transfer from the phase error after a REF step.

    errors holds FB minus REF (s) at every REF edge from the first edge that
    carries the step, with the error before the step already subtracted.
    step is the delay added to REF (s), so the first error is about -step.
    The output follows REF, so its phase, sampled, is y = 1 + error/step.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 8:
        raise ValueError(f"step response: 8 or more samples needed, {errors.size} given")
    if not np.all(np.isfinite(errors)):
        raise ValueError("step response holds nan or inf")
    if step == 0:
        raise ValueError("step response: the step is zero")
    response = 1 + errors / step
    if abs(response[0]) > 0.5:
        raise ValueError(f"step response: first sample is {response[0]:.3f} of the step, not near 0;"
                         " wrong sign or wrong first edge")
    tail = response[-max(4, len(response) // 20):]
    if np.max(np.abs(tail - 1)) > 0.02:
        raise UnsettledError(f"step response has not settled: {np.max(np.abs(tail - 1)):.3f} of the step"
                             " is left at the end of the record")
    return np.diff(response, prepend=0.0)


def sampled_transfer(impulse, period, frequencies):
    """Fourier transform of an impulse response sampled at every REF edge."""
    k = np.arange(len(impulse))
    phase = np.exp(-2j * np.pi * np.outer(frequencies, k) * period)
    return phase @ np.asarray(impulse, dtype=float)


def bandwidth_and_peaking(frequencies, transfer):
    """-3 dB bandwidth (Hz) above the peak and peaking (dB) of a low-pass transfer."""
    magnitude = np.abs(np.asarray(transfer))
    frequencies = np.asarray(frequencies, dtype=float)
    if abs(magnitude[0] - 1) > 0.05:
        raise ValueError(f"transfer is {magnitude[0]:.3f} at {frequencies[0]:.3g} Hz, not 1")
    peak = int(np.argmax(magnitude))
    peaking_db = max(0.0, 20 * np.log10(magnitude[peak]))
    below = np.flatnonzero(magnitude[peak:] < HALF_POWER)
    if len(below) == 0:
        raise ValueError(f"transfer stays above -3 dB up to {frequencies[-1]:.3g} Hz")
    upper = peak + below[0]
    lower = upper - 1

    # interpolate in dB against log frequency
    level = 20 * np.log10(magnitude[[lower, upper]])
    position = (-3.0103 - level[0]) / (level[1] - level[0])
    log_f = np.log10(frequencies[[lower, upper]])
    bandwidth = 10 ** (log_f[0] + position * (log_f[1] - log_f[0]))
    return float(bandwidth), float(peaking_db)


def step_figures(errors, step, period):
    """Bandwidth (Hz) and peaking (dB) from the phase error sampled after a REF step."""
    impulse = step_to_impulse(errors, step)
    frequencies = frequency_grid(period)
    return bandwidth_and_peaking(frequencies, sampled_transfer(impulse, period, frequencies))


def open_loop_gain(frequencies, kvi, kvp, ii, ip, c1, rp, c2, divide, delay):
    """G(s) of the dual-path loop, gains in Hz/V and currents in A."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    integral = kvi * ii / (s * c1)
    proportional = kvp * ip * rp / (1 + s * rp * c2)
    return (integral + proportional) / (divide * s) * np.exp(-s * delay)


def equation_figures(kvi, kvp, ii, ip, c1, rp, c2, divide, delay):
    """Bandwidth (Hz) and peaking (dB) of G/(1 + G) with the loop's delay."""
    for name, value in dict(kvi=kvi, kvp=kvp, ii=ii, ip=ip, c1=c1, rp=rp, c2=c2, divide=divide).items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"loop equation: {name} = {value} must be positive")
    frequencies = np.logspace(3, 9, 6000)
    gain = open_loop_gain(frequencies, kvi, kvp, ii, ip, c1, rp, c2, divide, delay)
    return bandwidth_and_peaking(frequencies, gain / (1 + gain))


def ramp_reserve(vint, vdd):
    """Least distance of vint from a window edge, as a share of the window (%).

    Returns (reserve, edge) with edge "low" or "high", whichever is nearer.
    """
    vint = np.asarray(vint, dtype=float)
    if vint.ndim != 1 or len(vint) == 0:
        raise ValueError("ramp: no vint samples")
    if not np.all(np.isfinite(vint)):
        raise ValueError("ramp: vint holds nan or inf")
    window = (WINDOW_HIGH - WINDOW_LOW) * vdd
    low = (np.min(vint) - WINDOW_LOW * vdd) / window
    high = (WINDOW_HIGH * vdd - np.max(vint)) / window
    if low <= high:
        return float(100 * low), "low"
    return float(100 * high), "high"


def step_response(ref_times, fb_times, step_time, step, period, baseline_time=1e-6, quiet=0.02):
    """Phase error after a REF step at step_time, less the steady error before it.

    The first REF edge after step_time is the first that carries the step.
    The error must stay within quiet (a share of the step) over baseline_time
    before the step, so that a loop still settling is never measured.
    """
    times, errors = phase_error_sequence(ref_times, fb_times)
    before = (times > step_time - baseline_time) & (times <= step_time)
    if np.count_nonzero(before) < 10:
        raise ValueError(f"step: {np.count_nonzero(before)} REF edges before the step, 10 needed")
    baseline = np.mean(errors[before])
    spread = np.max(np.abs(errors[before] - baseline))
    if spread > quiet * abs(step):
        raise ValueError(f"step: the phase error moved by {spread * 1e12:.1f} ps before the step;"
                         " the loop has not settled")
    after = times > step_time + period / 2
    if np.count_nonzero(after) < 8:
        raise ValueError("step: too few REF edges after the step")
    return errors[after] - baseline


def slips(ref_times, fb_times, start, stop):
    """REF cycles between start and stop whose window of one period holds other than one FB edge."""
    ref = np.asarray(ref_times, dtype=float)
    fb = np.asarray(fb_times, dtype=float)
    ref = ref[(ref >= start) & (ref <= stop)]
    if len(ref) < 3:
        raise ValueError("slips: fewer than three REF edges in the interval")
    half = np.median(np.diff(ref)) / 2
    counts = np.searchsorted(fb, ref + half) - np.searchsorted(fb, ref - half)
    return int(np.count_nonzero(counts != 1))


def status_events(status, start, stop):
    """Losses of lock and band changes among status records from start to stop.

    status is a time-ordered list of dicts with time, lock, loss_of_lock and
    band. A fall of lock and a rise of loss_of_lock in the same record count
    once. Returns (losses, band changes).
    """
    previous = None
    losses = 0
    changes = 0
    for entry in status:
        if entry["time"] > stop:
            break
        if previous is not None and entry["time"] >= start:
            fell = previous["lock"] == 1 and entry["lock"] != 1
            rose = previous["loss_of_lock"] != 1 and entry["loss_of_lock"] == 1
            losses += int(fell or rose)
            changes += int(entry["band"] != previous["band"])
        previous = entry
    if previous is None:
        raise ValueError("status: no record before the end of the interval")
    return losses, changes


def bracketing_bands(frequencies, target):
    """Adjacent bands whose frequencies at vmid bracket the target, or the nearest end pair."""
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("band frequencies must rise with the code")
    lower = 0
    for band in range(len(frequencies) - 1):
        if frequencies[band] <= target:
            lower = band
    return lower, lower + 1


def boundary_scale(f_lower, f_upper, target, divide, offset, upper_wanted):
    """Oscillator scale that puts the target offset counts from the search's log boundary.

    The search keeps the upper band when the target is above the geometric
    mean of the two bands. A positive offset places the target on the side
    that favours the band not wanted, so that only a count error keeps the
    wanted one and vint starts as far from the middle as the search allows.
    """
    counts = 16 * divide
    share = offset / counts
    centre = target / np.sqrt(f_lower * f_upper)
    return float(centre / (1 - share) if upper_wanted else centre / (1 + share))
