import pathlib
import sys

import pytest

from rajtik.logic_run import (RunError, child_seconds, detect_cycles, failed_checks, figures, latch_count, reached_end,
                              run, tool)

CASES = pathlib.Path(__file__).parent / "cases"

PRINTED = """check 3: band 5 against 5
failures = 2
unknown_outputs = 0
logic bench end
"""


def test_figures_known_values():
    assert figures(PRINTED, ["failures", "unknown_outputs"]) == {"failures": 2, "unknown_outputs": 0}


def test_figures_ignore_other_names():
    assert figures("count = 7\nfailures = 0\n", ["failures"]) == {"failures": 0}


def test_missing_figure_fails():
    with pytest.raises(RunError, match="unknown_outputs"):
        figures("failures = 0\n", ["failures", "unknown_outputs"])


def test_garbled_figure_fails():
    with pytest.raises(RunError, match="whole number"):
        figures("failures = x\n", ["failures"])
    with pytest.raises(RunError, match="whole number"):
        figures("failures = 1.5\n", ["failures"])


def test_repeated_figure_fails():
    with pytest.raises(RunError, match="more than once"):
        figures("failures = 0\nfailures = 3\n", ["failures"])


def test_negative_count_fails():
    with pytest.raises(RunError, match="negative"):
        figures("failures = -1\n", ["failures"])


def test_end_line():
    assert reached_end(PRINTED, "logic bench end")
    assert not reached_end(PRINTED.replace("logic bench end", "logic bench"), "logic bench end")
    assert not reached_end("", "logic bench end")


def test_failed_checks_listed():
    text = "FAIL lock at N = 8\nnote FAIL inside\n  FAIL band 3 against 4\nfailures = 2\n"
    assert failed_checks(text) == ["FAIL lock at N = 8", "FAIL band 3 against 4"]


def test_latches_counted():
    assert latch_count((CASES / "logic_yosys_latch.txt").read_text()) == 1
    assert latch_count((CASES / "logic_yosys_clean.txt").read_text()) == 0


def test_latches_summed_over_kinds():
    text = "     12 cells\n        3   $_DLATCH_P_\n        2   $_DLATCH_NN0_\n        7   $_DFF_P_\n"
    assert latch_count(text) == 5


def test_stat_without_cells_fails():
    with pytest.raises(RunError, match="cell statistics"):
        latch_count("ERROR: Module `rajtik_logic' not found!\n")


def test_missing_tool_fails():
    with pytest.raises(RunError, match="not found"):
        tool("nokit-simulator")


def test_run_keeps_log_and_times_out(tmp_path):
    code, text = run([sys.executable, "-c", "print('failures = 0')"], tmp_path, "a.log", 30)
    assert code == 0 and (tmp_path / "a.log").read_text() == text
    with pytest.raises(RunError, match="no end"):
        run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, "b.log", 0.5)


def test_child_seconds_count_a_finished_run(tmp_path):
    start = child_seconds()
    run([sys.executable, "-c", "sum(range(3_000_000))"], tmp_path, "busy.log", 30)
    spent = child_seconds() - start
    assert 0.0 < spent < 30.0


def test_child_seconds_leave_out_the_parent():
    start = child_seconds()
    sum(range(3_000_000))
    assert child_seconds() == start


def test_latches_in_kit_cells():
    assert latch_count((CASES / "logic_yosys_cells.txt").read_text()) == 0
    text = ("     40 6.1E+02 cells\n      2 9.07E+01   sg13g2_dlhq_1\n"
            "      1 2.00E+01   sg13g2_dlygate4sd1_1\n     37 5.0E+02   sg13g2_nand2_1\n")
    assert latch_count(text) == 2


def detect_text(cycles=None, missing=None):
    """Every mode and sign at 16 phases, 300 cycles unless given."""
    lines = []
    for n in (8, 10, 12):
        for sign in "+-":
            for phase in range(0, 256, 16):
                key = (n, sign, phase)
                if key == missing:
                    lines.append(f"monitor detect: N = {n}, error {sign}1%, phase {phase}, no flag within 1024 cycles")
                else:
                    value = (cycles or {}).get(key, 300)
                    lines.append(f"monitor detect: N = {n}, error {sign}1%, phase {phase}, flag after {value} cycles")
    return "\n".join(lines) + "\nfalse_flags = 0\n"


def test_detect_known_answer():
    assert detect_cycles((CASES / "logic_monitor_detect.log").read_text()) == 440


def test_detect_worst_in_either_order():
    assert detect_cycles(detect_text({(8, "+", 0): 480, (12, "-", 240): 200})) == 480
    assert detect_cycles(detect_text({(8, "+", 0): 200, (12, "-", 240): 480})) == 480


def test_detect_case_without_flag_is_the_worst():
    assert detect_cycles(detect_text(missing=(10, "-", 128))) == 1025


def test_detect_too_few_phases_fails():
    text = "\n".join(line for line in detect_text().splitlines() if "N = 10, error -1%, phase 32," not in line)
    with pytest.raises(RunError, match="N = 10 -1%"):
        detect_cycles(text)
    with pytest.raises(RunError, match="fewer than"):
        detect_cycles("failures = 0\n")


def test_detect_garbled_line_fails():
    with pytest.raises(RunError, match="unparsed"):
        detect_cycles(detect_text() + "monitor detect: N = 12, error +1%, phase 8, flag after x cycles\n")
