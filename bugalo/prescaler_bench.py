import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import crossings, equivalence, measure, spice

ROOT = crossings.ROOT
BENCH = ROOT / "benches" / "prescaler.sp"

# frequency of the top code (band TOP_BAND, fine FINE_TOP) on the schematic, the
# fastest the band search can send the prescaler. The count runs 10 % above
# it, so this table changes with the DCO's range
TOP_SOURCE = "grouped dco deck at band 63, fine 2047, ck loads in the pins form, schematic, run of 25a74c9"
TOP_GHZ = {
    "tt": (2.235, TOP_SOURCE),
    "ss": (1.770, TOP_SOURCE),
    "ff": (2.842, TOP_SOURCE),
    "ss_cold": (1.468, TOP_SOURCE),
    "ff_hot": (2.735, TOP_SOURCE),
    "ss_low_rc": (2.152, TOP_SOURCE),
    "ff_high_rc": (2.095, TOP_SOURCE),
}
MARGIN = 0.10

PHASES = 8
PATTERN = 2 * PHASES
# every state of the pattern twice
CYCLES = 2 * PATTERN
STEPS_PER_CYCLE = 50

# ck comes straight from a pulse source through 50 ohm, and only the park
# keeps the bench's kit cells for their hold. Those cells (nor2_2 into inv_4)
# no longer bring ck across mid-rail at 2.0 GHz at ss_cold, 2.5 GHz at ss and
# 3.0 GHz at tt, so a sweep through them would measure the cells
SOURCE_OHMS = 50
CLOCK_PATH = ("vck", "rck", "vhold", "rhold", "xck1", "xck2")
# the ring's own ck near 1.0 GHz at tt rises in about 150 ps and falls in
# about 100 ps (20 to 80 %), so the source's ramps take the same shares of
# its period
RISE_SHARE = 0.15 / 0.6
FALL_SHARE = 0.10 / 0.6
# en rises before ck's first edge, as when the sequencer starts the ring and
# the prescaler together, so no enable edge races a clock edge
ENABLE_AT = 0.2e-9
CLOCK_AT = 1.0e-9
SPARE_CYCLES = 6
VECTORS = ["v(ck)", "v(en)"] + [f"v(ph{index})" for index in range(PHASES)]

WORKERS = 3


@dataclass(frozen=True)
class Rate:
    top_ghz: float
    source: str

    @property
    def count_ghz(self):
        return self.top_ghz * (1 + MARGIN)


def rates(table=None):
    """The count's rate at every corner and crossing, checked against the places that exist."""
    table = TOP_GHZ if table is None else table
    missing = [place.name for place in places() if place.name not in table]
    if missing:
        raise ValueError(f"no top code frequency for {', '.join(missing)}")
    result = {}
    for name, (top_ghz, source) in table.items():
        if not top_ghz > 0 or not source.strip():
            raise ValueError(f"{name}: the top code frequency needs a positive value and its source")
        result[name] = Rate(float(top_ghz), source)
    return result


def places():
    """The sign-off corners, then the crossings."""
    return tuple(equivalence.corners().values()) + crossings.CROSSINGS


# decks

def count_circuit(circuit):
    """The bench's circuit with ck driven from the source through its impedance instead of the kit cells."""
    def first(line):
        return line.split()[0].lower() if line.split() else ""

    kept = [line for line in circuit if first(line) not in CLOCK_PATH]
    missing = set(CLOCK_PATH) - {first(line) for line in circuit}
    if missing:
        raise ValueError(f"the prescaler bench has no {', '.join(sorted(missing))}")
    return kept + ["vck cksrc 0 pulse(0 1 1n 100p 100p 400p 1n)", f"rck cksrc ck {SOURCE_OHMS}"]


def clock_source(frequency, supply):
    """Pulse values of a ck at frequency with the ring's ramps, high half the period at mid-swing."""
    period = 1 / frequency
    rise, fall = RISE_SHARE * period, FALL_SHARE * period
    high = period / 2 - (rise + fall) / 2
    return f"[ 0 {supply:g} {CLOCK_AT:.6e} {rise:.6e} {fall:.6e} {high:.6e} {period:.6e} ]"


def stop_time(frequency):
    return CLOCK_AT + (CYCLES + SPARE_CYCLES) / frequency


def count_control(frequencies, supply, steps=STEPS_PER_CYCLE):
    control = [f"alter @ven[pwl] = [ 0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + 60e-12:.6e} {supply:g} ]",
               "save " + " ".join(VECTORS)]
    for frequency in frequencies:
        step = 1 / frequency / steps
        control += [f"alter @vck[pulse] = {clock_source(frequency, supply)}",
                    f"tran {step:.6e} {stop_time(frequency):.6e} 0 {step:.6e}",
                    f"wrdata {record_name(frequency)} " + " ".join(VECTORS), "destroy all"]
    return control


def record_name(frequency):
    return f"count_{frequency / 1e9:.4f}ghz.dat"


# measurement

def crossing_times(time, voltage, threshold, rising):
    voltage = np.asarray(voltage, dtype=float)
    if not (np.any(voltage >= threshold) and np.any(voltage < threshold)):
        return np.array([])
    try:
        return measure.edges(time, voltage, threshold, rising=rising)
    except ValueError:
        return np.array([])


def johnson_count(data, supply, start, cycles=CYCLES):
    """ck cycles counted exactly from start, at most cycles, and the first fault or None.

    A cycle counts when the next phase edge in Johnson order (ph0 to ph7
    rising, then ph0 to ph7 falling) follows the last with exactly one rising
    ck edge between them. The first edge after start must be ph0 rising.
    """
    time = np.asarray(data["time"], dtype=float)
    threshold = supply / 2
    clock = crossing_times(time, data["v(ck)"], threshold, True)
    events = []
    for index in range(PHASES):
        for rising in (True, False):
            events += [(moment, index, rising)
                       for moment in crossing_times(time, data[f"v(ph{index})"], threshold, rising) if moment > start]
    events.sort()

    def name(index, rising):
        return f"ph{index} {'rising' if rising else 'falling'}"

    for step in range(cycles + 1):
        if step == len(events):
            return max(step - 1, 0), f"the phases stop after {step} edges"
        moment, index, rising = events[step]
        expected = (step % PHASES, step // PHASES % 2 == 0)
        if (index, rising) != expected:
            return max(step - 1, 0), f"{name(index, rising)} at {moment * 1e9:.3f} ns where {name(*expected)} was due"
        if step:
            edges = int(np.count_nonzero((clock > events[step - 1][0]) & (clock <= moment)))
            if edges != 1:
                return step - 1, f"{edges} ck edges before {name(index, rising)} at {moment * 1e9:.3f} ns"
    return cycles, None


def read_count(path, supply):
    """Cycles counted, the first fault, and ck's swing and slowest 20 to 80 % edges over the count."""
    data = measure.read_wrdata(path, VECTORS)
    enable = crossing_times(data["time"], data["v(en)"], supply / 2, True)
    if enable.size != 1:
        raise ValueError(f"{path}: en rises {enable.size} times, once expected")
    counted, fault = johnson_count(data, supply, enable[0])
    after = data["time"] > CLOCK_AT
    ck = data["v(ck)"][after]
    try:
        rise, fall = crossings.edge_times(data["time"][after], ck, supply)
    except ValueError:
        rise = fall = None
    return {"counted_cycles": counted, "fault": fault, "ck_swing_v": float(np.ptp(ck)),
            "ck_rise_ps": None if rise is None else rise * 1e12, "ck_fall_ps": None if fall is None else fall * 1e12}


def ceiling(counted, cycles=CYCLES):
    """The highest frequency below which every swept frequency counted exactly, and any exact one above the first fault."""
    frequencies = sorted(counted)
    if not frequencies:
        raise ValueError("ceiling: no swept frequencies")
    failed = [frequency for frequency in frequencies if counted[frequency] != cycles]
    if not failed:
        return frequencies[-1], []
    below = [frequency for frequency in frequencies if frequency < failed[0]]
    above = [frequency for frequency in frequencies if frequency > failed[0] and counted[frequency] == cycles]
    return (below[-1] if below else None), above


# runs

def count_run(place, paths, folder, frequencies, steps=STEPS_PER_CYCLE):
    title, circuit = crossings.bench_circuit(BENCH, "vsup")
    text = crossings.deck(title, paths["header"], paths["netlist"], count_circuit(circuit),
                          count_control(frequencies, place.vdd, steps))
    spice.run(text, folder, name="count")
    return {frequency: read_count(Path(folder) / record_name(frequency), place.vdd) for frequency in frequencies}


def park_run(place, paths, folder):
    title, circuit = crossings.bench_circuit(BENCH, "vsup")
    vectors = crossings.park_vectors(circuit, crossings.bench_nodes(BENCH), "prescaler")
    control = crossings.park_control(
        place.vdd, f"alter @ven[pwl] = [ 0 0 10.3n 0 10.36n {place.vdd:g} 40.3n {place.vdd:g} 40.36n 0 ]", vectors)
    spice.run(crossings.deck(title, paths["header"], paths["netlist"], circuit, control), folder, name="park")
    return crossings.park_figures(folder, vectors, place.vdd)


def bench(place, paths, folder, steps=STEPS_PER_CYCLE):
    """The count at the place's rate, with its fault and ck's swing, and the park's worst excursions."""
    frequency = rates()[place.name].count_ghz * 1e9
    count = count_run(place, paths, Path(folder) / "count", [frequency], steps)[frequency]
    return count, park_run(place, paths, Path(folder) / "park")


def figures(place, paths, folder):
    """The bench's figures as make crossings reports them."""
    count, park = bench(place, paths, folder)
    return {"count_ghz": rates()[place.name].count_ghz, "counted_cycles": count["counted_cycles"], **park}


def sweep_frequencies(low_ghz, high_ghz, step_ghz):
    if not 0 < low_ghz <= high_ghz or not step_ghz > 0:
        raise ValueError(f"sweep {low_ghz} to {high_ghz} GHz in {step_ghz} GHz steps is empty")
    count = int(math.floor((high_ghz - low_ghz) / step_ghz + 1e-9)) + 1
    return [round(low_ghz + index * step_ghz, 6) * 1e9 for index in range(count)]


def main(argv=None):
    names = [place.name for place in places()]
    parser = argparse.ArgumentParser(prog="python -m bugalo.prescaler_bench")
    parser.add_argument("--folder", default="build/prescaler")
    parser.add_argument("--place", nargs="*", choices=names, default=names)
    parser.add_argument("--sweep", nargs=3, type=float, metavar=("LOW_GHZ", "HIGH_GHZ", "STEP_GHZ"),
                        help="count over a grid of rates instead of at the top code plus the margin, without the park")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps a ck cycle")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    # the decks include their header and netlist by this path from their own run folders
    folder = Path(arguments.folder).resolve()
    chosen = [place for place in places() if place.name in arguments.place]
    table = rates()

    def one(place):
        paths = crossings.prepare(place, folder)
        here = folder / place.name
        if arguments.sweep:
            frequencies = sweep_frequencies(*arguments.sweep)
            return {"sweep": count_run(place, paths, here / "sweep", frequencies, arguments.steps)}
        count, park = bench(place, paths, here, arguments.steps)
        return {"count": count, "park": park}

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        outcomes = list(pool.map(lambda place: (place, _attempt(one, place)), chosen))

    fails = 0
    record = {}
    for place, (result, error) in outcomes:
        if error is not None:
            print(f"{place.name}: not run: {error}")
            fails += 1
            continue
        if arguments.sweep:
            counted = {frequency: item["counted_cycles"] for frequency, item in result["sweep"].items()}
            top, above = ceiling(counted)
            print(f"{place.name}: counts exactly up to {'none' if top is None else f'{top / 1e9:.2f}'} GHz"
                  + (f", and again at {', '.join(f'{value / 1e9:.2f}' for value in above)} GHz" if above else ""))
            for frequency, item in result["sweep"].items():
                print(f"  {frequency / 1e9:.2f} GHz: {item['counted_cycles']} cycles, ck swing {item['ck_swing_v']:.3f} V"
                      + (f", {item['fault']}" if item["fault"] else ""))
            record[place.name] = {"ceiling_ghz": None if top is None else top / 1e9,
                                  "sweep": {f"{frequency / 1e9:.4f}": item for frequency, item in result["sweep"].items()}}
            continue
        count, park = result["count"], result["park"]
        rate = table[place.name]
        exact = count["counted_cycles"] == CYCLES
        parked = all(park[key] <= 100.0 * place.vdd for key in ("park_low_mv", "park_high_mv"))
        fails += (not exact) + (not parked)
        print(f"{place.name}: {rate.count_ghz:.4f} GHz ({rate.top_ghz:.3f} GHz top, {rate.source}): "
              f"{count['counted_cycles']} of {CYCLES} cycles"
              + (f", {count['fault']}" if count["fault"] else "")
              + f", ck swing {count['ck_swing_v']:.3f} V, park {park['park_low_mv']:.2f} and "
              f"{park['park_high_mv']:.2f} mV")
        record[place.name] = {"count_ghz": rate.count_ghz, "top_ghz": rate.top_ghz, "source": rate.source,
                              **count, **park}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ("sweep.json" if arguments.sweep else "results.json")).write_text(json.dumps(record, indent=1) + "\n")
    print(f"fails = {fails}")
    return 1 if fails else 0


def _attempt(work, place):
    try:
        return work(place), None
    except (spice.SimulationError, ValueError, OSError) as error:
        return None, error


if __name__ == "__main__":
    sys.exit(spice.bench_main("prescaler", main))
