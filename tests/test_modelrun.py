import pathlib

import pytest

from rajtik.modelrun import (BenchLog, assertion_lines, compile_bench, read_log, run_bench,
                             settled_start_lines)

CASES = pathlib.Path(__file__).parent / "cases"


def test_closed_log():
    log = read_log(CASES / "model_closed.log")
    assert log.values == {"vdd": 1.2, "divide": 8.0, "assertions": 0.0}
    assert log.mark("start") == pytest.approx(160e-9)
    assert log.mark("lock") - log.mark("start") == pytest.approx(17.84e-6)
    assert list(log.fb) == pytest.approx([15.004e-6, 15.024e-6])
    assert log.ref.shape == (4, 4)
    assert log.ref[2, 1] == pytest.approx(0.612)
    assert log.status_at(16e-6)["trim"] == 9
    assert log.status_at(18e-6)["lock"] == 1
    assert log.status_at(10e-6)["band"] == 2


def test_missing_mark_fails():
    log = read_log(CASES / "model_closed.log")
    with pytest.raises(ValueError, match="no mark step"):
        log.mark("step")


@pytest.mark.parametrize("name, message", [
    ("model_garbled.log", "line 13 holds '0.61x000'"),
    ("model_truncated.log", "stopped before its END line"),
    ("model_unknown_band.log", "line 14 holds 'x'"),
    ("model_missing.log", "file not found"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_log(CASES / name)


def test_unknown_record_fails(tmp_path):
    path = tmp_path / "odd.log"
    path.write_text("V vdd 1.2\nQ 5\nEND\n")
    with pytest.raises(ValueError, match="unknown record 'Q'"):
        read_log(path)


def test_times_must_rise(tmp_path):
    path = tmp_path / "back.log"
    path.write_text("F 2000.0\nF 1000.0\nEND\n")
    with pytest.raises(ValueError, match="FB times do not rise"):
        read_log(path)


def test_assertion_lines():
    console = "VCD info\nASSERTION tb.dut.xlpf: vint above VDD at 5\nother\n"
    assert assertion_lines(console) == ["ASSERTION tb.dut.xlpf: vint above VDD at 5"]


def test_compile_without_parameters_fails(tmp_path):
    with pytest.raises(RuntimeError, match="rajtik_params.svh is missing"):
        compile_bench(tmp_path / "tb.sv", tmp_path, tmp_path / "tb.vvp")


def test_compile_without_models_fails(tmp_path):
    (tmp_path / "rajtik_params.svh").write_text("")
    with pytest.raises(RuntimeError, match="model files missing"):
        compile_bench(tmp_path / "tb.sv", tmp_path, tmp_path / "tb.vvp", root=tmp_path)


def test_failed_simulation_fails(tmp_path):
    broken = tmp_path / "broken.vvp"
    broken.write_text("not a vvp file\n")
    with pytest.raises(RuntimeError, match="exited with"):
        run_bench(broken, tmp_path / "broken.log", {"case": "closed"})


def start(name, band=5, trim=10, outcome="lock", settled=False, divide=12, temp=27.0):
    log = BenchLog()
    log.values = {"vdd": 1.2, "filters_settled": 1.0} if settled else {"vdd": 1.2}
    return {"name": name, "divide": divide, "temp": temp, "outcome": outcome, "band": band, "trim": trim,
            "band_fail": 0, "trim_fail": 0, "cold_start_us": 21.87, "log": log}


def test_settled_start_equal():
    lines = settled_start_lines([start("cold_n12_t27"), start("cold_n8_t27", band=1, divide=8)],
                                [start("settled_n12", settled=True), start("settled_n8", band=1, divide=8,
                                                                          settled=True)])
    assert lines[-1] == "settled_start_mismatches = 0"
    assert lines[1] == ("# N = 12, 27 C: cold band 5, trim 10, lock 21.87 us;"
                        " settled band 5, trim 10, lock 21.87 us; equal")


@pytest.mark.parametrize("settled, message", [
    (start("settled_n12", trim=11, settled=True), "differ: trim 10 against 11"),
    (start("settled_n12", band=4, settled=True), "differ: band 5 against 4"),
    (start("settled_n12"), "settled_n12 did not start with settled filters"),
    (start("settled_n12", outcome="no_lock", settled=True), "settled start: no_lock"),
    (start("settled_n12", temp=125.0, settled=True), "no cold start at the same N and temperature"),
])
def test_settled_start_differs(settled, message):
    lines = settled_start_lines([start("cold_n12_t27")], [settled])
    assert message in lines[1]
    assert lines[-1] == "settled_start_mismatches = 1"


def test_settled_start_needs_a_run():
    with pytest.raises(ValueError, match="no start with settled filters"):
        settled_start_lines([start("cold_n12_t27")], [])
