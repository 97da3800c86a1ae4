import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, code_map, dco_bench, loop_bench, measure, spice

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIRECTORY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
SYNTHESIS = ROOT / "flow" / "synth.tcl"
LIBERTY = CELLS_DIRECTORY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
# each output drives one kit inverter on the analog side
OUTPUT_LOAD_PF = 0.0023
TOP = "bugalo_ctrl"
PREFIX = "sky130_fd_sc_hd__"
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
KIT_NETLIST = analog.KIT_CELLS
KIT_DRIVER = "sky130_fd_sc_hd__buf_2"
WORKERS = 2

# stimulus: ref rises at 1 ns, dec moves on ref's falling edge, the prescaler
# phases step 1 ns apart from 0.5 ns; 80 ns holds a whole number of
# reference, prescaler and dec periods, so a run started at any multiple of
# it sees the same waveforms as the gate-level run
REFERENCE_PERIOD = 10e-9
REFERENCE_DELAY = 1e-9
PRESCALER_PERIOD = 16e-9
PRESCALER_DELAY = 0.5e-9
DEC_PATTERN = (1, 1, 0, 0)
TRACE_PERIOD = 80e-9
EDGE = 50e-12
# whole reference and prescaler periods after the first clock edges
QUIET_WINDOW = (16e-9, 96e-9)
LOGIC_STEP = "20p"
TRANSISTOR_TIMEOUT = 6 * 3600
CYCLES = 20
SETTLE_CYCLES = 2
RATIO = 10
TARGET_GHZ = 1.0
FREQUENCY_TOLERANCE = 0.01
POWER_WAIT = 16
LOCK_LIMIT = 20e-6
LOCKED_BEFORE_WINDOW = 3

# characterisation: the search starts at the calibration's search band at
# tt, and each wrong guess costs two more dco decks
START_BAND = 11
BAND_TRIES = 4

# analog: the ring settles within 30 ns of its enable edge
ANALOG_SETTLE = 30e-9
ANALOG_WINDOW = 20e-9

INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
PORT = re.compile(r"^\s*(input|output)\s+(\[\d+:\d+\]\s*)?(\\\S+|\w+)\s*;", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+|\w+)\s*=\s*(\\\S+|\w+|\d+'[bh][01])\s*;", re.MULTILINE)
STATISTIC = re.compile(r"^\s*(\d+)\s+\S+\s+(sky130_fd_sc_hd__\w+)\s*$", re.MULTILINE)


class Netlist:
    """A flat mapped netlist: ports in order, cell instances and net aliases."""

    def __init__(self, ports, instances, aliases):
        self.ports = ports
        self.instances = instances
        self.aliases = aliases

    def net(self, name):
        while name in self.aliases:
            name = self.aliases[name]
        return name

    def flops(self):
        return [instance for instance in self.instances if is_flop(instance[0])]


def is_flop(cell):
    return cell.startswith(PREFIX + "df")


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def read_netlist(text):
    """Ports, instances and aliases of a `write_verilog -noattr -noexpr` netlist, bit-split ports."""
    body = text.split(f"module {TOP}", 1)
    if len(body) != 2:
        raise ValueError(f"no module {TOP} in the netlist")
    body = body[1].split("endmodule", 1)[0]
    declarations = PORT.findall(body)
    ports = [(unescape(name), direction) for direction, width, name in declarations]
    if not ports or any(width for _, width, _ in declarations):
        raise ValueError(f"module {TOP} has no scalar ports; synthesise with splitnets -ports")

    aliases = {}
    port_names = {name for name, _ in ports}
    for left, right in ASSIGN.findall(body):
        left, right = unescape(left), unescape(right)
        if "'" in right:
            raise ValueError(f"constant assignment to {left}; map constants to tie cells")
        # a port keeps its own name, so the inner net is the alias
        if right in port_names and left not in port_names:
            left, right = right, left
        aliases[right] = left

    instances = []
    for cell, name, connections in INSTANCE.findall(body):
        if not cell.startswith(PREFIX):
            continue
        pins = {pin: unescape(net) for pin, net in CONNECTION.findall(connections)}
        instances.append((cell, unescape(name), pins))
    if not instances:
        raise ValueError(f"module {TOP} has no {PREFIX} cells")
    return Netlist(ports, instances, aliases)


def kit_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def spice_subckt(netlist, ports):
    """The netlist as one SPICE subcircuit on the kit's cells, with rails vpwr and vgnd."""
    names = {}

    def spice_node(net):
        net = netlist.net(net)
        name = node(net)
        if names.setdefault(name, net) != net:
            raise ValueError(f"nets {names[name]} and {net} both map to SPICE node {name}")
        return name

    port_nodes = [spice_node(name) for name, _ in netlist.ports]
    lines = [f".subckt {TOP} " + " ".join(port_nodes) + " vpwr vgnd"]
    for cell, name, pins in netlist.instances:
        if cell not in ports:
            raise ValueError(f"{cell} ({name}) is not in the kit's cell netlist")
        nodes = []
        for pin in ports[cell]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin in pins:
                nodes.append(spice_node(pins[pin]))
            else:
                # unconnected outputs (the tie cell's other side) get their own node
                nodes.append(f"open_{node(name)}_{pin.lower()}")
        lines.append(f"x{node(name)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def buses(names):
    """Bus widths of bit-split port names, scalars as width 0."""
    widths = {}
    for name in names:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        base, index = (match.group(1), int(match.group(2)) + 1) if match else (name, 0)
        widths[base] = max(widths.get(base, 0), index)
    return widths


def escaped(name):
    return name if re.fullmatch(r"[A-Za-z_]\w*", name) else f"\\{name} "


def ps(seconds):
    return int(round(seconds * 1e12))


def trace_bench(netlist, band, fine, kp):
    """Gate-level testbench: reset, register writes, a preset start and the limit cycle until lock.

    From the first trace period boundary after lock it dumps every cell pin
    for CYCLES reference cycles, and it writes the time of that boundary and
    each flop's output and clock there.
    """
    inputs = [name for name, direction in netlist.ports if direction == "input"]
    outputs = [name for name, direction in netlist.ports if direction == "output"]
    lines = ["`timescale 1ps/1ps", "module power_trace;"]
    for base, width in buses(inputs).items():
        lines.append(f"    reg {f'[{width - 1}:0] ' if width else ''}{base} = 0;")
    for base, width in buses(outputs).items():
        lines.append(f"    wire {f'[{width - 1}:0] ' if width else ''}{base};")
    lines.append(f"    {TOP} dut (")
    lines.append(",\n".join(f"        .{escaped(name)}({name})" for name in inputs + outputs))
    lines.append("    );")

    half = ps(REFERENCE_PERIOD / 2)
    lines += [
        "    integer cycle = 0;",
        "    integer start;",
        "    integer file;",
        f"    initial begin #{ps(REFERENCE_DELAY)}; forever begin ref_clk = 1; #{half}; ref_clk = 0; #{half}; end end",
        f"    initial begin #{ps(REFERENCE_DELAY) + half}; forever begin",
        f"        dec = cycle % {len(DEC_PATTERN)} < {DEC_PATTERN.count(1)}; cycle = cycle + 1; #{2 * half};",
        "    end end",
    ]
    for index in range(8):
        delay = ps(PRESCALER_DELAY + index * PRESCALER_PERIOD / 16)
        lines.append(f"    initial begin #{delay}; forever begin ph[{index}] = 1; #{ps(PRESCALER_PERIOD / 2)}; "
                     f"ph[{index}] = 0; #{ps(PRESCALER_PERIOD / 2)}; end end")

    writes = [(0x04, band), (0x05, fine), (0x06, kp), (0x07, POWER_WAIT), (0x00, 0b11)]
    lines += [
        "    task write(input [5:0] address, input [15:0] data);",
        "        begin",
        "            @(negedge ref_clk); paddr = address; pwdata = data; pwrite = 1; psel = 1;",
        "            @(negedge ref_clk); penable = 1;",
        "            @(negedge ref_clk); psel = 0; penable = 0; pwrite = 0; paddr = 0; pwdata = 0;",
        "        end",
        "    endtask",
        "    initial begin",
        f"        #{ps(2.5 * REFERENCE_PERIOD)}; rst_n = 1;",
        "        repeat (3) @(posedge ref_clk);",
        *(f"        write(6'h{address:02x}, 16'd{data});" for address, data in writes),
        "        fork : locking",
        "            wait (lock === 1'b1) disable locking;",
        f"            begin #{ps(LOCK_LIMIT)}; $display(\"trace: no lock within {LOCK_LIMIT * 1e6:g} us\"); "
        "$finish; end",
        "        join",
        f"        repeat ({LOCKED_BEFORE_WINDOW}) @(posedge ref_clk);",
        f"        start = ($time / {ps(TRACE_PERIOD)} + 1) * {ps(TRACE_PERIOD)};",
        "        #(start - $time);",
        "        file = $fopen(\"state.txt\");",
        "        $fdisplay(file, \"start %0d\", start);",
        "        $fdisplay(file, \"lock %b\", lock);",
    ]
    for cell, name, pins in netlist.flops():
        clock = "CLK_N" if "CLK_N" in pins else "CLK"
        lines.append(f"        $fdisplay(file, \"{name} %b %b\", dut.{escaped(name)}.Q, dut.{escaped(name)}.{clock});")
    lines += [
        "        $fclose(file);",
        "        $dumpfile(\"window.vcd\");",
        "        $dumpvars(2, dut);",
        f"        #{ps(CYCLES * REFERENCE_PERIOD)};",
        "        $display(\"trace: lock %b after the window\", lock);",
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def read_states(text, netlist):
    """Start time in seconds and {flop: (q, clock)} from the gate-level run's dump."""
    start = None
    states = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "start" and len(fields) == 2:
            start = int(fields[1]) * 1e-12
        elif fields[0] == "lock" and len(fields) == 2:
            if fields[1] != "1":
                raise ValueError(f"the logic is not in lock at the start of the window (lock = {fields[1]})")
        elif len(fields) == 3 and fields[1] in ("0", "1") and fields[2] in ("0", "1"):
            states[fields[0]] = (int(fields[1]), int(fields[2]))
        else:
            raise ValueError(f"state dump line {number} is not understood: {line!r}")
    if start is None:
        raise ValueError("the state dump gives no start time")
    missing = [name for _, name, _ in netlist.flops() if name not in states]
    if missing:
        raise ValueError(f"the state dump misses {len(missing)} flops, first {missing[0]}")
    return start, states


def internal_nodes(text, cell):
    """Nodes of a kit cell that are not its ports, in order of first use."""
    lines = text.replace("\n+", " ").splitlines()
    inside = False
    ports = []
    nodes = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
            ports = fields[2:]
        elif inside and fields[0].lower() == ".ends":
            break
        elif inside and fields[0][0] in "Xx":
            for name in fields[1:5]:
                if name not in ports and name not in nodes:
                    nodes.append(name)
    if not inside:
        raise ValueError(f"{cell} is not in the kit's cell netlist")
    return nodes


# flop sampling: (time, q, clock level for a rising-edge flop)
FLOP_SAMPLES = [(2.5e-9, 1, 1), (4.2e-9, 1, 0), (6.5e-9, 0, 1), (8.5e-9, 0, 0)]


def flop_deck(header, cells, ports, nodes):
    """Each flop type clocks in a 1 and then a 0, with its clock at both levels after each."""
    lines = ["flop states for the logic preload", f".include {header}", f".include {KIT_NETLIST}",
             "vsupply vpwr 0 {vdd}",
             "vd d 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)",
             "vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)",
             "vclk_n clk_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd})"]
    saved = []
    for cell in cells:
        instance = f"x{cell[len(PREFIX):]}"
        pins = []
        for pin in ports[cell]:
            if pin in RAILS:
                pins.append("vpwr" if RAILS[pin] == "vpwr" else "0")
            elif pin in ("CLK", "CLK_N", "D"):
                pins.append(pin.lower())
            elif pin == "Q":
                pins.append(f"q_{instance}")
            elif pin in ("RESET_B", "SET_B"):
                pins.append("vpwr")
            else:
                raise ValueError(f"{cell} has pin {pin}, which the preload does not know")
        lines.append(f"{instance} " + " ".join(pins) + f" {cell}")
        saved += [f"v(q_{instance})"] + [f"v({instance}.{name})" for name in nodes[cell]]
    lines += [".tran 10p 9n", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata flops.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def flop_levels(data, cells, ports, nodes, supply):
    """{(cell, q, clock): {node: volts}} from the flop run, Q included as node "Q"."""
    levels = {}
    for cell in cells:
        instance = f"x{cell[len(PREFIX):]}"
        falling = "CLK_N" in ports[cell]
        for time, q, clock in FLOP_SAMPLES:
            if falling:
                clock = 1 - clock
            values = {"Q": float(np.interp(time, data["time"], data[f"v(q_{instance})"]))}
            if abs(values["Q"] - q * supply) > 0.1 * supply:
                raise spice.SimulationError(f"{cell} holds Q at {values['Q']:.3f} V where {q} was clocked in")
            # floating nodes between off devices are left to the operating point
            for name in nodes[cell]:
                volts = float(np.interp(time, data["time"], data[f"v({instance}.{name})"]))
                if min(abs(volts), abs(volts - supply)) < 0.1 * supply:
                    values[name] = round(volts / supply) * supply
            levels[(cell, q, clock)] = values
    return levels


def split_top(text):
    """The analog top with one supply port per block instance, named bugalo_analog_split.

    Returns the subcircuit text and the instance names in port order; any
    other use of the supply stays on the port named supply.
    """
    lines = text.replace("\n+", " ").splitlines()
    header = None
    body = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "bugalo_analog":
            header = fields
        elif header is not None and fields[0].lower() == ".ends":
            break
        elif header is not None:
            body.append(fields)
    if header is None:
        raise ValueError("no subcircuit bugalo_analog in the analog top")
    if "supply" not in header:
        raise ValueError("the analog top has no port named supply")

    instances = []
    rewritten = []
    for fields in body:
        if fields[0][0] in "Xx" and "supply" in fields[1:-1]:
            instances.append(fields[0])
            fields = [fields[0]] + [f"supply_{fields[0]}" if name == "supply" else name
                                    for name in fields[1:-1]] + [fields[-1]]
        rewritten.append(" ".join(fields))
    if not instances:
        raise ValueError("no block of the analog top uses the supply")
    ports = header[2:]
    where = ports.index("supply")
    ports = ports[:where + 1] + [f"supply_{name}" for name in instances] + ports[where + 1:]
    subckt = [".subckt bugalo_analog_split " + " ".join(ports)] + rewritten + [".ends bugalo_analog_split"]
    return "\n".join(subckt) + "\n", instances


def analog_deck(band, fine, top_text, settle=ANALOG_SETTLE, window=ANALOG_WINDOW, grouped=True, netlist_text=None):
    """The analog side in lock: codes held, divider at N = 10, prescaler on, ref through 50 ohm.

    With grouped, band_dac's cells that are on run as one instance and those
    that are off as another, each behind one kit driver of that size.
    """
    split, instances = split_top(top_text)
    levels = analog.code_levels(band, fine, RATIO)
    levels["div_rst"] = 0
    groups = None
    if grouped:
        groups = analog.array_groups([levels[f"cell{index}"] for index in range(analog.CELLS)])
        levels = analog.grouped_levels(levels, groups)
        split = analog.grouped_top(groups, split, "bugalo_analog_split", netlist_text)
    stop = settle + window
    lines = analog.preamble(f"power of the analog side at band {band} fine {fine}")
    lines += split.splitlines()

    # the kit drivers invert, so their inputs take the complement
    for name, level in levels.items():
        if name != "dco_en":
            lines.append(f"v{name}_a {name}_a 0 {{vdd*{1 - level}}}")
    enable = analog.ENABLE_TIME * 1e9
    lines.append(f"vdco_en_a dco_en_a 0 pwl(0 {{vdd}} {enable:.3f}n {{vdd}} {enable + 0.05:.3f}n 0)")
    lines += [
        f"vref_source ref_source 0 pulse(0 {{vdd}} {REFERENCE_DELAY * 1e9:g}n 50p 50p "
        f"{REFERENCE_PERIOD / 2 * 1e9 - 0.05:g}n {REFERENCE_PERIOD * 1e9:g}n)",
        "rref ref_source ref 50",
        "vrst_n rst_n 0 {vdd}",
    ]
    top = analog.analog_top(groups=groups, define=False)
    name = "bugalo_analog" if groups is None else "bugalo_analog_grouped"
    if not top[-2].endswith(f" {name}"):
        raise ValueError(f"analog_top() no longer ends in the {name} instance")
    ports = top[-2][:-len(f" {name}")].split()
    where = ports.index("vpwr")
    ports = ports[:where + 1] + [f"supply_{instance}" for instance in instances] + ports[where + 1:]
    top[-2] = " ".join(ports) + (" bugalo_analog_split" if groups is None else " bugalo_analog_split_grouped")
    lines += top
    lines += [f"vmeter_{instance} vpwr supply_{instance} 0" for instance in instances]

    meters = ["i(vsupply)"] + [f"i(vmeter_{name})" for name in instances]
    lines += [
        ".save v(ck) v(fb) " + " ".join(meters),
        f".tran {analog.MAX_STEP} {stop * 1e9:g}n 0 {analog.MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata analog.dat v(ck) v(fb) " + " ".join(meters),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", instances, meters


def supply_power_mw(data, name, start, stop, supply, sign=1):
    """Average power in mW drawn through source name over the window; sign -1 for the supply itself."""
    if name not in data:
        raise ValueError(f"no {name} in the simulation output")
    return sign * measure.time_mean(data["time"], data[name], (start, stop)) * supply * 1e3


def frequency_ghz(time, voltage, start, supply):
    """Mean frequency of the rising crossings of supply/2 after start."""
    voltage = np.asarray(voltage, dtype=float)
    late = np.asarray(time) > start
    if np.ptp(voltage[late]) < supply / 2:
        raise ValueError(f"the clock swings only {np.ptp(voltage[late]):.3f} V after {start:.3e} s")
    rising = measure.edges(time, voltage, supply / 2)
    rising = rising[rising > start]
    if rising.size < 3:
        raise ValueError(f"only {rising.size} rising edges after {start:.3e} s")
    return (rising.size - 1) / (rising[-1] - rising[0]) / 1e9


def cell_counts(text):
    """{cell: count} from Yosys `stat -liberty`, and the flop total."""
    counts = {cell: int(count) for count, cell in STATISTIC.findall(text)}
    if not counts:
        raise ValueError("no cell counts in the synthesis statistics")
    return counts, sum(count for cell, count in counts.items() if is_flop(cell))


def input_source(name):
    """Source of a logic input in the locked trace, as seen from the start of a trace period."""
    period = REFERENCE_PERIOD * 1e9
    edge = EDGE * 1e9
    if name == "ref_clk":
        return f"pulse(0 {{vdd}} {REFERENCE_DELAY * 1e9:g}n {edge:g}n {edge:g}n {period / 2 - edge:g}n {period:g}n)"
    if name == "dec":
        high = DEC_PATTERN.count(1)
        if DEC_PATTERN != (1,) * high + (0,) * (len(DEC_PATTERN) - high):
            raise ValueError(f"dec pattern {DEC_PATTERN} is not one run of ups and one of downs")
        return (f"pulse(0 {{vdd}} {REFERENCE_DELAY * 1e9 + period / 2:g}n {edge:g}n {edge:g}n "
                f"{high * period - edge:g}n {len(DEC_PATTERN) * period:g}n)")
    match = re.fullmatch(r"ph\[(\d)\]", name)
    if match:
        delay = (PRESCALER_DELAY + int(match.group(1)) * PRESCALER_PERIOD / 16) * 1e9
        width = PRESCALER_PERIOD / 2 * 1e9
        return f"pulse(0 {{vdd}} {delay:g}n {edge:g}n {edge:g}n {width - edge:g}n {2 * width:g}n)"
    if name == "rst_n":
        return "{vdd}"
    return "0"


def preload(netlist, states, levels, instance="xlogic"):
    """.ic lines that set every flop's nodes to its state at the start of the window."""
    lines = []
    for cell, name, pins in netlist.flops():
        q, clock = states[name]
        values = levels[(cell, q, clock)]
        for node_name, volts in values.items():
            if node_name == "Q":
                path = f"{instance}.{node(netlist.net(pins['Q']))}"
            else:
                path = f"{instance}.x{node(name)}.{node_name}"
            lines.append(f".ic v({path})={volts:.4f}")
    return lines


def logic_deck(header, subckt_path, netlist, states, levels, stop):
    """The mapped logic on kit cells from its locked state, inputs through kit buffers, outputs into kit inverters.

    Drivers and loads have their own supplies, so vlogic carries the logic alone.
    """
    lines = ["power of the logic netlist in lock", f".include {header}", f".include {KIT_NETLIST}",
             f".include {subckt_path}", ".options method=trap reltol=1e-3 klu",
             "vlogic vpwr 0 {vdd}", "vdrive vdrive 0 {vdd}", "vload vload 0 {vdd}"]
    ports = []
    for name, direction in netlist.ports:
        spice_name = node(name)
        ports.append(spice_name)
        if direction == "input":
            lines.append(f"vsource_{spice_name} source_{spice_name} 0 {input_source(name)}")
            lines.append(f"xdrive_{spice_name} source_{spice_name} 0 0 vdrive vdrive {spice_name} {KIT_DRIVER}")
        elif name.startswith(("prdata", "pready")):
            lines.append(f"cwire_{spice_name} {spice_name} 0 5f")
        else:
            lines.append(f"xload_{spice_name} {spice_name} 0 0 vload vload load_{spice_name} {analog.KIT_INVERTER}")
    lines.append("* wire estimates: 5 fF on each bus output above")
    lines.append("xlogic " + " ".join(ports) + f" vpwr 0 {TOP}")
    lines += preload(netlist, states, levels)
    lines += [
        ".save i(vlogic) v(lock) v(ref_clk)",
        f".tran {LOGIC_STEP} {stop * 1e9:g}n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata logic.dat i(vlogic) v(lock) v(ref_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analog_run(band, fine, folder, supply, top_text):
    """Frequency, fb count check and supply powers of one analog run."""
    deck, instances, meters = analog_deck(band, fine, top_text)
    spice.run(deck, folder, name="analog")
    data = measure.read_wrdata(Path(folder) / "analog.dat", ["v(ck)", "v(fb)"] + meters)
    start, stop = ANALOG_SETTLE, ANALOG_SETTLE + ANALOG_WINDOW
    frequency = frequency_ghz(data["time"], data["v(ck)"], start, supply)
    ratio = divider_ratio(data["time"], data["v(ck)"], data["v(fb)"], analog.ENABLE_TIME + 10e-9, supply)
    if abs(ratio - RATIO) > 0.5:
        raise spice.SimulationError(f"fb runs at ck / {ratio:.2f}, not ck / {RATIO}, in {folder}")
    powers = {"analog_mw": supply_power_mw(data, "i(vsupply)", start, stop, supply, sign=-1)}
    for name, meter in zip(instances, meters[1:]):
        powers[f"{name[1:]}_mw"] = supply_power_mw(data, meter, start, stop, supply)
    powers["interface_mw"] = powers["analog_mw"] - sum(powers[f"{name[1:]}_mw"] for name in instances)
    return frequency, powers


def divider_ratio(time, ck, fb, start, supply):
    """ck rising edges per fb period, over the whole fb periods after start."""
    try:
        fb_edges = measure.edges(time, fb, supply / 2)
    except ValueError:
        fb_edges = np.array([])
    fb_edges = fb_edges[fb_edges > start]
    if fb_edges.size < 2:
        raise ValueError(f"fb has {fb_edges.size} rising edges after {start:.3e} s; the divider does not run")
    ck_edges = measure.edges(time, ck, supply / 2)
    inside = np.count_nonzero((ck_edges >= fb_edges[0]) & (ck_edges < fb_edges[-1]))
    return inside / (fb_edges.size - 1)


def analog_side(folder, supply, band, fine):
    """Supply power of each analog block at the calibrated presets."""
    top_text = (ROOT / "circuits" / "bugalo_analog.spice").read_text()
    frequency, powers = analog_run(band, fine, folder, supply, top_text)
    if abs(frequency / TARGET_GHZ - 1) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"the analog side runs at {frequency:.4f} GHz at band {band} fine {fine}, "
                                    f"more than {FREQUENCY_TOLERANCE:.0%} from {TARGET_GHZ} GHz")
    return frequency, powers


def counted_codes(band):
    """The codes around search band band that the calibration counts: fine GAIN_LOW_CODE and BAND_CODE of both bands."""
    fines = (code_map.GAIN_LOW_CODE, code_map.BAND_CODE)
    return [(b, f) for b in (band, band + 1) for f in fines if b <= analog.BANDS]


def search_band(measured, band, target_ghz):
    """The band the calibration's search keeps (the highest whose fine BAND_CODE runs below target), or the next guess.

    measured maps (band, fine) to (GHz, mW) and holds the counted codes of band.
    Returns (band, found).
    """
    middle = code_map.BAND_CODE
    below = measured[(band, middle)][0] < target_ghz
    above = (band + 1, middle) not in measured or measured[(band + 1, middle)][0] >= target_ghz
    if below and above:
        return band, True
    if not below:
        if band == 0:
            raise spice.SimulationError(f"band 0 at fine {middle} runs above {target_ghz} GHz")
        return band - 1, False
    return band + 1, False


def near_table(folder, codes, measured):
    """dco deck frequencies and powers of the codes not yet in measured, two decks at a time."""
    # every counted code runs within a few percent of the target, so one window serves
    window = loop_bench.near_window(TARGET_GHZ)

    def one(code):
        band, fine = code
        point = analog.dco_staircase([code], Path(folder) / f"b{band}_f{fine}", dwell=window,
                                     measure_last=window)[code]
        return code, (point["frequency_ghz"], point["power_mw"])

    wanted = [code for code in codes if code not in measured]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measured.update(pool.map(one, wanted))
    return measured


def characterise(folder, target_ghz, band=START_BAND, tries=BAND_TRIES):
    """dco deck frequencies at the codes that the calibration counts near the target, and its search band.

    Each code runs the loop bench's near deck from the operating point, and
    no coarse staircase is run. The band search keeps band b when fine
    BAND_CODE of b runs below the target and that of b + 1 does not, so
    both gain codes, (b, GAIN_LOW_CODE) and (b, GAIN_HIGH_CODE) =
    (b + 1, GAIN_LOW_CODE), lie in the table, and so does the preset but
    for the error of the chord between them. The
    search's trials far from the target read the table's flat bottom or
    rising top, which decide as the whole curve would.
    """
    measured = {}
    for _ in range(tries):
        near_table(folder, counted_codes(band), measured)
        dco_bench.Table(measured)
        band, found = search_band(measured, band, target_ghz)
        if found:
            return dco_bench.Table({code: measured[code] for code in counted_codes(band)}), band
    raise spice.SimulationError(f"no band has fine {code_map.BAND_CODE} below and the next band's above "
                                f"{target_ghz} GHz after {tries} tries: {sorted(measured.items())}")


def vcd_toggles(text, names):
    """Value changes of each named top-level signal after the initial dump, and the dump's length in s."""
    codes = {}
    scopes = []
    toggles = {}
    times = []
    scale = None
    lines = iter(text.splitlines())
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$timescale":
            value = fields[1] if len(fields) > 1 and fields[1] != "$end" else next(lines).strip()
            match = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", value)
            if not match:
                raise ValueError(f"VCD timescale {value!r} is not understood")
            scale = int(match.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                           "fs": 1e-15}[match.group(2)]
        elif fields[0] == "$scope":
            scopes.append(fields[2])
        elif fields[0] == "$upscope":
            scopes.pop()
        elif fields[0] == "$var" and len(scopes) == 2:
            name = "".join(fields[4:-1]).lstrip("\\")
            if name in names:
                codes[fields[3]] = name
        elif fields[0].startswith("#"):
            times.append(int(fields[0][1:]))
        elif fields[0] == "$enddefinitions":
            continue
        elif fields[0][0] in "01xz" and len(fields) == 1 and times:
            name = codes.get(fields[0][1:])
            if name is not None and len(times) > 1:
                toggles[name] = toggles.get(name, 0) + 1
    if scale is None or len(times) < 2:
        raise ValueError("the VCD has no timescale or no time steps")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise ValueError(f"the VCD has no signal {missing[0]}")
    return {name: toggles.get(name, 0) for name in names}, (times[-1] - times[0]) * scale


def quiet_flops(text, netlist):
    """{flop: (q, clock net)} of the flops whose only moving pin in the dump is their clock."""
    codes = {}
    scopes = []
    initial = {}
    moved = set()
    times = 0
    flops = {name: pins for _, name, pins in netlist.flops()}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$scope":
            scopes.append(fields[2].lstrip("\\"))
        elif fields[0] == "$upscope":
            scopes.pop()
        elif fields[0] == "$var" and len(scopes) == 3 and scopes[2] in flops:
            codes.setdefault(fields[3], []).append((scopes[2], fields[4]))
        elif fields[0].startswith("#"):
            times += 1
        elif fields[0][0] in "01xz" and len(fields) == 1 and times:
            for pin in codes.get(fields[0][1:], []):
                if times == 1:
                    initial[pin] = fields[0][0]
                else:
                    moved.add(pin)
    quiet = {}
    for name, pins in flops.items():
        clock = "CLK_N" if "CLK_N" in pins else "CLK"
        if (name, "Q") not in initial:
            raise ValueError(f"the dump has no pins of flop {name}")
        # the kit's cell models dump internal nets too, and a falling-edge
        # flop's inverted clock moves with its clock, so only ports count
        ports = {pin for instance, pin in moved if instance == name and pin in pins}
        if ports == {clock} and initial[(name, "Q")] in "01":
            quiet[name] = (int(initial[(name, "Q")]), netlist.net(pins[clock]))
    return quiet


def quiet_flop_deck(header, groups, ports):
    """One flop of each (cell, q, clock) group, its data tied to q and its clock from the trace, on its own supply."""
    lines = ["clock-only flops of the logic", f".include {header}", f".include {KIT_NETLIST}",
             "vhigh high 0 {vdd}"]
    clocks = sorted({clock for _, _, clock in groups})
    for clock in clocks:
        lines.append(f"vclock_{node(clock)} clock_{node(clock)} 0 {input_source(clock)}")
    for number, (cell, q, clock) in enumerate(groups):
        pins = []
        for pin in ports[cell]:
            if pin in RAILS:
                pins.append(f"vgroup{number}" if RAILS[pin] == "vpwr" else "0")
            elif pin in ("CLK", "CLK_N"):
                pins.append(f"clock_{node(clock)}")
            elif pin == "D":
                pins.append("high" if q else "0")
            elif pin == "Q":
                pins.append(f"q{number}")
            elif pin in ("RESET_B", "SET_B"):
                pins.append("high")
            else:
                raise ValueError(f"{cell} has pin {pin}, which the flop check does not know")
        lines += [f"vgroup{number} vgroup{number} 0 {{vdd}}", f"xflop{number} " + " ".join(pins) + f" {cell}"]
    saved = [f"i(vgroup{number})" for number in range(len(groups))] + [f"v(q{number})" for number in range(len(groups))]
    lines += [
        ".save " + " ".join(saved),
        f".tran 5p {QUIET_WINDOW[1] * 1e9:g}n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata quiet.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def quiet_flop_power(netlist, quiet, header, ports, folder, supply):
    """Transistor power in mW of one flop of each (cell, q, clock) group of the clock-only flops."""
    cells = {name: cell for cell, name, _ in netlist.flops()}
    groups = sorted({(cells[name], q, clock) for name, (q, clock) in quiet.items()})
    deck, saved = quiet_flop_deck(header, groups, ports)
    spice.run(deck, folder, name="quiet")
    data = measure.read_wrdata(Path(folder) / "quiet.dat", saved)
    powers = {}
    for number, group in enumerate(groups):
        held = data[f"v(q{number})"][-1]
        if abs(held - group[1] * supply) > 0.1 * supply:
            raise spice.SimulationError(f"the clock-only {group[0]} ends at {held:.3f} V, not at {group[1]}")
        powers[group] = supply_power_mw(data, f"i(vgroup{number})", *QUIET_WINDOW, supply, sign=-1)
    return powers


INSTANCE_POWER = re.compile(r"^\s*([-+.\deE]+)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+(\S+)\s*$",
                            re.MULTILINE)


def instance_power(text):
    """{instance: total W} from `report_power -instances`."""
    return {name: float(total) for _, _, _, total, name in INSTANCE_POWER.findall(text)}


def sta_script(netlist_path, vcd_path, ports, instances=()):
    """OpenSTA: the kit's typical Liberty, the gate-level activity, the listed instances, each input net."""
    lines = [f"read_liberty {LIBERTY}", f"read_verilog {netlist_path}", f"link_design {TOP}",
             f"create_clock -name reference -period {REFERENCE_PERIOD * 1e9:g} [get_ports ref_clk]",
             f"create_clock -name prescaler -period {PRESCALER_PERIOD * 1e9:g} [get_ports {{ph[0]}}]",
             f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
             f"read_vcd -scope power_trace/dut {vcd_path}",
             "report_power -digits 8"]
    if instances:
        lines.append("report_power -digits 8 -instances [get_cells {" + " ".join(instances) + "}]")
    for name in ports:
        lines.append(f"puts \"input {name}\"")
        lines.append(f"report_net -digits 6 {{{name}}}")
    return "\n".join(lines) + "\n"


POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Total)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+([-+.\deE]+)"
                       r"\s+([-+.\deE]+)", re.MULTILINE)
NET_CAPACITANCE = re.compile(r"^input (\S+)\s*\nNet .*\n(?:.*\n)*? Total capacitance: ([.\d]+)(?:-([.\d]+))?",
                             re.MULTILINE)


def read_sta(text):
    """{group: (internal, switching, leakage, total) in W} and {input: capacitance in pF} from the STA log."""
    groups = {name: tuple(float(value) for value in values) for name, *values in POWER_ROW.findall(text)}
    if "Total" not in groups:
        raise ValueError("no power report in the STA output")
    capacitances = {}
    for name, low, high in NET_CAPACITANCE.findall(text):
        capacitances[name] = (float(low) + float(high or low)) / 2
    return groups, capacitances


def input_power_mw(capacitances, toggles, duration, supply):
    """Power that the drivers of the logic's inputs spend on the input nets, C V^2 per rising edge."""
    missing = [name for name in toggles if name not in capacitances]
    if missing:
        raise ValueError(f"no capacitance for input {missing[0]}")
    return sum(capacitances[name] * 1e-12 * supply ** 2 * toggles[name] / 2 for name in toggles) / duration * 1e3


def sta_power(netlist, netlist_path, vcd_path, folder, supply, instances):
    """Liberty power of the logic with the gate-level activity, the listed instances' share, and the input nets."""
    inputs = [name for name, direction in netlist.ports if direction == "input"]
    script = Path(folder) / "power.tcl"
    script.write_text(sta_script(netlist_path, vcd_path, inputs, instances))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                            text=True)
    log = Path(folder) / "sta.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise spice.SimulationError(f"OpenSTA failed; see {log}")
    annotated = re.search(r"Annotated (\d+) pin activities", result.stdout)
    if not annotated or int(annotated.group(1)) < len(netlist.instances):
        raise spice.SimulationError(f"OpenSTA took activity for too few pins from {vcd_path}; see {log}")
    groups, capacitances = read_sta(result.stdout)
    listed = instance_power(result.stdout)
    missing = [name for name in instances if name not in listed]
    if missing:
        raise spice.SimulationError(f"OpenSTA reported no power for {missing[0]}; see {log}")
    toggles, duration = vcd_toggles(Path(vcd_path).read_text(), inputs)
    internal, switching, leakage, total = groups["Total"]
    return {"liberty_internal_mw": internal * 1e3, "liberty_switching_mw": switching * 1e3,
            "liberty_leakage_uw": leakage * 1e6, "liberty_mw": total * 1e3,
            "liberty_listed_mw": sum(listed[name] for name in instances) * 1e3,
            "logic_inputs_mw": input_power_mw(capacitances, toggles, duration, supply)}


def synthesise(folder):
    """The logic mapped onto the kit's cells by flow/synth.tcl, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SYNTH_OUT=str(folder), TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTHESIS)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / f"{TOP}.v").is_file():
        raise spice.SimulationError(f"synthesis failed ({result.returncode}); see {folder / 'yosys.log'}")
    return (folder / f"{TOP}.v").read_text(), (folder / "stat.txt").read_text()


def gate_level_trace(netlist, netlist_path, folder, band, fine, kp):
    """Run the mapped netlist through start-up to lock in Icarus; the start time and flop states."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "power_trace.v").write_text(trace_bench(netlist, band, fine, kp))
    models = CELLS_DIRECTORY / "verilog"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_trace",
                       "-o", "trace.vvp", "power_trace.v", str(netlist_path),
                       str(models / "primitives.v"), str(models / f"{PREFIX[:-2]}.v")]
    for command in (compile_command, ["vvp", "-n", "trace.vvp"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise spice.SimulationError(f"{command[0]} exited {result.returncode}; see {folder / command[0]}.log")
    if "trace: lock 1 after the window" not in result.stdout:
        raise spice.SimulationError(f"the gate-level run did not hold lock; see {folder / 'vvp.log'}")
    return read_states((folder / "state.txt").read_text(), netlist)


def run_lean(deck_text, folder, name, timeout):
    """spice.run without the HSPICE compatibility mode, which multiplies the memory of a large cell netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, hsa=False)
    (folder / f"{name}.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"{folder / name}.sp ran past {timeout} s") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"ngspice exited {result.returncode} on {folder / name}.sp; see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if any(word in lowered for word in spice.ALWAYS) or (
                any(word in lowered for word in spice.FAILURES) and not any(word in lowered for word in spice.BENIGN)):
            raise spice.SimulationError(f"{folder / name}.sp: {line.strip()}")


def logic_side(folder, supply, synthesis, band, fine, kp, transistors=False):
    """Power of the mapped logic over CYCLES reference cycles in lock, with its cell and flop counts.

    By default the kit's Liberty prices the gate-level activity, except for
    the flops that see only their clock, which are simulated on the kit's
    transistor cells. With transistors the whole mapped netlist runs on the
    kit's transistor cells from its locked state, which takes hours rather
    than minutes.
    """
    folder = Path(folder)
    text, statistics = synthesis
    counts, flops = cell_counts(statistics)
    netlist = read_netlist(text)
    kit_text = KIT_NETLIST.read_text()
    ports = kit_ports(kit_text)
    subckt_path = folder / f"{TOP}.spice"
    subckt_path.write_text(spice_subckt(netlist, ports))
    netlist_path = folder / "synthesis" / f"{TOP}.v"
    start, states = gate_level_trace(netlist, netlist_path, folder / "trace", band, fine, kp)
    figures = {"logic_cells": sum(counts.values()), "logic_flops": flops, "logic_start_us": start * 1e6}
    header, _ = spice.header_and_netlist()
    if not transistors:
        # the flops that only see their clock are most of the Liberty figure,
        # and Liberty prices them at over twice their transistor power, so
        # one flop of each kind and state is simulated and stands for them
        vcd_path = folder / "trace" / "window.vcd"
        quiet = quiet_flops(vcd_path.read_text(), netlist)
        liberty = sta_power(netlist, netlist_path, vcd_path, folder / "trace", supply, sorted(quiet))
        groups = quiet_flop_power(netlist, quiet, header, ports, folder / "quiet", supply)
        cells = {name: cell for cell, name, _ in netlist.flops()}
        quiet_mw = sum(groups[(cells[name], q, clock)] for name, (q, clock) in quiet.items())
        figures.update(liberty)
        figures.update({"quiet_flops": len(quiet), "quiet_flops_mw": quiet_mw,
                        "logic_mw": liberty["liberty_mw"] - liberty["liberty_listed_mw"] + quiet_mw
                        + liberty["logic_inputs_mw"]})
        return figures

    # flop states on transistors
    cells = sorted({cell for cell, _, _ in netlist.flops()})
    nodes = {cell: internal_nodes(kit_text, cell) for cell in cells}
    deck, saved = flop_deck(header, cells, ports, nodes)
    spice.run(deck, folder / "flops", name="flops")
    levels = flop_levels(measure.read_wrdata(folder / "flops" / "flops.dat", saved), cells, ports, nodes, supply)

    window = (SETTLE_CYCLES * REFERENCE_PERIOD, (SETTLE_CYCLES + CYCLES) * REFERENCE_PERIOD)
    run_lean(logic_deck(header, subckt_path, netlist, states, levels, window[1]), folder / "logic", "logic",
             TRANSISTOR_TIMEOUT)
    data = measure.read_wrdata(folder / "logic" / "logic.dat", ["i(vlogic)", "v(lock)", "v(ref_clk)"])
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    if data["v(lock)"][inside].min() < supply / 2:
        raise spice.SimulationError("the logic left lock in the transistor run, so its preload is wrong")
    edges = measure.edges(data["time"], data["v(ref_clk)"], supply / 2)
    if np.count_nonzero((edges > window[0]) & (edges < window[1])) != CYCLES:
        raise spice.SimulationError(f"the transistor run does not hold {CYCLES} reference edges in its window")
    figures["logic_mw"] = supply_power_mw(data, "i(vlogic)", *window, supply, sign=-1)
    return figures


def total_mw(analog_powers, logic):
    """The row's figure: analog side plus logic, each of which must be there and finite."""
    for part, figures, name in (("analog", analog_powers, "analog_mw"), ("logic", logic, "logic_mw")):
        value = figures.get(name)
        if value is None or not np.isfinite(value) or value <= 0:
            raise ValueError(f"the {part} part has no power figure ({name} = {value})")
    return analog_powers["analog_mw"] + logic["logic_mw"]


def main(arguments):
    transistors = "--transistor-logic" in arguments
    folder = dco_bench.work_folder()
    supply = analog.supply()
    if analog.corner_name() != "tt":
        raise spice.SimulationError(f"the power row is held at tt only, not at {analog.corner_name()}")

    # presets from the calibration logic on this bench's own dco decks,
    # with the synthesis beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        synthesis_job = pool.submit(synthesise, folder / "logic" / "synthesis")
        table, search = characterise(folder / "dco", TARGET_GHZ)
        presets = loop_bench.calibrate(table, folder / "calibration", RATIO)
        synthesis = synthesis_job.result()
    band, fine, kp = presets["cal_band"], presets["cal_fine"], presets["cal_kp"]
    print(f"search_band = {search}")
    for name in ("cal_band", "cal_fine", "cal_kp"):
        print(f"{name} = {presets[name]}")
    print(f"table_ghz = {table.frequency(band, fine):.6f}")

    # both sides at the presets, one ngspice process each
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logic_job = pool.submit(logic_side, folder / "logic", supply, synthesis, band, fine, kp, transistors)
        analog_job = pool.submit(analog_side, folder / "analog", supply, band, fine)
        frequency, analog_powers = analog_job.result()
        logic = logic_job.result()

    print(f"f_ghz = {frequency:.4f}")
    for name, value in analog_powers.items():
        print(f"{name} = {value:.4f}")
    for name, value in logic.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"logic_on_transistors = {int(transistors)}")
    print(f"total_mw = {total_mw(analog_powers, logic):.4f}")
    if transistors:
        print("power: total_mw is the analog side and the logic on transistors")
    else:
        print("power: total_mw is the analog side on transistors, the logic from the kit's Liberty with the "
              "run's activity, and its clock-only flops on transistors")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("power", lambda: main(sys.argv[1:])))
