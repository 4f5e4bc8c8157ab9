import numpy as np
import pytest

from rajtik.spur import last_periods, phase_deviation, reference_spur, sideband_levels
from rajtik.waveform import crossings

CARRIER = 600e6
FM = 6.25e6


def beta_for(dbc):
    return 2 * 10 ** (dbc / 20)


def pm_edges(tones, periods=4.6, carrier=CARRIER, start=3.1e-9):
    """Rising edges of a clock whose phase is the sum of beta*sin(2 pi f t + theta)."""
    count = int(periods / FM * carrier) + 2
    k = np.arange(count)
    time = k / carrier

    # fixed point of 2 pi carrier t + phase(t) = 2 pi k
    for _ in range(6):
        phase = sum(beta * np.sin(2 * np.pi * f * time + theta) for beta, f, theta in tones)
        time = (k - phase / (2 * np.pi)) / carrier
    return time + start


@pytest.mark.parametrize("dbc", [-40.0, -30.0])
def test_single_tone_level(dbc):
    edges = pm_edges([(beta_for(dbc), 12.5e6, 0.7)])
    level, offset = reference_spur(edges, FM, 50e6)
    assert level == pytest.approx(dbc, abs=0.5)
    assert offset == 12.5e6


def test_other_offsets_stay_low():
    edges = pm_edges([(beta_for(-40.0), 12.5e6, 0.7)])
    offsets, levels = sideband_levels(edges, FM, 50e6)
    assert offsets == pytest.approx(FM * np.arange(1, 9))
    assert np.all(np.delete(levels, 1) < -70)


def test_largest_of_several_tones():
    tones = [(beta_for(-45.0), 6.25e6, 0.1), (beta_for(-33.0), 37.5e6, 2.0),
             (beta_for(-38.0), 50e6, 1.0)]
    edges = pm_edges(tones)
    offsets, levels = sideband_levels(edges, FM, 50e6)
    assert levels[[0, 5, 7]] == pytest.approx([-45.0, -33.0, -38.0], abs=0.5)
    assert reference_spur(edges, FM, 50e6) == pytest.approx((-33.0, 37.5e6), abs=0.5)


def test_frequency_modulated_clock():
    # a deviation of 62.5 kHz at 6.25 MHz is beta = 0.01, so -46.0 dBc
    deviation = 62.5e3
    edges = pm_edges([(deviation / FM, FM, 0.0)], periods=6.3)
    level, offset = reference_spur(edges, FM, 50e6)
    assert level == pytest.approx(20 * np.log10(deviation / FM / 2), abs=0.5)
    assert offset == FM


def test_carrier_offset_and_delay_removed():
    edges = pm_edges([(beta_for(-40.0), 25e6, 0.3)], carrier=600.4e6, start=17e-9)
    assert reference_spur(edges, FM, 50e6) == pytest.approx((-40.0, 25e6), abs=0.5)


def test_clean_clock_has_no_spur():
    edges = 1e-9 + np.arange(3000) / CARRIER
    level, _ = reference_spur(edges, FM, 50e6)
    assert level < -150


def test_phase_sign():
    edges = np.arange(10) / CARRIER
    edges[5] += 10e-12
    phase = phase_deviation(edges)
    assert phase[5] < 0
    assert phase[5] == pytest.approx(-2 * np.pi * 10e-12 * CARRIER, rel=0.15)


def test_from_sampled_waveform():
    beta = beta_for(-40.0)
    time = np.arange(0, 4.2 / FM, 1 / CARRIER / 40)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * 12.5e6 * time))
    edges = crossings(time, wave, 0.6, "rising", hysteresis=0.1)
    assert reference_spur(edges, FM, 50e6) == pytest.approx((-40.0, 12.5e6), abs=0.5)


def test_short_record_fails():
    edges = pm_edges([(beta_for(-40.0), 12.5e6, 0.0)], periods=2.0)
    with pytest.raises(ValueError, match="3 or more needed"):
        reference_spur(edges, FM, 50e6)


def test_unsorted_edges_fail():
    edges = pm_edges([(beta_for(-40.0), 12.5e6, 0.0)])
    edges[[10, 11]] = edges[[11, 10]]
    with pytest.raises(ValueError, match="rise strictly"):
        reference_spur(edges, FM, 50e6)


def test_last_periods_span():
    edges = pm_edges([(beta_for(-40.0), 12.5e6, 0.7)], periods=6.3)
    record = last_periods(edges, FM, 3)
    assert record[-1] == edges[-1]
    assert 3 / FM <= record[-1] - record[0] < 3 / FM + 1.01 / CARRIER
    assert reference_spur(record, FM, 50e6) == pytest.approx((-40.0, 12.5e6), abs=0.5)


def test_last_periods_keeps_the_end_of_the_record():
    # a settling tail early in the record must not reach the window
    early = pm_edges([(beta_for(-20.0), FM, 0.0)], periods=3.2)
    late = early[-1] + np.arange(1, int(3.5 / FM * CARRIER)) / CARRIER
    record = last_periods(np.concatenate([early, late]), FM, 3)
    assert record[0] > early[-1]
    assert reference_spur(record, FM, 50e6)[0] < -100


def test_last_periods_short_record_fails():
    with pytest.raises(ValueError, match="3 needed"):
        last_periods(np.arange(100) / CARRIER, FM, 3)


@pytest.mark.parametrize("edges, message", [
    ([], "three or more"),
    (np.array([1e-9, np.nan, 3e-9, 4e-9]), "finite"),
    (np.arange(4000)[::-1] / CARRIER, "rise strictly"),
])
def test_last_periods_garbled_record_fails(edges, message):
    with pytest.raises(ValueError, match=message):
        last_periods(edges, FM, 3)
