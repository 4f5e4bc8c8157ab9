import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOLVER = ROOT / "rtl/rajtik_trim_solver.sv"

MODES = {0b00: 8, 0b01: 10, 0b10: 12}
NOMINAL_CODE = 6
WANTED_STEP = 0.465


def constants():
    text = SOLVER.read_text()
    start = re.search(r"offset <= (\d+) \* difference - target", text)
    increment = re.search(r"offset <= offset \+ (\d+) \* difference", text)
    too_much = re.search(r"too_much\s*=\s*(\d+) \* difference > target", text)
    too_little = re.search(r"too_little\s*=\s*(\d+) \* difference < target", text)
    targets = {int(mode, 2): int(value)
               for mode, value in re.findall(r"2'b([01]{2}):\s*target = (\d+);", text)}
    default = re.search(r"default:\s*target = (\d+);", text)
    assert start and increment and too_much and too_little and default, "solver constants not found"
    targets.setdefault(0b00, int(default.group(1)))
    return {
        "start": int(start.group(1)),
        "increment": int(increment.group(1)),
        "too_much": int(too_much.group(1)),
        "too_little": int(too_little.group(1)),
        "targets": targets,
    }


def units(table, code):
    """Pump current of a code in units, the solver's offset divided by 100·D6."""
    return (table["start"] + code * table["increment"]) / table["increment"]


def test_code_table_spans_two_to_one_around_nominal():
    table = constants()
    currents = [units(table, code) for code in range(16)]
    assert currents[0] == 15 and currents[-1] == 30
    assert currents[-1] / currents[0] == pytest.approx(2.0)
    nominal = currents[NOMINAL_CODE]
    assert currents[0] / nominal < 1.0 < currents[-1] / nominal


def test_largest_step_within_limits():
    table = constants()
    steps = [units(table, code + 1) / units(table, code) - 1.0 for code in range(15)]
    assert max(steps) == pytest.approx(1.0 / 15.0)
    assert max(steps) <= 0.067
    assert max(steps) <= 0.08
    assert all(step > 0.0 for step in steps)


def test_targets_and_fail_limits():
    table = constants()
    for mode, n in MODES.items():
        wanted = units(table, NOMINAL_CODE) * WANTED_STEP * 16 * n * table["increment"]
        assert table["targets"][mode] == pytest.approx(wanted, abs=1e-6)
    assert table["too_much"] == pytest.approx(units(table, -0.5) * table["increment"])
    assert table["too_little"] == pytest.approx(units(table, 15.5) * table["increment"])


SWEEP_BENCH = """`timescale 1ps/1fs
module sweep;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic go = 1'b0;
  logic [1:0] mode;
  logic [9:0] up_count;
  logic [9:0] down_count;
  logic done;
  logic [3:0] code;
  logic fail;
  rajtik_trim_solver #(.COUNT_WIDTH(10)) solver (.*);
  always #10 clk = ~clk;
  initial begin
    #15 rst_n = 1'b1;
    for (int m = 0; m < 3; m++)
      for (int difference = -3; difference <= 400; difference++) begin
        mode = m;
        down_count = 300;
        up_count = 300 + difference;
        @(negedge clk) go = 1'b1;
        @(negedge clk) go = 1'b0;
        @(posedge done);
        #1 $display("solved %0d %0d %0d %0d", m, difference, code, fail);
      end
    $display("sweep end");
    $finish;
  end
endmodule
"""


def solver_sweep(folder):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog not found on PATH"
    bench = folder / "sweep.sv"
    bench.write_text(SWEEP_BENCH)
    image = folder / "sweep.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "sweep", "-o", str(image), str(SOLVER), str(bench)], check=True,
                   capture_output=True, text=True, timeout=60)
    result = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True, timeout=120)
    assert "sweep end" in result.stdout
    rows = [tuple(int(value) for value in line.split()[1:]) for line in result.stdout.splitlines()
            if line.startswith("solved ")]
    assert len(rows) == 3 * 404
    return rows


def test_solver_codes_against_rounding(tmp_path):
    for mode, difference, code, fail in solver_sweep(tmp_path):
        n = MODES[mode]
        if difference <= 0:
            assert (code, fail) == (15, 1), (n, difference)
            continue
        unrounded = 15624.0 * n / (100.0 * difference) - 15.0
        expected = 0 if unrounded < -0.5 else 15 if unrounded > 15.5 else int(unrounded + 0.5)
        assert code == expected, (n, difference, unrounded)
        assert fail == int(unrounded < -0.5 or unrounded > 15.5), (n, difference, unrounded)


def test_solver_reaches_every_code_in_order(tmp_path):
    rows = solver_sweep(tmp_path)
    for mode, n in MODES.items():
        chosen = [(difference, code) for m, difference, code, fail in rows if m == mode and not fail]
        assert {code for _, code in chosen} == set(range(16))
        codes = [code for _, code in chosen]
        assert codes == sorted(codes, reverse=True)

        # gain after trim against the wanted one, half a code off at most, 14.5 units at the low end
        for difference, code in chosen:
            gain = (15 + code) * difference / (21 * WANTED_STEP * 16 * n)
            assert abs(gain - 1.0) <= 0.5 / 14.5 + 1e-9, (n, difference, code)
