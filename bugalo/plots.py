import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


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


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "lock":
        print("usage: python -m bugalo.plots lock RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    lock_transient(arguments[1], arguments[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
