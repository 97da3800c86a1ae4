import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, code_map, spice

WORKERS = 6
EDGE_BANDS = (0, 1, code_map.TOP_BAND - 1, code_map.TOP_BAND)
# measured codes and frequencies, which python -m bugalo.plots tuning reads
TUNING_RECORD = "tuning.json"


def work_folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_DIR is not set; run the bench through signoff") from None


def staircases(groups, folder, dwell, measure_last=10e-9, pattern=analog.PATTERN, loads="blocks"):
    """Frequency in GHz and power in mW at every code of each group, one staircase run a group, side by side.

    dwell and measure_last are one time for every group, or a sequence of one a group. loads is the
    dco deck's form (analog.dco_deck).
    """
    groups = list(groups)

    def each(value):
        values = list(value) if np.ndim(value) else [value] * len(groups)
        if len(values) != len(groups):
            raise ValueError(f"{len(values)} times for {len(groups)} staircase groups")
        return values

    def one(item):
        index, (codes, hold, last) = item
        return analog.dco_staircase(codes, folder / f"staircase{index}", dwell=hold, measure_last=last,
                                    pattern=pattern, loads=loads)

    measured = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in pool.map(one, enumerate(zip(groups, each(dwell), each(measure_last)))):
            measured.update({code: (point["frequency_ghz"], point["power_mw"]) for code, point in result.items()})
    return measured


class Table:
    """Measured DCO frequency against total code, interpolated in between."""

    def __init__(self, measured):
        by_code = {}
        for (band, fine), (frequency, _) in measured.items():
            by_code.setdefault(analog.total_code(band, fine), []).append(frequency)
        self.codes = np.array(sorted(by_code))
        self.frequencies = np.array([np.mean(by_code[code]) for code in self.codes])
        if np.any(np.diff(self.frequencies) <= 0):
            raise spice.SimulationError(
                f"DCO frequency is not monotonic in code: {list(zip(self.codes, self.frequencies))}")

    def frequency(self, band, fine):
        code = analog.total_code(band, fine)
        return float(np.interp(code, self.codes, self.frequencies))

    def band_for(self, target_ghz):
        for band in range(analog.BANDS + 1):
            if self.frequency(band, code_map.BAND_CODE) > target_ghz:
                return max(band - 1, 0)
        return analog.BANDS


def overlap_pct(measured, bands):
    worst = None
    for band in bands:
        if band + 1 not in bands:
            continue
        low_top = measured[(band, code_map.FINE_TOP)][0]
        high_bottom = measured[(band + 1, 0)][0]
        narrower = min(low_top - measured[(band, 0)][0], measured[(band + 1, code_map.FINE_TOP)][0] - high_bottom)
        share = (low_top - high_bottom) / narrower * 100
        worst = share if worst is None else min(worst, share)
    return worst


def write_tuning(folder, corner, measured):
    points = [{"band": band, "fine": fine, "frequency_ghz": frequency}
              for (band, fine), (frequency, _) in sorted(measured.items())]
    (Path(folder) / TUNING_RECORD).write_text(json.dumps({"corner": corner, "points": points}, indent=1) + "\n")


def main():
    folder = work_folder()
    # the range rows stand far from their limits (0.36 against 0.8 GHz, 1.25
    # against 1.0 GHz and 50 against 25 %), so each code is held 22 ns and
    # read over its last 12 ns, four cycles at the lowest code. that is less
    # than one prescaler pattern, so whole cycles are counted and the
    # pattern's ripple stays in, which those margins bear
    ends = (0, code_map.FINE_TOP)
    groups = [[(band, fine) for band in pair for fine in ends] for pair in (EDGE_BANDS[:2], EDGE_BANDS[2:])]
    measured = staircases(groups, folder, dwell=22e-9, measure_last=12e-9, pattern=1)
    write_tuning(folder, analog.corner_name(), measured)
    print(f"fmin_ghz = {measured[(0, 0)][0]:.4f}")
    print(f"fmax_ghz = {measured[(code_map.TOP_BAND, code_map.FINE_TOP)][0]:.4f}")
    print(f"overlap_pct = {overlap_pct(measured, EDGE_BANDS):.2f}")
    for (band, fine), (frequency, power) in sorted(measured.items()):
        print(f"f_ghz_b{band}_f{fine} = {frequency:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("dco", main))
