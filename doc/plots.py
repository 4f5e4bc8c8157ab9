#!/usr/bin/env python3
"""Plots for the README and the datasheet, from the runs that `make plots` names."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rajtik import bands, lock, noise, waveform  # noqa: E402

F_REF = 50e6


def tuning(log_path, out_path, vdd):
    text = pathlib.Path(log_path).read_text()
    points = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "tune":
            band, vint, freq = int(float(fields[1])), float(fields[2]), float(fields[3]) / 1e6
            points.setdefault(band, []).append((vint, freq))
    if len(points) != 8 or any(len(curve) < 3 for curve in points.values()):
        raise SystemExit(f"plots: {log_path} holds no full table of 'tune BAND VINT FREQ' lines")

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in sorted(points):
        vint, freq = np.array(sorted(points[band])).T
        axes.plot(vint, freq, marker=".", label=f"band {band}")
    for fraction, style in ((0.30, "-"), (0.34, ":"), (0.66, ":"), (0.70, "-")):
        axes.axvline(fraction * vdd, color="grey", linestyle=style, linewidth=0.8)
    for limit in (400, 600):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vint (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning curves, typical corner, extracted ring", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)


def lock_transient(data_path, out_path, vdd):
    data = waveform.read_wrdata(data_path)
    t = waveform.vector(data, "time")
    ref = waveform.crossings(t, waveform.vector(data, "ref"), vdd / 2)
    fb = waveform.crossings(t, waveform.vector(data, "fb"), vdd / 2)
    nearest, errors = lock.phase_errors(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    top.plot(fb * 1e6, errors * 1e12, marker=".", markersize=3)
    top.axhline(100, color="black", linestyle="--", linewidth=0.8)
    top.axhline(-100, color="black", linestyle="--", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_ylim(-1200, 400)
    top.grid(alpha=0.3)
    bottom.plot(t * 1e6, waveform.vector(data, "xpll.vint"), label="vint")
    bottom.plot(t * 1e6, waveform.vector(data, "xpll.vprop"), label="vprop", linewidth=0.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title("Lock from a 1 ns step, 600 MHz, typical, extracted ring", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_path)


def phase_noise(spectra_path, out_path, title):
    spectra = noise.read_spectra(spectra_path)
    f = spectra["f_hz"]
    figure, axes = plt.subplots(figsize=(6.0, 4.4), dpi=100)
    axes.semilogx(f, 10 * np.log10(spectra["l_total"]), color="black", linewidth=3.0, alpha=0.35,
                  label="total in loop")
    axes.semilogx(f, 10 * np.log10(spectra["l_free"]), color="black", linestyle="--", linewidth=0.8,
                  label="oscillator alone")
    for name in noise.SOURCES:
        axes.semilogx(f, 10 * np.log10(spectra[f"l_{name}"]), label=noise.LABELS[name], linewidth=1)
    axes.axvspan(noise.BAND_LOW, noise.BAND_HIGH, color="grey", alpha=0.08)
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-190, -40)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6.5, ncol=3, loc="lower left")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out_path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock", "noise"])
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Phase noise by source at 600 MHz, N = 12")
    args = parser.parse_args()
    if args.kind == "noise":
        phase_noise(args.source, args.output, args.title)
    elif args.kind == "tuning":
        tuning(args.source, args.output, args.vdd)
    else:
        lock_transient(args.source, args.output, args.vdd)


if __name__ == "__main__":
    main()
