import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import code_map, dco_bench

TARGETS_GHZ = (0.8, 0.9, 1.0)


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
    options = parser.parse_args(arguments)
    try:
        if options.plot == "lock":
            lock_transient(options.folder, options.output)
        else:
            tuning_curves(options.folders, options.output, dict(options.kp), options.run)
    except (FileNotFoundError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
