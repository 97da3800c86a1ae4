import os

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into {"time": t, name: values, ...}.

    Benches write with `set wr_singlescale` and `set wr_vecnames`, which
    gives one time column, then one column per vector, under a header line
    of names.  The ngspice default (a time/value pair per vector, no header)
    is also accepted; its time columns must agree.  With a header, its names
    must match `names` in order, so a reordered wrdata line fails here
    instead of swapping signals.  Long runs should also `set numdgt=12`:
    the default 9 significant digits quantise time to 0.1 ps at 10 us and
    to 1 ps at 100 us.
    """
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs at least one vector name")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: wrdata file not found")
    with open(path) as handle:
        lines = handle.read().splitlines()

    numbers = [number for number, line in enumerate(lines) if line.strip()]
    if not numbers:
        raise ValueError(f"{path}: file is empty")

    # optional header
    header = None
    first_tokens = lines[numbers[0]].split()
    if not _numeric(first_tokens[0]):
        header = [token.lower() for token in first_tokens]
        header_line = numbers[0] + 1
        numbers = numbers[1:]
        if not numbers:
            raise ValueError(f"{path}: header only, no data rows")

    # layout from the first data row
    width = len(lines[numbers[0]].split())
    count = len(names)
    if width == count + 1:
        single_scale = True
    elif width == 2 * count:
        single_scale = False
    else:
        raise ValueError(
            f"{path}: line {numbers[0] + 1} has {width} columns, expected "
            f"{count + 1} (wr_singlescale) or {2 * count} (time/value pairs) "
            f"for {count} vectors")

    if header is not None:
        if single_scale:
            expected = ["time"] + [name.lower() for name in names]
        else:
            expected = [item for name in names for item in ("time", name.lower())]
        if header != expected:
            raise ValueError(
                f"{path}: header on line {header_line} is {' '.join(first_tokens)!r}, "
                f"expected {' '.join(expected)!r}")

    data = _parse_rows(path, lines, numbers, width)

    # time columns
    time = data[:, 0]
    if single_scale:
        values = [data[:, 1 + k] for k in range(count)]
    else:
        for k in range(1, count):
            mismatch = np.nonzero(data[:, 2 * k] != time)[0]
            if mismatch.size:
                row = mismatch[0]
                raise ValueError(
                    f"{path}: line {numbers[row] + 1}: time column of {names[k]!r} "
                    f"differs from the first time column")
        values = [data[:, 2 * k + 1] for k in range(count)]

    steps = np.diff(time)
    bad = np.nonzero(steps <= 0)[0]
    if bad.size:
        row = bad[0] + 1
        raise ValueError(
            f"{path}: line {numbers[row] + 1}: time {time[row]:.9e} does not "
            f"increase from {time[row - 1]:.9e}")

    result = {"time": time}
    for name, column in zip(names, values):
        result[name] = column
    return result


def _numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(path, lines, numbers, width):
    # loadtxt for speed; the slow scan only runs to name the offending line
    rows = [lines[number] for number in numbers]
    try:
        data = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError:
        for number in numbers:
            tokens = lines[number].split()
            if len(tokens) != width:
                raise ValueError(
                    f"{path}: line {number + 1} has {len(tokens)} columns, expected {width}")
            for token in tokens:
                if not _numeric(token):
                    raise ValueError(f"{path}: line {number + 1}: {token!r} is not a number")
        raise
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        row = np.nonzero(~finite)[0][0]
        raise ValueError(f"{path}: line {numbers[row] + 1} holds a non-finite value")
    return data


def edges(t, v, threshold, rising=True):
    """Times at which v crosses threshold, linearly interpolated.

    A sample exactly at the threshold counts as high.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"edges: t and v must be 1-D and equal in length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("edges: need at least two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("edges: time does not increase")

    high = v >= threshold
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"edges: no {direction} crossing of {threshold}")

    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_error(ref_edges, fb_edges, period=None):
    """Per reference edge, t_fb - t_ref of the nearest fb edge (positive = fb late).

    A reference edge is kept only when fb edges lie on both sides of it, so
    the nearest one is known, and that nearest edge is within half a
    reference period.  The period defaults to the median reference interval.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1:
        raise ValueError("phase_error: edge lists must be 1-D")
    if fb.size < 2:
        raise ValueError("phase_error: need at least two fb edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("phase_error: edge times must increase")
    if period is None:
        if ref.size < 2:
            raise ValueError("phase_error: need two reference edges to find the period")
        period = float(np.median(np.diff(ref)))

    after = np.searchsorted(fb, ref, side="right")
    bracketed = (after > 0) & (after < fb.size)
    ref = ref[bracketed]
    after = after[bracketed]

    early = fb[after - 1] - ref
    late = fb[after] - ref
    error = np.where(np.abs(early) <= np.abs(late), early, late)

    near = np.abs(error) <= period / 2
    if not near.any():
        raise ValueError("phase_error: no reference edge has an fb edge within half a period")
    return ref[near], error[near]


def lock_cycles(error, lock_flag_at_edges, band=30e-12, threshold=0.5):
    """Largest n such that the last n cycles have lock high and every error
    lies within band of the mean of those n errors.

    Lock levels are compared with threshold; pass vdd/2 for sampled voltages.
    """
    error = np.asarray(error, dtype=float)
    flag = np.asarray(lock_flag_at_edges)
    if error.ndim != 1 or error.shape != flag.shape:
        raise ValueError(f"lock_cycles: error and lock flags differ in shape, {error.shape} and {flag.shape}")
    if not np.all(np.isfinite(error)):
        raise ValueError("lock_cycles: error holds a non-finite value")
    high = flag if flag.dtype == bool else flag.astype(float) > threshold

    # trailing run of lock high
    low = np.nonzero(~high)[0]
    run = error.size if low.size == 0 else error.size - 1 - low[-1]
    if run == 0:
        return 0

    # suffix statistics, index n-1 covers the last n errors
    tail = error[::-1][:run]
    n = np.arange(1, run + 1)
    mean = np.cumsum(tail) / n
    upper = np.maximum.accumulate(tail)
    lower = np.minimum.accumulate(tail)
    inside = (upper - mean <= band) & (mean - lower <= band)
    return int(n[inside][-1])


def tie_pp(edges_out, window):
    """Peak-to-peak time-interval error of the edges inside window (t_start, t_stop).

    The ideal clock is the least-squares line edge_i = t0 + i*T over those edges.
    """
    edges_out = np.asarray(edges_out, dtype=float)
    start, stop = window
    if stop <= start:
        raise ValueError(f"tie_pp: empty window {window}")
    inside = edges_out[(edges_out >= start) & (edges_out <= stop)]
    if inside.size < 3:
        raise ValueError(f"tie_pp: {inside.size} edges in window {window}, need at least 3")

    # fit relative to the first edge to keep the residuals well conditioned
    relative = inside - inside[0]
    index = np.arange(inside.size, dtype=float)
    slope, offset = np.polyfit(index, relative, 1)
    residual = relative - (offset + slope * index)
    return float(residual.max() - residual.min())


def pattern_tie_pp(rising_edges, start, cycles):
    """Peak-to-peak TIE over the first `cycles` whole cycles from start, detrended by their fitted period.

    A fixed code with the divider and prescaler running repeats its period
    pattern every lcm(N, 16) cycles, so the window is given in cycles.
    """
    rising = np.asarray(rising_edges, dtype=float)
    if cycles < 2 or int(cycles) != cycles:
        raise ValueError(f"pattern_tie_pp: {cycles} is not a whole number of cycles above one")
    if np.any(np.diff(rising) <= 0):
        raise ValueError("pattern_tie_pp: edge times must increase")
    used = rising[rising >= start][:int(cycles) + 1]
    if used.size < cycles + 1:
        raise ValueError(f"pattern_tie_pp: {max(used.size - 1, 0)} cycles after {start}, need {int(cycles)}")
    return tie_pp(used, (used[0], used[-1]))


def period_spread(rising_edges):
    """Rms and extremes of the single periods between consecutive rising edges."""
    periods = np.diff(np.asarray(rising_edges, dtype=float))
    if periods.size < 2:
        raise ValueError("period_spread: need at least three rising edges")
    if np.any(periods <= 0):
        raise ValueError("period_spread: edge times must increase")
    return {"rms": float(np.std(periods)), "low": float(periods.min()), "high": float(periods.max())}


def settle_time(error, step_index, band=20e-12, average=10, final=20):
    """Cycles from step_index to the point where the running mean of the
    error last enters +-band around the final mean.

    The running mean at cycle k covers cycles k-average+1 .. k; the final
    mean covers the last `final` cycles.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1:
        raise ValueError("settle_time: error must be 1-D")
    if not 0 <= step_index < error.size:
        raise ValueError(f"settle_time: step index {step_index} outside {error.size} cycles")
    if error.size - step_index < final + average:
        raise ValueError("settle_time: too few cycles after the step")

    target = error[-final:].mean()
    kernel = np.ones(average) / average
    running = np.convolve(error, kernel, mode="valid")
    cycle = np.arange(average - 1, error.size)
    running = running[cycle >= step_index]
    cycle = cycle[cycle >= step_index]

    outside = np.nonzero(np.abs(running - target) > band)[0]
    if outside.size == 0:
        return 0
    entered = outside[-1] + 1
    # settling inside the final window would let the transient set its own target
    if entered >= running.size or cycle[entered] >= error.size - final:
        raise ValueError("settle_time: the phase error does not settle before the final window")
    return int(cycle[entered] - step_index)


def settle_error_pct(model_times, transistor_times):
    """Largest per-step |model - transistor| / transistor in percent."""
    model = np.asarray(model_times, dtype=float)
    transistor = np.asarray(transistor_times, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise ValueError(
            f"settle_error_pct: need one model and one transistor time per step, "
            f"got {model.shape} and {transistor.shape}")
    if np.any(transistor <= 0):
        raise ValueError("settle_error_pct: transistor settling times must be positive")
    return float(np.max(np.abs(model - transistor) / transistor * 100))


def duty(t, v, threshold):
    """High time over period in percent, over the whole cycles between the
    first and last rising edges."""
    rise = edges(t, v, threshold, rising=True)
    fall = edges(t, v, threshold, rising=False)
    if rise.size < 2:
        raise ValueError("duty: need at least two rising edges")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    high = np.sum(fall - rise[:-1])
    return float(high / (rise[-1] - rise[0]) * 100)


def first_edge_offset(ref_edges, fb_edges, release_time):
    """First fb rising edge after release minus the nearest reference edge."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0:
        raise ValueError("first_edge_offset: no reference edges")
    later = fb[fb > release_time]
    if later.size == 0:
        raise ValueError(f"first_edge_offset: no fb edge after release at {release_time}")
    first = later.min()
    nearest = ref[np.argmin(np.abs(ref - first))]
    return float(first - nearest)


def mean_frequency(rising_edges, window, pattern=1):
    """Mean frequency over the last whole multiple of pattern cycles inside window.

    A DCO loaded by the prescaler repeats its period pattern every 16
    cycles, so a window of whole patterns reads the same wherever it starts.
    """
    rising = np.asarray(rising_edges, dtype=float)
    start, stop = window
    if stop <= start:
        raise ValueError(f"mean_frequency: empty window {window}")
    if pattern < 1 or int(pattern) != pattern:
        raise ValueError(f"mean_frequency: pattern {pattern} is not a whole number of cycles")
    inside = rising[(rising >= start) & (rising <= stop)]
    needed = max(int(pattern), 2) + 1
    if inside.size < needed:
        raise ValueError(f"mean_frequency: {inside.size} edges in window {window}, need at least {needed}")
    if np.any(np.diff(inside) <= 0):
        raise ValueError("mean_frequency: edge times must increase")
    cycles = (inside.size - 1) // int(pattern) * int(pattern)
    return float(cycles / (inside[-1] - inside[-1 - cycles]))


def time_mean(t, v, window):
    """Mean of v over window weighted by time, trapezoids with the window's ends interpolated.

    ngspice places its points densely at the ring's edges, so a plain mean
    of the samples over-weights the switching current.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = window
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time_mean: need matching time and value records of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time_mean: the record holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time_mean: time must not decrease")
    if not stop > start:
        raise ValueError(f"time_mean: empty window {window}")
    # wrdata prints time to a fixed number of digits, so a window that ends
    # at the run's stop time can pass the last point by that rounding
    slack = 1e-10 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"time_mean: window {window} is outside the record, {t[0]} to {t[-1]}")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def frequency_error_pct(rising_edges, window, target, pattern=1):
    """Mean frequency over window against target, in percent (positive = fast)."""
    if target <= 0:
        raise ValueError(f"frequency_error_pct: target {target} is not positive")
    return (mean_frequency(rising_edges, window, pattern) / target - 1) * 100


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_k, slow_k+1) between consecutive slow edges."""
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2:
        raise ValueError("counts_between: need at least two slow edges")
    if np.any(np.diff(fast) <= 0) or np.any(np.diff(slow) <= 0):
        raise ValueError("counts_between: edge times must increase")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise ValueError("counts_between: the fast edges do not span the slow ones")
    index = np.searchsorted(fast, slow, side="left")
    return np.diff(index)


def correction_ps(error, cycles):
    """How far the phase error moved toward zero over the first cycles, in ps (negative = away)."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size <= cycles or cycles < 1:
        raise ValueError(f"correction_ps: need more than {cycles} cycles of phase error, got {error.size}")
    if error[0] == 0:
        raise ValueError("correction_ps: the first phase error is zero, so no direction is defined")
    return float((error[0] - error[cycles]) * np.sign(error[0]) * 1e12)


def cycle_frequencies(rising_edges):
    """Mid-times and frequencies of each cycle between consecutive rising edges."""
    rising = np.asarray(rising_edges, dtype=float)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise ValueError("cycle_frequencies: need at least two increasing edges")
    return (rising[:-1] + rising[1:]) / 2, 1 / np.diff(rising)


def step_time_constant(rising_edges, step_time, settle_cycles=3):
    """Time constant of a first-order frequency step that starts at step_time.

    Each cycle's frequency is the mean of f1 + (f0 - f1) exp(-(t - step_time) / tau)
    over that cycle, and f0 is taken from the cycles before the step.
    """
    from scipy.optimize import least_squares

    rising = np.asarray(rising_edges, dtype=float)
    before = rising[rising <= step_time]
    after = rising[rising > step_time]
    if before.size < settle_cycles + 1 or after.size < 8:
        raise ValueError("step_time_constant: too few cycles on one side of the step")
    initial = (before.size - 1) / (before[-1] - before[0])
    starts, stops = after[:-1], after[1:]
    measured = 1 / (stops - starts)

    def model(parameters):
        final, tau = parameters
        decay = tau * (np.exp(-(starts - step_time) / tau) - np.exp(-(stops - step_time) / tau))
        return final + (initial - final) * decay / (stops - starts)

    guess = [measured[-1], (after[-1] - step_time) / 5]
    fit = least_squares(lambda parameters: (model(parameters) - measured) / initial, guess,
                        bounds=([0, 1e-12], [np.inf, after[-1] - step_time]))
    final, tau = fit.x
    if abs(final - initial) < 1e-6 * initial:
        raise ValueError("step_time_constant: the frequency did not step")
    return float(tau), float(initial), float(final)
