#!/usr/bin/env python3
"""The stock OpenROAD flow on rajtik_logic, timed at the slow and fast corners."""

import argparse
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajtik.flow_report import (CHECKS, CORNERS, ReportError, cell_usage, corner_checks,  # noqa: E402
                                corner_slacks, figures, read, route_violations, worst_checks, worst_slacks)

SCRIPT = ROOT / "flow/run.sh"
RESULTS = "ihp-sg13g2/rajtik_logic/base"
TIMEOUT = 40 * 60


def folder(args):
    if os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        path = pathlib.Path(args.folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def check_tools():
    for name in ("make", "yosys", "openroad"):
        if shutil.which(name) is None:
            raise ReportError(f"{name}: not found on PATH")
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise ReportError(f"FLOW_HOME '{home}' holds no stock flow")


def cores():
    # nproc follows OMP_NUM_THREADS, as the flow script's NUM_CORES does
    result = subprocess.run(["nproc"], capture_output=True, text=True)
    return result.stdout.strip() or "?"


def run_flow(work):
    # the flow starts make, yosys and openroad, so a time-out ends the whole group
    with open(work / "run.log", "w") as log:
        process = subprocess.Popen(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ReportError(f"the flow did not end within {TIMEOUT // 60} minutes") from error
    if code != 0:
        raise ReportError(f"the flow failed (exit {code}): " + (work / "run.log").read_text().strip())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/work/flow"),
                        help="run folder when not under signoff")
    args = parser.parse_args()
    work = folder(args)

    try:
        check_tools()
        start = time.monotonic()
        run_flow(work)
        minutes = (time.monotonic() - start) / 60

        reports = {corner: corner_slacks(read(work / f"timing_{corner}.rpt"), corner) for corner in CORNERS}
        worst = worst_slacks(reports)
        checks = worst_checks({corner: corner_checks(read(work / f"checks_{corner}.rpt"), corner)
                               for corner in CORNERS})
        violations = route_violations(read(work / f"logs/{RESULTS}/5_2_route.log"),
                                      read(work / f"reports/{RESULTS}/5_route_drc.rpt"))
        usage = cell_usage(read(work / f"logs/{RESULTS}/6_report.log"))
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow at {corner}: setup {reports[corner]['setup_slack_ns']:.4f} ns, "
              f"hold {reports[corner]['hold_slack_ns']:.4f} ns", file=sys.stderr)
    print(f"flow: {usage['cells']} cells without fill, {usage['area_um2']:.0f} um2 "
          f"({usage['utilization_pct']:.0f}% of the core), {minutes:.1f} minutes, NUM_CORES {cores()}",
          file=sys.stderr)

    for name in CHECKS:
        count, corner = checks[name]
        if count:
            print(f"flow: {name} {count} at {corner}, see checks_{corner}.rpt", file=sys.stderr)

    printed = figures(worst, violations, checks)
    if "setup_slack_ns" not in printed:
        print("flow: the constraints are incomplete, so no slack is given", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
