import os
import stat
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_fit(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    env = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}",
               SIGNOFF_HEADER=str(CASES / "fit_header.spice"),
               SIGNOFF_NETLIST=str(CASES / "fit_netlist.spice"),
               SIGNOFF_VDD="1.2", SIGNOFF_CORNER="typ")
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(ROOT / "model/fit.py"), "--out", str(tmp_path / "out"),
                           "--temps", "27"], capture_output=True, text=True, env=env, timeout=120)


def test_failed_simulation_stops_the_fit(tmp_path):
    done = run_fit(tmp_path, "echo 'some output'\nexit 1\n")
    assert done.returncode != 0
    assert "bias.sp failed" in done.stderr
    assert not (tmp_path / "out/rajtik_params.svh").exists()


def test_error_line_counts_even_with_exit_zero(tmp_path):
    done = run_fit(tmp_path, "echo 'Error: unknown subckt: xbias'\nexit 0\n")
    assert done.returncode != 0
    assert "unknown subckt" in done.stderr


def test_missing_waveform_stops_the_fit(tmp_path):
    done = run_fit(tmp_path, "exit 0\n")
    assert done.returncode != 0
    assert "bias_t0.dat" in done.stderr and "not found" in done.stderr


def test_garbled_waveform_stops_the_fit(tmp_path):
    script = "printf ' time inbias\\n 0.0 1.0e-6\\n 1.0e-9 1.#INF\\n' > bias_t0.dat\nexit 0\n"
    done = run_fit(tmp_path, script)
    assert done.returncode != 0
    assert "bias_t0.dat" in done.stderr and "not numeric" in done.stderr


def test_wrong_temperatures_are_refused(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model/fit.py"), "--out", str(tmp_path / "out"),
                           "--temps", "-40,125"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "--temps" in done.stderr
