import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, code_map, detector_noise, model_benches, ring_noise, spice
from .model import Parameters, figures
from .model.noise import NoiseSources, phase_noise_dbc
from .model.logic import SETTLE_CYCLES
from .model.parameters import TEMPERATURES

WORKERS = 2

# an extracted ring needs 1.25 to 1.35 times the schematic's kp (open designs
# lose 20 to 26 % of their frequency), and the kp register must still hold it
EXTRACTION_KP = 1.35

# the noise figures are taken at N = 10 and 1.0 GHz
NOISE_RATIO = 10
PHASE_NOISE_OFFSET = 1e6

TEMPERATURE_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)

# common code axis of the model's curve, a little past both ends of the array
CURVE_CODES = np.geomspace(0.9 * analog.BASE_CODE, 1.05 * analog.total_code(code_map.TOP_BAND, code_map.FINE_TOP), 48)


def work_folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_DIR is not set; run the bench through signoff") from None


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_TEMP is not set; run the bench through signoff") from None


def header_at(text, temperature):
    """The corner's header with its temperature replaced."""
    if len(TEMPERATURE_LINE.findall(text)) != 1:
        raise ValueError("the header must hold exactly one .temp line")
    return TEMPERATURE_LINE.sub(f".temp {temperature:g}", text)


def temperature_folder(folder, temperature):
    return folder / f"t{temperature:+.0f}".replace("+", "p").replace("-", "m")


def measure_blocks(folder, temperatures=TEMPERATURES, codes=model_benches.RING_CODES, temperature=None):
    """Unit sweep and ring points at each temperature, and the step, detector and divider benches
    at the corner's own temperature, all at the corner's process and supply."""
    header, _ = spice.header_and_netlist()
    corner_header = header.read_text()
    temperature = corner_temperature() if temperature is None else temperature
    if temperature not in temperatures:
        raise ValueError(f"the corner's {temperature:g} C is not one of the curve's temperatures {temperatures}")
    own = list(temperatures).index(temperature)
    headers = []
    for value in temperatures:
        local = temperature_folder(folder, value)
        local.mkdir(parents=True, exist_ok=True)
        shifted = local / "header.spice"
        shifted.write_text(header_at(corner_header, value))
        headers.append((local, shifted))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the light block decks first, so they run beside the heavy sweeps
        detector = pool.submit(model_benches.detector_sweep, folder / "detector", header=header)
        dividers = {ratio: pool.submit(model_benches.divider_run, ratio, folder / f"divider_{ratio}", header=header)
                    for ratio in model_benches.DIVIDER_RATIOS}
        steps = pool.submit(model_benches.dac_steps, folder / "dac_steps", header=header)
        sweeps = list(pool.map(lambda item: model_benches.unit_sweep(item[0] / "sweep", header=item[1]), headers))
        jobs = []
        for (local, shifted), sweep in zip(headers, sweeps):
            reference = model_benches.sink_reference(sweep["codes"], sweep["current_a"])
            jobs.append([pool.submit(model_benches.ring_point, code, reference, local / f"ring_{code}",
                                     header=shifted) for code in codes])
        reference = model_benches.sink_reference(sweeps[own]["codes"], sweeps[own]["current_a"])
        mirror = pool.submit(model_benches.mirror_step, model_benches.MIRROR_CODE, reference, folder / "mirror_step",
                             header=header)
        rings = [[job.result() for job in row] for row in jobs]
        corner = {"temperature": temperature, "mirror": mirror.result(), "dac_steps": steps.result(),
                  "detector": detector.result(),
                  "dividers": {ratio: job.result() for ratio, job in dividers.items()}}
    blocks = [{"temperature": value, "sweep": sweep, "rings": row}
              for value, sweep, row in zip(temperatures, sweeps, rings)]
    return blocks, corner


def curve_from(blocks, grid=CURVE_CODES):
    """Frequency on the model's code axis at each temperature.

    The ring's control current is turned into the code at which the dac
    gives that current, from the same temperature's unit sweep.
    """
    rows = []
    for block in blocks:
        sweep = block["sweep"]
        current = [point["current_a"] for point in block["rings"]]
        frequency = [point["frequency_hz"] for point in block["rings"]]
        codes = model_benches.code_of_current(current, sweep["codes"], sweep["current_a"])
        rows.append(model_benches.resample_curve(codes, frequency, grid))
    return np.asarray(grid, dtype=float), np.array(rows)


def measure_curve(folder):
    blocks, corner = measure_blocks(folder)
    codes, frequencies = curve_from(blocks)
    return codes, frequencies, blocks, corner


def step_code(name):
    """Total code after one of the dac step bench's steps."""
    index = model_benches.DAC_STEP_START
    for step, cells, _ in model_benches.DAC_STEPS:
        index += cells
        if step == name:
            return analog.BASE_CODE + code_map.CELL_CODE * index
    raise ValueError(f"no dac step named {name}")


def block_parameters(corner, codes, frequencies, period=model_benches.REFERENCE_PERIOD):
    """Model parameters of the corner's step, detector and divider benches, and the settling they imply."""
    row = list(TEMPERATURES).index(corner["temperature"])
    mirror = corner["mirror"]
    mirror_tau = mirror["tau"]

    # nbias tail, as a share of the frequency step
    tails = {}
    for name, tail in corner["dac_steps"].items():
        slope = model_benches.log_slope(step_code(name), codes, frequencies[row])
        tails[name] = {"fraction": slope * tail["fraction"], "tau": tail["tau"], "slope": slope}
    worst = model_benches.worst_tail(tails)
    nbias_fraction, nbias_tau = tails[worst]["fraction"], tails[worst]["tau"]

    stepped = model_benches.MIRROR_CODE + code_map.CELL_CODE
    settle = {"cell": model_benches.settle_cycles(
        *model_benches.mirror_step_error(mirror, nbias_fraction, nbias_tau, stepped), mirror["step_time"], period)}
    for name, tail in corner["dac_steps"].items():
        time, error = model_benches.dac_step_error(tail, mirror_tau, tails[name]["slope"])
        settle[name] = model_benches.settle_cycles(time, error, tail["step_time"], period)

    # detector, the model adds its offset to the skew, so it is the flip point negated
    detector = corner["detector"]
    window = model_benches.metastable_window(detector["tau"], detector["intercept"], period / 2)
    # skews that never resolved while ref was high are inside the window, whatever the fit says
    window = max(window, 2e-12 * detector.get("unresolved_ps", 0.0))
    decision_delay = int(np.floor(detector["dec_delay"] / period)) + 1

    # divider
    dividers = corner["dividers"]
    release_offset, release_window = model_benches.release_spread(dividers)
    fb_high = []
    for ratio, rows in sorted(dividers.items()):
        highs = {row["high_cycles"] for row in rows}
        if len(highs) != 1:
            raise ValueError(f"fb's high time at ratio {ratio} depends on the release phase: {sorted(highs)}")
        fb_high.append((int(ratio), highs.pop()))

    changes = {"mirror_tau": mirror_tau, "nbias_fraction": nbias_fraction, "nbias_tau": nbias_tau,
               "detector_offset": -detector["flip_ps"] * 1e-12, "metastable_window": window,
               "decision_delay": decision_delay, "release_offset": release_offset,
               "release_window": release_window, "fb_high": tuple(fb_high)}
    return changes, {"settle_cycles": settle, "tails": tails, "worst_tail": worst}


def parameters_from(codes, frequencies, corner, temperature, base=None, changes=None):
    """Model parameters with the measured DCO curve and block figures; the rest stays at its default."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (len(TEMPERATURES), codes.size):
        raise ValueError(f"the curve needs {len(TEMPERATURES)} rows of {codes.size} frequencies, "
                         f"got {frequencies.shape}")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("curve codes must rise")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies, axis=1) <= 0):
        raise ValueError("the DCO frequency does not rise with code at every temperature")
    base = base or Parameters()
    return base.with_(corner=corner, temperature=temperature, curve_current=codes, curve_frequency=frequencies,
                      **(changes or {}))


def corner_parameters(folder, base=None):
    """Model parameters from the block benches at the corner's own temperature alone.

    The ring points and the unit sweep run at that temperature only, a third
    of measure_blocks's decks, and the curve's row there stands for all
    three temperatures. The set therefore holds for runs at the corner's
    temperature (a lock, a phase step) and never for a temperature ramp.
    Returns the parameters and the settling that block_parameters gives.
    """
    temperature = corner_temperature()
    blocks, corner = measure_blocks(folder, temperatures=(temperature,), temperature=temperature)
    codes, rows = curve_from(blocks)
    frequencies = np.repeat(rows, len(TEMPERATURES), axis=0)
    changes, settling = block_parameters(corner, codes, frequencies)
    parameters = parameters_from(codes, frequencies, analog.corner_name(), temperature, base=base, changes=changes)
    return parameters, settling


def ramp_kp_extracted(kps):
    """The ramp's largest kp once the ring is extracted, rounded up."""
    if not kps:
        raise ValueError("the ramp recorded no kp")
    return int(np.ceil(max(kps) * EXTRACTION_KP))


def model_figures(parameters):
    lock, starts = figures.lock_us(parameters)
    losses, phase, ramps = figures.ramp_figures(parameters)
    bandwidth, loop = figures.bandwidth_mhz(parameters)
    step, steps = figures.kp_step_ps(parameters)
    values = {
        "lock_us": lock,
        "ramp_lol": losses,
        "ramp_phase_ps": phase,
        "kp_step_ps": step,
    }
    details = {
        "starts": [{"ratio": ratio, "shift_ps": shift * 1e12, "lock_us": time} for ratio, shift, time in starts],
        "ramps": [{key: (value.tolist() if isinstance(value, np.ndarray) else value)
                   for key, value in item.items() if key != "run"} for item in ramps],
        "bandwidth_default_noise_mhz": bandwidth,
        "loop": loop,
        "steps_ps": steps,
    }
    return values, details


def noise_sources(folder, codes, frequencies, blocks, temperature):
    """The ring's and the detector's noise at the code where the corner's ring runs 1.0 GHz."""
    own = [block for block in blocks if block["temperature"] == temperature]
    if len(own) != 1:
        raise ValueError(f"no block record at the corner's {temperature:g} C")
    sweep = own[0]["sweep"]
    reference = model_benches.sink_reference(sweep["codes"], sweep["current_a"])
    row = list(TEMPERATURES).index(temperature)
    lock = ring_noise.lock_code(codes, frequencies[row], NOISE_RATIO / model_benches.REFERENCE_PERIOD)
    # the ring deck's sink counts its code at the base's current a code, not the dac's
    current = model_benches.current_of_code(lock, sweep["codes"], sweep["current_a"])
    code = model_benches.ring_code(current, reference)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ring = pool.submit(ring_noise.measure, folder / "ring_noise", code, reference)
        detector = pool.submit(detector_noise.measure, folder / "detector_noise")
        ring, detector = ring.result(), detector.result()
    groups = {name: (group["h0"], group["hm1"]) for name, group in ring["groups"].items()}
    return NoiseSources(ring["frequency_hz"], groups, detector["sigma_s"], ring["spectra"]), ring, detector


def main():
    folder = work_folder()
    corner = analog.corner_name()
    temperature = corner_temperature()
    codes, frequencies, blocks, corner_blocks = measure_curve(folder)
    if corner_blocks["temperature"] != temperature:
        raise ValueError(f"the block benches ran at {corner_blocks['temperature']:g} C, the corner is at {temperature:g} C")
    changes, settling = block_parameters(corner_blocks, codes, frequencies)
    parameters = parameters_from(codes, frequencies, corner, temperature, changes=changes)
    values, details = model_figures(parameters)

    sources, ring, detector = noise_sources(folder, codes, frequencies, blocks, temperature)
    noise_values, noise_details = figures.noise_figures(parameters, sources, ratio=NOISE_RATIO)
    values.update(noise_values)
    pn = phase_noise_dbc(sources, [PHASE_NOISE_OFFSET])
    values["pn_1mhz_dbc"] = float(pn["total"][0])
    details["noise"] = noise_details
    details["ring_noise"] = ring
    details["detector_noise"] = detector
    # the jitter transfer's prediction takes the loop as the corner's own noise left it
    details["loop"] = noise_details["loop"]

    frequency_hz, transfer = figures.jitter_transfer(parameters, sources=sources)
    details["jitter_transfer"] = {"frequency_hz": frequency_hz.tolist(),
                                  "gain_db": {str(amplitude): row.tolist() for amplitude, row in transfer.items()}}
    details["curve"] = {"codes": codes.tolist(), "temperatures": list(TEMPERATURES),
                        "frequency_hz": frequencies.tolist()}
    details["blocks"] = [{"temperature": block["temperature"],
                          "sweep": {key: value.tolist() for key, value in block["sweep"].items()},
                          "rings": block["rings"]} for block in blocks]
    details["corner_blocks"] = corner_blocks
    details["block_parameters"] = {key: (list(value) if isinstance(value, tuple) else value)
                                   for key, value in changes.items()}
    details["settling"] = settling
    (folder / "model.json").write_text(json.dumps(details, indent=1, default=float))

    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    for name, cycles in settling["settle_cycles"].items():
        print(f"settle_{name}_cycles = {cycles:.3g}")
    print(f"settle_wait_cycles = {SETTLE_CYCLES}")
    print(f"settle_wait_holds = {int(max(settling['settle_cycles'].values()) <= SETTLE_CYCLES)}")

    # measured block parameters, printed for the record
    print(f"mirror_tau_ns = {changes['mirror_tau'] * 1e9:.4g}")
    print(f"nbias_fraction = {changes['nbias_fraction']:.4g}")
    print(f"nbias_tau_ns = {changes['nbias_tau'] * 1e9:.4g}")
    print(f"detector_offset_ps = {changes['detector_offset'] * 1e12:.4g}")
    # the metastable window itself is far below a femtosecond, so it stays in model.json
    print(f"detector_regeneration_ps = {corner_blocks['detector']['tau'] * 1e12:.4g}")
    print(f"detector_hysteresis_ps = {corner_blocks['detector'].get('hysteresis_ps', 0.0):.4g}")
    print(f"detector_unresolved = {corner_blocks['detector'].get('unresolved', 0)}")
    print(f"detector_dec_delay_ns = {corner_blocks['detector']['dec_delay'] * 1e9:.4g}")
    print(f"decision_delay_cycles = {changes['decision_delay']}")
    print(f"release_offset_ns = {changes['release_offset'] * 1e9:.4g}")
    print(f"release_window_ns = {changes['release_window'] * 1e9:.4g}")
    for ratio, rows in sorted(corner_blocks["dividers"].items()):
        print(f"divider_n{ratio}_count = {min(row['count'] for row in rows)}")
        print(f"divider_n{ratio}_count_max = {max(row['count'] for row in rows)}")
        print(f"divider_n{ratio}_latency_ns = {max(row['latency_s'] for row in rows) * 1e9:.4g}")
        print(f"divider_n{ratio}_high_cycles = {dict(changes['fb_high'])[ratio]}")

    # noise by source and the figures at other noise powers and line delays, for the record
    for name, curve in pn.items():
        if name != "total":
            print(f"pn_1mhz_{name}_dbc = {curve[0]:.4g}")
    for name, (h0, hm1) in sources.groups.items():
        print(f"noise_{name}_h0 = {h0:.4g}")
        print(f"noise_{name}_hm1 = {hm1:.4g}")
    print(f"noise_frequency_ghz = {sources.frequency_hz / 1e9:.5g}")
    print(f"noise_lock_code = {ring['code']}")
    print(f"detector_noise_ps = {sources.detector_s * 1e12:.4g}")
    print(f"noise_tie_pp_ps = {noise_details['tie_pp_ps']:.4g}")
    print(f"noise_detector_per_ps = {noise_details['loop']['detector_per_ps']:.4g}")
    for row in noise_details["scaled"]:
        print(f"bandwidth_noise_x{row['scale']:g}_mhz = {row['bandwidth_mhz']:.4g}")
    for row in noise_details["line_delays"]:
        label = f"{row['line_delay']:.2f}".replace(".", "p")
        for key in ("bandwidth_mhz", "rj_ps", "rj_tone_ps", "tie_pp_ps"):
            print(f"line_delay_{label}_{key} = {row[key]:.4g}")
    print(f"ring_noise_cpu_s = {ring['cpu_s']:.1f}")
    print(f"detector_noise_cpu_s = {detector['cpu_s']:.1f}")
    # the model's own default walk and detector noise, for comparison with earlier runs
    print(f"bandwidth_default_noise_mhz = {details['bandwidth_default_noise_mhz']:.4g}")
    for item in details["ramps"]:
        ratio = item["ratio"]
        for place, kp, tie in zip(("start", "turn", "end"), item["kp"], item["tie_ps"]):
            print(f"ramp_n{ratio}_kp_{place} = {kp}")
            print(f"ramp_n{ratio}_tie_{place}_ps = {tie:.4g}")
        extracted = ramp_kp_extracted(item["kp"])
        print(f"ramp_n{ratio}_kp_least = {min(item['kp'])}")
        print(f"ramp_n{ratio}_kp_extracted_max = {extracted}")
        print(f"ramp_n{ratio}_kp_extracted_fits = {int(extracted <= code_map.KP_MAX)}")
        print(f"ramp_n{ratio}_selftest_failures = {item['selftest_failures']}")
        print(f"ramp_n{ratio}_imbalance_pct = {item['imbalance_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("model", main))
