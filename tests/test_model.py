import math
from pathlib import Path

import numpy as np
import pytest

from bugalo import code_map, measure, model, model_bench, spice
from bugalo.code_map import BAND_CODE, FINE_TOP, INTEGRAL_FRACTION, TOP_BAND, total_code
from bugalo.model import figures, logic, plant
from bugalo.model.noise import NoiseSources
from bugalo.model.parameters import ARRAY_CELLS, LSB_SCALE

PS = 1e-12
DEFAULT = model.Parameters()


def linear_parameters(ratio=10, band=19, code=584, kp=21, offset_lsb=0.0, **changes):
    """A DCO linear in current with no mismatch, exactly at N fref at (band, code) plus offset_lsb."""
    current = total_code(band, code)
    gain = 0.001 * ratio * DEFAULT.reference_hz / kp
    currents = np.array([current - 20000.0, current + 20000.0])
    frequencies = np.array([ratio * DEFAULT.reference_hz + gain * (currents - current - offset_lsb)] * 3)
    settings = dict(cell_sigma=0.0, curve_current=currents, curve_frequency=frequencies, power_wait=8,
                    detector_noise=0.0, dco_jitter=0.0, metastable_window=0.0)
    settings.update(changes)
    return DEFAULT.with_(**settings)


def state_shares(errors, step):
    levels = np.round((errors - errors.min()) / step).astype(int)
    return np.bincount(levels) / levels.size


# limit cycle

def test_frozen_integral_two_cycle_delay_limit_cycle():
    parameters = linear_parameters(mirror_tau=0.0, decision_delay=2, line_delay=0.0, freeze=True,
                                   release_offset=3 * PS)
    run = model.simulate(parameters, 10, 2000, presets=(19, 584, 21), noise=False)
    errors = run.trace["error"][-1000:]
    np.testing.assert_allclose(state_shares(errors, 10 * PS), [0.1, 0.2, 0.2, 0.2, 0.2, 0.1])
    assert np.ptp(errors) / PS == pytest.approx(50.0, abs=0.5)
    np.testing.assert_allclose(errors[10:], errors[:-10], atol=0.1 * PS)


def limit_cycle_ps(**changes):
    worst = 0.0
    for offset in (0.0, 0.25, 0.5, 0.75):
        for release in (0.0, 4 * PS):
            parameters = linear_parameters(offset_lsb=offset, release_offset=release, **changes)
            run = model.simulate(parameters, 10, 8000, presets=(19, 584, 21), noise=False)
            worst = max(worst, np.ptp(run.trace["error"][-2000:]) / PS)
    return worst


def test_one_cycle_path_with_integral_stays_near_forty_ps():
    assert 25.0 < limit_cycle_ps(line_delay=0.0) <= 45.0


def test_falling_edge_lines_widen_the_limit_cycle_short_of_two_cycles():
    one = limit_cycle_ps(line_delay=0.0)
    half = limit_cycle_ps()
    assert one + 2.0 < half <= 55.0


def test_line_delay_holds_the_old_code_for_its_share_of_the_cycle():
    parameters = linear_parameters(mirror_tau=0.0)
    record = plant.plant_record(parameters, 10)
    start = total_code(19, 584)
    gain = 0.001 * 1e9 / 21
    phases = []
    for lag in (0.0, 0.5, 0.25):
        record["line_delay"] = lag
        dco = plant.new_dco()
        dco.running = 1
        dco.target = dco.mirror = start
        plant.run_code(dco, start + 100.0, 1, 10e-9, 27.0, parameters.curve_current,
                       parameters.curve_frequency, record, 0.0, 0.0)
        phases.append(dco.phase)
    assert phases[0] == pytest.approx((1e9 + 100.0 * gain) * 10e-9, abs=1e-6)
    assert phases[1] == pytest.approx(1e9 * 10e-9 + 100.0 * gain * 5e-9, abs=1e-6)
    assert phases[2] == pytest.approx(1e9 * 10e-9 + 100.0 * gain * 7.5e-9, abs=1e-6)


def test_stopped_dco_takes_its_code_at_once():
    parameters = linear_parameters(mirror_tau=0.0)
    record = plant.plant_record(parameters, 10)
    dco = plant.new_dco()
    plant.run_code(dco, total_code(19, 584), 1, 10e-9, 27.0, parameters.curve_current,
                   parameters.curve_frequency, record, 0.0, 0.0)
    assert dco.running == 1 and dco.phase == pytest.approx(10.0, abs=1e-6)


# dac

def test_hop_selects_the_same_cells():
    cumulative, binary_sum, offsets = plant.dac_tables(DEFAULT)
    for band, fine in ((0, BAND_CODE), (19, 700), (40, FINE_TOP), (TOP_BAND - 1, 600)):
        before = plant.dac_current(band, fine, cumulative, binary_sum, offsets)
        after = plant.dac_current(band + 1, fine - BAND_CODE, cumulative, binary_sum, offsets)
        assert before == after


def test_given_hop_error_moves_the_current_at_each_hop():
    parameters = DEFAULT.with_(hop_error_lsb=23.0)
    cumulative, binary_sum, offsets = plant.dac_tables(parameters)
    steps = [plant.dac_current(band + 1, 100, cumulative, binary_sum, offsets)
             - plant.dac_current(band, 100 + BAND_CODE, cumulative, binary_sum, offsets) for band in range(10)]
    np.testing.assert_allclose(np.abs(steps), 23.0)
    assert min(steps) < 0 < max(steps)


def test_mismatch_draw_is_fixed_by_its_seed():
    first, first_binary = DEFAULT.cells()
    again, _ = DEFAULT.cells()
    other, _ = DEFAULT.with_(mismatch_seed=7).cells()
    np.testing.assert_array_equal(first, again)
    assert not np.array_equal(first, other)
    assert first.size == ARRAY_CELLS
    assert 0.025 < np.std(first / code_map.CELL_CODE) < 0.035
    np.testing.assert_allclose(first_binary, 2.0 ** np.arange(code_map.BINARY_BITS), rtol=0.5)


def test_code_current_follows_the_interface():
    parameters = DEFAULT.with_(cell_sigma=0.0)
    tables = plant.dac_tables(parameters)
    assert plant.dac_current(0, 0, *tables) == code_map.BASE_CODE
    assert plant.dac_current(19, 584, *tables) == code_map.BASE_CODE + BAND_CODE * 19 + 584
    # every array cell on and the binary cells full
    assert plant.dac_current(TOP_BAND, FINE_TOP, *tables) == total_code(TOP_BAND, FINE_TOP) == (
        code_map.BASE_CODE + code_map.CELL_CODE * (ARRAY_CELLS + 1) - 1)


# dco curve and settling

def test_curve_interpolates_current_and_temperature():
    currents = np.array([0.0, 10000.0, 20000.0])
    frequencies = np.array([[0.0, 1e9, 2e9], [0.0, 2e9, 4e9], [0.0, 4e9, 8e9]])
    assert plant.curve_at(5000.0, 27.0, currents, frequencies)[0] == pytest.approx(1e9)
    assert plant.curve_at(10000.0, -40.0, currents, frequencies)[0] == pytest.approx(1e9)
    assert plant.curve_at(10000.0, -6.5, currents, frequencies)[0] == pytest.approx(1.5e9)
    assert plant.curve_at(10000.0, 66.0, currents, frequencies)[0] == pytest.approx(3e9)
    assert plant.curve_at(15000.0, 105.0, currents, frequencies)[1] == pytest.approx(4e5)


def test_default_curve_gives_the_typical_gain_near_one_ghz():
    frequency, slope = plant.curve_at(14378.0 * LSB_SCALE, 27.0, DEFAULT.curve_current, DEFAULT.curve_frequency)
    assert frequency == pytest.approx(1e9, rel=0.01)
    assert slope == pytest.approx(47e3 / LSB_SCALE, rel=0.05)
    # kp counts LSBs, so it scales with them
    assert 0.001 * frequency / slope == pytest.approx(22 * LSB_SCALE, abs=1.5 * LSB_SCALE)


def test_mirror_pole_delays_a_step_by_its_time_constant():
    parameters = linear_parameters(mirror_tau=3e-9)
    record = plant.plant_record(parameters, 10)
    dco = plant.new_dco()
    dco.running = 1
    start = total_code(19, 584)
    dco.target = dco.mirror = start
    plant.set_code(dco, start + 100.0, record)
    plant.advance(dco, 10e-9, 27.0, parameters.curve_current, parameters.curve_frequency, record, 0.0, 0.0)
    gain = 0.001 * 1e9 / 21
    lost = 100.0 * gain * 3e-9 * (1.0 - math.exp(-10 / 3))
    assert dco.phase == pytest.approx((1e9 + 100.0 * gain) * 10e-9 - lost, abs=1e-6)
    assert dco.mirror == pytest.approx(start + 100.0 - 100.0 * math.exp(-10 / 3))


def test_nbias_share_settles_with_its_own_time_constant():
    parameters = linear_parameters(mirror_tau=0.0, nbias_fraction=0.5, nbias_tau=20e-9)
    record = plant.plant_record(parameters, 10)
    dco = plant.new_dco()
    dco.running = 1
    start = total_code(19, 584)
    dco.target = dco.mirror = start
    plant.set_code(dco, start + 1000.0, record)
    error = dco.nbias_error
    plant.advance(dco, 10e-9, 27.0, parameters.curve_current, parameters.curve_frequency, record, 0.0, 0.0)
    assert error == pytest.approx(0.5 * 1000.0 / (start + 1000.0))
    assert dco.nbias_error == pytest.approx(error * math.exp(-0.5))


# divider and detector

def detector_case(phase, zero=0.0):
    record = plant.plant_record(DEFAULT, 10)
    dco = plant.new_dco()
    dco.running = dco.divider_running = 1
    dco.frequency = 1e9
    dco.phase = phase
    dco.divider_zero = zero
    return plant.fb_error(dco, record), record


def test_detector_reads_late_fb_as_up():
    error, record = detector_case(-0.03)
    assert error == pytest.approx(30 * PS)
    assert plant.decide(error, 0.0, 0.9, record) == 1


def test_detector_reads_early_fb_as_down():
    error, record = detector_case(10.02)
    assert error == pytest.approx(-20 * PS)
    assert plant.decide(error, 0.0, 0.9, record) == 0


def test_fb_earlier_than_its_high_time_reads_late():
    error, _ = detector_case(16.0)
    assert error == pytest.approx(4e-9)
    error, _ = detector_case(14.0)
    assert error == pytest.approx(-4e-9)


def test_detector_offset_and_metastable_window():
    parameters = DEFAULT.with_(detector_offset=-5 * PS, metastable_window=2 * PS)
    record = plant.plant_record(parameters, 10)
    assert plant.decide(4 * PS, 0.0, 0.9, record) == 0
    assert plant.decide(6 * PS, 0.0, 0.9, record) == 1
    assert plant.decide(5.5 * PS, 0.0, 0.9, record) == 0
    assert plant.decide(5.5 * PS, 0.0, 0.1, record) == 1


def test_fb_high_time_for_each_ratio():
    assert [DEFAULT.high_cycles(ratio) for ratio in (8, 9, 10)] == [4, 4, 5]
    with pytest.raises(ValueError, match="divide ratio 7"):
        DEFAULT.high_cycles(7)


# calibration

def test_divide_results_round_like_the_serial_divider():
    # kp is 0.001 N 512 BAND_CODE / slope and the preset GAIN_LOW_CODE plus the count
    # offset times BAND_CODE / slope, each rounded by halves: 40.96 and 512 + 960,
    # 40.96 and 512 - 640, 30.84 and 512 + 722.8
    assert logic.divide_results(10, 5000, 5128) == (41, 1472, False)
    assert logic.divide_results(10, 5200, 5328) == (41, -128, False)
    assert logic.divide_results(8, 4000, 4136) == (31, 1235, False)
    assert logic.divide_results(10, 5000, 5000)[2]
    assert logic.divide_results(10, 5100, 5000)[2]


def test_calibration_presets_the_loop_at_the_target():
    for ratio in (8, 9, 10):
        run = model.simulate(DEFAULT, ratio, 4000, noise=False)
        final = run.logic
        assert final.cal_done == 1 and final.cal_fail == 0
        tables = plant.dac_tables(DEFAULT)
        frequency, slope = plant.curve_at(plant.dac_current(int(final.cal_band), int(final.cal_fine), *tables),
                                          27.0, DEFAULT.curve_current, DEFAULT.curve_frequency)
        assert abs(frequency - ratio * 1e8) < 0.001 * frequency
        assert code_map.PRESET_LOW <= final.cal_fine <= code_map.PRESET_HIGH
        assert final.cal_kp == pytest.approx(0.001 * frequency / slope, rel=0.12)


@pytest.mark.parametrize("kp, fails", [(80, False), (300, True)])
def test_calibration_takes_kp_past_six_bits_up_to_its_width(kp, fails):
    # a linear dco of kp LSB to 0.1 % at band 19, code 584
    run = model.simulate(linear_parameters(kp=kp), 10, 4000, noise=False)
    assert run.logic.cal_fail == int(fails)
    if not fails:
        assert abs(run.logic.cal_kp - kp) <= 2
        assert run.lock_cycle() is not None and run.logic.kp == run.logic.cal_kp


# band 0's lowest usable code (LOWER_THRESHOLD + kp) runs at 0.283 GHz on the default curve, so 4.7
# puts 1 GHz below it by the margin that 3.0 had at 64 LSB a cell (0.440 GHz)
@pytest.mark.parametrize("scale, band", [(0.3, TOP_BAND), (4.7, 0)])
def test_calibration_fails_when_the_target_is_out_of_reach(scale, band):
    parameters = DEFAULT.with_(curve_frequency=DEFAULT.curve_frequency * scale)
    run = model.simulate(parameters, 10, 6000)
    assert run.logic.cal_fail == 1
    assert run.logic.cal_band == band
    assert run.logic.state == logic.FAIL
    assert run.lock_cycle() is None


# figures

def test_lock_time_within_the_limit_at_every_rate_and_release_phase():
    worst, cases = model.lock_us(DEFAULT)
    assert len(cases) == 24
    assert {case[0] for case in cases} == {8, 9, 10}
    assert worst == max(case[2] for case in cases)
    assert 25.0 < worst < 40.0


def test_capture_over_a_full_reference_period():
    worst, cases = model.lock_us(DEFAULT, ratios=(9,), phases=8, span=DEFAULT.reference_period)
    assert max(abs(case[1]) for case in cases) == pytest.approx(5e-9)
    assert worst < 40.0


def test_farthest_picks_the_worst_in_either_order():
    assert figures.farthest([8.5, 10.2, 11.0], 10.0) == 8.5
    assert figures.farthest([11.6, 10.2, 8.5], 10.0) == 11.6
    assert figures.farthest([30.0, math.inf], 0.0) == math.inf
    with pytest.raises(ValueError, match="no values"):
        figures.farthest([], 10.0)


def test_proportional_step_without_mismatch_is_ten_ps():
    worst, steps = model.kp_step_ps(DEFAULT.with_(cell_sigma=0.0))
    assert set(steps) == {8, 9, 10}
    assert all(9.0 < value < 11.0 for value in steps.values())
    assert worst == figures.farthest(steps.values(), 10.0)


def test_ramp_holds_lock_and_rescales_kp():
    result = model.ramp(DEFAULT, 10)
    assert result["losses"] == 0
    assert result["phase_ps"] < 150.0
    assert result["selftests"] >= 40 and result["selftest_failures"] == 0
    assert result["hops"] > 10
    cold, hot, end = result["kp"]
    assert hot == pytest.approx(cold / 2, rel=0.15)
    assert end == pytest.approx(cold, abs=1)


def test_ramp_without_kp_rescale_widens_the_hot_limit_cycle():
    rescaled = model.ramp(DEFAULT, 10)
    fixed = model.ramp(DEFAULT.with_(kp_rescale=False), 10)
    assert fixed["kp"][1] == fixed["kp"][0]
    assert fixed["tie_ps"][1] > 1.5 * rescaled["tie_ps"][1]


def test_ramp_can_fail_on_a_separate_band_unit_hop_error():
    # 23 LSB of the 64-LSB map, so the same current
    result = model.ramp(DEFAULT.with_(hop_error_lsb=23.0 * LSB_SCALE), 8)
    assert result["phase_ps"] > 150.0


def test_ramp_carries_the_phase_kick_of_each_hop():
    quiet = model.ramp(DEFAULT, 10, ramp_s=0.5e-3)
    kicked = model.ramp(DEFAULT.with_(hop_phase=200 * PS), 10, ramp_s=0.5e-3)
    assert quiet["hops"] > 10
    assert quiet["phase_ps"] < 60.0
    assert kicked["phase_ps"] > 180.0


def test_selftest_flags_a_frequency_step():
    cycles = 12000
    noise = np.zeros(cycles)
    noise[8000:] = 0.01
    run = model.simulate(DEFAULT, 10, cycles, frequency_noise=noise, selftest_every=1500, selftest_from=6000)
    results = run.trace["selftest_result"][run.trace["selftest_done"] == 1]
    assert results[0] == 0
    assert np.any(results & logic.LOCK_FAIL)
    assert run.losses(run.lock_cycle()) >= 1


def test_largest_imbalance():
    decisions = np.concatenate([np.ones(1024), np.tile([1, 0], 512), np.r_[np.ones(768), np.zeros(256)]])
    assert figures.largest_imbalance_pct(decisions) == pytest.approx(100.0)
    assert figures.largest_imbalance_pct(decisions[1024:]) == pytest.approx(50.0)
    with pytest.raises(ValueError, match="window"):
        figures.largest_imbalance_pct(np.ones(100))


# step response

def test_step_settling_after_each_step():
    away, back, run = figures.step_settling(DEFAULT)
    assert 5 <= away <= 60 and 5 <= back <= 60
    step_at = figures.START_CYCLES + figures.SETTLED
    assert run.trace["error"][step_at + 1] < -150 * PS
    assert run.trace["error"][step_at + 401] > 150 * PS


@pytest.mark.xfail(strict=True, reason="a 2 % change of the proportional step moves the per-step settling "
                   "time by up to 40 % (0.75 LSB offset, noiseless), because settling is counted in whole "
                   "cycles against a band narrower than the limit cycle")
def test_settling_moves_little_with_a_two_percent_step_change():
    worst = 0.0
    for offset in (0.0, 0.25, 0.5, 0.75):
        for release in (0.0, 3 * PS, 6 * PS):
            reference = figures.step_settling(linear_parameters(offset_lsb=offset, release_offset=release),
                                              presets=(19, 584, 21))[:2]
            for kp in (21 / 1.02, 21 * 1.02):
                changed = linear_parameters(kp=kp, offset_lsb=offset, release_offset=release)
                moved = figures.step_settling(changed, presets=(19, 584, 21))[:2]
                worst = max(worst, measure.settle_error_pct(moved, reference))
    assert worst < 10.0


# bandwidth

def test_detector_gain_of_known_distributions():
    generator = np.random.default_rng(1)
    uniform = generator.uniform(-20 * PS, 20 * PS, 200000)
    assert figures.detector_gain(uniform) * PS == pytest.approx(2 / 40, rel=0.03)
    normal = generator.normal(0.0, 10 * PS, 200000)
    assert figures.detector_gain(normal, 1 * PS) * PS == pytest.approx(2 / (10 * math.sqrt(2 * math.pi)), rel=0.05)
    with pytest.raises(ValueError, match="too few"):
        figures.detector_gain(uniform[:10])


def test_unity_gain_of_a_proportional_loop():
    frequency = np.logspace(3, math.log10(5e7), 20000)
    gain = figures.open_loop(frequency, 0.05 / PS, 10 * PS, 30, 10e-9, 0.0)
    # |L| = 0.5 / (2 sin(pi f T)) without the integral
    expected = math.asin(0.25) / (math.pi * 10e-9)
    assert figures.unity_gain_hz(gain, frequency) == pytest.approx(expected, rel=0.01)
    faster = figures.open_loop(frequency, 0.1 / PS, 10 * PS, 30, 10e-9, 0.0)
    assert figures.unity_gain_hz(faster, frequency) > 1.9 * expected


def test_bandwidth_in_lock():
    bandwidth, details = model.bandwidth_mhz(DEFAULT)
    assert 2.0 < bandwidth < 20.0
    assert 0.02 < details["detector_per_ps"] < 0.1


def test_bandwidth_is_taken_at_the_detector_threshold():
    centred, _ = model.bandwidth_mhz(DEFAULT)
    offset, _ = model.bandwidth_mhz(DEFAULT.with_(detector_offset=24 * PS))
    assert offset == pytest.approx(centred, rel=0.15)


def test_jitter_transfer_passes_slow_modulation():
    frequencies, transfer = model.jitter_transfer(DEFAULT, amplitudes_ps=(50,), frequencies_hz=(1e6, 20e6))
    assert abs(transfer[50][0]) < 1.5
    assert transfer[50][1] < -6.0


# random jitter

def test_integrated_rms_of_a_tone_and_of_white_noise():
    rate = 100e6
    samples = 1 << 16
    index = np.arange(samples)
    line = 3 * PS * np.sin(2 * np.pi * (1000 * rate / samples) / rate * index)
    frequency, density = figures.spectrum(line, rate)
    assert figures.integrated_rms(frequency, density, 10e3, 50e6) / PS == pytest.approx(3 / math.sqrt(2), rel=0.02)
    assert figures.integrated_rms(frequency, density, 10e3, 50e6, figures.tone_bins(density)) / PS < 0.05
    assert figures.integrated_rms(frequency, density, 2e6, 50e6) / PS < 0.05

    between = 3 * PS * np.sin(2 * np.pi * (1000.5 * rate / samples) / rate * index)
    frequency, density = figures.spectrum(between, rate)
    assert figures.integrated_rms(frequency, density, 10e3, 50e6, figures.tone_bins(density)) / PS < 0.1

    white = np.random.default_rng(2).normal(0.0, 2 * PS, samples)
    frequency, density = figures.spectrum(white, rate)
    assert figures.integrated_rms(frequency, density, 0.0, 50e6) / PS == pytest.approx(2.0, rel=0.03)
    assert figures.integrated_rms(frequency, density, 0.0, 25e6) / PS == pytest.approx(2.0 / math.sqrt(2), rel=0.03)


def test_random_jitter_grows_with_injected_noise():
    cycles = figures.START_CYCLES + figures.SETTLED + (1 << 15)
    generator = np.random.default_rng(4)
    quiet_without, quiet_with = model.rj_ps(DEFAULT, np.zeros(cycles), record=1 << 15)
    loud_without, loud_with = model.rj_ps(DEFAULT, 2 * PS * generator.standard_normal(cycles), record=1 << 15)
    assert quiet_without < quiet_with
    assert loud_without > 2 * quiet_without
    with pytest.raises(ValueError, match="jitter needs"):
        model.rj_ps(DEFAULT, np.zeros(100))


# inputs

def test_bad_inputs_fail_clearly():
    with pytest.raises(ValueError, match="divide ratio 7"):
        model.simulate(DEFAULT, 7, 100)
    with pytest.raises(ValueError, match="reference needs 101"):
        model.simulate(DEFAULT, 10, 100, reference=np.zeros(100))
    with pytest.raises(ValueError, match="temperature"):
        model.simulate(DEFAULT, 10, 100, temperature=np.full(100, np.nan))
    with pytest.raises(ValueError, match="does not lock"):
        model.ramp(DEFAULT.with_(curve_frequency=DEFAULT.curve_frequency * 0.3), 10, ramp_s=1e-5)


# model bench

HEADER = "* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_header_temperature_is_replaced():
    shifted = model_bench.header_at(HEADER, -40.0)
    assert ".temp -40\n" in shifted and ".temp 27" not in shifted
    assert shifted.replace(".temp -40", ".temp 27") == HEADER


def test_header_without_one_temperature_fails():
    with pytest.raises(ValueError, match="exactly one .temp"):
        model_bench.header_at(HEADER.replace(".temp 27\n", ""), 105.0)
    with pytest.raises(ValueError, match="exactly one .temp"):
        model_bench.header_at(HEADER + ".temp 105\n", 105.0)


def test_curve_codes_span_the_array():
    codes = model_bench.CURVE_CODES
    assert codes[0] < 4096 and codes[-1] > 4096 + 512 * 63 + 1023
    assert np.all(np.diff(codes) > 0)


def test_parameters_from_a_measured_curve():
    codes = np.array([4096.0, 14000.0, 37375.0])
    frequencies = np.array([[0.5e9, 0.9e9, 1.4e9], [0.6e9, 1.0e9, 1.5e9], [0.7e9, 1.1e9, 1.6e9]])
    parameters = model_bench.parameters_from(codes, frequencies, "ss", 105.0)
    assert parameters.corner == "ss" and parameters.temperature == 105.0
    assert plant.curve_at(14000.0, 105.0, parameters.curve_current, parameters.curve_frequency)[0] == 1.1e9
    assert parameters.mirror_tau == DEFAULT.mirror_tau


def test_parameters_from_a_garbled_curve_fail():
    codes = np.array([4096.0, 14000.0, 37375.0])
    good = np.array([[0.5e9, 0.9e9, 1.4e9]] * 3)
    with pytest.raises(ValueError, match="3 rows of 3"):
        model_bench.parameters_from(codes, good[:2], "tt", 27.0)
    with pytest.raises(ValueError, match="does not rise"):
        model_bench.parameters_from(codes, good[:, ::-1], "tt", 27.0)
    with pytest.raises(ValueError, match="does not rise"):
        model_bench.parameters_from(codes, np.where(good > 1e9, np.nan, good), "tt", 27.0)
    with pytest.raises(ValueError, match="codes must rise"):
        model_bench.parameters_from(codes[::-1], good, "tt", 27.0)


def test_bench_outside_signoff_fails_clearly(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_DIR is not set"):
        model_bench.main()


def test_stepper_with_the_logic_copy_matches_the_loop():
    parameters = DEFAULT.with_(metastable_window=0.0)
    cycles = 3600
    run = model.simulate(parameters, 9, cycles, noise=False)

    stepper = model.Stepper(parameters, 9, noise=False)
    state = logic.reset_state()
    config = logic.config_record(parameters, 9)
    phase_at_edge = [0.0]
    dec = 0
    fine = []
    for k in range(cycles):
        reading = int(math.floor(phase_at_edge[k - 2])) if k >= 2 else 0
        logic.clock(state, config, dec, reading, 0)
        new = state[1]
        dec, _, phase = stepper.edge(int(new["band"]), int(new["fine"]), int(new["dco_en"]), int(new["div_rst"]))
        phase_at_edge.append(phase)
        fine.append(int(new["fine"]))
        state[0] = state[1]
    np.testing.assert_array_equal(fine, run.trace["fine"])
    assert run.lock_cycle() is not None
    with pytest.raises(ValueError, match="outside the DAC"):
        stepper.edge(TOP_BAND + 1, 0, 1, 0)


def tail_of(step_time, before, after, fraction, tau):
    time = np.linspace(step_time - 5e-9, step_time + 200e-9, 20501)
    current = np.where(time < step_time, before, after + (after - before) * fraction * np.exp(-(time - step_time) / tau))
    return {"initial_a": before, "final_a": after, "fraction": fraction, "tau": tau, "step_time": step_time,
            "time": time.tolist(), "current_a": current.tolist()}


def synthetic_corner(temperature=27.0, flip_ps=2.0, dec_delay=5.3e-9, highs=(4, 4, 5)):
    """Block results shaped like the corner's benches, with known answers."""
    dividers = {}
    for ratio, high in zip((8, 9, 10), highs):
        dividers[ratio] = [{"count": ratio, "latency_s": 10e-9 + offset, "offset_s": offset, "high_cycles": high}
                           for offset in (-0.6e-9, -0.35e-9, -0.1e-9, 0.15e-9)]
    return {"temperature": temperature,
            "mirror": {"tau": 1e-9, "initial_hz": 0.997e9, "final_hz": 1e9, "step_time": 34.025e-9},
            "dac_steps": {"fine512": tail_of(20e-9, 4.5e-4, 4.6e-4, -0.05, 30e-9),
                          "band32": tail_of(220e-9, 4.6e-4, 1.1e-3, -0.02, 40e-9)},
            "detector": {"flip_ps": flip_ps, "tau": 30e-12, "intercept": 0.3e-9, "dec_delay": dec_delay},
            "dividers": dividers}


POWER_CODES = np.geomspace(3000.0, 42000.0, 48)
POWER_CURVE = np.array([1e9 * (POWER_CODES * scale / 14000.0) ** 0.68 for scale in (0.8, 1.0, 1.2)])


def test_block_parameters_from_known_benches():
    changes, settling = model_bench.block_parameters(synthetic_corner(), POWER_CODES, POWER_CURVE)
    assert changes["mirror_tau"] == 1e-9
    # fb late reads late from 2 ps on, so the model adds -2 ps to every skew
    assert changes["detector_offset"] == pytest.approx(-2e-12)
    assert changes["decision_delay"] == 1
    assert changes["metastable_window"] == pytest.approx(2 * 1e-12 * math.exp(-(5e-9 - 0.3e-9) / 30e-12 - math.log(1e-12)),
                                                         rel=1e-6)
    assert changes["fb_high"] == ((8, 4), (9, 4), (10, 5))
    assert changes["release_offset"] == pytest.approx(-0.225e-9 - 0.0, abs=1e-12)
    assert changes["release_window"] == pytest.approx(0.75e-9 + 0.3125e-9)
    # the fine512 tail (5 % for 30 ns) moves the phase more than the band32 one (2 % for 40 ns)
    assert settling["worst_tail"] == "fine512"
    assert changes["nbias_fraction"] == pytest.approx(-0.05 * 0.68, rel=1e-3)
    assert changes["nbias_tau"] == 30e-9
    expected = 30e-9 * math.log(0.68 * 0.05 * 1e-5 / 4.6e-4 / 2e-4) / 10e-9
    assert settling["settle_cycles"]["fine512"] == pytest.approx(expected, rel=0.03)
    # the cell step's own nbias tail, -0.034 of one cell over the code of 161 cells, adds to the
    # mirror's -0.3 %
    since = np.linspace(0.0, 100e-9, 100001)
    share = code_map.CELL_CODE / (code_map.BASE_CODE + code_map.CELL_CODE * 161)
    error = -0.003 * np.exp(-since / 1e-9) - 0.034 * share * np.exp(-since / 30e-9)
    expected = since[np.flatnonzero(np.abs(error) > 2e-4)[-1] + 1] / 10e-9
    assert settling["settle_cycles"]["cell"] == pytest.approx(expected, rel=0.01)
    assert settling["settle_cycles"]["cell"] > 1e-9 * math.log(0.003 / 2e-4) / 10e-9
    assert settling["settle_cycles"]["band32"] > settling["settle_cycles"]["fine512"]


def test_block_parameters_with_a_slow_dec_or_unsteady_fb_high():
    changes, _ = model_bench.block_parameters(synthetic_corner(flip_ps=-3.0, dec_delay=12e-9), POWER_CODES,
                                              POWER_CURVE)
    assert changes["decision_delay"] == 2 and changes["detector_offset"] == pytest.approx(3e-12)
    corner = synthetic_corner()
    corner["dividers"][9][2]["high_cycles"] = 5
    with pytest.raises(ValueError, match="ratio 9"):
        model_bench.block_parameters(corner, POWER_CODES, POWER_CURVE)
    with pytest.raises(ValueError):
        model_bench.block_parameters(synthetic_corner(temperature=60.0), POWER_CODES, POWER_CURVE)
    # a skew 0.4 ps from the flip point that never resolved widens the window to 0.8 ps
    corner = synthetic_corner()
    corner["detector"]["unresolved_ps"] = 0.4
    changes, _ = model_bench.block_parameters(corner, POWER_CODES, POWER_CURVE)
    assert changes["metastable_window"] == pytest.approx(0.8e-12)


def test_step_code_after_each_dac_step():
    assert model_bench.step_code("fine512") == code_map.BASE_CODE + code_map.CELL_CODE * 168
    assert model_bench.step_code("band32") == code_map.BASE_CODE + code_map.CELL_CODE * 424
    with pytest.raises(ValueError, match="no dac step"):
        model_bench.step_code("band33")


def test_bench_prints_every_model_figure(tmp_path, monkeypatch, capsys):
    # the default power law on the bench's grid, which starts below the default curve's first point
    codes = model_bench.CURVE_CODES
    frequencies = np.array([1e9 * (codes * scale / (14378.0 * LSB_SCALE)) ** 0.68 for scale in (0.7, 1.0, 1.4)])
    assert np.allclose([np.interp(codes[-1], DEFAULT.curve_current, row) for row in DEFAULT.curve_frequency],
                       frequencies[:, -1])
    blocks = [{"temperature": 27.0, "sweep": {"codes": np.array([4096.0, 8192.0])},
               "rings": [{"frequency_hz": 1e9, "current_a": 4e-4}]}]
    corner = synthetic_corner()
    monkeypatch.setattr(model_bench, "measure_curve", lambda folder: (codes, frequencies, blocks, corner))
    # white fm of -110 dbc/hz at 1 mhz and a 0.5 ps detector
    sources = NoiseSources(1e9, {"ring": (2e-17, 0.0), "mirror": (0.0, 1e-11)}, 0.5 * PS)
    ring = {"code": 14000, "cpu_s": 1.0}
    detector = {"sigma_s": 0.5 * PS, "cpu_s": 1.0}
    monkeypatch.setattr(model_bench, "noise_sources", lambda *arguments: (sources, ring, detector))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert model_bench.main() == 0
    printed = spice.figures(capsys.readouterr().out)
    for name in ("lock_us", "ramp_lol", "ramp_phase_ps", "kp_step_ps", "rj_ps", "rj_tone_ps", "bandwidth_mhz",
                 "bandwidth_default_noise_mhz", "bandwidth_noise_x0.5_mhz", "bandwidth_noise_x2_mhz",
                 "line_delay_0p00_bandwidth_mhz", "line_delay_0p75_rj_ps"):
        assert name in printed
    assert printed["pn_1mhz_ring_dbc"] == pytest.approx(-110.0, abs=0.01)
    assert printed["pn_1mhz_dbc"] > printed["pn_1mhz_ring_dbc"]
    assert printed["rj_ps"] <= printed["rj_tone_ps"]
    assert printed["detector_noise_ps"] == pytest.approx(0.5)
    assert printed["lock_us"] < 40 and printed["ramp_lol"] == 0
    assert printed["ramp_n10_kp_turn"] < printed["ramp_n10_kp_start"]
    assert 0 < printed["settle_cell_cycles"] < printed["settle_fine512_cycles"] < printed["settle_band32_cycles"]
    assert printed["settle_wait_cycles"] == 64
    assert printed["settle_wait_holds"] == int(printed["settle_band32_cycles"] <= 64)
    assert printed["detector_offset_ps"] == pytest.approx(-2.0)
    assert printed["divider_n9_high_cycles"] == 4 and printed["decision_delay_cycles"] == 1
    assert (tmp_path / "model.json").is_file()


def test_bench_at_a_temperature_off_the_curve_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "measure_curve", lambda folder: (None, None, None, synthetic_corner(105.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(ValueError, match="block benches ran at 105"):
        model_bench.main()


def test_measure_blocks_runs_the_corner_benches_at_the_corner_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    benches = model_bench.model_benches
    scale = {"tm40": 0.8, "tp27": 1.0, "tp105": 1.2}

    def sweep(folder, header=None):
        codes = np.array([code_map.BASE_CODE, code_map.BASE_CODE + code_map.CELL_CODE * 503], dtype=float)
        return {"codes": codes, "current_a": 30e-9 * scale[Path(folder).parent.name] * codes}

    seen = {}
    monkeypatch.setattr(benches, "unit_sweep", sweep)
    monkeypatch.setattr(benches, "ring_point", lambda code, reference, folder, header=None: {"frequency_hz": code})
    monkeypatch.setattr(benches, "mirror_step",
                        lambda code, reference, folder, header=None: seen.setdefault("mirror", (reference, header)))
    monkeypatch.setattr(benches, "dac_steps", lambda folder, header=None: seen.setdefault("steps", header))
    monkeypatch.setattr(benches, "detector_sweep", lambda folder, header=None: seen.setdefault("detector", header))
    monkeypatch.setattr(benches, "divider_run", lambda ratio, folder, header=None: ratio)
    blocks, corner = model_bench.measure_blocks(tmp_path)
    assert [block["temperature"] for block in blocks] == [-40.0, 27.0, 105.0]
    assert corner["temperature"] == 27.0
    # the 27 C sweep sets the step bench's sink, and every corner bench runs on the corner's own header
    assert corner["mirror"][0] == pytest.approx(code_map.CELL_CODE * 30e-9)
    assert corner["mirror"][1] == corner["dac_steps"] == corner["detector"] == header
    assert corner["dividers"] == {8: 8, 9: 9, 10: 10}
    monkeypatch.setenv("SIGNOFF_TEMP", "60")
    with pytest.raises(ValueError, match="not one of the curve's temperatures"):
        model_bench.measure_blocks(tmp_path)


def test_corner_parameters_measure_one_temperature_and_hold_its_curve(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    codes = np.array([4096.0, 20480.0, 36288.0])
    currents = 30e-9 * np.array(model_bench.model_benches.RING_CODES, dtype=float)
    block = {"temperature": 105.0, "sweep": {"codes": codes, "current_a": 30e-9 * codes},
             "rings": [{"current_a": current, "frequency_hz": 1e9 * (current / 4.2e-4) ** 0.7} for current in currents]}
    calls = []

    def measure(folder, temperatures, temperature):
        calls.append((temperatures, temperature))
        return [block], synthetic_corner(temperature=105.0)

    monkeypatch.setattr(model_bench, "measure_blocks", measure)
    parameters, settling = model_bench.corner_parameters(tmp_path)
    assert calls == [((105.0,), 105.0)]
    assert parameters.corner == "ss" and parameters.temperature == 105.0
    assert parameters.curve_frequency.shape == (3, model_bench.CURVE_CODES.size)
    np.testing.assert_array_equal(parameters.curve_frequency[0], parameters.curve_frequency[2])
    # 14000 LSBs of 30 nA each give 4.2e-4 A, the power law's 1 GHz
    index = np.searchsorted(model_bench.CURVE_CODES, 14000.0)
    assert parameters.curve_frequency[1][index] == pytest.approx(
        1e9 * (30e-9 * model_bench.CURVE_CODES[index] / 4.2e-4) ** 0.7, rel=1e-6)
    assert parameters.mirror_tau == 1e-9 and parameters.detector_offset == pytest.approx(-2e-12)
    assert "fine512" in settling["settle_cycles"]


def test_lock_fine_and_a_start_moved_to_it():
    # exactly at N fref at band 19 code 584 plus 3.25 LSB
    parameters = linear_parameters(offset_lsb=3.25)
    assert figures.lock_fine(parameters, 19, 10) == pytest.approx(587.25, abs=1e-6)
    with pytest.raises(ValueError, match="not N fref"):
        figures.lock_fine(parameters, 25, 10)
    start = model.loop.LoopState(band=19, fine=600, fine_last=590, integral=580 << INTEGRAL_FRACTION, kp=21, kp_seed=21,
                                 total_seed=14408, dec=1, lock=1, error=100 * PS)
    moved = figures.at_model_lock(parameters, start, 10, 584.0)
    assert (moved.fine, moved.fine_last, moved.integral) == (603, 593, (580 << INTEGRAL_FRACTION)
                                                             + int(3.25 * (1 << INTEGRAL_FRACTION)))
    assert moved.error == start.error and moved.kp == 21
