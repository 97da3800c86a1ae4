import numpy as np
from numba import njit

from ..code_map import (BAND_BITS, BAND_CODE, BASE_CODE, FINE_TOP, FINE_WIDTH, GAIN_HIGH_CODE, GAIN_LOW_CODE,
                        INTEGRAL_FRACTION, INTEGRAL_TOP, KP_MAX, KP_MIN, KP_WIDTH, LOWER_THRESHOLD, PRESET_HIGH,
                        PRESET_LOW, TOP_BAND, TOTAL_WIDTH, UPPER_THRESHOLD)

IDLE, POWER, CAL, PRESET, RUN, FAIL = range(6)
SETTLE, COUNT, DIVIDE, ADJUST, CHECK, CAL_IDLE, DIVIDE_REFINE = range(7)
SEARCH, LOW, HIGH, REFINE = range(4)

DCO_LEAD = 3
SETTLE_CYCLES = 64
SEARCH_SETTLE_CYCLES = 8
SEARCH_WINDOW = 128
GAIN_WINDOW = 512
# a preset offset's dividend holds the count limit's 11 bits and FINE_WIDTH more
DIVIDE_WIDTH = 11 + FINE_WIDTH
OFFSET_LIMIT = 4 * BAND_CODE - 1
# two serial divisions with their start and done handshakes
DIVIDE_CYCLES = 2 * (DIVIDE_WIDTH + 2)
REFINE_DIVIDE_CYCLES = DIVIDE_WIDTH + 2
SELFTEST_WINDOW = 1024
# the rescale's serial division and the load into the filter
KP_RESCALE_CYCLES = KP_WIDTH + TOTAL_WIDTH + 2

# 0.001 times the gain window times the gain codes' span, with five fractional bits
GAIN_CONSTANT = (GAIN_WINDOW * BAND_CODE * 32 + 500) // 1000

# self-test result bits
FREQUENCY_FAIL = 1
BALANCE_FAIL = 2
LOCK_FAIL = 4

CONFIG = np.dtype([
    # register values as the logic sees them at the edge; restart and
    # window_restart are the one-edge pulses after a write of N or lock_window
    ("enable", np.int64),
    ("restart", np.int64),
    ("window_restart", np.int64),
    ("ratio", np.int64),
    ("ki_shift", np.int64),
    ("lock_window", np.int64),
    ("power_wait", np.int64),
    ("freeze", np.int64),
    ("kp_rescale", np.int64),
    ("use_presets", np.int64),
    ("preset_band", np.int64),
    ("preset_fine", np.int64),
    ("preset_kp", np.int64),
])

LOGIC = np.dtype([
    # sequencer
    ("state", np.int64),
    ("timer", np.int64),
    ("bias_en", np.int64),
    ("dco_en", np.int64),
    ("presc_en", np.int64),
    ("div_rst", np.int64),
    ("cal_start", np.int64),
    ("loop_closed", np.int64),
    # counter
    ("reading", np.int64),
    ("counter_busy", np.int64),
    ("counter_remaining", np.int64),
    ("counter_start_reading", np.int64),
    ("counter_count", np.int64),
    ("counter_done", np.int64),
    # calibration
    ("cal_state", np.int64),
    ("cal_stage", np.int64),
    ("search_bit", np.int64),
    ("settle", np.int64),
    ("cal_band", np.int64),
    ("cal_fine", np.int64),
    ("cal_kp", np.int64),
    ("cal_counter_start", np.int64),
    ("cal_window", np.int64),
    ("count_low", np.int64),
    ("count_high", np.int64),
    ("count_preset", np.int64),
    ("divide_timer", np.int64),
    ("cal_finished", np.int64),
    ("cal_done", np.int64),
    ("cal_fail", np.int64),
    # pi filter and drift tracker
    ("fine", np.int64),
    ("integral", np.int64),
    ("kp", np.int64),
    ("kp_seed", np.int64),
    ("total_seed", np.int64),
    ("kp_hopped", np.int64),
    ("kp_wait", np.int64),
    ("kp_target", np.int64),
    ("band", np.int64),
    ("hops_up", np.int64),
    ("hops_down", np.int64),
    # lock detector
    ("dec_registered", np.int64),
    ("window_cycles", np.int64),
    ("ups", np.int64),
    ("window_reading", np.int64),
    ("qualified_once", np.int64),
    ("lock", np.int64),
    ("loss", np.int64),
    ("loss_sticky", np.int64),
    ("out_of_band", np.int64),
    # self-test
    ("selftest_busy", np.int64),
    ("selftest_counter_start", np.int64),
    ("selftest_ups", np.int64),
    ("selftest_lost", np.int64),
    ("selftest_finished", np.int64),
    ("selftest_done", np.int64),
    ("selftest_refused", np.int64),
    ("selftest_pass", np.int64),
    ("selftest_result", np.int64),
    ("selftest_count", np.int64),
])


def config_record(parameters, ratio, presets=None):
    record = np.zeros(1, CONFIG)[0]
    record["enable"] = 1
    record["ratio"] = ratio
    record["ki_shift"] = parameters.ki_shift
    record["lock_window"] = parameters.lock_window
    record["power_wait"] = parameters.power_wait
    record["freeze"] = int(parameters.freeze)
    record["kp_rescale"] = int(parameters.kp_rescale)
    if presets is not None:
        record["use_presets"] = 1
        record["preset_band"], record["preset_fine"], record["preset_kp"] = presets
    return record


def reset_state():
    """Register values after rst_n, two copies for this edge and the next."""
    state = np.zeros(2, LOGIC)
    for record in state:
        record["div_rst"] = 1
        record["cal_state"] = CAL_IDLE
        record["cal_fine"] = BAND_CODE
        record["fine"] = BAND_CODE
        record["integral"] = BAND_CODE << INTEGRAL_FRACTION
    return state


@njit
def clamp(value, low, high):
    return min(max(value, low), high)


@njit
def total_code(band, code):
    return BASE_CODE + BAND_CODE * band + code


@njit
def sequencer(old, new, config):
    new.cal_start = 0
    new.loop_closed = 1 if old.state == RUN and old.div_rst == 0 else 0

    if not config.enable:
        new.state = IDLE
        new.timer = 0
        new.bias_en = 0
        new.dco_en = 0
        new.presc_en = 0
        new.div_rst = 1
        new.loop_closed = 0

    # a write of N recalibrates, or restarts from the presets
    elif config.restart and old.state != IDLE and old.state != POWER:
        new.state = PRESET if config.use_presets else CAL
        new.cal_start = 0 if config.use_presets else 1
        new.presc_en = 1
        new.div_rst = 1
        new.loop_closed = 0

    elif old.state == IDLE:
        new.state = POWER
        new.timer = 0
        new.bias_en = 1

    # the ring starts for the last few cycles of the bias wait
    elif old.state == POWER:
        new.timer = old.timer + 1
        if old.timer == config.power_wait - DCO_LEAD - 1:
            new.dco_en = 1
            new.presc_en = 1
        if old.timer == config.power_wait - 1:
            if config.use_presets:
                new.state = PRESET
            else:
                new.state = CAL
                new.cal_start = 1

    elif old.state == CAL:
        if old.cal_finished:
            if old.cal_fail:
                new.state = FAIL
                new.presc_en = 0
            else:
                new.state = RUN
                new.div_rst = 0

    elif old.state == PRESET:
        new.state = RUN
        new.div_rst = 0


@njit
def seeding(old, config):
    presets = old.state == PRESET or (old.state == IDLE and config.use_presets == 1)
    seed = config.enable == 1 and config.restart == 0 and (
        presets or (old.state == CAL and old.cal_finished == 1 and old.cal_fail == 0))
    return seed, presets


@njit
def counter(old, new, reading):
    """DCO cycles over a window of reference cycles, from the synchronised prescaler reading."""
    new.reading = reading
    new.counter_done = 0
    if old.cal_counter_start or old.selftest_counter_start:
        new.counter_start_reading = old.reading
        new.counter_remaining = SELFTEST_WINDOW if old.selftest_busy else old.cal_window
        new.counter_busy = 1
    elif old.counter_busy:
        new.counter_remaining = old.counter_remaining - 1
        if old.counter_remaining == 1:
            new.counter_count = old.reading - old.counter_start_reading
            new.counter_done = 1
            new.counter_busy = 0


@njit
def divide_results(ratio, count_low, count_high):
    """kp and preset fine code as the serial divider rounds them, and whether the slope is usable."""
    slope = count_high - count_low
    slope_bad = slope <= 0 or slope > 4095
    if slope_bad:
        return 0, BAND_CODE, True
    kp = ((ratio * GAIN_CONSTANT) // slope + 16) >> 5

    return kp, GAIN_LOW_CODE + code_offset(ratio, count_low, slope), False


@njit
def code_offset(ratio, count, slope):
    """Fine codes from a window's count to the target along the measured slope."""
    # offsets beyond 2047 counts lie far outside any usable preset
    offset = ratio * GAIN_WINDOW - count
    magnitude = min(abs(offset), 2047)
    step = min(((magnitude << FINE_WIDTH) // slope + 1) >> 1, OFFSET_LIMIT)
    return -step if offset < 0 else step


@njit
def calibration(old, new, config, clear):
    new.cal_counter_start = 0
    new.cal_finished = 0

    if clear:
        new.cal_state = CAL_IDLE
        new.cal_done = 0
        new.cal_fail = 0
        return

    if old.cal_start:
        new.cal_state = SETTLE
        new.cal_stage = SEARCH
        new.search_bit = BAND_BITS - 1
        new.settle = 0
        new.cal_band = 1 << (BAND_BITS - 1)
        new.cal_fine = BAND_CODE
        new.cal_done = 0
        new.cal_fail = 0
        return

    if old.cal_state == SETTLE:
        new.settle = old.settle + 1
        wait = SEARCH_SETTLE_CYCLES if old.cal_stage == SEARCH else SETTLE_CYCLES
        if old.settle == wait - 1:
            new.settle = 0
            new.cal_counter_start = 1
            new.cal_window = SEARCH_WINDOW if old.cal_stage == SEARCH else GAIN_WINDOW
            new.cal_state = COUNT

    elif old.cal_state == COUNT:
        if old.counter_done:
            new.cal_state = SETTLE
            count = old.counter_count
            if old.cal_stage == SEARCH:
                # keep the trial bit while the band is too slow
                band = old.cal_band
                if count >= config.ratio * SEARCH_WINDOW:
                    band &= ~(1 << old.search_bit)
                if old.search_bit == 0:
                    new.cal_stage = LOW
                    new.cal_fine = GAIN_LOW_CODE
                else:
                    band |= 1 << (old.search_bit - 1)
                    new.search_bit = old.search_bit - 1
                new.cal_band = band
            elif old.cal_stage == LOW:
                new.count_low = count
                new.cal_stage = HIGH
                new.cal_fine = GAIN_HIGH_CODE
            elif old.cal_stage == HIGH:
                new.count_high = count
                new.cal_state = DIVIDE
                new.divide_timer = 0
            else:
                new.count_preset = count
                new.cal_state = DIVIDE_REFINE
                new.divide_timer = 0

    elif old.cal_state == DIVIDE:
        new.divide_timer = old.divide_timer + 1
        if old.divide_timer == DIVIDE_CYCLES - 1:
            new.cal_state = ADJUST

    elif old.cal_state == ADJUST:
        # the preset is counted once more, because the chord through the two
        # gain codes misses the curve between them
        new.cal_state = SETTLE
        new.cal_stage = REFINE
        kp, preset, slope_bad = divide_results(config.ratio, old.count_low, old.count_high)
        new.cal_kp = kp & KP_MAX

        # a preset outside the preset window moves the band, so the loop closes
        # between the tracker's thresholds; a failed calibration leaves both codes
        if slope_bad or kp < KP_MIN or kp > KP_MAX:
            new.cal_fail = 1
            new.cal_state = CHECK
        elif preset > PRESET_HIGH:
            if old.cal_band != TOP_BAND:
                new.cal_band = old.cal_band + 1
                new.cal_fine = clamp(preset - BAND_CODE, 0, FINE_TOP)
            elif preset > FINE_TOP:
                new.cal_fail = 1
                new.cal_state = CHECK
            else:
                new.cal_fine = preset
        elif preset < PRESET_LOW:
            if old.cal_band != 0:
                new.cal_band = old.cal_band - 1
                new.cal_fine = clamp(preset + BAND_CODE, 0, FINE_TOP)
            elif preset < 0:
                new.cal_fail = 1
                new.cal_state = CHECK
            else:
                new.cal_fine = preset
        else:
            new.cal_fine = preset

    elif old.cal_state == DIVIDE_REFINE:
        new.divide_timer = old.divide_timer + 1
        if old.divide_timer == REFINE_DIVIDE_CYCLES - 1:
            new.cal_state = CHECK
            slope = old.count_high - old.count_low
            new.cal_fine = clamp(old.cal_fine + code_offset(config.ratio, old.count_preset, slope), 0, FINE_TOP)

    # at either end band a preset the tracker would see as out of band cannot lock
    elif old.cal_state == CHECK:
        new.cal_state = CAL_IDLE
        new.cal_done = 1
        new.cal_finished = 1
        kp = old.cal_kp
        if (old.cal_band == TOP_BAND and old.cal_fine > UPPER_THRESHOLD - kp) or (
                old.cal_band == 0 and old.cal_fine < LOWER_THRESHOLD + kp):
            new.cal_fail = 1


@njit
def tracker_flags(old):
    tracking = old.lock == 1 and old.loop_closed == 1
    code = old.integral >> INTEGRAL_FRACTION
    above = tracking and code > UPPER_THRESHOLD
    below = tracking and code < LOWER_THRESHOLD
    hop_up = above and old.band != TOP_BAND
    hop_down = below and old.band != 0
    out_of_band = (above and old.band == TOP_BAND) or (below and old.band == 0)
    return hop_up, hop_down, out_of_band


@njit
def pi_filter(old, new, config, dec, seed, presets, hop_up, hop_down):
    """Fine code of integral plus or minus kp, selected by the decision; integral one cycle behind.

    Both codes and the integral's next value come from registers, so the
    decision only selects.
    """
    hop_offset = -BAND_CODE if hop_up else (BAND_CODE if hop_down else 0)
    base = (old.integral >> INTEGRAL_FRACTION) + hop_offset
    closed = old.loop_closed == 1
    ki_step = (old.kp << INTEGRAL_FRACTION) >> config.ki_shift

    integral = old.integral + (hop_offset << INTEGRAL_FRACTION)
    if closed and not config.freeze:
        integral += ki_step if dec else -ki_step
    integral = clamp(integral, 0, INTEGRAL_TOP)

    if seed:
        seed_band = config.preset_band if presets else old.cal_band
        seed_fine = config.preset_fine if presets else old.cal_fine
        seed_kp = config.preset_kp if presets else old.cal_kp
        new.fine = seed_fine
        new.integral = seed_fine << INTEGRAL_FRACTION
        new.kp = seed_kp
        new.kp_seed = seed_kp
        new.total_seed = total_code(seed_band, seed_fine)
        new.kp_hopped = 0
        new.kp_wait = 0
        return

    if old.state == CAL or old.state == FAIL:
        new.fine = old.cal_fine
    elif closed:
        new.fine = clamp(base + old.kp if dec else base - old.kp, 0, FINE_TOP)
    else:
        new.fine = clamp(base, 0, FINE_TOP)
    new.integral = integral

    # the dco's gain per code goes as frequency over total code, so kp follows
    # the total code, read one edge after the hop and loaded after a serial division
    new.kp_hopped = 1 if (hop_up or hop_down) and config.kp_rescale and old.total_seed > 0 else 0
    if old.kp_hopped:
        total = total_code(old.band, old.integral >> INTEGRAL_FRACTION)
        quotient = (2 * old.kp_seed * total + old.total_seed) // (2 * old.total_seed)
        new.kp_target = clamp(quotient, 1, KP_MAX)
        new.kp_wait = KP_RESCALE_CYCLES
    elif old.kp_wait > 0:
        new.kp_wait = old.kp_wait - 1
        if old.kp_wait == 1:
            new.kp = old.kp_target


@njit
def drift_tracker(old, new, config, seed, presets, hop_up, hop_down):
    if seed:
        new.band = config.preset_band if presets else old.cal_band
        new.hops_up = 0
        new.hops_down = 0
    elif old.state == CAL or old.state == FAIL:
        new.band = old.cal_band
    elif hop_up:
        new.band = old.band + 1
        new.hops_up = min(old.hops_up + 1, 255)
    elif hop_down:
        new.band = old.band - 1
        new.hops_down = min(old.hops_down + 1, 255)


@njit
def frequency_ok(count, ratio, window):
    # within 0.3 % of N times the window, or one count, because the counter reads to one dco cycle
    error = abs(count - ratio * window)
    return error <= 1 or 1000 * error <= 3 * ratio * window


@njit
def lock_detect(old, new, config, dec, out_of_band):
    new.dec_registered = dec
    new.loss = 0
    if old.loss:
        new.loss_sticky = 1
    new.out_of_band = 1 if out_of_band else 0
    active = old.loop_closed == 1
    window = config.lock_window
    ups = old.ups + old.dec_registered

    if not active or out_of_band:
        new.window_cycles = 0
        new.ups = 0
        new.window_reading = old.reading
        new.qualified_once = 0
        new.lock = 0
        new.loss = 1 if old.lock == 1 and active else 0
    elif config.window_restart:
        new.window_cycles = 0
        new.ups = 0
        new.window_reading = old.reading
    elif old.window_cycles >= window - 1:
        imbalance = abs(2 * ups - window)
        balanced = 4 * imbalance <= window
        unbalanced = 4 * imbalance > 3 * window
        on_frequency = frequency_ok(old.reading - old.window_reading, config.ratio, window)
        new.window_cycles = 0
        new.ups = 0
        new.window_reading = old.reading
        if old.lock:
            if unbalanced or not on_frequency:
                new.lock = 0
                new.loss = 1
                new.qualified_once = 0
        else:
            qualified = balanced and on_frequency
            new.qualified_once = 1 if qualified else 0
            new.lock = 1 if qualified and old.qualified_once == 1 else 0
    else:
        new.window_cycles = old.window_cycles + 1
        new.ups = ups


@njit
def selftest(old, new, config, request):
    """One 1024-cycle window of the shared counter in lock: frequency within 0.3 %, balance within 50 %, no loss."""
    new.selftest_counter_start = 0
    new.selftest_finished = 0
    running = old.state == RUN and old.loop_closed == 1
    if not config.enable or config.restart:
        new.selftest_busy = 0
        new.selftest_done = 0
        new.selftest_pass = 0
        new.selftest_result = 0

    # only a locked loop can be tested
    elif request and not old.selftest_busy:
        new.selftest_done = 0
        new.selftest_pass = 0
        new.selftest_refused = 0 if running and old.lock else 1
        if running and old.lock:
            new.selftest_busy = 1
            new.selftest_counter_start = 1
            new.selftest_lost = 0
            new.selftest_ups = 0

    # the window spans the edges after the counter's start up to its done
    elif old.selftest_busy:
        if not old.selftest_counter_start and not old.counter_done:
            new.selftest_ups = old.selftest_ups + old.dec_registered
        if not old.lock:
            new.selftest_lost = 1
        if old.counter_done:
            result = 0
            if not frequency_ok(old.counter_count, config.ratio, SELFTEST_WINDOW):
                result |= FREQUENCY_FAIL
            if 2 * abs(2 * old.selftest_ups - SELFTEST_WINDOW) > SELFTEST_WINDOW:
                result |= BALANCE_FAIL
            if old.selftest_lost or not old.lock:
                result |= LOCK_FAIL
            new.selftest_busy = 0
            new.selftest_finished = 1
            new.selftest_done = 1
            new.selftest_count = old.counter_count
            new.selftest_result = result
            new.selftest_pass = 1 if result == 0 else 0


@njit
def fail_flag(record):
    """The fail pin: a failed calibration, or a finished self-test that did not pass."""
    return 1 if record.cal_fail or (record.selftest_done and not record.selftest_pass) else 0


@njit
def clock(state, config, dec, reading, selftest_request):
    """One rising reference edge: every register of state[1] from state[0]."""
    state[1] = state[0]
    old = state[0]
    new = state[1]
    seed, presets = seeding(old, config)
    hop_up, hop_down, out_of_band = tracker_flags(old)

    clear = not config.enable or config.restart or presets

    sequencer(old, new, config)
    counter(old, new, reading)
    calibration(old, new, config, clear)
    pi_filter(old, new, config, dec, seed, presets, hop_up, hop_down)
    drift_tracker(old, new, config, seed, presets, hop_up, hop_down)
    lock_detect(old, new, config, dec, out_of_band)
    selftest(old, new, config, selftest_request)
