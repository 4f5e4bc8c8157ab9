from pathlib import Path

import numpy as np
import pytest

from rajtik.waveform import crossings, read_wrdata, vector

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, names, columns):
    lines = [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# reading

def test_reads_ngspice_file():
    vectors = read_wrdata(CASES / "ngspice_wrdata.dat")
    assert len(vectors["time"]) == 62
    assert vectors["time"][-1] == pytest.approx(2e-10)
    assert vector(vectors, "OUTP") is vectors["v(outp)"]
    assert vector(vectors, "v(outn)") is vectors["v(outn)"]


def test_ngspice_crossing_at_ramp_middle():
    vectors = read_wrdata(CASES / "ngspice_wrdata.dat")
    edges = crossings(vectors["time"], vector(vectors, "outp"), 0.6)
    assert edges == pytest.approx([50e-12], abs=1e-16)


def test_plain_names(tmp_path):
    path = tmp_path / "plain.dat"
    write_wrdata(path, ["time", "OUTP"], [[0, 1e-9, 2e-9], [0.0, 0.5, 1.0]])
    vectors = read_wrdata(path)
    assert vector(vectors, "outp") == pytest.approx([0.0, 0.5, 1.0])


# crossings

def test_rising_and_falling_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.2, 1.0, 1.0, 0.4, 0.0])
    assert crossings(time, values, 0.5) == pytest.approx([1.375])
    assert crossings(time, values, 0.5, "falling") == pytest.approx([3.0 + 5 / 6])


def test_hysteresis_rejects_glitch():
    time = np.arange(9.0)
    values = np.array([0.0, 1.0, 1.0, 0.45, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert len(crossings(time, values, 0.5, "falling")) == 2
    assert crossings(time, values, 0.5, "falling", hysteresis=0.2) == pytest.approx([5.5])
    assert crossings(time, values, 0.5, "rising", hysteresis=0.2) == pytest.approx([0.5, 7.5])


def test_hysteresis_reports_threshold_time():
    time = np.arange(6.0)
    values = np.array([0.0, 0.52, 0.48, 0.9, 1.0, 1.0])
    assert crossings(time, values, 0.5, hysteresis=0.2) == pytest.approx([2.0 + 0.02 / 0.42])


def test_no_edge_before_signal_seen_low():
    time = np.arange(4.0)
    values = np.array([1.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.5) == pytest.approx([2.5])


# failures

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="file not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_vector(tmp_path):
    path = tmp_path / "one.dat"
    write_wrdata(path, ["time", "v(outp)"], [[0, 1, 2], [0, 1, 0]])
    vectors = read_wrdata(path)
    with pytest.raises(ValueError, match="no vector outn"):
        vector(vectors, "outn", str(path))


def test_too_few_rows(tmp_path):
    path = tmp_path / "short.dat"
    write_wrdata(path, ["time", "v(outp)"], [[0.0], [0.0]])
    with pytest.raises(ValueError, match="1 data rows"):
        read_wrdata(path)


def test_text_in_number_column(tmp_path):
    path = tmp_path / "text.dat"
    path.write_text("time v(outp)\n0 0\n1e-9 abc\n2e-9 1\n")
    with pytest.raises(ValueError, match="line 3 is not numeric"):
        read_wrdata(path)


def test_ragged_line(tmp_path):
    path = tmp_path / "ragged.dat"
    path.write_text("time v(outp) v(outn)\n0 0 1\n1e-9 1\n")
    with pytest.raises(ValueError, match="line 3 has 2 columns"):
        read_wrdata(path)


def test_time_going_back(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text("time v(outp)\n0 0\n2e-9 1\n1e-9 0\n3e-9 1\n")
    with pytest.raises(ValueError, match="time decreases at line 4"):
        read_wrdata(path)


def test_no_header(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text("0 0\n1e-9 1\n2e-9 0\n")
    with pytest.raises(ValueError, match="no vector names"):
        read_wrdata(path)
