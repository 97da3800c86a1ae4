import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import analog, dco_bench, spice

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "monitor_cosim.so"
REFERENCE_PERIOD = 10e-9
REFERENCE_DELAY = 1e-9
RESET_RELEASE = 25e-9
# enable half a period before a rising clock edge, clear of the race at every corner
ENABLE_PERIODS = 4.5
# a window's count is the difference of two readings, each the Gray count and
# the Johnson phase sampled at one reference edge, so a count can go wrong only
# at its two ends, or where the prescaler misses a ck edge. At these rates the
# ck phase at a reference edge repeats every 8 (1.0 GHz), 16 (0.9 GHz) and
# 2 (0.8 GHz) edges, so the ends of a 64-cycle window meet the prescaler in
# the same states as those of the self-test's 1024-cycle window, and a clean
# clock runs the prescaler through the same pattern every 16 ck cycles. The
# error is taken on the 64-cycle count, where one miscounted ck cycle weighs
# 16 times more than in the self-test's window
WINDOW = 64
BRIDGE = "rise_delay=10p fall_delay=10p"

# the clock is a source, so its rate is exact whatever the step. A window's
# count needs every ck edge to clock the prescaler, not the 0.1 % of frequency
# that sets a ring deck's 12.5 ps. At 25 steps a cycle the 1.0 GHz run at tt
# gave the same counts as at 50 and wrap offsets within 5 ps, for 69 % of
# the CPU time (commit b84c901)
STEPS_PER_CYCLE = 25

# the clean clock keeps the ramps of the ring's shared ck near 1.0 GHz at tt,
# about 150 ps rising and 100 ps falling (20 to 80 %, dco deck), with which
# RATES' delays were set. The prescaler's own tap, ck_pre, now rises in 89 ps
# and falls in 62 ps there, so the clean clock is the slower of the two
CLOCK_RISE = 150e-12 / 0.6
CLOCK_FALL = 100e-12 / 0.6
CLOCK_IMPEDANCE = 50

# bypass moves a ring's frequency, but here it left the counts at 0.8 and
# 1.0 GHz and ff unchanged against runs without it (doc/failures.rst)
OPTIONS = ".options method=trap reltol=1e-2 trtol=20 klu"
BYPASS = " bypass=1"
SAVED = ["v(ck)", "v(ref_cell)", "v(ph0_cell)"]

# lanes and first start edge as in rtl/monitor_cosim.sv. Edge 8 leaves five
# reference cycles after reset for the synchronisers; it moved from 24, 16
# edges earlier, which keeps each rate's wrap on the same sampling edge
LANES = 4
FIRST = 8
FIRST_SHIFT = 24 - FIRST

# clock delay a rate, which puts the prescaler's wrap (ph0 rising) on the
# reference edge that lane 0 samples, measured at tt
RATES = {"0g8": (0.8e9, 14.492e-9), "0g9": (0.9e9, 4.077e-9), "1g0": (1.0e9, 11.749e-9)}

LOGIC_INPUTS = ["ref", "rst_n"] + [f"ph{index}" for index in reversed(range(8))]
REPORT = re.compile(r"^monitor: (start_edge|start_phase|count)(\d+) = (-?\d+)\s*$")


def edge_time(edge):
    """Time of reference edge `edge`, counted from 1 at the first edge after reset."""
    first = REFERENCE_DELAY + REFERENCE_PERIOD * (int((RESET_RELEASE - REFERENCE_DELAY) / REFERENCE_PERIOD) + 1)
    return first + (edge - 1) * REFERENCE_PERIOD


def stop_time():
    return edge_time(FIRST + LANES + WINDOW + 4)


def phase_period(frequency, reference_period=REFERENCE_PERIOD, pattern=16, limit=4096):
    """Reference edges after which the ck phase at a reference edge, in the prescaler's pattern, comes back."""
    cycles = frequency * reference_period
    for edges in range(1, limit + 1):
        turns = edges * cycles / pattern
        if abs(turns - round(turns)) < 1e-6:
            return edges
    raise ValueError(f"the ck phase at {frequency / 1e9:.4f} GHz does not repeat within {limit} edges")


def check_window(rates=None, window=WINDOW, shift=FIRST_SHIFT):
    """Each rate's phase comes back over the window and over the move of the first edge."""
    for name, (frequency, _) in (RATES if rates is None else rates).items():
        period = phase_period(frequency)
        if window % period or shift % period:
            raise ValueError(f"{name}: the ck phase repeats every {period} reference edges, which does not "
                             f"divide both the {window}-cycle window and the {shift}-edge move of its start")


def wrapped(nodes, suffix=""):
    return "[" + " ".join(node + suffix for node in nodes) + "]"


def deck(frequency, delay, supply, stop, bypass=True):
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    enable = delay + ENABLE_PERIODS * period
    header, netlist = spice.header_and_netlist()
    lines = [
        f"frequency monitor at {frequency / 1e9:.2f} ghz",
        f".include {header}",
        f".include {netlist}",
        f".include {analog.KIT_CELLS}",
        OPTIONS + (BYPASS if bypass else ""),
        "vsupply vpwr 0 {vdd}",

        # clean clock through its source impedance
        f"vclock clock_source 0 pulse(0 {{vdd}} {delay * 1e12:.1f}p {CLOCK_RISE * 1e12:.1f}p {CLOCK_FALL * 1e12:.1f}p "
        f"{(period - CLOCK_RISE - CLOCK_FALL) / 2 * 1e12:.3f}p {period * 1e12:.3f}p)",
        f"rclock clock_source ck {CLOCK_IMPEDANCE}",
        f"venable enable_source 0 pwl(0 0 {enable * 1e12:.1f}p 0 {enable * 1e12 + 50:.1f}p {{vdd}})",
        f"xenable enable_source 0 0 vpwr vpwr en {analog.KIT_BUFFER}",
        "xprescaler ck en " + analog.node_list("ph", 8) + " vpwr 0 prescaler",
        f"vreference reference_source 0 pulse(0 {{vdd}} {REFERENCE_DELAY * 1e12:.1f}p 50p 50p 4950p 10n)",
        "rreference reference_source ref 50",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE * 1e12:.1f}p 0 {RESET_RELEASE * 1e12 + 50:.1f}p {{vdd}})",
        "rreset reset_source rst_n 50",
    ]

    # logic inputs through kit inverters, wire estimate on each phase
    for node in LOGIC_INPUTS:
        lines.append(f"xin_{node} {node} 0 0 vpwr vpwr {node}_cell {analog.KIT_INVERTER}")
    lines += [f"cwire_ph{index} ph{index} 0 2f" for index in range(8)]
    lines += [
        "adigitise " + wrapped(LOGIC_INPUTS, "_cell") + " " + wrapped(LOGIC_INPUTS, "_n") + " digitiser",
        f".model digitiser adc_bridge in_low={supply * 0.45:.3f} in_high={supply * 0.55:.3f} {BRIDGE}",
    ]
    lines += [f"areceive_{node} {node}_n {node}_d inverter" for node in LOGIC_INPUTS]
    lines += [
        f".model inverter d_inverter {BRIDGE}",
        "acosim " + wrapped(LOGIC_INPUTS, "_d") + " [done3 done2 done1 done0] logic",
        f".model logic d_cosim simulation=\"{COSIM}\" delay=100p queue_size=4096",
    ]

    # clock rate over the windows, and the wrap against each lane's start edge
    half = supply / 2
    cycles = round(WINDOW * REFERENCE_PERIOD * frequency)
    measures = [
        f"meas tran clock_first when v(ck)={half} rise=1 td={edge_time(FIRST - 2):.6e}",
        f"meas tran clock_last when v(ck)={half} rise={cycles + 1} td={edge_time(FIRST - 2):.6e}",
        f"let clock_period = (clock_last - clock_first) / {cycles}",
        "echo \"clock_period = $&clock_period\"",
    ]
    for lane in range(LANES):
        sample = edge_time(FIRST - 2 + lane)
        measures += [
            f"meas tran reference{lane} when v(ref_cell)={half} fall=1 td={sample - REFERENCE_PERIOD / 2:.6e}",
            f"meas tran wrap{lane} when v(ph0_cell)={half} fall=1 td={sample - period / 2:.6e}",
            f"let offset{lane} = wrap{lane} - reference{lane}",
            f"echo \"wrap_offset{lane} = $&offset{lane}\"",
        ]
    lines += [
        ".save " + " ".join(SAVED),
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "run",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_report(text, lanes=LANES):
    """Start edge, start phase and count of every lane from the logic's printout."""
    report = {}
    for line in text.splitlines():
        if not line.startswith("monitor:"):
            continue
        match = REPORT.match(line)
        if not match:
            raise ValueError(f"unreadable monitor line: {line.strip()!r}")
        key, lane, value = match.group(1), int(match.group(2)), int(match.group(3))
        entry = report.setdefault(lane, {})
        if key in entry:
            raise ValueError(f"lane {lane} reported {key} twice")
        entry[key] = value
    for lane in range(lanes):
        missing = {"start_edge", "start_phase", "count"} - set(report.get(lane, {}))
        if missing:
            raise ValueError(f"lane {lane} printed no {', '.join(sorted(missing))}")
    extra = set(report) - set(range(lanes))
    if extra:
        raise ValueError(f"unexpected lanes {sorted(extra)}")
    return report


def true_count(clock_period, window=WINDOW, reference_period=REFERENCE_PERIOD):
    if clock_period <= 0:
        raise ValueError(f"clock period {clock_period} is not positive")
    return window * reference_period / clock_period


def error_pct(counted, true):
    if true <= 0:
        raise ValueError(f"true count {true} is not positive")
    return abs(counted - true) / true * 100


def across_carry(offset, clock_period):
    """A window starts across the carry when ph0 rises within half a clock of its sampling edge."""
    return abs(offset) <= clock_period / 2


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise ValueError("no windows to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def check_carries(results):
    """Windows across the carry, which every rate must have."""
    missing = [name for name, windows in results.items() if not any(window["carry"] for window in windows.values())]
    if missing:
        raise spice.SimulationError(f"no window started across the prescaler's carry at {', '.join(missing)}")
    return sum(window["carry"] for windows in results.values() for window in windows.values())


def run_rate(name, frequency, delay, supply, folder, bypass=True):
    values, log = spice.run(deck(frequency, delay, supply, stop_time(), bypass), folder, name=f"monitor_{name}")
    for key in ["clock_period"] + [f"wrap_offset{lane}" for lane in range(LANES)]:
        if key not in values:
            raise spice.SimulationError(f"{name}: no {key} printed; see {log}")
    report = parse_report(log.read_text(), LANES)
    true = true_count(values["clock_period"])
    windows = {}
    for lane, entry in report.items():
        if entry["start_edge"] != FIRST - 2 + lane:
            raise spice.SimulationError(f"{name}: lane {lane} started on edge {entry['start_edge']}, "
                                        f"expected {FIRST - 2 + lane}")
        windows[lane] = {
            "count": entry["count"],
            "true": true,
            "error_pct": error_pct(entry["count"], true),
            "start_phase": entry["start_phase"],
            "wrap_offset": values[f"wrap_offset{lane}"],
            "carry": across_carry(values[f"wrap_offset{lane}"], values["clock_period"]),
        }
    return windows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="bugalo.monitor_bench")
    parser.add_argument("--no-bypass", action="store_true",
                        help="evaluate every device at every step, to compare the counts with the default run")
    options = parser.parse_args(arguments)
    folder = dco_bench.work_folder()
    supply = analog.supply()
    check_window()
    if not COSIM.is_file():
        raise spice.SimulationError(f"{COSIM} is missing; run make cosim")

    # one ngspice a rate, all at once, longest first; each claims its own core
    order = sorted(RATES, key=lambda name: -RATES[name][0])
    with ThreadPoolExecutor(max_workers=len(RATES)) as pool:
        jobs = {name: pool.submit(run_rate, name, *RATES[name], supply, folder / name, not options.no_bypass)
                for name in order}
        results = {name: jobs[name].result() for name in RATES}

    errors = {}
    for name, windows in results.items():
        for lane, window in windows.items():
            key = f"{name}_lane{lane}"
            errors[key] = window["error_pct"]
            print(f"count_{key} = {window['count']}")
            print(f"true_{key} = {window['true']:.3f}")
            print(f"error_pct_{key} = {window['error_pct']:.4f}")
            print(f"start_phase_{key} = {window['start_phase']}")
            print(f"wrap_offset_ps_{key} = {window['wrap_offset'] * 1e12:.1f}")
    print(f"carry_windows = {check_carries(results)}")
    name, value = worst(errors)
    print(f"worst_window: {name}")
    print(f"error_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("monitor", main))
