import argparse
import hashlib
import json
import math
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, code_map, crossings, loop_bench, measure, model_benches, spice

ROOT = analog.ROOT
LIMITS = ROOT / "signoff" / "bugalo.limits.toml"
WORKERS = 2

# the calibration's presets at each corner near 1.0 GHz, from the loop bench
# in the clean-clone run of 2fc8053 at 512 LSB a band, with fine and kp scaled
# to the code map's LSB, and the top of the range
# the calibration's presets at each corner, from the loop bench's calibration
# on the seven-bit DCO (signoff sim of the loop bench, commit 1b76849)
PRESETS = {"tt": {"cal_band": 11, "cal_fine": 1074, "cal_kp": 25},
           "ss": {"cal_band": 15, "cal_fine": 926, "cal_kp": 29},
           "ff": {"cal_band": 7, "cal_fine": 1158, "cal_kp": 18}}
DCO_CODES = tuple((corner, preset["cal_band"], preset["cal_fine"]) for corner, preset in PRESETS.items()) + (
    ("tt", code_map.TOP_BAND, code_map.FINE_TOP),)
DCO_WINDOW = (30e-9, 50e-9)
COMPARED_CYCLES = 5

FREQUENCY_PCT = 0.005
NODE_UV = 5.0
CURRENT_PCT = 0.005
TAU_PCT = 1.0
SHARE = 0.002
EDGE_PS = 0.5


def corners():
    """The sign-off corners from the limits file, res and cap typical where a corner names none."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: crossings.Crossing(corner["name"], corner["process"], float(corner["vdd"]),
                                               float(corner["temp"]), corner.get("res", "typical"),
                                               corner.get("cap", "typical"), corner["name"])
            for corner in table["corner"]}


def prepare(corner, folder):
    """A corner's header and netlist as the sign-off run writes them, and the variables its benches read."""
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(crossings.header_text(corner, crossings.kit_root()))
    netlist.write_text(crossings.netlist_text())
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": f"{corner.vdd:g}",
            "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process, "SIGNOFF_TEMP": f"{corner.temp:g}"}


def inputs_digest(deck):
    """Digest of the deck text and of every file that it includes or loads by name."""
    digest = hashlib.sha256(deck.encode())
    for match in re.finditer(r'^\.include (\S+)|simulation="([^"]+)"', deck, re.M):
        digest.update(Path(match.group(1) or match.group(2)).read_bytes())
    return digest.hexdigest()


def run_deck(deck, folder, name):
    """spice.run with the run's peak resident memory, CPU-seconds and wall time.

    The figures come from this process's children, so every task runs in a
    process of its own. A folder that holds a finished run of the same deck
    with the same header, netlist, cells and logic is read again rather than
    run.
    """
    folder = Path(folder)
    usage_path = folder / f"{name}.usage.json"
    claim = {"kind": spice.deck_kind(deck), "claim_gb": spice.deck_memory_gb(deck)}
    inputs = inputs_digest(deck)
    if usage_path.is_file():
        usage = json.loads(usage_path.read_text())
        if usage.get("inputs") == inputs:
            return {**usage, **claim, "reused": True}
    usage_path.unlink(missing_ok=True)
    start = time.monotonic()
    values, _ = spice.run(deck, folder, name=name)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage = {"inputs": inputs, "values": values, "peak_gb": children.ru_maxrss / 2**20,
             "cpu_s": children.ru_utime + children.ru_stime, "wall_s": time.monotonic() - start}
    usage_path.write_text(json.dumps(usage))
    return {**usage, **claim, "reused": False}


# tasks, one process each

def dco_task(environment, band, fine, grouped, folder):
    os.environ.update(environment)
    usage = run_deck(analog.dco_deck(band, fine, grouped=grouped), folder, "dco")
    figures = analog.window_average(Path(folder) / "ck.dat", DCO_WINDOW, f"dco band {band} fine {fine}")
    return figures, usage


def dac_task(environment, grouped, folder):
    os.environ.update(environment)
    usage = run_deck(model_benches.dac_step_deck(analog.supply(), grouped=grouped), folder, "dac_steps")
    return model_benches.dac_step_results(folder, usage["values"]), usage


def release_task(environment, presets, folder):
    os.environ.update(environment)
    return loop_bench.hold_release_cycle(presets, folder)


def transistor_task(environment, presets, grouped, folder):
    os.environ.update(environment)
    folder = Path(folder)
    supply = analog.supply()
    release_time = loop_bench.REFERENCE_OFFSET + presets["release_cycle"] * loop_bench.REFERENCE_PERIOD
    stop = release_time + loop_bench.TRANSISTOR_CYCLES * loop_bench.REFERENCE_PERIOD
    deck = loop_bench.loop_deck(presets, supply, release_time, stop, loop_bench.TRANSISTOR_STEP, grouped=grouped)
    usage = run_deck(deck, folder, "transistor")
    if grouped:
        _, held, _ = loop_bench.transistor_groups(presets, loop_bench.TRANSISTOR_CYCLES)
        usage["held_cells"] = sum(len(group.cells) for group in held)
    figures, _, _ = loop_bench.evaluate_transistor(folder / "transistor.dat", supply, release_time)
    figures.pop("preset_window")
    data = measure.read_wrdata(folder / "transistor.dat", loop_bench.PROBED)
    fb_edges = measure.edges(data["time"], data["v(fb)"], supply / 2)
    figures["fb_edges"] = fb_edges[fb_edges > release_time][:COMPARED_CYCLES].tolist()
    return figures, usage


# comparisons

def row(case, figure, full, grouped, unit, difference, limit, shown="{:.6g}"):
    """One compared figure; limit None records the difference without judging it."""
    if full is None or grouped is None or difference is None or not np.isfinite(difference):
        verdict = "miss"
    elif limit is None:
        verdict = "recorded"
    else:
        verdict = "pass" if abs(difference) <= limit else "miss"
    return {"case": case, "figure": figure, "full": None if full is None else shown.format(full),
            "grouped": None if grouped is None else shown.format(grouped),
            "difference": None if difference is None else f"{difference:+.3g} {unit}".strip(),
            "limit": "" if limit is None else f"{limit:g} {unit}".strip(), "verdict": verdict,
            "change": difference}


def percent(full, grouped):
    return (grouped / full - 1) * 100


def dco_rows(case, full, grouped):
    return [
        row(case, "frequency (GHz)", full["frequency_ghz"], grouped["frequency_ghz"], "%",
            percent(full["frequency_ghz"], grouped["frequency_ghz"]), FREQUENCY_PCT, "{:.9f}"),
        row(case, "nbias (V)", full["nbias"], grouped["nbias"], "µV", (grouped["nbias"] - full["nbias"]) * 1e6,
            NODE_UV, "{:.7f}"),
        row(case, "iband (V)", full["iband"], grouped["iband"], "µV", (grouped["iband"] - full["iband"]) * 1e6,
            NODE_UV, "{:.7f}"),
        row(case, "power (mW)", full["power_mw"], grouped["power_mw"], "%",
            percent(full["power_mw"], grouped["power_mw"]), None, "{:.5f}"),
    ]


def dac_rows(case, full, grouped):
    rows = []
    for name in full:
        before, after = full[name], grouped[name]
        label = f"{case}, {name}"
        rows += [
            row(label, "current before (µA)", before["initial_a"] * 1e6, after["initial_a"] * 1e6, "%",
                percent(before["initial_a"], after["initial_a"]), CURRENT_PCT, "{:.5f}"),
            row(label, "settled current (µA)", before["final_a"] * 1e6, after["final_a"] * 1e6, "%",
                percent(before["final_a"], after["final_a"]), CURRENT_PCT, "{:.5f}"),
            row(label, "tail time constant (ns)", before["tau"] * 1e9, after["tau"] * 1e9, "%",
                percent(before["tau"], after["tau"]), TAU_PCT, "{:.2f}"),
            row(label, "tail share of the step", before["fraction"], after["fraction"], "",
                after["fraction"] - before["fraction"], SHARE, "{:.5f}"),
        ]
        nbias = np.interp(before["time"], after["time"], after["nbias"])
        worst = float(np.max(np.abs(nbias - np.asarray(before["nbias"])))) * 1e6
        compared = row(label, "nbias over the record, worst", 0.0, worst, "µV", worst, NODE_UV)
        rows.append({**compared, "full": "", "grouped": ""})
    return rows


def transistor_rows(case, full, grouped):
    rows = [row(case, "preset frequency (GHz)", full["preset_ghz"], grouped["preset_ghz"], "%",
                percent(full["preset_ghz"], grouped["preset_ghz"]), FREQUENCY_PCT, "{:.9f}")]
    for index in range(COMPARED_CYCLES):
        first = full["fb_edges"][index] if index < len(full["fb_edges"]) else None
        second = grouped["fb_edges"][index] if index < len(grouped["fb_edges"]) else None
        change = None if first is None or second is None else (second - first) * 1e12
        edge = row(case, f"fb edge {index + 1} after release (ns)", None if first is None else first * 1e9,
                   None if second is None else second * 1e9, "ps", change, EDGE_PS, "{:.4f}")
        rows.append({**edge, "group": "fb edges after release", "where": f"edge {index + 1}"})
    for key, label, unit, scale, shown in (
            ("preset_nbias", "preset nbias (V)", "µV", 1e6, "{:.7f}"),
            ("preset_iband", "preset iband (V)", "µV", 1e6, "{:.7f}"),
            ("preset_error_pct", "preset error (%)", "%", 1.0, "{:+.4f}"),
            ("first_edge_ps", "first edge (ps)", "ps", 1.0, "{:+.2f}"),
            ("transistor_correction_ps", "correction in five cycles (ps)", "ps", 1.0, "{:+.2f}"),
            ("transistor_count_errors", "count errors", "", 1.0, "{:g}")):
        rows.append(row(case, label, full[key], grouped[key], unit, (grouped[key] - full[key]) * scale, None, shown))
    return rows


# the run

def forms():
    return (("full", False), ("grouped", True))


def transistor_case(preset):
    return f"transistor run, band {preset['cal_band']} fine {preset['cal_fine']} kp {preset['cal_kp']}"


def tasks(presets, folder):
    """(case, corner, form, task, arguments) of every deck, the longest first."""
    jobs = [(transistor_case(preset), corner, form, transistor_task,
             (preset, grouped, folder / corner / f"transistor_{form}"))
            for form, grouped in forms() for corner, preset in presets.items()]
    for corner, band, fine in DCO_CODES:
        jobs += [(f"band {band} fine {fine}", corner, form, dco_task,
                  (band, fine, grouped, folder / corner / f"dco_b{band}f{fine}_{form}")) for form, grouped in forms()]
    for corner in ("tt", "ss", "ff"):
        jobs += [("dac steps", corner, form, dac_task, (grouped, folder / corner / f"dac_{form}"))
                 for form, grouped in forms()]
    return jobs


def run_all(folder, only=("transistor", "dco", "dac"), workers=WORKERS):
    """Every deck in both forms, `workers` at a time; returns the presets and {(case, corner, form): outcome}."""
    folder = Path(folder).resolve()
    environments = {name: prepare(corner, folder) for name, corner in corners().items()}
    presets = {corner: dict(preset) for corner, preset in PRESETS.items()}
    outcomes = {}
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        releases = {corner: pool.submit(release_task, environments[corner], preset, folder / corner / "hold")
                    for corner, preset in presets.items()}
        for corner, release in releases.items():
            presets[corner]["release_cycle"] = release.result()
        futures = [(case, corner, form, pool.submit(task, environments[corner], *arguments))
                   for case, corner, form, task, arguments in tasks(presets, folder)
                   if task.__name__.split("_")[0] in only]
        outcomes.update(collect(futures))
    return presets, outcomes


def collect(futures):
    """{(case, corner, form): the task's result, or its error} from (case, corner, form, future), each reported."""
    outcomes = {}
    for case, corner, form, future in futures:
        try:
            outcomes[(case, corner, form)] = future.result()
            state = "done"
        except (spice.SimulationError, ValueError, OSError) as error:
            outcomes[(case, corner, form)] = error
            state = str(error)
        print(f"{corner} {case} {form}: {state}", file=sys.stderr, flush=True)
    return outcomes


class RecordError(ValueError):
    """A deck's record that lacks a figure or holds one that is not a number."""


def read_record(case, corner, reader):
    """reader(), whose KeyError, TypeError, ValueError or IndexError on a deck's record becomes RecordError."""
    try:
        return reader()
    except KeyError as error:
        raise RecordError(f"the record of {corner}, {case} has no {error}") from None
    except (TypeError, ValueError, IndexError) as error:
        raise RecordError(f"the record of {corner}, {case} is garbled ({error})") from None


def pair_rows(case, corner, where, rows_of, first, second):
    """rows_of on the figures of two decks' outcomes, each row tagged with its corner and case for the summary.

    A record that lacks a figure or holds something other than a number
    raises RecordError, so the pair is listed as not compared.
    """
    rows = read_record(case, corner, lambda: rows_of(first[0], second[0]))
    return [{"corner": corner, "where": where, "group": item["figure"], **item} for item in rows]


def compared(outcomes):
    """Rows of every pair of decks that both ran, and the pairs that did not or whose records are unreadable."""
    sections = {"dco": [], "dac": [], "transistor": []}
    failed = []
    for case, corner, form in outcomes:
        if form != "full":
            continue
        full, grouped = outcomes[(case, corner, "full")], outcomes.get((case, corner, "grouped"))
        if isinstance(full, Exception) or grouped is None or isinstance(grouped, Exception):
            failed.append((case, corner, full if isinstance(full, Exception) else grouped))
            continue
        label = f"{corner}, {case}"
        kind = "transistor" if case.startswith("transistor") else "dac" if case.startswith("dac") else "dco"
        rows_of = {"transistor": lambda first, second: transistor_rows(label, first, second),
                   "dac": lambda first, second: dac_rows(corner, first, second),
                   "dco": lambda first, second: dco_rows(label, first, second)}[kind]
        try:
            rows = pair_rows(case, corner, case if kind == "dco" else "", rows_of, full, grouped)
        except RecordError as error:
            failed.append((case, corner, error))
            continue
        if kind == "dac":
            # a dac row's case names its step after the corner
            rows = [{**item, "where": item["case"].split(", ", 1)[1]} for item in rows]
        sections[kind] += rows
    return sections, failed


def usage_rows(outcomes):
    rows = []
    for (case, corner, form), outcome in outcomes.items():
        if isinstance(outcome, Exception):
            continue
        usage = outcome[1]
        rows.append({"case": f"{corner}, {case}", "form": form, "cpu_s": f"{usage['cpu_s']:.1f}",
                     "wall_s": f"{usage['wall_s']:.0f}", "peak_gb": f"{usage['peak_gb']:.2f}",
                     "claim_gb": f"{usage['claim_gb']:.2f}", "kind": usage["kind"],
                     "reused": usage.get("reused", False)})
    return rows


def list_table(name, columns, rows):
    lines = [f".. list-table:: {name}", "   :header-rows: 1", ""]
    for index, column in enumerate(columns):
        lines.append(f"   {'* -' if index == 0 else '  -'} {column[0]}")
    for item in rows:
        for index, column in enumerate(columns):
            value = item[column[1]]
            lines.append(f"   {'* -' if index == 0 else '  -'} {'' if value is None else value}")
    return lines


def worst(rows):
    """The row whose difference is largest in size, the first of equals.

    A row without a finite difference counts as the largest, so a lost
    figure is never hidden behind a measured one.
    """
    def size(item):
        change = item["change"]
        return math.inf if change is None or not math.isfinite(change) else abs(change)

    if not rows:
        raise ValueError("no rows to pick the worst of")
    return max(rows, key=size)


def summary_table(name, rows, corners):
    """The worst difference of each figure at each corner, with the case it came from, its bound and the verdict."""
    if not rows:
        return [f"No pair of {name}s was compared."]
    groups = {}
    for item in rows:
        groups.setdefault(item["group"], []).append(item)
    table = []
    for group, items in groups.items():
        entry = {"figure": re.sub(r" \([^()]*\)$", "", group), "limit": items[0]["limit"]}
        for corner in corners:
            here = [item for item in items if item["corner"] == corner]
            if not here:
                entry[corner] = "not compared"
                continue
            found = worst(here)
            shown = found["difference"] if found["change"] is not None else "missing"
            entry[corner] = f"{shown} ({found['where']})" if found["where"] else shown
        missed = [corner for corner in corners
                  if any(item["verdict"] == "miss" for item in items if item["corner"] == corner)]
        entry["verdict"] = "miss at " + ", ".join(missed) if missed else worst(items)["verdict"]
        table.append(entry)
    columns = ((("Figure", "figure"), ("Bound", "limit")) + tuple((corner, corner) for corner in corners)
               + (("Verdict", "verdict"),))
    return list_table(name, columns, table)


COMPARED = (("Case", "case"), ("Figure", "figure"), ("Full", "full"), ("Grouped", "grouped"),
            ("Difference", "difference"), ("Bound", "limit"), ("Verdict", "verdict"))
COST = (("Deck", "case"), ("Form", "form"), ("CPU-s", "cpu_s"), ("Wall (s)", "wall_s"), ("Peak (GB)", "peak_gb"),
        ("Claim (GB)", "claim_gb"), ("Kind", "kind"))
SUMMARY = ("The tables give, for each figure and corner, the difference of largest size over that corner's cases "
           "with the case it came from. A figure without a bound is recorded.")


def run_corners(outcomes):
    return list(dict.fromkeys(corner for _, corner, _ in outcomes))


def records_text(title, tables, cost, inputs):
    """A run's raw records: every compared figure of every deck pair, each deck's cost and the decks read again.

    tables holds (name, columns, rows) for list_table.
    """
    lines = [title, "=" * len(title), ""]
    for name, columns, rows in tables:
        lines += list_table(name, columns, rows) + [""]
    lines += ["CPU-seconds and peak resident memory are those of the ngspice process, read from its resource use. "
              "The claim is what bugalo/spice.py claims for the deck's kind.", ""]
    lines += list_table("cost", COST, cost)
    reused = [item["case"] + ", " + item["form"] for item in cost if item["reused"]]
    if reused:
        lines += ["", f"Read again from an earlier run's folder holding the same deck, {inputs}: "
                  + "; ".join(reused) + "."]
    return "\n".join(lines) + "\n"


def closing_lines(cost, misses, failed, inputs, records, forms):
    """A page's note on the decks read again and on its raw records, then its misses and the pairs not compared.

    inputs names what a deck's digest covers besides the deck itself, and
    forms the two keys of a row's values.
    """
    lines = []
    reused = [item for item in cost if item["reused"]]
    if reused:
        lines += ["", f"A deck whose folder holds a finished run of the same deck, {inputs} is read again rather "
                  f"than run. {len(reused)} of the {len(cost)} decks and their costs come from such an earlier run."]
    lines += ["", f"The run writes every compared figure of every deck, each deck's cost and the decks read again "
              f"to {records}, beside the decks' folders. build/ is not committed, so these records last only until "
              "the next run or ``make clean``."]
    lines += ["", "Misses", "------", ""]
    if not misses and not failed:
        lines.append("Every compared figure is within its bound.")
        return lines
    for item in misses:
        values = (f"{item[forms[0]]} {forms[0]} and {item[forms[1]]} {forms[1]}, "
                  if item[forms[0]] and item[forms[1]] else "")
        lines.append(f"- {item['case']}, {item['figure']}: {values}{item['difference'] or 'missing'} "
                     f"against {item['limit']}")
    for case, corner, error in failed:
        lines.append(f"- {corner}, {case}: {'not compared' if isinstance(error, RecordError) else 'not run'} "
                     f"({error})")
    return lines


def page(presets, outcomes, records="build/equivalence/records.rst"):
    sections, failed = compared(outcomes)
    corners = run_corners(outcomes)
    transistor = {(corner, form): outcome[1] for (case, corner, form), outcome in outcomes.items()
                  if case.startswith("transistor") and not isinstance(outcome, Exception)}
    held = sorted({usage["held_cells"] for (_, form), usage in transistor.items() if form == "grouped"})
    (_, fine_cells, _), (_, band_cells, _) = model_benches.DAC_STEPS
    full = [usage for (_, form), usage in transistor.items() if form == "full"]
    lines = [
        "Grouped array equivalence", "=========================", "",
        f"band_dac's {analog.CELLS} array cells are instances of one subcircuit, band_dac_cell. A grouped deck runs "
        "the cells whose lines hold one waveform as one instance of that cell with m set to their count, and, where "
        "the deck has kit drivers, one driver of the same size, the kit inverter's devices with m on each device line "
        "(analog.scaled_kit_cell). Cells whose lines can move on their own keep their "
        "own instance and driver. The rest of the analog side is unchanged.", "",
        "This page compares each grouped deck against the same deck with every cell on its own line. It is "
        "generated by ``make equivalence`` (bugalo/equivalence.py), which builds each corner's header from "
        "signoff/bugalo.limits.toml and the PDK, runs its decks outside the sign-off run (two at a time unless told) and "
        "exits non-zero when a figure misses its bound. Every figure is from that run on the schematic "
        "netlists.", "",
        "The bounds are 0.005 % in frequency and 5 µV in nbias and iband (nbias moves the DCO by about 0.85 % a "
        "mV), 0.005 % in the array's current, 1 % in the nbias tail's time constant and 0.002 in its share of the "
        "step, and 0.5 ps on each fb edge. " + SUMMARY, "",
        "DCO deck", "--------", "",
        f"The dco deck (analog.dco_deck) holds the code from sources, and its figures are read from "
        f"{DCO_WINDOW[0] * 1e9:.0f} to {DCO_WINDOW[1] * 1e9:.0f} ns, frequency over whole prescaler patterns. "
        "The codes are the calibration's presets near 1.0 GHz at each corner and the top code at tt, where every "
        "array cell conducts and the deck has no off-group.", "",
    ]
    lines += summary_table("dco deck", sections["dco"], corners)
    lines += ["", "DAC step deck", "-------------", "",
              f"The dac step deck (model_benches.dac_step_deck) steps {fine_cells} cells (a "
              f"{fine_cells * code_map.CELL_CODE}-code fine step) at 20 ns and {band_cells} cells (a "
              f"{band_cells // code_map.BAND_CELLS}-band step) at 220 ns, with the ring off. Each step's cells move "
              "on one line. The nbias difference is the largest over each step's record, the grouped record "
              "interpolated onto the full one's time points.", ""]
    lines += summary_table("dac step deck", sections["dac"], corners)
    cost = (f"Its full form took {min(item['cpu_s'] for item in full):.0f} to "
            f"{max(item['cpu_s'] for item in full):.0f} CPU-seconds and up to "
            f"{max(item['peak_gb'] for item in full):.2f} GB a corner here. ") if full else ""
    releases = ", ".join(f"{corner} band {preset['cal_band']}, fine code {preset['cal_fine']}, kp {preset['cal_kp']}, "
                         f"release at reference cycle {preset['release_cycle']}" for corner, preset in presets.items())
    lines += ["", "Transistor run", "--------------", "",
              "The loop bench's transistor run (loop_bench.loop_deck, the reference "
              f"{abs(loop_bench.TRANSISTOR_STEP) * 1e12:.0f} ps "
              f"{'early' if loop_bench.TRANSISTOR_STEP < 0 else 'late'} from release) is run at each corner at the "
              f"calibration's presets there ({releases}). " + cost +
              "The grouped form keeps the cells that the loop can reach in its ten cycles on their own lines "
              "(loop_bench.reached_cells)"
              + (f" and holds the other {' or '.join(str(count) for count in held)} of band_dac's cells in two "
                 "groups" if held else "")
              + ". The run fails unless the outermost reached lines held their preset levels. Edges are counted "
              "from the divider's release.", ""]
    lines += summary_table("transistor run", sections["transistor"], corners)
    cost = usage_rows(outcomes)
    total = sum(float(item["cpu_s"]) for item in cost)
    lines += ["", "Cost", "----", "",
              "CPU-seconds are those of the ngspice processes, read from their resource use. "
              f"The decks took {total:.0f} CPU-seconds in all."]
    misses = [item for rows in sections.values() for item in rows if item["verdict"] == "miss"]
    lines += closing_lines(cost, misses, failed, "header, netlist, cells and logic", records, ("full", "grouped"))
    return "\n".join(lines) + "\n"


def records(outcomes):
    sections, _ = compared(outcomes)
    tables = [(name, COMPARED, sections[key])
              for name, key in (("dco deck", "dco"), ("dac step deck", "dac"), ("transistor run", "transistor"))]
    return records_text("Grouped array equivalence, records", tables, usage_rows(outcomes),
                        "header, netlist, cells and logic")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bugalo.equivalence")
    parser.add_argument("--folder", default="build/equivalence")
    parser.add_argument("--page", default="doc/equivalence.rst")
    parser.add_argument("--only", nargs="*", choices=("transistor", "dco", "dac"),
                        default=["transistor", "dco", "dac"])
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    start = time.time()
    try:
        presets, outcomes = run_all(arguments.folder, tuple(arguments.only), arguments.workers)
    except (spice.SimulationError, ValueError) as error:
        print(f"equivalence: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - start) / 60
    record = Path(arguments.folder) / "records.rst"
    record.write_text(records(outcomes))
    Path(arguments.page).write_text(page(presets, outcomes, record))
    sections, failed = compared(outcomes)
    misses = [item for rows in sections.values() for item in rows if item["verdict"] == "miss"]
    for item in misses:
        print(f"miss: {item['case']}, {item['figure']}: {item['difference']} against {item['limit']}")
    for case, corner, error in failed:
        print(f"failed: {corner}, {case}: {error}")
    print(f"equivalence: {minutes:.1f} minutes, page {arguments.page}, records {record}")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    sys.exit(main())
