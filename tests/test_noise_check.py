import math

import numpy as np
import pytest

from bugalo import noise_check

PERIOD = 1e-9


def walk_edges(step_sigma, count=40000, seed=3):
    generator = np.random.default_rng(seed)
    return PERIOD * np.arange(count) + np.cumsum(generator.normal(0.0, step_sigma, count))


def test_random_walk_grows_with_the_root_of_the_cycles():
    sigma = noise_check.accumulated_jitter(walk_edges(1e-12), (1, 10, 100))
    expected = 1e-12 * np.sqrt([1, 10, 100])
    assert np.allclose(sigma, expected, rtol=0.1)


def test_twice_the_step_gives_twice_the_sigma():
    small = noise_check.accumulated_jitter(walk_edges(1e-12), (1, 10))
    large = noise_check.accumulated_jitter(walk_edges(2e-12), (1, 10))
    assert np.allclose(large / small, 2.0, rtol=1e-9)


def test_white_edge_scatter_does_not_grow():
    generator = np.random.default_rng(5)
    edges = PERIOD * np.arange(20000) + generator.normal(0.0, 1e-12, 20000)
    sigma = noise_check.accumulated_jitter(edges, (1, 100))
    assert sigma == pytest.approx([math.sqrt(2) * 1e-12] * 2, rel=0.05)


def test_a_frequency_offset_is_not_jitter():
    sigma = noise_check.accumulated_jitter(1.01 * walk_edges(1e-12), (1, 10))
    assert sigma == pytest.approx(1.01e-12 * np.sqrt([1, 10]), rel=0.1)


@pytest.mark.parametrize("edges", [
    np.arange(100) * PERIOD,
    np.append(np.arange(1000) * PERIOD, np.nan),
    np.arange(1000)[::-1] * PERIOD,
    np.delete(np.arange(1000) * PERIOD, 500),
    np.sort(np.append(np.arange(1000) * PERIOD, 500.5 * PERIOD)),
    np.ones((2, 1000)),
])
def test_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        noise_check.accumulated_jitter(edges, (1, 100))


def test_counts_must_be_positive():
    with pytest.raises(ValueError):
        noise_check.accumulated_jitter(walk_edges(1e-12, 2000), (0, 10))


def test_flicker_sequence_falls_one_decade_a_decade():
    generator = np.random.default_rng(11)
    sequence = noise_check.flicker_sequence(2 ** 16, 1e-9, 1e-14, generator)
    assert noise_check.spectral_slope(sequence, 1e-9) == pytest.approx(-1.0, abs=0.1)


def test_flicker_sequence_carries_its_coefficient():
    # the power between f1 and f2 of K / f is K ln(f2 / f1)
    step, count, coefficient = 1e-9, 2 ** 16, 1e-14
    levels = []
    for seed in range(8):
        sequence = noise_check.flicker_sequence(count, step, coefficient, np.random.default_rng(seed))
        spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 * step / count
        frequency = np.fft.rfftfreq(count, step)
        band = (frequency > 1e6) & (frequency < 1e8)
        levels.append(np.mean(spectrum[band] * frequency[band]))
    assert np.mean(levels) == pytest.approx(coefficient, rel=0.1)


def test_white_sequence_has_no_slope():
    sequence = np.random.default_rng(2).standard_normal(2 ** 14)
    assert noise_check.spectral_slope(sequence, 1e-9) == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("sequence", [np.ones(10), np.append(np.ones(100), np.inf), np.ones((2, 100))])
def test_garbled_sequence_raises(sequence):
    with pytest.raises(ValueError):
        noise_check.spectral_slope(sequence, 1e-9)


def isf(values):
    phase = np.arange(8) / 8
    return {"period_s": PERIOD, "frequency_hz": 1 / PERIOD, "phase": list(phase),
            **{node: list(values) for node in noise_check.NODES}}


def test_white_variance_follows_the_isf_square_mean():
    # h = +-1000 s/C over the cycle, S = 1e-21 A^2/Hz on each of three nodes
    means = noise_check.isf_means(isf([1000.0, -1000.0] * 4))
    densities = {node: {"thermal": 1e-21, "flicker": 0.0} for node in noise_check.NODES}
    variance = noise_check.white_variance([1, 100], PERIOD, means, densities, scale=10.0)
    assert variance == pytest.approx(10.0 * PERIOD * np.array([1, 100]) * 3 * 1e6 * 1e-21 / 2)
    assert means["ring1"]["mean"] == pytest.approx(0.0, abs=1e-9)


def test_cycle_mean_wraps_the_period():
    phase = [0.0, 0.25, 0.5, 0.75]
    assert noise_check.cycle_mean(phase, [0.0, 1.0, 0.0, -1.0]) == pytest.approx(0.0)
    assert noise_check.cycle_mean(phase, [2.0, 2.0, 2.0, 2.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("phase, values", [
    ([0.0, 0.5, 0.25, 0.75], [1, 2, 3, 4]),
    ([0.0, 0.25, 0.5, 1.0], [1, 2, 3, 4]),
    ([0.0, 0.25, 0.5, 0.75], [1, 2, np.nan, 4]),
    ([0.0, 0.5], [1, 2]),
])
def test_garbled_isf_raises(phase, values):
    with pytest.raises(ValueError):
        noise_check.cycle_mean(phase, values)


def test_isf_without_a_node_raises():
    broken = isf([1.0] * 8)
    del broken["ring2"]
    with pytest.raises(ValueError):
        noise_check.isf_means(broken)


def test_flicker_variance_follows_the_mean_isf():
    generator = np.random.default_rng(4)
    step = 1e-9
    current = {node: noise_check.flicker_sequence(4096, step, 1e-12, generator) for node in noise_check.NODES}
    edges = PERIOD * np.arange(3000)
    one = noise_check.flicker_variance([10], PERIOD, noise_check.isf_means(isf([100.0] * 8)), current, edges)
    two = noise_check.flicker_variance([10], PERIOD, noise_check.isf_means(isf([200.0] * 8)), current, edges)
    assert two == pytest.approx(4 * one)
    assert one[0] > 0


def test_noise_lines_scale_the_white_source_power():
    densities = {node: {"thermal": 1e-21, "flicker": 1e-15} for node in noise_check.NODES}
    lines, flicker = noise_check.noise_lines(7, densities, 100.0, 50e-9)
    white = [line for line in lines if line.startswith("iwhite_ring1 ")]
    assert len(white) == 1
    sigma = float(white[0].split()[-2])
    assert sigma == pytest.approx(math.sqrt(100.0 * 1e-21 / (2 * noise_check.WHITE_STEP)), rel=1e-5)
    again, _ = noise_check.noise_lines(7, densities, 100.0, 50e-9)
    assert again == lines
    assert set(flicker) == set(noise_check.NODES)
    assert not np.allclose(flicker["ring1"], flicker["ring2"])


def test_standard_error_matches_synthetic_walks():
    generator = np.random.default_rng(8)
    ratios = [noise_check.accumulated_jitter(PERIOD * np.arange(3200) + np.cumsum(generator.normal(0, 1e-12, 3200)),
                                             (10,))[0] / (1e-12 * math.sqrt(10)) for _ in range(200)]
    assert np.std(ratios) == pytest.approx(noise_check.standard_error(10, 3200), rel=0.25)
    with pytest.raises(ValueError):
        noise_check.standard_error(100, 100)


def synthetic_runs(step_sigma, scale, count=20000):
    densities = {node: {"thermal": 1e-21, "flicker": 0.0} for node in noise_check.NODES}
    flicker = {node: np.zeros(count + 10) for node in noise_check.NODES}
    generator = np.random.default_rng(9)
    floor = {"edges": PERIOD * np.arange(count) + generator.normal(0.0, 1e-14, count)}
    noisy = {"edges": walk_edges(step_sigma * math.sqrt(scale), count), "flicker": flicker}
    return noisy, floor, densities


def test_compare_passes_the_predicted_walk_and_misses_twice_it():
    # h = +-1000 s/C on three nodes at 1e-21 A^2/Hz: 1.5e-24 s^2 a cycle
    predicted = math.sqrt(PERIOD * 3 * 1e6 * 1e-21 / 2)
    shape = isf([1000.0, -1000.0] * 4)
    noisy, floor, densities = synthetic_runs(predicted, 10.0)
    rows = noise_check.compare(noisy, floor, shape, densities, scale=10.0)
    assert [row["verdict"] for row in rows] == ["pass"] * 3
    assert rows[0]["unscaled_predicted"] == pytest.approx(predicted)
    assert rows[0]["unscaled_measured"] == pytest.approx(predicted, rel=0.05)
    noisy, floor, densities = synthetic_runs(2 * predicted, 10.0)
    rows = noise_check.compare(noisy, floor, shape, densities, scale=10.0)
    assert all(row["verdict"] == "miss" and row["ratio"] > 1.5 for row in rows)


def white_record(sigma, draws, stop):
    generator = np.random.default_rng(12)
    steps = int(stop / noise_check.WHITE_STEP)
    values = np.repeat(generator.normal(0.0, sigma, draws), int(np.ceil(4 * steps / draws)))[:4 * steps]
    return {name: values for name in noise_check.white_vectors()}


def test_white_sources_that_stopped_drawing_fail():
    densities = {node: {"thermal": 1e-21, "flicker": 0.0} for node in noise_check.NODES}
    stop = 20e-9
    sigma = math.sqrt(1e-21 / (2 * noise_check.WHITE_STEP))
    steps = int(stop / noise_check.WHITE_STEP)
    noise_check.check_white(white_record(sigma, steps, stop), densities, 1.0, stop)
    with pytest.raises(noise_check.spice.SimulationError):
        noise_check.check_white(white_record(sigma, 7, stop), densities, 1.0, stop)
    with pytest.raises(noise_check.spice.SimulationError):
        noise_check.check_white(white_record(2 * sigma, steps, stop), densities, 1.0, stop)


def test_flicker_points_fall_between_white_breakpoints():
    times = noise_check.flicker_times(100) / noise_check.WHITE_STEP
    assert np.allclose(times - np.floor(times), 0.5)
