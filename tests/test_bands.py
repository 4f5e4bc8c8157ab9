import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rajtik import osc_post
from rajtik.bands import check_bands, min_overlap_pct, overlaps_pct, read_band_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOG = (CASES / "osc_run.log").read_text()


def table(overlaps, step=1.2, bottom=300.0):
    """Band table whose adjacent overlaps are exactly the given percentages."""
    low = bottom * step ** np.arange(len(overlaps) + 1)
    high = np.empty_like(low)
    high[:-1] = low[1:] * (1 + np.asarray(overlaps) / 100)
    high[-1] = high[-2] * step * 1.3
    return low, high


# overlap

def test_two_bands_by_hand():
    assert overlaps_pct([100.0, 150.0], [180.0, 250.0]) == pytest.approx([20.0])


def test_overlaps_recovered():
    given = [24.0, 27.0, 21.5, 26.0, 25.0, 28.0, 23.0]
    low, high = table(given)
    assert overlaps_pct(low, high) == pytest.approx(given)


@pytest.mark.parametrize("given, where", [
    ([24.0, 27.0, 21.5, 26.0, 25.0, 28.0, 23.0], 2),
    ([23.0, 28.0, 25.0, 26.0, 21.5, 27.0, 24.0], 4),
    ([8.0, 27.0, 21.5, 26.0, 25.0, 28.0, 23.0], 0),
    ([23.0, 28.0, 25.0, 26.0, 21.5, 27.0, 8.0], 6),
])
def test_minimum_found_wherever_it_sits(given, where):
    low, high = table(given)
    value, k = min_overlap_pct(low, high)
    assert value == pytest.approx(min(given))
    assert k == where


def test_gap_is_negative_overlap():
    value, k = min_overlap_pct([100.0, 200.0, 230.0], [190.0, 300.0, 400.0])
    assert value == pytest.approx(-5.0)
    assert k == 0


# ordering

def test_swapped_bands_fail():
    low, high = table([24.0, 27.0, 21.5, 26.0, 25.0, 28.0, 23.0])
    low[[3, 4]] = low[[4, 3]]
    high[[3, 4]] = high[[4, 3]]
    with pytest.raises(ValueError, match="bands 3 and 4 are out of order"):
        min_overlap_pct(low, high)


def test_window_ends_swapped_fail():
    with pytest.raises(ValueError, match="band 1 falls across the window"):
        check_bands([100.0, 250.0], [200.0, 150.0])


def test_single_band_fails():
    with pytest.raises(ValueError, match="two or more bands"):
        overlaps_pct([100.0], [200.0])


# run.log

def test_read_band_table():
    low, high = read_band_table(LOG)
    assert low[0] == 318.2 and high[7] == 998.5
    assert low[6] == 520.0 and high[5] == 895.1


def test_missing_band_in_log():
    text = LOG.replace("f_b5_wh_mhz = 895.1\n", "")
    with pytest.raises(ValueError, match="missing f_b5_wh_mhz"):
        read_band_table(text)


def test_garbled_value_in_log():
    text = LOG.replace("f_b2_wl_mhz = 371.9", "f_b2_wl_mhz = 37l.9")
    with pytest.raises(ValueError, match="f_b2_wl_mhz is not a number: '37l.9'"):
        read_band_table(text)


def test_duplicate_in_log():
    text = LOG + "f_b3_wl_mhz = 398.4\n"
    with pytest.raises(ValueError, match="f_b3_wl_mhz is given twice"):
        read_band_table(text)


def test_nan_in_log():
    text = LOG.replace("f_b4_wh_mhz = 842.8", "f_b4_wh_mhz = nan")
    with pytest.raises(ValueError, match="f_b4_wh_mhz is nan"):
        read_band_table(text)


# post entry

def run_post(tmp_path, text, monkeypatch, capsys):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = osc_post.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_post_figures(tmp_path, monkeypatch, capsys):
    status, out, err = run_post(tmp_path, LOG, monkeypatch, capsys)
    assert status == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert list(printed) == ["f_low_mhz", "f_high_mhz", "overlap_min_pct"]
    assert float(printed["f_low_mhz"]) == 318.2
    assert float(printed["f_high_mhz"]) == 998.5
    assert float(printed["overlap_min_pct"]) == pytest.approx((895.1 - 520.0) / 520.0 * 100, abs=1e-3)


def test_post_missing_log(tmp_path, monkeypatch, capsys):
    status, out, err = run_post(tmp_path, None, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "run.log: file not found" in err


def test_post_missing_band(tmp_path, monkeypatch, capsys):
    text = LOG.replace("f_b7_wl_mhz = 540.0\n", "")
    status, out, err = run_post(tmp_path, text, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "missing f_b7_wl_mhz" in err


def test_post_missing_ladder_figure(tmp_path, monkeypatch, capsys):
    text = LOG.replace("f_b7_vth_mhz = 948.6\n", "")
    status, out, err = run_post(tmp_path, text, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "missing f_b7_vth_mhz" in err


def test_post_swapped_bands(tmp_path, monkeypatch, capsys):
    text = LOG.replace("f_b1_wl_mhz = 345.0", "f_b1_wl_mhz = 371.9")
    text = text.replace("f_b2_wl_mhz = 371.9", "f_b2_wl_mhz = 345.0")
    status, out, err = run_post(tmp_path, text, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "bands 1 and 2 are out of order" in err


def test_post_ladder_outside_band(tmp_path, monkeypatch, capsys):
    text = LOG.replace("f_b0_vtl_mhz = 350.0", "f_b0_vtl_mhz = 300.0")
    status, out, err = run_post(tmp_path, text, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "f_b0_vtl_mhz = 300 lies outside" in err


def test_post_as_module(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("f_b2_wh_mhz = 737.0", "f_b2_wh_mhz ="))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "rajtik.osc_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "f_b2_wh_mhz is not a number" in result.stderr
