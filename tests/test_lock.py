import numpy as np
import pytest

from rajtik.lock import (frequency_error_ppm, lock_figures, max_phase_error_ps, phase_error_sequence,
                         phase_errors, write_phase_errors)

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


def step_response():
    # a 1 ns early FB that decays with some overshoot, as after the phase step
    cycle = np.arange(len(REF))
    return -1e-9 * np.exp(-cycle / 6.0) * np.cos(cycle / 5.0)


def test_sequence_known_answer():
    errors = step_response()
    times, found = phase_error_sequence(REF, REF + errors)
    assert np.array_equal(times, REF)
    assert found == pytest.approx(errors, abs=1e-18)
    assert found[0] == pytest.approx(-1e-9)


def test_sequence_swapped_edges_flip_sign():
    errors = step_response()
    _, found = phase_error_sequence(REF + errors, REF)
    assert found == pytest.approx(-errors, abs=1e-18)


def test_sequence_late_fb_is_positive():
    _, found = phase_error_sequence(REF, REF + 70e-12)
    assert np.all(found == pytest.approx(70e-12, abs=1e-18))


def test_sequence_leaves_out_ref_outside_fb_record():
    fb = REF[5:30] + 40e-12
    times, found = phase_error_sequence(REF, fb)
    assert np.array_equal(times, REF[5:30])
    assert found == pytest.approx(np.full(25, 40e-12), abs=1e-18)


def test_sequence_missing_fb_edge_is_kept():
    # a slipped cycle shows as a large error, never as a gap
    fb = np.delete(REF + 10e-12, 12)
    times, found = phase_error_sequence(REF, fb)
    assert len(times) == len(REF)
    assert abs(found[12]) == pytest.approx(REF_PERIOD - 10e-12, abs=1e-15)


@pytest.mark.parametrize("ref, fb, message", [
    (REF, [], "FB: 2 or more edges needed"),
    ([], REF, "REF: 2 or more edges needed"),
    (REF, None, "FB: 2 or more edges needed"),
    (REF, np.where(REF > 300e-9, np.nan, REF), "nan or inf"),
    (REF[::-1], REF, "rise strictly"),
    (REF, np.stack([REF, REF]), "FB: 2 or more edges needed"),
    (REF[:10], REF[20:] + 1e-6, "no edge within the FB record"),
])
def test_sequence_bad_input_fails(ref, fb, message):
    with pytest.raises(ValueError, match=message):
        phase_error_sequence(ref, fb)


def test_written_sequence_reads_back(tmp_path):
    errors = step_response()
    path = tmp_path / "phase_error.dat"
    write_phase_errors(path, REF, errors)
    table = np.loadtxt(path)
    assert table.shape == (len(REF), 2)
    assert table[:, 0] == pytest.approx(REF, rel=1e-9)
    assert table[:, 1] == pytest.approx(errors, rel=1e-9, abs=1e-21)


def test_written_sequence_needs_equal_columns(tmp_path):
    with pytest.raises(ValueError):
        write_phase_errors(tmp_path / "phase_error.dat", REF, step_response()[:-1])
