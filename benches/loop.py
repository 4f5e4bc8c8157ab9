#!/usr/bin/env python3
"""Closed loop of rajtik_pll from a 1 ns phase step, at 600 MHz unless --divide says otherwise."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajtik import comparison, lock, modelrun, spur, waveform  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BLOCKS = ["bias", "pfd", "cpi", "cpp", "lpf", "vctl", "ring", "d2s", "div2",
          "cnt", "cmpl", "cmph", "obuf"]
DRAWN = ["ring"]

F_REF = 50e6
T_REF = 1.0 / F_REF
PHASE_STEP = 1e-9

# six periods of REF/8 after the step, the spur from the last three. From 0.48 us on the
# settling no longer lifts the sidebands at typ and slow, but at fast it still does, so the
# spur there reads high (doc/notes/loop-settle-length.rst)
SETTLE = 0.96e-6
SPUR_PERIODS = 3

# DIV1, DIV0 of the counter for each feedback division
DIVIDE_BITS = {8: (0, 0), 10: (0, 1), 12: (1, 0)}

# open-loop runs: start-up, then the measured window
T_OPEN = 60e-9
T_OPEN_WINDOW = 35e-9
T_PHASE = 45e-9
T_PHASE_EDGE = 20e-9

# the search needs only the oscillator and its loads
SEARCH_DROPS = ["pfd", "cnt", "tap1", "tap2", "cmpl", "cmph"]
SEARCH_TIES = """vtieup UP VSS 0
vtieupb UPB VDD 0
vtiedn DN VSS 0
vtiednb DNB VDD 0
rtiefb FB VSS 1meg
rtietap TAP VSS 1meg
rtiewlo WLO VSS 1meg
rtiewhi WHI VSS 1meg
"""


class Corner:
    """The corner signoff gives, or the typical one with build/netlist and the drawn ring's
    extraction when run by hand."""

    def __init__(self, args):
        self.header_file = os.environ.get("SIGNOFF_HEADER")
        self.netlist_file = os.environ.get("SIGNOFF_NETLIST")
        self.under_signoff = bool(self.header_file)
        if self.under_signoff:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        else:
            self.name = "typ"
            self.vdd = 1.2
            self.folder = pathlib.Path(args.folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)

    def header(self):
        if self.under_signoff:
            return pathlib.Path(self.header_file).read_text()
        models = KIT / "libs.tech/ngspice/models"
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib mos_tt",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            ".temp 27",
            f".param vdd={self.vdd}",
        ]) + "\n"

    def cells(self, aid):
        if self.under_signoff:
            text = pathlib.Path(self.netlist_file).read_text()
        else:
            parts = []
            for block in BLOCKS:
                if block in aid:
                    continue
                if block in DRAWN:
                    path = ROOT / "build/extracted" / f"{block}_joined.spice"
                    if not path.exists():
                        raise SystemExit(f"loop: {path} is missing; run make {path.relative_to(ROOT)}")
                else:
                    path = ROOT / "build/netlist" / f"{block}.spice"
                    if not path.exists():
                        raise SystemExit(f"loop: {path} is missing; run make netlists")
                parts.append(path.read_text())
            text = "\n".join(parts)
        return text


def kit_cells(names, defined):
    """Subcircuits of kit standard cells that the deck uses but the netlist lacks."""
    text = STDCELLS.read_text()
    blocks = []
    for name in sorted(set(names) - defined):
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise SystemExit(f"loop: kit cell {name} not found in {STDCELLS}")
        blocks.append(found.group(0))
    return "\n".join(blocks)


def top_level(aid, divide, search=False):
    text = (ROOT / "spice/rajtik_pll.spice").read_text()
    if search:
        for name in SEARCH_DROPS:
            text = re.sub(rf"^x(wl)?{name} .*\n", "", text, flags=re.M)
        text = text.replace("\n.ends", "\n" + SEARCH_TIES + ".ends")
    wire_loads = sorted((ROOT / "spice").glob("wl_*.spice"))
    for path in wire_loads:
        block = path.stem[3:]
        if block not in aid:
            text = path.read_text() + "\n" + text
    for block in aid:
        text = re.sub(rf"^(x\S+ .* ){block}$", rf"\g<1>{block}_aid", text, flags=re.M)
        text = re.sub(rf"^(x\S+ .* wl_{block})$", r"* \g<1>", text, flags=re.M)
    if aid:
        params = f".param iint=3u iprop=24u kring=92.6e6 ncnt={divide // 2}\n"
        text = params + (ROOT / "aid/stand_ins.spice").read_text() + "\n" + text
    return text


class Deck:
    """One run of the whole loop; the stimulus differs only in its settings."""

    def __init__(self, corner, aid, divide):
        self.corner = corner
        self.aid = aid
        self.divide = divide
        self.target = F_REF * divide
        self.t_step_max = 1 / (50 * self.target)

    def write(self, name, band, vint, t_stop, hold=True, preset=(0, 0),
              pden_at=None, ref_delay=0.0, vprop=None, search=False):
        vdd = self.corner.vdd
        vprop = vdd / 2 if vprop is None else vprop
        level = {0: 0.0, 1: vdd}
        controls = {
            "en": 1, "hold": int(hold), "preset1": preset[0], "preset0": preset[1],
            "fup": 0, "fdn": 0,
            "band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1,
            "div1": DIVIDE_BITS[self.divide][0], "div0": DIVIDE_BITS[self.divide][1],
            "trim3": 0, "trim2": 1, "trim1": 1, "trim0": 0,
        }
        lines = [f"rajtik loop {name}", self.corner.header()]
        cells = self.corner.cells(self.aid)
        top = top_level(self.aid, self.divide, search)
        stimulus = []

        # supplies: the lane driver's own supply is kept out of the power figure
        stimulus.append("vdd vdd 0 {vdd}")
        stimulus.append("vddl vddl 0 {vdd}")

        # static controls through 1 kohm
        for pin, value in controls.items():
            stimulus.append(f"v{pin} {pin}_s 0 {level[value]}")
            stimulus.append(f"r{pin} {pin}_s {pin} 1k")

        # enable of the detector
        if pden_at is None:
            stimulus.append("vpden pden_s 0 0")
        else:
            stimulus.append(f"vpden pden_s 0 pwl(0 0 {pden_at:.4e} 0 {pden_at + 100e-12:.4e} {vdd})")
        stimulus.append("rpden pden_s pden 1k")

        # reference and comparator clock through kit buffers
        stimulus.append(f"vref ref_s 0 pulse(0 {vdd} {ref_delay:.5e} 60p 60p {T_REF / 2 - 60e-12:.5e} {T_REF:.5e})")
        stimulus.append("xrefbuf ref ref_s vdd 0 sg13g2_buf_2")
        stimulus.append(f"vcmpck cmpck_s 0 pulse(0 {vdd} 7n 60p 60p {4 * T_REF - 60e-12:.5e} {8 * T_REF:.5e})")
        stimulus.append("xcmpbuf cmpck cmpck_s vdd 0 sg13g2_buf_2")

        # lane driver input on each output
        stimulus.append("xlanep lanep ckp vddl 0 sg13g2_inv_16")
        stimulus.append("xlanen lanen ckn vddl 0 sg13g2_inv_16")
        stimulus.append("clanep ckp 0 50f")
        stimulus.append("clanen ckn 0 50f")

        stimulus.append("xpll vdd 0 ref en pden hold preset1 preset0 fup fdn cmpck band2 band1 band0"
                        " div1 div0 trim3 trim2 trim1 trim0 ckp ckn fb tap wlo whi rajtik_pll")

        # the ring starts from one unbalanced stage so that it never waits on noise
        stimulus.append(f".ic v(xpll.vint)={vint:.5f} v(xpll.vprop)={vprop:.5f}"
                        f" v(xpll.p0)={vdd} v(xpll.n0)=0")

        used = set(re.findall(r"\b(sg13g2_\w+)\b", cells + top + "\n".join(stimulus)))
        defined = set(re.findall(r"^\.subckt\s+(\S+)", cells + top, re.M | re.I))
        lines += [cells, kit_cells(used, defined), top, "\n".join(stimulus)]

        vectors = "v(ref) v(fb) v(ckp) v(xpll.vint) v(xpll.vprop) i(vdd)"
        lines += [
            ".option method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {vectors}",
            f"tran 5p {t_stop:.5e} 0 {self.t_step_max:.3e}",
            f"wrdata {name}.dat {vectors}",
            ".endc",
            ".end",
        ]
        path = self.corner.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path


def write_spiceinit(folder):
    text = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(KIT)).replace("$PDK_ROOT/ihp-sg13g2", str(KIT))
    (folder / ".spiceinit").write_text(text)


def simulate(deck_path):
    folder = deck_path.parent
    log = deck_path.with_suffix(".log")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    started = time.time()
    cpu_started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    failed = done.returncode != 0 or re.search(r"^\s*(Error|.*simulation interrupted|.*Timestep too small)",
                                               text, re.M | re.I)
    data_file = folder / f"{deck_path.stem}.dat"
    if failed or not data_file.exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise SystemExit(f"loop: simulation {deck_path.name} failed\n{tail}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime - cpu_started.ru_utime - cpu_started.ru_stime
    print(f"# {deck_path.stem}: {time.time() - started:.0f} s, {cpu_seconds:.0f} s of cpu", flush=True)
    return waveform.read_wrdata(data_file)


def rising(data, name, vdd):
    t = waveform.vector(data, "time")
    return waveform.crossings(t, waveform.vector(data, name), vdd / 2, "rising")


def open_loop(deck, name, band, vint=None, preset=(0, 1)):
    vdd = deck.corner.vdd
    vint = vdd / 2 if vint is None else vint
    data = simulate(deck.write(name, band, vint, T_OPEN, hold=True, preset=preset, search=True))
    edges = rising(data, "v(ckp)", vdd)
    edges = edges[edges > T_OPEN - T_OPEN_WINDOW]
    if len(edges) < 4:
        raise SystemExit(f"loop: {name}: the oscillator gave {len(edges)} edges")
    return (len(edges) - 1) / (edges[-1] - edges[0]), data


def band_search(deck):
    """Binary search at the middle of the window, then the nearer of two neighbours."""
    code = 0
    found = {}
    for bit in (4, 2, 1):
        trial = code | bit
        found[trial], _ = open_loop(deck, f"search{trial}", trial)
        if found[trial] <= deck.target:
            code = trial
    if code not in found:
        found[code], _ = open_loop(deck, f"search{code}", code)
    if code < 7 and found[code] < deck.target:
        upper = code + 1
        if upper not in found:
            found[upper], _ = open_loop(deck, f"search{upper}", upper)
        if abs(found[upper] - deck.target) < abs(found[code] - deck.target):
            code = upper
    return code, found[code]


def vint_preset(deck, band, f_mid):
    vdd = deck.corner.vdd
    step = 0.04 * vdd
    trial = vdd / 2 + (step if f_mid < deck.target else -step)
    f_trial, _ = open_loop(deck, "slope", band, trial, preset=(0, 0))
    slope = (f_trial - f_mid) / (trial - vdd / 2)
    vint = vdd / 2 + (deck.target - f_mid) / slope
    return vint, slope


def closed_figures(closed, target, vdd):
    """Figures of the closed-loop run, and the phase error at every REF edge."""
    t = waveform.vector(closed, "time")
    ref = rising(closed, "v(ref)", vdd)
    fb = rising(closed, "v(fb)", vdd)
    out = rising(closed, "v(ckp)", vdd)

    phase_error = lock.max_phase_error_ps(ref, fb, cycles=10)
    freq_error = lock.frequency_error_ppm(ref, out, target, cycles=10)
    spur_dbc, spur_offset = spur.reference_spur(spur.last_periods(out, F_REF / 8, SPUR_PERIODS),
                                                F_REF / 8, 50e6)
    supply = waveform.vector(closed, "i(vdd)")
    recent = t > t[-1] - 10 * T_REF
    power = -np.trapezoid(supply[recent], t[recent]) / (t[recent][-1] - t[recent][0]) * vdd

    figures = {
        "phase_error_ps": phase_error,
        "freq_error_ppm": freq_error,
        "spur_dbc": spur_dbc,
        "spur_offset_mhz": spur_offset / 1e6,
        "power_mw": power * 1e3,
    }
    return figures, lock.phase_error_sequence(ref, fb)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/loop", help="run folder when run by hand")
    parser.add_argument("--aid", default="", help="blocks to replace by stand-ins: comma list or all")
    parser.add_argument("--divide", type=int, default=12, choices=sorted(DIVIDE_BITS),
                        help="feedback division N (signoff runs 12)")
    args = parser.parse_args()
    aid = set(BLOCKS) if args.aid == "all" else {b for b in args.aid.split(",") if b}
    if aid - set(BLOCKS):
        raise SystemExit(f"loop: unknown blocks {sorted(aid - set(BLOCKS))}")
    if aid and os.environ.get("SIGNOFF_HEADER"):
        raise SystemExit("loop: stand-ins are a design aid and never run under signoff")

    corner = Corner(args)
    write_spiceinit(corner.folder)
    deck = Deck(corner, aid, args.divide)
    vdd = corner.vdd
    started = time.time()

    # preset band and integral voltage, as the search would leave them
    band, f_mid = band_search(deck)
    vint, slope = vint_preset(deck, band, f_mid)
    print(f"# band {band}, f(vmid) {f_mid / 1e6:.2f} MHz, Kvi {slope / 1e6:.0f} MHz/V, vint {vint:.4f} V",
          flush=True)

    # feedback phase with the preset, to place REF exactly one step late
    probe = simulate(deck.write("phase", band, vint, T_PHASE, hold=False, preset=(0, 0),
                                ref_delay=0.0))
    fb_edges = rising(probe, "v(fb)", vdd)
    ref_edges = rising(probe, "v(ref)", vdd)
    fb_edges = fb_edges[fb_edges > T_PHASE_EDGE]
    if not len(fb_edges) or not len(ref_edges):
        raise SystemExit("loop: no feedback or reference edge in the phase run")
    buffer_delay = ref_edges[0] - 60e-12 / 2
    t_lock = fb_edges[0]
    ref_delay = (t_lock + PHASE_STEP - buffer_delay) % T_REF
    pden_at = t_lock - 5e-9

    closed_started = time.time()
    closed = simulate(deck.write("closed", band, vint, t_lock + SETTLE, hold=False,
                                 preset=(0, 0), pden_at=pden_at, ref_delay=ref_delay))
    closed_minutes = (time.time() - closed_started) / 60
    figures, (ref_times, errors) = closed_figures(closed, deck.target, vdd)

    # phase error at every REF edge, for the comparison with the model
    lock.write_phase_errors(corner.folder / "phase_error.dat", ref_times, errors)

    # the model from the same state, fitted at this corner's temperature only
    step_error = None
    if not aid:
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        edges = rising(probe, "v(ckp)", vdd)
        edges = edges[edges > T_PHASE - 15e-9]
        if len(edges) < 6:
            raise SystemExit(f"loop: the phase run gave {len(edges)} output edges")
        f_start = (len(edges) - 1) / (edges[-1] - edges[0])
        fit_started = time.time()
        try:
            fit_seconds = modelrun.run_fit(corner.folder / "model_fit", corner.folder / "model_fit.log",
                                           temps=[temp])
            step_error, anchor_ppm, checks = comparison.step_error_pct(
                corner.folder / "model_fit", corner.folder / "model", corner.folder / "phase_error.dat",
                pden_at, band, vint, vdd / 2, f_start, vdd, temp, step=PHASE_STEP, divide=deck.divide)
        except (RuntimeError, ValueError) as error:
            raise SystemExit(f"loop: model comparison: {error}")
        print(f"# model: fit {fit_seconds / 60:.2f} min, anchored to {f_start / 1e6:.3f} MHz"
              f" ({anchor_ppm:+.1f} ppm), {len(checks)} model checks failed,"
              f" {(time.time() - fit_started) / 60:.2f} min in all", flush=True)

    print(f"divide = {deck.divide}")
    print(f"band = {band}")
    print(f"vint_preset_v = {vint:.4f}")
    print(f"kvi_mhz_v = {slope / 1e6:.1f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"freq_error_ppm = {figures['freq_error_ppm']:.2f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"spur_offset_mhz = {figures['spur_offset_mhz']:.3f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    if step_error is not None:
        print(f"step_error_pct = {step_error:.2f}")
    print(f"closed_minutes = {closed_minutes:.2f}")
    print(f"loop_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
