import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bugalo.measure import (
    correction_ps,
    counts_between,
    duty,
    edges,
    first_edge_offset,
    frequency_error_pct,
    lock_cycles,
    mean_frequency,
    pattern_tie_pp,
    period_spread,
    phase_error,
    read_wrdata,
    settle_error_pct,
    settle_time,
    step_time_constant,
    tie_pp,
    time_mean,
)

NGSPICE = "/usr/local/bin/ngspice"
CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
REF_PERIOD = 10 * NS


def write(path, text):
    path.write_text(text)
    return str(path)


# read_wrdata

def test_read_single_scale_with_names(tmp_path):
    path = write(tmp_path / "w.txt",
                 " time v(ref) v(fb)\n"
                 " 0.0e+00 0.0 1.8\n"
                 " 1.0e-12 0.9 1.7\n"
                 " 2.5e-12 1.8 0.1\n")
    data = read_wrdata(path, ["v(ref)", "v(fb)"])
    assert set(data) == {"time", "v(ref)", "v(fb)"}
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2.5e-12])
    np.testing.assert_array_equal(data["v(ref)"], [0.0, 0.9, 1.8])
    np.testing.assert_array_equal(data["v(fb)"], [1.8, 1.7, 0.1])


def test_read_default_pairs(tmp_path):
    path = write(tmp_path / "w.txt",
                 " 0.0e+00 0.0 0.0e+00 1.8\n"
                 " 1.0e-12 0.9 1.0e-12 1.7\n"
                 "\n"
                 " 2.5e-12 1.8 2.5e-12 0.1\n")
    data = read_wrdata(path, ["v(ref)", "v(fb)"])
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2.5e-12])
    np.testing.assert_array_equal(data["v(ref)"], [0.0, 0.9, 1.8])
    np.testing.assert_array_equal(data["v(fb)"], [1.8, 1.7, 0.1])


def test_read_pairs_with_names(tmp_path):
    path = write(tmp_path / "w.txt",
                 " time v(ref) time v(fb)\n"
                 " 0.0e+00 0.0 0.0e+00 1.8\n"
                 " 1.0e-12 0.9 1.0e-12 1.7\n")
    data = read_wrdata(path, ["V(REF)", "V(FB)"])
    np.testing.assert_array_equal(data["V(FB)"], [1.8, 1.7])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(ref) v(fb)\n", "header only"),
    (" time v(fb) v(ref)\n 0 1 2\n 1e-12 1 2\n", "header"),
    (" 0 1 2\n 1e-12 1 2\n 2e-12 1 x2\n", "line 3"),
    (" 0 1 2\n 1e-12 1.0.0 2\n", "line 2"),
    (" 0 1 2\n 1e-12 1 2\n 2e-12 1\n", "line 3 has 2 columns"),
    (" 0 1 2\n 1e-12 1 2 3\n", "line 2 has 4 columns"),
    (" 0 1 2 3 4\n", "5 columns"),
    (" 0 1\n", "2 columns"),
    (" 0 1 2\n 1e-12 nan 2\n", "non-finite"),
    (" 0 1 2\n 1e-12 1 2\n 1e-12 1 2\n", "does not increase"),
    (" 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n", "line 3"),
    (" 0 1 0 2\n 1e-12 1 2e-12 2\n", "time column"),
])
def test_read_rejects(tmp_path, text, message):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["v(ref)", "v(fb)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(str(tmp_path / "absent.txt"), ["v(ref)"])


def test_read_real_ngspice_run(tmp_path):
    assert os.access(NGSPICE, os.X_OK), f"{NGSPICE} is required for this test"
    deck = tmp_path / "wrdata_delay.cir"
    shutil.copy(CASES / "wrdata_delay.cir", deck)
    run = subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    names = ["v(near)", "v(far)"]
    single = read_wrdata(str(tmp_path / "single.txt"), names)
    pairs = read_wrdata(str(tmp_path / "pairs.txt"), names)
    for key in ["time"] + names:
        np.testing.assert_array_equal(single[key], pairs[key])
    assert single["time"][-1] == pytest.approx(7 * NS, rel=1e-6)
    assert single["v(near)"].max() == pytest.approx(0.9, abs=1e-3)

    near = edges(single["time"], single["v(near)"], 0.45)
    far = edges(single["time"], single["v(far)"], 0.45)
    np.testing.assert_allclose(far - near, 123 * PS, atol=0.5 * PS)
    _, error = phase_error(near, far)
    np.testing.assert_allclose(error, 123 * PS, atol=0.5 * PS)


# edges

def sawtooth():
    # slow rise over 800 ps, fast fall over 200 ps, period 1 ns
    t = np.arange(0, 3001) * PS
    phase = (t / NS) % 1.0
    v = np.where(phase < 0.8, phase / 0.8, (1.0 - phase) / 0.2)
    return t, v


def test_edges_rising_and_falling():
    t, v = sawtooth()
    rise = edges(t, v, 0.25, rising=True)
    fall = edges(t, v, 0.25, rising=False)
    np.testing.assert_allclose(rise, np.array([0.2, 1.2, 2.2]) * NS, atol=1e-3 * PS)
    np.testing.assert_allclose(fall, np.array([0.95, 1.95, 2.95]) * NS, atol=1e-3 * PS)


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, 0.2, 1.0, 1.0])
    assert edges(t, v, 0.6)[0] == pytest.approx(15 * PS)
    assert edges(t, v, 0.2)[0] == pytest.approx(10 * PS)


@pytest.mark.parametrize("t, v, rising, message", [
    ([0, 1, 2], [0, 0.2, 0.3], True, "no rising"),
    ([0, 1, 2], [0, 1, 1], False, "no falling"),
    ([0, 1, 2], [0, 1], True, "equal in length"),
    ([0, 2, 1], [0, 1, 0], True, "does not increase"),
])
def test_edges_rejects(t, v, rising, message):
    with pytest.raises(ValueError, match=message):
        edges(np.array(t, dtype=float), np.array(v, dtype=float), 0.5, rising=rising)


# phase_error

def test_phase_error_late_fb_is_positive():
    ref = np.arange(50) * REF_PERIOD
    t_ref, error = phase_error(ref, ref + 123 * PS)
    np.testing.assert_allclose(error, 123 * PS, atol=1e-6 * PS)
    # no fb edge precedes the first reference edge
    np.testing.assert_array_equal(t_ref, ref[1:])


def test_phase_error_early_fb_is_negative():
    ref = np.arange(50) * REF_PERIOD
    t_ref, error = phase_error(ref, ref - 123 * PS)
    np.testing.assert_allclose(error, -123 * PS, atol=1e-6 * PS)
    np.testing.assert_array_equal(t_ref, ref[:-1])


def test_phase_error_follows_each_cycle():
    ref = np.arange(40) * REF_PERIOD
    wander = np.linspace(-3, 4, 40) * NS
    t_ref, error = phase_error(ref, ref + wander)
    expected = dict(zip(ref, wander))
    np.testing.assert_allclose(error, [expected[t] for t in t_ref], atol=1e-6 * PS)
    assert t_ref.size >= 36


def test_phase_error_skips_far_edges():
    ref = np.arange(20) * REF_PERIOD
    fb = ref[::2] + 100 * PS
    t_ref, error = phase_error(ref, fb)
    np.testing.assert_array_equal(t_ref, ref[2::2])
    np.testing.assert_allclose(error, 100 * PS, atol=1e-6 * PS)


def test_phase_error_rejects():
    ref = np.arange(10) * REF_PERIOD
    with pytest.raises(ValueError):
        phase_error(ref, np.array([1 * NS]))
    with pytest.raises(ValueError):
        phase_error(ref, np.array([200, 300]) * NS)
    with pytest.raises(ValueError):
        phase_error(ref[::-1], ref)


# lock_cycles

def staircase():
    return np.concatenate([np.full(20, 80.0), [-300.0], np.full(40, 45.0), np.zeros(30)]) * PS


def test_lock_cycles_takes_the_largest_count():
    error = staircase()
    flags = np.ones(error.size, dtype=bool)
    # the band test fails for 31..44 cycles and passes again from 45 to 70
    assert lock_cycles(error, flags) == 70
    assert lock_cycles(error, flags, band=15e-12) == 30


def test_lock_cycles_stops_at_lock_low():
    error = staircase()
    flags = np.ones(error.size, dtype=bool)
    flags[-26] = False
    assert lock_cycles(error, flags) == 25
    flags[-1] = False
    assert lock_cycles(error, flags) == 0


def test_lock_cycles_sampled_voltage():
    error = staircase()
    volts = np.full(error.size, 1.8)
    volts[-51] = 0.6
    assert lock_cycles(error, volts, threshold=0.9) == 50


def test_lock_cycles_rejects_mismatch():
    with pytest.raises(ValueError):
        lock_cycles(np.zeros(10), np.ones(9, dtype=bool))


# tie_pp

def test_tie_pp_of_known_sinusoid():
    index = np.arange(-600, 601)
    tie = 18.5 * PS * np.cos(2 * np.pi * index / 40)
    clock = 2000 * NS + index * 1.0007 * NS + tie
    wild = np.array([clock[0] - 5 * NS, clock[-1] + 5 * NS]) + 400 * PS
    window = (clock[0] - 1 * PS, clock[-1] + 1 * PS)
    assert tie_pp(np.sort(np.concatenate([clock, wild])), window) == pytest.approx(37 * PS, abs=0.01 * PS)


def test_tie_pp_of_clean_clock_is_zero():
    clock = 5 * NS + np.arange(1000) * 0.9 * NS
    assert tie_pp(clock, (0, 1)) < 1e-3 * PS


def test_tie_pp_rejects_sparse_window():
    clock = np.arange(100) * NS
    with pytest.raises(ValueError):
        tie_pp(clock, (10.5 * NS, 12.5 * NS))
    with pytest.raises(ValueError):
        tie_pp(clock, (20 * NS, 10 * NS))


# pattern_tie_pp

def triangle_clock(step, cycles=64, period=1.0 * NS, start=3 * NS):
    """Edges whose periods run step long for 8 cycles and step short for 8, a TIE of 8 steps peak to peak."""
    periods = period + step * np.where(np.arange(cycles) % 16 < 8, 1.0, -1.0)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_pattern_tie_pp_of_a_triangle_pattern():
    clock = triangle_clock(0.25 * PS)
    assert pattern_tie_pp(clock, clock[0], 32) == pytest.approx(2.0 * PS, rel=1e-6)
    assert pattern_tie_pp(triangle_clock(-0.5 * PS), 0.0, 32) == pytest.approx(4.0 * PS, rel=1e-6)


def test_pattern_tie_pp_takes_exactly_the_cycles_from_start():
    clock = triangle_clock(0.25 * PS)
    late = clock.copy()
    late[34:] += 50 * PS
    early = np.concatenate([[clock[0] - 7 * NS], clock])
    assert pattern_tie_pp(late, clock[0], 32) == pytest.approx(2.0 * PS, rel=1e-6)
    assert pattern_tie_pp(early, clock[0], 32) == pytest.approx(2.0 * PS, rel=1e-6)
    assert pattern_tie_pp(late, clock[0], 34) > 20 * PS


def test_pattern_tie_pp_detrends_the_mean_period():
    slow = triangle_clock(0.25 * PS, period=1.003 * NS)
    assert pattern_tie_pp(slow, slow[0], 32) == pytest.approx(2.0 * PS, rel=1e-6)


def test_pattern_tie_pp_rejects_a_short_or_garbled_record():
    clock = triangle_clock(0.25 * PS, cycles=20)
    with pytest.raises(ValueError):
        pattern_tie_pp(clock, clock[0], 32)
    with pytest.raises(ValueError):
        pattern_tie_pp(clock[::-1], clock[0], 16)
    with pytest.raises(ValueError):
        pattern_tie_pp(clock, clock[0], 12.5)
    with pytest.raises(ValueError):
        pattern_tie_pp(clock, clock[-1] + NS, 2)


# period_spread

@pytest.mark.parametrize("first", [1.0, 1.2])
def test_period_spread_of_alternating_periods(first):
    second = 2.2 - first
    periods = np.tile([first, second], 10) * NS
    spread = period_spread(np.concatenate([[0.0], np.cumsum(periods)]))
    assert spread["rms"] == pytest.approx(0.1 * NS, rel=1e-9)
    assert spread["low"] == pytest.approx(1.0 * NS, rel=1e-9)
    assert spread["high"] == pytest.approx(1.2 * NS, rel=1e-9)


def test_period_spread_rejects_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        period_spread([0.0, 1.0 * NS])
    with pytest.raises(ValueError):
        period_spread([0.0, 2.0 * NS, 1.0 * NS, 3.0 * NS])


# settle_time

def step_response(sign=1.0, offset=15 * PS):
    before = np.zeros(100)
    ramp = 200 * PS * (1 - np.arange(51) / 50)
    after = np.zeros(149)
    error = np.concatenate([before, sign * ramp, after]) + offset
    dither = 10 * PS * (-1.0) ** np.arange(error.size)
    return error + dither


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_known_ramp(sign):
    # the window ending 50 cycles after the step averages 18 ps off final, the one before 22 ps
    assert settle_time(step_response(sign), 100) == 50


def test_settle_time_measures_from_final_mean():
    assert settle_time(step_response(offset=-40 * PS), 100) == 50


def test_settle_time_without_disturbance_is_zero():
    assert settle_time(step_response() * 0.0, 100) == 0


def test_settle_time_rejects():
    drifting = np.linspace(0, 500, 300) * PS
    with pytest.raises(ValueError, match="does not settle"):
        settle_time(drifting, 100)
    late = np.concatenate([np.full(285, 200 * PS), np.zeros(15)])
    with pytest.raises(ValueError, match="does not settle"):
        settle_time(late, 100)
    with pytest.raises(ValueError):
        settle_time(np.zeros(50), 60)
    with pytest.raises(ValueError):
        settle_time(np.zeros(50), 40)


# settle_error_pct

@pytest.mark.parametrize("model, transistor, expected", [
    ((50, 30), (30, 50), 200 / 3),
    ((30, 50), (50, 30), 200 / 3),
    ((30, 55), (30, 50), 10.0),
    ((55, 30), (50, 30), 10.0),
    ((45, 30), (50, 30), 10.0),
])
def test_settle_error_pct_takes_the_worse_step(model, transistor, expected):
    assert settle_error_pct(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [
    ((30, 50), (30,)),
    ((), ()),
    ((30,), (0,)),
])
def test_settle_error_pct_rejects(model, transistor):
    with pytest.raises(ValueError):
        settle_error_pct(model, transistor)


# duty

def test_duty_of_asymmetric_clock():
    # 100 ps rise, 390 ps flat top, 20 ps fall: 450 ps above mid-rail per 1 ns
    corner = np.array([0, 100, 490, 510, 1000]) * PS
    level = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    t = np.arange(0, 20001) * 0.5 * PS
    v = np.interp(t % NS, corner, level)
    assert duty(t, v, 0.9) == pytest.approx(45.0, abs=0.01)


def test_duty_rejects_single_cycle():
    t = np.arange(0, 1500) * PS
    v = np.where((t > 100 * PS) & (t < 600 * PS), 1.8, 0.0)
    with pytest.raises(ValueError):
        duty(t, v, 0.9)


# first_edge_offset

def test_first_edge_offset_sign():
    ref = np.arange(100) * REF_PERIOD
    stray = np.array([123.0, 377.7]) * NS
    late = np.concatenate([stray, ref[52:] + 123 * PS])
    early = np.concatenate([stray, ref[53:] - 123 * PS])
    assert first_edge_offset(ref, late, 500 * NS) == pytest.approx(123 * PS, abs=1e-3 * PS)
    assert first_edge_offset(ref, early, 500 * NS) == pytest.approx(-123 * PS, abs=1e-3 * PS)


def test_first_edge_offset_rejects():
    ref = np.arange(10) * REF_PERIOD
    with pytest.raises(ValueError):
        first_edge_offset(ref, ref, 200 * NS)
    with pytest.raises(ValueError):
        first_edge_offset(np.array([]), ref, 0.0)


# mean_frequency, frequency_error_pct

def test_mean_frequency_counts_whole_cycles():
    rising = np.arange(0, 41) * 1.0004 * NS
    assert mean_frequency(rising, (5 * NS, 30 * NS)) == pytest.approx(1 / 1.0004e-9, rel=1e-9)


def patterned_edges(count, offset=0):
    """Rising edges whose periods repeat every 16 cycles: alternating 998 and 1002 ps, one 1006 ps slip."""
    pattern = np.array([998.0, 1002.0] * 7 + [998.0, 1006.0]) * 1e-12
    periods = np.resize(np.roll(pattern, offset), count - 1)
    return np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("offset", [0, 3, 8, 13])
def test_mean_frequency_whole_patterns_read_alike(offset):
    rising = patterned_edges(60, offset)
    expected = 16 / (16 * 1000.25e-12)
    for start in (2 * NS, 7.3 * NS, 11.9 * NS):
        assert mean_frequency(rising, (start, start + 23 * NS), pattern=16) == pytest.approx(expected, rel=1e-9)


def test_mean_frequency_partial_pattern_is_biased():
    # eleven cycles of the same record read 0.02 % away, which the pattern removes
    rising = patterned_edges(60)
    whole = mean_frequency(rising, (20 * NS, 45 * NS), pattern=16)
    partial = mean_frequency(rising, (20 * NS, 31.1 * NS))
    assert abs(partial / whole - 1) > 1e-4


def test_mean_frequency_uses_the_last_cycles():
    # a ring still slowing down: the later pattern sets the figure
    periods = np.concatenate([np.full(16, 0.990e-9), np.full(16, 1.000e-9)])
    rising = np.concatenate([[0.0], np.cumsum(periods)])
    window = (rising[8] - 1e-12, rising[-1] + 1e-12)
    assert mean_frequency(rising, window, pattern=16) == pytest.approx(1e9, rel=1e-9)
    assert mean_frequency(rising, window) == pytest.approx(24 / (8 * 0.990e-9 + 16e-9), rel=1e-9)


def test_mean_frequency_rejects_short_window_for_pattern():
    rising = np.arange(0, 30) * NS
    with pytest.raises(ValueError, match="need at least 17"):
        mean_frequency(rising, (0, 15.5 * NS), pattern=16)
    with pytest.raises(ValueError, match="not a whole number"):
        mean_frequency(rising, (0, 25 * NS), pattern=1.5)


def test_frequency_error_sign_and_size():
    fast = np.arange(0, 30) * 0.999 * NS
    slow = np.arange(0, 30) * 1.001 * NS
    assert frequency_error_pct(fast, (0, 29 * NS), 1e9) == pytest.approx(0.1001, abs=1e-4)
    assert frequency_error_pct(slow, (0, 30 * NS), 1e9) == pytest.approx(-0.0999, abs=1e-4)


@pytest.mark.parametrize("rising, window, target, message", [
    (np.arange(5) * NS, (3 * NS, 2 * NS), 1e9, "empty window"),
    (np.arange(5) * NS, (3.5 * NS, 4.5 * NS), 1e9, "need at least 3"),
    (np.array([0, 2, 1, 3]) * NS, (0, 4 * NS), 1e9, "must increase"),
    (np.arange(5) * NS, (0, 5 * NS), 0.0, "not positive"),
])
def test_frequency_error_rejects(rising, window, target, message):
    with pytest.raises(ValueError, match=message):
        frequency_error_pct(rising, window, target)


# counts_between, correction_ps

def test_counts_between_finds_a_short_period():
    fast = np.arange(0, 60) * NS + 0.3 * NS
    slow = np.array([0, 10, 19, 29, 39]) * NS + 0.5 * NS
    assert list(counts_between(fast, slow)) == [10, 9, 10, 10]


def test_counts_between_rejects():
    with pytest.raises(ValueError, match="two slow edges"):
        counts_between(np.arange(5) * NS, np.array([1 * NS]))
    with pytest.raises(ValueError, match="do not span"):
        counts_between(np.arange(5) * NS, np.array([1, 8]) * NS)
    with pytest.raises(ValueError, match="must increase"):
        counts_between(np.array([0, 2, 1, 3]) * NS, np.array([0.5, 2.5]) * NS)


@pytest.mark.parametrize("error, expected", [
    ([100, 90, 80, 70], 30.0),
    ([-100, -90, -80, -70], 30.0),
    ([100, 110, 120, 130], -30.0),
    ([-60, -70, -80, -90], -30.0),
])
def test_correction_sign(error, expected):
    assert correction_ps(np.array(error) * PS, 3) == pytest.approx(expected)


def test_correction_rejects():
    with pytest.raises(ValueError, match="need more than"):
        correction_ps(np.array([1, 2]) * PS, 3)
    with pytest.raises(ValueError, match="is zero"):
        correction_ps(np.array([0, 2, 3, 4]) * PS, 2)


# step_time_constant

def exponential_edges(initial, final, tau, step_time, stop):
    times = np.linspace(0, stop, 400001)
    frequency = np.where(times < step_time, initial,
                         final + (initial - final) * np.exp(-(times - step_time) / tau))
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(times))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, times)


@pytest.mark.parametrize("tau, final", [(3 * NS, 1.002e9), (1.5 * NS, 0.997e9)])
def test_step_time_constant_known_answer(tau, final):
    edges = exponential_edges(1.0e9, final, tau, 20 * NS, 60 * NS)
    found, initial, settled = step_time_constant(edges, 20 * NS)
    assert found == pytest.approx(tau, rel=0.03)
    assert initial == pytest.approx(1.0e9, rel=1e-6)
    assert settled == pytest.approx(final, rel=1e-5)


def test_step_time_constant_rejects():
    edges = np.arange(0, 60) * NS
    with pytest.raises(ValueError, match="did not step"):
        step_time_constant(edges, 20.5 * NS)
    with pytest.raises(ValueError, match="too few cycles"):
        step_time_constant(edges, 1.5 * NS)


# time_mean

# dense points early and sparse ones late, as ngspice places them around the ring's edges
UNEVEN = np.concatenate((np.linspace(0, 0.5, 101), np.linspace(0.6, 2.0, 8)))


@pytest.mark.parametrize("slope", [1.0, -1.0, 2.0])
def test_time_mean_of_a_ramp_on_an_uneven_grid(slope):
    values = slope * UNEVEN
    assert time_mean(UNEVEN, values, (0.0, 2.0)) == pytest.approx(slope * 1.0, rel=1e-12)
    # the plain mean of the samples reads about a third of it
    assert abs(np.mean(values)) < 0.5 * abs(slope)


def test_time_mean_interpolates_the_window_ends():
    assert time_mean(UNEVEN, UNEVEN, (0.25, 1.75)) == pytest.approx(1.0, rel=1e-12)
    assert time_mean(UNEVEN, UNEVEN, (0.65, 0.7)) == pytest.approx(0.675, rel=1e-12)


def test_time_mean_weights_a_level_by_its_duration():
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 1.0, 4.0])
    level = np.where(time <= 1.0, 1.0, 4.0)
    # 1 for one unit, then a ramp from 1 to 4 over three units
    assert time_mean(time, level, (0.0, 4.0)) == pytest.approx((1.0 + 7.5) / 4.0, rel=1e-12)


def test_time_mean_takes_a_window_ending_at_the_printed_stop_time():
    # a stop of 50.0047167693662685 ns as wrdata printed it in a near-code deck
    stop = 5.0047167693662685e-08
    time = np.array([0.0, 30e-9, 5.004716769366e-08])
    assert time[-1] < stop
    assert time_mean(time, np.array([0.0, 1.0, 1.0]), (30e-9, stop)) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ValueError, match="outside the record"):
        time_mean(time, np.array([0.0, 1.0, 1.0]), (30e-9, stop + 1e-15))


@pytest.mark.parametrize("t, v, window, message", [
    ([0.0, 1.0, 2.0], [1.0, 2.0], (0.0, 2.0), "matching"),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 2.0], (0.0, 2.0), "not finite"),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], (0.0, 1.0), "decrease"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], (1.0, 1.0), "empty window"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], (0.5, 2.5), "outside the record"),
    ([0.0], [1.0], (0.0, 1.0), "matching"),
])
def test_time_mean_rejects(t, v, window, message):
    with pytest.raises(ValueError, match=message):
        time_mean(t, v, window)
