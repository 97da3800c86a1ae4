import re
from pathlib import Path

import numpy as np
import pytest

from bugalo import code_map, dco_bench, loop_bench, measure, model_benches, spice
from bugalo.model import figures, logic, plant
from bugalo.model.loop import LoopState, simulate, simulate_from
from bugalo.model.parameters import Parameters

PS = 1e-12
# the default curve locks at N = 10 near band 23 fine 1110, and the start sits 1.4 kp above it
# as (19, 584, 21) did at 64 LSB a cell
PRESETS = (23, 1168, 42)
STEP_AT = 400

REGISTERS = {
    "plus": {"cycle": 224, "state": 4, "closed": 1, "band": 19, "fine": 605, "fine_last": 563,
             "integral": 37412, "kp": 21, "kp_seed": 21, "total_seed": 14408, "kp_busy": 0, "dec": 1, "lock": 1},
    "minus": {"cycle": 284, "state": 4, "closed": 1, "band": 19, "fine": 570, "fine_last": 612,
              "integral": 37925, "kp": 21, "kp_seed": 21, "total_seed": 14408, "kp_busy": 0, "dec": 0, "lock": 1},
}


def printout(registers=REGISTERS, skip=None, extra=()):
    lines = ["cosim:   hold start, n 10, ki_shift 5, lock_window 16, preset band 19 fine 584 kp 21",
             "cosim: release_cycle = 4"]
    for step, values in registers.items():
        lines += [f"cosim: {step}_{name} = {value}" for name, value in values.items() if f"{step}_{name}" != skip]
    return "\n".join(lines + list(extra)) + "\n"


def quiet(**changes):
    settings = dict(cell_sigma=0.0, detector_noise=0.0, dco_jitter=0.0, metastable_window=0.0, mirror_tau=1e-9,
                    power_wait=8)
    settings.update(changes)
    return Parameters().with_(**settings)


def stepped_run(parameters, cycles=STEP_AT + 120, step=-200 * PS):
    """A preset start that locks, then a reference step at edge STEP_AT."""
    reference = np.zeros(cycles + 1)
    reference[STEP_AT:] = -step
    return simulate(parameters, 10, cycles, reference=reference, presets=PRESETS, noise=False)


def state_at(run, edge):
    """The registers going into `edge` and the phase error there, from a model trace."""
    trace = run.trace
    return LoopState(band=int(trace[edge - 1]["band"]), fine=int(trace[edge - 1]["fine"]),
                     fine_last=int(trace[edge - 2]["fine"]), integral=int(trace[edge - 1]["integral"]),
                     kp=int(trace[edge - 1]["kp"]), kp_seed=int(run.logic.kp_seed),
                     total_seed=int(run.logic.total_seed), dec=int(trace[edge - 1]["dec"]),
                     lock=int(trace[edge - 1]["lock"]), error=float(trace[edge]["error"]))


# register printout

def test_snapshots_read_each_step():
    registers, ki_shift = loop_bench.read_snapshots(printout(), 224, 284)
    assert ki_shift == 5
    assert registers["plus"]["integral"] == 37412 and registers["minus"]["integral"] == 37925
    assert registers["plus"]["dec"] == 1 and registers["minus"]["dec"] == 0
    start = loop_bench.loop_state(registers["minus"], 180 * PS)
    assert (start.band, start.fine, start.fine_last, start.kp) == (19, 570, 612, 21)
    assert start.error == pytest.approx(180 * PS)


@pytest.mark.parametrize("text, message", [
    (printout(skip="minus_integral"), "no minus_integral"),
    (printout(extra=["cosim: plus_kp = 2x1"]), "garbled"),
    (printout(extra=["cosim: plus_kp = 21"]), "twice"),
    (printout().replace("cosim:   hold start, n 10, ki_shift 5,", "cosim: hold start,"), "ki_shift"),
    (printout({**REGISTERS, "plus": {**REGISTERS["plus"], "cycle": 223}}), "cycle 223, not 224"),
    (printout({**REGISTERS, "plus": {**REGISTERS["plus"], "state": 2}}), "not running"),
    (printout({**REGISTERS, "minus": {**REGISTERS["minus"], "kp_busy": 1}}), "rescale"),
])
def test_snapshots_missing_or_garbled_fail(text, message):
    with pytest.raises(ValueError, match=message):
        loop_bench.read_snapshots(text, 224, 284)


def test_snapshot_arguments_go_into_the_one_cosim_line():
    deck = 'acosim a b logic\n.model logic d_cosim simulation="x.so"\n+ sim_args=["+n=10" "+mode=2"]\n'
    changed = loop_bench.with_snapshots(deck, 224, 284)
    assert '+ sim_args=["+snapshot_plus=224" "+snapshot_minus=284" "+n=10" "+mode=2"]' in changed
    with pytest.raises(Exception, match="not one"):
        loop_bench.with_snapshots(deck.replace("sim_args", "args"), 224, 284)


# model from a loop state

def test_model_from_a_state_repeats_the_run_it_came_from():
    parameters = quiet()
    run = stepped_run(parameters)
    assert run.lock_cycle() is not None and run.lock_cycle() < STEP_AT
    assert run.trace["error"][STEP_AT] < -150 * PS

    cycles = run.trace.size - STEP_AT
    again = simulate_from(parameters, 10, cycles, state_at(run, STEP_AT))
    np.testing.assert_allclose(again.trace["error"], run.trace["error"][STEP_AT:], atol=0.01 * PS)
    np.testing.assert_array_equal(again.trace["fine"], run.trace["fine"][STEP_AT:])

    error = run.trace["error"]
    settled, _ = figures.settling_from(parameters, state_at(run, STEP_AT), error[:STEP_AT], cycles)
    assert settled == measure.settle_time(error, STEP_AT)
    assert 5 <= settled <= 60


def test_model_from_a_state_follows_the_step_sign():
    parameters = quiet()
    for step in (-200 * PS, 200 * PS):
        run = stepped_run(parameters, step=step)
        again = simulate_from(parameters, 10, 30, state_at(run, STEP_AT))
        error = again.trace["error"]
        assert np.sign(error[0]) == np.sign(step) and abs(error[0]) > 150 * PS
        assert abs(error[20]) < abs(error[0]) - 100 * PS


def test_model_state_outside_the_registers_fails():
    parameters = quiet()
    start = state_at(stepped_run(parameters), STEP_AT)
    for change, message in (({"fine": code_map.FINE_TOP + 1}, "outside the DAC"), ({"kp": 0}, "register"),
                            ({"error": 6e-9}, "detector's range")):
        with pytest.raises(ValueError, match=message):
            simulate_from(parameters, 10, 30, LoopState(**{**start.__dict__, **change}))


def test_model_settling_against_its_own_run_is_exact():
    parameters = quiet()
    cycles = STEP_AT + 160
    reference = np.zeros(cycles + 1)
    reference[STEP_AT:STEP_AT + 80] = 200 * PS
    run = simulate(parameters, 10, cycles, reference=reference, presets=PRESETS, noise=False)
    plus, minus = STEP_AT, STEP_AT + 80
    registers = {}
    for step, edge in (("plus", plus), ("minus", minus)):
        start = state_at(run, edge)
        registers[step] = {"cycle": edge, "state": logic.RUN, "closed": 1, "band": start.band, "fine": start.fine,
                           "fine_last": start.fine_last, "integral": start.integral, "kp": start.kp,
                           "kp_seed": start.kp_seed, "total_seed": start.total_seed, "kp_busy": 0,
                           "dec": start.dec, "lock": start.lock}
    error = run.trace["error"]
    times = loop_bench.REFERENCE_OFFSET + np.arange(cycles) * loop_bench.REFERENCE_PERIOD
    own = figures.lock_fine(parameters, PRESETS[0], 10)
    model = loop_bench.model_settling(printout(registers), parameters, times, error, plus, minus, plus, minus, own)
    measured = {"settle_plus_cycles": measure.settle_time(error[:minus], plus),
                "settle_minus_cycles": measure.settle_time(error, minus)}
    assert model == {"model_settle_plus_cycles": measured["settle_plus_cycles"],
                     "model_settle_minus_cycles": measured["settle_minus_cycles"]}
    assert loop_bench.settle_figures(measured, model)["settle_error_pct"] == 0.0

    with pytest.raises(ValueError, match="not at reference cycle"):
        loop_bench.model_settling(printout(registers), parameters, times + loop_bench.REFERENCE_PERIOD, error,
                                  plus, minus, plus, minus, own)


def test_table_lock_code_at_n_fref():
    # 50 kHz a code below band 19 fine BAND_CODE, which is band 20 fine 0, and 0.1 MHz a code above
    band = code_map.BAND_CODE
    table = dco_bench.Table({(19, 0): (1.0 - band * 50e-6, 0), (19, band): (1.0, 0),
                             (20, band): (1.0 + band * 1e-4, 0)})
    assert loop_bench.table_lock(table, 19, 10) == pytest.approx(band)
    assert loop_bench.table_lock(table, 20, 10) == pytest.approx(0)
    # 0.1 MHz a code on either side
    assert loop_bench.table_lock(dco_bench.Table({(19, 0): (1.0 - band * 1e-4, 0), (19, band): (1.0, 0)}), 19, 10) == \
        pytest.approx(band)
    with pytest.raises(ValueError, match="outside the table"):
        loop_bench.table_lock(table, 19, 9)


def test_model_and_tail_come_from_the_model_bench(monkeypatch, tmp_path):
    tails = {"fine512": {"fraction": -0.034, "tau": 30e-9, "slope": 0.68},
             "band32": {"fraction": -0.0136, "tau": 40e-9, "slope": 0.68}}
    monkeypatch.setattr(loop_bench.model_bench, "corner_parameters",
                        lambda folder: (quiet(mirror_tau=2e-9), {"tails": tails, "worst_tail": "fine512"}))
    parameters, tail = loop_bench.block_model(tmp_path)
    assert parameters.mirror_tau == 2e-9 and parameters.lock_window == loop_bench.LOCK_WINDOW
    assert parameters.cell_sigma == 0.0
    # the settling run's oscillator takes the share of the dac current, not of the frequency
    assert tail == {"fraction": pytest.approx(-0.05), "tau": 30e-9}
    assert (tmp_path / "parameters.json").is_file()


def test_model_from_the_transistor_registers_repeats_its_own_trace():
    parameters = quiet()
    run = stepped_run(parameters)
    cycle = STEP_AT
    state = state_at(run, cycle)
    registers = {"plus": {"cycle": cycle, "state": logic.RUN, "closed": 1, "band": state.band, "fine": state.fine,
                          "fine_last": state.fine_last, "integral": state.integral, "kp": state.kp,
                          "kp_seed": state.kp_seed, "total_seed": state.total_seed, "kp_busy": 0,
                          "dec": state.dec, "lock": state.lock},
                 "minus": {**REGISTERS["minus"], "cycle": cycle + 1}}
    text = printout(registers)
    error = run.trace["error"][cycle - 1:cycle + 10]
    times = loop_bench.REFERENCE_OFFSET + np.arange(cycle - 1, cycle + 10) * loop_bench.REFERENCE_PERIOD
    own = figures.lock_fine(parameters, state.band, 10)
    model, measured, shift = loop_bench.model_from_registers(text, parameters, times, error, cycle, own)
    assert shift == 0
    np.testing.assert_allclose(measured, error[1:])
    np.testing.assert_allclose(model, error[1:], atol=0.01 * PS)

    with pytest.raises(ValueError, match="skip"):
        loop_bench.model_from_registers(text, parameters, np.delete(times, 4), np.delete(error, 4), cycle, own)
    with pytest.raises(ValueError, match="no phase error at reference cycle"):
        loop_bench.model_from_registers(text, parameters, times + 20 * loop_bench.REFERENCE_PERIOD, error, cycle, own)
    with pytest.raises(ValueError, match="phase errors from cycle"):
        loop_bench.model_from_registers(text, parameters, times[:5], error[:5], cycle, own)

    # a run whose lock code sits 5 codes above the model's starts the model 5 codes lower
    model, _, shift = loop_bench.model_from_registers(text, parameters, times, error, cycle, own + 5)
    assert shift == -5
    assert np.max(np.abs(model - error[1:])) > 5 * PS


def test_model_frequency_at_its_own_lock_code_is_n_fref():
    parameters = quiet()
    own = figures.lock_fine(parameters, PRESETS[0], 10)
    below = loop_bench.model_frequency(parameters, PRESETS[0], int(np.floor(own)))
    above = loop_bench.model_frequency(parameters, PRESETS[0], int(np.floor(own)) + 1)
    assert below <= 10 * parameters.reference_hz <= above
    assert above / below - 1 < 1e-3


# model against the transistor run

MODEL_STEP = 8 * PS
FAST = 1.0003e9
SLOWER = 1.0001e9


def corrected(start, frequency_hz, sense=1, gain=1.0, edges=10, ratio=10):
    """A phase trace that drifts on its preset frequency and is pulled toward zero by steps and their integral."""
    cycles = np.arange(edges)
    pull = gain * MODEL_STEP * (cycles + 0.1 * cycles * (cycles - 1) / 2)
    return start + cycles * (ratio / frequency_hz - loop_bench.REFERENCE_PERIOD) - sense * np.sign(start) * pull


@pytest.mark.parametrize("start", [300 * PS, -300 * PS])
def test_a_correct_loop_on_a_table_0_02_pct_off_passes(start):
    run = corrected(start, FAST)
    model = corrected(start, SLOWER)
    # the absolute phases part by 18 ps, more than two steps
    assert np.max(np.abs(model - run)) > 2 * MODEL_STEP
    gate, failures = loop_bench.model_gate(model, run, SLOWER, FAST, -2 * PS, MODEL_STEP, 10)
    assert failures == []
    assert gate["transistor_model_error_ps"] == pytest.approx(0, abs=1e-6)
    assert gate["transistor_model_phase_ps"] == pytest.approx(np.max(np.abs(model - run)) * 1e12)
    assert gate["transistor_model_edges"] == 10


@pytest.mark.parametrize("start", [300 * PS, -300 * PS])
def test_an_inverted_decision_fails(start):
    run = corrected(start, FAST, sense=-1)
    model = corrected(start, SLOWER)
    gate, failures = loop_bench.model_gate(model, run, SLOWER, FAST, -2 * PS, MODEL_STEP, 10)
    assert len(failures) == 1 and "more than 2 steps of 8.00 ps" in failures[0]
    # twice the pull at the last edge, 9 + 3.6 steps each
    assert gate["transistor_model_error_ps"] == pytest.approx(2 * 12.6 * 8, rel=1e-6)
    assert gate["transistor_model_edges"] == 10


@pytest.mark.parametrize("gain, failing", [(0.85, False), (0.8, True), (1.15, False), (1.2, True)])
def test_a_model_gain_apart_fails_past_two_steps(gain, failing):
    # the pull reaches 12.6 steps at the last edge, so a gain 16 % apart stands about two steps off
    run = corrected(300 * PS, FAST)
    model = corrected(300 * PS, SLOWER, gain=gain)
    gate, failures = loop_bench.model_gate(model, run, SLOWER, FAST, 0.0, MODEL_STEP, 10)
    assert gate["transistor_model_error_ps"] == pytest.approx(abs(1 - gain) * 12.6 * 8, rel=1e-6)
    assert bool(failures) == failing


def test_equal_lines_with_an_offset_pass():
    run = corrected(300 * PS, FAST)
    for offset in (40 * PS, -40 * PS):
        gate, failures = loop_bench.model_gate(run + offset, run, FAST, FAST, 0.0, MODEL_STEP, 10)
        assert failures == [] and gate["transistor_model_error_ps"] == pytest.approx(0, abs=1e-6)
        assert gate["transistor_model_phase_ps"] == pytest.approx(40)


def test_a_flip_early_in_the_window_limits_the_span():
    # the run passes the flip point at +2 ps on its fourth edge and turns back, the model goes on
    model = corrected(30 * PS, FAST)
    run = model.copy()
    run[4:] = run[3] + 2 * MODEL_STEP * np.arange(1, 7)
    assert run[2] > 2 * PS > run[3]
    gate, failures = loop_bench.model_gate(model, run, FAST, FAST, 2 * PS, MODEL_STEP, 10)
    assert gate["transistor_model_edges"] == 4
    assert failures == [] and gate["transistor_model_error_ps"] == pytest.approx(0, abs=1e-6)

    # with the flip point below the whole run every edge counts
    gate, failures = loop_bench.model_gate(model, run, FAST, FAST, -500 * PS, MODEL_STEP, 10)
    assert gate["transistor_model_edges"] == 10 and failures


@pytest.mark.parametrize("model, run, frequencies, message", [
    (corrected(300 * PS, FAST)[:9], corrected(300 * PS, FAST), (FAST, FAST), "pair up"),
    (corrected(300 * PS, FAST)[:1], corrected(300 * PS, FAST)[:1], (FAST, FAST), "not two"),
    (np.full(10, np.nan), corrected(300 * PS, FAST), (FAST, FAST), "finite"),
    (corrected(300 * PS, FAST), corrected(300 * PS, FAST), (0.0, FAST), "positive"),
    (corrected(300 * PS, FAST), corrected(300 * PS, FAST), (FAST, np.nan), "positive"),
    (corrected(300 * PS, FAST), np.concatenate(([0.0], corrected(300 * PS, FAST)[1:])), (FAST, FAST), "flip point"),
    (corrected(300 * PS, FAST).reshape(2, 5), corrected(300 * PS, FAST).reshape(2, 5), (FAST, FAST), "pair up"),
])
def test_model_gate_on_garbled_or_short_input_fails(model, run, frequencies, message):
    with pytest.raises(ValueError, match=message):
        loop_bench.model_gate(model, run, *frequencies, 0.0, MODEL_STEP, 10)


# figure

@pytest.mark.parametrize("model, measured, worst", [
    ((22, 30), (20, 25), 20.0),
    ((30, 22), (25, 20), 20.0),
    ((18, 25), (20, 25), 10.0),
    ((25, 18), (25, 20), 10.0),
])
def test_settle_error_takes_the_worse_step(model, measured, worst):
    figures_ = loop_bench.settle_figures(
        {"settle_plus_cycles": measured[0], "settle_minus_cycles": measured[1]},
        {"model_settle_plus_cycles": model[0], "model_settle_minus_cycles": model[1]})
    assert figures_["settle_error_pct"] == pytest.approx(worst)
    assert figures_["model_settle_plus_cycles"] == model[0]


# transistor run gate

BAND = code_map.BAND_CODE
TABLE = dco_bench.Table({(19, 0): (0.95 - BAND * 50e-6, 0), (19, BAND): (0.95, 0),
                         (20, BAND): (0.95 + BAND * 50e-6, 0)})


def test_proportional_step_from_the_table_slope():
    # 50 kHz a code 12 codes below 0.95 GHz and kp 20 give 10 ns x 1 MHz / f a cycle
    step = loop_bench.proportional_step(TABLE, 19, BAND - 12, 20)
    assert step == pytest.approx(10e-9 * 20 * 50e3 / (0.95e9 - 12 * 50e3), rel=1e-6)
    assert loop_bench.proportional_step(TABLE, 19, BAND - 12, 40) == pytest.approx(2 * step, rel=1e-6)


def trace(start, per_cycle, cycles=11):
    return start - per_cycle * np.arange(cycles)


STEP = 10 * PS
COUNTS = [10] * 9


def test_open_loop_trace_fails_the_correction_gate():
    # a preset 0.0029 % fast moves a late fb 0.29 ps a cycle toward zero on its own
    error = trace(390 * PS, 0.29 * PS)
    gate, failures = loop_bench.transistor_gate(error, 0.0029, STEP, -2 * PS, COUNTS, 10)
    assert gate["transistor_drift_ps"] == pytest.approx(1.45)
    assert gate["transistor_margin_steps"] == pytest.approx(0.0, abs=1e-6)
    assert len(failures) == 1 and "correction" in failures[0]


def test_correcting_trace_passes_and_prints_its_margin():
    error = trace(390 * PS, 8.29 * PS)
    gate, failures = loop_bench.transistor_gate(error, 0.0029, STEP, -2 * PS, COUNTS, 10)
    assert failures == []
    assert gate["transistor_margin_steps"] == pytest.approx(4.0)
    assert gate["transistor_step_ps"] == pytest.approx(10.0)

    # just short of 1.5 steps fails, just over passes
    for per_cycle, failing in ((0.29 + 2.9, True), (0.29 + 3.1, False)):
        _, failures = loop_bench.transistor_gate(trace(390 * PS, per_cycle * PS), 0.0029, STEP, 0.0, COUNTS, 10)
        assert bool(failures) == failing


def test_early_start_counts_drift_away_from_zero_against_the_loop():
    # fb early and the preset fast: the drift takes fb further early, so the loop must beat it
    error = -trace(300 * PS, 6 * PS) - 1 * PS * np.arange(11)
    gate, failures = loop_bench.transistor_gate(error, 0.02, STEP, 3 * PS, COUNTS, 10)
    assert gate["transistor_drift_ps"] == pytest.approx(-10.0)
    assert gate["transistor_margin_steps"] == pytest.approx((25 + 10) / 10)
    assert failures == []


def test_wrong_count_fails_the_run():
    _, failures = loop_bench.transistor_gate(trace(390 * PS, 8.29 * PS), 0.0029, STEP, 0.0, [10, 10, 11, 10], 10)
    assert len(failures) == 1 and "1 of 4 fb periods are not 10 DCO cycles (11)" in failures[0]
    _, failures = loop_bench.transistor_gate(trace(390 * PS, 8.29 * PS), 0.0029, STEP, 0.0, [8] * 4, 8)
    assert failures == []


def test_start_near_the_flip_point_fails_the_run():
    # 62 ps with the flip point at +8 ps is inside eight 10 ps steps and 8 ps
    _, failures = loop_bench.transistor_gate(trace(62 * PS, 8 * PS), 0.0, STEP, 8 * PS, COUNTS, 10)
    assert any("flip point" in failure for failure in failures)
    _, failures = loop_bench.transistor_gate(trace(97 * PS, 8 * PS), 0.0, STEP, 8 * PS, COUNTS, 10)
    assert failures == []


@pytest.mark.parametrize("error, step, counts, message", [
    (trace(390 * PS, 8 * PS, cycles=5), STEP, COUNTS, "more than 5 cycles"),
    (trace(390 * PS, 8 * PS), 0.0, COUNTS, "not positive"),
    (trace(390 * PS, 8 * PS), STEP, [], "no whole fb period"),
])
def test_transistor_gate_on_missing_input_fails(error, step, counts, message):
    with pytest.raises(ValueError, match=message):
        loop_bench.transistor_gate(error, 0.0, step, 0.0, counts, 10)


# characterisation windows

def test_near_windows_hold_a_pattern_at_the_measured_frequency():
    assert loop_bench.near_window(1.0) == pytest.approx(20e-9)
    assert loop_bench.near_window(0.8) == pytest.approx(25e-9)
    # 15 % slower than the guess still leaves a whole pattern and its closing edge
    slow = 0.8e9 * 0.85
    edges = np.arange(0.0, 60e-9, 1 / slow)
    window = loop_bench.near_window(0.8)
    assert measure.mean_frequency(edges, (50e-9 - window, 50e-9), 16) == pytest.approx(slow)
    with pytest.raises(ValueError):
        loop_bench.near_window(0.0)


def test_ratio_setting(monkeypatch):
    monkeypatch.delenv("BUGALO_RATIO", raising=False)
    assert loop_bench.ratio_setting() == 10
    monkeypatch.setenv("BUGALO_RATIO", "8")
    assert loop_bench.ratio_setting() == 8
    for text in ("11", "eight"):
        monkeypatch.setenv("BUGALO_RATIO", text)
        with pytest.raises(ValueError, match="BUGALO_RATIO"):
            loop_bench.ratio_setting()


# fixed-code run

def square(time, rising, high=0.45e-9, supply=1.8, edge=10 * PS):
    """A clock of the given rising edges with ramps of edge, sampled at time."""
    points, levels = [0.0], [0.0]
    for start in rising:
        points += [start - edge / 2, start + edge / 2, start + high - edge / 2, start + high + edge / 2]
        levels += [0.0, supply, supply, 0.0]
    return np.interp(time, points, levels)


def fixed_record(step, ratio=10, count=None, cycles=260):
    """clk_out with a 16-cycle triangle pattern of 8 steps peak to peak, and fb on every count-th edge."""
    count = ratio if count is None else count
    periods = 1e-9 + step * np.where(np.arange(cycles) % 16 < 8, 1.0, -1.0)
    rising = 2e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0.0, rising[-1] + 1e-9, 2 * PS)
    return {"time": time, "v(clk_out)": square(time, rising),
            "v(fb)": square(time, rising[::count] + 300 * PS, high=count * 0.5e-9)}


@pytest.mark.parametrize("ratio, cycles", [(10, 160), (8, 32), (9, 288)])
def test_fixed_code_window_holds_two_patterns_of_both(ratio, cycles):
    assert loop_bench.fixed_code_cycles(ratio) == cycles


def test_fixed_code_figures_read_the_pattern_tie():
    # the window opens mid-pattern, which tilts the fitted period a little
    figures = loop_bench.fixed_code_figures(fixed_record(0.125 * PS), 10, 1.8)
    assert figures["fixed_code_tie_ps"] == pytest.approx(1.0, rel=0.06)
    assert figures["fixed_code_period_rms_ps"] == pytest.approx(0.125, abs=0.005)
    # ten-cycle sums of the pattern run from 6 steps long to 6 short
    assert figures["fixed_code_fb_spread_ps"] == pytest.approx(1.5, abs=0.02)
    larger = loop_bench.fixed_code_figures(fixed_record(0.25 * PS), 10, 1.8)
    assert larger["fixed_code_tie_ps"] == pytest.approx(2 * figures["fixed_code_tie_ps"], rel=1e-3)


def test_fixed_code_figures_fail_a_wrong_count_or_a_short_record():
    with pytest.raises(ValueError, match="not 10"):
        loop_bench.fixed_code_figures(fixed_record(0.125 * PS, count=9), 10, 1.8)
    with pytest.raises(ValueError, match="cycles"):
        loop_bench.fixed_code_figures(fixed_record(0.125 * PS, cycles=150), 10, 1.8)
    record = fixed_record(0.125 * PS)
    record["v(clk_out)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="rising"):
        loop_bench.fixed_code_figures(record, 10, 1.8)


def test_fixed_code_deck_releases_the_divider_and_saves_clk_out_and_fb(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text((loop_bench.analog.ROOT / "circuits" / "band_dac.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = loop_bench.fixed_code_deck(19, 428, 10, 1.0).splitlines()
    assert "vdiv_rst div_rst 0 pwl(0 {vdd} 8.000n {vdd} 8.050n 0)" in lines
    assert "vn0 n0 0 {vdd*0}" in lines and "vn1 n1 0 {vdd*1}" in lines
    assert "vpresc_en presc_en 0 {vdd*1}" in lines
    assert "wrdata ck.dat v(clk_out) v(fb)" in lines
    stop = next(line for line in lines if line.startswith(".tran")).split()[2]
    assert float(stop[:-1]) == pytest.approx(31 + 1.05 * 160 + 2, abs=0.01)
    with pytest.raises(ValueError):
        loop_bench.fixed_code_deck(19, 428, 10, 0.0)


# settling run's divider

def divider_record(ratio, count, delay, rise, supply=1.8, high=None):
    """A divider bench record whose fb rises `delay` after ck edge `count` from each release, in `rise`."""
    high = ratio // 2 if high is None else high
    clock = model_benches.REFERENCE_PERIOD / ratio
    releases = model_benches.release_times(ratio)
    stop = releases[-1] + model_benches.RUN_PERIODS * model_benches.REFERENCE_PERIOD
    time = np.arange(0.0, stop, 1e-12)
    ck = np.where((time % clock) < clock / 2, supply, 0.0)
    reset = np.full(time.size, supply)
    fb = np.zeros(time.size)
    edge = 30e-12
    for index, release in enumerate(releases):
        let_go = release + 40e-12
        hold = releases[index + 1] - model_benches.RESET_CYCLES * clock if index + 1 < len(releases) else stop
        reset[(time >= let_go) & (time < hold)] = 0.0
        first_ck = (np.floor(let_go / clock) + 1) * clock
        start = first_ck + (count - 1) * clock + delay - rise / 2
        for cycle in range(4):
            up = start + cycle * ratio * clock
            if up > hold:
                break
            ramp = np.clip((time - up) / rise, 0.0, 1.0) - np.clip((time - up - high * clock) / rise, 0.0, 1.0)
            fb = np.maximum(fb, supply * ramp * (time < hold))
    return {"time": time, "v(ck)": ck, "v(div_rst)": reset, "v(fb)": fb}, releases


def test_divider_timing_reads_count_delay_and_edge():
    data, releases = divider_record(10, 10, 240e-12, 60e-12)
    timing = loop_bench.divider_timing(data, 10, releases, 1.8)
    assert len(timing) == 4
    for row in timing:
        assert row["count"] == 10 and row["high_cycles"] == 5
        assert row["delay_s"] == pytest.approx(240e-12, abs=2e-12)
        assert row["rise_s"] == pytest.approx(60e-12, abs=3e-12)
    data, releases = divider_record(8, 7, 480e-12, 120e-12)
    timing = loop_bench.divider_timing(data, 8, releases, 1.8)
    assert {row["count"] for row in timing} == {7}
    assert timing[0]["delay_s"] == pytest.approx(480e-12, abs=2e-12)
    assert timing[0]["rise_s"] == pytest.approx(120e-12, abs=3e-12)


def test_settling_fit_from_the_divider_bench(monkeypatch):
    data, _ = divider_record(10, 10, 240e-12, 60e-12)
    monkeypatch.setattr(loop_bench.measure, "read_wrdata", lambda path, names: data)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    tail = {"fraction": -0.05, "tau": 30e-9}
    fitted = loop_bench.settling_fit(tail, 10, Path("blocks"))
    assert fitted["count"] == 10 and fitted["high_cycles"] == 5
    assert fitted["fb_rise_ps"] == pytest.approx(60, abs=3)
    assert fitted["divider_delay_ps"] == pytest.approx(240 - 30 - 30, abs=3)
    assert fitted["tail_fraction"] == -0.05 and fitted["tail_tau_ns"] == pytest.approx(30)

    # a divider quicker than the behavioural path cannot be fitted
    data, _ = divider_record(10, 10, 40e-12, 60e-12)
    with pytest.raises(Exception, match="leaves"):
        loop_bench.settling_fit(tail, 10, Path("blocks"))


# transistor run's figures

def transistor_record(path, preset_period=1000.0 * PS, open_period=1000.3 * PS, supply=1.8):
    """A transistor run's record: the ring from 7 ns at one period, slower from release, and fb every tenth edge."""
    release = loop_bench.REFERENCE_OFFSET + 4 * loop_bench.REFERENCE_PERIOD
    time = np.arange(0.0, 150e-9, 2 * PS)
    before = np.arange(7e-9, release, preset_period)
    after = before[-1] + np.cumsum(np.full(int((time[-1] - before[-1]) / open_period) - 1, open_period))
    ck = np.concatenate((before, after))
    nominal = loop_bench.REFERENCE_OFFSET + loop_bench.REFERENCE_PERIOD * np.arange(16)
    ref = nominal + np.where(nominal > release + 1e-9, loop_bench.TRANSISTOR_STEP, 0.0)
    fb = ck[ck > release][9::10] + 100 * PS
    fb = fb[fb < ck[-1] - 1e-9]
    columns = [time, square(time, ref, high=5e-9, supply=supply), square(time, fb, high=5e-9, supply=supply),
               square(time, ck, high=0.5e-9, supply=supply), np.zeros_like(time), np.zeros_like(time),
               np.full(time.size, 0.7), np.full(time.size, 1.2), np.full(time.size, -5e-3)]
    header = " ".join(["time"] + loop_bench.PROBED)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")
    return release


def test_transistor_open_loop_frequency_comes_after_release(tmp_path):
    # a ring 0.03 % slower from release on than in the window before it
    release = transistor_record(tmp_path / "transistor.dat")
    figures_, times, error = loop_bench.evaluate_transistor(tmp_path / "transistor.dat", 1.8, release)
    assert figures_["preset_ghz"] == pytest.approx(1.0, rel=1e-6)
    assert figures_["open_loop_ghz"] == pytest.approx(1 / 1.0003, rel=1e-6)
    assert figures_["open_loop_error_pct"] == pytest.approx((1 / 1.0003 - 1) * 100, rel=1e-4)
    assert figures_["preset_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures_["transistor_count_errors"] == 0
    release = transistor_record(tmp_path / "faster.dat", open_period=999.7 * PS)
    figures_, _, _ = loop_bench.evaluate_transistor(tmp_path / "faster.dat", 1.8, release)
    assert figures_["open_loop_ghz"] == pytest.approx(1 / 0.9997, rel=1e-6)


# settling run's start

@pytest.mark.parametrize("delay, phase", [(0.0, 0.0), (0.25e-9, -90.0), (0.75e-9, 90.0), (-0.25e-9, 90.0),
                                          (1.1e-9, -36.0), (-0.6e-9, -144.0), (0.5e-9, -180.0)])
def test_start_phase_delays_the_oscillator_modulo_its_period(delay, phase):
    assert loop_bench.start_phase(delay, 1e-9) == pytest.approx(phase)
    assert -180.0 <= loop_bench.start_phase(delay, 1e-9) < 180.0


def test_start_phase_follows_the_period():
    assert loop_bench.start_phase(0.25e-9, 1.25e-9) == pytest.approx(-72.0)
    for period, delay in ((0.0, 1e-10), (-1e-9, 1e-10), (1e-9, np.nan)):
        with pytest.raises(ValueError, match="start phase"):
            loop_bench.start_phase(delay, period)


def start_record(first_fb, period=1.02e-9, release=41.37e-9, supply=1.8):
    """ck from time zero, the stepped reference, the divider's release and fb rising first at first_fb."""
    time = np.arange(0.0, 71e-9, 2 * PS)
    ck = 0.3e-9 + period * np.arange(int((time[-1] - 0.3e-9) / period))
    nominal = loop_bench.REFERENCE_OFFSET + loop_bench.REFERENCE_PERIOD * np.arange(7)
    ref = nominal + np.where(nominal > 42e-9, loop_bench.PHASE_STEP, 0.0)
    fb = first_fb + loop_bench.REFERENCE_PERIOD * np.arange(2)
    return {"time": time, "v(ref)": square(time, ref, high=5e-9, supply=supply),
            "v(fb)": square(time, fb, high=5e-9, supply=supply),
            "v(clk_out)": square(time, ck + 25 * PS, high=period / 2, supply=supply),
            "v(div_rst_probe)": np.interp(time, [0.0, release - 5 * PS, release + 5 * PS], [1.0, 1.0, 0.0]),
            "v(ck_probe)": square(time, ck, high=period / 2, supply=1.0)}


@pytest.mark.parametrize("offset", [-356 * PS, 434 * PS])
def test_start_edges_read_the_first_edge_against_the_unstepped_reference(offset):
    first = loop_bench.REFERENCE_OFFSET + 5 * loop_bench.REFERENCE_PERIOD + offset
    edges = loop_bench.start_edges(start_record(first), 1.8, 41e-9)
    assert edges["first_edge"] == pytest.approx(offset, abs=0.01 * PS)
    assert edges["fb"] == pytest.approx(first, abs=0.01 * PS)
    assert edges["release"] == pytest.approx(41.37e-9, abs=0.01 * PS)
    # ck edges at 0.3 ns + k 1.02 ns, the first after release is the 42nd
    assert edges["ck"] == pytest.approx(0.3e-9 + 41 * 1.02e-9, abs=0.01 * PS)
    assert edges["period"] == pytest.approx(1.02e-9, rel=1e-6)


def test_start_edges_fail_without_a_release_ck_or_fb():
    first = loop_bench.REFERENCE_OFFSET + 5 * loop_bench.REFERENCE_PERIOD
    record = start_record(first, release=1.1e-9)
    with pytest.raises(ValueError, match="edges before release"):
        loop_bench.start_edges(record, 1.8, 41e-9)
    record = start_record(first)
    record["v(div_rst_probe)"] = np.ones_like(record["time"])
    with pytest.raises(ValueError):
        loop_bench.start_edges(record, 1.8, 41e-9)
    record = start_record(first)
    record["v(fb)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        loop_bench.start_edges(record, 1.8, 41e-9)


def placed_divider(shift, release_delay, period, first_ck=0.337e-9, release=41.374e-9, latency=9.149e-9):
    """fb's first edge of a divider that counts from the first ck edge after its release, ck moved by shift."""
    ck = first_ck + shift % period + period * np.arange(80)
    counted = ck[ck > release + release_delay][0]
    return counted + latency, counted


@pytest.mark.parametrize("period", [1.0001e-9, 0.8e-9])
@pytest.mark.parametrize("target", [-356 * PS, 352 * PS, 434 * PS, 637 * PS, 1.9e-9])
def test_settling_start_lands_fb_on_the_target(period, target):
    nominal = loop_bench.REFERENCE_OFFSET + 5 * loop_bench.REFERENCE_PERIOD
    fb, counted = placed_divider(0.0, 0.0, period)
    free = {"first_edge": fb - nominal, "fb": fb, "release": 41.374e-9, "ck": counted, "period": period}
    start = loop_bench.settling_start(free, target)
    assert -180.0 <= start["init_phase"] < 180.0
    shift = -start["init_phase"] / 360 * period
    fb, counted = placed_divider(shift, start["release_delay"], period)
    assert fb - nominal == pytest.approx(target, abs=1e-3 * PS)

    # half a period from the delayed release where the edge comes late enough
    after = counted - 41.374e-9
    if after >= period / 2:
        assert after - start["release_delay"] == pytest.approx(period / 2, abs=1e-3 * PS)
    else:
        assert start["release_delay"] == 0.0


def test_settling_start_fails_a_target_before_the_release():
    # the free run's first ck edge after release comes 963 ps after it at 1 ns a period
    nominal = loop_bench.REFERENCE_OFFSET + 5 * loop_bench.REFERENCE_PERIOD
    fb, counted = placed_divider(0.0, 0.0, 1e-9)
    free = {"first_edge": fb - nominal, "fb": fb, "release": 41.374e-9, "ck": counted, "period": 1e-9}
    assert counted - 41.374e-9 == pytest.approx(963 * PS, abs=0.01 * PS)
    start = loop_bench.settling_start(free, free["first_edge"] - 962 * PS)
    assert start["release_delay"] == 0.0
    with pytest.raises(ValueError, match="before the settling divider's release"):
        loop_bench.settling_start(free, free["first_edge"] - 964 * PS)


def test_settling_start_fails_edges_out_of_order():
    free = {"first_edge": -356 * PS, "fb": 50.67e-9, "release": 41.6e-9, "ck": 41.52e-9, "period": 1e-9}
    with pytest.raises(ValueError, match="out of order"):
        loop_bench.settling_start(free, 434 * PS)


def test_settling_deck_takes_the_start_phase_and_release_delay(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    presets = {"cal_band": 19, "cal_fine": 500, "cal_kp": 20}
    fitted = {"count": 10, "high_cycles": 5, "divider_delay_ps": 180.0, "fb_rise_ps": 60.0,
              "tail_fraction": -0.05, "tail_tau_ns": 30.0}
    arguments = (presets, WIRED_TABLE, 1.5e-9, 1.8, [(41e-9, loop_bench.PHASE_STEP)], 80e-9, 10, fitted)
    lines = loop_bench.settling_deck(*arguments, init_phase=-123.5, release_delay=435e-12,
                                     vectors=loop_bench.START_VECTORS).splitlines()
    (oscillator,) = [line for line in lines if line.startswith(".model dco d_osc")]
    assert "init_phase=-123.5000" in oscillator
    assert "arelease div_rst_d div_release release_inverter" in lines
    assert ".model release_inverter d_inverter rise_delay=445.00p fall_delay=445.00p" in lines
    assert "wrdata settling.dat " + " ".join(loop_bench.START_VECTORS) in lines

    lines = loop_bench.settling_deck(*arguments).splitlines()
    assert any(line.startswith(".model dco d_osc") and "init_phase=0.0000" in line for line in lines)
    assert ".model release_inverter d_inverter rise_delay=10.00p fall_delay=10.00p" in lines
    assert "wrdata settling.dat " + " ".join(loop_bench.SAVED) in lines


# bench exit

WIRED_TABLE = dco_bench.Table({(19, 0): (0.975, 0), (19, 512): (1.0, 0), (20, 512): (1.025, 0)})


def fixed_code(band, fine, ratio, frequency_ghz, folder):
    assert (band, fine, ratio) == (19, 500, 10)
    return {"fixed_code_tie_ps": 0.75, "fixed_code_period_rms_ps": 0.1, "fixed_code_fb_spread_ps": 0.2}


def wired_bench(monkeypatch, tmp_path, transistor_error, counts=COUNTS, fixed=fixed_code, model_error=None,
                settling_edge=430.0, phases=None):
    """The bench's main with every run replaced by a known answer.

    The transistor run's first fb edge is +434 ps and the free settling
    run's -356 ps; phases collects the settling decks' start phases, release
    delays and vectors.
    """
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("BUGALO_RATIO", raising=False)
    deck = '.model logic d_cosim simulation="x.so"\n+ sim_args=["+n=10"]\n'
    bench = loop_bench
    monkeypatch.setattr(bench, "characterise", lambda folder, target: WIRED_TABLE)
    monkeypatch.setattr(bench, "calibrate", lambda table, folder, ratio: {"cal_band": 19, "cal_fine": 500,
                                                                         "cal_kp": 20})
    monkeypatch.setattr(bench, "hold_release_cycle", lambda presets, folder, ratio: 9)
    monkeypatch.setattr(bench, "loop_deck", lambda *arguments: deck)
    phases = [] if phases is None else phases

    def settling_deck(*arguments, init_phase=0.0, release_delay=0.0, vectors=loop_bench.SAVED):
        phases.append((init_phase, release_delay, vectors))
        return deck

    monkeypatch.setattr(bench, "settling_deck", settling_deck)

    def run(text, folder, name, memory_gb=None):
        # only the free start runs without the register printout
        assert ("+snapshot_plus=" in text) == (Path(folder).name != "settling_start")
        log = tmp_path / f"{name}.log"
        log.write_text("")
        return {}, log

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(bench, "start_edges", lambda data, supply, release: {
        "first_edge": -356 * PS, "fb": 50.644e-9, "release": 41.374e-9, "ck": 41.495e-9, "period": 1e-9})
    monkeypatch.setattr(bench, "block_model", lambda folder: (quiet(detector_offset=2 * PS),
                                                              {"fraction": -0.05, "tau": 30e-9}))
    monkeypatch.setattr(bench, "settling_fit", lambda tail, ratio, folder: {"count": 10})
    monkeypatch.setattr(bench.analog, "dco_step", lambda *arguments: {"tau": 2e-9, "stepped_ghz": 1.0,
                                                                      "record": None})
    times = loop_bench.REFERENCE_OFFSET + np.arange(11, 22) * loop_bench.REFERENCE_PERIOD
    monkeypatch.setattr(bench, "fixed_code_tie", fixed)
    monkeypatch.setattr(bench, "evaluate_settling", lambda *arguments: (
        {"lock_cycles": 139, "settling_tie_pp_ps": 20.0, "settling_first_edge_ps": settling_edge}, times, times * 0))
    monkeypatch.setattr(bench, "evaluate_transistor", lambda *arguments: (
        {"preset_ghz": 1.0, "preset_error_pct": 0.0029, "preset_window": (0, 1), "fb_counts": np.array(counts),
         "first_edge_ps": 434.0, "open_loop_ghz": 1.0}, times, transistor_error))
    monkeypatch.setattr(bench, "deck_window", lambda *arguments: {"frequency_ghz": 1.0})

    # the model from the registers at the run's third edge, on the run's own preset frequency
    model = transistor_error if model_error is None else model_error

    def from_registers(*arguments):
        if isinstance(model, Exception):
            raise model
        return np.asarray(model[2:]), np.asarray(transistor_error[2:]), 0

    monkeypatch.setattr(bench, "model_from_registers", from_registers)
    monkeypatch.setattr(bench, "model_frequency", lambda parameters, band, fine: 1.0e9)
    monkeypatch.setattr(bench, "model_settling", lambda *arguments: {"model_settle_plus_cycles": 24,
                                                                     "model_settle_minus_cycles": 22})
    monkeypatch.setattr(bench, "settle_figures", lambda settling, model: {"settle_error_pct": 4.3})
    return bench.main


def test_bench_fails_an_open_loop_transistor_run(monkeypatch, tmp_path, capsys):
    step = loop_bench.proportional_step(WIRED_TABLE, 19, 500, 20)
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 10e-9 * 0.0029e-2))
    assert main() == 1
    captured = capsys.readouterr()
    printed = spice.figures(captured.out)
    assert printed["transistor_margin_steps"] == pytest.approx(0.0, abs=1e-6)
    assert printed["transistor_step_ps"] == pytest.approx(step * 1e12, rel=1e-3)
    assert printed["transistor_model_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert printed["settle_error_pct"] == pytest.approx(4.3)
    assert "loop bench: transistor run: the correction over 5 cycles" in captured.err


def test_bench_fails_a_model_that_corrects_the_other_way(monkeypatch, tmp_path, capsys):
    run = trace(390 * PS, 8 * PS)
    main = wired_bench(monkeypatch, tmp_path, run, model_error=2 * run[0] - run)
    assert main() == 1
    captured = capsys.readouterr()
    printed = spice.figures(captured.out)
    # 16 ps a cycle apart over the nine edges from the third
    assert printed["transistor_model_error_ps"] == pytest.approx(16 * 8, rel=1e-3)
    assert printed["transistor_model_edges"] == 9
    assert printed["transistor_margin_steps"] > 3
    assert "loop bench: model against the transistor run: the model's correction" in captured.err


def test_bench_fails_when_the_model_cannot_run(monkeypatch, tmp_path, capsys):
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS),
                       model_error=ValueError("the settling log has no plus_fine"))
    assert main() == 1
    captured = capsys.readouterr()
    assert "transistor_model_error_ps" not in spice.figures(captured.out)
    assert "loop bench: model against the transistor run: the settling log has no plus_fine" in captured.err


def test_bench_starts_the_settling_oscillator_on_the_transistor_runs_first_edge(monkeypatch, tmp_path, capsys):
    phases = []
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS), phases=phases)
    assert main() == 0
    printed = spice.figures(capsys.readouterr().out)
    # 790 ps later at 1 ns a ck cycle, and the ck edge that then raises fb half a cycle after the release
    assert phases == [(0.0, 0.0, loop_bench.START_VECTORS),
                      (pytest.approx(-360 * 0.79 + 360), pytest.approx(0.411e-9), loop_bench.SAVED)]
    assert printed["settling_start_phase_deg"] == pytest.approx(75.6)
    assert printed["settling_release_delay_ps"] == pytest.approx(411)
    assert printed["settling_free_first_edge_ps"] == pytest.approx(-356)
    assert printed["first_edge_ps"] == pytest.approx(434)
    assert printed["first_edge_gap_ps"] == pytest.approx(-4)


@pytest.mark.parametrize("edge, failing", [(454.5, True), (453.5, False), (413.5, True), (414.5, False)])
def test_bench_fails_first_edges_apart_by_more_than_20_ps(monkeypatch, tmp_path, capsys, edge, failing):
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS), settling_edge=edge)
    assert main() == int(failing)
    captured = capsys.readouterr()
    assert spice.figures(captured.out)["first_edge_gap_ps"] == pytest.approx(edge - 434)
    assert ("fb's first edge lands" in captured.err) == failing


def test_bench_passes_a_correcting_transistor_run(monkeypatch, tmp_path, capsys):
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS))
    assert main() == 0
    assert spice.figures(capsys.readouterr().out)["transistor_margin_steps"] > 3


def test_bench_adds_the_fixed_code_tie_to_the_settling_runs(monkeypatch, tmp_path, capsys):
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS))
    assert main() == 0
    printed = spice.figures(capsys.readouterr().out)
    assert printed["settling_tie_pp_ps"] == pytest.approx(20.0)
    assert printed["fixed_code_tie_ps"] == pytest.approx(0.75)
    assert printed["tie_pp_ps"] == pytest.approx(20.75)


def test_bench_fails_without_the_fixed_code_run(monkeypatch, tmp_path, capsys):
    def broken(*arguments):
        raise spice.SimulationError("ngspice exited 1")

    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS), fixed=broken)
    assert main() == 1
    captured = capsys.readouterr()
    printed = spice.figures(captured.out)
    assert "tie_pp_ps" not in printed and "fixed_code_tie_ps" not in printed
    assert printed["settling_tie_pp_ps"] == pytest.approx(20.0)
    assert "loop bench: fixed-code run: ngspice exited 1" in captured.err


def test_bench_fails_a_wrong_count(monkeypatch, tmp_path, capsys):
    main = wired_bench(monkeypatch, tmp_path, trace(390 * PS, 8 * PS), counts=[10, 9, 10])
    assert main() == 1
    assert "fb periods are not 10 DCO cycles" in capsys.readouterr().err


def test_hold_start_leaves_a_pattern_before_release_at_every_ratio():
    assert loop_bench.hold_wait(10) == loop_bench.HOLD_WAIT
    # the ring's first edge came 6.7 ns into the 0.8 GHz run and 16 ns settle, so 17 edges need 20 ns more
    for ratio in (8, 9, 10):
        window = loop_bench.hold_wait(ratio) * loop_bench.REFERENCE_PERIOD + 1e-9 - 6.7e-9 - loop_bench.RING_SETTLE
        assert window * ratio * 1e8 >= 17
        assert loop_bench.preset_step(ratio) - loop_bench.PRESET_STEP == pytest.approx(
            (loop_bench.hold_wait(ratio) - loop_bench.HOLD_WAIT) * loop_bench.REFERENCE_PERIOD)
    assert "+power_wait=5" in loop_bench.hold_arguments({"cal_band": 11, "cal_fine": 531, "cal_kp": 14}, 8)


def count_from_lines(lines, levels, hold=0):
    """The array count that array_count's B sources give for 0/1 line levels."""

    def level(match):
        name = match.group(1)
        return str(hold if name == "hold_count_v" else levels[name[:-len("_count_v")]])

    return sum(eval(re.sub(r"v\(([a-z0-9_]+)\)", level, line.split(" v = ", 1)[1]))
               for line in lines if line.startswith("barray_count"))


def cell_decode(levels):
    """Conducting cells, each from its own gate's table in logic_bench.dac_stage (first input the lowest bit)."""
    from bugalo import logic_bench
    fixed = {"high": 1, "low": 0}
    gate = re.compile(r"^a(\S+)_stage \[([^\]]*)\] (\S+)_d lut_([01]+)$")
    count = 0
    for line in logic_bench.dac_stage(source="", suffix="_d"):
        match = gate.match(line)
        if not match or match.group(3) not in {logic_bench.array_node(index) for index in range(519)}:
            continue
        inputs = [fixed[node] if node in fixed else levels[node] for node in match.group(2).split()]
        count += int(match.group(4)[sum(bit << place for place, bit in enumerate(inputs))])
    return count


def thermometer(band, fine):
    top = 8 * band + (fine >> code_map.BINARY_BITS)
    levels = {f"row{row}": int(8 * row + 8 <= top) for row in range(65)}
    levels.update({f"column{column}": int(column < top % 8) for column in range(7)})
    return levels


CELL = code_map.CELL_CODE


@pytest.mark.parametrize("band, fine, expected", [(0, 0, 0), (0, CELL, 1), (19, 6 * CELL + 44, 158),
                                                  (18, code_map.FINE_TOP, 159), (62, code_map.FINE_TOP, 511),
                                                  (63, 7 * CELL, 511), (64, 7 * CELL, 519)])
def test_array_count_gives_the_conducting_cells_of_a_code(band, fine, expected):
    lines, nodes = loop_bench.array_count("_cosim")
    assert count_from_lines(lines, thermometer(band, fine)) == expected == cell_decode(thermometer(band, fine))
    assert nodes == [f"array_count{number}" for number in range(5)]


def test_array_count_follows_each_cell_gate_off_the_thermometer():
    lines, _ = loop_bench.array_count("_cosim")
    rng = np.random.default_rng(7)
    for _ in range(50):
        levels = {f"row{row}": int(rng.integers(2)) for row in range(65)}
        levels.update({f"column{column}": int(rng.integers(2)) for column in range(7)})
        assert count_from_lines(lines, levels) == cell_decode(levels)


def test_array_count_holds_the_preset_count_while_held():
    from bugalo import logic_bench
    lines, _ = loop_bench.array_count("_cosim", hold=logic_bench.hold_bits(19, 6 * code_map.CELL_CODE + 44, 10))
    levels = thermometer(3, 0)
    assert count_from_lines(lines, levels, hold=1) == 158
    assert count_from_lines(lines, levels, hold=0) == 24
    assert "acount_delay_hold hold_d hold_count_d count_delay" in lines
    assert "acount_hold_level [hold_count_d] [hold_count_v] count_level" in lines
    unheld, _ = loop_bench.array_count("_cosim")
    assert not any("hold" in line for line in unheld if line.startswith("barray_count"))
