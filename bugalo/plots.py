import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import code_map, dco_bench
from .model import figures, noise

TARGETS_GHZ = (0.8, 0.9, 1.0)
PS = 1e-12
LOOP_KEYS = ("detector_per_ps", "step_ps", "ki_shift", "reference_hz", "mirror_tau_s", "decision_delay", "line_delay")


def lock_transient(run_folder, output):
    source = Path(run_folder) / "lock_transient.json"
    if not source.is_file():
        raise FileNotFoundError(f"{source} is missing; run the loop bench first")
    record = json.loads(source.read_text())
    cycles = list(range(len(record["error_ps"])))

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(cycles, record["error_ps"], marker=".", linewidth=0.8)
    held = record["lock_cycles"]
    end = record["lock_end"]
    if held:
        axes.axvspan(cycles[end - held], cycles[end - 1], color="tab:green", alpha=0.15,
                     label=f"locked, {held} cycles before the steps")
        axes.legend(loc="upper right")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("reference cycle from the first fb edge (+300 ps, then +200 and -200 ps steps)")
    axes.set_ylabel("phase error at detector (ps)")
    axes.set_title(f"settling run from presets, N = 10, {record['corner']}: transistor detector,\n"
                   "logic RTL, oscillator and dividers fitted to the schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def read_tuning(folder):
    """The dco bench's tuning record in a run folder: its corner and {band: [(fine, GHz), ...]} by fine code."""
    source = Path(folder) / dco_bench.TUNING_RECORD
    if not source.is_file():
        raise FileNotFoundError(f"{source} is missing; run the dco bench first")
    try:
        record = json.loads(source.read_text())
        corner, points = record["corner"], record["points"]
        measured = {}
        for point in points:
            band, fine, frequency = point["band"], point["fine"], point["frequency_ghz"]
            if not (isinstance(band, int) and 0 <= band <= code_map.TOP_BAND
                    and isinstance(fine, int) and 0 <= fine <= code_map.FINE_TOP):
                raise ValueError(f"band {band!r} fine {fine!r} is not a code")
            if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
                raise ValueError(f"band {band} fine {fine} holds {frequency!r} GHz")
            if fine in dict(measured.get(band, [])):
                raise ValueError(f"band {band} fine {fine} is recorded twice")
            measured.setdefault(band, []).append((fine, float(frequency)))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{source} is garbled: {error}") from None
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"{source} names no corner")
    if len(measured.get(code_map.TOP_BAND, [])) < 2:
        raise ValueError(f"{source} holds fewer than two codes of band {code_map.TOP_BAND}")
    return corner, {band: sorted(values) for band, values in sorted(measured.items())}


def usable_top(measured, kp):
    """The top band's code and frequency at fine = the drift tracker's upper threshold less kp.

    The frequency is interpolated along the top band between its measured
    codes, which the bench holds at both ends of the band.
    """
    fine = code_map.UPPER_THRESHOLD - kp
    codes = measured[code_map.TOP_BAND]
    if not codes[0][0] <= fine <= codes[-1][0]:
        raise ValueError(f"fine {fine} lies outside band {code_map.TOP_BAND}'s measured codes")
    below = max((point for point in codes if point[0] <= fine), key=lambda point: point[0])
    above = min((point for point in codes if point[0] >= fine), key=lambda point: point[0])
    share = 0.0 if above[0] == below[0] else (fine - below[0]) / (above[0] - below[0])
    return code_map.BAND_CODE * code_map.TOP_BAND + fine, below[1] + share * (above[1] - below[1])


def default_kp():
    """Calibration's kp at each sign-off corner, from the presets that the comparison decks use."""
    from . import equivalence
    return {corner: preset["cal_kp"] for corner, preset in equivalence.PRESETS.items()}


def tuning_curves(folders, output, kp=None, run=None):
    kp = {**default_kp(), **(kp or {})}
    records = [read_tuning(folder) for folder in folders]
    corners = [corner for corner, _ in records]
    if len(set(corners)) != len(corners):
        raise ValueError(f"corners {corners} repeat")
    missing = [corner for corner in corners if corner not in kp]
    if missing:
        raise ValueError(f"no kp for {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colors = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")
    for index, ((corner, measured), color) in enumerate(zip(records, colors)):
        points = sorted((code_map.BAND_CODE * band + fine, frequency)
                        for band, values in measured.items() for fine, frequency in values)
        axes.plot([code for code, _ in points], [frequency for _, frequency in points], color=color,
                  linestyle=":", linewidth=0.8, label=None if index else "bands between, not measured")
        code, frequency = usable_top(measured, kp[corner])
        for band, values in measured.items():
            axes.plot([code_map.BAND_CODE * band + fine for fine, _ in values], [frequency for _, frequency in values],
                      color=color, marker=".", linewidth=1.2,
                      label=f"{corner}, usable top {frequency:.3f} GHz at kp {kp[corner]}"
                      if band == min(measured) else None)
        axes.plot(code, frequency, color=color, marker="v", markersize=7, linestyle="none")
    axes.plot([], [], color="black", marker="v", linestyle="none",
              label=f"usable top, band {code_map.TOP_BAND} fine {code_map.UPPER_THRESHOLD} less kp")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="black", linewidth=0.6, linestyle="--")
        axes.annotate(f"{target:.1f} GHz", (0.5 * code_map.BAND_CODE, target), xytext=(0, 2),
                      textcoords="offset points", fontsize=7)
    axes.set_xlabel(f"band × {code_map.BAND_CODE} + fine")
    axes.set_ylabel("DCO frequency (GHz)")
    bands = sorted({band for _, measured in records for band in measured})
    axes.set_title(f"dco bench at {', '.join(corners)}" + (f", {run}" if run else "") + "\n"
                   f"bands {', '.join(str(band) for band in bands)} at their measured fine codes; usable top "
                   "interpolated along its band", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def read_model(path):
    """The model bench's model.json as a dictionary."""
    source = Path(path)
    if not source.is_file():
        raise FileNotFoundError(f"{source} is missing; run the model bench first")
    try:
        record = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{source} is garbled: {error}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{source} is garbled: it holds no entries")
    return record


def phase_noise_curves(record, offsets_hz):
    """Free-running L(f) of each group and the total from a model.json's noise entry, and the carrier."""
    try:
        entry = record["noise"]
        frequency_hz, groups = noise.checked_groups(entry["frequency_hz"], entry["groups"])
        spectra = noise.checked_spectra(entry.get("spectra"))
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"the model record's noise entry is garbled: {error!r}") from None
    return frequency_hz, noise.group_phase_noise_dbc(frequency_hz, groups, offsets_hz, spectra)


def phase_noise(model_record, output):
    offsets = np.logspace(4, 8, 400)
    frequency_hz, curves = phase_noise_curves(read_model(model_record), offsets)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, curve in curves.items():
        if name == "total":
            axes.semilogx(offsets, curve, color="black", linewidth=1.8, label="total")
        else:
            axes.semilogx(offsets, curve, linewidth=1.0, label=name)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"free-running DCO phase noise at {frequency_hz / 1e9:.3f} GHz by device group,\n"
                   "device noise at bias points over the cycle, weighted by the ring's impulse sensitivity",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def read_transfer(record):
    """The measured |H| in dB by amplitude and its frequencies, and the loop's linearised figures."""
    try:
        measured = record["jitter_transfer"]
        frequency_hz = np.asarray(measured["frequency_hz"], dtype=float)
        gains = {float(amplitude): np.asarray(row, dtype=float) for amplitude, row in measured["gain_db"].items()}
        loop = {key: float(record["loop"][key]) for key in LOOP_KEYS}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"the model record's jitter transfer or loop entry is garbled: {error!r}") from None
    if frequency_hz.ndim != 1 or frequency_hz.size < 2 or not np.all(np.isfinite(frequency_hz) & (frequency_hz > 0)):
        raise ValueError("the jitter transfer's frequencies are not positive values")
    if not gains:
        raise ValueError("the jitter transfer holds no amplitude")
    for amplitude, row in gains.items():
        if row.shape != frequency_hz.shape or not np.all(np.isfinite(row)):
            raise ValueError(f"the jitter transfer at {amplitude:g} ps does not hold one finite gain a frequency")
    if not all(math.isfinite(value) for value in loop.values()):
        raise ValueError("the loop entry holds a value that is not finite")
    return frequency_hz, gains, loop


def predicted_transfer_db(loop, frequency_hz):
    """G / (1 + G) of the linearised loop in dB, from the loop entry's detector gain and step."""
    gain = figures.open_loop(frequency_hz, loop["detector_per_ps"] / PS, loop["step_ps"] * PS, int(loop["ki_shift"]),
                             1.0 / loop["reference_hz"], loop["mirror_tau_s"], int(loop["decision_delay"]),
                             loop["line_delay"])
    return 20.0 * np.log10(np.abs(gain / (1.0 + gain)))


def jitter_transfer(model_record, output):
    frequency_hz, gains, loop = read_transfer(read_model(model_record))
    sweep = np.logspace(5, math.log10(0.4 * loop["reference_hz"]), 400)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for amplitude, row in sorted(gains.items()):
        axes.semilogx(frequency_hz, row, marker="o", linewidth=0.8, label=f"model run, {amplitude:g} ps")
    axes.semilogx(sweep, predicted_transfer_db(loop, sweep), color="black", linewidth=1.4,
                  label=f"linearised G/(1+G), {loop['detector_per_ps']:.3f}/ps, {loop['step_ps']:.1f} ps step")
    axes.axhline(0, color="black", linewidth=0.5)
    # a line delay of half a cycle puts a zero at half the reference rate, so the axis stops short of it
    lowest = min(float(row.min()) for row in gains.values())
    highest = max(float(row.max()) for row in gains.values())
    axes.set_ylim(min(-30.0, lowest - 5.0), max(10.0, highest + 3.0))
    axes.set_xlabel("reference phase modulation frequency (Hz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title("jitter transfer, fb phase over reference phase at N = 10, the corner's noise\n"
                   "detector gain from the in-lock phase error of the bandwidth run", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def corner_kp(text):
    corner, _, value = text.partition("=")
    if not corner or not value.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=KP")
    return corner, int(value)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m bugalo.plots")
    plots = parser.add_subparsers(dest="plot", required=True)
    lock = plots.add_parser("lock", help="the loop bench's settling run")
    lock.add_argument("folder", help="the loop bench's run folder")
    lock.add_argument("output")
    tuning = plots.add_parser("tuning", help="the dco bench's frequency against code at each corner")
    tuning.add_argument("folders", nargs="+", help="the dco bench's run folders, one a corner")
    tuning.add_argument("output")
    tuning.add_argument("--kp", nargs="*", type=corner_kp, default=[],
                        help="CORNER=KP in place of the calibration presets' kp")
    tuning.add_argument("--run", help="the run that the folders hold, for the title")
    for name, about in (("phase-noise", "the DCO's free-running phase noise by device group"),
                        ("jitter-transfer", "the model's jitter transfer beside the linearised loop")):
        plot = plots.add_parser(name, help=about)
        plot.add_argument("record", help="the model bench's model.json")
        plot.add_argument("output")
    options = parser.parse_args(arguments)
    try:
        if options.plot == "lock":
            lock_transient(options.folder, options.output)
        elif options.plot == "tuning":
            tuning_curves(options.folders, options.output, dict(options.kp), options.run)
        elif options.plot == "phase-noise":
            phase_noise(options.record, options.output)
        else:
            jitter_transfer(options.record, options.output)
    except (FileNotFoundError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
