import pathlib
import sys

import pytest

from rajtik.logic_run import (RunError, child_seconds, detect_cycles, failed_checks, figures, latch_count, reached_end,
                              run, tool, window_detections)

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


def ideal_counts(n, error, phase=0.5, before=256, after=600):
    """TAP count of an ideal clock sampled once a REF cycle, off by error from the sample after the onset."""
    ratio = n / 8.0
    counts = []
    for cycle in range(before + after + 1):
        late = max(0, cycle - before)
        counts.append(int(phase + ratio * cycle + ratio * error * late) % 1024)
    return counts


def trace_line(source, n, sign, counts, onset=256):
    return f"monitor trace: {source}, N = {n}, error {sign}1%, onset at {onset}: " + " ".join(map(str, counts))


def copy_line(source, n, sign, phase, cycles):
    if cycles is None:
        return f"monitor detect: {source}, N = {n}, error {sign}1%, phase {phase}, no flag within 600 cycles"
    return f"monitor detect: {source}, N = {n}, error {sign}1%, phase {phase}, flag after {cycles} cycles"


def detect_text(jumps=None, places=2, copies=(0, 128)):
    """Every source, mode and sign, each trace with a count jump of 3 at the sample after the onset, so that
    the window of the onset is flagged at every phase, unless jumps gives another."""
    lines = []
    for source in ["loop"] + [f"step {place}" for place in range(places)]:
        for n in (8, 10, 12):
            for sign in "+-":
                jump = (jumps or {}).get((source, n, sign), 3)
                counts = [(n * cycle // 8 + (jump if cycle > 256 else 0)) % 1024 for cycle in range(857)]
                lines.append(trace_line(source, n, sign, counts))
                for phase in copies:
                    cycles = 256 - phase if jump >= 2 else None
                    lines.append(copy_line(source, n, sign, phase, cycles))
    return "\n".join(lines) + "\nfalse_flags = 0\n"


def test_window_detections_of_a_jump():
    counts = [(10 * cycle // 8 + (2 if cycle > 256 else 0)) % 1024 for cycle in range(857)]
    found, span = window_detections(10, 256, counts)
    assert span == 600
    assert found == [256 - phase for phase in range(256)]
    counts = [(10 * cycle // 8 + (1 if cycle > 256 else 0)) % 1024 for cycle in range(857)]
    assert window_detections(10, 256, counts)[0] == [None] * 256


def test_window_detections_of_a_steady_error():
    # +1% at N = 8 moves a whole window by 2.56 counts, so the first whole window is always flagged
    found, _ = window_detections(8, 256, ideal_counts(8, 0.01))
    assert all(cycles is not None and cycles <= 512 - phase for phase, cycles in enumerate(found) if phase)
    assert found[0] <= 256
    # a window's error of 0.95 counts is never flagged, 2.05 counts always
    assert window_detections(12, 256, ideal_counts(12, 0.95 / 384))[0] == [None] * 256
    found, _ = window_detections(12, 256, ideal_counts(12, 2.05 / 384))
    assert all(cycles <= 512 - phase for phase, cycles in enumerate(found) if phase)


def test_window_detections_need_a_window_before_the_onset():
    with pytest.raises(RunError, match="before the onset"):
        window_detections(8, 100, ideal_counts(8, 0.01))


def test_detect_known_answer():
    assert detect_cycles((CASES / "logic_monitor_detect.log").read_text(), modes=(8,)) == (
        458, "step 8, N = 8, -1%, phase 54")


def test_detect_worst_over_every_phase():
    assert detect_cycles(detect_text(), places=2) == (256, "loop, N = 8, +1%, phase 0")


def test_detect_case_without_flag_is_the_worst():
    worst, where = detect_cycles(detect_text(jumps={("step 1", 10, "-"): 1}), places=2)
    assert worst == 601 and where == "step 1, N = 10, -1%, phase 0"


def test_detect_copy_against_the_trace():
    text = detect_text().replace("phase 128, flag after 128 cycles", "phase 128, flag after 129 cycles", 1)
    with pytest.raises(RunError, match="phase 128"):
        detect_cycles(text, places=2)


def test_detect_missing_trace_fails():
    text = "\n".join(line for line in detect_text().splitlines()
                     if not line.startswith("monitor trace: step 1, N = 10, error -1%"))
    with pytest.raises(RunError, match="step 1, N = 10, -1%"):
        detect_cycles(text, places=2)
    with pytest.raises(RunError, match="traces missing"):
        detect_cycles(detect_text(), places=3)
    with pytest.raises(RunError, match="traces missing"):
        detect_cycles("failures = 0\n")


def test_detect_trace_without_copy_fails():
    text = "\n".join(line for line in detect_text().splitlines()
                     if not line.startswith("monitor detect: loop, N = 12, error +1%"))
    with pytest.raises(RunError, match="no copy"):
        detect_cycles(text, places=2)


def test_detect_repeated_trace_fails():
    line = next(line for line in detect_text().splitlines() if line.startswith("monitor trace:"))
    with pytest.raises(RunError, match="twice"):
        detect_cycles(detect_text() + line + "\n", places=2)


def test_detect_garbled_line_fails():
    with pytest.raises(RunError, match="unparsed"):
        detect_cycles(detect_text() + "monitor detect: loop, N = 12, error +1%, phase 8, flag after x cycles\n",
                      places=2)
    with pytest.raises(RunError, match="unparsed"):
        detect_cycles(detect_text() + "monitor trace: loop, N = 12, error +1%, onset at 256: 1 2 x\n", places=2)
