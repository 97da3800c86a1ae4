import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, model_benches, spice
from .model import Parameters, figures
from .model.parameters import TEMPERATURES

WORKERS = 3

TEMPERATURE_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)

# common code axis of the model's curve, a little past both ends of the array
CURVE_CODES = np.geomspace(0.9 * analog.BASE_CODE, 1.05 * analog.total_code(63, 1023), 48)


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


def measure_blocks(folder, temperatures=TEMPERATURES, codes=model_benches.RING_CODES):
    """Unit sweep and ring points at each temperature, at the corner's process and supply."""
    header, _ = spice.header_and_netlist()
    corner_header = header.read_text()
    headers = []
    for temperature in temperatures:
        local = temperature_folder(folder, temperature)
        local.mkdir(parents=True, exist_ok=True)
        shifted = local / "header.spice"
        shifted.write_text(header_at(corner_header, temperature))
        headers.append((local, shifted))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = list(pool.map(lambda item: model_benches.unit_sweep(item[0] / "sweep", header=item[1]), headers))
        jobs = []
        for (local, shifted), sweep in zip(headers, sweeps):
            reference = model_benches.sink_reference(sweep["codes"], sweep["current_a"])
            jobs.append([pool.submit(model_benches.ring_point, code, reference, local / f"ring_{code}",
                                     header=shifted) for code in codes])
        rings = [[job.result() for job in row] for row in jobs]
    return [{"temperature": temperature, "sweep": sweep, "rings": row}
            for temperature, sweep, row in zip(temperatures, sweeps, rings)]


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
    blocks = measure_blocks(folder)
    codes, frequencies = curve_from(blocks)
    return codes, frequencies, blocks


def parameters_from(codes, frequencies, corner, temperature, base=None):
    """Model parameters with the measured DCO curve; every other figure stays at its default."""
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
    return base.with_(corner=corner, temperature=temperature, curve_current=codes, curve_frequency=frequencies)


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


def main():
    folder = work_folder()
    corner = analog.corner_name()
    temperature = corner_temperature()
    codes, frequencies, blocks = measure_curve(folder)
    parameters = parameters_from(codes, frequencies, corner, temperature)
    values, details = model_figures(parameters)

    frequency_hz, transfer = figures.jitter_transfer(parameters)
    details["jitter_transfer"] = {"frequency_hz": frequency_hz.tolist(),
                                  "gain_db": {str(amplitude): row.tolist() for amplitude, row in transfer.items()}}
    details["curve"] = {"codes": codes.tolist(), "temperatures": list(TEMPERATURES),
                        "frequency_hz": frequencies.tolist()}
    details["blocks"] = [{"temperature": block["temperature"],
                          "sweep": {key: value.tolist() for key, value in block["sweep"].items()},
                          "rings": block["rings"]} for block in blocks]
    (folder / "model.json").write_text(json.dumps(details, indent=1, default=float))

    for name, value in values.items():
        print(f"{name} = {value:.4g}")

    # detector noise and dco walk are still the default set, so this is no figure of the corner
    print(f"bandwidth_default_noise_mhz = {details['bandwidth_default_noise_mhz']:.4g}")
    for item in details["ramps"]:
        ratio = item["ratio"]
        for place, kp, tie in zip(("start", "turn", "end"), item["kp"], item["tie_ps"]):
            print(f"ramp_n{ratio}_kp_{place} = {kp}")
            print(f"ramp_n{ratio}_tie_{place}_ps = {tie:.4g}")
        print(f"ramp_n{ratio}_selftest_failures = {item['selftest_failures']}")
        print(f"ramp_n{ratio}_imbalance_pct = {item['imbalance_pct']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
