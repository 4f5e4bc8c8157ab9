import numpy as np
import pytest

from rajtik.closedloop import (UnsettledError, bandwidth_and_peaking, boundary_scale, bracketing_bands,
                               equation_figures, ramp_reserve, slips, status_events, step_figures, step_response,
                               step_to_impulse)

PERIOD = 20e-9
STEP = 200e-12


def second_order_errors(natural_hz, damping, samples=600):
    """FB minus REF after a REF step through (2ζωn·s + ωn²)/(s² + 2ζωn·s + ωn²)."""
    wn = 2 * np.pi * natural_hz
    t = np.arange(samples) * PERIOD
    if damping < 1:
        wd = wn * np.sqrt(1 - damping ** 2)
        left = np.exp(-damping * wn * t) * (np.cos(wd * t) - damping * wn / wd * np.sin(wd * t))
    else:
        root = wn * np.sqrt(damping ** 2 - 1)
        left = np.exp(-damping * wn * t) * (np.cosh(root * t) - damping * wn / root * np.sinh(root * t))
    return -STEP * left


def second_order_figures(natural_hz, damping):
    f = np.logspace(4, 8, 400000)
    w = 2 * np.pi * f
    wn = 2 * np.pi * natural_hz
    magnitude = np.sqrt((wn ** 4 + (2 * damping * wn * w) ** 2)
                        / ((wn ** 2 - w ** 2) ** 2 + (2 * damping * wn * w) ** 2))
    a = 1 + 2 * damping ** 2
    bandwidth = natural_hz * np.sqrt(a + np.sqrt(a ** 2 + 1))
    return bandwidth, 20 * np.log10(magnitude.max())


@pytest.mark.parametrize("natural_hz, damping", [(1.2e6, 0.7), (1.0e6, 0.5), (1.5e6, 1.2), (0.8e6, 1.6)])
def test_second_order_step(natural_hz, damping):
    bandwidth, peaking = step_figures(second_order_errors(natural_hz, damping), STEP, PERIOD)
    expected_bandwidth, expected_peaking = second_order_figures(natural_hz, damping)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, abs=0.1)


def test_wider_loop_has_wider_bandwidth():
    narrow, _ = step_figures(second_order_errors(0.6e6, 0.7), STEP, PERIOD)
    wide, _ = step_figures(second_order_errors(1.2e6, 0.7), STEP, PERIOD)
    assert wide / narrow == pytest.approx(2.0, rel=0.03)


def test_step_sign_is_checked():
    with pytest.raises(ValueError, match="wrong sign"):
        step_figures(second_order_errors(1.2e6, 0.7), -STEP, PERIOD)


def test_unsettled_record_fails():
    # its own class, so that the model bench can run the case again with a longer record
    with pytest.raises(UnsettledError, match="not settled"):
        step_figures(second_order_errors(1.2e6, 0.7, samples=15), STEP, PERIOD)


def test_short_or_garbled_record_fails():
    with pytest.raises(ValueError, match="8 or more"):
        step_to_impulse([-STEP, 0.0], STEP)
    errors = second_order_errors(1.2e6, 0.7)
    errors[30] = np.nan
    with pytest.raises(ValueError, match="nan"):
        step_to_impulse(errors, STEP)


def test_transfer_without_corner_fails():
    f = np.logspace(4, 7, 50)
    with pytest.raises(ValueError, match="stays above"):
        bandwidth_and_peaking(f, np.ones(50))


def test_equations_at_plan_values():
    # fc 1.55 MHz, Kvp twice Kvi, Ii/Ip 0.2, half a reference period of delay
    ip, rp = 10e-6, 7e3
    kvp = 2 * np.pi * 1.55e6 * 12 / (ip * rp)
    bandwidth, peaking = equation_figures(kvp / 2, kvp, 0.2 * ip, ip, 12e-12, rp, 2.4e-12, 12, PERIOD / 2)
    assert bandwidth == pytest.approx(2.395e6, rel=0.01)
    assert peaking == pytest.approx(0.80, abs=0.03)


def test_equations_follow_proportional_gain():
    ip, rp = 10e-6, 7e3
    kvp = 2 * np.pi * 1.55e6 * 8 / (ip * rp)
    low, low_peak = equation_figures(kvp / 2, kvp / 2, 0.2 * ip, ip, 12e-12, rp, 2.4e-12, 8, PERIOD / 2)
    high, high_peak = equation_figures(kvp / 2, kvp, 0.2 * ip, ip, 12e-12, rp, 2.4e-12, 8, PERIOD / 2)
    assert high > 1.7 * low
    assert low_peak > high_peak


def test_equations_reject_missing_value():
    with pytest.raises(ValueError, match="kvi"):
        equation_figures(0.0, 1e9, 2e-6, 10e-6, 12e-12, 7e3, 2.4e-12, 12, PERIOD / 2)


def test_equations_match_sampled_loop():
    # well below the reference rate the sampled loop follows the equations
    ip, rp, c1, c2, divide = 10e-6, 7e3, 12e-12, 2.4e-12, 12
    crossover = 0.4e6
    kvp = 2 * np.pi * crossover * divide / (ip * rp)
    ii = 0.2 * ip
    kvi = 2 * np.pi * crossover / 8 * kvp * ip * rp * c1 / ii
    errors = simulate_linear_loop(kvi, kvp, ii, ip, c1, rp, c2, divide, cycles=3000)
    measured = step_figures(errors, STEP, PERIOD)
    expected = equation_figures(kvi, kvp, ii, ip, c1, rp, c2, divide, PERIOD / 2)
    assert measured[0] == pytest.approx(expected[0], rel=0.04)
    assert measured[1] == pytest.approx(expected[1], abs=0.1)


def simulate_linear_loop(kvi, kvp, ii, ip, c1, rp, c2, divide, cycles=700, substeps=200):
    """Charge-pump loop with pump pulses as wide as the phase error, stepped in time."""
    dt = PERIOD / substeps
    vint = vprop = 0.0
    offset = 0.0
    errors = []
    for cycle in range(cycles):
        error = offset - STEP
        errors.append(error)
        sign = 1.0 if error > 0 else -1.0
        for sub in range(substeps):
            share = min(max(abs(error) / dt - sub, 0.0), 1.0)
            vint += sign * ii * share * dt / c1
            vprop += (sign * ip * share - vprop / rp) * dt / c2
            offset -= (kvi * vint + kvp * vprop) * dt * PERIOD / divide
    return np.array(errors)


def test_reserve_of_rising_and_falling_ramps():
    vdd = 1.2
    rising = np.linspace(0.50, 0.64, 500) * vdd
    falling = np.linspace(0.50, 0.36, 500) * vdd
    assert ramp_reserve(rising, vdd) == (pytest.approx(15.0), "high")
    assert ramp_reserve(rising[::-1], vdd) == (pytest.approx(15.0), "high")
    assert ramp_reserve(falling, vdd) == (pytest.approx(15.0), "low")
    assert ramp_reserve(np.linspace(0.55, 0.75, 500) * vdd, vdd)[0] == pytest.approx(-12.5)


def test_reserve_picks_nearer_edge_in_both_orders():
    vdd = 1.14
    trace = np.concatenate([np.full(10, 0.34 * vdd), np.full(10, 0.62 * vdd)])
    assert ramp_reserve(trace, vdd) == (pytest.approx(10.0), "low")
    assert ramp_reserve(trace[::-1], vdd) == (pytest.approx(10.0), "low")
    trace = np.concatenate([np.full(10, 0.36 * vdd), np.full(10, 0.67 * vdd)])
    assert ramp_reserve(trace, vdd) == (pytest.approx(7.5), "high")
    assert ramp_reserve(trace[::-1], vdd) == (pytest.approx(7.5), "high")


def test_reserve_rejects_bad_trace():
    with pytest.raises(ValueError, match="no vint"):
        ramp_reserve([], 1.2)
    with pytest.raises(ValueError, match="nan"):
        ramp_reserve([0.6, np.nan], 1.2)


def edges_with_step(errors_after, step_at=50):
    ref = 10e-9 + PERIOD * np.arange(step_at + len(errors_after) + 1)
    ref[step_at + 1:] += STEP
    fb = ref.copy()
    fb[:step_at + 1] += 30e-12
    fb[step_at + 1:] += np.asarray(errors_after) + 30e-12
    return ref, fb, ref[step_at]


def test_step_response_subtracts_steady_error():
    errors = second_order_errors(1.2e6, 0.7)
    ref, fb, step_time = edges_with_step(errors)
    response = step_response(ref, fb, step_time, STEP, PERIOD)
    assert response == pytest.approx(errors[:len(response)], abs=1e-15)
    assert step_figures(response, STEP, PERIOD)[0] == pytest.approx(second_order_figures(1.2e6, 0.7)[0],
                                                                   rel=0.02)


def test_step_response_refuses_unsettled_loop():
    ref, fb, step_time = edges_with_step(second_order_errors(1.2e6, 0.7))
    fb[30:51] += np.linspace(0, 50e-12, 21)
    with pytest.raises(ValueError, match="not settled"):
        step_response(ref, fb, step_time, STEP, PERIOD)


def test_slips_counted():
    ref = PERIOD * np.arange(100)
    fb = ref + 40e-12
    assert slips(ref, fb, 0, 1) == 0
    dropped = np.delete(fb, 60)
    assert slips(ref, dropped, 0, 1) == 1
    assert slips(ref, dropped, 0, ref[50]) == 0
    extra = np.sort(np.append(fb, ref[30] + 3e-9))
    assert slips(ref, extra, 0, 1) == 1


def status(time, lock, loss, band):
    return {"time": time, "lock": lock, "loss_of_lock": loss, "band": band}


def test_status_events():
    records = [status(0, 0, 0, 3), status(1, 1, 0, 3), status(2, 0, 1, 3), status(3, 1, 1, 3),
               status(4, 1, 1, 4), status(5, 0, 1, 4)]
    assert status_events(records, 1.5, 10) == (2, 1)
    assert status_events(records, 0, 2.5) == (1, 0)
    assert status_events(records, 3.5, 4.5) == (0, 1)
    with pytest.raises(ValueError, match="no record"):
        status_events(records, 0, -1)


def test_bracketing_bands():
    frequencies = [450e6, 525e6, 600e6, 670e6, 740e6, 810e6, 880e6, 950e6]
    assert bracketing_bands(frequencies, 600e6) == (2, 3)
    assert bracketing_bands(frequencies, 560e6) == (1, 2)
    assert bracketing_bands(frequencies, 400e6) == (0, 1)
    assert bracketing_bands(frequencies, 990e6) == (6, 7)
    with pytest.raises(ValueError, match="rise"):
        bracketing_bands(frequencies[::-1], 600e6)


def test_boundary_scale_centres_on_log_mean():
    scale = boundary_scale(540e6, 610e6, 600e6, 12, 0.0, True)
    assert scale * np.sqrt(540e6 * 610e6) == pytest.approx(600e6)
    assert boundary_scale(540e6, 610e6, 600e6, 12, 0.0, False) == pytest.approx(scale)


def test_boundary_scale_leans_against_wanted_band():
    centre = boundary_scale(540e6, 610e6, 600e6, 12, 0.0, True)
    # upper band wanted: the oscillator is scaled up, so the target sits one count low
    upper = boundary_scale(540e6, 610e6, 600e6, 12, 1.0, True)
    lower = boundary_scale(540e6, 610e6, 600e6, 12, 1.0, False)
    assert upper / centre == pytest.approx(1 / (1 - 1 / 192))
    assert lower / centre == pytest.approx(1 / (1 + 1 / 192))
    assert lower < centre < upper
