import math

import numpy as np
from numba import njit

from ..code_map import BAND_CELLS, BASE_CODE, BINARY_BITS, CELL_CODE
from .parameters import TEMPERATURES

PLANT = np.dtype([
    ("period", np.float64),
    ("mirror_tau", np.float64),
    ("nbias_fraction", np.float64),
    ("nbias_tau", np.float64),
    ("release_offset", np.float64),
    ("detector_offset", np.float64),
    ("metastable_window", np.float64),
    ("ratio", np.int64),
    ("high_cycles", np.int64),
    ("decision_delay", np.int64),
    ("hop_phase", np.float64),
    ("line_delay", np.float64),
])

DCO = np.dtype([
    ("phase", np.float64),
    ("mirror", np.float64),
    ("target", np.float64),
    ("nbias_error", np.float64),
    ("frequency", np.float64),
    ("running", np.int64),
    ("divider_running", np.int64),
    ("divider_zero", np.float64),
])


def plant_record(parameters, ratio):
    record = np.zeros(1, PLANT)[0]
    record["period"] = parameters.reference_period
    record["mirror_tau"] = parameters.mirror_tau
    record["nbias_fraction"] = parameters.nbias_fraction
    record["nbias_tau"] = parameters.nbias_tau
    record["release_offset"] = parameters.release_offset
    record["detector_offset"] = parameters.detector_offset
    record["metastable_window"] = parameters.metastable_window
    record["ratio"] = ratio
    record["high_cycles"] = parameters.high_cycles(ratio)
    record["decision_delay"] = parameters.decision_delay
    record["hop_phase"] = parameters.hop_phase
    record["line_delay"] = parameters.line_delay
    return record


def new_dco():
    return np.rec.array(np.zeros(1, DCO))[0]


def dac_tables(parameters):
    """Cumulative array current by array index, binary current by the fine code's binary bits, band offsets."""
    array, binary = parameters.cells()
    cumulative = np.concatenate(([0.0], np.cumsum(array)))
    binary_sum = np.array([sum(binary[bit] for bit in range(BINARY_BITS) if (code >> bit) & 1)
                           for code in range(CELL_CODE)])
    return cumulative, binary_sum, parameters.band_offsets()


@njit
def dac_current(band, fine, cumulative, binary_sum, band_offsets):
    index = BAND_CELLS * band + (fine >> BINARY_BITS)
    return BASE_CODE + cumulative[index] + binary_sum[fine & (CELL_CODE - 1)] + band_offsets[band]


@njit
def curve_at(current, temperature, curve_current, curve_frequency):
    """Frequency and its slope against current, linear in current and in temperature."""
    low_t, mid_t, high_t = TEMPERATURES
    if temperature <= mid_t:
        row = 0
        weight = (temperature - low_t) / (mid_t - low_t)
    else:
        row = 1
        weight = (temperature - mid_t) / (high_t - mid_t)
    weight = min(max(weight, 0.0), 1.0)

    points = curve_current.size
    index = np.searchsorted(curve_current, current) - 1
    index = min(max(index, 0), points - 2)
    span = curve_current[index + 1] - curve_current[index]
    fraction = (current - curve_current[index]) / span

    low = curve_frequency[row]
    high = curve_frequency[row + 1]
    start = low[index] + weight * (high[index] - low[index])
    end = low[index + 1] + weight * (high[index + 1] - low[index + 1])
    return start + fraction * (end - start), (end - start) / span


@njit
def set_code(dco, current, plant):
    """A new code reaches the mirror; nbias takes its own share of the step slowly."""
    if dco.running and current != dco.target:
        dco.nbias_error += plant.nbias_fraction * (current - dco.target) / current
    if not dco.running:
        dco.mirror = current
    dco.target = current


@njit
def advance(dco, interval, temperature, curve_current, curve_frequency, plant, frequency_noise, jitter):
    """DCO phase over one reference interval, in cycles.

    The mirror current relaxes to the target with one pole. Frequency is
    linearised about the target for the relaxing part, which is exact
    to first order in the step and well inside a percent for any step
    the loop makes.
    """
    target_frequency, slope = curve_at(dco.target, temperature, curve_current, curve_frequency)
    if not dco.running:
        dco.frequency = target_frequency
        return

    # control mirror
    excess = dco.mirror - dco.target
    decay = math.exp(-interval / plant.mirror_tau) if plant.mirror_tau > 0.0 else 0.0
    mirror_area = excess * plant.mirror_tau * (1.0 - decay)
    dco.mirror = dco.target + excess * decay

    # nbias tail
    nbias_decay = math.exp(-interval / plant.nbias_tau) if plant.nbias_tau > 0.0 else 0.0
    nbias_area = dco.nbias_error * plant.nbias_tau * (1.0 - nbias_decay)
    dco.nbias_error *= nbias_decay

    dco.phase += (target_frequency * (interval * (1.0 + frequency_noise) + nbias_area)
                  + slope * mirror_area + target_frequency * jitter)
    dco.frequency = (target_frequency + slope * (dco.mirror - dco.target)) * (1.0 + dco.nbias_error)


@njit
def run_code(dco, current, enable, interval, temperature, curve_current, curve_frequency, plant, frequency_noise,
             jitter):
    """The DCO over one reference interval, the new code reaching the DAC line_delay of a period in.

    The line registers clock on the falling reference edge, so the old
    code holds for the first part of the interval. A stopped DCO takes
    its code at once.
    """
    lag = plant.line_delay * plant.period if dco.running else 0.0
    lag = min(lag, interval)
    if lag > 0.0:
        advance(dco, lag, temperature, curve_current, curve_frequency, plant, frequency_noise,
                jitter * lag / interval)
    set_code(dco, current, plant)
    if enable:
        dco.running = 1
    advance(dco, interval - lag, temperature, curve_current, curve_frequency, plant, frequency_noise,
            jitter * (interval - lag) / interval)


@njit
def release_divider(dco, offset):
    """First fb edge `offset` seconds after the coming reference edge."""
    dco.divider_running = 1
    dco.divider_zero = dco.phase + offset * dco.frequency


@njit
def fb_error(dco, plant):
    """Time of fb's nearest rising edge after the reference edge (fb late is positive).

    The detector samples fb's level, so an edge more than fb's high time
    early reads as late.
    """
    if not dco.divider_running:
        return plant.period
    cycles = dco.phase - dco.divider_zero
    if cycles < 0.0:
        return -cycles / dco.frequency
    position = cycles % plant.ratio
    if position < plant.high_cycles:
        return -position / dco.frequency
    return (plant.ratio - position) / dco.frequency


@njit
def decide(error, noise, metastable_draw, plant):
    """dec high when fb is late, a coin toss inside the metastable window."""
    seen = error + plant.detector_offset + noise
    if abs(seen) < 0.5 * plant.metastable_window:
        return 1 if metastable_draw < 0.5 else 0
    return 1 if seen > 0.0 else 0
