"""Extraction of the behavioural model's parameters from block runs, and the parameter files."""

import json
import math
import re

import numpy as np

from rajtik import waveform

FIT_TEMPS = (-40.0, 27.0, 125.0)
VINT_KNOTS = (0.15, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 1.0)
VPROP_KNOTS = (-0.25, -0.12, -0.06, -0.02, 0.0, 0.02, 0.06, 0.12, 0.25)
CURVE_BANDS = (0, 3, 7)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def read_figures(text, names, source):
    """Values of `name = number` lines; every name must appear once with a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise FitError(f"{source}: no value for {name}")
        if len(found) > 1:
            raise FitError(f"{source}: {name} is printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise FitError(f"{source}: {name} = {found[0]} is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise FitError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def monotone_slopes(x, y):
    """Knot slopes of a monotone cubic Hermite curve through (x, y) (Fritsch and Carlson)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2:
        raise FitError("knots and values must have one length of at least 2")
    if np.any(np.diff(x) <= 0):
        raise FitError("knots must increase")
    secant = np.diff(y) / np.diff(x)
    slopes = np.empty_like(y)
    slopes[0] = secant[0]
    slopes[-1] = secant[-1]
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] <= 0:
            slopes[k] = 0.0
        else:
            # weighted harmonic mean keeps each segment monotone
            w1 = 2 * (x[k + 1] - x[k]) + (x[k] - x[k - 1])
            w2 = (x[k + 1] - x[k]) + 2 * (x[k] - x[k - 1])
            slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    return slopes


def hermite(x, knots, values, slopes):
    """Evaluate the cubic Hermite curve as the model does, clamped to the end knots."""
    knots = np.asarray(knots, dtype=float)
    x = min(max(x, knots[0]), knots[-1])
    k = min(max(int(np.searchsorted(knots, x)) - 1, 0), len(knots) - 2)
    h = knots[k + 1] - knots[k]
    s = (x - knots[k]) / h
    return ((2 * s**3 - 3 * s**2 + 1) * values[k] + (s**3 - 2 * s**2 + s) * h * slopes[k]
            + (-2 * s**3 + 3 * s**2) * values[k + 1] + (s**3 - s**2) * h * slopes[k + 1])


def edges(vectors, name, threshold, direction="rising", source="data"):
    return waveform.crossings(waveform.vector(vectors, "time"), waveform.vector(vectors, name, source),
                              threshold, direction)


def segment_frequencies(rising, segments, least_periods=2):
    """Mean frequency of the rising edges inside each (start, stop) window."""
    rising = np.asarray(rising, dtype=float)
    frequencies = []
    for start, stop in segments:
        inside = rising[(rising >= start) & (rising <= stop)]
        if len(inside) < least_periods + 1:
            raise FitError(f"{len(inside)} edges between {start * 1e9:.2f} ns and {stop * 1e9:.2f} ns,"
                           f" at least {least_periods + 1} needed")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def delays_after(causes, effects, least=1, longest=None):
    """Delay from each effect back to the latest cause before it."""
    causes = np.asarray(causes, dtype=float)
    result = []
    for effect in effects:
        earlier = causes[causes < effect]
        if len(earlier):
            delay = effect - earlier[-1]
            if longest is None or delay <= longest:
                result.append(delay)
    if len(result) < least:
        raise FitError(f"{len(result)} delays found, at least {least} needed")
    return np.array(result)


def two_pole_integral(t, tau_first, tau_second):
    """Integral from 0 to t of the unit step response of two real poles (0 before the step)."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if abs(tau_first - tau_second) < 1e-6 * tau_first:
        tau_second = tau_first * (1 - 1e-6)
    return t - (tau_first**2 * (1 - np.exp(-t / tau_first))
                - tau_second**2 * (1 - np.exp(-t / tau_second))) / (tau_first - tau_second)


def delayed_step_mean(a, b, delay, tau_first, tau_second):
    """Mean over (a, b) of the unit step response of a delay and two real poles."""
    return (two_pole_integral(b - delay, tau_first, tau_second)
            - two_pole_integral(a - delay, tau_first, tau_second)) / (b - a)


def fit_delayed_poles(starts, stops, frequencies, step_at, before, after, longest=16e-9):
    """Delay and two real time constants from the frequencies of whole periods around a step.

    Each frequency is the mean over its period (starts to stops); the frequency goes from
    `before` to `after`. Returns (delay, first time constant, second time constant).
    """
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if after == before:
        raise FitError("the step did not move the frequency")
    chosen = (stops > step_at - 2e-9) & (stops < step_at + longest)
    if chosen.sum() < 6:
        raise FitError(f"{chosen.sum()} periods around the step, at least 6 needed")
    a, b = starts[chosen] - step_at, stops[chosen] - step_at
    normalised = (frequencies[chosen] - before) / (after - before)
    delays = np.arange(0.0, 8.01e-9, 0.25e-9)
    constants = np.geomspace(0.05e-9, 15e-9, 50)
    best = None
    for tau_first in constants:
        for tau_second in constants[constants <= tau_first]:
            for delay in delays:
                error = float(np.sum((delayed_step_mean(a, b, delay, tau_first, tau_second) - normalised) ** 2))
                if best is None or error < best[0]:
                    best = (error, delay, tau_first, tau_second)
    return best[1], best[2], best[3]


def interpolate_temps(values, temps):
    """Values at -40, 27 and 125 C from values at the fitted temperatures.

    One temperature fills all three slots; three must be the fit temperatures.
    """
    values = list(values)
    temps = [float(t) for t in temps]
    if len(values) != len(temps):
        raise FitError(f"{len(values)} values for {len(temps)} temperatures")
    if len(temps) == 1:
        return values * 3
    if tuple(temps) != FIT_TEMPS:
        raise FitError(f"temperatures {temps} are neither one value nor {list(FIT_TEMPS)}")
    return values


def _number(value):
    if not math.isfinite(value):
        raise FitError(f"parameter value {value} is not finite")
    return f"{value:.9e}"


def _case_function(name, arguments, entries):
    selector = arguments[0]
    for argument in arguments[1:]:
        selector = f"({selector}) * 100 + {argument}"
    lines = [f"function automatic real {name}({', '.join('input integer ' + a for a in arguments)});",
             f"  case ({selector})"]
    for index, value in entries:
        lines.append(f"    {index}: {name} = {_number(value)};")
    lines += [f"    default: {name} = 0.0;", "  endcase", "endfunction"]
    return lines


def _index(*parts):
    index = 0
    for part in parts:
        index = index * 100 + part
    return index


def render_svh(params):
    """Text of rajtik_params.svh for a parameter set as made by the fit."""
    corner = params["corner"]
    lines = [
        f"// generated by model/fit.py at corner {corner['name']} ({corner['process']}, {corner['vdd']:.3f} V),"
        f" fitted at {', '.join(f'{t:g}' for t in params['temps'])} C",
        "// arrays are written as one value per temperature slot (_0 -40 C, _1 27 C, _2 125 C)"
        " because Icarus has no array parameters",
    ]
    for name, value in params["scalars"].items():
        lines.append(f"localparam real {name} = {_number(value)};")
    for name, values in params["by_temp"].items():
        if len(values) != 3:
            raise FitError(f"{name} has {len(values)} temperature values, 3 needed")
        for slot, value in enumerate(values):
            lines.append(f"localparam real {name}_{slot} = {_number(value)};")

    ring = params["ring"]
    lines += _case_function("ring_band_hz", ["slot", "band"],
                            [(_index(t, b), ring["band_hz"][t][b]) for t in range(3) for b in range(8)])
    lines += _case_function("ring_vint_knot", ["knot"], list(enumerate(ring["vint_knots"])))
    for key in ("vint_value", "vint_slope"):
        lines += _case_function(f"ring_{key}", ["slot", "curve", "knot"],
                                [(_index(t, c, k), ring[key][t][c][k]) for t in range(3) for c in range(3)
                                 for k in range(len(ring["vint_knots"]))])
    lines += _case_function("ring_kvp_band", ["slot", "curve"],
                            [(_index(t, c), ring["kvp_band"][t][c]) for t in range(3) for c in range(3)])
    lines += _case_function("ring_vprop_knot", ["knot"], list(enumerate(ring["vprop_knots"])))
    for key in ("vprop_value", "vprop_slope"):
        lines += _case_function(f"ring_{key}", ["slot", "knot"],
                                [(_index(t, k), ring[key][t][k]) for t in range(3)
                                 for k in range(len(ring["vprop_knots"]))])
    return "\n".join(lines) + "\n"


def write_params(params, folder):
    text = render_svh(params)
    (folder / "rajtik_params.svh").write_text(text)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
