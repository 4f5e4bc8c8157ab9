#!/usr/bin/env python3
"""Synthesis, reset test and self-checking testbench of rajtik_logic on the typical model, with the
temperature ramp on each corner's model and the cases on ideal clocks."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajtik.logic_run import (RunError, child_seconds, detect_cycles, failed_checks, figures,  # noqa: E402
                              latch_count, reached_end, run, tool)

TOP = "rajtik_logic"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = ROOT / "model"
RESET_BENCH = ROOT / "benches/logic_reset_tb.sv"
LOOP_BENCH = ROOT / "benches/logic_tb.sv"
IDEAL_BENCH = ROOT / "benches/logic_ideal_tb.sv"

# the ramp runs once on each corner's fitted parameters, in a different mode at each
RAMPS = (("typ", None, 12), ("slow", MODEL / "corners/slow", 10), ("fast", MODEL / "corners/fast", 8))

RESET_END = "reset test end"
LOOP_END = "logic bench end"
IDEAL_END = "ideal bench end"
BENCHES = ROOT / "benches"


def folder(args):
    if os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        path = pathlib.Path(args.folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def synthesis(work):
    """1 for a Yosys error, a failed check or a latch, else 0."""
    liberty = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise RunError(f"{liberty}: not found")
    script = work / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        "read_slang " + " ".join(str(path) for path in RTL) + f" --top {TOP}",
        f"synth -top {TOP}",
        "tee -q -o generic_stat.txt stat",
        "dfflegalize -cell $_DFF_PN0_ 01 -cell $_DFF_PN1_ 01",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "check -assert",
        f"tee -q -o cell_stat.txt stat -liberty {liberty}",
        "",
    ]))
    code, text = run([tool("yosys"), "-q", "-l", "synth.log", str(script)], work, "yosys.out", 300)
    if code != 0:
        print(f"FAIL synthesis: yosys exited with {code}, see {work / 'synth.log'}")
        return 1
    cells = (work / "cell_stat.txt").read_text()
    latches = latch_count((work / "generic_stat.txt").read_text()) + latch_count(cells)
    area = re.search(r"Chip area for module .*?:\s*([0-9.]+)", cells)
    print(f"synthesis: {TOP} to kit cells, {latches} latches, area "
          f"{float(area.group(1)) if area else float('nan'):.0f} um2 (typical library)")
    if latches:
        print(f"FAIL synthesis: {latches} latches")
        return 1
    return 0


def model_sources():
    """The model's own file list where it has one, else its modules are found by name."""
    listing = MODEL / "sources.f"
    if not listing.is_file():
        return []
    names = [line.strip() for line in listing.read_text().splitlines()]
    sources = [ROOT / name for name in names if name and not name.startswith(("#", "//", "+", "-"))]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise RunError("model sources not found: " + ", ".join(missing))
    return sources


def compile_image(work, name, sources, options):
    image = work / f"{name}.vvp"
    code, text = run([tool("iverilog"), "-g2012", "-o", str(image), *options, *map(str, sources)],
                     work, f"{name}.compile.log", 120)
    if code != 0:
        raise RunError(f"{name}: compile failed\n{text}")
    return image


def simulate(work, name, sources, options, end_line, timeout, plusargs=()):
    return execute(work, name, compile_image(work, name, sources, options), end_line, timeout, plusargs)


def execute(work, name, image, end_line, timeout, plusargs=()):
    code, text = run([tool("vvp"), "-n", str(image), *plusargs], work, f"{name}.log", timeout)
    for line in failed_checks(text):
        print(f"{name}: {line}")
    if code != 0 or not reached_end(text, end_line):
        raise RunError(f"{name}: the testbench did not reach its end (exit {code}), see {work / name}.log")
    return text


def loop_options(params):
    return ["-s", "tb", "-I", str(params), "-I", str(MODEL), "-I", str(BENCHES), "-y", str(MODEL), "-Y", ".sv"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/work/logic"),
                        help="run folder when not under signoff")
    parser.add_argument("--params", default=str(MODEL), help="folder of rajtik_params.svh")
    parser.add_argument("--selftest", action="store_true",
                        help="add one deliberate failure to show that failures counts")
    args = parser.parse_args()
    work = folder(args)

    spent = {}

    def timed(name, step, *arguments):
        start = child_seconds()
        try:
            return step(*arguments)
        finally:
            spent[name] = child_seconds() - start

    try:
        for name in ("iverilog", "vvp", "yosys"):
            tool(name)
        failures = timed("synthesis", synthesis, work)

        text = timed("reset", simulate, work, "reset", [*RTL, RESET_BENCH], [], RESET_END, 120)
        reset = figures(text, ["failures", "unknown_outputs"])
        failures += reset["failures"]

        ideal_text = timed("ideal", simulate, work, "ideal", [*RTL, IDEAL_BENCH], ["-s", "tb", "-I", str(BENCHES)],
                           IDEAL_END, 300)
        ideal = figures(ideal_text, ["failures", "monitor_lock_rises", "count_mixed_reads"])
        failures += ideal["failures"]

        params = pathlib.Path(args.params).resolve()
        if not (params / "rajtik_params.svh").is_file():
            raise RunError(f"{params / 'rajtik_params.svh'}: not found")
        sources = [*RTL, *model_sources(), LOOP_BENCH]
        loop_image = timed("compile", compile_image, work, "loop", sources, loop_options(params))
        runs = [("loop", loop_image, ["+selftest"] if args.selftest else [])]
        for corner, corner_params, divide in RAMPS:
            image = loop_image
            if corner_params is not None:
                if not (corner_params / "rajtik_params.svh").is_file():
                    raise RunError(f"{corner_params / 'rajtik_params.svh'}: not found")
                image = timed(f"compile_{corner}", compile_image, work, f"ramp_{corner}", sources,
                              loop_options(corner_params))
            runs.append((f"ramp_{corner}", image, [f"+ramp={divide}"]))

        # one simulation at a time, as sign-off counts the bench as one core
        texts = {}
        for name, image, plusargs in runs:
            texts[name] = timed(name, execute, work, name, image, LOOP_END, 900, plusargs)

        false_flags = 0
        for name, text in texts.items():
            counts = figures(text, ["failures", "false_flags"])
            failures += counts["failures"]
            false_flags += counts["false_flags"]
        detect, detect_case = detect_cycles(texts["loop"] + "\n" + ideal_text)
    except RunError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in spent.items()))
    print(f"monitor detection: worst at {detect_case}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"monitor_detect_cycles = {detect}")
    print(f"monitor_false_flags = {false_flags}")
    print(f"monitor_lock_rises = {ideal['monitor_lock_rises']}")
    print(f"count_mixed_reads = {ideal['count_mixed_reads']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
