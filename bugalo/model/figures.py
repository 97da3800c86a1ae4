import math
from dataclasses import replace

import numpy as np

from .. import measure
from ..code_map import FINE_TOP, INTEGRAL_FRACTION
from . import noise, plant
from .loop import simulate, simulate_from
from .noise import NoiseSources

PS = 1e-12
RATIOS = (8, 9, 10)
START_CYCLES = 6000
SETTLED = 1000
# in-lock cycles of a noise run, 191 Hz bins at 100 MHz. Any noise spreads the limit cycle's
# lines over many bins, so a shorter record's +-1 bin notch takes away more of that hump and
# rj without the tone falls with the record; from here on it holds within a few percent.
NOISE_RECORD = 1 << 19
MIN_IN_LOCK = 100000
NOISE_SCALES = (0.5, 2.0)
LINE_DELAYS = (0.0, 0.25, 0.5, 0.75)


def farthest(values, target):
    """The value farthest from target; the first of equals."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


def lock_us(parameters, ratios=RATIOS, phases=8, span=None, cycles=START_CYCLES):
    """Worst cold start to lock in us over the divide ratios and the divider's release phase.

    The DCO's phase at release is unknown, so the first fb edge is swept
    over `span` seconds about its nominal place, the divider's release
    window by default. Returns the worst figure (inf when a case never
    locks) and a table of (ratio, shift, us).
    """
    if phases < 1:
        raise ValueError("the release sweep needs at least one phase")
    span = parameters.release_window if span is None else span
    cases = []
    for ratio in ratios:
        for index in range(phases):
            shift = (index / phases - 0.5) * span
            run = simulate(parameters, ratio, cycles, release_shift=shift)
            cycle = run.lock_cycle()
            time_us = math.inf if cycle is None else (cycle + 1) * run.period * 1e6
            cases.append((ratio, shift, time_us))
    return farthest([case[2] for case in cases], 0.0), cases


def locked_run(parameters, ratio, cycles, **options):
    """A cold start and `cycles` more, with the index of the first settled cycle in lock."""
    run = simulate(parameters, ratio, START_CYCLES + cycles, **options)
    cycle = run.lock_cycle()
    if cycle is None:
        raise ValueError(f"the model does not lock at N = {ratio}")
    if run.logic.cal_fail:
        raise ValueError(f"calibration fails at N = {ratio}")
    return run, cycle + SETTLED


def step_ps(parameters, band, code, kp, temperature=None):
    """Phase step per reference cycle of +-kp about an integral code, from the DAC cells and the curve."""
    cumulative, binary_sum, band_offsets = plant.dac_tables(parameters)
    temperature = parameters.temperature if temperature is None else temperature

    def frequency(fine):
        current = plant.dac_current(band, fine, cumulative, binary_sum, band_offsets)
        return plant.curve_at(current, temperature, parameters.curve_current, parameters.curve_frequency)[0]

    high = frequency(min(code + kp, FINE_TOP))
    low = frequency(max(code - kp, 0))
    return parameters.reference_period * (high - low) / (2.0 * frequency(code)) / PS


def kp_step_ps(parameters, ratios=RATIOS):
    """Proportional step after calibration at each rate, and the one farthest from 10 ps."""
    steps = {}
    for ratio in ratios:
        run, _ = locked_run(parameters, ratio, 0)
        final = run.logic
        steps[ratio] = step_ps(parameters, int(final.band), int(final.integral) >> INTEGRAL_FRACTION, int(final.kp))
    return farthest(steps.values(), 10.0), steps


def tie_pp_ps(errors):
    return float(np.ptp(errors)) / PS


def largest_imbalance_pct(decisions, window=1024):
    """Largest up/down imbalance over consecutive windows, as a share of the window."""
    count = len(decisions) // window
    if count == 0:
        raise ValueError(f"{len(decisions)} decisions do not fill one {window}-cycle window")
    ups = np.asarray(decisions[:count * window]).reshape(count, window).sum(axis=1)
    return float(np.max(np.abs(2 * ups - window))) / window * 100


def ramp(parameters, ratio, start_c=-40.0, turn_c=105.0, ramp_s=2e-3, selftest_period_s=100e-6, hold=2000):
    """Cold start at start_c, then a linear ramp to turn_c and back, with periodic self-tests.

    Returns a dictionary of the loss-of-lock count after the first lock,
    the largest phase error through the ramp, self-test failures, hops,
    the largest up/down imbalance over 1024-cycle windows, and kp with the
    limit-cycle TIE at the start, the turn and the end.
    """
    period = parameters.reference_period
    ramp_cycles = int(round(ramp_s / period))
    start = START_CYCLES
    cycles = start + 2 * ramp_cycles + hold
    temperature = np.full(cycles, float(start_c))
    outward = np.linspace(start_c, turn_c, ramp_cycles + 1)
    temperature[start:start + ramp_cycles] = outward[:-1]
    temperature[start + ramp_cycles:start + 2 * ramp_cycles] = outward[:0:-1]
    every = int(round(selftest_period_s / period))
    run = simulate(parameters, ratio, cycles, temperature=temperature, selftest_every=every,
                   selftest_from=start)

    trace = run.trace
    first = run.lock_cycle()
    if first is None or first + SETTLED > start:
        raise ValueError(f"the model does not lock at N = {ratio} before the ramp")
    turn = start + ramp_cycles
    end = start + 2 * ramp_cycles
    window = 1000
    results = trace["selftest_result"][trace["selftest_done"] == 1]
    return {
        "ratio": ratio,
        "losses": run.losses(first),
        "phase_ps": float(np.max(np.abs(trace["error"][start:end]))) / PS,
        "selftests": int(results.size),
        "selftest_failures": int(np.count_nonzero(results)),
        "selftest_results": results,
        "imbalance_pct": largest_imbalance_pct(trace["dec"][start:end]),
        "hops": int(np.count_nonzero(np.diff(trace["band"][start:end]))),
        "kp": (int(trace["kp"][start - 1]), int(trace["kp"][turn]), int(trace["kp"][end])),
        "tie_ps": (tie_pp_ps(trace["error"][start - window:start]),
                   tie_pp_ps(trace["error"][turn - window // 2:turn + window // 2]),
                   tie_pp_ps(trace["error"][end:end + window])),
        "run": run,
    }


def ramp_figures(parameters, ratios=(8, 10)):
    """model.ramp_lol and model.ramp_phase_ps: worst over the ratios, and the ramps themselves."""
    ramps = [ramp(parameters, ratio) for ratio in ratios]
    return (farthest([item["losses"] for item in ramps], 0), farthest([item["phase_ps"] for item in ramps], 0.0),
            ramps)


def step_settling(parameters, ratio=10, step_ps=200.0, presets=None, after=400):
    """Settling in cycles after a reference phase step and after its return, each on its own.

    The run starts cold, or from presets (band, fine, kp) with the divider
    released onto the reference. Settling follows the loop bench's
    definition: the 10-cycle running mean of the phase error last enters
    +-20 ps of its final mean.
    """
    step_at = (START_CYCLES if presets is None else parameters.power_wait) + SETTLED
    cycles = step_at + 2 * after
    reference = np.zeros(cycles + 1)
    reference[step_at + 1:step_at + after + 1] = step_ps * PS
    run = simulate(parameters, ratio, cycles, reference=reference, presets=presets)
    if presets is None and (run.lock_cycle() is None or run.lock_cycle() + SETTLED > step_at):
        raise ValueError(f"the model does not lock at N = {ratio} before the step")
    error = run.trace["error"]
    away = measure.settle_time(error[step_at:step_at + after], 1)
    back = measure.settle_time(error[step_at + after:], 1)
    return away, back, run


def lock_fine(parameters, band, ratio, temperature=None):
    """Fine code, with its fraction, at which the model's DCO runs at N fref in a band."""
    cumulative, binary_sum, band_offsets = plant.dac_tables(parameters)
    temperature = parameters.temperature if temperature is None else temperature
    frequency = np.array([plant.curve_at(plant.dac_current(band, fine, cumulative, binary_sum, band_offsets),
                                         temperature, parameters.curve_current, parameters.curve_frequency)[0]
                          for fine in range(FINE_TOP + 1)])
    target = ratio * parameters.reference_hz
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"band {band} spans {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz, "
                         f"not N fref at N = {ratio}")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"the model's DCO does not rise with the fine code in band {band}")
    return float(np.interp(target, frequency, np.arange(FINE_TOP + 1)))


def at_model_lock(parameters, start, ratio, run_lock):
    """A run's loop state moved by the fine codes between the run's lock code and the model's own.

    The model's curve and cells can put N fref a few codes away from where
    the run finds it, and a loop started off its own lock code drifts by
    that offset every cycle. run_lock is the run's lock fine code in the
    start's band.
    """
    shift = lock_fine(parameters, start.band, ratio) - run_lock
    codes = int(round(shift))
    return replace(start, fine=start.fine + codes, fine_last=start.fine_last + codes,
                   integral=start.integral + int(round(shift * (1 << INTEGRAL_FRACTION))))


def settling_from(parameters, start, history, cycles, ratio=10):
    """Settling in cycles of a model run from a loop state, counted as the loop bench counts it.

    history is the phase error of the cycles before the start, so the
    running mean at the start covers the same edges as the measured run's.
    """
    history = np.asarray(history, dtype=float)
    run = simulate_from(parameters, ratio, cycles, start)
    error = np.concatenate((history, run.trace["error"]))
    return measure.settle_time(error, history.size), run


def detector_gain(errors, half_width=5 * PS):
    """2 pdf(0) of the phase error at the detector, per second.

    pdf(0) is the share of errors within +-half_width of zero over the
    width, one proportional step by default.
    """
    errors = np.asarray(errors)
    if errors.size < 100:
        raise ValueError(f"{errors.size} phase errors are too few for a distribution")
    share = np.count_nonzero(np.abs(errors) < half_width) / errors.size
    return 2.0 * share / (2.0 * half_width)


def open_loop(frequency_hz, detector_per_s, step_s, ki_shift, period, mirror_tau, delay=1, line_delay=0.0):
    """Linearised open loop from phase error at the detector back to itself.

    A decision moves the phase by step_s a cycle through the proportional
    path after `delay` cycles and line_delay of a cycle more, the integral
    adds step_s / 2^ki_shift a cycle one cycle later, and the mirror's pole
    spreads each step over the following cycles.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) * period)
    inverse = 1.0 / z
    accumulate = 1.0 / (1.0 - inverse)
    filter_ = step_s * inverse ** delay * (1.0 + 2.0 ** -ki_shift * inverse * accumulate)
    # a code that lands line_delay into the cycle moves that cycle's phase by the rest of it
    filter_ = filter_ * ((1.0 - line_delay) + line_delay * inverse)
    if mirror_tau > 0:
        decay = math.exp(-period / mirror_tau)
        spill = mirror_tau / period * (1.0 - decay)
        filter_ = filter_ * (1.0 - spill * (1.0 - inverse) / (1.0 - decay * inverse))
    return detector_per_s * filter_ * inverse * accumulate


def unity_gain_hz(loop_gain, frequency_hz):
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    if not above[0]:
        raise ValueError("the open loop is below unity at the lowest frequency")
    if above.all():
        raise ValueError("the open loop stays above unity over the whole sweep")
    index = int(np.flatnonzero(~above)[0])
    # log-log interpolation between the two points either side of unity
    x0, x1 = np.log(frequency_hz[index - 1]), np.log(frequency_hz[index])
    y0, y1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    return float(np.exp(x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0)))


def in_lock_bandwidth(parameters, run, settled, detector_noise=None):
    """Unity-gain frequency in MHz of the linearised open loop, the detector gain from a run's in-lock errors.

    detector_noise, when given, is the detector's input noise of every
    cycle of the run, which the decisions saw on top of the error.
    """
    # the detector decides on the error plus its offset, so the loop centres that sum
    seen = run.trace["error"][settled:] + parameters.detector_offset
    if detector_noise is not None:
        seen = seen + np.asarray(detector_noise)[settled:]
    gain = detector_gain(seen)
    final = run.logic
    step = step_ps(parameters, int(final.band), int(final.integral) >> INTEGRAL_FRACTION, int(final.kp)) * PS
    frequency = np.logspace(3, math.log10(0.5 * parameters.reference_hz), 4000)
    loop_gain = open_loop(frequency, gain, step, parameters.ki_shift, parameters.reference_period,
                          parameters.mirror_tau, parameters.decision_delay, parameters.line_delay)
    loop = {"detector_per_ps": gain * PS, "step_ps": step / PS, "ki_shift": parameters.ki_shift,
            "reference_hz": parameters.reference_hz, "mirror_tau_s": parameters.mirror_tau,
            "decision_delay": parameters.decision_delay, "line_delay": parameters.line_delay,
            "in_lock_cycles": int(seen.size)}
    return unity_gain_hz(loop_gain, frequency) / 1e6, loop


def bandwidth_mhz(parameters, ratio=10, cycles=None, sources=None, scale=1.0, seed=None):
    """Unity-gain frequency of the linearised open loop in lock, with the detector gain from the run.

    Without sources the run carries the parameters' own DCO walk and
    detector noise over 20000 cycles. With sources it carries their drawn
    sequences instead, at `scale` times their power and from `seed` (the
    parameters' noise seed by default), over NOISE_RECORD cycles or
    `cycles`, at least MIN_IN_LOCK, so that flicker has moved the integral.
    """
    if sources is None:
        run, settled = locked_run(parameters, ratio, 20000 if cycles is None else cycles)
        return in_lock_bandwidth(parameters, run, settled)
    record = NOISE_RECORD if cycles is None else cycles
    drawn = draw_for(parameters, sources, record, scale, seed)
    run = noisy_run(parameters, ratio, record, drawn)
    return in_lock_bandwidth(parameters, run, START_CYCLES + SETTLED, drawn["detector_noise"])


def tone(samples, frequency_hz, rate_hz):
    """Complex amplitude of one tone by projection onto it."""
    index = np.arange(len(samples))
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency_hz / rate_hz * index))


def jitter_transfer(parameters, ratio=10, amplitudes_ps=(5, 20, 50),
                    frequencies_hz=(1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6), periods=40, sources=None, seed=None):
    """Output over reference phase modulation, |H| in dB, for each amplitude and frequency.

    Each run carries the parameters' own walk and detector noise, or the
    sources' drawn sequences in their place when given.
    """
    rate = parameters.reference_hz
    result = {}
    for amplitude in amplitudes_ps:
        row = []
        for frequency in frequencies_hz:
            length = int(round(periods * rate / frequency))
            # whole modulation periods in the measured part
            length = int(round(round(length * frequency / rate) * rate / frequency))
            cycles = START_CYCLES + SETTLED + length
            reference = np.zeros(cycles + 1)
            index = np.arange(cycles + 1)
            begin = START_CYCLES
            reference[begin:] = amplitude * PS * np.sin(2 * np.pi * frequency / rate * (index[begin:] - begin))
            if sources is None:
                run = simulate(parameters, ratio, cycles, reference=reference)
            else:
                drawn = noise.draw(sources, cycles, parameters.reference_period,
                                   parameters.noise_seed if seed is None else seed)
                run = simulate(parameters, ratio, cycles, reference=reference, noise=False, **drawn)
            if run.lock_cycle() is None or run.lock_cycle() > begin:
                raise ValueError(f"no lock before the modulation at N = {ratio}")
            measured = slice(cycles - length, cycles)
            output = reference[:-1][measured] + run.trace["error"][measured]
            gain = abs(tone(output, frequency, rate)) / abs(tone(reference[:-1][measured], frequency, rate))
            row.append(20 * math.log10(gain))
        result[amplitude] = np.array(row)
    return np.asarray(frequencies_hz), result


def spectrum(samples, rate_hz):
    """One-sided power spectral density with a Hann window, per Hz."""
    samples = np.asarray(samples, dtype=np.float64)
    samples = samples - samples.mean()
    window = np.hanning(samples.size)
    transform = np.fft.rfft(samples * window)
    density = 2.0 * np.abs(transform) ** 2 / (rate_hz * np.sum(window ** 2))
    density[0] /= 2.0
    if samples.size % 2 == 0:
        density[-1] /= 2.0
    return np.fft.rfftfreq(samples.size, 1.0 / rate_hz), density


def tone_bins(density, relative=1e-4):
    """Spectral lines of a noiseless run, each with one bin either side.

    A line is a local maximum within `relative` of the strongest. A line
    that falls between two bins is taken at their midpoint, so the mask
    spans four bins there, because the Hann window spreads it over both.
    """
    padded = np.concatenate(([0.0], density, [0.0]))
    peaks = (padded[1:-1] > padded[:-2]) & (padded[1:-1] >= padded[2:]) & (density > relative * density.max())
    mask = np.zeros(density.size, bool)
    for line in np.flatnonzero(peaks):
        if padded[line] > padded[line + 2]:
            low, high = line - 2, line + 1
        else:
            low, high = line - 1, line + 2
        mask[max(low, 0):min(high, density.size - 1) + 1] = True
    return mask


def integrated_rms(frequency, density, low_hz, high_hz, exclude=None):
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if exclude is not None:
        band &= ~exclude
    step = frequency[1] - frequency[0]
    return math.sqrt(float(np.sum(density[band])) * step)


def check_sequences(cycles, **sequences):
    for name, sequence in sequences.items():
        if sequence is not None and np.shape(sequence) != (cycles,):
            raise ValueError(f"{name} needs {cycles} values, got {np.shape(sequence)}")


def noisy_run(parameters, ratio, record, sequences):
    """A cold start carrying the given noise sequences alone, settled in lock for its last `record` cycles."""
    cycles = START_CYCLES + SETTLED + record
    check_sequences(cycles, **sequences)
    run = simulate(parameters, ratio, cycles, noise=False, **sequences)
    if run.lock_cycle() is None or run.lock_cycle() + SETTLED > START_CYCLES:
        raise ValueError(f"the noisy run does not lock at N = {ratio}")
    if run.logic.cal_fail:
        raise ValueError(f"calibration fails at N = {ratio}")
    return run


def jitter_of(parameters, clean, loud, record, low_hz=10e3, high_hz=50e6):
    """Integrated jitter of the last `record` errors of a noisy run without and with the noiseless run's lines."""
    rate = parameters.reference_hz
    frequency, clean_density = spectrum(clean.trace["error"][-record:], rate)
    _, density = spectrum(loud.trace["error"][-record:], rate)
    notch = tone_bins(clean_density)
    return (integrated_rms(frequency, density, low_hz, high_hz, notch) / PS,
            integrated_rms(frequency, density, low_hz, high_hz) / PS)


def rj_ps(parameters, jitter, frequency_noise=None, detector_noise=None, ratio=10, record=1 << 16,
          low_hz=10e3, high_hz=50e6):
    """Integrated jitter at the fb edges with and without the limit-cycle tone, in ps rms.

    jitter is the DCO's extra phase in seconds each reference cycle,
    frequency_noise its fractional frequency error and detector_noise the
    detector's input noise in seconds, each one value a cycle over the
    whole run (START_CYCLES + SETTLED + record). The tone is the noiseless
    run's spectral lines, one FFT bin either side.
    """
    check_sequences(START_CYCLES + SETTLED + record, jitter=jitter, frequency_noise=frequency_noise,
                    detector_noise=detector_noise)
    clean, _ = locked_run(parameters, ratio, SETTLED + record, noise=False)
    loud = noisy_run(parameters, ratio, record, {"jitter": jitter, "frequency_noise": frequency_noise,
                                                 "detector_noise": detector_noise})
    return jitter_of(parameters, clean, loud, record, low_hz, high_hz)


def draw_for(parameters, sources, record, scale=1.0, seed=None):
    """The sources' sequences for a cold start and `record` cycles in lock."""
    if record < MIN_IN_LOCK:
        raise ValueError(f"{record} cycles in lock are fewer than {MIN_IN_LOCK}")
    seed = parameters.noise_seed if seed is None else seed
    return noise.draw(sources, START_CYCLES + SETTLED + record, parameters.reference_period, seed, scale)


def noise_point(parameters, ratio, record, drawn):
    """Bandwidth, rj with and without the tone and the noiseless TIE at one parameter set."""
    clean, _ = locked_run(parameters, ratio, SETTLED + record, noise=False)
    loud = noisy_run(parameters, ratio, record, drawn)
    rj, rj_tone = jitter_of(parameters, clean, loud, record)
    bandwidth, loop = in_lock_bandwidth(parameters, loud, START_CYCLES + SETTLED, drawn["detector_noise"])
    return {"line_delay": parameters.line_delay, "bandwidth_mhz": bandwidth, "rj_ps": rj, "rj_tone_ps": rj_tone,
            "tie_pp_ps": tie_pp_ps(clean.trace["error"][-record:]), "loop": loop}


def noise_figures(parameters, sources, ratio=10, record=NOISE_RECORD, seed=None, line_delays=LINE_DELAYS,
                  scales=NOISE_SCALES):
    """rj, rj with the tone and the bandwidth with the sources' drawn noise, and the same at other
    noise powers and line delays.

    Returns the figures and a record of the sources, the seed, the
    bandwidth at each scale of the noise power and one row a line delay
    with its bandwidth, rj and noiseless TIE peak to peak.
    """
    if not isinstance(sources, NoiseSources):
        raise ValueError(f"sources is {type(sources).__name__}, not NoiseSources")
    seed = parameters.noise_seed if seed is None else seed
    drawn = draw_for(parameters, sources, record, 1.0, seed)
    own = noise_point(parameters, ratio, record, drawn)

    scaled = []
    for scale in scales:
        bandwidth, loop = bandwidth_mhz(parameters, ratio, record, sources, scale, seed)
        scaled.append({"scale": scale, "bandwidth_mhz": bandwidth, "loop": loop})

    rows = []
    for delay in line_delays:
        point = own if delay == parameters.line_delay else noise_point(parameters.with_(line_delay=delay), ratio,
                                                                       record, drawn)
        rows.append(point)

    values = {"rj_ps": own["rj_ps"], "rj_tone_ps": own["rj_tone_ps"], "bandwidth_mhz": own["bandwidth_mhz"]}
    details = {**sources.to_record(), "seed": seed, "ratio": ratio, "in_lock_cycles": record, **values,
               "tie_pp_ps": own["tie_pp_ps"], "loop": own["loop"], "scaled": scaled, "line_delays": rows}
    return values, details
