import pathlib
import sys

import pytest

from rajtik.logic_run import RunError, failed_checks, figures, latch_count, reached_end, run, tool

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


def test_latches_in_kit_cells():
    assert latch_count((CASES / "logic_yosys_cells.txt").read_text()) == 0
    text = ("     40 6.1E+02 cells\n      2 9.07E+01   sg13g2_dlhq_1\n"
            "      1 2.00E+01   sg13g2_dlygate4sd1_1\n     37 5.0E+02   sg13g2_nand2_1\n")
    assert latch_count(text) == 2
