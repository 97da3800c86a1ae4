import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import analog, code_map, dco_bench, logic_bench, measure, model_bench, model_benches, spice
from .model import figures as model_figures, plant
from .model.loop import LoopState, simulate_from

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "bugalo_cosim.so"
REFERENCE_PERIOD = 10e-9
REFERENCE_OFFSET = 1e-9
RESET_RELEASE = 52e-9
RATIO = 10
LOCK_WINDOW = 16
PHASE_STEP = 300e-12
REFERENCE_STEP = 200e-12
LOCK_CYCLES = 220
STEP_CYCLES = 60
# the hold start leaves fb late at every corner, so the reference steps
# early to start the transistor run far from the detector's flip point
TRANSISTOR_STEP = -100e-12
TRANSISTOR_CYCLES = 10
CORRECTION_CYCLES = 5
# the loop closes one cycle after release, and fb's second edge is the first
# one that the phase error brackets
TRANSISTOR_START = 2
START_STEPS = 8
MARGIN_STEPS = 1.5
# the model's correction from the transistor run's registers
MODEL_STEPS = 2
RATIOS = (8, 9, 10)
REACH_CYCLES = 4

TRANSISTOR_GB = spice.claim_gb("grouped top")
SAVED = ["v(ref)", "v(fb)", "v(clk_out)", "v(lock)", "v(dec)"]
PROBED = SAVED + ["v(xanalog.nbias)", "v(xanalog.iband)", "i(vsupply)"]
COSIM_DELAY = "300p"
HOLD_WAIT = 4
HOLD_END = 5e-9
# the ring settles to 0.01 % within 16 ns of its first edge; the preset is
# read over the last whole prescaler pattern before release, and the dco deck
# at the same time after its own first edge
RING_SETTLE = 16e-9
PRESET_STEP = 45e-9

# the fixed-code run holds the preset with the divider dividing by N from
# its release and the prescaler running, and reads clk_out's TIE over whole
# patterns of both. 16 ns after the ring's first edge its period still runs
# 0.3 ps short and takes ten more cycles to settle (hand run at tt), so the
# window opens 30 ns after that edge. At the ring decks' 12.5 ps step the TIE
# reads about twice that of a 5 ps run (0.27 against 0.13 ps at tt), so the
# figure errs high
FIXED_RELEASE = 8e-9
FIXED_SETTLE = 30e-9
FIXED_PATTERNS = 2
FIXED_VECTORS = ["v(clk_out)", "v(fb)"]

# ck reaches the settling run's divider through a buffer and a gate of 20 and
# 10 ps, which its fitted delay leaves out
GATE_DELAY = 20e-12
DIVIDER_PATH = GATE_DELAY + 10e-12

# the settling run has no ring, so its quiet stretches may take longer steps
SETTLING_STEP = "50p"

# the settling run's oscillator and divider release are placed from a first
# run of the settling deck up to fb's first edge, free from time zero
START_CYCLES = 3
START_PERIODS = 4
START_VECTORS = SAVED + ["v(div_rst_probe)", "v(ck_probe)"]
FIRST_EDGE_LIMIT = 20e-12

# a code step leaves an nbias tail of about 150 ns, which a staircase reads
# as 0.02 to 0.04 % near the target, so each near code is a deck of its own
# from the operating point. Its window holds one prescaler pattern and four
# spare cycles at the frequency the coarse codes predict, so the ring may
# run 15 % slower than that guess
NEAR_CYCLES = analog.PATTERN + 4

# the coarse codes only have to tell bands 2 % apart, and band 0 still shows
# four cycles in 12 ns at 0.33 GHz
COARSE_DWELL = 20e-9
COARSE_MEASURE = 12e-9
BRIDGE = "rise_delay=10p fall_delay=10p"

# the wrapper's output vector; logic_bench.dac_stage() turns it into the DAC bits and controls
LOGIC_OUTPUTS = ([f"row{row}" for row in reversed(range(logic_bench.ROWS))]
                 + [f"column{column}" for column in reversed(range(logic_bench.COLUMNS))]
                 + [f"binary{bit}" for bit in reversed(range(code_map.BINARY_BITS))]
                 + ["bias_en", "dco_en", "presc_en", "div_rst", "n1", "n0", "lock", "fail"])
LOGIC_INPUTS = ["ref", "rst_n", "dec"] + [f"ph{index}" for index in reversed(range(8))]
OBSERVED = ["lock", "fail"]
REPORT = re.compile(r"cosim: (\w+) = (-?\d+)")


def ratio_setting():
    """The divide ratio of the run, BUGALO_RATIO or 10."""
    text = os.environ.get("BUGALO_RATIO", str(RATIO))
    try:
        ratio = int(text)
    except ValueError:
        raise ValueError(f"BUGALO_RATIO {text!r} is not a whole number") from None
    if ratio not in RATIOS:
        raise ValueError(f"BUGALO_RATIO {ratio} is not one of {RATIOS}")
    return ratio


def wrapped(nodes, suffix="", width=8):
    names = [node + suffix for node in nodes]
    rows = [" ".join(names[start:start + width]) for start in range(0, len(names), width)]
    return "[" + "\n+ ".join(rows) + "]"


def cosim_model(name, arguments):
    if not COSIM.is_file():
        raise spice.SimulationError(f"{COSIM} is missing; run make cosim")
    quoted = " ".join(f'"{argument}"' for argument in arguments)
    return [f".model {name} d_cosim simulation=\"{COSIM}\" delay={COSIM_DELAY} queue_size=512",
            f"+ sim_args=[{quoted}]"]


def calibration_deck(table, arguments, stop):
    """The calibration logic on counts of the measured DCO, through the counter's real inputs.

    The oscillator follows the corner's measured frequency against total code,
    and a Johnson divide-by-16 of XSPICE flops stands in for the prescaler, so
    the logic sees the same phase and carry timing as on silicon.
    """
    codes = table.codes / 1000
    frequencies = table.frequencies * 1e9
    control = " ".join(f"{code:.4f}" for code in [0.0, *codes])
    frequency = " ".join(f"{value:.6e}" for value in [frequencies[0], *frequencies])
    lines = ["bugalo calibration on the measured dco table"]
    lines += ["acosim " + wrapped(LOGIC_INPUTS, "_d") + "\n+ " + wrapped(LOGIC_OUTPUTS, "_cosim") + " logic"]
    lines += cosim_model("logic", arguments)
    lines += logic_bench.dac_stage(source="_cosim", suffix="_d", delays=BRIDGE)

    # array cells counted from the row and column lines, binary cells a bridge each
    binary = [f"fine{bit}" for bit in range(code_map.BINARY_BITS)]
    count_lines, count_nodes = array_count("_cosim")
    lines += count_lines
    lines.append("abinary " + wrapped(binary, "_d") + " " + wrapped(binary, "_a") + " level")
    lines.append("abinary_sum " + wrapped(binary, "_a") + " binary_code binary_sum")
    counts = " + ".join(f"v({name})" for name in count_nodes)
    lines += [
        "vref_control ref_control 0 0",
        "aref ref_control ref_d reference",
        f".model reference d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0 {BRIDGE}",
        f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE * 1e9}n 0 {RESET_RELEASE * 1e9 + 0.05}n 1.8)",
        "arst [rst_a] [rst_n_d] digitiser",
        f".model digitiser adc_bridge in_low=0.8 in_high=1.0 {BRIDGE}",
        "adec_low dec_d zero",
        ".model zero d_pulldown",
        ".model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p",
        f".model binary_sum summer in_gain=[{' '.join(str(1 << bit) for bit in range(code_map.BINARY_BITS))}]",
        f"btotal total 0 v = ({code_map.BASE_CODE} + {code_map.CELL_CODE} * ({counts}) + v(binary_code)) / 1000",
        "adco total oscillator dco",
        f".model dco d_osc cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0 {BRIDGE}",
        "aprescaler_gate [oscillator presc_en_d] prescaler_clock gate",
        f".model gate d_and {BRIDGE}",
    ]
    for index in range(8):
        data = "ph7_n" if index == 0 else f"ph{index - 1}_d"
        output = f"ph{index}_d"
        inverted = "ph7_n" if index == 7 else f"ph{index}_n"
        lines.append(f"aph{index} {data} prescaler_clock null null {output} {inverted} flop")
    lines += [
        f".model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p {BRIDGE}",
        ".options method=trap",
        ".control",
        f"tran 200p {stop:.4e} 0 1n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def logic_run(table, folder, name, arguments, stop):
    _, log = spice.run(calibration_deck(table, arguments, stop), folder, name=name)
    report = dict((key, int(value)) for key, value in REPORT.findall(log.read_text()))
    for key in ("release_cycle", "cal_band", "cal_fine", "cal_kp"):
        if key not in report:
            raise spice.SimulationError(f"{name} printed no {key}; see {log}")
    if report.get("cal_fail", 0):
        raise spice.SimulationError(f"{name} failed; see {log}")
    return report


def calibrate(table, folder, ratio=RATIO):
    """Band, preset fine code and kp from the calibration logic on the measured DCO."""
    return logic_run(table, folder, "calibration", [f"+n={ratio}", "+mode=0", "+lock_window=128"], 40e-6)


def reference_pwl(stop, steps, supply, edge=50e-12):
    """Reference clock whose rising edges after each (time, delta) of steps move late by delta."""
    points = []
    index = 0
    start = 0.0
    while start < stop:
        nominal = index * REFERENCE_PERIOD + REFERENCE_OFFSET
        start = nominal + sum(delta for after, delta in steps if nominal > after)
        for time, level in ((start, 0), (start + edge, supply),
                            (start + REFERENCE_PERIOD / 2, supply), (start + REFERENCE_PERIOD / 2 + edge, 0)):
            points.append(f"{time * 1e12:.1f}p {level}")
        index += 1
    rows = [" ".join(points[first:first + 6]) for first in range(0, len(points), 6)]
    return "vreference reference_source 0 pwl(0 0\n+ " + "\n+ ".join(rows) + ")"


def array_count(source, hold=None, suffix="_d", group=16):
    """Deck lines that give the number of conducting array cells, and the nodes whose voltages sum to it.

    Cell 8 * row + column conducts when its row is full, or when the row
    below is full and its column is on (logic_bench.dac_stage). So a row adds
    its cell count when full, and the number of its cells whose columns are
    on when only the row below is full. The row and column lines come from
    the logic's outputs (NODE + source) through a 10 ps buffer each, the
    delay of dac_stage's gates, and one bridge each. With hold (the cells'
    hold values, from hold_bits), the count is the held one while hold + suffix
    is high, as each cell's gate gives, and the hold line takes the same
    buffer. One bridge a cell made the matrix
    about 1100 nodes and took over half of a settling run's time.
    """
    cells = [logic_bench.array_node(index) for index in range(code_map.ARRAY_CELLS)]
    rows = [f"row{row}" for row in range(logic_bench.ROWS)]
    columns = [f"column{column}" for column in range(logic_bench.COLUMNS)]
    lines = [f".model count_delay d_buffer {BRIDGE}",
             ".model count_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p"]
    lines += [f"acount_delay_{line} {line}{source} {line}_count_d count_delay" for line in rows + columns]
    lines += chunked("count_level", [line + "_count_d" for line in rows + columns],
                     [line + "_count_v" for line in rows + columns], "count_level")
    if hold is not None:
        lines += [f"acount_delay_hold hold{suffix} hold_count_d count_delay",
                  "acount_hold_level [hold_count_d] [hold_count_v] count_level"]

    def level(line):
        return f"v({line}_count_v)"

    terms = []
    for row in range(logic_bench.ROWS):
        members = range(8 * row, min(8 * row + 8, len(cells)))
        selected = [index % 8 for index in members if index % 8 < logic_bench.COLUMNS]
        below = "1" if row == 0 else level(f"row{row - 1}")
        partial = " + ".join(level(f"column{column}") for column in selected) or "0"
        terms.append(f"{len(members)} * {level(f'row{row}')} + (1 - {level(f'row{row}')}) * {below} * ({partial})")
    nodes = []
    for number, start in enumerate(range(0, len(terms), group)):
        decoded = " + ".join(terms[start:start + group])
        if hold is not None:
            share = sum(hold[cell] for index, cell in enumerate(cells) if start <= index // 8 < start + group)
            expression = f"v(hold_count_v) * {share} + (1 - v(hold_count_v)) * ({decoded})"
        else:
            expression = decoded
        lines.append(f"barray_count{number} array_count{number} 0 v = {expression}")
        nodes.append(f"array_count{number}")
    return lines, nodes


def chunked(name, inputs, outputs, model, size=128):
    """One bridge instance a chunk, because ngspice crashes on an instance line of about 600 nodes."""
    return [f"a{name}{start} " + wrapped(inputs[start:start + size]) + "\n+ " + wrapped(outputs[start:start + size])
            + f" {model}" for start in range(0, len(inputs), size)]


def hold_wait(ratio):
    """Reference cycles from the ring's enable to release in a hold start."""
    # below 1 GHz the stretch before release must still hold a whole
    # prescaler pattern after the ring settles, so the ring starts a
    # reference cycle earlier
    return HOLD_WAIT if ratio == RATIO else HOLD_WAIT + 1


def preset_step(ratio):
    """Time of the preset deck's cell step, after the window compared with the transistor run."""
    return PRESET_STEP + (hold_wait(ratio) - HOLD_WAIT) * REFERENCE_PERIOD


def hold_arguments(presets, ratio=RATIO):
    return [f"+n={ratio}", "+mode=2", f"+lock_window={LOCK_WINDOW}", f"+power_wait={hold_wait(ratio)}",
            f"+preset_band={presets['cal_band']}",
            f"+preset_fine={presets['cal_fine']}", f"+preset_kp={presets['cal_kp']}"]


def logic_stage(presets, ratio=RATIO):
    """The logic in d_cosim and the stage that rebuilds its DAC bits and controls as NODE_d."""
    lines = ["acosim " + wrapped(LOGIC_INPUTS, "_d") + "\n+ " + wrapped(LOGIC_OUTPUTS, "_cosim") + " logic"]
    lines += cosim_model("logic", hold_arguments(presets, ratio))
    lines += logic_bench.dac_stage(source="_cosim", suffix="_d", delays=BRIDGE,
                                   hold=logic_bench.hold_bits(presets["cal_band"], presets["cal_fine"], ratio),
                                   hold_end=HOLD_END)
    return lines


def interface_nodes():
    driven = [node for node in logic_bench.STAGE_OUTPUTS if node not in OBSERVED]
    if sorted(driven) != sorted(analog.driven_lines()) or sorted(LOGIC_INPUTS) != sorted(analog.RECEIVED_LINES):
        raise spice.SimulationError("the cosim vectors and the analog side name different lines")
    return driven


def hold_release_cycle(presets, folder, ratio=RATIO):
    """Reference cycle of the divider release in a hold start, from the logic alone."""
    lines = ["bugalo hold start timing",
             "acosim " + wrapped(LOGIC_INPUTS, "_d") + "\n+ " + wrapped(LOGIC_OUTPUTS, "_d") + " logic"]
    lines += cosim_model("logic", hold_arguments(presets, ratio))
    lines += [
        "vref_control ref_control 0 0",
        "aref ref_control ref_d reference",
        f".model reference d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 "
        f"init_phase=0.5 {BRIDGE}",
        "arst_high rst_n_d one",
        ".model one d_pullup",
        *(f"alow_{node} {node}_d zero" for node in ["dec"] + [f"ph{index}" for index in range(8)]),
        ".model zero d_pulldown",
        "vdummy dummy 0 0",
        "rdummy dummy 0 1",
        ".control",
        f"tran 1n {(hold_wait(ratio) + 8) * REFERENCE_PERIOD:.4e}",
        ".endc",
        ".end",
    ]
    _, log = spice.run("\n".join(lines) + "\n", folder, name="hold_timing")
    report = dict((key, int(value)) for key, value in REPORT.findall(log.read_text()))
    if "release_cycle" not in report:
        raise spice.SimulationError(f"the hold start printed no release cycle; see {log}")
    return report["release_cycle"]


def reached_cells(presets, cycles):
    """band_dac's cells that the loop can move within cycles of release from the presets, and one held each side.

    Each cycle moves the fine code by at most kp on the proportional path
    and less on the integral, so REACH_CYCLES more cycles of kp bound the
    excursion. Returns the cells and the lines of the held outer cells,
    which must keep their levels through a run (held_check); an end past
    the array has none.
    """
    total = analog.BAND_CODE * presets["cal_band"] + presets["cal_fine"]
    reach = (cycles + REACH_CYCLES) * presets["cal_kp"]
    low = (max(total - reach, 0) >> code_map.BINARY_BITS) - 1
    high = (total + reach) >> code_map.BINARY_BITS
    cells = range(max(low, 0), min(high, analog.CELLS - 1) + 1)
    outer = [index for index in (low, high) if 0 <= index < analog.CELLS and index in cells]
    return cells, [f"cell{index}" for index in outer]


def transistor_groups(presets, cycles):
    """Array groups of the transistor run, the held ones among them, and the outer reached lines."""
    alone, outer = reached_cells(presets, cycles)
    levels = analog.cell_bits(presets["cal_band"], presets["cal_fine"])
    groups = analog.array_groups(levels, alone=alone)
    held = [group for group in groups if group.cells[0] not in alone]
    return groups, held, outer


def held_check(levels, supply):
    """Control lines that fail the run when an outer reached line leaves its preset level."""
    lines = []
    for line, level in levels.items():
        lines.append(f"if vecmin(v({line})) lt {0.9 * supply:.4g}" if level else
                     f"if vecmax(v({line})) gt {0.1 * supply:.4g}")
        lines += [f"echo error: {line} left its preset level, so the loop reached the held array lines", "end"]
    return lines


def loop_deck(presets, supply, release_time, stop, phase_step, ratio=RATIO, grouped=True):
    """The transistor run's deck; grouped holds the array lines the loop cannot reach in one instance each."""
    driven = interface_nodes()
    groups, held, outer = None, [], []
    if grouped:
        cycles = int(np.ceil((stop - release_time) / REFERENCE_PERIOD))
        groups, held, outer = transistor_groups(presets, cycles)
        tied = {f"cell{index}" for group in held for index in group.cells}
        driven = [node for node in driven if node not in tied]
    lines = analog.preamble("bugalo transistor loop from presets")
    lines += logic_stage(presets, ratio)
    lines += [
        reference_pwl(stop, [(release_time + 1e-9, phase_step)], supply),
        "rreference reference_source ref 50",
        "vreset reset_source 0 {vdd}",
        "rreset reset_source rst_n 50",
        f".model digitiser adc_bridge in_low={supply * 0.45:.3f} in_high={supply * 0.55:.3f} {BRIDGE}",
        f".model driver dac_bridge out_low=0 out_high={supply} out_undef={supply / 2} t_rise=50p t_fall=50p",
        f".model inverter d_inverter {BRIDGE}",
    ]

    # kit receivers invert, so the logic sees their complement
    lines.append("adigitise " + wrapped(LOGIC_INPUTS, "_cell") + "\n+ " + wrapped(LOGIC_INPUTS, "_n") + " digitiser")
    lines += [f"areceive_{node} {node}_n {node}_d inverter" for node in LOGIC_INPUTS]

    # kit drivers invert too, so the logic drives their input with the complement
    lines += [f"acomplement_{node} {node}_d {node}_n inverter" for node in driven]
    lines += chunked("drive", [node + "_n" for node in driven], [node + "_a" for node in driven], "driver")
    lines.append("aobserve " + wrapped(OBSERVED, "_d") + " " + wrapped(OBSERVED) + " driver")

    # held groups drive their one kit inverter, scaled by m, from a fixed input
    levels = analog.cell_bits(presets["cal_band"], presets["cal_fine"])
    lines += [f"v{group.line}_a {group.line}_a 0 {supply * (1 - levels[group.cells[0]]):g}" for group in held]
    lines += analog.analog_top(groups=groups)

    outer_vectors = [f"v({line})" for line in outer]
    lines += [
        ".save " + " ".join(PROBED + outer_vectors),
        f".tran {analog.MAX_STEP} {stop:.4e} 0 {analog.MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata transistor.dat " + " ".join(PROBED),
    ]
    lines += held_check({line: levels[int(line[4:])] for line in outer}, supply)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_table(table):
    """d_osc control and frequency arrays: total code in thousands against Hz, flat below the table."""
    codes = [0.0, *(table.codes / 1000)]
    frequencies = [table.frequencies[0] * 1e9, *(table.frequencies * 1e9)]
    return " ".join(f"{code:.4f}" for code in codes), " ".join(f"{value:.6e}" for value in frequencies)


def settling_deck(presets, table, mirror_tau, supply, steps, stop, ratio, fitted, init_phase=0.0, release_delay=0.0,
                  vectors=SAVED):
    """The loop with the transistor detector and the logic, and a behavioural oscillator, divider and prescaler.

    The oscillator follows the frequency against total code measured at this
    corner, behind the control mirror's measured pole and the nbias tail of
    the dac step bench. The divider's count, delay and fb edge are the
    divider bench's, and dec returns through a kit inverter. init_phase
    and release_delay place the oscillator's edges and the divider's
    release (settling_start), and vectors beyond SAVED may name the probes
    of both.
    """
    driven = interface_nodes()
    cells = [node for node in driven if node.startswith("cell")]
    binary = [f"fine{index}" for index in reversed(range(code_map.BINARY_BITS))]
    top = [node for node in driven if node.startswith("fine") and node not in binary]
    control, frequency = oscillator_table(table)
    lines = analog.preamble("bugalo settling run, behavioural oscillator and dividers")
    lines += logic_stage(presets, ratio)
    lines += [
        reference_pwl(stop, steps, supply),
        "rreference reference_source ref 50",
        "arst_high rst_n_d one",
        ".model one d_pullup",
        f".model digitiser adc_bridge in_low={supply * 0.45:.3f} in_high={supply * 0.55:.3f} {BRIDGE}",
        f".model driver dac_bridge out_low=0 out_high={supply} out_undef={supply / 2} t_rise=50p t_fall=50p",
        f".model inverter d_inverter {BRIDGE}",
        f".model gate d_and {BRIDGE}",
        f".model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p {BRIDGE}",
        ".model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p",

        # detector on transistors, fb from a bridge with the divider's own edge
        "xdetector ref fb dec vpwr 0 detector",
        f"xin_ref ref 0 0 vpwr vpwr ref_cell {analog.KIT_INVERTER}",
        f"xin_dec dec 0 0 vpwr vpwr dec_cell {analog.KIT_INVERTER}",
        "adigitise [ref_cell dec_cell] [ref_n dec_n] digitiser",
        "areceive_ref ref_n ref_d inverter",
        "areceive_dec dec_n dec_d inverter",
    ]

    # control current from the conducting cells, behind the mirror pole
    if sorted(cells + top) != sorted(logic_bench.array_node(index) for index in range(code_map.ARRAY_CELLS)):
        raise spice.SimulationError(f"the settling run's array lines are not the array's {code_map.ARRAY_CELLS} cells")
    count_lines, counts = array_count("_cosim", hold=logic_bench.hold_bits(presets["cal_band"], presets["cal_fine"],
                                                                          ratio))
    lines += count_lines
    lines += chunked("fine_level", [node + "_d" for node in binary], [node + "_v" for node in binary], "level")
    lines += [
        "abinary " + wrapped([node + "_v" for node in binary]) + " binary_code binary",
        f".model binary summer in_gain=[{' '.join(str(1 << bit) for bit in reversed(range(code_map.BINARY_BITS)))}]",
        f"btotal total 0 v = ({code_map.BASE_CODE} + {code_map.CELL_CODE}"
        f" * ({' + '.join(f'v({name})' for name in counts)}) + v(binary_code)) / 1000",
        # nbias takes its share of a step slowly, a second pole weighted by that share
        "rtail total total_slow 1k",
        f"ctail total_slow 0 {fitted['tail_tau_ns'] * 1e-12:.4e}",
        f"btail total_tail 0 v = v(total) + ({fitted['tail_fraction']:.6f}) * (v(total) - v(total_slow))",
        "rpole total_tail total_pole 1k",
        f"cpole total_pole 0 {mirror_tau / 1e3:.4e}",
        "aoscillator total_pole oscillator dco",
        f".model dco d_osc cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 "
        f"init_phase={init_phase:.4f} {BRIDGE}",
        "aring [oscillator dco_en_d bias_en_d] ck_d gate",

        # divider released by div_rst through a latch open while ck is low, so
        # that the gate passes whole pulses of a slightly later ck from the
        # first ck edge after release on. Each flop on ck's falling edge then
        # holds off one more edge, so fb rises on the divider bench's edge
        "arelease div_rst_d div_release release_inverter",
        f".model release_inverter d_inverter rise_delay={10 + release_delay * 1e12:.2f}p "
        f"fall_delay={10 + release_delay * 1e12:.2f}p",
        "ack_low ck_d ck_n inverter",
        "arelease_latch div_release ck_n null null div_run0 div_run0_n latch",
        f".model latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p {BRIDGE}",
        *(f"aholdoff{stage} div_run{stage - 1} ck_n null null div_run{stage} div_run{stage}_n holdoff"
          for stage in range(1, fitted["count"])),
        f".model holdoff d_dff clk_delay=50p set_delay=50p reset_delay=50p {BRIDGE}",
        "ack_late ck_d ck_late late",
        f".model late d_buffer rise_delay={GATE_DELAY * 1e12:.0f}p fall_delay={GATE_DELAY * 1e12:.0f}p",
        f"adivider_gate [ck_late div_run{fitted['count'] - 1}] divider_clock gate",
        "adivider divider_clock fb_d divider",
        f".model divider d_fdiv div_factor={ratio} high_cycles={fitted['high_cycles']} i_count=0 "
        f"rise_delay={fitted['divider_delay_ps']:.1f}p fall_delay={fitted['divider_delay_ps']:.1f}p",
        "afb_drive [fb_d] [fb] fb_driver",
        f".model fb_driver dac_bridge out_low=0 out_high={supply} out_undef={supply / 2} "
        f"t_rise={fitted['fb_rise_ps']:.1f}p t_fall={fitted['fb_rise_ps']:.1f}p",

        # prescaler for the counter windows
        "aprescaler_gate [ck_d presc_en_d] prescaler_clock gate",
    ]
    for index in range(8):
        data = "ph7_n" if index == 0 else f"ph{index - 1}_d"
        inverted = "ph7_n" if index == 7 else f"ph{index}_n"
        lines.append(f"aph{index} {data} prescaler_clock null null ph{index}_d {inverted} flop")
    lines += [
        "aobserve [ck_d lock_d] [clk_out lock] driver",
        "aprobe [div_rst_d ck_d] [div_rst_probe ck_probe] level",
        ".save " + " ".join(vectors),
        f".tran {SETTLING_STEP} {stop:.4e} 0 {SETTLING_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata settling.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_phase(delay, period):
    """d_osc's init_phase in degrees that moves its edges later by delay, taken modulo its period."""
    if not (period > 0 and np.isfinite(delay)):
        raise ValueError(f"no start phase for a delay of {delay} s at a period of {period} s")
    phase = -360.0 * ((delay / period) % 1.0)
    return phase + 360.0 if phase < -180.0 else phase


def start_edges(data, supply, release_time, periods=START_PERIODS):
    """fb's first edge after release, the divider's release and the ck edge after it, and ck's period, in s.

    first_edge is fb's edge against the reference grid before its step,
    fb the same edge in time. ck's period is the mean over the periods
    before release. The data must hold START_VECTORS.
    """
    ref_edges, fb_edges, _, _, _ = phase_trace(data, supply)
    first_edge = measure.first_edge_offset(ref_edges, fb_edges, release_time) + PHASE_STEP
    fb = float(fb_edges[fb_edges > release_time].min())
    ck = measure.edges(data["time"], data["v(ck_probe)"], 0.5)
    releases = measure.edges(data["time"], data["v(div_rst_probe)"], 0.5, rising=False)
    releases = releases[releases < fb]
    if releases.size == 0:
        raise ValueError("the settling run's divider is not released before fb's first edge")
    release = float(releases[-1])
    before = ck[ck < release]
    after = ck[(ck > release) & (ck < fb)]
    if before.size < periods + 1 or after.size == 0:
        raise ValueError(f"the settling run's ck has {before.size} edges before release and {after.size} from "
                         f"there to fb's first edge")
    return {"first_edge": first_edge, "fb": fb, "release": release, "ck": float(after[0]),
            "period": float((before[-1] - before[-1 - periods]) / periods)}


def settling_start(free, first_edge):
    """init_phase and the divider's release delay that put the settling run's first fb edge at first_edge.

    free holds start_edges of the settling deck with neither. The oscillator
    is moved by the difference of the two first edges, modulo its period,
    and the release is delayed so that the ck edge that raises fb's first
    edge then follows it by half a period. Which ck edge a release close to
    one catches turns on a few ps that the settling divider's latch does not
    share with the transistor divider.
    """
    period = free["period"]
    if not free["release"] < free["ck"] < free["fb"]:
        raise ValueError("the free settling run's release, ck edge and fb edge are out of order")
    delay = first_edge - free["first_edge"]
    counted = free["ck"] + delay - free["release"]
    if counted <= 0:
        raise ValueError(f"fb's first edge at {first_edge * 1e12:+.1f} ps needs a ck edge "
                         f"{-counted * 1e12:.1f} ps before the settling divider's release")
    return {"init_phase": start_phase(delay, period), "release_delay": max(counted - period / 2, 0.0)}


def near_window(frequency_ghz, cycles=NEAR_CYCLES):
    """Hold of a near code: whole prescaler patterns at its expected frequency, and spare cycles."""
    if frequency_ghz <= 0:
        raise ValueError(f"a near code expected at {frequency_ghz} GHz has no window")
    return cycles / (frequency_ghz * 1e9)


# the characterisation's dco decks put the divider's and prescaler's ck pins
# on their taps in their place, which runs each deck in about a third of the
# CPU-seconds. With one shared ck the ring ran 0.0001 to 0.011 % fast of the
# whole top (make ring-loads, doc/ring_loads.rst); with the taps it ran
# 0.0019 % fast at the tt preset (hand run). The preset run and the
# transistor run keep both
CHARACTERISATION_LOADS = "pins"


def characterise(folder, target_ghz):
    """Frequency against code around the target, from staircase runs of the dco deck."""
    # the coarse codes only choose the band, so whole cycles are counted
    middle = code_map.BAND_CODE
    coarse = dco_bench.staircases([[(0, middle), (16, middle), (32, middle)],
                                   [(48, middle), (code_map.TOP_BAND, middle)]], folder / "coarse",
                                  dwell=COARSE_DWELL, measure_last=COARSE_MEASURE, pattern=1,
                                  loads=CHARACTERISATION_LOADS)
    rough = dco_bench.Table(coarse)
    band = rough.band_for(target_ghz)

    # one point every half band from the band below to two bands above
    half = code_map.GAIN_LOW_CODE
    near = [(b, f) for b in range(band - 1, band + 3) for f in (half, middle) if 0 <= b <= code_map.TOP_BAND]
    near = [point for point in near if point not in ((band - 1, half), (band + 2, middle))]
    windows = [near_window(rough.frequency(*code)) for code in near]
    fine_points = dco_bench.staircases([[code] for code in near], folder / "near", dwell=windows,
                                       measure_last=windows, loads=CHARACTERISATION_LOADS)
    return dco_bench.Table({**coarse, **fine_points})


def phase_trace(data, supply):
    half = supply / 2
    time = data["time"]
    ref_edges = measure.edges(time, data["v(ref)"], half)
    fb_edges = measure.edges(time, data["v(fb)"], half)
    out_edges = measure.edges(time, data["v(clk_out)"], half)
    reference_times, error = measure.phase_error(ref_edges, fb_edges, period=REFERENCE_PERIOD)
    return ref_edges, fb_edges, out_edges, reference_times, error


def evaluate_transistor(data_path, supply, release_time, ratio=RATIO):
    """Figures of the short run on transistors alone: preset, count and correction."""
    data = measure.read_wrdata(data_path, PROBED)
    time = data["time"]
    ref_edges, fb_edges, out_edges, reference_times, error = phase_trace(data, supply)

    # the ring starts on dco_en a few cycles before release; its first
    # RING_SETTLE are left out
    preset_window = (out_edges[0] + RING_SETTLE, release_time)
    after = fb_edges[fb_edges > release_time]
    counts = measure.counts_between(out_edges, after)

    # the preset code with the divider running, up to the first code change
    open_loop = (release_time, release_time + TRANSISTOR_START * REFERENCE_PERIOD + min(TRANSISTOR_STEP, 0.0))
    return {
        "preset_ghz": measure.mean_frequency(out_edges, preset_window, analog.PATTERN) / 1e9,
        "open_loop_ghz": measure.mean_frequency(out_edges, open_loop, analog.PATTERN) / 1e9,
        "open_loop_error_pct": measure.frequency_error_pct(out_edges, open_loop, ratio / REFERENCE_PERIOD,
                                                           analog.PATTERN),
        "preset_nbias": measure.time_mean(time, data["v(xanalog.nbias)"], preset_window),
        "preset_iband": measure.time_mean(time, data["v(xanalog.iband)"], preset_window),
        "preset_power_mw": -measure.time_mean(time, data["i(vsupply)"], preset_window) * supply * 1e3,
        "preset_error_pct": measure.frequency_error_pct(out_edges, preset_window, ratio / REFERENCE_PERIOD,
                                                        analog.PATTERN),
        "preset_window": preset_window,
        "fb_counts": counts,
        "first_edge_ps": (measure.first_edge_offset(ref_edges, fb_edges, release_time) + TRANSISTOR_STEP) * 1e12,
        "fb_duty_pct": measure.duty(time[time > release_time], data["v(fb)"][time > release_time], supply / 2),
        "transistor_count_errors": int(np.count_nonzero(counts != ratio)),
        "transistor_initial_error_ps": error[0] * 1e12,
        "transistor_correction_ps": measure.correction_ps(error, CORRECTION_CYCLES),
    }, reference_times, error


def fixed_code_cycles(ratio):
    """DCO cycles of the fixed-code window: whole patterns of the divider and the prescaler together."""
    return FIXED_PATTERNS * math.lcm(ratio, analog.PATTERN)


def fixed_code_deck(band, fine, ratio, frequency_ghz):
    """The dco deck at a code with the divider released, long enough for the window at frequency_ghz."""
    if frequency_ghz <= 0:
        raise ValueError(f"a fixed code expected at {frequency_ghz} GHz has no window")
    # the ring may run 5 % slower than the table's frequency
    window = 1.05 * fixed_code_cycles(ratio) / (frequency_ghz * 1e9) + 2e-9
    return analog.dco_deck(band, fine, settle_ns=(analog.ENABLE_TIME + FIXED_SETTLE) * 1e9, window_ns=window * 1e9,
                           ratio=ratio, release=FIXED_RELEASE, vectors=FIXED_VECTORS)


def fixed_code_figures(data, ratio, supply):
    """clk_out's TIE, period scatter and fb's period spread over the fixed-code window, from its record."""
    time = data["time"]
    out = measure.edges(time, data["v(clk_out)"], supply / 2)
    cycles = fixed_code_cycles(ratio)
    start = out[0] + FIXED_SETTLE
    tie = measure.pattern_tie_pp(out, start, cycles)
    used = out[out >= start][:cycles + 1]
    fb = measure.edges(time, data["v(fb)"], supply / 2)
    fb = fb[(fb >= used[0]) & (fb <= used[-1])]
    counts = measure.counts_between(used, fb)
    if counts.size == 0 or np.any(counts != ratio):
        raise ValueError(f"the fixed-code run's fb periods hold {counts.tolist()} DCO cycles, not {ratio}")
    spread = measure.period_spread(fb)
    return {"fixed_code_tie_ps": tie * 1e12,
            "fixed_code_period_rms_ps": measure.period_spread(used)["rms"] * 1e12,
            "fixed_code_fb_spread_ps": (spread["high"] - spread["low"]) * 1e12}


def fixed_code_tie(band, fine, ratio, frequency_ghz, folder):
    spice.run(fixed_code_deck(band, fine, ratio, frequency_ghz), folder, name="fixed_code")
    data = measure.read_wrdata(Path(folder) / "ck.dat", FIXED_VECTORS)
    return fixed_code_figures(data, ratio, analog.supply())


def proportional_step(table, band, fine, kp):
    """Phase step in s a reference cycle of kp LSBs at a code, from the table's slope there."""
    code = analog.total_code(band, fine)
    high, centre, low = np.interp([code + kp, code, code - kp], table.codes, table.frequencies)
    return REFERENCE_PERIOD * (high - low) / (2 * centre)


def transistor_gate(error, preset_error_pct, step, flip, counts, ratio, cycles=CORRECTION_CYCLES):
    """The correction's margin over the open-loop drift in steps, and why the run fails, if it does.

    error is the phase error at each reference edge from release, flip the
    detector's flip point, both in s, and counts the DCO cycles of each fb
    period.
    """
    error = np.asarray(error, dtype=float)
    counts = np.asarray(counts)
    if step <= 0:
        raise ValueError(f"the proportional step {step * 1e12:.3f} ps is not positive")
    if counts.size == 0:
        raise ValueError("the transistor run has no whole fb period")
    failures = []
    wrong = counts[counts != ratio]
    if wrong.size:
        failures.append(f"{wrong.size} of {counts.size} fb periods are not {ratio} DCO cycles "
                        f"({', '.join(str(count) for count in wrong)})")

    # a start inside eight steps of the flip point can see a decision flip
    # before the window ends, which caps the correction
    start = error[0]
    needed = START_STEPS * step + abs(flip)
    if abs(start - flip) < needed:
        failures.append(f"the run starts {(start - flip) * 1e12:+.1f} ps from the detector's flip point, "
                        f"inside {needed * 1e12:.1f} ps")

    # a fast preset moves a late fb toward zero by itself
    drift = cycles * REFERENCE_PERIOD * preset_error_pct / 100 * np.sign(start)
    correction = measure.correction_ps(error, cycles) * 1e-12
    margin = (correction - drift) / step
    if margin < MARGIN_STEPS:
        failures.append(f"the correction over {cycles} cycles is {correction * 1e12:+.1f} ps against an open-loop "
                        f"drift of {drift * 1e12:+.1f} ps, {margin:.2f} steps of {step * 1e12:.2f} ps where "
                        f"{MARGIN_STEPS} are needed")
    return {"transistor_step_ps": step * 1e12, "transistor_drift_ps": drift * 1e12,
            "transistor_margin_steps": float(margin)}, failures


def deck_window(record, transistor_window, step_time):
    """The dco deck's figures over the transistor run's preset window, both timed from the ring's first edge."""
    # the transistor window starts RING_SETTLE after its own ring's first edge
    shift = analog.first_edge(record) + RING_SETTLE - transistor_window[0]
    start, stop = (value + shift for value in transistor_window)
    if stop > step_time:
        raise spice.SimulationError(f"the dco deck steps at {step_time * 1e9:.1f} ns, inside the compared window "
                                    f"ending at {stop * 1e9:.1f} ns")
    return analog.window_average(record, (start, stop), "dco deck at the preset")


STEPS = ("plus", "minus")
SNAPSHOT = re.compile(r"cosim:\s+(plus|minus)_(\w+) = (-?\d+)\s*$")
SNAPSHOT_FIELDS = ("cycle", "state", "closed", "band", "fine", "fine_last", "integral", "kp", "kp_seed",
                   "total_seed", "kp_busy", "dec", "lock")
START_LINE = re.compile(r"cosim:\s+\w+ start, n (\d+), ki_shift (\d+),")
RUN_STATE = 4


def with_snapshots(deck, plus_cycle, minus_cycle):
    """The deck with the logic printing its registers going into both step edges."""
    marker = "+ sim_args=["
    if deck.count(marker) != 1:
        raise spice.SimulationError(f"the deck has {deck.count(marker)} cosim argument lines, not one")
    return deck.replace(marker, f'{marker}"+snapshot_plus={plus_cycle}" "+snapshot_minus={minus_cycle}" ')


def read_snapshots(text, plus_cycle, minus_cycle):
    """The loop registers printed at each step edge, and the logic's ki_shift, from a settling run's log."""
    values = {step: {} for step in STEPS}
    for line in text.splitlines():
        if not re.match(r"cosim:\s+(plus|minus)_", line):
            continue
        match = SNAPSHOT.match(line)
        if not match:
            raise ValueError(f"garbled register line in the settling log: {line!r}")
        step, name, value = match.groups()
        if name in values[step]:
            raise ValueError(f"the settling log prints {step}_{name} twice")
        values[step][name] = int(value)
    for step, expected in zip(STEPS, (plus_cycle, minus_cycle)):
        missing = [name for name in SNAPSHOT_FIELDS if name not in values[step]]
        if missing:
            raise ValueError(f"the settling log has no {', '.join(step + '_' + name for name in missing)}")
        found = values[step]
        if found["cycle"] != expected:
            raise ValueError(f"the {step} registers come from cycle {found['cycle']}, not {expected}")
        if found["state"] != RUN_STATE or not found["closed"]:
            raise ValueError(f"the loop is not running at the {step} step (state {found['state']}, "
                             f"closed {found['closed']})")

        # a kp rescale in flight would land inside the model's run
        if found["kp_busy"]:
            raise ValueError(f"a kp rescale is in flight at the {step} step")
    start = START_LINE.search(text)
    if not start:
        raise ValueError("the settling log has no cosim start line with ki_shift")
    return values, int(start.group(2))


def loop_state(registers, error):
    return LoopState(band=registers["band"], fine=registers["fine"], fine_last=registers["fine_last"],
                     integral=registers["integral"], kp=registers["kp"], kp_seed=registers["kp_seed"],
                     total_seed=registers["total_seed"], dec=registers["dec"], lock=registers["lock"],
                     error=float(error))


def block_model(folder):
    """The model bench's parameters from its block benches at the corner's own temperature, and its nbias tail.

    The tail is the worst step's, as a share of the dac current's step.
    """
    parameters, settling = model_bench.corner_parameters(folder)
    (folder / "parameters.json").write_text(json.dumps(
        {name: (value.tolist() if isinstance(value, np.ndarray) else value)
         for name, value in parameters.__dict__.items()}, indent=1, default=float))
    worst = settling["tails"][settling["worst_tail"]]
    tail = {"fraction": worst["fraction"] / worst["slope"], "tau": worst["tau"]}
    # the compared decks run the schematic at the corner without mismatch,
    # so the model takes no cell spread here
    return parameters.with_(lock_window=LOCK_WINDOW, cell_sigma=0.0), tail


def divider_timing(data, ratio, releases, supply):
    """Per release of the divider bench: ck edges to fb's first edge, the last one's delay to it and fb's rise.

    The rise is the 0 to 100 % ramp with fb's 20 to 80 % time.
    """
    rows = model_benches.divider_releases(data, ratio, releases, supply)
    time = data["time"]
    ck = measure.edges(time, data["v(ck)"], supply / 2)
    resets = measure.edges(time, data["v(div_rst)"], supply / 2, rising=False)
    fb = measure.edges(time, data["v(fb)"], supply / 2)
    low = measure.edges(time, data["v(fb)"], 0.2 * supply)
    high = measure.edges(time, data["v(fb)"], 0.8 * supply)
    timing = []
    for release, row in zip(releases, rows):
        let_go = resets[resets > release][0]
        first = fb[fb > let_go][0]
        counted = ck[ck > let_go][row["count"] - 1]
        before, after = low[low <= first], high[high >= first]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"fb's first edge after {release * 1e9:.2f} ns does not cross 20 and 80 %")
        timing.append({"count": row["count"], "high_cycles": row["high_cycles"], "delay_s": float(first - counted),
                       "rise_s": float((after[0] - before[-1]) / 0.6)})
    return timing


def settling_fit(tail, ratio, folder):
    """The settling run's divider from the divider bench at this corner, and the dac's nbias tail."""
    data = measure.read_wrdata(Path(folder) / f"divider_{ratio}" / "divider.dat", ["v(ck)", "v(div_rst)", "v(fb)"])
    timing = divider_timing(data, ratio, model_benches.release_times(ratio), analog.supply())
    counts = [row["count"] for row in timing]
    count = max(set(counts), key=counts.count)
    highs = {row["high_cycles"] for row in timing}
    if len(highs) != 1:
        raise spice.SimulationError(f"fb's high time at ratio {ratio} depends on the release phase: {sorted(highs)}")
    if not 1 <= count <= 2 * ratio:
        raise spice.SimulationError(f"the divider bench's first fb edge comes on ck edge {count} at ratio {ratio}")
    rise = float(np.mean([row["rise_s"] for row in timing]))
    delay = float(np.mean([row["delay_s"] for row in timing])) - DIVIDER_PATH - rise / 2
    if delay <= 0:
        raise spice.SimulationError(f"the divider's delay leaves {delay * 1e12:.1f} ps for the behavioural divider")
    return {"count": count, "high_cycles": highs.pop(), "divider_delay_ps": delay * 1e12, "fb_rise_ps": rise * 1e12,
            "tail_fraction": float(tail["fraction"]), "tail_tau_ns": tail["tau"] * 1e9}


def table_lock(table, band, ratio):
    """The table's fine code, with its fraction, at N fref in a band."""
    target = ratio / REFERENCE_PERIOD / 1e9
    if not table.frequencies[0] <= target <= table.frequencies[-1]:
        raise ValueError(f"N fref at N = {ratio} is outside the table")
    code = float(np.interp(target, table.frequencies, table.codes))
    return code - analog.total_code(band, 0)


def edge_index(time):
    return int(round((time - REFERENCE_OFFSET) / REFERENCE_PERIOD))


def model_settling(text, parameters, reference_times, error, plus, minus, plus_cycle, minus_cycle, run_lock,
                   ratio=RATIO):
    """Model settling cycles after each step, each run from the settling run's registers at the step edge.

    plus and minus index the run's error at the first edge of each step,
    plus_cycle and minus_cycle are those edges' reference cycles, and
    run_lock is the run's lock fine code, from which the model's own is
    reached.
    """
    registers, ki_shift = read_snapshots(text, plus_cycle, minus_cycle)
    parameters = parameters.with_(ki_shift=ki_shift)
    for index, cycle, step in ((plus, plus_cycle, "plus"), (minus, minus_cycle, "minus")):
        if index >= reference_times.size or edge_index(reference_times[index]) != cycle:
            raise ValueError(f"the run's error at the {step} step is not at reference cycle {cycle}")
    ends = {"plus": (plus, minus), "minus": (minus, error.size)}
    figures = {}
    for step in STEPS:
        first, last = ends[step]
        start = model_figures.at_model_lock(parameters, loop_state(registers[step], error[first]), ratio, run_lock)
        cycles, _ = model_figures.settling_from(parameters, start, error[:first], last - first, ratio)
        figures[f"model_settle_{step}_cycles"] = cycles
    return figures


def model_from_registers(text, parameters, reference_times, error, cycle, run_lock, ratio=RATIO):
    """Model and run phase errors from the transistor run's registers at cycle, and the model's code shift."""
    registers, ki_shift = read_snapshots(text, cycle, cycle + 1)
    found = [index for index, time in enumerate(reference_times) if edge_index(time) == cycle]
    if not found:
        raise ValueError(f"the transistor run has no phase error at reference cycle {cycle}")
    first = found[0]
    if error.size - first < CORRECTION_CYCLES + 1:
        raise ValueError(f"the transistor run has {error.size - first} phase errors from cycle {cycle}")
    cycles = [edge_index(time) for time in reference_times[first:]]
    if cycles != list(range(cycle, cycle + len(cycles))):
        raise ValueError(f"the transistor run's phase errors skip reference cycles: {cycles}")
    start = model_figures.at_model_lock(parameters, loop_state(registers["plus"], error[first]), ratio, run_lock)
    run = simulate_from(parameters.with_(ki_shift=ki_shift), ratio, error.size - first, start)
    return run.trace["error"], np.asarray(error[first:], dtype=float), start.fine - registers["plus"]["fine"]


def model_frequency(parameters, band, fine):
    """The model's DCO frequency in Hz at a code, its mirror settled."""
    cumulative, binary_sum, band_offsets = plant.dac_tables(parameters)
    current = plant.dac_current(band, fine, cumulative, binary_sum, band_offsets)
    return float(plant.curve_at(current, parameters.temperature, parameters.curve_current,
                                parameters.curve_frequency)[0])


def open_loop_line(error, frequency_hz, ratio, period=REFERENCE_PERIOD):
    """Phase error at each edge of a loop that holds its preset frequency from the first edge on."""
    return error[0] + np.arange(error.size) * (ratio / frequency_hz - period)


def model_gate(model_error, run_error, model_hz, run_hz, flip, step, ratio, period=REFERENCE_PERIOD):
    """How far the model's correction stands from the transistor run's, and why the run fails, if it does.

    Each trace is taken less its own open-loop line from its own preset
    frequency, so a table that differs from the deck by the 0.02 % they may
    differ leaves no drift in the figure. The edges compared end at the
    transistor run's first decision flip, whose error its earlier decisions
    still set.
    """
    model_error = np.asarray(model_error, dtype=float)
    run_error = np.asarray(run_error, dtype=float)
    if model_error.ndim != 1 or model_error.shape != run_error.shape:
        raise ValueError(f"the model's trace {model_error.shape} and the run's {run_error.shape} do not pair up")
    if run_error.size < 2:
        raise ValueError(f"the transistor run has {run_error.size} phase errors to compare, not two or more")
    if not (np.all(np.isfinite(model_error)) and np.all(np.isfinite(run_error))):
        raise ValueError("a compared phase error is not finite")
    if not (model_hz > 0 and run_hz > 0 and step > 0):
        raise ValueError(f"preset frequencies {model_hz} and {run_hz} Hz and a step of {step} s must be positive")

    # edges up to and including the first one past the flip point
    side = np.sign(run_error - flip)
    if side[0] == 0:
        raise ValueError("the transistor run starts on the detector's flip point")
    flipped = np.flatnonzero(side != side[0])
    edges = int(flipped[0]) + 1 if flipped.size else run_error.size

    model_correction = model_error[:edges] - open_loop_line(model_error[:edges], model_hz, ratio, period)
    run_correction = run_error[:edges] - open_loop_line(run_error[:edges], run_hz, ratio, period)
    gap = float(np.max(np.abs(model_correction - run_correction)))
    failures = []
    if gap > MODEL_STEPS * step:
        failures.append(f"the model's correction from the run's registers stands {gap * 1e12:.1f} ps from the "
                        f"run's over {edges} edges, more than {MODEL_STEPS} steps of {step * 1e12:.2f} ps")
    return {"transistor_model_error_ps": gap * 1e12, "transistor_model_edges": edges,
            "transistor_model_phase_ps": float(np.max(np.abs(model_error - run_error))) * 1e12}, failures


def settle_figures(settling, model):
    """loop.settle_error_pct, the worse step of the two."""
    measured = [settling[f"settle_{step}_cycles"] for step in STEPS]
    predicted = [model[f"model_settle_{step}_cycles"] for step in STEPS]
    return {**model, "settle_error_pct": measure.settle_error_pct(predicted, measured)}


def evaluate_settling(data_path, supply, plus_time, minus_time, release_time):
    """Lock, limit-cycle TIE and step settling of the settling run."""
    data = measure.read_wrdata(data_path, SAVED)
    time = data["time"]
    ref_edges, fb_edges, out_edges, reference_times, error = phase_trace(data, supply)
    lock_levels = np.interp(reference_times + 1e-9, time, data["v(lock)"])

    before = reference_times < plus_time
    cycles = measure.lock_cycles(error[before], lock_levels[before], band=30e-12, threshold=supply / 2)
    figures = {"settling_first_edge_ps": (measure.first_edge_offset(ref_edges, fb_edges, release_time)
                                          + PHASE_STEP) * 1e12,
               "lock_cycles": cycles}
    if cycles >= 3:
        locked = reference_times[before][-cycles:]
        figures["settling_tie_pp_ps"] = measure.tie_pp(out_edges, (locked[0], locked[-1])) * 1e12
        figures["phase_mean_ps"] = float(np.mean(error[before][-cycles:]) * 1e12)

    plus = int(np.searchsorted(reference_times, plus_time))
    minus = int(np.searchsorted(reference_times, minus_time))
    figures["settle_plus_cycles"] = measure.settle_time(error[:minus], plus)
    figures["settle_minus_cycles"] = measure.settle_time(error, minus)
    return figures, reference_times, error


def main():
    # the loop bench is the sign-off run's longest chain of runs, so its
    # runs take memory before those of the other benches
    spice.set_priority(True)
    folder = dco_bench.work_folder()
    supply = analog.supply()
    ratio = ratio_setting()
    print(f"ratio = {ratio}")

    table = characterise(folder / "dco", ratio * 0.1)
    presets = calibrate(table, folder / "calibration", ratio)
    presets["release_cycle"] = hold_release_cycle(presets, folder / "hold", ratio)
    for name in ("cal_band", "cal_fine", "cal_kp", "release_cycle"):
        print(f"{name} = {presets[name]}")
    band, fine, kp = presets["cal_band"], presets["cal_fine"], presets["cal_kp"]
    print(f"table_ghz = {table.frequency(band, fine):.6f}")
    release_time = REFERENCE_OFFSET + presets["release_cycle"] * REFERENCE_PERIOD

    failures = []

    # ten reference cycles on transistors alone, and the model bench's block
    # benches at this corner, beside the rest
    start_cycle = presets["release_cycle"] + TRANSISTOR_START
    deck = loop_deck(presets, supply, release_time, release_time + TRANSISTOR_CYCLES * REFERENCE_PERIOD,
                     TRANSISTOR_STEP, ratio)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_run = pool.submit(spice.run, with_snapshots(deck, start_cycle, start_cycle + 1),
                                     folder / "transistor", name="transistor", memory_gb=TRANSISTOR_GB)
        blocks_run = pool.submit(block_model, folder / "blocks")

        # the characterisation deck at the preset for the node comparison, then
        # the control mirror's pole from one array cell switched on
        step_time = preset_step(ratio)
        preset = analog.dco_step(band, fine, fine + code_map.CELL_CODE, step_time, step_time + 20e-9,
                                 folder / "preset")
        mirror_tau = preset["tau"]
        print(f"mirror_tau_ns = {mirror_tau * 1e9:.3f}")
        print(f"deck_stepped_ghz = {preset['stepped_ghz']:.4f}")

        # the same code with the divider and prescaler running, for the TIE their patterns leave
        try:
            fixed = fixed_code_tie(band, fine, ratio, table.frequency(band, fine), folder / "fixed_code")
        except (spice.SimulationError, ValueError) as failure:
            failures.append(f"fixed-code run: {failure}")
            fixed = {}
        report({name: value for name, value in fixed.items() if name != "fixed_code_tie_ps"})

        # settling run, behavioural oscillator and dividers fitted to the block benches, first
        # up to fb's first edge with the oscillator free from time zero
        parameters, tail = blocks_run.result()
        fitted = settling_fit(tail, ratio, folder / "blocks")
        report({f"settling_{name}": value for name, value in fitted.items()})
        plus_time = release_time + LOCK_CYCLES * REFERENCE_PERIOD - 1e-9
        minus_time = plus_time + STEP_CYCLES * REFERENCE_PERIOD
        steps = [(release_time + 1e-9, PHASE_STEP), (plus_time, REFERENCE_STEP), (minus_time, -REFERENCE_STEP)]
        plus_cycle = presets["release_cycle"] + LOCK_CYCLES
        minus_cycle = plus_cycle + STEP_CYCLES
        spice.run(settling_deck(presets, table, mirror_tau, supply, steps,
                                release_time + START_CYCLES * REFERENCE_PERIOD, ratio, fitted,
                                vectors=START_VECTORS),
                  folder / "settling_start", name="settling")
        free = start_edges(measure.read_wrdata(folder / "settling_start" / "settling.dat", START_VECTORS), supply,
                           release_time)
        _, transistor_log = transistor_run.result()

    transistor, transistor_times, transistor_error = evaluate_transistor(
        folder / "transistor" / "transistor.dat", supply, release_time, ratio)
    counts = transistor.pop("fb_counts")
    window = deck_window(preset["record"], transistor.pop("preset_window"), step_time)
    report({f"deck_{name}": value for name, value in window.items()})
    transistor["deck_agreement_pct"] = (transistor["preset_ghz"] / window["frequency_ghz"] - 1) * 100
    report(transistor)

    # the settling run with fb's first edge on the transistor run's
    start = settling_start(free, transistor["first_edge_ps"] * 1e-12)
    report({"settling_free_first_edge_ps": free["first_edge"] * 1e12, "settling_start_phase_deg": start["init_phase"],
            "settling_release_delay_ps": start["release_delay"] * 1e12})
    deck = settling_deck(presets, table, mirror_tau, supply, steps, minus_time + STEP_CYCLES * REFERENCE_PERIOD,
                         ratio, fitted, **start)
    _, settling_log = spice.run(with_snapshots(deck, plus_cycle, minus_cycle), folder / "settling", name="settling")

    settling, reference_times, error = evaluate_settling(folder / "settling" / "settling.dat", supply,
                                                         plus_time, minus_time, release_time)
    (folder / "lock_transient.json").write_text(json.dumps(
        {"reference_us": (reference_times * 1e6).tolist(), "error_ps": (error * 1e12).tolist(),
         "lock_cycles": settling["lock_cycles"], "lock_end": int(np.searchsorted(reference_times, plus_time)),
         "corner": analog.corner_name(), "run": "settling"}))
    settling_tie = settling.pop("settling_tie_pp_ps", None)
    report(settling)
    gap = settling["settling_first_edge_ps"] - transistor["first_edge_ps"]
    report({"first_edge_gap_ps": gap})
    if abs(gap) > FIRST_EDGE_LIMIT * 1e12:
        failures.append(f"settling run: fb's first edge lands {gap:+.1f} ps from the transistor run's, "
                        f"outside {FIRST_EDGE_LIMIT * 1e12:.0f} ps")

    # the limit cycle's TIE and the one that the fixed code's patterns add
    tie = {"settling_tie_pp_ps": settling_tie, "fixed_code_tie_ps": fixed.get("fixed_code_tie_ps")}
    if None not in tie.values():
        tie["tie_pp_ps"] = sum(tie.values())
    report({name: value for name, value in tie.items() if value is not None})

    step = proportional_step(table, band, fine, kp)
    flip = -parameters.detector_offset
    gate, transistor_failures = transistor_gate(transistor_error, transistor["preset_error_pct"], step, flip,
                                                counts, ratio)
    report({"model_detector_offset_ps": parameters.detector_offset * 1e12, **gate})
    failures += [f"transistor run: {failure}" for failure in transistor_failures]

    # the model bench's parameters from each run's registers. The model's preset
    # is the run's, moved by the codes that moved its start to its own lock code.
    # The transistor run's own is read after release, because its ring still
    # runs 0.03 % fast of that in the window before release at ss
    try:
        model_error, run_error, shift = model_from_registers(transistor_log.read_text(), parameters,
                                                             transistor_times, transistor_error, start_cycle,
                                                             table_lock(table, band, ratio), ratio)
        compared, model_failures = model_gate(model_error, run_error, model_frequency(parameters, band, fine + shift),
                                              transistor["open_loop_ghz"] * 1e9, flip, step, ratio)
    except ValueError as failure:
        failures.append(f"model against the transistor run: {failure}")
    else:
        report(compared)
        failures += [f"model against the transistor run: {failure}" for failure in model_failures]

    # a failure here leaves its figure unprinted, so only its own row fails
    try:
        plus = int(np.searchsorted(reference_times, plus_time))
        minus = int(np.searchsorted(reference_times, minus_time))
        model = model_settling(settling_log.read_text(), parameters, reference_times, error, plus, minus,
                               plus_cycle, minus_cycle, table_lock(table, band, ratio), ratio)
        compared = settle_figures(settling, model)
    except ValueError as failure:
        print(f"loop bench: model against the settling run: {failure}", file=sys.stderr)
    else:
        report(compared)

    for failure in failures:
        print(f"loop bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(spice.bench_main("loop", main))
