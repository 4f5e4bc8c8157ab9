import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_LEAVES = ["bias", "pfd", "cpi", "cpp", "lpf", "vctl", "ring", "d2s", "div2", "cnt", "cmpl", "cmph",
                "obuf"]
STATUS_FIELDS = ["lock", "loss_of_lock", "band_fail", "trim_fail", "vint_warn", "band", "trim", "pden", "hold"]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not installed")
    return path


def model_sources(root=ROOT):
    folder = pathlib.Path(root) / "model"
    sources = [folder / "rajtik_env.sv"] + [folder / f"{leaf}.sv" for leaf in MODEL_LEAVES]
    sources.append(folder / "rajtik_pll.sv")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise RuntimeError("model files missing: " + ", ".join(missing))
    return sources


def logic_sources(root=ROOT):
    sources = sorted((pathlib.Path(root) / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no logic sources in {pathlib.Path(root) / 'rtl'}")
    return sources


def run_fit(out, log_path, temps=None, root=ROOT):
    """Fit the model at the present corner with model/fit.py; returns the seconds it took."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(pathlib.Path(root) / "model/fit.py"), "--out", str(out)]
    if temps is not None:
        command += ["--temps", ",".join(f"{temp:g}" for temp in temps)]
    started = time.time()
    with open(log_path, "w") as handle:
        done = subprocess.run(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(pathlib.Path(log_path).read_text(errors="replace").splitlines()[-15:])
        raise RuntimeError(f"model/fit.py failed ({done.returncode})\n{tail}")
    for name in ("rajtik_params.svh", "params.json"):
        if not (out / name).is_file():
            raise RuntimeError(f"model/fit.py wrote no {name} in {out}")
    return time.time() - started


def compile_bench(testbench, params_dir, output, with_logic=True, root=ROOT):
    """Compile the models, the logic and a testbench with the fitted parameters in params_dir."""
    params = pathlib.Path(params_dir) / "rajtik_params.svh"
    if not params.is_file():
        raise RuntimeError(f"{params} is missing")
    sources = model_sources(root) + (logic_sources(root) if with_logic else []) + [pathlib.Path(testbench)]
    command = [tool("iverilog"), "-g2012", "-o", str(output), "-s", "tb",
               "-I", str(pathlib.Path(params_dir).resolve()), "-I", str(pathlib.Path(root) / "model")]
    if not with_logic:
        command.append("-DNO_LOGIC")
    command += [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not pathlib.Path(output).is_file():
        raise RuntimeError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return pathlib.Path(output)


def run_bench(compiled, log_path, plusargs, timeout=600):
    """Run a compiled testbench; returns its console text and the seconds it took."""
    log_path = pathlib.Path(log_path)
    if log_path.exists():
        log_path.unlink()
    arguments = [f"+log={log_path}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    started = time.time()
    try:
        done = subprocess.run([tool("vvp"), "-n", str(compiled)] + arguments, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"vvp {log_path.stem}: no end after {timeout} s") from None
    console = done.stdout + done.stderr
    console_path = log_path.with_suffix(".console")
    console_path.write_text(console)
    if done.returncode != 0:
        raise RuntimeError(f"vvp {log_path.stem} exited with {done.returncode}:\n{console[-2000:]}")
    return console, time.time() - started


@dataclass
class BenchLog:
    ref: np.ndarray = None
    fb: np.ndarray = None
    status: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    gains: list = field(default_factory=list)

    def mark(self, name):
        if name not in self.marks:
            raise ValueError(f"testbench log has no mark {name} (has {', '.join(sorted(self.marks))})")
        return self.marks[name][0]

    def has(self, name):
        return name in self.marks

    def ref_times(self):
        return self.ref[:, 0]

    def status_at(self, time):
        """Status fields in force at a time (s)."""
        current = None
        for entry in self.status:
            if entry["time"] > time:
                break
            current = entry
        if current is None:
            raise ValueError(f"no status recorded before {time * 1e6:.3f} us")
        return current

    def status_between(self, start, stop):
        return [entry for entry in self.status if start <= entry["time"] <= stop]


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: line {number} holds {text!r} where a number belongs") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: line {number} holds {text}")
    return value


def _integer(text, path, number):
    if not re.fullmatch(r"-?\d+", text):
        raise ValueError(f"{path}: line {number} holds {text!r} where 0 or 1 or a code belongs")
    return int(text)


def read_log(path):
    """Read the records of benches/model_tb.sv; times become seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    ref, fb = [], []
    log = BenchLog()
    ended = False
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if ended:
                raise ValueError(f"{path}: line {number} follows END")
            tag = fields[0]
            expected = {"R": 5, "F": 2, "S": 11, "M": 3, "V": 3, "P": 6, "G": 11, "END": 1}
            if tag not in expected:
                raise ValueError(f"{path}: line {number} has an unknown record {tag!r}")
            if len(fields) != expected[tag]:
                raise ValueError(f"{path}: line {number} has {len(fields)} fields, {tag} records have"
                                 f" {expected[tag]}")
            if tag == "END":
                ended = True
            elif tag == "R":
                values = [_number(text, path, number) for text in fields[1:]]
                values[0] *= 1e-12
                ref.append(values)
            elif tag == "F":
                fb.append(_number(fields[1], path, number) * 1e-12)
            elif tag == "S":
                entry = {"time": _number(fields[1], path, number) * 1e-12}
                for name, text in zip(STATUS_FIELDS, fields[2:]):
                    entry[name] = _integer(text, path, number)
                log.status.append(entry)
            elif tag == "M":
                log.marks.setdefault(fields[2], []).append(_number(fields[1], path, number) * 1e-12)
            elif tag == "V":
                log.values[fields[1]] = _number(fields[2], path, number)
            elif tag == "P":
                log.probes.append({"temp": _number(fields[1], path, number),
                                   "band": _integer(fields[2], path, number), "where": fields[3],
                                   "freq": _number(fields[4], path, number),
                                   "vint": _number(fields[5], path, number)})
            elif tag == "G":
                numbers = [_number(text, path, number) for text in fields[1:]]
                log.gains.append(dict(zip(["band", "trim", "temp", "vint", "kvi", "kvp", "integral_up",
                                           "integral_down", "proportional_up", "proportional_down"],
                                          numbers)))
    if not ended:
        raise ValueError(f"{path}: the testbench stopped before its END line")
    log.ref = np.array(ref).reshape(-1, 4)
    log.fb = np.array(fb)
    for name, times in (("REF", log.ref[:, 0]), ("FB", log.fb)):
        if len(times) > 1 and np.any(np.diff(times) <= 0):
            raise ValueError(f"{path}: {name} times do not rise")
    return log


def assertion_lines(console):
    return [line for line in console.splitlines() if line.startswith("ASSERTION")]


def environment_corner():
    """Corner name, VDD and temperature from signoff, or the typical corner by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ.get("SIGNOFF_TEMP", "27")))
    return "typ", 1.2, 27.0


def settled_start_lines(cold, settled):
    """Lines that compare each start whose converter filters began settled with the cold start at
    the same N and temperature, ending with the number of pairs whose search or trim differ. A pair
    that cannot be judged counts as differing."""
    if not settled:
        raise ValueError("no start with settled filters was run")
    lines = ["# search and trim of each cold start against a start with the converter's filters settled"]
    mismatches = 0
    for start in settled:
        twins = [result for result in cold
                 if result["divide"] == start["divide"] and abs(result["temp"] - start["temp"]) < 0.5]
        problems = []
        if not twins:
            problems.append("no cold start at the same N and temperature")
        if start["log"].values.get("filters_settled") != 1:
            problems.append(f"{start['name']} did not start with settled filters")
        pair = [(twins[0], "cold")] if twins else []
        pair.append((start, "settled"))
        parts = []
        for result, label in pair:
            if result["outcome"] != "lock":
                problems.append(f"{label} start: {result['outcome']}")
                parts.append(f"{label} {result['outcome']}")
            else:
                parts.append(f"{label} band {result['band']}, trim {result['trim']},"
                             f" lock {result['cold_start_us']:.2f} us")
        if not problems:
            cold_start = twins[0]
            for key, label in (("band", "band"), ("trim", "trim"), ("band_fail", "BAND_FAIL"),
                               ("trim_fail", "TRIM_FAIL")):
                if cold_start[key] != start[key]:
                    problems.append(f"{label} {cold_start[key]} against {start[key]}")
        verdict = "equal" if not problems else "differ: " + ", ".join(problems)
        lines.append(f"# N = {start['divide']}, {start['temp']:g} C: {'; '.join(parts)}; {verdict}")
        mismatches += bool(problems)
    lines.append(f"settled_start_mismatches = {mismatches}")
    return lines
