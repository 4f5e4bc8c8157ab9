import pathlib

import numpy as np
import pytest

from rajtik.comparison import closed_loop_part, largest_difference_pct, read_phase_errors

CASES = pathlib.Path(__file__).parent / "cases"


def test_read_and_cut_at_detector():
    times, errors = read_phase_errors(CASES / "model_phase_error.dat")
    assert len(times) == 5
    part = closed_loop_part(times, errors, 40e-9)
    assert part == pytest.approx([-1.001e-9, -0.8e-9, -0.55e-9, -0.3e-9])


@pytest.mark.parametrize("name, message", [("model_phase_error_garbled.dat", "not two numeric columns"),
                                           ("model_phase_error_missing.dat", "file not found")])
def test_bad_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_phase_errors(CASES / name)


def test_detector_after_record_fails():
    times, errors = read_phase_errors(CASES / "model_phase_error.dat")
    with pytest.raises(ValueError, match="fewer than two"):
        closed_loop_part(times, errors, 100e-9)


def test_largest_difference_in_both_orders():
    transistor = np.array([-1.0, -0.7, -0.4, -0.2, 0.0]) * 1e-9
    model = transistor + np.array([0.0, 0.05, -0.12, 0.03, 0.0]) * 1e-9
    assert largest_difference_pct(transistor, model, 1e-9) == pytest.approx(12.0)
    assert largest_difference_pct(model, transistor, 1e-9) == pytest.approx(12.0)
    assert largest_difference_pct(transistor, model, 0.5e-9) == pytest.approx(24.0)


def test_model_longer_than_transistor_is_cut():
    transistor = np.array([-1.0, -0.5, 0.0]) * 1e-9
    model = np.array([-1.0, -0.45, 0.0, 0.9]) * 1e-9
    assert largest_difference_pct(transistor, model, 1e-9) == pytest.approx(5.0)


def test_short_model_fails():
    with pytest.raises(ValueError, match="the model gave 2 REF edges"):
        largest_difference_pct(np.zeros(3), np.zeros(2), 1e-9)
