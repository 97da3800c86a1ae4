import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from ..code_map import FINE_TOP, INTEGRAL_TOP, KP_MAX, TOP_BAND
from . import logic, plant
from .parameters import Parameters

TRACE = np.dtype([
    ("error", np.float64),
    ("dec", np.int64),
    ("band", np.int64),
    ("fine", np.int64),
    ("integral", np.int64),
    ("kp", np.int64),
    ("lock", np.int64),
    ("loss", np.int64),
    ("state", np.int64),
    ("selftest_done", np.int64),
    ("selftest_result", np.int64),
    ("frequency", np.float64),
    ("current", np.float64),
])


@njit
def run_cycles(state, config, plant_record, dco, temperature, reference, frequency_noise, jitter,
               detector_noise, metastable_draws, selftest_requests, release_shift,
               curve_current, curve_frequency, cumulative, binary_sum, band_offsets, hop_signs, trace,
               earlier_decisions, earlier_readings):
    """Reference edge by reference edge: detector, logic, DAC, then the DCO up to the next edge.

    earlier_decisions and earlier_readings hold the detector's decisions and
    the prescaler readings of the edges before the first, oldest first.
    """
    cycles = trace.size
    delay = plant_record.decision_delay
    decisions = np.zeros(cycles, np.int64)
    readings = np.zeros(cycles, np.int64)
    hops = 0

    for k in range(cycles):
        # detector at edge k
        error = plant.fb_error(dco, plant_record)
        decisions[k] = plant.decide(error, detector_noise[k], metastable_draws[k], plant_record)
        if k >= delay:
            dec = decisions[k - delay]
        elif k - delay + earlier_decisions.size >= 0:
            dec = earlier_decisions[k - delay + earlier_decisions.size]
        else:
            dec = 0

        # prescaler count through the two synchroniser flops
        readings[k] = int(math.floor(dco.phase))
        if k >= 2:
            reading = readings[k - 2]
        elif k - 2 + earlier_readings.size >= 0:
            reading = earlier_readings[k - 2 + earlier_readings.size]
        else:
            reading = 0

        logic.clock(state, config, dec, reading, selftest_requests[k])
        old = state[0]
        new = state[1]

        # dac and dco up to edge k + 1
        current = plant.dac_current(new.band, new.fine, cumulative, binary_sum, band_offsets)
        interval = plant_record.period + reference[k + 1] - reference[k]
        plant.run_code(dco, current, new.dco_en, interval, temperature[k], curve_current, curve_frequency,
                       plant_record, frequency_noise[k], jitter[k])
        if old.div_rst == 1 and new.div_rst == 0:
            plant.release_divider(dco, plant_record.release_offset + release_shift)
        if old.loop_closed == 1 and new.band != old.band:
            dco.phase += hop_signs[hops % hop_signs.size] * plant_record.hop_phase * dco.frequency
            hops += 1

        trace[k].error = error
        trace[k].dec = decisions[k]
        trace[k].band = new.band
        trace[k].fine = new.fine
        trace[k].integral = new.integral
        trace[k].kp = new.kp
        trace[k].lock = new.lock
        trace[k].loss = new.loss
        trace[k].state = new.state
        trace[k].selftest_done = new.selftest_finished
        trace[k].selftest_result = new.selftest_result
        trace[k].frequency = dco.frequency
        trace[k].current = current
        state[0] = state[1]


@dataclass
class Run:
    parameters: Parameters
    ratio: int
    trace: np.ndarray
    logic: np.record

    @property
    def period(self):
        return self.parameters.reference_period

    def lock_cycle(self):
        """First reference cycle with the lock flag high, or None."""
        locked = np.flatnonzero(self.trace["lock"])
        return int(locked[0]) if locked.size else None

    def losses(self, after=0):
        return int(np.sum(self.trace["loss"][after:]))


def per_cycle(value, cycles, name):
    if value is None:
        return np.zeros(cycles)
    array = np.broadcast_to(np.asarray(value, dtype=np.float64), (cycles,)).copy()
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has values that are not finite")
    return array


def check_run(ratio, cycles):
    if ratio not in (8, 9, 10):
        raise ValueError(f"divide ratio {ratio} is not 8, 9 or 10")
    if cycles < 1:
        raise ValueError("the run needs at least one cycle")


def reference_delays(reference, cycles):
    reference = np.zeros(cycles + 1) if reference is None else np.asarray(reference, dtype=np.float64)
    if reference.shape != (cycles + 1,):
        raise ValueError(f"reference needs {cycles + 1} edge delays, got {reference.shape}")
    return reference


def seeded_draws(parameters, cycles, noise):
    """The DCO's random walk, the detector's noise and the metastability draws, in that order from one seed."""
    generator = np.random.default_rng(parameters.noise_seed)
    walk = parameters.dco_jitter * generator.standard_normal(cycles) if noise else np.zeros(cycles)
    drawn = parameters.detector_noise * generator.standard_normal(cycles) if noise else np.zeros(cycles)
    return walk, drawn, generator.random(cycles)


def simulate(parameters, ratio, cycles, temperature=None, reference=None, frequency_noise=None,
             jitter=None, detector_noise=None, selftest_every=None, selftest_from=0, release_shift=0.0,
             presets=None, noise=True):
    """Run the loop from reset for `cycles` reference cycles.

    temperature is in C per cycle (or one value), reference the delay of
    each reference edge in seconds (cycles + 1 values), and
    frequency_noise, jitter and detector_noise are the DCO's fractional
    frequency error, its extra phase and the detector's input noise in
    seconds per cycle. The DCO's own random walk and the detector's noise
    are drawn from the parameters' seed as well unless noise is False.
    """
    check_run(ratio, cycles)
    record = plant.plant_record(parameters, ratio)
    config = logic.config_record(parameters, ratio, presets)
    state = logic.reset_state()
    dco = plant.new_dco()
    cumulative, binary_sum, band_offsets = plant.dac_tables(parameters)

    temperature = per_cycle(parameters.temperature if temperature is None else temperature, cycles, "temperature")
    reference = reference_delays(reference, cycles)
    frequency_noise = per_cycle(frequency_noise, cycles, "frequency_noise")

    walk, drawn, metastable_draws = seeded_draws(parameters, cycles, noise)
    jitter = walk + per_cycle(jitter, cycles, "jitter")
    detector_noise = drawn + per_cycle(detector_noise, cycles, "detector_noise")

    requests = np.zeros(cycles, np.int64)
    if selftest_every:
        requests[selftest_from::selftest_every] = 1

    trace = np.zeros(cycles, TRACE)
    run_cycles(state, config, record, dco, temperature, reference, frequency_noise, jitter,
               detector_noise, metastable_draws, requests, release_shift,
               parameters.curve_current, parameters.curve_frequency, cumulative, binary_sum,
               band_offsets, parameters.hop_signs(), trace, np.zeros(0, np.int64), np.zeros(0, np.int64))
    return Run(parameters, ratio, trace, np.rec.array(state[:1])[0])


@dataclass(frozen=True)
class LoopState:
    """The loop's registers going into a reference edge, and the phase error at that edge.

    fine is the code that reached the DAC lines line_delay into the cycle
    before the edge and fine_last the one it replaced there, integral carries its six fractional bits, kp_seed and
    total_seed are the kp scaler's seeds and dec is the decision the logic
    takes at the edge.
    """

    band: int
    fine: int
    fine_last: int
    integral: int
    kp: int
    kp_seed: int
    total_seed: int
    dec: int
    lock: int
    error: float


def simulate_from(parameters, ratio, cycles, start, reference=None, noise=False):
    """Run the closed loop for `cycles` reference cycles from `start`, a LoopState.

    The DCO runs on the DAC code of the cycle before the edge, its mirror
    still (1 - line_delay) of a cycle's decay away from the code before
    that, and the divider
    is placed so that fb meets the edge with start.error.
    """
    check_run(ratio, cycles)
    if not (0 <= start.band <= TOP_BAND and 0 <= start.fine <= FINE_TOP and 0 <= start.fine_last <= FINE_TOP):
        raise ValueError(f"band {start.band} or fine {start.fine}, {start.fine_last} is outside the DAC's range")
    if not 0 <= start.integral <= INTEGRAL_TOP or not 0 < start.kp <= KP_MAX or start.dec not in (0, 1):
        raise ValueError(f"integral {start.integral}, kp {start.kp} or dec {start.dec} is not a register value")
    record = plant.plant_record(parameters, ratio)
    if not -record["high_cycles"] * parameters.reference_period / ratio < start.error < parameters.reference_period / 2:
        raise ValueError(f"a start error of {start.error * 1e12:.1f} ps is outside the detector's range")

    # registers
    config = logic.config_record(parameters, ratio)
    state = logic.reset_state()
    for copy in state:
        copy["state"] = logic.RUN
        copy["bias_en"] = copy["dco_en"] = copy["presc_en"] = 1
        copy["div_rst"] = 0
        copy["loop_closed"] = 1
        copy["band"] = start.band
        copy["fine"] = start.fine
        copy["integral"] = start.integral
        copy["kp"] = start.kp
        copy["kp_seed"] = start.kp_seed
        copy["total_seed"] = start.total_seed
        copy["lock"] = copy["qualified_once"] = start.lock
        copy["dec_registered"] = start.dec

    # dco and divider
    cumulative, binary_sum, band_offsets = plant.dac_tables(parameters)
    dco = plant.new_dco()
    target = plant.dac_current(start.band, start.fine, cumulative, binary_sum, band_offsets)
    last = plant.dac_current(start.band, start.fine_last, cumulative, binary_sum, band_offsets)
    # fine took over from fine_last when the line registers clocked, line_delay into the cycle before
    held = (1.0 - parameters.line_delay) * parameters.reference_period
    decay = math.exp(-held / parameters.mirror_tau) if parameters.mirror_tau > 0 else 0.0
    dco.running = 1
    dco.target = target
    dco.mirror = target + (last - target) * decay
    frequency, slope = plant.curve_at(target, parameters.temperature, parameters.curve_current,
                                      parameters.curve_frequency)
    dco.frequency = frequency + slope * (dco.mirror - target)
    cycles_late = start.error * dco.frequency
    position = ratio - cycles_late if start.error >= 0 else -cycles_late
    dco.divider_running = 1
    dco.divider_zero = 0.0
    dco.phase = 1000.0 * ratio + position

    # prescaler readings of a dco at N fref over the last two cycles
    whole = int(math.floor(dco.phase))
    for copy in state:
        copy["reading"] = copy["window_reading"] = whole - 2 * ratio
    readings = np.array([whole - 2 * ratio, whole - ratio], np.int64)

    reference = reference_delays(reference, cycles)
    temperature = per_cycle(parameters.temperature, cycles, "temperature")
    walk, drawn, metastable_draws = seeded_draws(parameters, cycles, noise)

    trace = np.zeros(cycles, TRACE)
    pending = np.full(record["decision_delay"], start.dec, np.int64)
    run_cycles(state, config, record, dco, temperature, reference, np.zeros(cycles), walk, drawn,
               metastable_draws, np.zeros(cycles, np.int64), 0.0, parameters.curve_current,
               parameters.curve_frequency, cumulative, binary_sum, band_offsets, parameters.hop_signs(), trace,
               pending, readings)
    return Run(parameters, ratio, trace, np.rec.array(state[:1])[0])


class Stepper:
    """The plant alone, one reference edge at a time, for a bench that runs its own logic.

    Each call to `edge` takes the codes and controls that the logic's
    registers hold after this reference edge and returns the detector's
    decision at this edge, the fb error and the DCO phase in cycles, then
    runs the DCO to the next edge. Noise comes from the parameters' seed,
    one draw a cycle.
    """

    def __init__(self, parameters, ratio, temperature=None, noise=True):
        if ratio not in (8, 9, 10):
            raise ValueError(f"divide ratio {ratio} is not 8, 9 or 10")
        self.parameters = parameters
        self.record = plant.plant_record(parameters, ratio)
        self.dco = plant.new_dco()
        self.tables = plant.dac_tables(parameters)
        self.temperature = parameters.temperature if temperature is None else temperature
        self.generator = np.random.default_rng(parameters.noise_seed)
        self.noise = noise
        self.divider_reset = True

    def edge(self, band, fine, dco_en, div_rst):
        if not (0 <= band <= TOP_BAND and 0 <= fine <= FINE_TOP):
            raise ValueError(f"band {band} or fine {fine} is outside the DAC's range")
        parameters = self.parameters
        walk, detector, draw = self.generator.standard_normal(), self.generator.standard_normal(), self.generator.random()
        if not self.noise:
            walk = detector = 0.0

        error = plant.fb_error(self.dco, self.record)
        dec = plant.decide(error, parameters.detector_noise * detector, draw, self.record)

        current = plant.dac_current(band, fine, *self.tables)
        plant.run_code(self.dco, current, dco_en, parameters.reference_period, self.temperature,
                       parameters.curve_current, parameters.curve_frequency, self.record, 0.0,
                       parameters.dco_jitter * walk)
        if self.divider_reset and not div_rst:
            plant.release_divider(self.dco, parameters.release_offset)
        self.divider_reset = bool(div_rst)
        return dec, error, self.dco.phase
