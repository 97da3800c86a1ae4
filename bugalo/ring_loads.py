"""The clock taps' loads in the ring and dco decks: the divider and prescaler against their ck pins' charge.

`make ring-loads` runs model_benches.ring_deck in both of its forms at every
sign-off corner, at the model's three temperatures and its six ring codes,
the control mirror's step in both forms at each corner's own temperature,
and analog.dco_deck in both forms at two codes a corner. It writes
doc/ring_loads.rst with each figure's worst difference at each corner and
the misses, and every deck's record to records.rst in its folder. It exits
non-zero when a figure misses its bound, a deck fails or a record cannot be
read.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, code_map, equivalence, measure, model_bench, model_benches, spice
from .model.parameters import TEMPERATURES

WORKERS = 2

# in frequency, the plan's bound for two decks that share a circuit state;
# the others are the bounds of the grouped array's equivalence
# (bugalo/equivalence.py)
FREQUENCY_PCT = 0.02
NODE_UV = equivalence.NODE_UV
CURRENT_PCT = equivalence.CURRENT_PCT
TAU_PCT = equivalence.TAU_PCT
SETTLE = 30e-9
# the blocks form is read over whole prescaler patterns, at least this many
BLOCKS_PATTERNS = 2


def pin_charge(time_s, current, rising_edges):
    """Mean positive charge a cycle that the ck pins drew, over the whole cycles between the rising edges given.

    The pins' current is mostly their gates' charge and discharge, so the
    positive part over the supply is the capacitance that the pins form
    stands for.
    """
    time_s, current = np.asarray(time_s, dtype=float), np.asarray(current, dtype=float)
    rising_edges = np.asarray(rising_edges, dtype=float)
    if time_s.size != current.size or time_s.size < 2:
        raise ValueError("pin current and time differ in length or hold under two points")
    if rising_edges.size < 2:
        raise ValueError("the pins' charge needs two rising edges on ck")
    start, stop = rising_edges[0], rising_edges[-1]
    if start < time_s[0] or stop > time_s[-1]:
        raise ValueError("the rising edges lie outside the recorded current")
    grid = np.union1d(time_s[(time_s > start) & (time_s < stop)], [start, stop])
    positive = np.clip(np.interp(grid, time_s, current), 0.0, None)
    return float(np.trapezoid(positive, grid)) / (rising_edges.size - 1)


PROBED = ("v(ck)",) + tuple(f"i(v{tap}_pins)" for tap in model_benches.TAP_PINS)


def ck_record(folder, recorded, supply):
    """A deck's ck.dat, which holds `recorded`, and ck's rising edges."""
    data = measure.read_wrdata(Path(folder) / "ck.dat", list(recorded))
    return data, measure.edges(data["time"], data["v(ck)"], supply / 2)


def pins_capacitance_ff(data, rising, settle, supply):
    """Each tap's ck pins' charge a cycle after settle over the supply, in fF, from a probed record and its edges.

    The taps run at ck's rate, so ck's rising edges bound the cycles.
    """
    return {tap: pin_charge(data["time"], data[f"i(v{tap}_pins)"], rising[rising > settle]) / supply * 1e15
            for tap in model_benches.TAP_PINS}


def pins_ff(folder, settle, supply):
    data, rising = ck_record(folder, PROBED, supply)
    return pins_capacitance_ff(data, rising, settle, supply)


def whole_patterns(rising, settle, pattern=analog.PATTERN):
    """Mean frequency over the most whole prescaler patterns that end at the last rising edge after settle."""
    rising = np.asarray(rising, dtype=float)
    rising = rising[rising > settle]
    cycles = (rising.size - 1) // pattern * pattern
    if cycles < pattern:
        raise ValueError(f"{rising.size} rising edges after {settle * 1e9:.0f} ns hold no whole "
                         f"{pattern}-cycle prescaler pattern")
    return cycles / (rising[-1] - rising[-1 - cycles])


def without_ripple(stepped, steady, settle, step_time):
    """The stepped run's edges less the steady run's deviation from its own straight line, edge by edge.

    Both runs start from the same enable edge, so their n-th edges are the
    same cycle of the prescaler's pattern; the steady run's deviation at each
    edge is that pattern's ripple, which the step's fit would otherwise read.
    """
    stepped, steady = np.asarray(stepped, dtype=float), np.asarray(steady, dtype=float)
    count = min(stepped.size, steady.size)
    stepped, steady = stepped[:count], steady[:count]
    used = steady > settle
    if used.sum() < 10:
        raise ValueError(f"{used.sum()} steady edges after {settle * 1e9:.0f} ns, too few for a line")
    before = used & (stepped < step_time)
    if before.sum() < 4:
        raise ValueError("too few edges before the step to align the two runs")
    apart = np.max(np.abs(stepped[before] - steady[before]))
    if apart > 2e-12:
        raise ValueError(f"the two runs' edges before the step are {apart * 1e12:.2f} ps apart")
    index = np.arange(count, dtype=float)
    slope, offset = np.polyfit(index[used], steady[used], 1)
    return (stepped - (steady - (offset + slope * index)))[used]


def header_task(environment, temperature, folder):
    """The corner's header at a temperature of the model, and the sink's reference current there."""
    os.environ.update(environment)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(model_bench.header_at(Path(environment["SIGNOFF_HEADER"]).read_text(), temperature))
    sweep = model_benches.unit_sweep(folder / "sweep", header=header)
    return str(header), model_benches.sink_reference(sweep["codes"], sweep["current_a"])


def ring_task(environment, header, code, reference, loads, folder, frequency_hz=None):
    """A ring deck in one form. The pins form is read as the benches read it; the blocks form runs until it
    holds two whole prescaler patterns at frequency_hz, the pins form's, and is read over whole patterns."""
    os.environ.update(environment)
    supply = analog.supply()
    window = model_benches.ring_window(code)
    if loads == "blocks":
        window = max(window, 1.1 * BLOCKS_PATTERNS * analog.PATTERN / frequency_hz)
    # the means over the benches' own window in both forms
    deck = model_benches.ring_deck(code, reference, settle_ns=SETTLE * 1e9, window_ns=window * 1e9, header=header,
                                   loads=loads, probe=loads == "blocks",
                                   means_ns=model_benches.ring_window(code) * 1e9)
    usage = equivalence.run_deck(deck, folder, f"ring_{code}")
    recorded = PROBED if loads == "blocks" else ("v(ck)",)
    figures = model_benches.ring_result(code, usage["values"], folder, SETTLE, recorded)
    data, rising = ck_record(folder, recorded, supply)
    if loads == "blocks":
        figures["frequency_hz"] = whole_patterns(rising, SETTLE)
        figures["pins_ff"] = pins_capacitance_ff(data, rising, SETTLE, supply)
    figures["period_sd_ps"] = period_scatter(rising, SETTLE)
    return figures, usage


def period_scatter(rising, settle):
    """Standard deviation of ck's single periods after settle, in ps."""
    return float(np.std(np.diff(rising[rising > settle])) * 1e12)


def mirror_deck(header, reference, loads, stepped):
    return model_benches.ring_deck(model_benches.MIRROR_CODE, reference, settle_ns=model_benches.STEP_SETTLE * 1e9,
                                   window_ns=(model_benches.STEP_STOP - model_benches.STEP_SETTLE) * 1e9,
                                   header=header, step_ns=model_benches.STEP_AT * 1e9 if stepped else None,
                                   loads=loads)


def mirror_task(environment, header, reference, loads, folder):
    """The mirror step in one form. The pins form is fitted as the model bench fits it; the blocks form is
    fitted on its edges less the ripple of a steady run of the same deck."""
    os.environ.update(environment)
    folder = Path(folder)
    name = f"mirror_step_{model_benches.MIRROR_CODE}"
    usage = equivalence.run_deck(mirror_deck(header, reference, loads, True), folder, name)
    if loads == "pins":
        return model_benches.mirror_result(folder), usage
    steady_usage = equivalence.run_deck(mirror_deck(header, reference, loads, False), folder / "steady", name)
    edges = [ck_record(place, ("v(ck)",), analog.supply())[1] for place in (folder, folder / "steady")]
    start = model_benches.STEP_AT + 25e-12
    smooth = without_ripple(edges[0], edges[1], model_benches.STEP_SETTLE, start)
    try:
        tau, initial, final = model_benches.phase_step(smooth, start)
    except ValueError as error:
        raise spice.SimulationError(f"mirror step in {folder}: {error}") from None
    usage = {**usage, "cpu_s": usage["cpu_s"] + steady_usage["cpu_s"], "wall_s": usage["wall_s"] + steady_usage["wall_s"],
             "peak_gb": max(usage["peak_gb"], steady_usage["peak_gb"]),
             "reused": usage["reused"] and steady_usage["reused"]}
    return {"tau": tau, "initial_hz": initial, "final_hz": final, "step_time": start,
            "raw": model_benches.mirror_result(folder)}, usage


# the dco deck at each corner's calibrated preset and at band 0, fine BAND_CODE,
# held for two whole prescaler patterns at the slowest frequency these codes reach
DCO_CODES = ("preset", (0, code_map.BAND_CODE))
DCO_WINDOWS = {"preset": 40e-9, (0, code_map.BAND_CODE): 100e-9}


def dco_task(environment, band, fine, loads, window, folder):
    """The dco deck (analog.dco_deck) in one form, read over whole prescaler patterns from 30 ns to its end."""
    os.environ.update(environment)
    deck = analog.dco_deck(band, fine, settle_ns=SETTLE * 1e9, window_ns=window * 1e9, loads=loads)
    usage = equivalence.run_deck(deck, folder, "dco")
    figures = analog.window_average(Path(folder) / "ck.dat", (SETTLE, SETTLE + window),
                                    f"dco band {band} fine {fine}, {loads}")
    figures["period_sd_ps"] = period_scatter(ck_record(folder, analog.DCO_VECTORS, analog.supply())[1], SETTLE)
    return figures, usage


def dco_case(corner, code):
    band, fine = (equivalence.PRESETS[corner]["cal_band"], equivalence.PRESETS[corner]["cal_fine"]) \
        if code == "preset" else code
    return f"dco deck, band {band} fine {fine}", band, fine


def temperature_label(temperature):
    return f"{temperature:+.0f} C"


def run_all(folder, workers=WORKERS, corners=None, temperatures=TEMPERATURES, codes=model_benches.RING_CODES):
    """Both forms of every ring deck; returns {(case, corner, form): (figures, usage) or the error}."""
    folder = Path(folder).resolve()
    chosen = equivalence.corners()
    if corners:
        chosen = {name: corner for name, corner in chosen.items() if name in corners}
    environments = {name: equivalence.prepare(corner, folder) for name, corner in chosen.items()}
    outcomes = {}
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        headers = {(name, temperature): pool.submit(header_task, environments[name], temperature,
                                                    folder / name / model_bench.temperature_folder(
                                                        Path(), temperature).name)
                   for name in chosen for temperature in temperatures}
        futures = []
        for name in chosen:
            for code in DCO_CODES:
                case, band, fine = dco_case(name, code)
                for loads in model_benches.LOADS:
                    futures.append((case, name, loads, pool.submit(
                        dco_task, environments[name], band, fine, loads, DCO_WINDOWS[code],
                        folder / name / f"dco_b{band}f{fine}_{loads}")))
        # each ring's blocks form runs at its pins form's frequency, so the pins form goes first
        rings = []
        for (name, temperature), job in headers.items():
            header, reference = job.result()
            local = Path(header).parent
            for code in codes:
                case = f"{temperature_label(temperature)}, code {code}"
                pins = pool.submit(ring_task, environments[name], header, code, reference, "pins",
                                   local / f"ring_{code}_pins")
                futures.append((case, name, "pins", pins))
                rings.append((case, name, header, code, reference, pins))
            if temperature == chosen[name].temp:
                for loads in model_benches.LOADS:
                    futures.append((f"{temperature_label(temperature)}, mirror step", name, loads, pool.submit(
                        mirror_task, environments[name], header, reference, loads, local / f"mirror_{loads}")))
        for case, name, header, code, reference, pins in rings:
            try:
                frequency = pins.result()[0]["frequency_hz"]
            except (spice.SimulationError, ValueError, OSError):
                # the pins form's failure is listed, and the blocks form is not run
                continue
            futures.append((case, name, "blocks", pool.submit(
                ring_task, environments[name], header, code, reference, "blocks",
                Path(header).parent / f"ring_{code}_blocks", frequency)))
        outcomes.update(equivalence.collect(futures))
    return outcomes


def row(case, figure, blocks, pins, unit, difference, limit, shown):
    item = equivalence.row(case, figure, blocks, pins, unit, difference, limit, shown)
    return {**item, "blocks": item.pop("full"), "pins": item.pop("grouped")}


def node_rows(case, blocks, pins):
    """nbias, iband and the single periods' scatter, whose keys both deck kinds share."""
    return [
        row(case, "nbias (V)", blocks["nbias"], pins["nbias"], "µV", (pins["nbias"] - blocks["nbias"]) * 1e6,
            NODE_UV, "{:.7f}"),
        row(case, "iband (V)", blocks["iband"], pins["iband"], "µV", (pins["iband"] - blocks["iband"]) * 1e6,
            NODE_UV, "{:.7f}"),
        row(case, "single periods' sd (ps)", blocks["period_sd_ps"], pins["period_sd_ps"], "ps",
            pins["period_sd_ps"] - blocks["period_sd_ps"], None, "{:.3f}"),
    ]


def ring_rows(case, blocks, pins):
    percent = equivalence.percent
    return [
        row(case, "frequency (GHz)", blocks["frequency_hz"] / 1e9, pins["frequency_hz"] / 1e9, "%",
            percent(blocks["frequency_hz"], pins["frequency_hz"]), FREQUENCY_PCT, "{:.9f}"),
        row(case, "sink current (µA)", blocks["current_a"] * 1e6, pins["current_a"] * 1e6, "%",
            percent(blocks["current_a"], pins["current_a"]), CURRENT_PCT, "{:.4f}"),
    ] + node_rows(case, blocks, pins)


def dco_rows(case, blocks, pins):
    percent = equivalence.percent
    return [
        row(case, "frequency (GHz)", blocks["frequency_ghz"], pins["frequency_ghz"], "%",
            percent(blocks["frequency_ghz"], pins["frequency_ghz"]), FREQUENCY_PCT, "{:.9f}"),
        row(case, "power (mW)", blocks["power_mw"], pins["power_mw"], "%",
            percent(blocks["power_mw"], pins["power_mw"]), None, "{:.4f}"),
    ] + node_rows(case, blocks, pins)


def mirror_rows(case, blocks, pins):
    percent = equivalence.percent
    return [
        row(case, "frequency before (GHz)", blocks["initial_hz"] / 1e9, pins["initial_hz"] / 1e9, "%",
            percent(blocks["initial_hz"], pins["initial_hz"]), FREQUENCY_PCT, "{:.9f}"),
        row(case, "frequency after (GHz)", blocks["final_hz"] / 1e9, pins["final_hz"] / 1e9, "%",
            percent(blocks["final_hz"], pins["final_hz"]), FREQUENCY_PCT, "{:.9f}"),
        row(case, "time constant (ns)", blocks["tau"] * 1e9, pins["tau"] * 1e9, "%",
            percent(blocks["tau"], pins["tau"]), TAU_PCT, "{:.4f}"),
        row(case, "time constant, blocks with their ripple (ns)", blocks["raw"]["tau"] * 1e9, pins["tau"] * 1e9, "%",
            percent(blocks["raw"]["tau"], pins["tau"]), None, "{:.4f}"),
    ]


KINDS = (("ring", "ring deck"), ("mirror", "mirror step"), ("dco", "dco deck"))


def case_kind(case):
    if "mirror" in case:
        return "mirror"
    return "dco" if case.startswith("dco") else "ring"


def compared(outcomes):
    """Rows of every pair of decks that both ran, the pins' capacitance of each blocks deck, and the failures.

    Each row carries its kind (KINDS), corner and the case within them.
    """
    rows, charges, failed = [], [], []
    pairs = list(dict.fromkeys((case, corner) for case, corner, _ in outcomes))
    for case, corner in pairs:
        blocks, pins = outcomes.get((case, corner, "blocks")), outcomes.get((case, corner, "pins"))
        if isinstance(pins, Exception) or pins is None or isinstance(blocks, Exception) or blocks is None:
            error = next((item for item in (pins, blocks) if isinstance(item, Exception)), None)
            failed.append((case, corner, error or ValueError("one form was not run")))
            continue
        label = f"{corner}, {case}"
        kind = case_kind(case)
        where = {"ring": case, "mirror": case.split(",")[0], "dco": case.removeprefix("dco deck, ")}[kind]
        rows_of = {"ring": ring_rows, "mirror": mirror_rows, "dco": dco_rows}[kind]
        try:
            paired = equivalence.pair_rows(case, corner, where, lambda first, second: rows_of(label, first, second),
                                           blocks, pins)
            if kind == "ring":
                charges += equivalence.read_record(case, corner, lambda: [
                    (label, tap, float(blocks[0]["pins_ff"][tap])) for tap in model_benches.TAP_PINS])
        except equivalence.RecordError as error:
            failed.append((case, corner, error))
            continue
        rows += [{**item, "kind": kind} for item in paired]
    return rows, charges, failed


COMPARED = (("Case", "case"), ("Figure", "figure"), ("Blocks", "blocks"), ("Pins", "pins"),
            ("Difference", "difference"), ("Bound", "limit"), ("Verdict", "verdict"))
CHARGES = (("Case", "case"), ("Tap", "tap"), ("Charge over the supply (fF)", "charge"))


def page(outcomes, minutes, records="build/ring_loads/records.rst"):
    rows, charges, failed = compared(outcomes)
    cost = equivalence.usage_rows(outcomes)
    by_form = {loads: [float(item["cpu_s"]) for item in cost if item["form"] == loads] for loads in model_benches.LOADS}
    lines = [
        "ck's loads in the ring decks", "============================", "",
        "The model bench and the loop bench read the ring's frequency against its control current from "
        "model_benches.ring_deck: dco_core with the bias block, a sink that pulls iband, the clock buffer into "
        "its 0.5 pF and the wire estimates. In the blocks form dco_core's tap ck_div drives the divider (held in "
        "reset) and its tap ck_pre the prescaler with a kit inverter on each phase, as in the analog top. In the "
        "pins form, which the benches run, a capacitor on each tap stands in for its block's ck pins ("
        + ", ".join(f"{value * 1e15:g} fF on {tap}" for tap, value in model_benches.TAP_PINS.items()) + ").",
        "",
        "This page compares the two forms. It is generated by ``make ring-loads`` (bugalo/ring_loads.py), which "
        "builds each corner's header from signoff/bugalo.limits.toml and the PDK, runs the decks outside the "
        "sign-off run, and exits non-zero when a figure misses its bound. Every figure is from that run on the "
        f"schematic netlists. The run that wrote this page took {minutes:.0f} minutes.", "",
        "Each ring deck runs at the corner's process and supply and at each of the model's temperatures. The pins "
        "form is read as the benches read it, from 30 ns over 20 ns (40 ns at the lowest code). The prescaler "
        "pulls ck's period in a pattern of 16 cycles, so the blocks form runs from 30 ns until it holds at least "
        f"{BLOCKS_PATTERNS} whole patterns at the pins form's frequency and its frequency is read over the most "
        "whole patterns that end at its last edge. The single periods' scatter on ck is recorded for both forms. "
        "The blocks form hangs each block's ck pins from its tap through a 0 V ammeter, and the capacitances "
        "below are the positive charge that they drew a ck cycle over the supply.", "",
        "The dco deck (analog.dco_deck: the whole analog top with the array grouped, its lines from sources, "
        "the divider in reset and the prescaler on) runs in the blocks form, as the dco bench, the power bench "
        "and the loop bench's preset run take it, and in the pins form (analog.pins_top, where fb is held low and "
        "the prescaler's phases sit at ground), as the loop bench's characterisation takes it. It runs at each "
        f"corner's calibrated preset (bugalo/equivalence.py's presets) and at band 0, fine {code_map.BAND_CODE}, "
        "from 30 ns over 40 and 100 ns, and both forms are read over whole prescaler patterns; the blocks form's "
        "power includes the two blocks'.", "",
        "The mirror step turns dco_core's first array cell on at 30 ns at the corner's own temperature, and "
        "model_benches.phase_step fits one pole to the edges' phase. The pins form is fitted as the model bench "
        "fits it. The blocks form is fitted on its edges less the pattern's ripple, read edge by edge from a "
        "steady run of the same deck without the step (ring_loads.without_ripple); its fit on the raw edges is "
        "recorded beside it.", "",
        f"The bound in frequency is {FREQUENCY_PCT:g} %, the plan's bound for two decks that share a circuit "
        "state: unlike the grouped array (doc/equivalence.rst), the pins form leaves devices out, and their "
        "kickback through the taps is the difference that this page measures. The others are the grouped array's: "
        f"{CURRENT_PCT:g} % in the sink's current, {NODE_UV:g} µV in nbias and iband, and {TAU_PCT:g} % in the "
        "mirror's time constant.", "",
        "Results", "-------", "",
        equivalence.SUMMARY + " A ring deck's case is its temperature and code.", "",
    ]
    corners = equivalence.run_corners(outcomes)
    for kind, name in KINDS:
        lines += equivalence.summary_table(name, [item for item in rows if item["kind"] == kind], corners) + [""]
    for tap, block in ((tap, block) for block, tap in analog.PIN_BLOCKS.items()):
        found = [(label, value) for label, pinned, value in charges if pinned == tap]
        if found:
            values = [value for _, value in found]
            lines += [f"The {block}'s ck pins on {tap} drew {min(values):.1f} to {max(values):.1f} fF of charge "
                      f"a cycle over the supply across these cases ({min(found, key=lambda item: item[1])[0]} and "
                      f"{max(found, key=lambda item: item[1])[0]} at the ends).", ""]
    lines += ["Cost", "----", "",
              "CPU-seconds are those of the ngspice processes, read from their resource use."
              + "".join(f" The {loads} form's {len(values)} decks took {sum(values):.0f} CPU-seconds "
                        f"({min(values):.1f} to {max(values):.1f} each)." for loads, values in by_form.items() if values)]
    misses = [item for item in rows if item["verdict"] == "miss"]
    lines += equivalence.closing_lines(cost, misses, failed, "header, netlist and cells", records, ("blocks", "pins"))
    return "\n".join(lines) + "\n"


def records(outcomes):
    rows, charges, _ = compared(outcomes)
    tables = [(name, COMPARED, [item for item in rows if item["kind"] == kind]) for kind, name in KINDS]
    tables.append(("ck pins' charge in the blocks form", CHARGES,
                   [{"case": label, "tap": tap, "charge": f"{value:.2f}"} for label, tap, value in charges]))
    return equivalence.records_text("ck's loads in the ring decks, records", tables, equivalence.usage_rows(outcomes),
                                    "header, netlist and cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bugalo.ring_loads")
    parser.add_argument("--folder", default="build/ring_loads")
    parser.add_argument("--page", default="doc/ring_loads.rst")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--corners", nargs="*", help="some sign-off corners only, while working")
    arguments = parser.parse_args(argv)
    start = time.time()
    try:
        outcomes = run_all(arguments.folder, arguments.workers, arguments.corners)
    except (spice.SimulationError, ValueError) as error:
        print(f"ring loads: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - start) / 60
    record = Path(arguments.folder) / "records.rst"
    record.write_text(records(outcomes))
    Path(arguments.page).write_text(page(outcomes, minutes, record))
    rows, _, failed = compared(outcomes)
    misses = [item for item in rows if item["verdict"] == "miss"]
    for item in misses:
        print(f"miss: {item['case']}, {item['figure']}: {item['difference']} against {item['limit']}")
    for case, corner, error in failed:
        print(f"failed: {corner}, {case}: {error}")
    print(f"ring loads: {minutes:.1f} minutes, page {arguments.page}, records {record}")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    sys.exit(main())
