import pathlib

import numpy as np

from rajtik import modelrun
from rajtik.lock import phase_error_sequence

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 20e-9


def read_phase_errors(path):
    """REF edge times (s) and FB minus REF (s) from a loop bench's phase_error.dat."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not two numeric columns ({error})") from None
    if table.shape[1] != 2 or len(table) < 2:
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, two columns needed")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: REF edge times do not rise")
    return table[:, 0], table[:, 1]


def closed_loop_part(times, errors, detector_on):
    """The errors from the first REF edge after the detector was enabled."""
    after = np.flatnonzero(np.asarray(times) > detector_on)
    if len(after) < 2:
        raise ValueError(f"fewer than two REF edges after the detector was enabled at {detector_on * 1e9:.2f} ns")
    return np.asarray(errors)[after[0]:]


def largest_difference_pct(transistor, model, step):
    """Largest |model - transistor| over the transistor's record, as a share of the step (%)."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(model) < len(transistor):
        raise ValueError(f"the model gave {len(model)} REF edges, the transistor run {len(transistor)}")
    if step <= 0:
        raise ValueError("the step must be positive")
    return float(np.max(np.abs(model[:len(transistor)] - transistor)) / step * 100)


def model_step(params_dir, folder, band, vint, vprop, anchor_hz, first_error, duration, vdd, temp,
               divide=12, trim=6):
    """Phase error at each REF edge of the model, started from the transistor run's state.

    The model's tuning is scaled so that it runs at anchor_hz open loop at
    that state, and REF is placed first_error after a FB edge, with the
    detector enabled 5 ns before that edge, as in the transistor run.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = modelrun.compile_bench(ROOT / "benches/model_tb.sv", params_dir, folder / "model_step.vvp",
                                      with_logic=False)
    plusargs = {"case": "compare", "divide": divide, "expect_band": band, "vint": f"{vint:.6f}",
                "vprop": f"{vprop:.6f}", "anchor_hz": f"{anchor_hz:.6f}", "first_error_ps": f"{first_error * 1e12:.4f}",
                "run_us": f"{(duration + 2 * PERIOD) * 1e6:.5f}", "vdd": f"{vdd:.4f}", "temp": f"{temp:g}"}
    if trim != 6:
        raise ValueError("the comparison runs at TRIM 6, as the transistor deck does")
    console, _ = modelrun.run_bench(compiled, folder / "model_step.log", plusargs)
    log = modelrun.read_log(folder / "model_step.log")
    anchor_error = log.values.get("anchor_error_ppm")
    if anchor_error is None:
        raise ValueError("the model run gave no anchor check")
    if abs(anchor_error) > 200:
        raise ValueError(f"the model runs {anchor_error:.0f} ppm off the transistors' frequency after anchoring")
    times, errors = phase_error_sequence(log.ref_times(), log.fb)
    first = log.mark("first_ref")
    return errors[times >= first - PERIOD / 4], anchor_error, modelrun.assertion_lines(console)


def step_error_pct(params_dir, folder, transistor_file, detector_on, band, vint, vprop, anchor_hz, vdd, temp,
                   step=1e-9, divide=12):
    """Largest difference of the model's phase-error response from the transistor run (% of the step)."""
    times, errors = read_phase_errors(transistor_file)
    transistor = closed_loop_part(times, errors, detector_on)
    duration = len(transistor) * PERIOD
    model, anchor_error, assertions = model_step(params_dir, folder, band, vint, vprop, anchor_hz,
                                                 transistor[0], duration, vdd, temp, divide=divide)
    np.savetxt(pathlib.Path(folder) / "model_phase_error.dat",
               np.column_stack([transistor, model[:len(transistor)]]), fmt="%.6e",
               header="transistor_s model_s")
    return largest_difference_pct(transistor, model, step), anchor_error, assertions
