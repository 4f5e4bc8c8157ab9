import numpy as np
import pytest

from rajtik.lock import frequency_error_ppm, lock_figures, max_phase_error_ps, phase_errors

REF_PERIOD = 20e-9
REF = 5e-9 + REF_PERIOD * np.arange(40)
TARGET = 600e6


def output_edges(frequency, start=0.3e-9, stop=REF[-1] + 5e-9):
    return start + np.arange(0, stop - start, 1 / frequency)


def test_late_fb_is_positive():
    nearest, errors = phase_errors(REF, REF + 30e-12)
    assert errors == pytest.approx(np.full(len(REF), 30e-12), abs=1e-18)
    assert np.array_equal(nearest, np.arange(len(REF)))


def test_early_fb_is_negative():
    _, errors = phase_errors(REF, REF - 45e-12)
    assert errors == pytest.approx(np.full(len(REF), -45e-12), abs=1e-18)


def test_fb_paired_with_nearest_ref():
    fb = np.array([REF[3] + 9e-9, REF[7] - 9e-9])
    nearest, errors = phase_errors(REF, fb)
    assert list(nearest) == [3, 7]
    assert errors == pytest.approx([9e-9, -9e-9])


def test_largest_error_in_last_ten_cycles():
    settle = np.linspace(400e-12, 100e-12, len(REF))
    settle[-10:] = [5, -12, 8, 3, -35, 20, 1, -2, 4, 6]
    settle[-10:] *= 1e-12
    fb = REF + settle
    assert max_phase_error_ps(REF, fb) == pytest.approx(35.0, abs=1e-6)
    assert max_phase_error_ps(REF, fb, cycles=20) > 100


def test_fb_stopped_fails():
    with pytest.raises(ValueError, match="no edge near the last 10 REF edges"):
        max_phase_error_ps(REF, REF[:20] + 10e-12)


@pytest.mark.parametrize("ppm", [100.0, -250.0, 0.0])
def test_frequency_error(ppm):
    out = output_edges(TARGET * (1 + ppm * 1e-6))
    assert frequency_error_ppm(REF, out, TARGET) == pytest.approx(ppm, abs=0.01)


def test_frequency_window_is_last_cycles():
    early = output_edges(TARGET * 1.01, stop=REF[-12])
    late = early[-1] + np.arange(1, 2000) / TARGET
    out = np.concatenate([early, late[late < REF[-1] + 5e-9]])
    assert frequency_error_ppm(REF, out, TARGET) == pytest.approx(0.0, abs=0.01)


def test_lock_figures():
    figures = lock_figures(REF, REF + 12e-12, output_edges(TARGET * (1 - 40e-6)), TARGET)
    assert figures["phase_error_ps"] == pytest.approx(12.0, abs=1e-6)
    assert figures["freq_error_ppm"] == pytest.approx(-40.0, abs=0.01)


def test_short_record_fails():
    with pytest.raises(ValueError, match="5 reference cycles recorded, 10 needed"):
        max_phase_error_ps(REF[:6], REF[:6])
