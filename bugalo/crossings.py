import argparse
import json
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import analog, code_map, dco_bench, measure, model_benches, spice

ROOT = analog.ROOT
CELLS = ["detector", "bias", "band_dac", "dco_core", "divider", "prescaler", "clock_buffer"]
KIT_MODELS = Path("sky130A/libs.tech/combined")
WORKERS = 2

LOW_CODE = analog.BASE_CODE
TOP_CODE = analog.total_code(code_map.TOP_BAND, code_map.FINE_TOP)
ARRAY_CODE = analog.BASE_CODE + code_map.CELL_CODE * model_benches.SWEEP_INDICES[-1]
UNIT_GATE_AREA = 0.5 * 4

REFERENCE_HZ = 100e6
RATIOS = (8, 10)
KP_LEAST = max(8, code_map.KP_MIN)
USABLE_TOP_LEAST_GHZ = 1.4
PRESCALER_MARGIN = 0.10


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str


CROSSINGS = (
    Crossing("ss_cold", "ss", 1.71, -40, "high", "high", "slow and cold"),
    Crossing("ff_hot", "ff", 1.71, 105, "low", "low", "fast and hot at low supply"),
    Crossing("ss_low_rc", "ss", 1.71, 105, "low", "low", "slow transistors, low res and cap"),
    Crossing("ff_high_rc", "ff", 1.89, -40, "high", "high", "fast transistors, high res and cap"),
)


@dataclass(frozen=True)
class Row:
    key: str
    label: str
    unit: str
    expectation: str
    low: float = None
    high: float = None
    of_vdd: bool = False
    pending: str = ""

    def judge(self, value, vdd):
        """pass, miss or recorded for a value; None is a miss (the block did not work)."""
        if self.low is None and self.high is None:
            return "recorded"
        if value is None:
            return "miss"
        scale = vdd if self.of_vdd else 1.0
        if self.low is not None and value < self.low * scale:
            return "miss"
        if self.high is not None and value > self.high * scale:
            return "miss"
        return "pass"


BLOCKS = {
    "bias": [
        Row("nbias_v", "nbias at DC", "V", "recorded"),
        Row("nbias_match_pct", "start-up deck's final nbias against DC", "%", "within 1 %", -1.0, 1.0),
        Row("base_ua", f"base current, code {LOW_CODE}", "µA", "64 to 256 (128 by design at tt)", 64, 256),
        Row("start_us", "start-up to within 1 % of final nbias", "µs", "at most 1.0", None, 1.0),
    ],
    "band_dac": [
        Row("low_ua", f"current at code {LOW_CODE}", "µA", "recorded for the model"),
        Row("array_ua", f"current at code {ARRAY_CODE} (array full, fine off)", "µA", "recorded for the model"),
        Row("top_ua", f"band_dac's own current at code {TOP_CODE}, fine cells on", "µA", "recorded"),
        Row("falls", "swept array codes where the current does not rise", "codes", "none", 0, 0),
        Row("diode_vsg_v", f"control diode source-gate voltage at code {TOP_CODE}", "V", "at most 1.1",
            None, 1.1, pending="control_mirror_headroom"),
    ],
    "dco_core": [
        Row("low_ghz", f"ck frequency at code {LOW_CODE}", "GHz", "at most 0.7", None, 0.7),
        Row("top_ghz", f"ck frequency at code {TOP_CODE}", "GHz", "at least 1.25", 1.25),
        Row("low_swing", f"ck swing at code {LOW_CODE}", "V", "at least 0.9 vdd", 0.9, of_vdd=True),
        Row("top_swing", f"ck swing at code {TOP_CODE}", "V", "at least 0.9 vdd", 0.9, of_vdd=True),
        Row("low_duty", f"ck duty at code {LOW_CODE}", "%", "48 to 52", 48, 52, pending="level_restorer_duty"),
        Row("top_duty", f"ck duty at code {TOP_CODE}", "%", "48 to 52", 48, 52, pending="level_restorer_duty"),
    ],
    "dco": [
        Row("low_ghz", f"ck frequency at code {LOW_CODE} (band 0, fine 0)", "GHz", "at most 0.7", None, 0.7),
        Row("usable_top_ghz", f"ck frequency at band {code_map.TOP_BAND}, fine {code_map.UPPER_THRESHOLD} "
            "less the larger kp", "GHz", f"at least {USABLE_TOP_LEAST_GHZ:g}", USABLE_TOP_LEAST_GHZ),
        *(Row(f"kp_{ratio}", f"kp at N = {ratio}", "codes", f"{KP_LEAST} to {code_map.KP_MAX}",
              KP_LEAST, code_map.KP_MAX) for ratio in RATIOS),
        Row("prescaler_ghz", f"ck frequency at code {TOP_CODE} plus 10 %, for the prescaler", "GHz", "recorded"),
    ],
    "detector": [
        Row("early_v", "dec with fb 20 ps early, higher of two decisions", "V", "low, under vdd/2",
            None, 0.5, of_vdd=True),
        Row("late_v", "dec with fb 20 ps late, lower of two decisions", "V", "high, over vdd/2",
            0.5, of_vdd=True),
    ],
    "divider": [
        Row("count_8", "fb period at N = 8, worst", "ck cycles", "exactly 8", 8, 8),
        Row("count_10", "fb period at N = 10, worst", "ck cycles", "exactly 10", 10, 10),
        Row("park_low_mv", "worst node excursion, ck parked low 10 µs", "mV", "at most 0.1 vdd",
            None, 100.0, of_vdd=True),
        Row("park_high_mv", "worst node excursion, ck parked high 10 µs", "mV", "at most 0.1 vdd",
            None, 100.0, of_vdd=True),
    ],
    "prescaler": [
        Row("count_ghz", "ck rate of the count, the top code's frequency plus 10 %", "GHz", "recorded"),
        Row("counted_cycles", "ck cycles counted in Johnson order, one phase edge a cycle", "ck cycles",
            "32 (every state twice)", 32, 32),
        Row("park_low_mv", "worst node excursion, ck parked low 10 µs", "mV", "at most 0.1 vdd",
            None, 100.0, of_vdd=True),
        Row("park_high_mv", "worst node excursion, ck parked high 10 µs", "mV", "at most 0.1 vdd",
            None, 100.0, of_vdd=True),
    ],
    "clock_buffer": [
        Row("duty_pct", "out duty at 1.0 GHz", "%", "48 to 52", 48, 52),
        Row("rise_ps", "out rise 20 to 80 %, slowest", "ps", "at most 100", None, 100),
        Row("fall_ps", "out fall 80 to 20 %, slowest", "ps", "at most 100", None, 100),
    ],
}

DECKS = {
    "bias": "nbias and the base current come from the unit sweep deck at DC. The start-up deck raises "
            "bias_en through a kit inverter 10 ns into a 4 µs run, with nbias loaded by kit nfets of the "
            "same gate area as the DAC sources in band_dac and dco_core, and the start-up time runs from "
            "that edge. The sequencer allows 1.0 µs for the bias and ring start. The start-up time only "
            "counts when the deck ends within 1 % of the DC nbias, which shows that no false state was held.",
    "band_dac": "The unit sweep deck holds bias and band_dac at DC with iband taken by dco_core's control "
                "mirror, from the base alone to the full array, with one more operating point at the top "
                "code (every array and fine cell on). The control diode's source-gate voltage is vdd less "
                "iband there.",
    "dco_core": "The ring deck runs dco_core with its real loads and a kit-device sink on iband, set from "
                "the same crossing's unit sweep, and measures ck over 30 to 50 ns after the enable edge.",
    "dco": "The whole analog side runs as the grouped dco deck in its pins form, in which the divider's and "
           "prescaler's ck pins are capacitors on their taps, with the code lines from sources, trap "
           f"integration and a {analog.MAX_STEP[:-1]} ps maximum step. Codes are held one after another, each "
           "for 25 ns and read over its last 15 ns, and the first for 45 ns from the operating point. A first staircase holds the lowest "
           "code, the middle code (fine 1024) of every sixth band and of band 63, and the top code. Later ones hold "
           "the codes that the calibration counts for N·100 MHz at N = 8 and 10, which are the middle codes of the "
           "band its search keeps and of the band above, and that band's gain codes (fine "
           f"{code_map.GAIN_LOW_CODE} and {code_map.GAIN_HIGH_CODE}). kp is 0.001·N·100 MHz over the gain per "
           "LSB between the gain codes, rounded. The usable top is the highest preset that the calibration "
           f"accepts in band {code_map.TOP_BAND}, the tracker's upper threshold (fine "
           f"{code_map.UPPER_THRESHOLD}) less kp, taken with the larger kp of N = 8 and 10.",
    "detector": "benches/detector.sp runs at nominal devices with fb 20 ps early and 20 ps late of ref, "
                "and dec is read after the decisions on the reference edges at 11 and 21 ns.",
    "divider": "benches/divider.sp runs at 1.0 GHz for the count, then parks ck low and high for 10 µs "
               "with rst raised mid-count. Every node of the park's list is checked, the block's ports on "
               "the nets they drive.",
    "prescaler": "bugalo/prescaler_bench.py counts the circuit of benches/prescaler.sp at the crossing's top code "
                 "frequency plus 10 %, with ck from a pulse source through 50 ohm whose ramps take the ring's shares "
                 "of the period, over 32 cycles from the first ck edge after en rises. The park then runs the bench's "
                 "own clock path, parks ck low and high for 10 µs with en dropped mid-count and checks every node of "
                 "its list, the block's ports on the nets they drive.",
    "clock_buffer": "benches/clock_buffer.sp drives ck at 1.0 GHz from a kit inverter, and out is measured "
                    "into 0.5 pF after the first 4 ns.",
}


# measurements

def settling_time(time, value, start, tolerance):
    """Time from start until value last enters +-tolerance (relative) of its final value.

    The final value is the last sample, and the run must end settled: the
    last tenth of the record has to stay inside the band.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise ValueError("settling_time: need at least ten samples of time and value")
    if not start < time[-1]:
        raise ValueError(f"settling_time: start {start} is after the record")
    final = value[-1]
    band = abs(final) * tolerance
    tail = time >= time[-1] - (time[-1] - time[0]) / 10
    if np.any(np.abs(value[tail] - final) > band):
        raise ValueError("settling_time: the record does not end settled")
    outside = np.nonzero((np.abs(value - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def edge_times(time, voltage, supply, after=0.0):
    """Slowest 20-to-80 % rise and 80-to-20 % fall after a time, in s."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    low, high = 0.2 * supply, 0.8 * supply
    results = []
    for rising in (True, False):
        first = measure.edges(time, voltage, low if rising else high, rising=rising)
        second = measure.edges(time, voltage, high if rising else low, rising=rising)
        first = first[first > after]
        durations = []
        for start in first:
            later = second[second > start]
            if later.size:
                durations.append(later[0] - start)
        if not durations:
            direction = "rising" if rising else "falling"
            raise ValueError(f"edge_times: no whole {direction} edge after {after}")
        results.append(float(max(durations)))
    return tuple(results)


def worst_count(counts, ratio):
    """The count farthest from ratio."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("worst_count: no counts")
    return int(counts[np.argmax(np.abs(counts - ratio))])


def worst_excursion(data, nodes, supply, window):
    """Largest distance of a node from the rail it sits nearest, over window, and that node."""
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    if not inside.any():
        raise ValueError(f"worst_excursion: no samples in {window}")
    worst, name = -1.0, None
    for node in nodes:
        trace = data[node][inside]
        excursion = min(trace.max(), supply - trace.min())
        if excursion > worst:
            worst, name = float(excursion), node
    if name is None:
        raise ValueError("worst_excursion: no nodes")
    return worst, name


def decision(levels, late):
    """Worst of several decisions: the lowest when dec must be high, else the highest."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("decision: no valid dec levels")
    return float(levels.min() if late else levels.max())


def nbias_gate_units(netlist_text, cells=("band_dac", "dco_core")):
    """Gate area on nbias inside cells and the subcircuits they hold, counted in DAC unit devices (w=0.5, l=4)."""
    subcircuits, inside = {}, None
    for line in netlist_text.replace("\n+", " ").splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1]
            subcircuits[inside] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0].lower() == ".ends":
            inside = None
        elif inside and tokens[0][0] in "xX":
            subcircuits[inside][1].append(line)

    def area(cell, node):
        total = 0.0
        for line in subcircuits[cell][1]:
            nodes = [token for token in line.split()[1:] if "=" not in token]
            parameters = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
            # the kit's mult only restates m for the mismatch term, so m alone counts
            count = float(parameters.get("m", 1))
            if nodes[-1] in subcircuits:
                ports = subcircuits[nodes[-1]][0]
                total += count * sum(area(nodes[-1], port) for port, pin in zip(ports, nodes[:-1]) if pin == node)
            elif len(nodes) > 4 and nodes[1] == node and "fet" in nodes[4]:
                if "w" not in parameters or "l" not in parameters:
                    raise ValueError(f"nbias_gate_units: no w or l on {line.split()[0]} in {cell}")
                total += float(parameters["w"]) * float(parameters["l"]) * count
        return total

    area_um2 = sum(area(cell, "nbias") for cell in cells if cell in subcircuits)
    if area_um2 == 0:
        raise ValueError(f"nbias_gate_units: no device gate on nbias in {', '.join(cells)}")
    return int(round(area_um2 / UNIT_GATE_AREA))


def search_band(frequencies, target_ghz, start):
    """The band that the calibration's search keeps for target_ghz, walked from start.

    frequencies maps total codes to GHz. The search keeps the highest band
    whose middle code runs below the target, or band 0. Returns the band, or
    None and the codes still to measure around the band where the walk stopped.
    """
    if not 0 <= start <= code_map.TOP_BAND:
        raise ValueError(f"search_band: no band {start}")
    # the walk never turns back, because it steps down only past a fast middle code and up only past a slow one
    band = start
    while True:
        wanted = [(band, code_map.BAND_CODE)] + ([(band + 1, code_map.BAND_CODE)] if band < code_map.TOP_BAND else [])
        missing = [code for code in wanted if code_map.total_code(*code) not in frequencies]
        if missing:
            # the band's gain codes go along, for the usual case that the walk stops here
            return None, missing + [code for code in gain_codes(band)
                                    if code_map.total_code(*code) not in frequencies]
        here = frequencies[code_map.total_code(band, code_map.BAND_CODE)]
        if here >= target_ghz:
            if band == 0:
                return 0, []
            band -= 1
            continue
        if band == code_map.TOP_BAND or frequencies[code_map.total_code(band + 1, code_map.BAND_CODE)] >= target_ghz:
            return band, []
        band += 1


def gain_codes(band):
    return [(band, code_map.GAIN_LOW_CODE), (band, code_map.GAIN_HIGH_CODE)]


def proportional_gain(low_ghz, high_ghz, ratio):
    """kp before rounding: 0.001 of N times the reference over the gain per LSB between the gain codes."""
    if not (np.isfinite(low_ghz) and np.isfinite(high_ghz)):
        raise ValueError("proportional_gain: a gain code's frequency is not a number")
    per_code = (high_ghz - low_ghz) * 1e9 / (code_map.GAIN_HIGH_CODE - code_map.GAIN_LOW_CODE)
    if per_code <= 0:
        raise ValueError(f"proportional_gain: the gain codes run {low_ghz} and {high_ghz} GHz, which do not rise")
    return 0.001 * ratio * REFERENCE_HZ / per_code


def usable_top_code(kps):
    """Band TOP_BAND at the upper threshold less the larger kp, and the ratio that kp belongs to."""
    if not kps:
        raise ValueError("usable_top_code: no kp")
    ratio = max(kps, key=lambda key: (kps[key], key))
    fine = code_map.UPPER_THRESHOLD - kps[ratio]
    if not 0 <= fine <= code_map.FINE_TOP:
        raise ValueError(f"usable_top_code: kp {kps[ratio]} leaves no fine code below the threshold")
    return (code_map.TOP_BAND, fine), ratio


# decks

def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise spice.SimulationError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    if not root.is_dir():
        raise spice.SimulationError(f"{root}: the kit's combined models are not there")
    return root


def header_text(crossing, kit):
    rescap = f"rescap/res_{crossing.res}__cap_{crossing.cap}"
    # the kit names its typical res and cap parameters nom
    parameters = {"typical": "nom"}
    files = [f"continuous/parameters_fet_{crossing.process}.spice",
             f"continuous/parameters_res_{parameters.get(crossing.res, crossing.res)}.spice",
             f"continuous/parameters_cap_{parameters.get(crossing.cap, crossing.cap)}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{crossing.process}.spice", f"corners/{crossing.process}/specialized_cells.spice",
             f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise spice.SimulationError(f"{crossing.name}: {kit} has no {', '.join(missing)}")
    lines = [f"* {crossing.name}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [f".include {kit / name}" for name in files]
    lines += [".option seed=1", f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    return "\n".join(lines) + "\n"


def netlist_text():
    return "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)


def bench_circuit(path, supply_name):
    """A bench deck's title and circuit, without its kit, cells, temperature, analysis or control.

    The supply parameter is bound to the header's vdd.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty deck")
    body, bound = [], False
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            break
        if lowered.startswith((".lib", ".include", ".temp", ".tran", ".end")):
            continue
        if re.match(rf"\.param\s+{supply_name}\s*=", lowered):
            body.append(f".param {supply_name}={{vdd}}")
            bound = True
            continue
        body.append(line)
    else:
        raise ValueError(f"{path}: no .control section")
    if not bound:
        raise ValueError(f"{path}: no .param {supply_name} line")
    return lines[0], body


def bench_nodes(path):
    """The internal nodes that a bench's park section checks."""
    match = re.search(r"^\s*foreach node (.+)$", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no park node list")
    return match.group(1).split()


def park_vectors(circuit, nodes, cell):
    """Vectors of the park's nodes; a port of the block under test is read on the net it connects to."""
    instance = [line.split() for line in circuit if line.lower().startswith("xdut ")]
    if len(instance) != 1 or instance[0][-1] != cell:
        raise ValueError(f"the {cell} bench has no single xdut instance of {cell}")
    definition = re.search(rf"^\.subckt {cell} (.+)$", (ROOT / "circuits" / f"{cell}.spice").read_text(), re.M)
    if not definition:
        raise ValueError(f"circuits/{cell}.spice does not define {cell}")
    ports = dict(zip(definition.group(1).split(), instance[0][1:-1]))
    # the benches' own lists name inner nodes with their instance, as ngspice reads them
    names = [node[len("xdut."):] if node.lower().startswith("xdut.") else node for node in nodes]
    return [f"v({ports[name]})" if name in ports else f"v(xdut.{name})" for name in names]


def deck(title, header, netlist, circuit, control):
    lines = [title, f".include {header}", f".include {netlist}", f".include {analog.KIT_CELLS}"]
    lines += circuit + [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_record(text, folder, name, record, vectors):
    spice.run(text, folder, name=name)
    return measure.read_wrdata(Path(folder) / record, vectors)


# checks

def dac_deck(supply, header):
    """The unit sweep deck with one more operating point at the top code."""
    text = model_benches.sweep_deck(supply, model_benches.SWEEP_INDICES, header, grouped=False)
    if text.count(".endc") != 1:
        raise ValueError("the unit sweep deck has no single .endc")
    top = [f"alter vcell{index} dc={supply:g}" for index in range(model_benches.SWEEP_INDICES[-1], analog.CELLS)]
    top += [f"alter vfine{index} dc={supply:g}" for index in range(analog.FINE_BITS)]
    top += ["op", "let top_current = i(vdac)", "let top_iband = v(iband)", "let top_nbias = v(nbias)",
            "print top_current top_iband top_nbias"]
    return text.replace(".endc", "\n".join(top) + "\n.endc")


def dac_sweep(crossing, paths, folder):
    """Unit sweep at DC with the top code added; currents in A and voltages in V."""
    values, _ = spice.run(dac_deck(crossing.vdd, paths["header"]), folder, name="unit_sweep")
    currents, nbias = [], []
    for step, index in enumerate(model_benches.SWEEP_INDICES):
        names = (f"dac_current_{step}", f"nbias_voltage_{step}")
        if any(name not in values for name in names):
            raise spice.SimulationError(f"unit sweep: array index {index} not printed in {folder}")
        currents.append(values[names[0]])
        nbias.append(values[names[1]])
    if any(name not in values for name in ("top_current", "top_iband")):
        raise spice.SimulationError(f"unit sweep: the top code not printed in {folder}")
    codes = analog.BASE_CODE + code_map.CELL_CODE * np.asarray(model_benches.SWEEP_INDICES, dtype=float)
    return {"codes": codes, "current_a": np.asarray(currents), "nbias": nbias[0],
            "top_current_a": values["top_current"], "top_iband": values["top_iband"]}


def dac_figures(sweep, supply):
    """The array's figures; the top code's fine cells sit in dco_core, so its current is band_dac's share only."""
    codes, current = sweep["codes"], sweep["current_a"]
    if np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(current)) or not np.isfinite(sweep["top_current_a"]):
        raise ValueError("dac_figures: the sweep's codes do not rise or a current is not a number")
    return {"low_ua": current[0] * 1e6, "array_ua": current[-1] * 1e6, "top_ua": sweep["top_current_a"] * 1e6,
            "falls": int(np.sum(np.diff(current) <= 0)), "diode_vsg_v": supply - sweep["top_iband"]}


def ring_figures(data, supply, window):
    """Frequency in GHz, swing in V and duty in % of ck over window; None where the ring does not run."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise ValueError(f"ring_figures: {inside.sum()} samples in {window}")
    ck = data["v(ck)"]
    swing = float(np.ptp(ck[inside]))
    if swing < supply / 2:
        return {"ghz": None, "swing": swing, "duty": None}
    rising = measure.edges(time, ck, supply / 2)
    frequency = measure.mean_frequency(rising, window)
    duty = measure.duty(time[inside], ck[inside], supply / 2)
    return {"ghz": frequency / 1e9, "swing": swing, "duty": duty}


RING_SETTLE = 30e-9
RING_WINDOW = 20e-9
RING_CODES = (("low", LOW_CODE), ("top", TOP_CODE))


def check_dac(crossing, paths, folder):
    """The unit sweep's figures, and the sink reference current that the ring decks take from it."""
    sweep = dac_sweep(crossing, paths, folder / "sweep")
    part = {"band_dac": dac_figures(sweep, crossing.vdd),
            "bias": {"nbias_v": sweep["nbias"], "base_ua": sweep["current_a"][0] * 1e6}}
    return part, model_benches.sink_reference(sweep["codes"], sweep["current_a"])


def check_ring(crossing, paths, folder, label, code, reference):
    # ck's swing and duty are read here, so the taps keep the divider and prescaler
    text = model_benches.ring_deck(code, reference, settle_ns=RING_SETTLE * 1e9, window_ns=RING_WINDOW * 1e9,
                                   header=paths["header"], loads="blocks")
    data = run_record(text, folder / f"ring_{code}", f"ring_{code}", "ck.dat", ["v(ck)"])
    figures = ring_figures(data, crossing.vdd, (RING_SETTLE, RING_SETTLE + RING_WINDOW))
    return {"dco_core": {f"{label}_ghz": figures["ghz"], f"{label}_swing": figures["swing"],
                         f"{label}_duty": figures["duty"]}}


DCO_SETTLE = 30e-9
DCO_DWELL = 25e-9
DCO_READ = 15e-9
DCO_LOADS = "pins"
# coarse middle codes, which only guess the searched bands
COARSE_BANDS = tuple(range(0, code_map.TOP_BAND, 6)) + (code_map.TOP_BAND,)
DCO_ROUNDS = 4


def dco_codes_next(frequencies, guesses):
    """Codes still to measure for the search bands, their gain codes and the usable top, and the figures so far.

    frequencies maps total codes to GHz and guesses each ratio to a starting band.
    """
    need, found, kps = {}, {}, {}
    for ratio, guess in guesses.items():
        band, missing = search_band(frequencies, ratio * REFERENCE_HZ / 1e9, guess)
        if band is not None:
            missing = [code for code in gain_codes(band) if code_map.total_code(*code) not in frequencies]
        if missing:
            need.update((code_map.total_code(*code), code) for code in missing)
            continue
        low, high = (frequencies[code_map.total_code(*code)] for code in gain_codes(band))
        exact = proportional_gain(low, high, ratio)
        kps[ratio] = int(round(exact))
        found.update({f"band_{ratio}": band, f"kp_{ratio}_exact": exact, f"kp_{ratio}": kps[ratio]})
    if need or len(kps) < len(guesses):
        return [need[code] for code in sorted(need)], found
    top, ratio = usable_top_code(kps)
    found.update({"usable_top_fine": top[1], "usable_top_ratio": ratio})
    if code_map.total_code(*top) not in frequencies:
        return [top], found
    found["usable_top_ghz"] = frequencies[code_map.total_code(*top)]
    return [], found


def check_dco(crossing, paths, folder):
    """The DCO's span, kp at N = 8 and 10 and the usable top, from staircases of the grouped dco deck."""
    frequencies = {}

    def staircase(codes, index):
        measured = analog.dco_staircase(codes, Path(folder) / f"staircase{index}", settle=DCO_SETTLE,
                                        dwell=DCO_DWELL, measure_last=DCO_READ, pattern=1, loads=DCO_LOADS,
                                        header=paths["header"], vdd=crossing.vdd)
        frequencies.update({code_map.total_code(*code): point["frequency_ghz"] for code, point in measured.items()})
        return measured

    lowest, top = (0, 0), (code_map.TOP_BAND, code_map.FINE_TOP)
    coarse = staircase([lowest] + [(band, code_map.BAND_CODE) for band in COARSE_BANDS] + [top], 0)
    rough = dco_bench.Table({code: (point["frequency_ghz"], 0.0) for code, point in coarse.items()})
    guesses = {ratio: min(rough.band_for(ratio * REFERENCE_HZ / 1e9), code_map.TOP_BAND) for ratio in RATIOS}
    for index in range(1, DCO_ROUNDS + 2):
        codes, found = dco_codes_next(frequencies, guesses)
        if not codes:
            break
        if index > DCO_ROUNDS:
            raise spice.SimulationError(f"{crossing.name}: the dco codes still missed {codes} after "
                                        f"{DCO_ROUNDS} more staircases")
        staircase(codes, index)
    top_ghz = frequencies[code_map.total_code(*top)]
    found.update({"low_ghz": frequencies[code_map.total_code(*lowest)], "top_ghz": top_ghz,
                  "prescaler_ghz": top_ghz * (1 + PRESCALER_MARGIN)})
    return {"dco": found}


def check_bias_start(crossing, paths, folder):
    units = nbias_gate_units(Path(paths["netlist"]).read_text())
    enable = 10e-9
    lines = [
        "vsupply vpwr 0 {vdd}",
        f"vbias_en_a bias_en_a 0 pwl(0 {{vdd}} {enable * 1e9:g}n {{vdd}} {enable * 1e9 + 0.05:g}n 0)",
        f"xout_bias_en bias_en_a 0 0 vpwr vpwr bias_en {analog.KIT_INVERTER}",
        "xbias bias_en nbias vpwr 0 bias",
        "* the dac sources' gates on nbias, as unit devices of the same total area",
        f"xload vpwr nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={units} "
        "ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "* wire estimates",
        "cw_dac_nbias nbias 0 200f",
        "cw_nbias nbias 0 10f",
        ".options method=trap reltol=1e-4",
    ]
    control = ["tran 1n 4u 0 2n", "wrdata start.dat v(bias_en) v(nbias)"]
    text = deck("bias start-up from bias_en", paths["header"], paths["netlist"], lines, control)
    data = run_record(text, folder, "bias_start", "start.dat", ["v(bias_en)", "v(nbias)"])
    edge = measure.edges(data["time"], data["v(bias_en)"], crossing.vdd / 2)[0]
    final = float(data["v(nbias)"][-1])
    try:
        start = settling_time(data["time"], data["v(nbias)"], edge, 0.01)
    except ValueError:
        start = None
    return {"bias": {"final_nbias": final, "start_us": None if start is None else start * 1e6}}


def check_detector(crossing, paths, folder):
    path = ROOT / "benches" / "detector.sp"
    title, circuit = bench_circuit(path, "vsup")
    control = []
    for label, skew in (("early", -20), ("late", 20)):
        delay = 11e-9 + skew * 1e-12
        control += [f"alter @vfb[pulse] = [ 0 {crossing.vdd:g} {delay:.6e} 80p 80p 4.42n 10n ]",
                    "tran 10p 31n",
                    f"meas tran {label}_first find v(dec) at=20.5n",
                    f"meas tran {label}_second find v(dec) at=30.5n",
                    f"print {label}_first {label}_second",
                    "destroy all"]
    values, _ = spice.run(deck(title, paths["header"], paths["netlist"], circuit, control), folder, name="detector")
    results = {}
    for label in ("early", "late"):
        names = [f"{label}_first", f"{label}_second"]
        if any(name not in values for name in names):
            raise spice.SimulationError(f"detector: {label} decisions not printed in {folder}")
        results[f"{label}_v"] = decision([values[name] for name in names], late=label == "late")
    return {"detector": results}


def park_control(vdd, schedule, vectors):
    """The bench's park: 41 ck cycles, the block's own clear raised mid-count, then ck low or high for 10 us."""
    control = [f"alter @vck[pulse] = [ 0 {vdd:g} 0 60p 60p 440p 1n 41 ]", schedule]
    for level, hold in (("low", "[ 0 0 1u 0 ]"), ("high", f"[ 0 0 40.2n 0 40.26n {vdd:g} ]")):
        control += [f"alter @vhold[pwl] = {hold}", "tran 20p 10.1u 0 2n",
                    f"wrdata park_{level}.dat " + " ".join(vectors), "destroy all"]
    return control


def park_figures(folder, names, supply):
    figures = {}
    for level in ("low", "high"):
        data = measure.read_wrdata(Path(folder) / f"park_{level}.dat", names)
        worst, _ = worst_excursion(data, names, supply, (0.1e-6, 10.1e-6))
        figures[f"park_{level}_mv"] = worst * 1e3
    return figures


def check_divider(crossing, paths, folder):
    path = ROOT / "benches" / "divider.sp"
    title, circuit = bench_circuit(path, "vsup")
    vectors = park_vectors(circuit, bench_nodes(path), "divider")
    vdd = crossing.vdd
    control = [f"alter @vck[pulse] = [ 0 {vdd:g} 0 60p 60p 440p 1n ]"]
    for ratio in (8, 10):
        control += [f"alter vn0 dc = {vdd * ((ratio - 8) & 1):g}", f"alter vn1 dc = {vdd * ((ratio - 8) >> 1):g}",
                    "tran 20p 90n", f"wrdata count_{ratio}.dat v(ck) v(fb) v(rst)", "destroy all"]
    control += park_control(vdd, f"alter @vrst[pwl] = [ 0 {vdd:g} 20.3n {vdd:g} 20.36n 0 40.3n 0 40.36n {vdd:g} ]",
                            vectors)
    spice.run(deck(title, paths["header"], paths["netlist"], circuit, control), folder, name="divider")
    figures = {}
    for ratio in (8, 10):
        data = measure.read_wrdata(folder / f"count_{ratio}.dat", ["v(ck)", "v(fb)", "v(rst)"])
        release = measure.edges(data["time"], data["v(rst)"], vdd / 2, rising=False)[0]
        figures[f"count_{ratio}"] = tspc_count(data, "v(fb)", release, vdd, ratio)
    figures.update(park_figures(folder, vectors, vdd))
    return {"divider": figures}


def tspc_count(data, output, release, supply, ratio):
    """Worst number of ck cycles between rising edges of output after release; None if it never toggles."""
    ck = measure.edges(data["time"], data["v(ck)"], supply / 2)
    try:
        out = measure.edges(data["time"], data[output], supply / 2)
    except ValueError:
        return None
    out = out[(out > release) & (out < ck[-1])]
    if out.size < 2:
        return None
    return worst_count(measure.counts_between(ck, out), ratio)


def check_prescaler(crossing, paths, folder):
    # the prescaler bench builds its decks from this module's
    from . import prescaler_bench
    return {"prescaler": prescaler_bench.figures(crossing, paths, folder)}


def check_clock_buffer(crossing, paths, folder):
    title, circuit = bench_circuit(ROOT / "benches" / "clock_buffer.sp", "supply")
    control = ["tran 2p 12n", "wrdata out.dat v(ck) v(out)"]
    data = run_record(deck(title, paths["header"], paths["netlist"], circuit, control), folder,
                      "clock_buffer", "out.dat", ["v(ck)", "v(out)"])
    settled = data["time"] >= 4e-9
    duty = measure.duty(data["time"][settled], data["v(out)"][settled], crossing.vdd / 2)
    rise, fall = edge_times(data["time"], data["v(out)"], crossing.vdd, after=4e-9)
    return {"clock_buffer": {"duty_pct": duty, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12}}


CHECKS = {
    "dac_and_ring": (check_dac, ("bias", "band_dac", "dco_core")),
    "dco": (check_dco, ("dco",)),
    "bias_start": (check_bias_start, ("bias",)),
    "detector": (check_detector, ("detector",)),
    "divider": (check_divider, ("divider",)),
    "prescaler": (check_prescaler, ("prescaler",)),
    "clock_buffer": (check_clock_buffer, ("clock_buffer",)),
}


# collection

def merge(results, part):
    for block, figures in part.items():
        results.setdefault(block, {}).update(figures)


def finish_bias(figures):
    """nbias agreement between the start-up deck and DC; the start-up time only counts when they agree."""
    if "final_nbias" not in figures or "nbias_v" not in figures:
        return
    final = figures.pop("final_nbias")
    match = (final / figures["nbias_v"] - 1) * 100
    figures["nbias_match_pct"] = match
    if abs(match) > 1.0:
        figures["start_us"] = None


def prepare(crossing, folder):
    # ngspice runs inside each check's folder, so the decks include these by absolute path
    folder = Path(folder).resolve() / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(crossing, kit_root()))
    netlist.write_text(netlist_text())
    return {"header": header, "netlist": netlist}


@dataclass
class Job:
    crossing: Crossing
    name: str
    work: object
    heavy: bool = False


def run_jobs(jobs, record, workers=WORKERS):
    """Run jobs on worker threads, never two heavy ones at once.

    A job's work returns its figures and any jobs that depend on it, which
    go to the front of the list; record(job, figures, error) keeps the outcome.
    """
    pending = list(jobs)
    state = {"running": 0, "heavy": False}
    condition = threading.Condition()

    def take():
        with condition:
            while True:
                for index, job in enumerate(pending):
                    if not (job.heavy and state["heavy"]):
                        state["running"] += 1
                        state["heavy"] = state["heavy"] or job.heavy
                        return pending.pop(index)
                if not pending and state["running"] == 0:
                    return None
                condition.wait()

    def worker():
        while (job := take()) is not None:
            later = []
            try:
                figures, later = job.work()
                record(job, figures, None)
            except (spice.SimulationError, ValueError, OSError) as error:
                record(job, None, error)
            finally:
                with condition:
                    state["running"] -= 1
                    if job.heavy:
                        state["heavy"] = False
                    pending[0:0] = later
                    condition.notify_all()

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(worker) for _ in range(workers)]:
            future.result()


def run_all(folder, crossings=CROSSINGS, checks=tuple(CHECKS)):
    """Every check at every crossing; returns results[crossing][block][key] and errors[crossing][check].

    The unit sweeps run one at a time for their memory, and each sweep's
    two ring decks follow it on whichever worker is free.
    """
    folder = Path(folder).resolve()
    paths = {crossing.name: prepare(crossing, folder) for crossing in crossings}
    # model_benches reads the netlist from signoff's variable; every deck gets its header explicitly
    os.environ["SIGNOFF_NETLIST"] = str(paths[crossings[0].name]["netlist"])
    os.environ["SIGNOFF_HEADER"] = str(paths[crossings[0].name]["header"])
    results = {crossing.name: {} for crossing in crossings}
    errors = {crossing.name: {} for crossing in crossings}
    lock = threading.Lock()

    def record(job, figures, error):
        with lock:
            if error is None:
                merge(results[job.crossing.name], figures)
            else:
                errors[job.crossing.name][job.name] = str(error)
        print(f"{job.crossing.name} {job.name}: {'done' if error is None else error}", file=sys.stderr)

    def dac_work(crossing):
        folder_here = folder / crossing.name / "dac_and_ring"
        part, reference = check_dac(crossing, paths[crossing.name], folder_here)
        rings = [Job(crossing, f"ring_{code}", ring_work(crossing, folder_here, label, code, reference))
                 for label, code in RING_CODES]
        return part, rings

    def ring_work(crossing, folder_here, label, code, reference):
        return lambda: (check_ring(crossing, paths[crossing.name], folder_here, label, code, reference), [])

    def block_work(crossing, check):
        return lambda: (CHECKS[check][0](crossing, paths[crossing.name], folder / crossing.name / check), [])

    jobs = []
    for crossing in crossings:
        if "dac_and_ring" in checks:
            jobs.append(Job(crossing, "dac", lambda crossing=crossing: dac_work(crossing), heavy=True))
    for crossing in crossings:
        jobs += [Job(crossing, check, block_work(crossing, check)) for check in checks if check != "dac_and_ring"]
    run_jobs(jobs, record)
    for crossing in crossings:
        finish_bias(results[crossing.name].get("bias", {}))
    return results, errors


# page

def number(value, unit):
    if value is None:
        return "no output"
    if unit in ("ck cycles", "codes"):
        return f"{value:d}"
    if unit == "ps":
        return f"{value:.1f}"
    # rounded first, so a tiny negative value does not print as -0.00
    if unit in ("µA", "%", "mV"):
        return f"{round(value, 2) + 0.0:.2f}"
    return f"{round(value, 3) + 0.0:.3f}"


def verdict(block, row, crossing, results):
    """The shown value and pass, miss, recorded or error (not run) of one block's row at one crossing."""
    figures = results.get(block, {})
    if row.key not in figures:
        return "not run", "error"
    value = figures[row.key]
    return number(value, row.unit), row.judge(value, crossing.vdd)


def table(block, crossings, results):
    lines = [f".. list-table:: {block}", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit", "     - Limit or expectation"]
    lines += [f"     - {crossing.name}" for crossing in crossings]
    for row in BLOCKS[block]:
        lines += [f"   * - {row.label}", f"     - {row.unit}", f"     - {row.expectation}"]
        for crossing in crossings:
            shown, judged = verdict(block, row, crossing, results[crossing.name])
            lines.append(f"     - {shown}" if judged in ("recorded", "error") else f"     - {shown} {judged}")
    return lines


def misses(crossings, results):
    found = []
    for block, rows in BLOCKS.items():
        for row in rows:
            for crossing in crossings:
                shown, judged = verdict(block, row, crossing, results[crossing.name])
                if judged in ("miss", "error"):
                    found.append((block, row, crossing, shown, judged))
    return found


def miss_line(block, row, crossing, shown, judged):
    if judged == "error":
        return f"- {block} at {crossing.name}: {row.label} was not run."
    unit = "" if shown == "no output" else f" {row.unit}"
    line = f"- {block} at {crossing.name}: {row.label} is {shown}{unit} against {row.expectation}"
    if row.pending:
        line += f", listed in signoff/pending as {row.pending}"
    return line + "."


def page(crossings, results, minutes=None):
    lines = ["Crossings", "=========", "",
             "The sign-off run judges the blocks at tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high res and cap) "
             "and ff (1.89 V, −40 °C, low res and cap). The specification's ranges also allow the crossings "
             "below, where each block's shortest bench is run once outside CI by ``make crossings`` "
             "(bugalo/crossings.py), which writes this page. Every figure is from that run on the schematic "
             "netlists, with the kit's combined models, a fixed seed and nominal devices.", "",
             ".. list-table:: crossings", "   :header-rows: 1", "",
             "   * - Name", "     - Case", "     - Transistors", "     - Supply", "     - Temperature",
             "     - Res and cap"]
    for crossing in crossings:
        lines += [f"   * - {crossing.name}", f"     - {crossing.about}", f"     - {crossing.process}",
                  f"     - {crossing.vdd:g} V", f"     - {crossing.temp:g} °C", f"     - {crossing.res}"]
    lines += ["", "A figure with a limit reads pass or miss, and one without is recorded for the model. "
              "A block that gave no output where one was due, such as a ring that does not oscillate, is a "
              "miss. A check whose simulation could not run reads not run, and the run then exits non-zero."]
    if minutes is not None:
        lines += ["", f"The run took {minutes:.0f} minutes with {WORKERS} ngspice processes at a time."]
    for block in BLOCKS:
        lines += ["", block, "-" * len(block), "", DECKS[block], ""]
        lines += table(block, crossings, results)
    found = misses(crossings, results)
    lines += ["", "Misses", "------", ""]
    if not found:
        lines.append("Every figure with a limit passed at every crossing.")
    else:
        lines += ["These figures missed their limit or expectation, or were not run:", ""]
        lines += [miss_line(*item) for item in found]
    return "\n".join(lines) + "\n"


def save(path, crossings, results, errors):
    record = {crossing.name: {"results": results[crossing.name], "errors": errors[crossing.name]}
              for crossing in crossings}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bugalo.crossings")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--page", default="doc/crossings.rst")
    parser.add_argument("--only", nargs="*", choices=list(CHECKS), default=list(CHECKS))
    parser.add_argument("--crossing", nargs="*", choices=[crossing.name for crossing in CROSSINGS],
                        default=[crossing.name for crossing in CROSSINGS])
    arguments = parser.parse_args(argv)
    crossings = tuple(crossing for crossing in CROSSINGS if crossing.name in arguments.crossing)
    start = time.time()
    try:
        results, errors = run_all(arguments.folder, crossings, tuple(arguments.only))
    except spice.SimulationError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - start) / 60
    save(Path(arguments.folder) / "results.json", crossings, results, errors)
    Path(arguments.page).write_text(page(crossings, results, minutes))
    for block, row, crossing, shown, judged in misses(crossings, results):
        print(f"{judged}: {block} {row.key} at {crossing.name}: {shown}")
    print(f"crossings: {minutes:.1f} minutes, page {arguments.page}")
    return 1 if any(errors.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
