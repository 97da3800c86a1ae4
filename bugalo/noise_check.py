"""The impulse sensitivity method against a ring transient with seeded noise sources in its nodes.

`make noise-check` runs outside the sign-off run. It finds the code at which
the ring runs 1.0 GHz at ss, reads each ring node's own current noise from a
.noise deck, injects that noise scaled up into the ring nodes of a long
transient, reads the accumulated jitter from ck's rising edges and compares
it with the prediction from the ring's impulse sensitivity. It writes
doc/noise_check.rst and exits non-zero on a miss or a failed run.
"""
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, equivalence, measure, model_benches, ring_noise, spice

NODES = ("ring1", "ring2", "ring3")
CORNER = "ss"
TARGET_HZ = 1.0e9
FIRST_CODES = (17000, 24000)
FREQUENCY_TOLERANCE = 2e-3
SEARCH_RUNS = 6

SEED = 20261
# source power over the densities. The run without sources scatters by
# about 0.01 ps a cycle against about 2 ps from the real densities at ss, so
# none is needed; 1000 puts 0.45 mA rms into each node and 60 ps a cycle
SCALE = 1.0
COUNTS = (1, 10, 100)
SETTLE = 30e-9
WINDOW = 3.2e-6
MAX_STEP = ring_noise.ISF_STEP
# trrandom draws a new value only at its own breakpoints, and its chain of
# them ends where another source's breakpoint lands within a few femtoseconds
# of one. The step misses the enable edge's breakpoints by 3.7 ps and more,
# and the flicker points sit half a step off the chain
WHITE_STEP = 12.3e-12
FLICKER_SPAN = 80
FLICKER_STEP = FLICKER_SPAN * WHITE_STEP
# the ratio may stray by three standard errors of the estimate, never less than this
RATIO_FLOOR = 0.15


def accumulated_jitter(edges, counts):
    """Standard deviation of t[k + n] - t[k] - n T over k, for each n in counts.

    T is the record's mean period. Windows overlap, so every edge starts one.
    """
    edges = np.asarray(edges, dtype=float)
    counts = [int(count) for count in counts]
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("the edges must be one row of finite times")
    if not counts or min(counts) < 1:
        raise ValueError("the cycle counts must be positive")
    if edges.size < 4 * max(counts) + 1:
        raise ValueError(f"{edges.size} edges are too few for sigma over {max(counts)} cycles")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("the edges do not increase")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    # a skipped or doubled edge shows as a period far from the mean
    if np.any(np.abs(periods / period - 1.0) > 0.25):
        raise ValueError("an edge is missing or doubled: a period strays more than a quarter from the mean")
    result = []
    for count in counts:
        spread = edges[count:] - edges[:-count] - count * period
        result.append(float(np.sqrt(np.mean((spread - spread.mean()) ** 2))))
    return np.asarray(result)


def standard_error(count, edges):
    """Relative standard error of sigma(count) of a random walk from overlapping windows over `edges` edges.

    Overlapping windows cut the error of one-cycle windows' by the root of
    two thirds from a few cycles on; 400 synthetic walks of 3200 edges
    scattered by 1.25, 3.3 and 10 % at 1, 10 and 100 cycles.
    """
    if edges <= count:
        raise ValueError(f"{edges} edges hold no window of {count} cycles")
    return math.sqrt(count / (2.0 * edges)) if count == 1 else math.sqrt(count / (3.0 * edges))


def flicker_sequence(count, step, coefficient, generator):
    """Samples every `step` s of a current with one-sided density coefficient / f, in A^2/Hz.

    White Gaussian samples are shaped in frequency; the band runs from the
    record's length to the Nyquist frequency and holds no mean.
    """
    if count < 16 or step <= 0 or coefficient < 0:
        raise ValueError("a flicker sequence needs 16 samples or more, a positive step and a coefficient >= 0")
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(coefficient / frequency[1:] / (2.0 * step))
    return np.fft.irfft(spectrum * shape, count)


def spectral_slope(sequence, step, low=None, high=None):
    """Slope of the periodogram in log-log over [low, high], averaged in octaves."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size < 64 or not np.all(np.isfinite(sequence)):
        raise ValueError("the sequence must be one row of 64 or more finite samples")
    power = np.abs(np.fft.rfft(sequence - sequence.mean())) ** 2
    frequency = np.fft.rfftfreq(sequence.size, step)
    low = frequency[1] if low is None else low
    high = frequency[-1] / 2 if high is None else high
    edges = np.geomspace(low, high, int(np.log2(high / low)) * 2 + 1)
    centres, levels = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        band = (frequency >= start) & (frequency < stop)
        if band.any():
            centres.append(np.log(frequency[band]).mean())
            levels.append(np.log(power[band].mean()))
    if len(centres) < 3:
        raise ValueError("too few octaves to fit a slope")
    return float(np.polyfit(centres, levels, 1)[0])


def cycle_mean(phase, values):
    """Mean over one period of a periodic curve sampled at phases in [0, 1), trapezoids with the wrap."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 4:
        raise ValueError("the ISF needs four or more phases with one value each")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(phase) > 0) and phase[0] >= 0 and phase[-1] < 1):
        raise ValueError("the ISF's phases must rise within [0, 1) and its values be finite")
    closed_phase = np.append(phase, phase[0] + 1.0)
    closed = np.append(values, values[0])
    return float(np.trapezoid(closed, closed_phase))


def isf_means(isf):
    """Cycle means of h_k and h_k^2 for each ring node, in s/C and s^2/C^2."""
    missing = {"period_s", "phase", *NODES} - set(isf)
    if missing:
        raise ValueError(f"the ISF result lacks {sorted(missing)}")
    return {node: {"mean": cycle_mean(isf["phase"], isf[node]),
                   "square": cycle_mean(isf["phase"], np.square(isf[node]))} for node in NODES}


def white_variance(counts, period, means, densities, scale=1.0):
    """sigma^2(n) = n T0 sum_k mean(h_k^2) S_k / 2, S_k the node's one-sided white density in A^2/Hz."""
    total = sum(means[node]["square"] * densities[node]["thermal"] / 2.0 for node in NODES)
    return scale * period * np.asarray(counts, dtype=float) * total


def flicker_times(count):
    """Times of the flicker sources' PWL points, half a white step off the white sources' breakpoints."""
    return WHITE_STEP * (FLICKER_SPAN * np.arange(count) + FLICKER_SPAN / 2 + 0.5)


def flicker_variance(counts, period, means, flicker, edges):
    """sigma^2(n) of the timing that the drawn flicker currents leave through the ISF's cycle means.

    The currents' charge since the first sample times each node's mean h is
    each edge's shift, read at the run's own edges by the same estimator as
    the run, so the record's length cuts the low end as it does in the run.
    """
    edges = np.asarray(edges, dtype=float)
    shift = np.zeros_like(edges)
    for node in NODES:
        current = np.asarray(flicker[node], dtype=float)
        times = flicker_times(current.size)
        step = FLICKER_STEP
        charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2.0 * step)])
        shift += means[node]["mean"] * np.interp(edges, times, charge)
    ideal = edges[0] + period * np.arange(edges.size)
    return accumulated_jitter(ideal + shift, counts) ** 2


def noise_lines(seed, densities, scale, stop):
    """Seeded white and flicker current sources into the ring nodes, and the flicker currents drawn.

    trrandom holds a Gaussian value for WHITE_STEP, whose one-sided density
    at low frequency is 2 sigma^2 WHITE_STEP. Its delay argument is left at
    zero, because a delay off the chain of breakpoints leaves it at zero.
    """
    lines, flicker = ["* seeded noise into the ring nodes"], {}
    count = int(math.ceil(stop / FLICKER_STEP)) + 2
    for index, node in enumerate(NODES):
        white = math.sqrt(scale * densities[node]["thermal"] / (2.0 * WHITE_STEP))
        lines.append(f"iwhite_{node} 0 xdco_core.{node} trrandom(2 {WHITE_STEP!r} 0 {white:.6e} 0)")
        generator = np.random.default_rng([seed, index])
        current = flicker_sequence(count, FLICKER_STEP, scale * densities[node]["flicker"], generator)
        flicker[node] = current
        points = [f"{time:.12e} {value:.6e}" for time, value in zip(flicker_times(count), current)]
        lines.append(f"iflicker_{node} 0 xdco_core.{node} pwl(")
        lines += ["+ " + " ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
        lines.append("+ )")
    return lines, flicker


def transient_deck(code, reference, seed, densities=None, scale=SCALE, header=None):
    """The ring deck run long, with the noise sources when densities are given, and the flicker drawn."""
    deck = model_benches.ring_deck(code, reference, settle_ns=SETTLE * 1e9, window_ns=WINDOW * 1e9, header=header)
    lines = deck.splitlines()
    # the first seed option in a deck wins, and the corner header sets one
    lines.insert(1, f".option seed={seed}")
    # the ISF's max step, since a coarser step moves the ring's response to a charge
    at = next((index for index, line in enumerate(lines) if line.startswith(".tran ")), None)
    if at is None:
        raise ValueError("the ring deck has no .tran line")
    lines[at] = lines[at].replace(analog.MAX_STEP, MAX_STEP)
    flicker = None
    if densities is not None:
        added, flicker = noise_lines(seed, densities, scale, SETTLE + WINDOW)
        at = next((index for index, line in enumerate(lines) if line.startswith(".save")), None)
        if at is None:
            raise ValueError("the ring deck has no .save line to put the noise sources before")
        lines[at:at] = added
        # the white sources' currents beside ck, to show that each drew its values
        sources = " ".join(white_vectors())
        lines = [line.replace(".save v(ck) ", f".save v(ck) {sources} ").replace("wrdata ck.dat v(ck)",
                                                                                   f"wrdata ck.dat v(ck) {sources}")
                 for line in lines]
    return "\n".join(lines) + "\n", flicker


def white_vectors():
    return [f"@iwhite_{node}[current]" for node in NODES]


def check_white(data, densities, scale, stop):
    """Each white source's values changed once a step and carry their rms, or the run fails."""
    for node, name in zip(NODES, white_vectors()):
        current = data[name]
        changes = np.count_nonzero(np.diff(current))
        expected = stop / WHITE_STEP
        sigma = math.sqrt(scale * densities[node]["thermal"] / (2.0 * WHITE_STEP))
        if changes < 0.95 * expected:
            raise spice.SimulationError(f"the white source into {node} drew {changes} values, not {expected:.0f}")
        held = current[1:][np.diff(current) != 0]
        if abs(held.std() / sigma - 1) > 0.1:
            raise spice.SimulationError(f"the white source into {node} has {held.std():.3e} A rms, not {sigma:.3e}")


def find_code(reference, folder, target=TARGET_HZ):
    """The ring code nearest target, by secants on log frequency against log code."""
    folder = Path(folder)
    runs = {}

    def frequency(code):
        if code not in runs:
            runs[code] = model_benches.ring_point(code, reference, folder / f"ring_{code}")["frequency_hz"]
        return runs[code]

    low, high = FIRST_CODES
    for _ in range(SEARCH_RUNS):
        slope = (math.log(frequency(high)) - math.log(frequency(low))) / math.log(high / low)
        if slope <= 0:
            raise spice.SimulationError("the ring's frequency does not rise with code")
        guess = high * math.exp((math.log(target) - math.log(frequency(high))) / slope)
        code = int(round(guess / model_benches.UNIT_LSB)) * model_benches.UNIT_LSB
        if abs(frequency(code) / target - 1) < FREQUENCY_TOLERANCE or code in (low, high):
            break
        low, high = high, code
    best = min(runs, key=lambda item: abs(runs[item] / target - 1))
    if abs(runs[best] / target - 1) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"no code within {FREQUENCY_TOLERANCE:.1%} of {target / 1e9:g} GHz: {runs}")
    return best, runs


def run_transient(code, reference, seed, densities, folder, name, scale=SCALE):
    deck, flicker = transient_deck(code, reference, seed, densities, scale)
    values, _ = spice.run(deck, folder, name=name, timeout=4 * 3600)
    supply = analog.supply()
    data = measure.read_wrdata(Path(folder) / "ck.dat", ["v(ck)"] + (white_vectors() if densities else []))
    if densities:
        check_white(data, densities, scale, SETTLE + WINDOW)
    ring = model_benches.ring_frequency(data["time"], data["v(ck)"], SETTLE, supply)
    rising = measure.edges(data["time"], data["v(ck)"], supply / 2)
    cost = spice.figures((Path(folder) / f"{name}.cost").read_text())["cpu_s"]
    return {"edges": rising[rising > SETTLE], "frequency_hz": ring, "cpu_s": cost, "flicker": flicker}


def compare(noisy, floor, isf, densities, seed=SEED, scale=SCALE, counts=COUNTS):
    """Measured and predicted sigma(n) in s, and their ratios, from the two runs' edges."""
    means = isf_means(isf)
    period = float(isf["period_s"])
    edges = noisy["edges"]
    measured = accumulated_jitter(edges, counts)
    numerical = accumulated_jitter(floor["edges"], counts)
    white = white_variance(counts, period, means, densities, scale)
    flicker = flicker_variance(counts, period, means, noisy["flicker"], edges)
    predicted = np.sqrt(white + flicker)
    # the run's own numerical scatter adds to the noise's in power
    corrected = np.sqrt(np.clip(measured ** 2 - numerical ** 2, 0.0, None))
    rows = []
    for index, count in enumerate(counts):
        ratio = corrected[index] / predicted[index]
        bound = max(RATIO_FLOOR, 3 * standard_error(count, edges.size))
        rows.append({"cycles": count, "measured": measured[index], "floor": numerical[index],
                     "corrected": corrected[index], "white": math.sqrt(white[index]),
                     "flicker": math.sqrt(flicker[index]), "predicted": predicted[index], "ratio": ratio,
                     "bound": bound, "unscaled_measured": corrected[index] / math.sqrt(scale),
                     "unscaled_predicted": predicted[index] / math.sqrt(scale),
                     "verdict": "pass" if abs(ratio - 1) <= bound else "miss"})
    return rows


def node_densities(folder, code, reference, points):
    """Each ring node's own current noise, averaged over the bias points: white at NOISE_HZ and flicker coefficient.

    ring_noise's noise deck runs once a node with that node's weight 1 and
    the others 0, so v(sense) is the node's short-circuit current.
    """
    folder = Path(folder)

    def one(node):
        weights = [{other: 1.0 if other == node else 0.0 for other in NODES}] * len(points)
        local = folder / f"noise_{node}"
        spice.run(ring_noise.noise_deck(code, reference, points, weights), local, name="noise")
        thermal, flicker = [], []
        for index in range(len(points)):
            try:
                parts = ring_noise.device_parts(ring_noise.at_frequency(ring_noise.read_raw(
                    local / f"point{index}.raw"), ring_noise.NOISE_HZ))
            except ValueError as error:
                raise spice.SimulationError(f"noise deck in {local}, point {index}: {error}") from None
            thermal.append(sum(part["thermal"] for part in parts.values()))
            flicker.append(sum(part["flicker"] for part in parts.values()) * ring_noise.NOISE_HZ)
        return {"thermal": float(np.mean(thermal)), "flicker": float(np.mean(flicker)),
                "cpu_s": ring_noise.cost(local, "noise")}

    with ThreadPoolExecutor(2) as pool:
        return dict(zip(NODES, pool.map(one, NODES)))


def page(result):
    rows = result["rows"]
    misses = [row for row in rows if row["verdict"] == "miss"]
    lines = [
        "Ring noise against the impulse sensitivity", "==========================================", "",
        "This page checks the impulse sensitivity method that the ring's noise figures rest on. It is generated "
        "by ``make noise-check`` (bugalo/noise_check.py), which runs outside the sign-off run and exits non-zero "
        "on a miss.", "",
        "Method", "------", "",
        f"The ring deck of the model bench (model_benches.ring_deck, ck loads as pins) runs at {CORNER} and "
        f"{result['temperature']:g} C at code {result['code']}, where a unit sweep and "
        f"{len(result['search'])} ring points put it at {result['search'][result['code']] / 1e9:.4f} GHz. "
        f"It runs {WINDOW * 1e6:g} µs after {SETTLE * 1e9:g} ns of settling, at the ISF deck's maximum step of "
        f"{MAX_STEP.rstrip('p')} ps rather than the ring decks' {analog.MAX_STEP.rstrip('p')} ps.", "",
        "A current source into each ring node, xdco_core.ring1 to ring3, carries white and flicker noise. The "
        f"white part is a trrandom source that holds a Gaussian value for {WHITE_STEP * 1e12:g} ps, seeded by the "
        f"deck's seed option. The flicker part is a PWL line every {FLICKER_STEP * 1e9:.3g} ns of a 1/f sequence "
        "drawn in Python from the same seed. Each node's densities are the means over ring_noise's "
        f"{result['points']} bias points of the cycle of its own current noise, the thermal density at "
        f"{ring_noise.NOISE_HZ / 1e6:g} MHz and the flicker coefficient, from ring_noise's noise deck with that "
        "node's weight 1 and the others 0. trrandom draws a new value only at its own breakpoints, and its chain "
        "of them stops where another source's breakpoint lands on one, so the white step misses the enable "
        "edge and the flicker points.", "",
        (f"The sources carry {result['scale']:g} times that power and the prediction is scaled the same way. The "
         "unscaled figures are the scaled ones over its square root." if result["scale"] != 1 else
         "The sources carry the real densities, unscaled. They leave the edges far above the run's numerical "
         "scatter (the floor below), and a larger power would drive the ring beyond the small charges that the "
         "ISF is measured with."), "",
        "The accumulated jitter sigma(n) is the rms of t(k + n) - t(k) - n T over ck's rising edges after the "
        "settling, T the record's mean period. The same deck without the noise sources gives the numerical "
        "floor, which is taken off in power. The white part of the prediction is sigma^2(n) = n T sum_k "
        "mean(h_k^2 S_k / 2), with S_k the node's one-sided density. For the flicker part, the drawn flicker charge "
        "into each node times the cycle mean of its h_k shifts each edge of the run, and the same estimator reads "
        "sigma(n) from those shifts. The bound on the ratio is three standard errors of the estimate or "
        f"{RATIO_FLOOR:.0%}, whichever is wider.", "",
        "The injected sources are stationary, each at its node's density averaged over the cycle, so the check "
        "tests the ISF and the step from it to jitter. It does not test the weighting of a density that moves over "
        "the cycle, which ring_noise's noise deck does at its bias points.", "",
        "Inputs", "------", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - node", "     - white density (A²/Hz)", "     - flicker coefficient (A²)",
        "     - mean h (s/C)", "     - rms h (s/C)",
    ]
    for node in NODES:
        density = result["densities"][node]
        means = result["means"][node]
        lines += [f"   * - {node}", f"     - {density['thermal']:.3e}", f"     - {density['flicker']:.3e}",
                  f"     - {means['mean']:.4g}", f"     - {math.sqrt(means['square']):.4g}"]
    lines += ["", f"The ISF is ring_noise.run_isf's at this code, from {result['kicks']} charge kicks, with the ring at "
              f"{result['isf_frequency'] / 1e9:.4f} GHz.", "",
              "Results", "-------", "",
              f"Seed {result['seed']}, scale {result['scale']:g}, {result['edges']} rising edges. "
              + " ".join(f"At {row['cycles']} cycle{'s' if row['cycles'] != 1 else ''} the run gives {row['corrected'] * 1e12:.3g} ps against "
                         f"{row['predicted'] * 1e12:.3g} ps predicted, a ratio of {row['ratio']:.3f}."
                         for row in rows)
              + f" The run without sources scatters by {rows[0]['floor'] * 1e15:.0f} fs at {rows[0]['cycles']} "
              f"cycle and {rows[-1]['floor'] * 1e15:.0f} fs at {rows[-1]['cycles']}. The table gives times in ps.",
              "",
              ".. list-table::", "   :header-rows: 1", ""]
    scaled = result["scale"] != 1
    heads = ["cycles", "with noise", "floor", "less floor", "white", "flicker", "predicted", "ratio", "bound"]
    heads += ["unscaled, measured", "unscaled, predicted"] if scaled else []
    heads.append("verdict")
    lines += [f"   {'*' if index == 0 else ' '} - {head}" for index, head in enumerate(heads)]
    for row in rows:
        cells = [str(row["cycles"])] + [f"{row[key] * 1e12:.3f}" for key in
                                        ("measured", "floor", "corrected", "white", "flicker", "predicted")]
        cells += [f"{row['ratio']:.3f}", f"±{row['bound']:.2f}"]
        if scaled:
            cells += [f"{row['unscaled_measured'] * 1e12:.4f}", f"{row['unscaled_predicted'] * 1e12:.4f}"]
        cells.append(row["verdict"])
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    lines += ["", "Cost", "----", "",
              "CPU-seconds are those of the ngspice processes, read from their resource use. "
              + " ".join(f"The {name} took {cost:.0f} CPU-seconds." for name, cost in result["costs"].items()), ""]
    lines += ["Misses", "------", ""]
    if misses:
        lines += [f"- {row['cycles']} cycles: ratio {row['ratio']:.3f}, outside 1 ± {row['bound']:.2f}"
                  for row in misses]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def run(folder, seed=SEED, scale=SCALE):
    # decks include the corner files by this path from their own folders
    folder = Path(folder).resolve()
    corner = equivalence.corners()[CORNER]
    os.environ.update(equivalence.prepare(corner, folder / "corner"))
    sweep = model_benches.unit_sweep(folder / "sweep")
    reference = model_benches.sink_reference(sweep["codes"], sweep["current_a"])
    code, search = find_code(reference, folder / "search")
    impulse = ring_noise.run_isf(folder / "isf", code, reference)
    isf = impulse["isf"]
    densities = node_densities(folder / "noise", code, reference, impulse["points"])
    with ThreadPoolExecutor(2) as pool:
        noisy = pool.submit(run_transient, code, reference, seed, densities, folder / "noisy", "noisy", scale)
        floor = pool.submit(run_transient, code, reference, seed, None, folder / "floor", "floor")
        noisy, floor = noisy.result(), floor.result()
    rows = compare(noisy, floor, isf, densities, seed, scale)
    costs = {"run with noise": noisy["cpu_s"], "run without noise": floor["cpu_s"], "ISF deck": impulse["cpu_s"],
             "three noise decks": sum(densities[node]["cpu_s"] for node in NODES),
             "unit sweep and ring points": sum(cpu for name, cpu, _ in spice.run_costs(folder)
                                               if name.startswith(("sweep", "search")))}
    return {"rows": rows, "code": code, "search": search, "temperature": corner.temp, "seed": seed, "scale": scale,
            "densities": densities, "means": isf_means(isf), "points": len(impulse["points"]),
            "isf_frequency": float(isf["frequency_hz"]), "kicks": len(impulse["kicks"]),
            "edges": int(noisy["edges"].size), "costs": costs}


def read_record(path):
    """A run's result from its result.json, as run returns it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no run record")
    record = json.loads(path.read_text())
    missing = {"rows", "code", "search", "seed", "scale", "densities", "means", "costs"} - set(record)
    if missing:
        raise ValueError(f"{path} lacks {sorted(missing)}")
    record["search"] = {int(code): frequency for code, frequency in record["search"].items()}
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bugalo.noise_check")
    parser.add_argument("--folder", default="build/noise_check")
    parser.add_argument("--page", default="doc/noise_check.rst")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--scale", type=float, default=SCALE, help="source power over the densities")
    parser.add_argument("--rewrite", action="store_true", help="write the page again from the folder's result.json")
    arguments = parser.parse_args(argv)
    if arguments.rewrite:
        Path(arguments.page).write_text(page(read_record(Path(arguments.folder) / "result.json")))
        return 0
    start = time.time()
    try:
        result = run(arguments.folder, arguments.seed, arguments.scale)
    except (spice.SimulationError, ValueError) as error:
        print(f"noise check: {error}", file=sys.stderr)
        return 1
    Path(arguments.page).write_text(page(result))
    record = {key: value for key, value in result.items() if key != "search"}
    record["search"] = {str(code): frequency for code, frequency in result["search"].items()}
    (Path(arguments.folder) / "result.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    for row in result["rows"]:
        print(f"{row['cycles']:4d} cycles: {row['corrected'] * 1e12:8.3f} ps measured less floor, "
              f"{row['predicted'] * 1e12:8.3f} ps predicted, ratio {row['ratio']:.3f}, {row['verdict']}")
    print(f"noise check: {(time.time() - start) / 60:.1f} minutes, page {arguments.page}")
    return 1 if any(row["verdict"] == "miss" for row in result["rows"]) else 0


if __name__ == "__main__":
    sys.exit(main())
