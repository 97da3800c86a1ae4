import os
from pathlib import Path

import numpy as np

from . import measure, spice

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BANDS = 63
CELLS = 504
FINE_BITS = 21
BASE_CODE = 4096
BAND_CODE = 512
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"

ROOT = Path(__file__).resolve().parents[1]

# the ring's simulated frequency depends on the largest time step, so every
# deck that runs the ring uses this one
MAX_STEP = "12.5p"
ENABLE_TIME = 1e-9
# the prescaler's Johnson counter loads ck in a pattern of 16 cycles, so the
# ring's period alternates by about 0.3 %; frequencies near the lock point
# are taken over whole patterns
PATTERN = 16
DCO_VECTORS = ["v(ck)", "v(xanalog.nbias)", "v(xanalog.iband)", "i(vsupply)"]


def array_index(band, fine):
    return 8 * band + (fine >> 6)


def cell_bits(band, fine):
    """Array cells 0 to 503, in band_dac."""
    top = array_index(band, fine)
    return [1 if top > index else 0 for index in range(CELLS)]


def fine_bits(band, fine):
    """Binary cells of fine & 63, then array cells 504 to 518, in dco_core."""
    top = array_index(band, fine)
    binary = [(fine >> index) & 1 for index in range(6)]
    return binary + [1 if top > CELLS + index else 0 for index in range(15)]


def total_code(band, fine):
    return BASE_CODE + BAND_CODE * band + fine


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff") from None


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def preamble(title):
    header, netlist = spice.header_and_netlist()
    return [title, f".include {header}", f".include {netlist}", f".include {KIT_CELLS}",
            f".include {ROOT / 'circuits' / 'bugalo_analog.spice'}",
            ".options method=trap reltol=2e-3 klu",
            "vsupply vpwr 0 {vdd}"]


def node_list(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def driven_lines():
    """Analog inputs that the logic drives, each through one kit inverter."""
    return ([f"cell{index}" for index in range(CELLS)] + [f"fine{index}" for index in range(FINE_BITS)]
            + ["bias_en", "dco_en", "presc_en", "div_rst", "n0", "n1"])


RECEIVED_LINES = ["ref", "rst_n", "dec"] + [f"ph{index}" for index in range(8)]


def analog_top(driven=None):
    """The whole analog side with its kit drivers, receivers and loads, shared by every deck.

    Each driven line X comes from a kit inverter whose input is X_a, and each
    received line X goes into a kit inverter whose output is X_cell.
    """
    driven = driven_lines() if driven is None else driven
    lines = [f"xout_{node} {node}_a 0 0 vpwr vpwr {node} {KIT_INVERTER}" for node in driven]
    lines += [f"xin_{node} {node} 0 0 vpwr vpwr {node}_cell {KIT_INVERTER}" for node in RECEIVED_LINES]
    lines += [
        "xanalog ref " + node_list("cell", CELLS) + " " + node_list("fine", FINE_BITS)
        + " bias_en dco_en presc_en div_rst n0 n1 dec fb " + node_list("ph", 8)
        + " ck clk_out vpwr 0 bugalo_analog",
        "clink clk_out 0 0.5p",
    ]
    return lines


def code_levels(band, fine, ratio=10):
    return dict(zip(driven_lines(), cell_bits(band, fine) + fine_bits(band, fine) + [1, 1, 1, 1]
                    + [(ratio - 8) & 1, (ratio - 8) >> 1]))


def static_drive(band, fine, ratio=10, step=None, schedule=()):
    """Codes with bias and prescaler on and divider in reset, and the ring started by an edge.

    The code lines come straight from sources, which at DC gives the levels
    of the kit drivers in the loop deck at a fraction of the cost. step is
    one (band, fine, time) change; schedule is a list of (time, band, fine).
    """
    changes = [(step[2], step[0], step[1])] if step else list(schedule)
    levels = [code_levels(band, fine, ratio)] + [code_levels(b, f, ratio) for _, b, f in changes]
    lines = []
    for node in levels[0]:
        if node == "dco_en":
            continue
        if all(level[node] == levels[0][node] for level in levels):
            lines.append(f"v{node} {node} 0 {{vdd*{levels[0][node]}}}")
            continue
        points = [f"0 {{vdd*{levels[0][node]}}}"]
        for (time, _, _), before, after in zip(changes, levels, levels[1:]):
            if before[node] != after[node]:
                points.append(f"{time * 1e9:.3f}n {{vdd*{before[node]}}} {time * 1e9 + 0.05:.3f}n {{vdd*{after[node]}}}")
        lines.append(f"v{node} {node} 0 pwl(" + " ".join(points) + ")")
    lines.append(f"vdco_en_a dco_en_a 0 pwl(0 {{vdd}} {ENABLE_TIME * 1e9:.3f}n {{vdd}} "
                 f"{ENABLE_TIME * 1e9 + 0.05:.3f}n 0)")
    lines += ["vref_source ref_source 0 0", "rref ref_source ref 50", "vrst_n rst_n 0 {vdd}"]
    return lines


def dco_deck(band, fine, settle_ns=30.0, window_ns=20.0, max_step=MAX_STEP, step=None, schedule=()):
    stop_ns = settle_ns + window_ns
    lines = preamble(f"dco characterisation band {band} fine {fine}")
    lines += static_drive(band, fine, step=step, schedule=schedule)
    lines += analog_top(driven=["dco_en"])
    lines += [
        f".tran {max_step} {stop_ns}n 0 {max_step}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata ck.dat " + " ".join(DCO_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_average(data_path, window, label, pattern=PATTERN):
    """The DCO's figures over a window of a dco deck's record, frequency over whole patterns."""
    data = measure.read_wrdata(data_path, DCO_VECTORS)
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    swing = np.ptp(data["v(ck)"][inside])
    if swing < supply() / 2:
        raise spice.SimulationError(f"{label}: ck swings only {swing:.3f} V, the ring does not run")
    rising = measure.edges(time, data["v(ck)"], supply() / 2)
    try:
        frequency = measure.mean_frequency(rising, window, pattern)
    except ValueError as error:
        raise spice.SimulationError(f"{label}: {error} in {data_path}") from None
    return {"frequency_ghz": frequency / 1e9,
            "power_mw": float(-np.mean(data["i(vsupply)"][inside]) * supply() * 1e3),
            "nbias": float(np.mean(data["v(xanalog.nbias)"][inside])),
            "iband": float(np.mean(data["v(xanalog.iband)"][inside]))}


def first_edge(data_path):
    data = measure.read_wrdata(data_path, DCO_VECTORS)
    rising = measure.edges(data["time"], data["v(ck)"], supply() / 2)
    if rising.size == 0:
        raise spice.SimulationError(f"the ring never started in {data_path}")
    return float(rising[0])


def dco_step(band, fine, later_fine, step_time, stop, folder):
    """A fine-code step at step_time: the record, the step's time constant and the frequency it settles to."""
    deck = dco_deck(band, fine, settle_ns=step_time * 1e9, window_ns=(stop - step_time) * 1e9,
                    step=(band, later_fine, step_time))
    spice.run(deck, folder, name=f"dco_step_b{band}_f{fine}_{later_fine}")
    record = Path(folder) / "ck.dat"
    data = measure.read_wrdata(record, DCO_VECTORS)
    rising = measure.edges(data["time"], data["v(ck)"], supply() / 2)
    tau, _, stepped = measure.step_time_constant(rising[rising > ENABLE_TIME + 28e-9], step_time)
    return {"record": record, "tau": tau, "stepped_ghz": stepped / 1e9}


def dco_staircase(codes, folder, settle=30e-9, dwell=25e-9, measure_last=10e-9, pattern=PATTERN):
    """The DCO's figures at each (band, fine) of codes, held one after another in one run.

    The first code is held for settle + measure_last after the enable edge,
    every later one for dwell, and each is measured over its last measure_last.
    """
    codes = list(codes)
    starts = [0.0] + [settle + measure_last + index * dwell for index in range(len(codes) - 1)]
    stop = starts[-1] + (dwell if len(codes) > 1 else settle + measure_last)
    schedule = [(start, band, fine) for start, (band, fine) in zip(starts[1:], codes[1:])]
    deck = dco_deck(*codes[0], settle_ns=settle * 1e9, window_ns=(stop - settle) * 1e9, schedule=schedule)
    name = "staircase_" + "_".join(f"b{band}f{fine}" for band, fine in codes[:2])
    spice.run(deck, folder, name=name)
    ends = starts[1:] + [stop]
    return {code: window_average(Path(folder) / "ck.dat", (end - measure_last, end),
                                 f"dco band {code[0]} fine {code[1]}", pattern)
            for code, end in zip(codes, ends)}
