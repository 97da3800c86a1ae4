import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, model_benches, spice
from .measure import edges, read_wrdata

NODES = ("ring1", "ring2", "ring3")
SETTLE = 30e-9
NOMINAL_PERIOD = 1e-9
TARGET_HZ = 1.0e9

# kicks
KICKS = 36
KICK_CYCLES = 6
GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0
KICK_WIDTH = 20e-12
KICK_CHARGE = 4e-15
# at the ring decks' 12.5 ps the kicks' shifts scatter by about 4 % of the
# peak and the sensitivity moves by 10 to 16 % against a 2.5 ps run, at 5 ps
# by about 1.3 % and 4 to 6 %, in 2.4 times the CPU-seconds (ss, 1 GHz)
ISF_STEP = "5p"
# a kick still moves the edges of the cycles right after it, while the ring's swing recovers
SKIP_CYCLES = 3
BEFORE_EDGES = 2
AFTER_EDGES = 2

# noise
POINTS = 24
NOISE_HZ = 1e6
NOISE_OPTIONS = ".options method=trap reltol=2e-3"
FLICKER = "1overf"
RING_VECTORS = ["v(ck)"] + [f"v(xdco_core.{node})" for node in NODES]

GROUPS = ("ring", "starving", "mirror", "dac", "other")
# the control path reaches the ring through nodes whose poles sit far below
# the ring's frequency, so its noise is slow over a cycle and keeps its shape
SPECTRUM_GROUPS = ("mirror", "dac")
GROUP_DEVICES = {
    "ring": ("xp1", "xp2", "xp3", "xn1", "xn2", "xn3", "xgate1", "xhold1"),
    "starving": ("xpstarve1", "xpstarve2", "xpstarve3", "xnstarve1", "xnstarve2", "xnstarve3"),
    "mirror": ("xdiode", "xreplica", "xnmirror"),
    "dac": ("xsrckeep", "xdumpkeep", "xsenseref", "xsensedump", "xmirref", "xmirdump", "xfollow"),
}


def kick_times(kicks=KICKS, period=NOMINAL_PERIOD, settle=SETTLE, cycles=KICK_CYCLES, nodes=len(NODES)):
    """Centres of the kicks, the nodes taking them in turn.

    Each node's kicks move by a golden-ratio step of the period from one
    to the next, so every node's phases spread over the cycle. With one
    golden step from kick to kick instead, each node would step by three
    of them, near 0.854 of a period, and its twelve kicks would fall in
    pairs at seven phases.
    """
    spacing = (cycles + GOLDEN / nodes) * period
    return [settle + (index + 1) * spacing for index in range(kicks)]


def kick_source(node, times, charge, width=KICK_WIDTH):
    """A current source that puts a triangle of charge into a ring node at each time."""
    peak = 2.0 * charge / width
    points = ["0 0"]
    for time in times:
        start, top, end = time - width / 2, time, time + width / 2
        points += [f"{start * 1e9:.6f}n 0", f"{top * 1e9:.6f}n {peak:.6e}", f"{end * 1e9:.6f}n 0"]
    return f"ikick_{node} 0 xdco_core.{node} pwl(" + " ".join(points) + ")"


def isf_deck(code, reference_current, charge=KICK_CHARGE, times=None, max_step=ISF_STEP, header=None, options=None):
    """ring_deck's circuit with charge kicks into the three ring nodes in turn after the ring settles."""
    times = kick_times() if times is None else times
    stop = times[-1] + (KICK_CYCLES + 1) * NOMINAL_PERIOD
    lines = model_benches.ring_circuit(code, reference_current, header=header, options=options,
                                       title=f"ring impulse sensitivity, code {code}, {charge * 1e15:g} fC kicks")
    for index, node in enumerate(NODES):
        lines.append(kick_source(node, times[index::len(NODES)], charge))
    recorded = " ".join(RING_VECTORS)
    lines += [
        f".save {recorded}",
        f".tran {max_step} {stop * 1e9:.3f}n 0 {max_step}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata ring.dat {recorded}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_shifts(rising, times, skip=SKIP_CYCLES, before=BEFORE_EDGES):
    """Per kick: its phase from the rising edge before it, the edges' shift and the free-running period.

    The edges from the last kick's settled ones up to this kick, and from
    `skip` cycles after it up to the next kick, are fitted with one period,
    one drift of the period and an offset on each side. The shift is the
    second offset less the first, positive for later edges. The ring's bias
    still settles after 30 ns and moves the period by about 0.02 ps a
    cycle, which a fit without the drift term reads as shifts of a few
    tenths of a picosecond.
    """
    rising = np.asarray(rising, dtype=float)
    times = np.asarray(times, dtype=float)
    if rising.ndim != 1 or rising.size < 4 or np.any(np.diff(rising) <= 0):
        raise ValueError("the rising edges must be an increasing list of at least four times")
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise ValueError("the kick times must be an increasing, non-empty list")
    rows = []
    for index, kick in enumerate(times):
        start = times[index - 1] if index else -np.inf
        end = times[index + 1] if index + 1 < times.size else np.inf
        earlier = np.nonzero((rising > start) & (rising < kick))[0]
        if index:
            earlier = earlier[skip:]
        later = np.nonzero((rising > kick) & (rising < end))[0][skip:]
        if earlier.size < before or later.size < AFTER_EDGES or earlier.size + later.size < 5:
            raise ValueError(f"kick {index} at {kick * 1e9:.3f} ns has {earlier.size} settled edges before it and "
                             f"{later.size} after, it needs {before} and {AFTER_EDGES}, five in all")
        used = np.concatenate([earlier, later])
        count = (used - earlier[-1]).astype(float)
        side = np.concatenate([np.zeros(earlier.size), np.ones(later.size)])
        basis = np.column_stack([count, count ** 2, 1.0 - side, side])
        (period, drift, offset_before, offset_after), *_ = np.linalg.lstsq(basis, rising[used], rcond=None)
        if period <= 0:
            raise ValueError(f"kick {index}: the fitted period is not positive")
        phase = ((kick - offset_before) / period) % 1.0
        rows.append({"time": float(kick), "phase": float(phase), "shift": float(offset_after - offset_before),
                     "period": float(period)})
    return rows


def isf_from_shifts(rows, charge, nodes=NODES):
    """The isf dict from kick_shifts rows, the kicks taken by the nodes in turn.

    Every kick's phase is on the common axis, and each node's sensitivity
    there is interpolated over the period between its own kicks.
    """
    if charge <= 0:
        raise ValueError("the kick charge must be positive")
    if len(rows) < 2 * len(nodes):
        raise ValueError(f"{len(rows)} kicks are too few for {len(nodes)} nodes")
    period = float(np.median([row["period"] for row in rows]))
    phase = sorted(row["phase"] for row in rows)
    result = {"frequency_hz": 1.0 / period, "period_s": period, "phase": phase}
    for offset, node in enumerate(nodes):
        mine = sorted(rows[offset::len(nodes)], key=lambda row: row["phase"])
        own = [row["phase"] for row in mine]
        if len(set(own)) < len(own):
            raise ValueError(f"two kicks into {node} share a phase")
        result[node] = [float(value) for value in np.interp(phase, own, [row["shift"] / charge for row in mine],
                                                            period=1.0)]
    result["charge_c"] = float(charge)
    return result


def bias_points(data, first_kick, points=POINTS, supply=None):
    """Ring node voltages at `points` phases of the last whole cycle of ck before the first kick."""
    supply = analog.supply() if supply is None else supply
    time = data["time"]
    rising = edges(time, data["v(ck)"], supply / 2)
    rising = rising[rising < first_kick]
    if rising.size < 3:
        raise ValueError(f"only {rising.size} rising ck edges before the first kick")
    start, end = rising[-2], rising[-1]
    rows = []
    for index in range(points):
        phase = index / points
        at = start + phase * (end - start)
        row = {"phase": phase}
        for node in NODES:
            row[node] = float(np.interp(at, time, data[f"v(xdco_core.{node})"]))
        rows.append(row)
    return rows


def isf_at(isf, phase):
    """Each node's sensitivity at a phase, interpolated over the period."""
    return {node: float(np.interp(phase, isf["phase"], isf[node], period=1.0)) for node in NODES}


def run_isf(folder, code, reference_current, charge=KICK_CHARGE, max_step=ISF_STEP, header=None, times=None,
            options=None):
    """The isf dict, the ring's bias points and the run's CPU-seconds."""
    folder = Path(folder)
    times = kick_times() if times is None else times
    spice.run(isf_deck(code, reference_current, charge, times, max_step, header, options), folder, name="isf")
    return isf_result(folder, charge, times)


def isf_result(folder, charge=KICK_CHARGE, times=None):
    """run_isf's figures from its finished deck's ring.dat."""
    folder = Path(folder)
    data = read_wrdata(folder / "ring.dat", RING_VECTORS)
    supply = analog.supply()
    times = kick_times() if times is None else times
    try:
        model_benches.ring_frequency(data["time"], data["v(ck)"], SETTLE, supply)
        rising = edges(data["time"], data["v(ck)"], supply / 2)
        rows = kick_shifts(rising[rising > SETTLE], times)
        points = bias_points(data, times[0], supply=supply)
    except ValueError as error:
        raise spice.SimulationError(f"isf deck in {folder}: {error}") from None
    isf = isf_from_shifts(rows, charge)
    return {"isf": isf, "kicks": rows, "points": points, "cpu_s": cost(folder, "isf")}


def cost(folder, name):
    values = spice.figures((Path(folder) / f"{name}.cost").read_text())
    if "cpu_s" not in values:
        raise spice.SimulationError(f"{folder}/{name}.cost holds no cpu_s")
    return values["cpu_s"]


def noise_deck(code, reference_current, points, weights, header=None):
    """The ring's circuit with its nodes held at each bias point, and the noise of the weighted node currents.

    Each node is held by a source through a zero-volt ammeter, and sense
    reads the sum of each ammeter's current times its weight, which alter
    sets at each point with the node voltages. points hold each node's
    voltage by its name, weights each node's weight in s/C. One noise
    analysis a point writes its spectra to point<j>.raw.

    Without a reference_current the sink's units take their gates from the
    bias block's nbias with the rest of the array's gates on it, as
    band_dac's do, so the dac group holds the bias block and the units.
    With one, the sink's reference is an ideal current source into an
    eight-unit diode mirrored to the whole code, whose noise stands for no
    part of the design.
    """
    if not points or len(points) != len(weights):
        raise ValueError("the noise deck needs one set of weights for each of at least one bias point")
    lines = model_benches.ring_circuit(code, reference_current, header=header, options=NOISE_OPTIONS, enabled=True,
                                       title=f"ring noise at held bias points, code {code}")
    for node in NODES:
        lines += [f"vset_{node} hold_{node} 0 dc {points[0][node]:.9g}",
                  f"vhold_{node} xdco_core.{node} hold_{node} 0",
                  f"vweight_{node} weight_{node} 0 dc {weights[0][node]:.9g}"]
    lines += [
        "bsense sense 0 v=" + "+".join(f"v(weight_{node})*i(vhold_{node})" for node in NODES),
        "* the noise command needs an input with an ac value, and this one reaches nothing",
        "vnoise_input noise_input 0 dc 0 ac 1",
        ".control",
    ]
    for index, (point, weight) in enumerate(zip(points, weights)):
        for node in NODES:
            lines += [f"alter vset_{node} dc={point[node]:.9g}", f"alter vweight_{node} dc={weight[node]:.9g}"]
        lines += ["noise v(sense) vnoise_input dec 5 1k 1e8 1",
                  f"setplot noise{2 * index + 1}",
                  f"write point{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of a binary ngspice raw file with real data, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: raw file not found")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            tokens = line.split()
            if len(tokens) < 3 or not tokens[0].isdigit() or int(tokens[0]) != len(names):
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(tokens[1])
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        variables = int(fields["No. Variables"])
        count = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if len(names) != variables:
        raise ValueError(f"{path}: {len(names)} variables listed, the header says {variables}")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * variables * count:
        raise ValueError(f"{path}: {len(data)} bytes of data for {count} points of {variables} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(count, variables)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite values")
    return {name: values[:, index] for index, name in enumerate(names)}


def at_frequency(vectors, frequency=NOISE_HZ):
    """Each noise vector's value at one frequency of the sweep."""
    scale = vectors.get("frequency")
    if scale is None:
        raise ValueError("the noise plot has no frequency vector")
    index = int(np.argmin(np.abs(scale / frequency - 1.0)))
    if abs(scale[index] / frequency - 1.0) > 1e-6:
        raise ValueError(f"the noise sweep holds no point at {frequency:g} Hz")
    return {name: float(vector[index]) for name, vector in vectors.items() if name != "frequency"}


def device_name(raw):
    """Instance path of a noise vector's device: no element letter in front, no kit model behind."""
    tokens = raw.split(".")
    if len(tokens[0]) == 1:
        tokens = tokens[1:]
    if len(tokens) > 1 and tokens[-1].lstrip("m").startswith("sky130"):
        tokens = tokens[:-1]
    return ".".join(tokens)


def device_parts(values):
    """Thermal and flicker density of v(sense) for each device, in 1/Hz, from the noise vectors at one frequency.

    ngspice writes densities in V/sqrt(Hz), one vector a device and one a
    part of it (onoise.<device>.<part> or onoise_<device>_<part>). The
    1overf part is flicker and every other part thermal; a device without
    parts is thermal. The parts must add up to their devices, and the
    devices to onoise_spectrum.
    """
    names = {}
    for name, value in values.items():
        if name in ("onoise_spectrum", "inoise_spectrum"):
            continue
        if not name.startswith("onoise") or len(name) < 8 or name[6] not in "._":
            raise ValueError(f"unexpected noise vector {name!r}")
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise vector {name!r} holds {value}")
        names[name[7:]] = value
    if "onoise_spectrum" not in values:
        raise ValueError("no onoise_spectrum among the noise vectors")
    if not names:
        raise ValueError("no device noise vectors")

    parts = {}
    owned = set()
    for name in names:
        for separator in "._":
            cut = name.rfind(separator)
            if cut > 0 and name[:cut] in names:
                parts.setdefault(name[:cut], {})[name[cut + 1:]] = names[name]
                owned.add(name)
                break
    totals = [name for name in names if name not in owned]
    result = {}
    for raw in totals:
        own = parts.get(raw, {})
        total = names[raw] ** 2
        flicker = own.get(FLICKER, 0.0) ** 2
        thermal = sum(value ** 2 for part, value in own.items() if part != FLICKER) if own else total
        if own and not math.isclose(thermal + flicker, total, rel_tol=1e-3, abs_tol=1e-12 * max(total, 1e-300)):
            raise ValueError(f"the noise parts of {raw} add to {thermal + flicker:.4e}, its total is {total:.4e}")
        name = device_name(raw)
        if name in result:
            raise ValueError(f"two noise devices read as {name}")
        result[name] = {"thermal": thermal, "flicker": flicker}
    spectrum = values["onoise_spectrum"] ** 2
    summed = sum(row["thermal"] + row["flicker"] for row in result.values())
    if not math.isclose(summed, spectrum, rel_tol=1e-3):
        raise ValueError(f"the devices' noise adds to {summed:.4e}, onoise_spectrum is {spectrum:.4e}")
    return result


def combine(point_parts, frequency=NOISE_HZ):
    """h0 and hm1 of each device from its thermal and flicker densities at each bias point.

    h0 is the mean thermal density over the cycle, hm1 the square of the
    mean root of the flicker coefficient (density times frequency), as if
    the flicker source kept one sign over the cycle.
    """
    if not point_parts:
        raise ValueError("no bias points to combine")
    devices = set(point_parts[0])
    if not devices:
        raise ValueError("no devices at the first bias point")
    for index, parts in enumerate(point_parts):
        if set(parts) != devices:
            raise ValueError(f"bias point {index} has devices {sorted(set(parts) ^ devices)} that another lacks")
    result = {}
    for device in sorted(devices):
        thermal = np.array([parts[device]["thermal"] for parts in point_parts], dtype=float)
        flicker = np.array([parts[device]["flicker"] for parts in point_parts], dtype=float) * frequency
        if not (np.all(np.isfinite(thermal)) and np.all(np.isfinite(flicker))) or np.any(thermal < 0) or np.any(
                flicker < 0):
            raise ValueError(f"device {device} has a negative or non-finite density")
        result[device] = {"group": group_of(device), "h0": float(thermal.mean()),
                          "hm1": float(np.mean(np.sqrt(flicker)) ** 2)}
    return result


def coherent_spectra(point_spectra):
    """Each device's density of v(sense) against frequency, as if its noise held one value over the cycle.

    point_spectra holds, for each bias point, each device's total density
    (thermal and flicker) on the sweep's frequencies. A source much slower
    than the ring moves every point of a cycle together, so its density is
    the square of the mean root over the points, with one sign taken for
    the whole cycle, an upper bound.
    """
    if not point_spectra:
        raise ValueError("no bias points to combine")
    devices = set(point_spectra[0])
    for index, spectra in enumerate(point_spectra):
        if set(spectra) != devices:
            raise ValueError(f"bias point {index} has devices {sorted(set(spectra) ^ devices)} that another lacks")
    result = {}
    for device in sorted(devices):
        rows = np.array([spectra[device] for spectra in point_spectra], dtype=float)
        if rows.ndim != 2 or not np.all(np.isfinite(rows)) or np.any(rows < 0):
            raise ValueError(f"device {device} has a negative, non-finite or ragged spectrum")
        result[device] = np.mean(np.sqrt(rows), axis=0) ** 2
    return result


def group_of(device):
    """The noise group of a device by its instance path."""
    tokens = device.split(".")
    if tokens[0] in ("xsink", "xsink_ref", "xsink_switch", "xsink_off", "xbias"):
        return "dac"
    if tokens[0] != "xdco_core" or len(tokens) < 2:
        return "other"
    instance = tokens[1]
    for group, names in GROUP_DEVICES.items():
        if instance in names:
            return group
    if re.fullmatch(r"(xsrc|xon|xdump|xoffp|xoffn)\d+[bcd]?", instance):
        return "dac"
    return "other"


def group_sums(devices):
    sums = {group: {"h0": 0.0, "hm1": 0.0} for group in GROUPS}
    for row in devices.values():
        sums[row["group"]]["h0"] += row["h0"]
        sums[row["group"]]["hm1"] += row["hm1"]
    return sums


def group_spectra(devices, frequencies, groups=SPECTRUM_GROUPS):
    """The summed coherent spectrum of each control-path group, {group: {"frequency_hz", "density"}}."""
    sums = {group: np.zeros(len(frequencies)) for group in groups}
    for row in devices.values():
        if row["group"] in sums:
            sums[row["group"]] += np.asarray(row["spectrum"], dtype=float)
    return {group: {"frequency_hz": [float(value) for value in frequencies], "density": density.tolist()}
            for group, density in sums.items()}


def point_spectra(vectors):
    """Each device's total density on the sweep's frequencies at one bias point, and the frequencies."""
    frequencies = vectors.get("frequency")
    if frequencies is None:
        raise ValueError("the noise plot has no frequency vector")
    columns = [device_parts({name: float(vector[index]) for name, vector in vectors.items() if name != "frequency"})
               for index in range(frequencies.size)]
    devices = columns[0].keys()
    return {device: np.array([column[device]["thermal"] + column[device]["flicker"] for column in columns])
            for device in devices}, frequencies


def run_noise(folder, code, reference_current, points, weights, header=None):
    """Per-device h0 and hm1 at NOISE_HZ and coherent spectrum from the noise deck, the sweep's
    frequencies and the deck's CPU-seconds."""
    folder = Path(folder)
    spice.run(noise_deck(code, reference_current, points, weights, header), folder, name="noise")
    point_parts = []
    spectra = []
    frequencies = None
    for index in range(len(points)):
        try:
            vectors = read_raw(folder / f"point{index}.raw")
            point_parts.append(device_parts(at_frequency(vectors)))
            spectrum, sweep = point_spectra(vectors)
        except ValueError as error:
            raise spice.SimulationError(f"noise deck in {folder}, point {index}: {error}") from None
        if frequencies is not None and not np.array_equal(sweep, frequencies):
            raise spice.SimulationError(f"noise deck in {folder}: point {index} swept other frequencies")
        frequencies = sweep
        spectra.append(spectrum)
    devices = combine(point_parts)
    for device, spectrum in coherent_spectra(spectra).items():
        devices[device]["spectrum"] = spectrum.tolist()
    return devices, frequencies, cost(folder, "noise")


def lock_code(codes, frequencies, target_hz=TARGET_HZ):
    """The code on a curve's axis at which the ring runs target_hz, interpolated between its points."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < 2:
        raise ValueError("the curve needs at least two codes with one frequency each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
        raise ValueError("the curve holds a non-finite value")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the curve's codes and frequencies must both rise")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise ValueError(f"{target_hz / 1e9:g} GHz is outside the curve's {frequencies[0] / 1e9:.3f} to "
                         f"{frequencies[-1] / 1e9:.3f} GHz")
    return int(round(float(np.interp(target_hz, frequencies, codes))))


def measure(folder, code, reference_current, header=None):
    """The ring's impulse sensitivity, then its noise at bias points over the cycle, weighted by it.

    code sets the sink as in model_benches.ring_deck. The impulse deck's
    sink has an ideal reference, reference_current. The noise deck's sink
    takes its gates from the bias block's nbias as band_dac does, so the
    bias block's and the units' noise reach iband as they do in the IP.
    The ring, starving and other groups give white and flicker FM at
    NOISE_HZ (the held nodes pass their thermal noise far above the ring's
    frequency); the control path's groups give their whole spectra.
    """
    folder = Path(folder)
    impulse = run_isf(folder / "isf", code, reference_current, header=header)
    isf = impulse["isf"]
    points = impulse["points"]
    weights = [isf_at(isf, point["phase"]) for point in points]
    devices, frequencies, noise_cpu = run_noise(folder / "noise", code, None, points, weights, header)
    rows = [dict(point, weight=weight) for point, weight in zip(points, weights)]
    groups = {name: sums for name, sums in group_sums(devices).items() if name not in SPECTRUM_GROUPS}
    return {"isf": isf, "kicks": impulse["kicks"], "points": rows, "devices": devices, "code": code,
            "groups": groups, "spectra": group_spectra(devices, frequencies), "frequency_hz": isf["frequency_hz"],
            "cpu_s": impulse["cpu_s"] + noise_cpu, "deck_cpu_s": {"isf": impulse["cpu_s"], "noise": noise_cpu}}


def phase_noise(frequency_hz, h0, hm1, offset=1e6):
    """Free-running phase noise in dBc/Hz at an offset from the fractional frequency noise."""
    return 10.0 * math.log10(frequency_hz ** 2 * (h0 + hm1 / offset) / (2.0 * offset ** 2))


# convergence check
CHECK_AGREEMENT = 0.05
CHECK_STRONG = 0.5
CHECK_CORNER = "ss"


def agreement(first, second, node, strong=CHECK_STRONG):
    """Largest difference of two runs' sensitivities of a node, kick by kick.

    The runs share their kick times, and a kick's phase differs between
    them by the runs' small difference in period, so the second run's value
    is moved to the first run's phase along its own slope there. Returns
    the largest relative difference where the second run's sensitivity
    exceeds `strong` of its peak, the largest difference anywhere over
    that peak, and the largest phase distance between the runs' kicks.
    """
    index = NODES.index(node)
    one = first["kicks"][index::len(NODES)]
    two = second["kicks"][index::len(NODES)]
    if len(one) != len(two) or len(two) < 3:
        raise ValueError(f"the runs hold {len(one)} and {len(two)} kicks into {node}")
    phase = np.array([row["phase"] for row in two])
    value = np.array([row["shift"] for row in two]) / second["isf"]["charge_c"]
    order = np.argsort(phase)
    moved = np.array([row["phase"] for row in one])
    step = 0.02
    slope = (np.interp(phase + step, phase[order], value[order], period=1.0)
             - np.interp(phase - step, phase[order], value[order], period=1.0)) / (2 * step)
    distance = (moved - phase + 0.5) % 1.0 - 0.5
    if np.max(np.abs(distance)) > 0.05:
        raise ValueError(f"a kick into {node} lies {np.max(np.abs(distance)):.3f} of a period apart in the two runs")
    expected = value + slope * distance
    measured = np.array([row["shift"] for row in one]) / first["isf"]["charge_c"]
    peak = np.max(np.abs(value))
    if peak <= 0:
        raise ValueError(f"{node} shows no sensitivity")
    large = np.abs(expected) >= strong * peak
    difference = np.abs(measured - expected)
    return (float(np.max(difference[large] / np.abs(expected[large]))), float(np.max(difference) / peak),
            float(np.max(np.abs(distance))))


def check_runs(charge=KICK_CHARGE, step=ISF_STEP):
    """The check's runs as (name, charge, max step): the chosen pair, half the charge and half the step."""
    value = float(step.rstrip("p"))
    return (("chosen", charge, step), ("half_charge", charge / 2, step), ("fine_step", charge, f"{value / 2:g}p"))


def aligned_times(first, second, times):
    """Kick times for a rerun of the second run whose kicks land at the first run's phases.

    A run with another max step runs at a period some 1e-4 apart, and its
    kicks slip against the first run's by up to 0.016 of a period over the
    transient, which on the sensitivity's steep flanks is worth 10 %. The
    slip is fitted as a line in time and taken off each kick.
    """
    times = np.asarray(times, dtype=float)
    slip = np.array([(two["phase"] - one["phase"] + 0.5) % 1.0 - 0.5 for one, two in zip(first["kicks"],
                                                                                         second["kicks"])])
    if slip.size != times.size:
        raise ValueError(f"{slip.size} kicks in the runs against {times.size} kick times")
    slope, offset = np.polyfit(times, slip, 1)
    return list(times - (offset + slope * times) * second["isf"]["period_s"])


def isf_check(folder, code, reference_current, header=None, workers=2):
    """The isf deck with two kick charges and two max steps, and how far apart their sensitivities lie.

    The finer step runs twice, the second time with its kicks moved onto
    the chosen run's phases.
    """
    folder = Path(folder)
    runs = check_runs()
    times = kick_times()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(run_isf, folder / name, code, reference_current, charge, step, header, times)
                for name, charge, step in runs}
        results = {name: job.result() for name, job in jobs.items()}
    _, charge, step = runs[2]
    first_slip = agreement(results["fine_step"], results["chosen"], NODES[0])[2]
    results["fine_step"] = run_isf(folder / "fine_step_aligned", code, reference_current, charge, step, header,
                                   aligned_times(results["chosen"], results["fine_step"], times))
    rows = []
    for name, charge, step in runs:
        result = results[name]
        rows.append({"name": name, "charge_c": charge, "step": step, "frequency_hz": result["isf"]["frequency_hz"],
                     "cpu_s": result["cpu_s"],
                     "peak": {node: float(np.max(np.abs(result["isf"][node]))) for node in NODES}})
    comparisons = []
    for first, second, what in (("half_charge", "chosen", "kick charge"), ("fine_step", "chosen", "max step")):
        for node in NODES:
            strong, anywhere, slip = agreement(results[first], results[second], node)
            comparisons.append({"first": first, "second": second, "what": what, "node": node, "strong": strong,
                                "anywhere": anywhere, "slip": slip, "agrees": strong <= CHECK_AGREEMENT})
    return {"code": code, "reference_current": reference_current, "runs": rows, "comparisons": comparisons,
            "first_slip": first_slip}


def check_page(check, corner=CHECK_CORNER):
    """doc/isf_check.rst from isf_check's figures."""
    chosen = next(row for row in check["runs"] if row["name"] == "chosen")
    lines = [
        "Ring impulse sensitivity check",
        "==============================",
        "",
        f"The ring's impulse sensitivity comes from one transient a corner with {KICKS} charge kicks into the three "
        f"ring nodes in turn, {chosen['charge_c'] * 1e15:g} fC each, with a max step of {chosen['step']}. "
        f"This page repeats that run at {corner} with half the charge and with half the max step, "
        f"at code {check['code']} with the sink's reference at {check['reference_current'] * 1e6:.4f} uA. "
        "Each kick is compared with the same kick of the chosen run. A kick's phase moves a little with the "
        "run's period, so the chosen run's value is moved to the other run's phase along its own slope first. "
        f"With the finer step the kicks slipped by up to {check['first_slip']:.3f} of a period against the "
        "chosen run's, too far for that, so the finer step ran again with its kicks moved onto the chosen "
        "run's phases, and the table holds that second run. ``make isf-check`` (bugalo/ring_noise.py) writes "
        "this page, outside the sign-off run.",
        "",
        "Runs",
        "----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Run",
        "     - Charge (fC)",
        "     - Max step",
        "     - Frequency (GHz)",
        "     - Peak h, ring1 / ring2 / ring3 (s/C)",
        "     - CPU-seconds",
    ]
    for row in check["runs"]:
        peaks = " / ".join(f"{row['peak'][node]:.0f}" for node in NODES)
        lines += [f"   * - {row['name'].replace('_', ' ')}", f"     - {row['charge_c'] * 1e15:g}", f"     - {row['step']}",
                  f"     - {row['frequency_hz'] / 1e9:.5f}", f"     - {peaks}",
                  f"     - {row['cpu_s']:.1f}"]
    lines += [
        "",
        "Agreement",
        "---------",
        "",
        f"Where a node's sensitivity is above {CHECK_STRONG:.0%} of its peak, two runs should agree within "
        f"{CHECK_AGREEMENT:.0%}. The fourth column gives the largest difference anywhere in the cycle over the peak, "
        "and the fifth the largest distance in phase, as a fraction of the period, between the two runs' kicks.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Change",
        "     - Node",
        f"     - Largest difference above {CHECK_STRONG:.0%} of peak",
        "     - Largest difference over peak",
        "     - Largest phase distance",
        "     - Result",
    ]
    for row in check["comparisons"]:
        lines += [f"   * - {row['what']}", f"     - {row['node']}", f"     - {100 * row['strong']:.1f} %",
                  f"     - {100 * row['anywhere']:.1f} %", f"     - {row['slip']:.4f}",
                  f"     - {'agrees' if row['agrees'] else 'miss'}"]
    misses = [row for row in check["comparisons"] if not row["agrees"]]
    lines += [""]
    if misses:
        lines += ["Misses", "------", ""]
        lines += [f"* With the {row['what']} changed, {row['node']} differs by {100 * row['strong']:.1f} % where its "
                  f"sensitivity is large, more than the {CHECK_AGREEMENT:.0%} allowed." for row in misses]
    else:
        lines += [f"Every node agrees within {CHECK_AGREEMENT:.0%} for both changes."]
    return "\n".join(lines) + "\n"


def lock_point(folder, header=None, target_hz=TARGET_HZ, workers=2):
    """The sink's reference current and the code at which the ring runs target_hz, from ring points.

    The code is the ring deck's own, which sets the sink's units, rather
    than the model's axis, where the same current reads some 0.8 % higher
    at ss.
    """
    folder = Path(folder)
    sweep = model_benches.unit_sweep(folder / "sweep", header=header)
    reference = model_benches.sink_reference(sweep["codes"], sweep["current_a"])
    points = {}

    def run_points(codes):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            found = pool.map(lambda code: model_benches.ring_point(code, reference, folder / f"ring_{code}",
                                                                   header=header), codes)
            points.update(zip(codes, (point["frequency_hz"] for point in found)))

    run_points(model_benches.RING_CODES[1:4])
    for _ in range(2):
        codes = sorted(points)
        code = lock_code(codes, [points[code] for code in codes], target_hz)
        code = int(round(code / model_benches.UNIT_LSB)) * model_benches.UNIT_LSB
        run_points([code for code in (code, code + 4 * model_benches.UNIT_LSB) if code not in points])
    codes = sorted(points)
    return reference, lock_code(codes, [points[code] for code in codes], target_hz)


def main(argv=None):
    import argparse

    from . import equivalence

    parser = argparse.ArgumentParser(prog="python -m bugalo.ring_noise")
    parser.add_argument("--folder", default="build/isf_check")
    parser.add_argument("--page", default="doc/isf_check.rst")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    corner = equivalence.corners()[CHECK_CORNER]
    environment = equivalence.prepare(corner, folder)
    os.environ.update(environment)
    try:
        reference, code = lock_point(folder / "lock")
        print(f"{CHECK_CORNER}: reference {reference * 1e6:.4f} uA, code {code} for {TARGET_HZ / 1e9:g} GHz", flush=True)
        check = isf_check(folder / "runs", code, reference)
    except (spice.SimulationError, ValueError) as error:
        print(f"isf check: {error}", file=sys.stderr)
        return 1
    Path(arguments.page).write_text(check_page(check))
    for row in check["comparisons"]:
        print(f"{row['what']:12s} {row['node']} {100 * row['strong']:5.1f} % {'agrees' if row['agrees'] else 'miss'}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    misses = sum(not row["agrees"] for row in check["comparisons"])
    if misses:
        print(f"isf check: {misses} of {len(check['comparisons'])} comparisons miss, see {arguments.page}",
              file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
