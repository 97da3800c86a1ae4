import numpy as np
import pytest

from bugalo import dco_bench, loop_bench, measure
from bugalo.model import figures, logic, plant
from bugalo.model.loop import LoopState, simulate, simulate_from
from bugalo.model.parameters import Parameters

PS = 1e-12
PRESETS = (19, 584, 21)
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
    for change, message in (({"fine": 1024}, "outside the DAC"), ({"kp": 0}, "register"),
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
    model = loop_bench.model_settling(printout(registers), parameters, times, error, plus, minus, plus, minus)
    measured = {"settle_plus_cycles": measure.settle_time(error[:minus], plus),
                "settle_minus_cycles": measure.settle_time(error, minus)}
    assert model == {"model_settle_plus_cycles": measured["settle_plus_cycles"],
                     "model_settle_minus_cycles": measured["settle_minus_cycles"]}
    assert loop_bench.settle_figures(measured, model)["settle_error_pct"] == 0.0

    with pytest.raises(ValueError, match="not at reference cycle"):
        loop_bench.model_settling(printout(registers), parameters, times + loop_bench.REFERENCE_PERIOD, error,
                                  plus, minus, plus, minus)


def test_model_curve_is_the_corner_table():
    measured = {(18, 512): (0.90, 0), (19, 256): (0.95, 0), (19, 512): (0.99, 0), (20, 512): (1.08, 0)}
    table = dco_bench.Table(measured)
    parameters = loop_bench.model_parameters(table, 2.5e-9, 3 * PS)
    assert parameters.mirror_tau == 2.5e-9 and parameters.detector_offset == 3 * PS
    assert parameters.cell_sigma == 0.0 and parameters.high_cycles(10) == 5
    cumulative, binary_sum, offsets = plant.dac_tables(parameters)
    for band, fine in ((19, 256), (19, 384), (19, 700)):
        current = plant.dac_current(band, fine, cumulative, binary_sum, offsets)
        assert current == 4096 + 512 * band + fine
        for temperature in (-40.0, 27.0, 105.0):
            frequency, _ = plant.curve_at(current, temperature, parameters.curve_current, parameters.curve_frequency)
            assert frequency == pytest.approx(table.frequency(band, fine) * 1e9, rel=1e-9)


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
