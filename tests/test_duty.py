import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rajtik import duty_post
from rajtik.duty import duty_cycle_pct

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 1 / 600e6
EDGE = 50e-12


def clock(duty, cycles=14, vdd=VDD):
    """Trapezoid clock whose crossings of vdd/2 are at k*PERIOD and k*PERIOD + duty*PERIOD."""
    corners_t = []
    corners_v = []
    for k in range(cycles):
        start = k * PERIOD + 0.2 * PERIOD
        fall = start + duty * PERIOD
        corners_t += [start - EDGE / 2, start + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, vdd, vdd, 0.0]

    # uneven time steps, as a simulator gives
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, size=int(cycles * PERIOD / 4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < cycles * PERIOD]
    return time, np.interp(time, corners_t, corners_v)


def write_wrdata(path, names, columns):
    lines = [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_known_duty():
    time, values = clock(0.47)
    assert duty_cycle_pct(time, values, VDD) == pytest.approx(47.0, abs=0.01)


def test_inverted_clock():
    time, values = clock(0.47)
    assert duty_cycle_pct(time, VDD - values, VDD) == pytest.approx(53.0, abs=0.01)


def test_glitch_while_high_is_ignored():
    time, values = clock(0.47)
    middle = np.argmin(np.abs(time - (5.2 + 0.2) * PERIOD))
    values = values.copy()
    values[middle] = 0.47 * VDD
    assert duty_cycle_pct(time, values, VDD) == pytest.approx(47.0, abs=0.01)


def test_threshold_moves_duty():
    time, values = clock(0.50)
    low = duty_cycle_pct(time, values, VDD, threshold=0.25 * VDD, periods=4)
    assert low == pytest.approx(50.0 + EDGE / 2 / PERIOD * 100, abs=0.01)


def test_too_few_periods():
    time, values = clock(0.47, cycles=4)
    with pytest.raises(ValueError, match="3 complete periods found, 8 needed"):
        duty_cycle_pct(time, values, VDD)


def test_flat_signal():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError, match="0 complete periods"):
        duty_cycle_pct(time, np.full_like(time, VDD), VDD)


# post entry

def run_post(directory, monkeypatch, capsys, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = duty_post.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return [(name, float(value)) for name, value in pairs]


def test_post_prints_each_output(tmp_path, monkeypatch, capsys):
    time, outp = clock(0.47)
    write_wrdata(tmp_path / "obuf.dat", ["time", "v(outp)", "v(outn)"], [time, outp, VDD - outp])
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    names = [name for name, _ in figures(out)]
    values = dict(figures(out)[2:])
    assert names == ["duty_pct", "duty_pct", "duty_p_pct", "duty_n_pct"]
    assert values["duty_p_pct"] == pytest.approx(47.0, abs=0.01)
    assert values["duty_n_pct"] == pytest.approx(53.0, abs=0.01)
    assert [value for _, value in figures(out)[:2]] == pytest.approx([47.0, 53.0], abs=0.01)


def test_post_upper_case_names(tmp_path, monkeypatch, capsys):
    time, outp = clock(0.52)
    write_wrdata(tmp_path / "obuf.dat", ["TIME", "OUTN", "OUTP"], [time, VDD - outp, outp])
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert dict(figures(out)[2:])["duty_p_pct"] == pytest.approx(52.0, abs=0.01)


def test_post_missing_file(tmp_path, monkeypatch, capsys):
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert out == ""
    assert "obuf.dat: file not found" in err


def test_post_missing_vector(tmp_path, monkeypatch, capsys):
    time, outp = clock(0.47)
    write_wrdata(tmp_path / "obuf.dat", ["time", "v(outp)"], [time, outp])
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert out == ""
    assert "no vector outn" in err


def test_post_text_in_column(tmp_path, monkeypatch, capsys):
    time, outp = clock(0.47)
    write_wrdata(tmp_path / "obuf.dat", ["time", "v(outp)", "v(outn)"], [time, outp, VDD - outp])
    lines = (tmp_path / "obuf.dat").read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0] + " 1.2e-0x"
    (tmp_path / "obuf.dat").write_text("\n".join(lines) + "\n")
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "line 41 is not numeric" in err


def test_post_without_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert duty_post.main() != 0
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_post_as_module(tmp_path):
    time, outp = clock(0.47)
    write_wrdata(tmp_path / "obuf.dat", ["time", "v(outp)", "v(outn)"], [time, outp, VDD - outp])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "rajtik.duty_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "duty_p_pct = 47.000" in result.stdout

    (tmp_path / "obuf.dat").unlink()
    result = subprocess.run([sys.executable, "-m", "rajtik.duty_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "file not found" in result.stderr
