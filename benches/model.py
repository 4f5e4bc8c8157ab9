#!/usr/bin/env python3
"""Model bench: cold start, bandwidth and peaking after trim, temperature ramps and a start at the rail."""

import argparse
import atexit
import json
import math
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajtik import closedloop, modelrun, noise  # noqa: E402
from rajtik.lock import phase_error_sequence  # noqa: E402

DIVIDES = (8, 10, 12)
TEMPS = (-40.0, 27.0, 125.0)
F_REF = 50e6
PERIOD = 1 / F_REF
STEP_PS = 200.0
SETTLE_US = 6.0
RECORD_US = 8.0
# a loop that rings longer than RECORD_US (a peaking of several dB) is run again with this
# record, so that its figures are still measured
RECORD_LONG_US = 32.0
LOCK_LIMIT_US = 60.0

# 165 C in 200 us. A die warms over milliseconds and the loop settles in about
# a microsecond, so vint follows the ramp as a slowly moving operating point.
RAMP_US = 200.0
BEFORE_RAMP_US = 2.0
AFTER_RAMP_US = 5.0

# target offsets from the search's decision boundary, in 128-cycle counts. Both
# counts of the neighbour step are whole numbers, so the product can miss the
# boundary by up to two counts' worth either way.
BOUNDARY_TRIES = (1.0, 0.5, 0.0, -0.5, -1.0, -1.5, -2.0, -3.0)


class Corner:
    def __init__(self, folder):
        self.name, self.vdd, self.temp = modelrun.environment_corner()
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)


class Bench:
    def __init__(self, corner, params_dir):
        self.corner = corner
        self.compiled = modelrun.compile_bench(ROOT / "benches/model_tb.sv", params_dir,
                                               corner.folder / "model_tb.vvp")
        self.simulated = 0.0

    def run(self, name, **plusargs):
        plusargs.setdefault("vdd", f"{self.corner.vdd:.4f}")
        log_path = self.corner.folder / f"{name}.log"
        _, seconds = modelrun.run_bench(self.compiled, log_path, plusargs)
        self.simulated += seconds
        log = modelrun.read_log(log_path)
        if "assertions" not in log.values:
            raise RuntimeError(f"{name}: the testbench gave no count of the model's failed checks")
        log.name = name
        log.seconds = seconds
        log.assertions = int(log.values["assertions"])
        print(f"# {name}: {seconds:.1f} s", flush=True)
        return log


def run_fit(corner):
    out = corner.folder / "fit"
    try:
        seconds = modelrun.run_fit(out, corner.folder / "fit.log")
    except RuntimeError as error:
        raise SystemExit(f"model: {error}")
    print(f"# fit: {seconds / 60:.2f} min", flush=True)
    return out, seconds / 60


def quadratic(values, temp):
    """A parameter at temp from its values at -40, 27 and 125 C."""
    low, middle, high = values
    return (low * (temp - 27) * (temp - 125) / (67 * 165) - middle * (temp + 40) * (temp - 125) / (67 * 98)
            + high * (temp + 40) * (temp - 27) / (165 * 98))


class Filter:
    """C1, Rp and C2 from the fit's params.json."""

    def __init__(self, params_dir):
        path = pathlib.Path(params_dir) / "params.json"
        try:
            self.params = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SystemExit(f"model: cannot read {path}: {error}")

    def value(self, name, temp):
        scalars = self.params.get("scalars", {})
        by_temp = self.params.get("by_temp", {})
        if name in scalars:
            return float(scalars[name])
        if isinstance(by_temp.get(name), list) and len(by_temp[name]) == 3:
            return quadratic([float(value) for value in by_temp[name]], temp)
        raise SystemExit(f"model: params.json has no {name}")

    def at(self, temp):
        return {"c1": self.value("LPF_C1_F", temp), "rp": self.value("LPF_RP_OHM", temp),
                "c2": self.value("LPF_C2_F", temp)}


def probe_table(bench, divide):
    log = bench.run("probe", case="probe", divide=divide, temp=27)
    table = {}
    for entry in log.probes:
        table[(entry["temp"], entry["band"], entry["where"])] = entry["freq"]
    for temp in TEMPS:
        for band in range(8):
            if not table.get((temp, band, "vmid"), 0) > 0:
                raise SystemExit(f"model: probe gave no frequency for band {band} at {temp:g} C")
    return table


def print_probe(table):
    print("# model frequency at vmid (MHz), band 0 to 7")
    for temp in TEMPS:
        row = " ".join(f"{table[(temp, band, 'vmid')] / 1e6:7.1f}" for band in range(8))
        print(f"# {temp:6.1f} C: {row}  band 0 at vtl {table[(temp, 0, 'vtl')] / 1e6:.1f},"
              f" band 7 at vth {table[(temp, 7, 'vth')] / 1e6:.1f}")


def vint_before(log, time_point, span=1e-6):
    ref = log.ref
    chosen = (ref[:, 0] > time_point - span) & (ref[:, 0] <= time_point)
    if not np.any(chosen):
        raise ValueError(f"{log.name}: no vint sample before {time_point * 1e6:.2f} us")
    return float(np.mean(ref[chosen, 1]))


def step_figures(log):
    step_time = log.mark("step")
    errors = closedloop.step_response(log.ref_times(), log.fb, step_time, STEP_PS * 1e-12, PERIOD)
    return closedloop.step_figures(errors, STEP_PS * 1e-12, PERIOD)


def closed_case(bench, divide, temp, **extra):
    name = extra.setdefault("name", f"cold_n{divide}_t{temp:g}")
    try:
        return closed_run(bench, divide, temp, **extra)
    except closedloop.UnsettledError as error:
        if extra.get("record_us", RECORD_US) >= RECORD_LONG_US:
            raise
        print(f"# {name}: {error}; run again with {RECORD_LONG_US:g} us after the step", flush=True)
        return closed_run(bench, divide, temp, **dict(extra, name=f"{name}_long", record_us=RECORD_LONG_US))


def closed_run(bench, divide, temp, **extra):
    name = extra.pop("name")
    plusargs = dict(case="closed", divide=divide, temp=temp, step_ps=STEP_PS, settle_us=SETTLE_US,
                    record_us=RECORD_US, lock_limit_us=LOCK_LIMIT_US)
    plusargs.update(extra)
    log = bench.run(name, **plusargs)
    result = {"name": name, "divide": divide, "temp": temp, "log": log, "seconds": log.seconds,
              "assertions": log.assertions}
    if log.has("wrong_band"):
        result["outcome"] = "wrong_band"
        result["band"] = log.status_at(log.mark("trim"))["band"]
        return result
    result["outcome"] = "lock" if log.has("lock") else ("band_fail" if log.has("band_fail") else "no_lock")
    last = log.status[-1] if log.status else None
    if last is not None:
        result.update({key: last[key] for key in ("band", "trim", "trim_fail", "band_fail")})
    if result["outcome"] != "lock":
        return result
    locked = log.status_at(log.mark("lock"))
    result.update({key: locked[key] for key in ("band", "trim", "trim_fail", "band_fail")})
    result["cold_start_us"] = (log.mark("lock") - log.mark("start")) * 1e6
    if log.has("step"):
        result["vint"] = vint_before(log, log.mark("step"))
        result["bw"], result["peaking"] = step_figures(log)
    return result


def add_equations(bench, results, filters):
    points = [result for result in results if "vint" in result]
    if not points:
        return
    path = bench.corner.folder / "gains_points.txt"
    lines = [f"{point['band']} {point['trim']} {point['end_temp']:.2f} {point['vint']:.6f}"
             f" {point.get('f_scale', 1.0):.6f}" for point in points]
    path.write_text("\n".join(lines) + "\n")
    log = bench.run("gains", case="gains", points=path, divide=12)
    if len(log.gains) != len(points):
        raise SystemExit(f"model: gains run gave {len(log.gains)} points for {len(points)} asked")
    for result, gain in zip(points, log.gains):
        lpf = filters.at(result["end_temp"])
        integral = (gain["integral_up"] + gain["integral_down"]) / 2
        proportional = (gain["proportional_up"] + gain["proportional_down"]) / 2
        result["kvi"], result["kvp"] = gain["kvi"], gain["kvp"]
        result["ii"], result["ip"] = integral, proportional
        bandwidth, peaking = closedloop.equation_figures(gain["kvi"], gain["kvp"], integral, proportional,
                                                         lpf["c1"], lpf["rp"], lpf["c2"], result["divide"],
                                                         PERIOD / 2)
        result["bw_equation"], result["peaking_equation"] = bandwidth, peaking


def ramp_case(bench, table, divide, start, end):
    """Search at start with the target at the count boundary, then ramp to end (DR-2)."""
    target = F_REF * divide
    frequencies = [table[(start, band, "vmid")] for band in range(8)]
    lower, upper = closedloop.bracketing_bands(frequencies, target)
    drift = table[(end, lower, "vmid")] / table[(start, lower, "vmid")]

    # a ring that slows on the way pushes vint up, so the lower band is the hard start
    wanted = lower if drift < 1 else upper
    direction = "up" if end > start else "down"
    tries = []
    for offset in BOUNDARY_TRIES:
        place = closedloop.boundary_scale(frequencies[lower], frequencies[upper], target, divide, offset,
                                          wanted == upper)
        result = closed_case(bench, divide, start, name=f"ramp_n{divide}_{direction}_{len(tries)}",
                             temp_end=end, f_scale=f"{place:.6f}", ramp_us=RAMP_US, settle_us=BEFORE_RAMP_US,
                             after_ramp_us=AFTER_RAMP_US, expect_band=wanted)
        result.update({"f_scale": place, "offset": offset, "wanted": wanted, "start": start, "end": end})
        tries.append(result)
        if result["outcome"] != "wrong_band":
            break
    return finish_ramp(tries[-1], tries)


def finish_ramp(result, tries=()):
    result["tries"] = len(tries) if tries else 1
    result["end_temp"] = result["end"]
    log = result["log"]
    if result["outcome"] != "lock":
        return result
    begin = log.mark("ramp_start")
    stop = log.mark("step")
    ref = log.ref
    during = (ref[:, 0] >= begin) & (ref[:, 0] < stop)
    result["reserve"], result["edge"] = closedloop.ramp_reserve(ref[during, 1], float(log.values["vdd"]))
    result["vint_start"] = float(ref[during, 1][0])
    result["vint_least"] = float(np.min(ref[during, 1]))
    result["vint_most"] = float(np.max(ref[during, 1]))
    result["unlocks"], result["band_changes"] = closedloop.status_events(log.status, begin, log.mark("done"))
    result["slips"] = closedloop.slips(log.ref_times(), log.fb, begin, stop)
    times, errors = phase_error_sequence(log.ref_times(), log.fb)
    before = errors[(times > begin - 1e-6) & (times <= begin)]
    ramping = errors[(times > begin) & (times <= log.mark("ramp_end"))]
    result["ramp_phase"] = float(np.max(np.abs(ramping - np.mean(before))))
    result["vint"] = vint_before(log, stop)
    return result


def unscaled_ramp(bench, divide, start, end):
    direction = "up" if end > start else "down"
    result = closed_case(bench, divide, start, name=f"ramp_n{divide}_{direction}_unscaled", temp_end=end,
                         ramp_us=RAMP_US, settle_us=BEFORE_RAMP_US, after_ramp_us=AFTER_RAMP_US)
    result.update({"f_scale": 1.0, "offset": None, "wanted": None, "start": start, "end": end})
    return finish_ramp(result)


def rail_start(bench, divide, temp):
    log = bench.run(f"rail_n{divide}", case="closed", divide=divide, temp=temp, vdd_start=1,
                    lock_limit_us=LOCK_LIMIT_US, settle_us=0.5)
    result = {"divide": divide, "temp": temp, "assertions": log.assertions, "seconds": log.seconds}
    if not log.has("vdd_start"):
        result["outcome"] = "never_acquired"
        return result
    result["outcome"] = "lock" if log.has("lock") else "no_lock"
    if log.has("lock"):
        result["lock_us"] = (log.mark("lock") - log.mark("vdd_start")) * 1e6
    return result


def describe(result):
    parts = [f"{result['name']}: {result['outcome']}"]
    for key, label in (("band", "band"), ("trim", "trim"), ("trim_fail", "TRIM_FAIL"), ("band_fail", "BAND_FAIL")):
        if key in result:
            parts.append(f"{label} {result[key]}")
    if "cold_start_us" in result:
        parts.append(f"lock {result['cold_start_us']:.2f} us")
    if "vint" in result:
        parts.append(f"vint {result['vint']:.4f} V")
    if "kvi" in result:
        parts.append(f"Kvi {result['kvi'] / 1e6:.0f} MHz/V, Kvp {result['kvp'] / 1e6:.0f} MHz/V,"
                     f" Ii {result['ii'] * 1e6:.3f} uA, Ip {result['ip'] * 1e6:.3f} uA")
    parts.append(f"{result['assertions']} model checks failed")
    parts.append(f"{result['seconds']:.1f} s")
    return ", ".join(parts)


def noise_budget(measured, corner, cold, filters, params_dir):
    """Lines of the noise budget at 600 MHz, N = 12, from the decks and the loop after trim."""
    chosen = [result for result in cold if result["divide"] == 12 and abs(result["temp"] - corner.temp) < 0.5]
    if not chosen or "kvi" not in chosen[0]:
        raise noise.NoiseError(f"no locked N = 12 run at {corner.temp:g} C for the loop's gains")
    point = chosen[0]
    lpf = filters.at(corner.temp)
    loop = noise.Loop(point["kvi"], point["kvp"], point["ii"], point["ip"], lpf["c1"], lpf["rp"], lpf["c2"],
                      PERIOD / 2)
    params = json.loads((pathlib.Path(params_dir) / "params.json").read_text())
    result = noise.budget(measured, loop, params, corner.temp)
    noise.write_spectra(corner.folder / "noise_spectra.txt", result)

    repeats = measured["repeats"]
    sensitivity = np.abs(measured["sensitivity"])
    slopes = measured["slopes"]
    referred = [noise.vint_density(measured, offset) * 1e9 for offset in noise.VCTL_OFFSETS.values()]
    lines = [f"# noise budget at 600 MHz, N = 12, {corner.temp:g} C: an estimate from the ring's impulse"
             " sensitivity (charge kicks in a transient) and device noise (.noise at bias points), not a noise run",
             f"# ring: band {measured['band']}, vint {measured['fraction']:.4f} of VDD ({measured['table']}),"
             f" {measured['f0'] / 1e6:.2f} MHz, {len(measured['sensitivity'])} kicks of"
             f" {measured['kick_charge'] * 1e15:.2f} fC against a swing charge of"
             f" {measured['node_capacitance'] * measured['vdd'] * 1e15:.0f} fC,"
             f" largest |h| {np.max(sensitivity) * 1e-3:.2f} ps/fC, unsettled {measured['unsettled_s'] * 1e15:.1f} fs",
             f"# ring: at phases {repeats['phases'][0]:.3f} and {repeats['phases'][1]:.3f}, near the largest |h|,"
             f" half-charge kicks give {repeats['half'][0] / repeats['full'][0]:.3f} and"
             f" {repeats['half'][1] / repeats['full'][1]:.3f} of the full-charge h, and n0 half a cycle on gives"
             f" {repeats['n0'][0] / repeats['full'][0]:.3f} and {repeats['n0'][1] / repeats['full'][1]:.3f} of p0;"
             " p0's h and noise stand for all eight nodes by symmetry",
             f"# ring: c = {result['diffusion']:.3e} s, flicker F = {result['slow']:.3e},"
             f" free-running L(1 MHz) = {10 * np.log10(result['l_offset']):.1f} dBc/Hz with the converter,"
             f" ring and converter power {result['power'] * 1e3:.3f} mW; the ring alone, its own noise and"
             f" power, has a figure of merit of {result['fom_ring_db']:.1f} dB",
             f"# loop: Kvi {loop.kvi / 1e6:.0f} MHz/V, Kvp {loop.kvp / 1e6:.0f} MHz/V, Ii {loop.ii * 1e6:.3f} uA,"
             f" Ip {loop.ip * 1e6:.3f} uA, bandwidth of the pieces {loop.bandwidth() / 1e6:.3f} MHz against"
             f" {point['bw'] / 1e6:.3f} MHz from the step; pumps on for {result['duty'] * 100:.2f} % of REF",
             f"# detector and dividers: {result['edge_delay'] * 1e12:.0f} ps of fitted delay at the ring's noise"
             f" rate, {math.sqrt(result['edge_variance']) * 1e15:.0f} fs rms an edge (an estimate from the delays)",
             f"# bias: nbias {measured['nbias_v']:.4f} V and vmid {measured['vmid_v']:.4f} V of the bias block in"
             " every deck",
             f"# converter: the ring on vcn and vcp held at their means runs at"
             f" {slopes['centre_hz'] / 1e6:.2f} MHz and moves by {slopes['vcn_hz_per_v'] / 1e6:.0f} MHz/V with vcn and"
             f" {slopes['vcp_hz_per_v'] / 1e6:.0f} MHz/V with vcp; .noise of their weighted sum gives Kvi"
             f" {measured['vctl_kvi'] / 1e6:.0f} MHz/V, and referred to vint through it"
             f" {referred[0]:.0f}, {referred[1]:.0f} and {referred[2]:.0f} nV/sqrt(Hz) at 100 kHz, 1 MHz and 10 MHz",
             "# share of the jitter variance, 10 kHz to 25 MHz:"]
    for name in noise.SOURCES:
        lines.append(f"#   {noise.LABELS[name]:24s} {100 * result['shares'][name]:6.2f} %")
    lines.append(f"# noise decks: {measured['deck_seconds'] / 60:.2f} min")
    lines += [f"share_{name}_pct = {100 * result['shares'][name]:.3f}" for name in noise.SOURCES]
    lines += [f"vctl_noise_{name}_hz = {result['vctl_density'][name]:.2f}" for name in noise.VCTL_OFFSETS]
    lines += [f"rj_ps = {result['rj_ps']:.3f}", f"fom_db = {result['fom_db']:.2f}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/model", help="run folder when run by hand")
    parser.add_argument("--params", help="use this fit folder instead of running model/fit.py")
    args = parser.parse_args()

    corner = Corner(args.folder)
    started = time.time()
    missing = []

    # the noise budget's transistor decks need neither the fit nor the model, so they run beside
    # them: one process at a time took the bench past its time-out on a slower machine
    noise_job = noise.start(corner.folder / "noise")
    atexit.register(noise.stop, noise_job)

    # fit, then one compile of models, logic and testbench
    if args.params:
        params_dir = pathlib.Path(args.params).resolve()
        fit_minutes = 0.0
    else:
        params_dir, fit_minutes = run_fit(corner)
    try:
        bench = Bench(corner, params_dir)
    except RuntimeError as error:
        raise SystemExit(f"model: {error}")
    filters = Filter(params_dir)

    try:
        table = probe_table(bench, 12)
        print_probe(table)

        # cold start, then a small REF step once settled
        cold = []
        for divide in DIVIDES:
            for temp in TEMPS:
                result = closed_case(bench, divide, temp)
                result["end_temp"] = temp
                cold.append(result)

        # the same starts with the converter's filters settled at first, at the corner's temperature
        settled = [closed_case(bench, divide, corner.temp, name=f"settled_n{divide}", filters_settled=1,
                               step_ps=0, settle_us=0) for divide in DIVIDES]
        settled_lines = modelrun.settled_start_lines(cold, settled)

        # ramps with the target at the search's boundary, and unscaled at N = 8
        ramps = []
        for divide in DIVIDES:
            ramps.append(ramp_case(bench, table, divide, -40.0, 125.0))
            ramps.append(ramp_case(bench, table, divide, 125.0, -40.0))
        ramps.append(unscaled_ramp(bench, 8, -40.0, 125.0))
        ramps.append(unscaled_ramp(bench, 8, 125.0, -40.0))

        add_equations(bench, cold + ramps, filters)

        rails = [rail_start(bench, divide, corner.temp) for divide in DIVIDES]
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"model: {error}")

    try:
        noise_lines = noise_budget(noise.join(noise_job), corner, cold, filters, params_dir)
    except (ValueError, KeyError, OSError) as error:
        noise_lines = None
        noise_failure = str(error)

    # cold start and the loop after trim
    print(f"# corner {corner.name}, VDD {corner.vdd:.2f} V; step {STEP_PS:.0f} ps on REF after lock")
    worst_start = None
    for result in cold:
        print("# " + describe(result))
        if result["outcome"] != "lock" or "bw" not in result:
            missing.append(result["name"])
            continue
        worst_start = max(worst_start or 0.0, result["cold_start_us"])
        print(f"# N = {result['divide']}, {result['temp']:g} C, after trim")
        print(f"bw_mhz = {result['bw'] / 1e6:.3f}")
        print(f"bw_equation_mhz = {result['bw_equation'] / 1e6:.3f}")
        print(f"peaking_db = {result['peaking']:.3f}")
        print(f"peaking_equation_db = {result['peaking_equation']:.3f}")

    print("\n".join(settled_lines))

    # temperature ramps
    print(f"# ramps: 165 C in {RAMP_US:.0f} us after a search at the start temperature")
    reserves, unlocks, changes = [], 0, 0
    for result in ramps:
        where = (f"f_scale {result['f_scale']:.5f}, target {result['offset']:+.1f} counts from the boundary,"
                 f" band {result['wanted']} wanted, {result['tries']} searches"
                 if result["offset"] is not None else "unscaled")
        print(f"# {describe(result)}; {where}")
        if result["outcome"] != "lock" or "reserve" not in result:
            missing.append(result["name"])
            continue
        print(f"#   vint {result['vint_start']:.4f} V at the ramp's start, {result['vint_least']:.4f} to"
              f" {result['vint_most']:.4f} V, reserve {result['reserve']:.1f} % at the {result['edge']} edge,"
              f" {result['unlocks']} losses of lock, {result['slips']} cycle slips,"
              f" {result['band_changes']} band changes, phase error moved by {result['ramp_phase'] * 1e12:.1f} ps")
        reserves.append(result["reserve"])
        unlocks += result["unlocks"]
        changes += result["band_changes"]
        print(f"# N = {result['divide']}, {result['start']:g} to {result['end']:g} C, at the far end without"
              " a new trim")
        print(f"bw_mhz = {result['bw'] / 1e6:.3f}")
        print(f"bw_equation_mhz = {result['bw_equation'] / 1e6:.3f}")
        print(f"peaking_db = {result['peaking']:.3f}")
        print(f"peaking_equation_db = {result['peaking_equation']:.3f}")

    # start with vint at VDD
    rail_failures = 0
    for result in rails:
        note = f", locked {result['lock_us']:.2f} us later" if "lock_us" in result else ""
        print(f"# vint at VDD when acquire starts, N = {result['divide']}, {result['temp']:g} C:"
              f" {result['outcome']}{note}, {result['assertions']} model checks failed")
        rail_failures += int(result["outcome"] != "lock")

    if worst_start is not None:
        print(f"cold_start_us = {worst_start:.2f}")
    if reserves:
        print(f"ramp_reserve_pct = {min(reserves):.2f}")
        print(f"ramp_unlocks = {unlocks}")
        print(f"ramp_band_changes = {changes}")
    print(f"rail_start_failures = {rail_failures}")
    print(f"model_checks_failed = {sum(r['assertions'] for r in cold + settled + ramps + rails)}")
    print(f"fit_minutes = {fit_minutes:.2f}")
    print(f"icarus_minutes = {bench.simulated / 60:.2f}")
    print(f"model_minutes = {(time.time() - started) / 60:.2f}")
    if missing:
        raise SystemExit("model: no figures from " + ", ".join(missing))
    if noise_lines is None:
        raise SystemExit(f"model: noise budget: {noise_failure}")
    print("\n".join(noise_lines))


if __name__ == "__main__":
    main()
