from pathlib import Path

import numpy as np
import pytest

from rajtik import fitting
from rajtik.fitting import FitError

CASES = Path(__file__).parent / "cases"


# figures printed by ngspice

def test_reads_printed_figures():
    text = (CASES / "fit_pumps.log").read_text()
    values = fitting.read_figures(text, ["cpi_up_k0_t0", "cpi_dn_k0_t0", "lpf_c1_t0"], "fit_pumps.log")
    assert values["cpi_up_k0_t0"] == pytest.approx(2.04531e-6)
    assert values["lpf_c1_t0"] == pytest.approx(12.0912e-12)


def test_missing_figure_fails():
    text = (CASES / "fit_pumps.log").read_text()
    with pytest.raises(FitError, match="no value for cpp_up_mid_t0"):
        fitting.read_figures(text, ["cpi_up_k0_t0", "cpp_up_mid_t0"], "fit_pumps.log")


def test_garbled_figure_fails():
    text = (CASES / "fit_pumps_garbled.log").read_text()
    with pytest.raises(FitError, match="not a number"):
        fitting.read_figures(text, ["cpi_dn_k0_t0"], "fit_pumps_garbled.log")


def test_repeated_figure_fails():
    with pytest.raises(FitError, match="printed 2 times"):
        fitting.read_figures("a_t0 = 1\na_t0 = 2\n", ["a_t0"], "log")


def test_empty_output_fails():
    with pytest.raises(FitError):
        fitting.read_figures("", ["a_t0"], "log")


# tuning curve interpolation

def test_hermite_passes_knots_and_keeps_a_line_straight():
    knots = np.array([0.15, 0.3, 0.4, 0.5, 0.6, 0.7, 1.0])
    values = 2.0 * knots + 0.2
    slopes = fitting.monotone_slopes(knots, values)
    assert np.allclose(slopes, 2.0)
    for x in (0.2, 0.45, 0.55, 0.85):
        assert fitting.hermite(x, knots, values, slopes) == pytest.approx(2.0 * x + 0.2)


def test_hermite_slope_of_a_curve_at_the_middle():
    # tanh-like proportional curve: the slope at zero must come out near 2, not 1 or 4
    knots = np.array(fitting.VPROP_KNOTS)
    values = 0.35 * np.tanh(2.0 * knots / 0.35)
    slopes = fitting.monotone_slopes(knots, values)
    middle = list(knots).index(0.0)
    assert slopes[middle] == pytest.approx(2.0, rel=0.05)
    step = fitting.hermite(0.03, knots, values, slopes) - fitting.hermite(-0.03, knots, values, slopes)
    assert step / 0.06 == pytest.approx(2.0, rel=0.05)


def test_hermite_stays_monotone_through_saturation():
    knots = np.array(fitting.VPROP_KNOTS)
    values = np.clip(2.0 * knots, -0.35, 0.35)
    slopes = fitting.monotone_slopes(knots, values)
    samples = [fitting.hermite(x, knots, values, slopes) for x in np.linspace(-0.5, 0.5, 201)]
    assert np.all(np.diff(samples) >= -1e-12)
    assert max(samples) == pytest.approx(0.35)


def test_falling_curve_gets_negative_slopes():
    knots = np.array([0.0, 1.0, 2.0])
    slopes = fitting.monotone_slopes(knots, np.array([3.0, 2.0, 0.0]))
    assert np.all(slopes < 0)


def test_knots_must_increase():
    with pytest.raises(FitError):
        fitting.monotone_slopes([0.0, 0.5, 0.4], [1.0, 2.0, 3.0])


# frequencies and delays from edges

def test_segment_frequencies_of_two_clocks():
    first = np.arange(0, 20e-9, 1 / 500e6)
    second = 20e-9 + np.arange(0, 20e-9, 1 / 800e6)
    rising = np.concatenate([first, second])
    found = fitting.segment_frequencies(rising, [(2e-9, 19e-9), (22e-9, 39e-9)])
    assert found[0] == pytest.approx(500e6, rel=1e-9)
    assert found[1] == pytest.approx(800e6, rel=1e-9)


def test_segment_without_edges_fails():
    with pytest.raises(FitError, match="edges between"):
        fitting.segment_frequencies(np.array([1e-9, 2e-9]), [(5e-9, 9e-9)])


def test_delay_is_taken_from_the_cause_before():
    causes = np.array([1.0, 2.0, 3.0])
    effects = np.array([1.25, 2.25, 3.25])
    assert np.allclose(fitting.delays_after(causes, effects), 0.25)
    # the swapped order gives the complement, not the same delay
    assert np.allclose(fitting.delays_after(effects, causes[1:]), 0.75)


def test_delay_longer_than_the_limit_is_dropped():
    with pytest.raises(FitError):
        fitting.delays_after(np.array([0.0]), np.array([5.0]), least=1, longest=1.0)


# converter delay and poles from a frequency step

def synthetic_step(delay, tau_first, tau_second, period=1.4e-9, step_at=8e-9):
    starts = np.arange(2e-9, 26e-9, period / 4)
    stops = starts + period
    mean = fitting.delayed_step_mean(starts - step_at, stops - step_at, delay, tau_first, tau_second)
    return starts, stops, 690e6 + 45e6 * mean


def test_delay_and_poles_are_found():
    starts, stops, frequencies = synthetic_step(4.0e-9, 2.0e-9, 0.8e-9)
    delay, first, second = fitting.fit_delayed_poles(starts, stops, frequencies, 8e-9, 690e6, 735e6)
    assert delay == pytest.approx(4.0e-9, abs=0.5e-9)
    assert first == pytest.approx(2.0e-9, rel=0.2)
    assert delay + first + second == pytest.approx(6.8e-9, rel=0.05)


def test_a_slower_step_gives_slower_poles():
    fast = fitting.fit_delayed_poles(*synthetic_step(1.0e-9, 1.0e-9, 0.5e-9), 8e-9, 690e6, 735e6)
    slow = fitting.fit_delayed_poles(*synthetic_step(1.0e-9, 2.0e-9, 1.0e-9), 8e-9, 690e6, 735e6)
    assert slow[1] + slow[2] == pytest.approx(2 * (fast[1] + fast[2]), rel=0.15)


def test_falling_step_gives_the_same_answer():
    starts, stops, frequencies = synthetic_step(4.0e-9, 2.0e-9, 0.8e-9)
    falling = 2 * 690e6 - frequencies
    delay, first, second = fitting.fit_delayed_poles(starts, stops, falling, 8e-9, 690e6, 645e6)
    assert delay + first + second == pytest.approx(6.8e-9, rel=0.05)


def test_step_without_movement_fails():
    starts, stops, frequencies = synthetic_step(4.0e-9, 2.0e-9, 0.8e-9)
    with pytest.raises(FitError):
        fitting.fit_delayed_poles(starts, stops, frequencies, 8e-9, 690e6, 690e6)


# temperatures and the parameter file

def test_one_temperature_fills_every_slot():
    assert fitting.interpolate_temps([3.0], [27]) == [3.0, 3.0, 3.0]
    assert fitting.interpolate_temps([1.0, 2.0, 3.0], [-40, 27, 125]) == [1.0, 2.0, 3.0]


def test_other_temperatures_fail():
    with pytest.raises(FitError):
        fitting.interpolate_temps([1.0, 2.0, 3.0], [-40, 25, 125])
    with pytest.raises(FitError):
        fitting.interpolate_temps([1.0, 2.0], [27])


def small_params(value=1.5e-6):
    knots = list(fitting.VINT_KNOTS)
    offsets = list(fitting.VPROP_KNOTS)
    return {
        "corner": {"name": "typ", "process": "tt", "vdd": 1.2},
        "temps": [27.0],
        "scalars": {"FIT_VDD": 1.2},
        "by_temp": {"CPI_UP_A_K0": [value, 2e-6, 2.5e-6]},
        "ring": {
            "band_hz": [[100e6 * (b + 1) for b in range(8)]] * 3,
            "vint_knots": knots,
            "vint_value": [[knots] * 3] * 3,
            "vint_slope": [[[1.0] * len(knots)] * 3] * 3,
            "kvp_band": [[1.0, 1.0, 1.0]] * 3,
            "vprop_knots": offsets,
            "vprop_value": [offsets] * 3,
            "vprop_slope": [[1.0] * len(offsets)] * 3,
        },
    }


def test_parameter_file_names_its_corner_and_slots(tmp_path):
    fitting.write_params(small_params(), tmp_path)
    text = (tmp_path / "rajtik_params.svh").read_text()
    assert text.splitlines()[0].startswith("// generated by model/fit.py at corner typ")
    assert "localparam real CPI_UP_A_K0_0 = 1.500000000e-06;" in text
    assert "localparam real CPI_UP_A_K0_2 = 2.500000000e-06;" in text
    assert "    10302: ring_vint_value" not in text
    assert "    10202: ring_vint_value = 4.000000000e-01;" in text
    assert (tmp_path / "params.json").exists()


def test_parameter_file_refuses_nan(tmp_path):
    with pytest.raises(FitError):
        fitting.write_params(small_params(float("nan")), tmp_path)
