import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"


def run_model(tmp_path, bench, params=MODEL, plusargs=()):
    compiled = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-I", str(params), "-I", str(MODEL),
                           "-o", str(compiled), "-c", str(MODEL / "sources.f"), str(MODEL / bench)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        return done
    return subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


def test_every_check_fires_once(tmp_path):
    done = run_model(tmp_path, "tb_checks.sv")
    assert done.returncode == 0, done.stderr
    assert "mismatches = 0" in done.stdout, done.stdout


def test_converter_filters_follow_hold(tmp_path):
    done = run_model(tmp_path, "tb_filters.sv")
    assert done.returncode == 0, done.stderr
    assert "mismatches = 0" in done.stdout, done.stdout
    assert len(re.findall(r"^ok ", done.stdout, re.M)) == 12, done.stdout


def test_band_frequencies_follow_the_fit(tmp_path):
    done = run_model(tmp_path, "tb_smoke.sv")
    assert done.returncode == 0, done.stderr
    fitted = json.loads((MODEL / "params.json").read_text())["ring"]["band_hz"][1]
    for band in range(8):
        found = re.search(rf"^band_{band}_mhz = (\S+) tap_mhz = (\S+)$", done.stdout, re.M)
        assert found, f"no line for band {band}"
        model_mhz, tap_mhz = float(found.group(1)), float(found.group(2))
        # vint sits on the ladder's vmid, a fraction of a millivolt from the fitted point
        assert model_mhz * 1e6 == pytest.approx(fitted[band], rel=1e-3)
        assert tap_mhz == pytest.approx(model_mhz, rel=1e-4)
    assert "assert_failures = 0" in done.stdout


def test_missing_parameter_fails_to_compile(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    text = (MODEL / "rajtik_params.svh").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("localparam real RING_POLE1_S_")]
    (params / "rajtik_params.svh").write_text("\n".join(kept) + "\n")
    done = run_model(tmp_path, "tb_checks.sv", params)
    assert done.returncode != 0
    assert "RING_POLE1_S" in done.stdout + done.stderr


def test_tools_are_there():
    assert shutil.which("iverilog") and shutil.which("vvp")
