import math

import numpy as np
import pytest

from bugalo import model
from bugalo.model import figures, noise

PS = 1e-12
DEFAULT = model.Parameters()
PERIOD = DEFAULT.reference_period
PLACEHOLDER = noise.NoiseSources(1e9, {"ring": (2e-17, 1e-12)}, 0.5 * PS)


def octave_levels(sequence, hm1, starts=(1e5, 1e6, 1e7)):
    """Mean of S(f) f / hm1 over an octave from each start, from a Hann-windowed spectrum."""
    frequency, density = figures.spectrum(sequence, 1.0 / PERIOD)
    levels = []
    for start in starts:
        band = (frequency >= start) & (frequency < 2 * start)
        levels.append(float(np.mean(density[band] * frequency[band])) / hm1)
    return levels


# sequences

def test_white_fm_steps_and_detector_noise_have_their_variance():
    sources = noise.NoiseSources(1e9, {"ring": (2e-17, 0.0), "starving": (6e-17, 0.0)}, 0.5 * PS)
    drawn = noise.draw(sources, 1 << 17, PERIOD, 3)
    assert np.var(drawn["jitter"]) / (8e-17 * PERIOD / 2) == pytest.approx(1.0, rel=0.02)
    assert np.std(drawn["detector_noise"]) / PS == pytest.approx(0.5, rel=0.01)
    assert not np.any(drawn["frequency_noise"])

    doubled = noise.draw(sources, 1 << 17, PERIOD, 3, scale=2.0)
    assert np.var(doubled["jitter"]) / np.var(drawn["jitter"]) == pytest.approx(2.0, rel=1e-9)
    assert np.var(doubled["detector_noise"]) / np.var(drawn["detector_noise"]) == pytest.approx(2.0, rel=1e-9)


def test_flicker_fm_falls_as_one_over_f_at_its_level():
    sources = noise.NoiseSources(1e9, {"ring": (0.0, 1e-12)}, 0.0)
    drawn = noise.draw(sources, 1 << 18, PERIOD, 5)
    assert not np.any(drawn["jitter"]) and not np.any(drawn["detector_noise"])
    levels = octave_levels(drawn["frequency_noise"], 1e-12)
    assert all(0.85 < level < 1.15 for level in levels)

    frequency, density = figures.spectrum(drawn["frequency_noise"], 1.0 / PERIOD)
    band = (frequency > 1e5) & (frequency < 4e7)
    slope = np.polyfit(np.log(frequency[band]), np.log(density[band]), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.05)

    doubled = noise.draw(sources, 1 << 18, PERIOD, 5, scale=2.0)
    assert np.var(doubled["frequency_noise"]) / np.var(drawn["frequency_noise"]) == pytest.approx(2.0, rel=1e-9)


def test_draws_follow_the_seed_and_each_group_keeps_its_own():
    first = noise.draw(PLACEHOLDER, 4096, PERIOD, 3)
    again = noise.draw(PLACEHOLDER, 4096, PERIOD, 3)
    other = noise.draw(PLACEHOLDER, 4096, PERIOD, 4)
    for name in ("jitter", "frequency_noise", "detector_noise"):
        np.testing.assert_array_equal(first[name], again[name])
        assert not np.array_equal(first[name], other[name])

    # a silent group added beside the ring leaves the ring's draw as it was
    joined = noise.NoiseSources(1e9, {"ring": (2e-17, 1e-12), "mirror": (0.0, 0.0)}, 0.5 * PS)
    np.testing.assert_array_equal(noise.draw(joined, 4096, PERIOD, 3)["jitter"], first["jitter"])

    # two equal groups draw apart, so their sum has twice the variance, not four times
    twins = noise.NoiseSources(1e9, {"ring": (2e-17, 0.0), "starving": (2e-17, 0.0)}, 0.0)
    assert np.var(noise.draw(twins, 1 << 16, PERIOD, 3)["jitter"]) / (2e-17 * PERIOD) == pytest.approx(1.0, rel=0.03)


# phase noise

def test_phase_noise_at_known_points():
    sources = noise.NoiseSources(1e9, {"ring": (2e-17, 0.0), "mirror": (0.0, 1e-12)}, 0.0)
    curves = noise.phase_noise_dbc(sources, [1e4, 1e6])
    assert set(curves) == {"ring", "mirror", "total"}
    # 1e18 2e-17 / (2 1e12) is 1e-11, and 1e18 1e-12 / 1e4 / (2 1e8) is 5e-7
    assert curves["ring"][1] == pytest.approx(-110.0, abs=1e-9)
    assert curves["mirror"][0] == pytest.approx(10 * math.log10(5e-7), abs=1e-9)
    assert curves["total"][1] == pytest.approx(10 * math.log10(1e-11 + 5e-13), abs=1e-9)
    with pytest.raises(ValueError, match="offsets"):
        noise.phase_noise_dbc(sources, [0.0, 1e6])


def test_drawn_phase_follows_the_phase_noise_it_is_drawn_for():
    drawn = noise.draw(PLACEHOLDER, 1 << 18, PERIOD, 7)
    phase = 2 * math.pi * PLACEHOLDER.frequency_hz * np.cumsum(drawn["jitter"] + drawn["frequency_noise"] * PERIOD)
    frequency, density = figures.spectrum(phase, 1.0 / PERIOD)
    for offset in (1e5, 1e6, 1e7):
        band = frequency[(frequency >= offset) & (frequency < 1.25 * offset)]
        measured = density[(frequency >= offset) & (frequency < 1.25 * offset)] / 2
        expected = 10 ** (noise.phase_noise_dbc(PLACEHOLDER, band)["total"] / 10)
        # f^2 L(f) is flat enough over the band for a mean
        ratio = np.mean(measured * band ** 2) / np.mean(expected * band ** 2)
        assert 10 * math.log10(ratio) == pytest.approx(0.0, abs=1.0)


# garbled sources

@pytest.mark.parametrize("frequency, groups, detector, message", [
    (0.0, {"ring": (1e-17, 0.0)}, 0.0, "zero"),
    (1e9, {}, 0.0, "at least one group"),
    (1e9, [("ring", (1e-17, 0.0))], 0.0, "at least one group"),
    (1e9, {"ring": (-1e-17, 0.0)}, 0.0, "ring h0"),
    (1e9, {"ring": (1e-17, float("nan"))}, 0.0, "ring hm1"),
    (1e9, {"ring": ("1e-17", 0.0)}, 0.0, "not a number"),
    (1e9, {"ring": (1e-17,)}, 0.0, "not \\(h0, hm1\\)"),
    (1e9, {"ring": {"h0": 1e-17}}, 0.0, "not h0 and hm1"),
    (1e9, {"total": (1e-17, 0.0)}, 0.0, "not a name"),
    (1e9, {"ring": (1e-17, 0.0)}, -1e-12, "detector_s"),
    (1e9, {"ring": (1e-17, 0.0)}, None, "detector_s"),
])
def test_garbled_sources_fail(frequency, groups, detector, message):
    with pytest.raises(ValueError, match=message):
        noise.NoiseSources(frequency, groups, detector)


def test_sources_read_back_from_their_record_and_a_garbled_one_fails():
    assert noise.NoiseSources.from_record(PLACEHOLDER.to_record()) == PLACEHOLDER
    record = PLACEHOLDER.to_record()
    del record["detector_s"]
    with pytest.raises(ValueError, match="garbled"):
        noise.NoiseSources.from_record(record)
    with pytest.raises(ValueError, match="not a count"):
        noise.draw(PLACEHOLDER, 1.5, PERIOD, 3)
    with pytest.raises(ValueError, match="not NoiseSources"):
        noise.draw(PLACEHOLDER.to_record(), 100, PERIOD, 3)


# jitter through the loop

def sine_jitter(amplitude, bin_, record):
    """Timing steps that put amplitude sin(2 pi bin k / record) on the DCO from the start of the lock wait."""
    cycles = figures.START_CYCLES + figures.SETTLED + record
    index = np.arange(cycles + 1) - figures.START_CYCLES
    phase = np.where(index >= 0, amplitude * np.sin(2 * np.pi * bin_ / record * index), 0.0)
    return np.diff(phase)


def test_rj_of_a_sine_far_above_and_far_below_the_loop():
    record = 1 << 16
    # 37.4 MHz, where the loop barely answers, and 20 kHz, which it tracks
    fast, fast_tone = model.rj_ps(DEFAULT, sine_jitter(100 * PS, 24500, record), record=record)
    assert fast == pytest.approx(100 / math.sqrt(2), rel=0.05)
    assert fast_tone == pytest.approx(100 / math.sqrt(2), rel=0.05)
    slow, _ = model.rj_ps(DEFAULT, sine_jitter(100 * PS, 13, record), record=record)
    assert slow < 25.0


def test_noise_figures_and_the_line_delay_record():
    values, details = model.noise_figures(DEFAULT, PLACEHOLDER)
    assert set(values) == {"rj_ps", "rj_tone_ps", "bandwidth_mhz"}
    assert 0 < values["rj_ps"] <= values["rj_tone_ps"]
    assert noise.NoiseSources.from_record(details) == PLACEHOLDER
    assert details["loop"]["in_lock_cycles"] == figures.NOISE_RECORD >= figures.MIN_IN_LOCK

    # the same draw through bandwidth_mhz gives the same figure
    bandwidth, _ = model.bandwidth_mhz(DEFAULT, sources=PLACEHOLDER)
    assert bandwidth == values["bandwidth_mhz"]

    # more noise flattens the detector's gain
    half, double = details["scaled"]
    assert (half["scale"], double["scale"]) == (0.5, 2.0)
    assert half["bandwidth_mhz"] > values["bandwidth_mhz"] > double["bandwidth_mhz"]

    rows = {row["line_delay"]: row for row in details["line_delays"]}
    assert sorted(rows) == [0.0, 0.25, 0.5, 0.75]
    assert rows[DEFAULT.line_delay]["rj_ps"] == values["rj_ps"]
    assert rows[0.0]["bandwidth_mhz"] > 1.1 * rows[0.5]["bandwidth_mhz"] > 1.1 * rows[0.75]["bandwidth_mhz"]
    assert rows[0.0]["bandwidth_mhz"] > rows[0.25]["bandwidth_mhz"] > rows[0.75]["bandwidth_mhz"]
    assert rows[0.0]["tie_pp_ps"] < rows[0.5]["tie_pp_ps"] < rows[0.75]["tie_pp_ps"]


def test_noise_runs_need_enough_cycles_in_lock():
    with pytest.raises(ValueError, match="fewer than"):
        model.bandwidth_mhz(DEFAULT, sources=PLACEHOLDER, cycles=50000)
    with pytest.raises(ValueError, match="not NoiseSources"):
        model.noise_figures(DEFAULT, PLACEHOLDER.to_record())


# tabulated spectra

LOWPASS = ([1e3, 1e5, 1e6, 1e7, 1e8], [1e-14, 1e-14, 5e-15, 1e-16, 1e-18])


def test_tabulated_spectrum_is_read_log_log_and_extended_past_its_ends():
    table = noise.checked_spectra({"dac": LOWPASS})["dac"]
    assert noise.spectrum_at(table, [1e5])[0] == pytest.approx(1e-14)
    # halfway in log between 1e6 and 1e7 is the geometric mean
    assert noise.spectrum_at(table, [10 ** 6.5])[0] == pytest.approx(math.sqrt(5e-15 * 1e-16))
    assert noise.spectrum_at(table, [1e2])[0] == pytest.approx(1e-13)
    assert noise.spectrum_at(table, [1e9])[0] == pytest.approx(1e-20)


def test_drawn_tabulated_spectrum_has_its_density():
    flat = noise.NoiseSources(1e9, {"ring": (0.0, 0.0)}, 0.0, {"dac": ([1e3, 1e8], [4e-17, 4e-17])})
    drawn = noise.draw(flat, 1 << 17, PERIOD, 3)
    # a flat one-sided density up to half the rate has variance density times half the rate
    assert np.var(drawn["frequency_noise"]) / (4e-17 * 0.5 / PERIOD) == pytest.approx(1.0, rel=0.03)
    doubled = noise.draw(flat, 1 << 17, PERIOD, 3, scale=2.0)
    assert np.var(doubled["frequency_noise"]) / np.var(drawn["frequency_noise"]) == pytest.approx(2.0, rel=1e-9)

    falling = noise.NoiseSources(1e9, {"ring": (0.0, 0.0)}, 0.0, {"dac": LOWPASS})
    frequency, density = figures.spectrum(noise.draw(falling, 1 << 18, PERIOD, 5)["frequency_noise"], 1 / PERIOD)
    low = (frequency > 2e4) & (frequency < 8e4)
    high = (frequency > 1e7) & (frequency < 1.5e7)
    assert np.mean(density[low]) / 1e-14 == pytest.approx(1.0, rel=0.2)
    expected = noise.spectrum_at(noise.checked_spectra({"dac": LOWPASS})["dac"], frequency[high])
    assert np.mean(density[high]) / np.mean(expected) == pytest.approx(1.0, rel=0.2)
    assert np.mean(density[high]) < 1e-2 * np.mean(density[low])


def test_phase_noise_of_a_tabulated_spectrum_and_the_total():
    sources = noise.NoiseSources(1e9, {"ring": (2e-17, 0.0)}, 0.0, {"dac": LOWPASS})
    curves = noise.phase_noise_dbc(sources, [1e5, 1e6])
    # 1e18 1e-14 / (2 1e10) is 5e-7
    assert curves["dac"][0] == pytest.approx(10 * math.log10(5e-7), abs=1e-9)
    assert curves["total"][1] == pytest.approx(10 * math.log10(1e-11 + 1e18 * 5e-15 / 2e12), abs=1e-9)
    record = sources.to_record()
    again = noise.NoiseSources.from_record(record)
    np.testing.assert_array_equal(again.spectra["dac"][1], LOWPASS[1])


@pytest.mark.parametrize("table", [
    ([1e3], [1e-14]),
    ([1e5, 1e3], [1e-14, 1e-14]),
    ([1e3, 1e5], [1e-14, -1e-14]),
    ([1e3, 1e5], [1e-14, float("nan")]),
    {"frequency_hz": [1e3, 1e5]},
    "flat",
])
def test_garbled_spectrum_raises(table):
    with pytest.raises(ValueError):
        noise.NoiseSources(1e9, {"ring": (0.0, 0.0)}, 0.0, {"dac": table})


def test_a_name_cannot_be_both_a_group_and_a_spectrum():
    with pytest.raises(ValueError, match="both"):
        noise.NoiseSources(1e9, {"dac": (0.0, 0.0)}, 0.0, {"dac": LOWPASS})


def test_jitter_transfer_with_drawn_noise_passes_slow_modulation():
    frequencies, transfer = figures.jitter_transfer(DEFAULT, amplitudes_ps=(50,), frequencies_hz=(1e6, 20e6),
                                                    sources=PLACEHOLDER)
    assert abs(transfer[50][0]) < 1.5
    assert transfer[50][1] < -3.0
