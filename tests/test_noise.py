import math
import pathlib

import numpy as np
import pytest

from rajtik import noise

CASES = pathlib.Path(__file__).parent / "cases" / "noise"
F0 = 600e6


def cycle(points=256):
    return np.arange(points) / points


def test_white_noise_matches_the_closed_form_of_a_sinusoidal_sensitivity():
    # h = Γ/(q_max ω0) with Γ = Γ0 cos: L = 8 Γrms² S / (2 q_max² Δω²) over eight nodes
    q_max, gamma, density = 100e-15, 0.8, 4e-24
    phases = cycle()
    h = gamma * np.cos(2 * np.pi * phases) / (q_max * 2 * np.pi * F0)
    diffusion, slow = noise.oscillator_coefficients(h, np.full_like(h, density), np.zeros_like(h))
    offset = 1e6
    expected = 8 * (gamma**2 / 2) * density / (2 * q_max**2 * (2 * np.pi * offset)**2)
    assert noise.free_running([offset], F0, diffusion, slow)[0] == pytest.approx(expected, rel=1e-9)
    assert slow == pytest.approx(0, abs=1e-30)


def test_flicker_follows_the_mean_of_the_sensitivity():
    h_mean, flicker = 2e12, 3e-15
    h = np.full(64, h_mean)
    _, slow = noise.oscillator_coefficients(h, np.zeros(64), np.full(64, flicker))
    offset = 1e5
    expected = F0**2 * 8 * h_mean**2 * flicker / (2 * offset**3)
    assert noise.free_running([offset], F0, 0.0, slow)[0] == pytest.approx(expected, rel=1e-9)

    # a sensitivity that changes sign with the noise cancels
    signed = np.where(cycle(64) < 0.5, h_mean, -h_mean)
    assert noise.oscillator_coefficients(signed, np.zeros(64), np.full(64, flicker))[1] == pytest.approx(0, abs=1e-20)


def test_jitter_of_a_one_over_f_squared_spectrum():
    level = 1e-2
    f = np.logspace(4, np.log10(25e6), 20001)
    expected = math.sqrt(2 * level * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * F0) * 1e12
    assert noise.jitter_ps(f, level / f**2) == pytest.approx(expected, rel=1e-4)


def test_jitter_refuses_a_short_or_garbled_spectrum():
    f = np.logspace(4, 7, 50)
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(f, 1 / f**2)
    f = np.logspace(4, np.log10(25e6), 50)
    bad = 1 / f**2
    bad[7] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(f, bad)


def test_lasting_shift_of_each_kick_with_its_sign():
    period = 1e-9
    free = np.arange(200) * period / 2
    kicks = np.array([10.3, 30.6, 50.1]) * period
    steps = np.array([2e-12, -1e-12, 0.5e-12])
    kicked = free + np.array([steps[kicks < t].sum() for t in free])
    shifts, unsettled = noise.lasting_shifts(free, kicked, kicks, period)
    assert shifts == pytest.approx(steps, abs=1e-18)
    assert unsettled == pytest.approx(0, abs=1e-18)

    # the runs swapped give the opposite sign
    assert noise.lasting_shifts(kicked, free, kicks, period)[0] == pytest.approx(-steps, abs=1e-18)


def test_lasting_shift_refuses_a_lost_crossing():
    free = np.arange(100) * 0.5e-9
    with pytest.raises(noise.NoiseError):
        noise.lasting_shifts(free, free[:-1], np.array([10e-9, 30e-9]), 1e-9)


def test_white_and_flicker_parts_of_a_spectrum():
    f = np.logspace(3, 9, 31)
    white, flicker = noise.white_and_flicker(f, 2e-24 + 5e-18 / f)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(5e-18, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(f, -np.ones_like(f))


def test_periodic_interpolation_wraps():
    values = noise.periodic_interpolate([0.1, 0.9], [1.0, 3.0], [0.0, 0.5])
    assert values == pytest.approx([2.0, 2.0])


def loop():
    return noise.Loop(kvi=800e6, kvp=1600e6, ii=2e-6, ip=10e-6, c1=12e-12, rp=7e3, c2=2.4e-12, delay=10e-9)


def test_loop_shapes_each_path():
    model = loop()
    assert model.error(np.array([1e3]))[0] < 1e-4
    assert model.error(np.array([1e9]))[0] == pytest.approx(1, abs=1e-3)
    assert 1e6 < model.bandwidth() < 5e6

    # far above the bandwidth a current into C1 reaches the output unshaped
    f = np.array([2e8])
    expected = (800e6 / (2 * np.pi * f * 12e-12))**2 * 1e-24 / f**2
    assert model.integral_current(f, 1e-24)[0] == pytest.approx(expected[0], rel=1e-2)


def test_edge_timing_inside_the_bandwidth():
    f = np.array([1e4])
    variance = 1e-26
    expected = (2 * np.pi * F0)**2 * 2 * variance / 50e6
    assert loop().edge_timing(f, variance, F0)[0] == pytest.approx(expected, rel=1e-3)


# a loop with the integral path and the ripple pole far outside the band, so that
# G = a/(j f) and every source inside it is shaped by f^2/(f^2 + a^2)

KVI, KVP, IP, C1, RP = 800e6, 1600e6, 10e-6, 12e-12, 7e3
CORNER_HZ = KVP * IP * RP / (2 * np.pi * 12)
QUIET = 1e-40
DUTY = 0.025
DELAYS = ("PFD_UP_DELAY_S", "PFD_DN_DELAY_S", "D2S_RISE_S", "DIV2_DELAY_S", "CNT_DELAY_S")


def first_order_loop():
    return noise.Loop(kvi=KVI, kvp=KVP, ii=1e-15, ip=IP, c1=C1, rp=RP, c2=1e-20, delay=0.0)


def quiet_measured(**changes):
    sweep = list(np.logspace(3, 9, 31))
    phases = list(cycle(32))
    measured = {"f0": F0, "phases": phases, "sensitivity": [1e3] * 32, "bias_points": {"phases": phases},
                "node_white": [QUIET] * 32, "node_flicker": [0.0] * 32,
                "vctl_frequencies": sweep, "vctl_hz": [QUIET] * 31, "bias_hz": [QUIET] * 31,
                "lpf_frequencies": sweep, "lpf_vprop": [QUIET] * 31,
                "cpi_white": 0.0, "cpi_flicker": 0.0, "cpp_white": 0.0, "cpp_flicker": 0.0,
                "ring_power": 1e-3, "converter_power": 2e-3}
    measured.update(changes)
    return measured


def budget_params(delay=0.0):
    return {"temps": [27.0], "checks": {"pfd_bothon_s": [DUTY / noise.F_REF]},
            "by_temp": {name: [delay] for name in DELAYS}}


def band_integral():
    """Integral of 1/(f^2 + a^2) over the band."""
    return (math.atan(noise.BAND_HIGH / CORNER_HZ) - math.atan(noise.BAND_LOW / CORNER_HZ)) / CORNER_HZ


def jitter_of(phase_area):
    """rms jitter (ps) from the integral of the one-sided phase density."""
    return math.sqrt(phase_area) / (2 * np.pi * F0) * 1e12


def ring_diffusion(h, white):
    return 8 * h**2 * white / 2


def known_source(name):
    """Changes to the quiet budget that switch one source on, and its phase variance in the band."""
    pole = (1 / noise.BAND_LOW - 1 / noise.BAND_HIGH - band_integral()) / CORNER_HZ**2
    cases = {
        "vctl": ({"vctl_hz": [400.0] * 31}, 400.0 * band_integral()),
        "bias": ({"bias_hz": [90.0] * 31}, 90.0 * band_integral()),
        "rp": ({"lpf_vprop": [1e-16] * 31}, KVP**2 * 1e-16 * band_integral()),
        "cpp": ({"cpp_white": 1e-23}, (KVP * RP)**2 * DUTY * 1e-23 * band_integral()),
        "cpi": ({"cpi_white": 1e-23}, (KVI / (2 * np.pi * C1))**2 * DUTY * 1e-23 * pole),
        "ring": ({"node_white": [1e-22] * 32}, 2 * F0**2 * ring_diffusion(1e3, 1e-22) * band_integral()),
    }
    return cases[name]


@pytest.mark.parametrize("name", ["vctl", "bias", "rp", "cpp", "cpi", "ring"])
def test_each_source_through_a_first_order_loop(name):
    changes, phase_area = known_source(name)
    result = noise.budget(quiet_measured(**changes), first_order_loop(), budget_params(), 27.0)
    assert result["rj_ps"] == pytest.approx(jitter_of(phase_area), rel=0.01)
    assert result["shares"][name] == pytest.approx(1, abs=1e-3)


def test_detector_edges_follow_the_loop_beside_the_ring():
    delay = 100e-12
    diffusion = ring_diffusion(1e3, 1e-22)
    ring = 2 * F0**2 * diffusion * band_integral()
    edges = (2 * np.pi * F0)**2 * 2 * diffusion * 5 * delay / noise.F_REF * CORNER_HZ**2 * band_integral()
    result = noise.budget(quiet_measured(node_white=[1e-22] * 32), first_order_loop(), budget_params(delay), 27.0)
    assert result["rj_ps"] == pytest.approx(jitter_of(ring + edges), rel=0.01)
    assert result["shares"]["edges"] == pytest.approx(edges / (ring + edges), rel=0.01)


def test_figure_of_merit_of_the_ring_with_the_converter():
    diffusion = ring_diffusion(1e3, 1e-22)
    measured = quiet_measured(node_white=[1e-22] * 32, vctl_hz=[400.0] * 31)
    result = noise.budget(measured, first_order_loop(), budget_params(), 27.0)
    ring = F0**2 * diffusion / 1e12
    converter = 400.0 / (2 * 1e12)
    assert result["fom_db"] == pytest.approx(
        10 * math.log10(ring + converter) - 20 * math.log10(F0 / 1e6) + 10 * math.log10(3), abs=0.01)
    assert result["fom_ring_db"] == pytest.approx(10 * math.log10(ring) - 20 * math.log10(F0 / 1e6), abs=0.01)
    assert result["vctl_density"]["1m"] == pytest.approx(20.0, rel=1e-6)


def test_converter_sweep_gives_its_frequency_noise_and_vint_density():
    # 800 MHz/V with a pole at 50 MHz, written in GHz; 400 (1 + 1 MHz/f) Hz^2/Hz at the oscillator
    frequencies, density, kvi = noise.frequency_noise(noise.read_sweep(CASES, "vctl_sweep"))
    assert kvi == pytest.approx(800e6, rel=1e-6)
    measured = {"vctl_frequencies": frequencies, "vctl_hz": density, "vctl_kvi": kvi}
    assert noise.interpolated(frequencies, density)(1e6) == pytest.approx(800.0, rel=1e-6)
    assert noise.vint_density(measured, 1e6) == pytest.approx(math.sqrt(800.0) / 800e6, rel=1e-6)

    # referred through the gain at the lowest frequency, not the rolled-off gain of each point
    assert noise.vint_density(measured, 1e8) == pytest.approx(math.sqrt(404.0) / 800e6, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.read_sweep(CASES, "missing")


def test_figure_of_merit():
    assert noise.figure_of_merit(1e-9, 600e6, 2e-3) == pytest.approx(-90 - 20 * math.log10(600) + 10 * math.log10(2))


def table(near_mid_band):
    bands = [300e6 + 40e6 * band for band in range(8)]
    bands[near_mid_band] = 600e6
    knots = [0.15, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0]
    curve = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.5]
    slopes = list(np.gradient(curve, knots))
    return {"temps": [27.0], "ring": {"band_hz": [bands], "vint_knots": knots, "vint_value": [[curve] * 3],
                                      "vint_slope": [[slopes] * 3]}}


def test_operating_point_takes_the_band_nearest_vmid():
    assert noise.operating_point(table(5), 27.0)[0] == 5
    assert noise.operating_point(table(2), 27.0)[0] == 2
    assert noise.operating_point(table(5), 27.0)[1] == pytest.approx(0.5, abs=0.01)
    with pytest.raises(noise.NoiseError):
        noise.operating_point(table(5), 125.0)


def test_spectra_file_reads_and_garbled_fails():
    spectra = noise.read_spectra(CASES / "spectra.txt")
    assert spectra["l_ring"][1] == pytest.approx(1e-10)
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / "spectra_garbled.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / "missing.txt")
