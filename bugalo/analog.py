import os
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import code_map, measure, spice

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BANDS = code_map.TOP_BAND
CELLS = code_map.DAC_CELLS
FINE_BITS = code_map.FINE_LINES
BASE_CODE = code_map.BASE_CODE
BAND_CODE = code_map.BAND_CODE
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"

ROOT = Path(__file__).resolve().parents[1]

# the ring's simulated frequency depends on the largest time step, so every
# deck that runs the ring uses this one
MAX_STEP = "12.5p"
ENABLE_TIME = 1e-9
# the prescaler's Johnson counter loads its clock tap in a pattern of 16
# cycles, and a trace of it reaches the ring through the taps' common input,
# so frequencies near the lock point are taken over whole patterns
PATTERN = 16
DCO_VECTORS = ["v(ck)", "v(xanalog.nbias)", "v(xanalog.iband)", "i(vsupply)"]


def array_index(band, fine):
    return code_map.array_index(band, fine)


def cell_bits(band, fine):
    """Array cells 0 to 503, in band_dac."""
    top = array_index(band, fine)
    return [1 if top > index else 0 for index in range(CELLS)]


def fine_bits(band, fine):
    """Binary cells of the fine code's low bits, then array cells 504 to 518, in dco_core."""
    top = array_index(band, fine)
    binary = [(fine >> index) & 1 for index in range(code_map.BINARY_BITS)]
    return binary + [1 if top > CELLS + index else 0 for index in range(code_map.CORE_CELLS)]


def total_code(band, fine):
    return code_map.total_code(band, fine)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff") from None


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def preamble(title, header=None):
    corner_header, netlist = spice.header_and_netlist()
    header = header or corner_header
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


# element kinds that take an instance's m (ngspice skips V, E and H sources)
M_DEVICES = "xXmMrRcCdD"


class Group(NamedTuple):
    """Array cells that share one line, run as one instance of band_dac's cell."""
    line: str
    cells: tuple


def array_groups(keys, alone=()):
    """band_dac's cells grouped by the waveform of their lines.

    keys holds one hashable key a cell, equal where two lines carry the same
    waveform (a level, or the levels of a schedule). Each run of neighbouring
    cells with one key becomes one group on a line named cellsAtoB, and a
    cell of its own keeps its line cellN. Cells in alone always stay on
    their own.
    """
    keys = list(keys)
    if len(keys) != CELLS:
        raise ValueError(f"array_groups needs one key for each of the {CELLS} array cells, got {len(keys)}")
    alone = set(alone)
    if not alone <= set(range(CELLS)):
        raise ValueError(f"array_groups: no array cell {sorted(alone - set(range(CELLS)))}")
    runs = []
    for index, key in enumerate(keys):
        if index in alone or not runs or runs[-1][0] in alone or keys[runs[-1][0]] != key:
            runs.append([index])
        else:
            runs[-1].append(index)
    return [Group(f"cell{run[0]}" if len(run) == 1 else f"cells{run[0]}to{run[-1]}", tuple(run)) for run in runs]


def grouped_lines(groups):
    """driven_lines() with the array cells' lines replaced by the groups' lines."""
    return [group.line for group in groups] + driven_lines()[CELLS:]


def grouped_levels(levels, groups):
    """A level a line, as from code_levels, moved onto the groups' lines."""
    moved = {}
    for group in groups:
        values = {levels[f"cell{index}"] for index in group.cells}
        if len(values) != 1:
            raise ValueError(f"the cells of {group.line} are not at one level")
        moved[group.line] = values.pop()
    moved.update((node, level) for node, level in levels.items() if not node.startswith("cell"))
    return moved


def read_subcircuit(text, name):
    """Ports and body lines of subcircuit name, continuations joined and comments dropped."""
    header, body = None, []
    for line in text.replace("\n+", " ").splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if header is None:
            if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name:
                header = tokens[2:]
        elif tokens[0].lower() == ".ends":
            return header, body
        else:
            body.append(" ".join(tokens))
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def instance_nodes(tokens):
    """An instance line's nodes and model, without its name and parameters."""
    return [token for token in tokens[1:] if "=" not in token]


def grouped_dac(groups, netlist_text=None):
    """Subcircuit band_dac_grouped: band_dac with one instance of its array cell a group.

    band_dac's own devices and loads are read from the sign-off netlist
    ($SIGNOFF_NETLIST) as they stand, and each group's instance is the line
    of its first cell with that cell's line moved onto the group's and m set
    to the group's size. Its ports are the groups' lines, then band_dac's
    ports after the cells (nbias iband vdd vss).
    """
    if netlist_text is None:
        netlist_text = spice.header_and_netlist()[1].read_text()
    ports, body = read_subcircuit(netlist_text, "band_dac")
    cell_ports = [f"cell{index}" for index in range(CELLS)]
    if ports[:CELLS] != cell_ports:
        raise ValueError(f"band_dac's first {CELLS} ports are not cell0 to cell{CELLS - 1}")
    covered = sorted(index for group in groups for index in group.cells)
    if covered != list(range(CELLS)):
        raise ValueError("the groups do not hold every array cell exactly once")

    # each cell must be one instance, wired like every other but for its line
    owner = {port: index for index, port in enumerate(cell_ports)}
    shared, cells = [], {}
    for line in body:
        tokens = line.split()
        touched = {owner[node] for node in instance_nodes(tokens) if node in owner}
        if len(touched) > 1 or touched & set(cells):
            raise ValueError(f"band_dac: {tokens[0]} is not one cell's only line, the array cannot be grouped")
        if touched:
            cells[touched.pop()] = tokens
        else:
            shared.append(line)
    if sorted(cells) != list(range(CELLS)):
        raise ValueError("band_dac: some array cells have no line of their own")
    pattern = {" ".join("LINE" if token == f"cell{index}" else token for token in tokens[1:])
               for index, tokens in cells.items()}
    if len(pattern) != 1:
        raise ValueError("band_dac's array cells are not wired alike, the array cannot be grouped")
    model = instance_nodes(cells[0])[-1]
    for line in read_subcircuit(netlist_text, model)[1]:
        if line[0] not in M_DEVICES:
            raise ValueError(f"{model}: {line.split()[0]} does not take m, the array cannot be grouped")

    lines = [f".subckt band_dac_grouped {' '.join(group.line for group in groups)} {' '.join(ports[CELLS:])}"]
    lines += shared
    for group in groups:
        tokens = cells[group.cells[0]]
        if len(group.cells) == 1:
            lines.append(" ".join(tokens))
            continue
        count = len(group.cells)
        fields = [tokens[0][0] + group.line]
        for token in tokens[1:]:
            if token == f"cell{group.cells[0]}":
                token = group.line
            elif token.lower().startswith("m="):
                count *= int(token[2:])
                continue
            fields.append(token)
        lines.append(" ".join(fields) + f" m={count}")
    lines.append(".ends band_dac_grouped")
    return "\n".join(lines) + "\n"


def grouped_top(groups, top_text=None, name="bugalo_analog", netlist_text=None):
    """The analog top's subcircuit name with band_dac grouped, as subcircuit NAME_grouped.

    top_text is the top's text, circuits/bugalo_analog.spice unless given,
    so a rewritten top (such as one with a supply port a block) can be
    grouped too. The top's ports that fed band_dac's cells give way to the
    groups' lines, and everything else stays as written. Returns the text of
    band_dac_grouped and NAME_grouped.
    """
    if top_text is None:
        top_text = (ROOT / "circuits" / "bugalo_analog.spice").read_text()
    ports, body = read_subcircuit(top_text, name)
    dacs = [index for index, line in enumerate(body)
            if line[0] in "xX" and instance_nodes(line.split())[-1] == "band_dac"]
    if len(dacs) != 1:
        raise ValueError(f"{name} holds {len(dacs)} instances of band_dac, not one")
    tokens = body[dacs[0]].split()
    nodes = instance_nodes(tokens)
    fed = nodes[:CELLS]
    if not set(fed) <= set(ports):
        raise ValueError(f"{name}: band_dac's cell lines are not all ports")
    for index, line in enumerate(body):
        if index != dacs[0] and set(line.split()[1:]) & set(fed):
            raise ValueError(f"{name}: {line.split()[0]} shares a cell line with band_dac")
    where = min(ports.index(node) for node in fed)
    kept = [port for port in ports if port not in fed]
    header = kept[:where] + [group.line for group in groups] + kept[where:]
    dac = [tokens[0]] + [group.line for group in groups] + nodes[CELLS:-1] + ["band_dac_grouped"]
    lines = [f".subckt {name}_grouped " + " ".join(header)]
    lines += [" ".join(dac) if index == dacs[0] else line for index, line in enumerate(body)]
    lines.append(f".ends {name}_grouped")
    return grouped_dac(groups, netlist_text) + "\n".join(lines) + "\n"


# dco_core's clock taps: ck to the clock buffer, ck_div to the divider and
# ck_pre to the prescaler, each with its top-level wire estimate
TAPS = ("ck", "ck_div", "ck_pre")
TAP_WIRE = 5e-15

# a deck's pins form puts each block's ck pins on its own tap as one
# capacitor, the positive charge that they drew a cycle over the supply in
# the ring deck's blocks form (divider in reset, prescaler running) at tt,
# 27 C and code 15424 (ring_loads.pins_ff)
TAP_PINS = {"ck_div": 46.7e-15, "ck_pre": 45.2e-15}
LOADS = ("blocks", "pins")
PIN_BLOCKS = {"divider": "ck_div", "prescaler": "ck_pre"}


def pins_top(top_text=None, name="bugalo_analog"):
    """The analog top as subcircuit NAME_pins: the divider and the prescaler give way to their ck pins.

    Each tap carries its block's TAP_PINS in its place, fb is held low as the
    divider holds it in reset, and the prescaler's phases sit at ground.
    Everything else stays as written, so the result can be grouped with
    grouped_top.
    """
    if top_text is None:
        top_text = (ROOT / "circuits" / "bugalo_analog.spice").read_text()
    ports, body = read_subcircuit(top_text, name)
    dropped = [line for line in body if line[0] in "xX" and instance_nodes(line.split())[-1] in PIN_BLOCKS]
    if sorted(instance_nodes(line.split())[-1] for line in dropped) != sorted(PIN_BLOCKS):
        raise ValueError(f"{name} does not hold one divider and one prescaler")
    for line in dropped:
        nodes = instance_nodes(line.split())
        if nodes[0] != PIN_BLOCKS[nodes[-1]]:
            raise ValueError(f"{name}: the {nodes[-1]} is clocked from {nodes[0]}, not {PIN_BLOCKS[nodes[-1]]}")
    ground = instance_nodes(dropped[0].split())[-2]
    kept = [line for line in body if line not in dropped]
    kept += [f"c{tap}_pins {tap} {ground} {capacitance * 1e15:g}f" for tap, capacitance in TAP_PINS.items()]
    kept += [f"vfb_pins fb {ground} 0"]
    kept += [f"v{node}_pins {node} {ground} 0" for node in node_list("ph", 8).split()]
    return "\n".join([f".subckt {name}_pins " + " ".join(ports)] + kept + [f".ends {name}_pins"]) + "\n"


def scaled_kit_cell(name, size, library=None):
    """A subcircuit NAME_mSIZE of SIZE kit cells in parallel, read from the kit's netlist.

    An m on an instance of a kit cell leaves its devices at one cell's
    strength in ngspice 45: an inverter instanced with m=4 drew one
    inverter's current at an operating point, in a deck where band_dac_cell
    with m=4 drew four cells'. Every device line here carries m itself.
    """
    library = Path(KIT_CELLS if library is None else library)
    ports, body = read_subcircuit(library.read_text(), name)
    lines = [f".subckt {name}_m{size} " + " ".join(ports)]
    for line in body:
        tokens = line.split()
        if tokens[0][0] not in "xXmM" or any(token.lower().startswith("m=") for token in tokens):
            raise ValueError(f"{name} holds a line that cannot be scaled by m: {line}")
        lines.append(f"{line} m={size}")
    lines.append(f".ends {name}_m{size}")
    return lines


def analog_top(driven=None, groups=None, define=True, loads="blocks"):
    """The whole analog side with its kit drivers, receivers and loads, shared by every deck.

    Each driven line X comes from a kit inverter whose input is X_a, and each
    received line X goes into a kit inverter whose output is X_cell.

    With groups (from array_groups) band_dac runs grouped: the instance is of
    bugalo_analog_grouped, the groups' lines take the place of cell0 to
    cell503, the default driven lines follow the groups (grouped_lines), and
    a group's kit driver is scaled_kit_cell of its size. The grouped subcircuits are
    defined inline unless define is False, for a caller that groups a
    rewritten top of its own with grouped_top (the power bench's split top,
    for example: grouped_top(groups, split_text, "bugalo_analog_split")).
    loads="pins" instances pins_top's bugalo_analog_pins instead, defined
    inline, and receives no prescaler phases.
    """
    if loads not in LOADS:
        raise ValueError(f"analog top loads {loads!r} are not one of {LOADS}")
    sizes = {group.line: len(group.cells) for group in groups or ()}
    if driven is None:
        driven = driven_lines() if groups is None else grouped_lines(groups)
    name = "bugalo_analog_pins" if loads == "pins" else "bugalo_analog"
    top_text = pins_top() if loads == "pins" else None
    lines = []
    if define and groups is not None:
        lines = grouped_top(groups, top_text, name).splitlines()
    elif loads == "pins":
        lines = top_text.splitlines()
    scaled = sorted({sizes[node] for node in driven if sizes.get(node, 1) > 1})
    for size in scaled:
        lines += scaled_kit_cell(KIT_INVERTER, size)
    for node in driven:
        cell = f"{KIT_INVERTER}_m{sizes[node]}" if sizes.get(node, 1) > 1 else KIT_INVERTER
        lines.append(f"xout_{node} {node}_a 0 0 vpwr vpwr {node} {cell}")
    received = [node for node in RECEIVED_LINES if loads == "blocks" or not node.startswith("ph")]
    lines += [f"xin_{node} {node} 0 0 vpwr vpwr {node}_cell {KIT_INVERTER}" for node in received]
    cells = node_list("cell", CELLS) if groups is None else " ".join(group.line for group in groups)
    lines += [
        "xanalog ref " + cells + " " + node_list("fine", FINE_BITS)
        + " bias_en dco_en presc_en div_rst n0 n1 dec fb " + node_list("ph", 8)
        + " ck clk_out vpwr 0 " + (name if groups is None else f"{name}_grouped"),
        "clink clk_out 0 0.5p",
    ]
    return lines


def code_levels(band, fine, ratio=10):
    return dict(zip(driven_lines(), cell_bits(band, fine) + fine_bits(band, fine) + [1, 1, 1, 1]
                    + [(ratio - 8) & 1, (ratio - 8) >> 1]))


def code_changes(band, fine, ratio=10, step=None, schedule=()):
    """The levels of every driven line at the start and after each change, with the changes' times."""
    changes = [(step[2], step[0], step[1])] if step else list(schedule)
    levels = [code_levels(band, fine, ratio)] + [code_levels(b, f, ratio) for _, b, f in changes]
    return [time for time, _, _ in changes], levels


def schedule_groups(band, fine, step=None, schedule=()):
    """Array groups of a dco deck: cells whose lines follow one waveform over the schedule share an instance."""
    _, levels = code_changes(band, fine, step=step, schedule=schedule)
    return array_groups([tuple(level[f"cell{index}"] for level in levels) for index in range(CELLS)])


def static_drive(band, fine, ratio=10, step=None, schedule=(), groups=None, release=None):
    """Codes with bias and prescaler on and divider in reset, and the ring started by an edge.

    The code lines come straight from sources, which at DC gives the levels
    of the kit drivers in the loop deck at a fraction of the cost. step is
    one (band, fine, time) change; schedule is a list of (time, band, fine).
    With groups, each group's line takes one source. With release, div_rst
    falls at that time and the divider divides by ratio from then on.
    """
    times, levels = code_changes(band, fine, ratio, step, schedule)
    if groups is not None:
        levels = [grouped_levels(level, groups) for level in levels]
    lines = []
    if release is not None:
        if release <= ENABLE_TIME:
            raise ValueError(f"the divider's release at {release * 1e9:.3f} ns comes before the ring's enable")
        lines.append(f"vdiv_rst div_rst 0 pwl(0 {{vdd}} {release * 1e9:.3f}n {{vdd}} {release * 1e9 + 0.05:.3f}n 0)")
    for node in levels[0]:
        if node == "dco_en" or (node == "div_rst" and release is not None):
            continue
        if all(level[node] == levels[0][node] for level in levels):
            lines.append(f"v{node} {node} 0 {{vdd*{levels[0][node]}}}")
            continue
        points = [f"0 {{vdd*{levels[0][node]}}}"]
        for time, before, after in zip(times, levels, levels[1:]):
            if before[node] != after[node]:
                points.append(f"{time * 1e9:.3f}n {{vdd*{before[node]}}} {time * 1e9 + 0.05:.3f}n {{vdd*{after[node]}}}")
        lines.append(f"v{node} {node} 0 pwl(" + " ".join(points) + ")")
    lines.append(f"vdco_en_a dco_en_a 0 pwl(0 {{vdd}} {ENABLE_TIME * 1e9:.3f}n {{vdd}} "
                 f"{ENABLE_TIME * 1e9 + 0.05:.3f}n 0)")
    lines += ["vref_source ref_source 0 0", "rref ref_source ref 50", "vrst_n rst_n 0 {vdd}"]
    return lines


def dco_deck(band, fine, settle_ns=30.0, window_ns=20.0, max_step=MAX_STEP, step=None, schedule=(), grouped=True,
             loads="blocks", ratio=10, release=None, vectors=DCO_VECTORS, header=None):
    """The dco characterisation deck; grouped=False keeps every array cell on its own line.

    loads="pins" puts the divider's and prescaler's ck pins on their taps
    (pins_top). With release (blocks only), the divider divides by ratio
    from that time on (static_drive). ck.dat holds vectors. header replaces
    the corner's ($SIGNOFF_HEADER), as at a crossing.
    """
    if release is not None and loads != "blocks":
        raise ValueError("only the blocks form has a divider to release")
    stop_ns = settle_ns + window_ns
    groups = schedule_groups(band, fine, step, schedule) if grouped else None
    lines = preamble(f"dco characterisation band {band} fine {fine}", header)
    lines += static_drive(band, fine, ratio, step=step, schedule=schedule, groups=groups, release=release)
    lines += analog_top(driven=["dco_en"], groups=groups, loads=loads)
    lines += [
        ".save " + " ".join(vectors),
        f".tran {max_step} {stop_ns}n 0 {max_step}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata ck.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_average(data_path, window, label, pattern=PATTERN, vdd=None):
    """The DCO's figures over a window of a dco deck's record, frequency over whole patterns.

    vdd replaces the corner's supply ($SIGNOFF_VDD), as at a crossing.
    """
    vdd = supply() if vdd is None else vdd
    data = measure.read_wrdata(data_path, DCO_VECTORS)
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    swing = np.ptp(data["v(ck)"][inside])
    if swing < vdd / 2:
        raise spice.SimulationError(f"{label}: ck swings only {swing:.3f} V, the ring does not run")
    rising = measure.edges(time, data["v(ck)"], vdd / 2)
    try:
        frequency = measure.mean_frequency(rising, window, pattern)
    except ValueError as error:
        raise spice.SimulationError(f"{label}: {error} in {data_path}") from None
    return {"frequency_ghz": frequency / 1e9,
            "power_mw": -measure.time_mean(time, data["i(vsupply)"], window) * vdd * 1e3,
            "nbias": measure.time_mean(time, data["v(xanalog.nbias)"], window),
            "iband": measure.time_mean(time, data["v(xanalog.iband)"], window)}


def first_edge(data_path):
    data = measure.read_wrdata(data_path, DCO_VECTORS)
    rising = measure.edges(data["time"], data["v(ck)"], supply() / 2)
    if rising.size == 0:
        raise spice.SimulationError(f"the ring never started in {data_path}")
    return float(rising[0])


def dco_step(band, fine, later_fine, step_time, stop, folder, grouped=True):
    """A fine-code step at step_time: the record, the step's time constant and the frequency it settles to."""
    deck = dco_deck(band, fine, settle_ns=step_time * 1e9, window_ns=(stop - step_time) * 1e9,
                    step=(band, later_fine, step_time), grouped=grouped)
    spice.run(deck, folder, name=f"dco_step_b{band}_f{fine}_{later_fine}")
    record = Path(folder) / "ck.dat"
    data = measure.read_wrdata(record, DCO_VECTORS)
    rising = measure.edges(data["time"], data["v(ck)"], supply() / 2)
    tau, _, stepped = measure.step_time_constant(rising[rising > ENABLE_TIME + 28e-9], step_time)
    return {"record": record, "tau": tau, "stepped_ghz": stepped / 1e9}


def dco_staircase(codes, folder, settle=30e-9, dwell=25e-9, measure_last=10e-9, pattern=PATTERN, grouped=True,
                  loads="blocks", header=None, vdd=None):
    """The DCO's figures at each (band, fine) of codes, held one after another in one run.

    The first code is held for settle + measure_last after the enable edge,
    every later one for dwell, and each is measured over its last measure_last.
    header and vdd replace the corner's, as at a crossing.
    """
    codes = list(codes)
    starts = [0.0] + [settle + measure_last + index * dwell for index in range(len(codes) - 1)]
    stop = starts[-1] + (dwell if len(codes) > 1 else settle + measure_last)
    schedule = [(start, band, fine) for start, (band, fine) in zip(starts[1:], codes[1:])]
    deck = dco_deck(*codes[0], settle_ns=settle * 1e9, window_ns=(stop - settle) * 1e9, schedule=schedule,
                    grouped=grouped, loads=loads, header=header)
    name = "staircase_" + "_".join(f"b{band}f{fine}" for band, fine in codes[:2])
    spice.run(deck, folder, name=name)
    ends = starts[1:] + [stop]
    return {code: window_average(Path(folder) / "ck.dat", (end - measure_last, end),
                                 f"dco band {code[0]} fine {code[1]}", pattern, vdd)
            for code, end in zip(codes, ends)}
