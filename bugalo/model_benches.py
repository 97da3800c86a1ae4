from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import analog, code_map, measure, spice

CELL_UNITS = 8
UNIT_LSB = code_map.CELL_CODE // CELL_UNITS
# dco_core's first array cell
STEP_FINE = code_map.BINARY_BITS
# the ring codes as array cells over the base, then the top code
RING_CODES = tuple(code_map.BASE_CODE + code_map.CELL_CODE * cells for cells in (0, 36, 91, 177, 311)) + (
    analog.total_code(code_map.TOP_BAND, code_map.FINE_TOP),)
SWEEP_INDICES = tuple(range(0, code_map.DAC_CELLS, 8 * code_map.BAND_CELLS)) + (code_map.DAC_CELLS - 1,)
PRESCALER_OUTPUTS = [f"ph{index}" for index in range(8)]


def block_preamble(title, header=None, method="trap"):
    """Header, netlist and kit cells without the whole analog top."""
    corner_header, netlist = spice.header_and_netlist()
    header = header or corner_header
    return [title, f".include {header}", f".include {netlist}", f".include {analog.KIT_CELLS}",
            f".options method={method} reltol=2e-3 klu",
            "vsupply vpwr 0 {vdd}"]


def sink_units(code, gate):
    """The sink's switch and unit devices on `gate`, one unit per UNIT_LSB of code, and their count."""
    units = max(int(round(code / UNIT_LSB)), CELL_UNITS)
    return units, [
        f"xsink_switch sink_tail vpwr sink_source 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units // CELL_UNITS} "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xsink sink_source {gate} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={units} "
        "ad=0.145 as=0.145 pd=1.58 ps=1.58",
        # zero-volt ammeter, it forces nothing on iband
        "vsink iband sink_tail 0",
    ]


def sink_lines(code, reference_current):
    """A mirror of the dac's unit device pulling iband, one unit per UNIT_LSB of code.

    The reference diode is one array cell, fed with one cell's share of
    the dac's base current, so the output runs at the dac's own current
    density and drain voltage.
    """
    _, units = sink_units(code, "sink_gate")
    return [
        f"iref vpwr sink_gate {reference_current:.6e}",
        f"xsink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={CELL_UNITS} "
        "ad=0.145 as=0.145 pd=1.58 ps=1.58",
    ] + units


# band_dac's unit devices on nbias: the base and eight a cell
DAC_UNITS = code_map.BASE_CODE // UNIT_LSB + CELL_UNITS * code_map.DAC_CELLS


def bias_sink_lines(code):
    """The dac's unit devices pulling iband, their gates on the bias block's nbias as band_dac's are.

    One unit conducts for each UNIT_LSB of code, and the rest of the
    array's units hang their gates on nbias with their drains on the
    supply, so nbias carries the array's whole gate load and its noise.
    """
    units, lines = sink_units(code, "nbias")
    if units > DAC_UNITS:
        raise ValueError(f"code {code} needs {units} units, band_dac has {DAC_UNITS}")
    if units < DAC_UNITS:
        lines.append(f"xsink_off vpwr nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={DAC_UNITS - units} "
                     "ad=0.145 as=0.145 pd=1.58 ps=1.58")
    return lines


# the clock taps' loads in a ring deck. "blocks" are the divider (held in
# reset) on ck_div and the prescaler with a kit inverter on each phase on
# ck_pre, as in the analog top; "pins" puts each block's ck pins' charge on its
# own tap (analog.TAP_PINS). The ring's frequency follows the taps' loads only
# through the output stages' feedback, and the pins form runs a ring deck in
# about a fifth of the CPU-seconds; the two forms at every corner, temperature
# and code are on the page that `make ring-loads` writes (bugalo/ring_loads.py).
LOADS = analog.LOADS
TAP_PINS = analog.TAP_PINS


def ring_circuit(code, reference_current, header=None, step_ns=None, loads="pins", probe=False, ratio=10,
                 title=None, options=None, enabled=False):
    """ring_deck's circuit without its analysis: dco_core with its ck loads, the sink and the bias block.

    options replaces the preamble's options line. With enabled, dco_en is
    high from the start, for decks that solve an operating point with the
    ring held. Without a reference_current the sink's gates hang on the
    bias block's nbias (bias_sink_lines).
    """
    if loads not in LOADS:
        raise ValueError(f"ring deck loads {loads!r} are not one of {LOADS}")
    if probe and loads != "blocks":
        raise ValueError("only the blocks form has ck pins to probe")
    title = title or f"dco core against control current, code {code}, ck loads as {loads}"
    lines = block_preamble(title, header)
    if options is not None:
        lines = [options if line.startswith(".options") else line for line in lines]
    lines += ["vbias_en bias_en 0 {vdd}"]
    if loads == "blocks":
        lines += [
            "vpresc_en presc_en 0 {vdd}",
            "vdiv_rst div_rst 0 {vdd}",
            f"vn0 n0 0 {{vdd*{(ratio - 8) & 1}}}",
            f"vn1 n1 0 {{vdd*{(ratio - 8) >> 1}}}",
        ]
    stepped = STEP_FINE if step_ns is not None else None
    lines += [f"vfine{index} fine{index} 0 0" for index in range(analog.FINE_BITS) if index != stepped]
    if stepped is not None:
        lines += [f"vfine{stepped}_a fine{stepped}_a 0 pwl(0 {{vdd}} {step_ns:.3f}n {{vdd}} {step_ns + 0.05:.3f}n 0)",
                  f"xout_fine{stepped} fine{stepped}_a 0 0 vpwr vpwr fine{stepped} {analog.KIT_INVERTER}"]
    if enabled:
        lines += ["vdco_en_a dco_en_a 0 0"]
    else:
        lines += [f"vdco_en_a dco_en_a 0 pwl(0 {{vdd}} {analog.ENABLE_TIME * 1e9:.3f}n {{vdd}} "
                  f"{analog.ENABLE_TIME * 1e9 + 0.05:.3f}n 0)"]
    lines += [f"xout_dco_en dco_en_a 0 0 vpwr vpwr dco_en {analog.KIT_INVERTER}"]
    lines += [
        "xbias bias_en nbias vpwr 0 bias",
        "xdco_core " + analog.node_list("fine", analog.FINE_BITS) + " iband nbias dco_en " + " ".join(analog.TAPS)
        + " vpwr 0 dco_core",
        "xclock_buffer ck clk_out vpwr 0 clock_buffer",
        "clink clk_out 0 0.5p",
    ]
    if loads == "blocks":
        pins = {tap: f"{tap}_pins" if probe else tap for tap in TAP_PINS}
        if probe:
            lines += [f"v{tap}_pins {tap} {tap}_pins 0" for tap in TAP_PINS]
        lines += [f"xdivider {pins['ck_div']} div_rst n0 n1 fb vpwr 0 divider",
                  f"xprescaler {pins['ck_pre']} presc_en " + " ".join(PRESCALER_OUTPUTS) + " vpwr 0 prescaler"]
        lines += [f"xin_{node} {node} 0 0 vpwr vpwr {node}_cell {analog.KIT_INVERTER}" for node in PRESCALER_OUTPUTS]
    else:
        lines += [f"c{tap}_pins {tap} 0 {capacitance * 1e15:g}f" for tap, capacitance in TAP_PINS.items()]
    lines += ["* wire estimates, top level and the dac array's own on iband"]
    lines += [f"cw_{tap} {tap} 0 {analog.TAP_WIRE * 1e15:g}f" for tap in analog.TAPS]
    if loads == "blocks":
        lines.append("cw_fb fb 0 5f")
    lines += [
        "cw_iband iband 0 20f",
        "cw_dac_iband iband 0 200f",
        "cw_dac_nbias nbias 0 200f",
    ]
    lines += sink_lines(code, reference_current) if reference_current is not None else bias_sink_lines(code)
    return lines


def ring_deck(code, reference_current, settle_ns=30.0, window_ns=20.0, ratio=10, header=None, step_ns=None,
              loads="pins", probe=False, means_ns=None):
    """dco_core with its ck loads, iband pulled by the sink, nbias from the bias block.

    With step_ns, dco_core's own first array cell (STEP_FINE) turns on at that
    time through a kit inverter, a one-cell step on the real cell and dump path.
    With probe (blocks only), the divider's and prescaler's ck pins hang from
    their taps through ammeters, vck_div_pins and vck_pre_pins, which ck.dat
    records. The means are taken from settle over means_ns, the whole window
    unless given.
    """
    stop_ns = settle_ns + window_ns
    means_stop_ns = stop_ns if means_ns is None else settle_ns + means_ns
    if means_stop_ns > stop_ns:
        raise ValueError(f"the means' window ends at {means_stop_ns} ns, after the run's {stop_ns} ns")
    lines = ring_circuit(code, reference_current, header=header, step_ns=step_ns, loads=loads, probe=probe,
                         ratio=ratio)
    recorded = "v(ck) " + " ".join(f"i(v{tap}_pins)" for tap in TAP_PINS) if probe else "v(ck)"
    lines += [
        f".save {recorded} i(vsink) v(iband) v(nbias)",
        f".tran {analog.MAX_STEP} {stop_ns}n 0 {analog.MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"meas tran sink_current avg i(vsink) from={settle_ns}n to={means_stop_ns}n",
        f"meas tran iband_mean avg v(iband) from={settle_ns}n to={means_stop_ns}n",
        f"meas tran nbias_mean avg v(nbias) from={settle_ns}n to={means_stop_ns}n",
        "print sink_current iband_mean nbias_mean",
        f"wrdata ck.dat {recorded}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequency(time, voltage, settle, supply):
    """Mean frequency from the rising edges after settle, with the swing checked first."""
    late = time > settle
    swing = np.ptp(voltage[late]) if late.any() else 0.0
    if swing < supply / 2:
        raise spice.SimulationError(f"ck swings only {swing:.3f} V, the ring does not run")
    rising = measure.edges(time, voltage, supply / 2)
    rising = rising[rising > settle]
    if rising.size < 5:
        raise spice.SimulationError(f"only {rising.size} rising edges on ck after {settle * 1e9:.0f} ns")
    return (rising.size - 1) / (rising[-1] - rising[0])


def ring_window(code):
    # the lowest code runs near 0.21 GHz at ss, -40 C, so it is read over 40 ns
    return 40e-9 if code <= RING_CODES[0] else 20e-9


def ring_point(code, reference_current, folder, settle=30e-9, window=None, header=None, loads="pins"):
    """Frequency in Hz and the current in A that the sink pulls from iband."""
    window = ring_window(code) if window is None else window
    deck = ring_deck(code, reference_current, settle_ns=settle * 1e9, window_ns=window * 1e9, header=header,
                     loads=loads)
    values, _ = spice.run(deck, folder, name=f"ring_{code}")
    return ring_result(code, values, folder, settle)


def ring_result(code, values, folder, settle, recorded=("v(ck)",)):
    """ring_point's figures from a finished ring deck's printed values and its ck.dat, which holds `recorded`."""
    missing = {"sink_current", "iband_mean", "nbias_mean"} - set(values)
    if missing:
        raise spice.SimulationError(f"ring at code {code}: {sorted(missing)} not printed in {folder}")
    data = measure.read_wrdata(Path(folder) / "ck.dat", list(recorded))
    try:
        frequency = ring_frequency(data["time"], data["v(ck)"], settle, analog.supply())
    except spice.SimulationError as error:
        raise spice.SimulationError(f"ring at code {code} in {folder}: {error}") from None
    if values["sink_current"] <= 0:
        raise spice.SimulationError(f"ring at code {code}: the sink carries {values['sink_current']:.3e} A")
    return {"frequency_hz": frequency, "current_a": values["sink_current"],
            "iband": values["iband_mean"], "nbias": values["nbias_mean"]}


def sweep_groups(indices=SWEEP_INDICES):
    """Array groups of the unit sweep: the cells that one step of the sweep turns on share an instance."""
    keys = [next((step for step, index in enumerate(indices) if cell < index), None) for cell in range(analog.CELLS)]
    return analog.array_groups(keys)


def sweep_deck(supply, indices=SWEEP_INDICES, header=None, grouped=True):
    """bias and band_dac at DC, iband held by dco_core's control mirror, one operating point per array index.

    grouped=False keeps every array cell on its own line.
    """
    if grouped:
        groups = sweep_groups(indices)
    else:
        groups = [analog.Group(f"cell{cell}", (cell,)) for cell in range(analog.CELLS)]
    lines = block_preamble("band dac operating points against array index", header)
    lines += ["vbias_en bias_en 0 {vdd}", "vdco_en dco_en 0 0"]
    lines += [f"v{group.line} {group.line} 0 0" for group in groups]
    lines += [f"vfine{index} fine{index} 0 0" for index in range(analog.FINE_BITS)]
    lines += ["xbias bias_en nbias vpwr 0 bias"]
    if grouped:
        lines += analog.grouped_dac(groups).splitlines()
        lines.append("xband_dac " + " ".join(group.line for group in groups) + " nbias dac_iband vpwr 0 band_dac_grouped")
    else:
        lines.append("xband_dac " + analog.node_list("cell", analog.CELLS) + " nbias dac_iband vpwr 0 band_dac")
    lines += [
        "xdco_core " + analog.node_list("fine", analog.FINE_BITS) + " iband nbias dco_en " + " ".join(analog.TAPS)
        + " vpwr 0 dco_core",
        "* zero-volt ammeter between the dac and the control mirror",
        "vdac iband dac_iband 0",
        "cw_iband iband 0 20f",
        ".control",
    ]
    conducting = 0
    for step, index in enumerate(indices):
        lines += [f"alter v{group.line} dc={supply:g}" for group in groups if conducting <= group.cells[0] < index]
        conducting = max(conducting, index)
        lines += ["op", f"let dac_current_{step} = i(vdac)", f"let iband_voltage_{step} = v(iband)",
                  f"let nbias_voltage_{step} = v(nbias)",
                  f"print dac_current_{step} iband_voltage_{step} nbias_voltage_{step}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_sweep(folder, indices=SWEEP_INDICES, header=None, grouped=True):
    """dac current in A at total codes BASE_CODE + CELL_CODE T, with iband and nbias voltages."""
    values, _ = spice.run(sweep_deck(analog.supply(), indices, header, grouped), folder, name="unit_sweep")
    currents, iband, nbias = [], [], []
    for step, index in enumerate(indices):
        names = (f"dac_current_{step}", f"iband_voltage_{step}", f"nbias_voltage_{step}")
        if any(name not in values for name in names):
            raise spice.SimulationError(f"unit sweep: array index {index} not printed in {folder}")
        currents.append(values[names[0]])
        iband.append(values[names[1]])
        nbias.append(values[names[2]])
    codes = analog.BASE_CODE + code_map.CELL_CODE * np.asarray(indices, dtype=float)
    return {"codes": codes, "current_a": np.asarray(currents), "iband": np.asarray(iband),
            "nbias": np.asarray(nbias)}


def check_sweep(codes, current):
    codes = np.asarray(codes, dtype=float)
    current = np.asarray(current, dtype=float)
    if codes.size < 2 or codes.shape != current.shape:
        raise ValueError("the unit sweep needs at least two codes with one current each")
    if not np.all(np.isfinite(current)) or np.any(np.diff(codes) <= 0) or np.any(np.diff(current) <= 0):
        raise ValueError("the dac current does not rise with code")
    return codes, current


def cell_current(codes, current):
    """Mean current of one array cell over the sweep, in A."""
    codes, current = check_sweep(codes, current)
    return code_map.CELL_CODE * (current[-1] - current[0]) / (codes[-1] - codes[0])


def sink_reference(codes, current):
    """One cell's share of the base current, which sets the sink's reference diode.

    The base runs at iband's highest voltage, like the sink's diode, so the
    sink lands within a few tenths of a percent of the dac's current. The
    mean cell current over the sweep would leave it about 2.6 % low (tt),
    because iband falls as cells turn on.
    """
    codes, current = check_sweep(codes, current)
    return code_map.CELL_CODE * current[0] / codes[0]


def ring_code(current, reference_current):
    """The ring deck's code whose sink carries `current` from a given reference.

    The sink carries reference_current over CELL_CODE a code, so its code
    is not the dac's code for the same current, which reads higher where
    iband has fallen with the cells that conduct.
    """
    if not reference_current > 0 or not current > 0:
        raise ValueError(f"a current of {current} A from a reference of {reference_current} A sets no code")
    return int(round(current * code_map.CELL_CODE / reference_current))


def code_of_current(current, codes, sweep_current):
    """Equivalent total code of a control current, linear beyond the swept ends."""
    codes, sweep_current = check_sweep(codes, sweep_current)
    current = np.asarray(current, dtype=float)
    inside = np.interp(current, sweep_current, codes)
    low_slope = (codes[1] - codes[0]) / (sweep_current[1] - sweep_current[0])
    high_slope = (codes[-1] - codes[-2]) / (sweep_current[-1] - sweep_current[-2])
    below = codes[0] + (current - sweep_current[0]) * low_slope
    above = codes[-1] + (current - sweep_current[-1]) * high_slope
    return np.where(current < sweep_current[0], below, np.where(current > sweep_current[-1], above, inside))


def current_of_code(code, codes, sweep_current):
    codes, sweep_current = check_sweep(codes, sweep_current)
    return float(np.interp(code, codes, sweep_current))


def resample_curve(codes, frequencies, grid):
    """Frequency on a common code grid, monotone cubic in log-log.

    The ring follows a power of current closely, so log-log interpolation
    keeps the curve within a few ppm between points eight to a decade apart
    where a straight line would miss by 0.2 %.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.shape != frequencies.shape:
        raise ValueError("a ring curve needs at least three points with one frequency each")
    if np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the ring frequency does not rise with control current")
    shape = PchipInterpolator(np.log(codes), np.log(frequencies), extrapolate=True)
    return np.exp(shape(np.log(np.asarray(grid, dtype=float))))


# control mirror and nbias after a code step

STEP_AT = 30e-9
STEP_SETTLE = 20e-9
STEP_STOP = 50e-9
MIRROR_CODE = code_map.BASE_CODE + code_map.CELL_CODE * 160
SETTLE_BOUND = 2e-4


def mirror_step(code, reference_current, folder, header=None, loads="pins"):
    """The ring's frequency after dco_core's first array cell turns on, and its time constant."""
    deck = ring_deck(code, reference_current, settle_ns=STEP_SETTLE * 1e9, window_ns=(STEP_STOP - STEP_SETTLE) * 1e9,
                     header=header, step_ns=STEP_AT * 1e9, loads=loads)
    spice.run(deck, folder, name=f"mirror_step_{code}")
    return mirror_result(folder)


def mirror_result(folder):
    """mirror_step's figures from its finished deck's ck.dat."""
    data = measure.read_wrdata(Path(folder) / "ck.dat", ["v(ck)"])

    # swing and edge count first
    ring_frequency(data["time"], data["v(ck)"], STEP_SETTLE, analog.supply())
    rising = measure.edges(data["time"], data["v(ck)"], analog.supply() / 2)
    rising = rising[rising > STEP_SETTLE]
    # the step starts at the middle of the driver's input edge
    start = STEP_AT + 25e-12
    try:
        tau, initial, final = phase_step(rising, start)
    except ValueError as error:
        raise spice.SimulationError(f"mirror step in {folder}: {error}") from None
    if final <= initial:
        raise spice.SimulationError(f"mirror step in {folder}: the ring slowed when a cell turned on")
    return {"tau": tau, "initial_hz": initial, "final_hz": final, "step_time": start}


def phase_step(rising, step_time):
    """Time constant, initial and final frequency of a one-pole frequency step, fitted to the edges' phase.

    Single periods of a ring run at analog.MAX_STEP scatter by about
    0.1 %, while the edges' phase stays within a picosecond, so the fit is
    made on the edge count against time, where the pole shows as a lag of
    (final - initial) tau cycles.
    """
    from scipy.optimize import least_squares

    rising = np.asarray(rising, dtype=float)
    if rising.size < 10 or np.sum(rising <= step_time) < 4 or np.sum(rising > step_time) < 6:
        raise ValueError("too few edges on one side of the step")
    since = (rising - step_time) * 1e9
    count = np.arange(rising.size, dtype=float)
    before = since <= 0
    initial = (before.sum() - 1) / (since[before][-1] - since[before][0])
    after = ~before
    final = (after.sum() - 1) / (since[after][-1] - since[after][0])

    def phase(parameters):
        start, low, high, tau = parameters
        lag = (high - low) * tau * (1.0 - np.exp(-np.clip(since, 0.0, None) / tau))
        return np.where(before, start + low * since, start + high * since - lag)

    guess = [count[before][-1] - initial * since[before][-1], initial, final, 1.0]
    fit = least_squares(lambda parameters: phase(parameters) - count, guess,
                        bounds=([-np.inf, 0.0, 0.0, 1e-3], [np.inf, np.inf, np.inf, since[-1]]))
    _, low, high, tau = fit.x
    # a one-cell step is near 0.3 %, edge scatter alone moves the fit by a few 1e-5
    if abs(high - low) < 2e-4 * low:
        raise ValueError("the frequency did not step")
    return float(tau * 1e-9), float(low * 1e9), float(high * 1e9)


DAC_STEP_START = 160
# a fine step of one band and a step of 32 bands. The names, which the figures
# carry, count 512 LSB a band
DAC_STEPS = (("fine512", code_map.BAND_CELLS, 20e-9), ("band32", 32 * code_map.BAND_CELLS, 220e-9))
DAC_STEP_STOP = 420e-9
DAC_STEP_MAX = "500p"


def dac_step_deck(supply, start=DAC_STEP_START, steps=DAC_STEPS, stop=DAC_STEP_STOP, header=None, grouped=True):
    """bias, band_dac and dco_core with the ring off, array cells stepped by pwl lines.

    The cells of one step move together, so grouped runs each step's cells,
    and those held on or off, as one instance of the array cell.
    """
    # no ring runs here, and trap rings sample to sample on the source currents at long steps
    lines = block_preamble("band dac current and nbias after code steps", header, method="gear")
    lines += ["vbias_en bias_en 0 {vdd}", "vdco_en dco_en 0 0"]
    first = start
    step_of = {}
    for index, (_, count, _) in enumerate(steps):
        step_of.update((cell, index) for cell in range(first, first + count))
        first += count
    if first > analog.CELLS:
        raise ValueError(f"the steps need array cells up to {first - 1}, band_dac has {analog.CELLS}")
    keys = [("step", step_of[cell]) if cell in step_of else cell < start for cell in range(analog.CELLS)]
    if grouped:
        groups = analog.array_groups(keys)
    else:
        groups = [analog.Group(f"cell{cell}", (cell,)) for cell in range(analog.CELLS)]
    for group in groups:
        cell = group.cells[0]
        if cell in step_of:
            time = steps[step_of[cell]][2] * 1e9
            lines.append(f"v{group.line} {group.line} 0 dc 0 pwl(0 0 {time:.3f}n 0 {time + 0.05:.3f}n {supply:g})")
        else:
            lines.append(f"v{group.line} {group.line} 0 {supply if cell < start else 0:g}")
    lines += [f"vfine{index} fine{index} 0 0" for index in range(analog.FINE_BITS)]
    lines += ["xbias bias_en nbias vpwr 0 bias"]
    if grouped:
        lines += analog.grouped_dac(groups).splitlines()
        lines.append("xband_dac " + " ".join(group.line for group in groups)
                     + " nbias dac_iband vpwr 0 band_dac_grouped")
    else:
        lines.append("xband_dac " + analog.node_list("cell", analog.CELLS) + " nbias dac_iband vpwr 0 band_dac")
    lines += [
        "xdco_core " + analog.node_list("fine", analog.FINE_BITS) + " iband nbias dco_en " + " ".join(analog.TAPS)
        + " vpwr 0 dco_core",
        "* zero-volt ammeter between the dac and the control mirror",
        "vdac iband dac_iband 0",
        "cw_iband iband 0 20f",
        ".save i(vdac) v(nbias) v(iband)",
        f".tran {DAC_STEP_MAX} {stop * 1e9:.1f}n 0 {DAC_STEP_MAX}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata dac_step.dat i(vdac) v(nbias) v(iband)",
    ]
    # each step's settled current from an operating point, because the tail outlasts the record
    for index in range(len(steps)):
        lines += [f"alter v{group.line} dc={supply:g}" for group in groups if step_of.get(group.cells[0]) == index]
        lines += ["op", f"let final_current_{index} = i(vdac)", f"print final_current_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_steps(folder, header=None, grouped=True):
    """The dac's current into the mirror and nbias after each step of DAC_STEPS."""
    deck = dac_step_deck(analog.supply(), header=header, grouped=grouped)
    values, _ = spice.run(deck, folder, name="dac_steps")
    return dac_step_results(folder, values)


def dac_step_results(folder, values):
    """dac_steps' figures from its record in folder and the values its deck printed."""
    data = measure.read_wrdata(Path(folder) / "dac_step.dat", ["i(vdac)", "v(nbias)", "v(iband)"])
    bounds = [time for _, _, time in DAC_STEPS] + [DAC_STEP_STOP]
    results = {}
    for index, ((name, count, time), end) in enumerate(zip(DAC_STEPS, bounds[1:])):
        if f"final_current_{index}" not in values:
            raise spice.SimulationError(f"dac steps: the settled current after {name} is not printed in {folder}")
        try:
            results[name] = step_tail(data["time"], data["i(vdac)"], time, end, final=values[f"final_current_{index}"])
        except ValueError as error:
            raise spice.SimulationError(f"dac step {name} in {folder}: {error}") from None
        results[name]["cells"] = count
        inside = (data["time"] > time - 5e-9) & (data["time"] <= end)
        results[name]["time"] = data["time"][inside].tolist()
        results[name]["current_a"] = data["i(vdac)"][inside].tolist()
        results[name]["nbias"] = data["v(nbias)"][inside].tolist()
    return results


# a tail under a thousandth of its step after the skip moves a 1024-code step
# by about one LSB, a twentieth of the smallest kp
NEGLIGIBLE_SHARE = 1e-3


def step_tail(time, current, step_time, end, final, skip=10e-9, before=5e-9, floor=0.05):
    """Slow tail of a current step as one pole, share = fraction exp(-(t - step) / tau) of the step.

    final is the settled current from an operating point. The first few
    nanoseconds belong to iband and the array's drains and are left out
    (`skip`). The slow tail then deepens while nbias sags and recovers with
    the bias block, so the pole is fitted to the recovery, from its deepest
    point on while the share stays above `floor` of that depth, and carried
    back to the step.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 10 or not np.all(np.isfinite(current)):
        raise ValueError("a current step needs matching, finite time and current records")
    ahead = (time > step_time - before) & (time < step_time)
    late = (time > step_time + skip) & (time <= end)
    if ahead.sum() < 3 or late.sum() < 10:
        raise ValueError(f"too few samples around the step at {step_time * 1e9:.1f} ns")
    initial = float(np.mean(current[ahead]))
    change = final - initial
    if abs(change) < 1e-3 * abs(initial):
        raise ValueError(f"the current did not step at {step_time * 1e9:.1f} ns")
    since = time[late] - step_time
    share = (current[late] - final) / change
    deepest = int(np.argmax(np.abs(share)))
    sign = np.sign(share[deepest])
    if abs(share[deepest]) < NEGLIGIBLE_SHARE:
        # nothing left to fit once the first nanoseconds have passed, so the
        # tail takes no share and the skip as its pole, and every term it
        # feeds vanishes
        return {"initial_a": initial, "final_a": float(final), "fraction": 0.0, "tau": skip,
                "step_time": step_time, "end_share": float(share[-1]), "deepest_share": float(share[deepest]),
                "deepest_s": float(since[deepest])}
    recovery = share[deepest:] * sign
    kept = np.flatnonzero(recovery < floor * recovery[0])
    stop = kept[0] if kept.size else recovery.size
    if stop < 5:
        raise ValueError(f"the tail after {step_time * 1e9:.1f} ns is too short to fit")
    slope, intercept = np.polyfit(since[deepest:deepest + stop], np.log(recovery[:stop]), 1)
    if slope >= 0:
        raise ValueError(f"the tail after {step_time * 1e9:.1f} ns does not recover within the record")
    return {"initial_a": initial, "final_a": float(final), "fraction": float(sign * np.exp(intercept)),
            "tau": float(-1.0 / slope), "step_time": step_time, "end_share": float(share[-1]),
            "deepest_share": float(share[deepest]), "deepest_s": float(since[deepest])}


def worst_tail(tails):
    """The step whose tail moves the phase most, fraction times time constant."""
    if not tails:
        raise ValueError("no step tails to choose from")
    return max(tails, key=lambda name: abs(tails[name]["fraction"] * tails[name]["tau"]))


def log_slope(code, codes, frequencies):
    """d ln f / d ln code of a curve, from its neighbouring points."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    index = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
    return float(np.log(frequencies[index] / frequencies[index - 1]) / np.log(codes[index] / codes[index - 1]))


def mirror_filter(time, current, tau):
    """current through a one-pole mirror, exact for a record that is linear between samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    out = np.empty_like(current)
    out[0] = current[0]
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / tau)
        slope = (current[index] - current[index - 1]) / step
        out[index] = (current[index] - slope * tau
                      + (out[index - 1] - current[index - 1] + slope * tau) * decay)
    return out


def settle_cycles(time, error, step_time, period, bound=SETTLE_BOUND):
    """Reference cycles from the step until the fractional frequency error stays within bound."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or not np.all(np.isfinite(error)):
        raise ValueError("settling needs matching, finite time and error records")
    after = time >= step_time
    if not np.any(after):
        raise ValueError("the record ends before the step")
    outside = np.flatnonzero(after & (np.abs(error) > bound))
    if outside.size and outside[-1] == time.size - 1:
        raise ValueError(f"the frequency is still {abs(error[-1]) * 100:.3f} % off at the end of the record")
    last = time[outside[-1] + 1] if outside.size else step_time
    return float((last - step_time) / period)


def dac_step_error(tail, mirror_tau, slope, points=4000):
    """Fractional frequency error after a dac step, its current through the mirror pole.

    Past the end of the record the last error decays with the fitted time
    constant, so a tail that outlasts the record still gives a settling time.
    """
    time = np.asarray(tail["time"])
    filtered = mirror_filter(time, np.asarray(tail["current_a"]), mirror_tau)
    since = np.linspace(0.0, 20 * tail["tau"], points)[1:]
    later = time[-1] + since
    extended = tail["final_a"] + (filtered[-1] - tail["final_a"]) * np.exp(-since / tail["tau"])
    current = np.concatenate((filtered, extended))
    return np.concatenate((time, later)), slope * (current - tail["final_a"]) / tail["final_a"]


def mirror_step_error(step, nbias_fraction, nbias_tau, code, points=20000):
    """Fractional frequency error after a one-cell step: the fitted mirror pole and the dac's nbias tail.

    The ring's single cycles scatter by about 0.1 % at analog.MAX_STEP, so
    the fitted pole stands in for them.
    """
    span = max(20 * step["tau"], 10 * nbias_tau)
    since = np.linspace(0.0, span, points)
    error = (step["initial_hz"] / step["final_hz"] - 1.0) * np.exp(-since / step["tau"])
    error += nbias_fraction * code_map.CELL_CODE / code * np.exp(-since / nbias_tau)
    return step["step_time"] + since, error


# detector

REFERENCE_PERIOD = 10e-9
EDGE = 80e-12
FIRST_EDGE = 1e-9
# 1 ps apart near zero, doubling out to half a nanosecond so a gross offset still shows
COARSE_SKEWS_PS = (-512.0, -128.0, -32.0, -12.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0,
                   6.0, 8.0, 12.0, 32.0, 128.0, 512.0)
FINE_POINTS = 9
DETECTOR_VECTORS = ["v(ref)", "v(fb)", "v(dec)", "v(xdut.early_n)", "v(xdut.late_n)"]
DETECTOR_STEP = "10p"


def detector_deck(skews_ps, header=None, high=4.5e-9):
    """The detector with one fb edge a reference cycle, each at its own skew from ref.

    ref and fb come from 50-ohm sources with equal edges, fb high for about
    its divider's high time; dec drives a kit buffer as the logic's input.
    """
    cycles = len(skews_ps)
    stop = FIRST_EDGE + (cycles + 0.5) * REFERENCE_PERIOD
    points = ["0 0"]
    for cycle, skew in enumerate(skews_ps):
        rise = FIRST_EDGE + cycle * REFERENCE_PERIOD + skew * 1e-12
        points += [f"{rise * 1e9:.6f}n 0", f"{(rise + EDGE) * 1e9:.6f}n {{vdd}}",
                   f"{(rise + EDGE + high) * 1e9:.6f}n {{vdd}}", f"{(rise + 2 * EDGE + high) * 1e9:.6f}n 0"]
    lines = block_preamble("detector decisions against fb skew", header)
    lines += [
        f"vref_source ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:.3f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(REFERENCE_PERIOD / 2 - EDGE) * 1e9:.3f}n {REFERENCE_PERIOD * 1e9:.3f}n)",
        "rref ref_source ref 50",
        "vfb_source fb_source 0 pwl(" + " ".join(points) + ")",
        "rfb fb_source fb 50",
        "xdut ref fb dec vpwr 0 detector",
        f"xload dec 0 0 vpwr vpwr dec_load {analog.KIT_BUFFER}",
        "* wire estimates, top level",
        "cw_fb fb 0 5f",
        ".save " + " ".join(DETECTOR_VECTORS),
        f".tran {DETECTOR_STEP} {stop * 1e9:.3f}n 0 {DETECTOR_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata detector.dat " + " ".join(DETECTOR_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detector_decisions(data, skews_ps, supply):
    """Per cycle: the decision (1 for fb late), the latch's split time and dec's delay after ref."""
    time = data["time"]
    ref_edges = measure.edges(time, data["v(ref)"], supply / 2)
    if ref_edges.size < len(skews_ps):
        raise spice.SimulationError(f"{ref_edges.size} ref edges for {len(skews_ps)} skews")
    split = data["v(xdut.late_n)"] - data["v(xdut.early_n)"]
    dec = data["v(dec)"]
    rows = []
    level = None
    for cycle, skew in enumerate(skews_ps):
        edge = ref_edges[cycle]
        window = (time > edge) & (time < edge + REFERENCE_PERIOD * 0.45)
        sample = min(np.searchsorted(time, edge + REFERENCE_PERIOD * 0.95), time.size - 1)
        held = 1 if dec[sample] > supply / 2 else 0
        try:
            resolve = measure.edges(time[window], np.abs(split[window]), supply / 2)[0]
        except ValueError:
            # the pair never split by half the supply while ref was high: a metastable decision, read from dec
            resolve = None
        if resolve is not None:
            # late_n falls when fb is late
            decision = 1 if split[np.searchsorted(time, resolve)] < 0 else 0
            if held != decision:
                raise spice.SimulationError(f"dec reads {held} at {skew:+g} ps where the latch decided {decision}")
        decision = held
        delay = None
        if level is not None and level != decision:
            later = (time > edge) & (time < edge + REFERENCE_PERIOD * 0.95)
            crossings = measure.edges(time[later], dec[later], supply / 2, rising=bool(decision))
            delay = float(crossings[0] - edge)
        level = decision
        rows.append({"skew_ps": float(skew), "decision": decision,
                     "resolve_s": None if resolve is None else float(resolve - edge), "delay_s": delay})
    return rows


def flip_point(rows):
    """Skew at which the decisions turn from early to late, from the two nearest opposite points."""
    if not rows:
        raise ValueError("no detector decisions")
    rows = sorted(rows, key=lambda row: row["skew_ps"])
    decisions = [row["decision"] for row in rows]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("the detector must read the earliest fb as early and the latest as late")
    if any(later < earlier for earlier, later in zip(decisions, decisions[1:])):
        raise ValueError("the detector's decisions are not monotonic in skew")
    index = decisions.index(1)
    return 0.5 * (rows[index - 1]["skew_ps"] + rows[index]["skew_ps"]), rows[index]["skew_ps"] - rows[index - 1]["skew_ps"]


def regeneration(points, smallest=0.005, largest=1.0):
    """Latch time constant and intercept from split time against ln of the distance to the flip point.

    points are (distance in ps, split time in s) pairs.
    """
    distance = np.array([item[0] for item in points], dtype=float)
    resolve = np.array([item[1] for item in points], dtype=float)
    used = (distance >= smallest) & (distance <= largest)
    if used.sum() < 4:
        raise ValueError("too few skews near the flip point to fit the latch's regeneration")
    slope, intercept = np.polyfit(np.log(distance[used] * 1e-12), resolve[used], 1)
    tau = -slope
    if tau <= 0:
        raise ValueError("the latch does not slow down near the flip point")
    return float(tau), float(intercept)


def metastable_window(tau, intercept, available):
    """Skew range in s whose decision is still unresolved after `available` s."""
    if tau <= 0:
        raise ValueError("the regeneration time constant must be positive")
    return 2.0 * float(np.exp(-(available - intercept) / tau)) if available > intercept else float("inf")


def sided(rows):
    """Rows grouped by the decision before them, the latch's last state moving the flip point."""
    groups = {"early": [], "late": []}
    for before, row in zip(rows, rows[1:]):
        groups["late" if before["decision"] else "early"].append(row)
    return groups


def sweep_skews(bracket_early=None, bracket_late=None, points=FINE_POINTS):
    """Skews rising through the flip point after early decisions, then falling through it after late ones.

    Rising, each skew up to the first late decision follows an early one, and
    falling the other way round. Without brackets the coarse set is used,
    led by one extra cycle at its earliest skew so that its first point has
    a decision before it.
    """
    if bracket_early is None:
        return [COARSE_SKEWS_PS[0]] + list(COARSE_SKEWS_PS) + list(COARSE_SKEWS_PS[::-1])
    rising = list(np.linspace(*bracket_early, points + 2)[:-1])
    falling = list(np.linspace(*bracket_late, points + 2)[::-1][:-1])
    return [float(skew) for skew in rising + falling]


def detector_sweep(folder, header=None):
    """Detector flip points after an early and after a late decision, dec's delay and the latch's regeneration."""
    supply = analog.supply()
    groups = {"early": [], "late": []}
    delays = []
    flips = {}
    for stage in ("coarse", "fine"):
        if stage == "coarse":
            skews = sweep_skews()
        else:
            skews = sweep_skews(*(flips[side][2] for side in ("early", "late")))
        local = Path(folder) / stage
        spice.run(detector_deck(skews, header=header), local, name=f"detector_{stage}")
        data = measure.read_wrdata(local / "detector.dat", DETECTOR_VECTORS)
        rows = detector_decisions(data, skews, supply)
        delays += [row["delay_s"] for row in rows if row["delay_s"] is not None]
        for side, found in sided(rows).items():
            groups[side] += found
        for side in ("early", "late"):
            try:
                flip, spacing = flip_point(groups[side])
            except ValueError as error:
                raise spice.SimulationError(f"detector {stage} sweep after {side} decisions in {folder}: "
                                            f"{error}") from None
            flips[side] = (flip, spacing, (flip - spacing / 2, flip + spacing / 2))
    points = [(abs(row["skew_ps"] - flips[side][0]), row["resolve_s"]) for side in groups for row in groups[side]
              if row["resolve_s"] is not None]
    unresolved = [abs(row["skew_ps"] - flips[side][0]) for side in groups for row in groups[side]
                  if row["resolve_s"] is None]
    # a gross offset leaves the fine points far apart, so the fit reaches out to three of their steps
    spacing = max(flips[side][1] for side in flips)
    tau, intercept = regeneration(points, largest=max(1.0, 3 * spacing))
    if not delays:
        raise spice.SimulationError(f"dec never changed in {folder}")
    after_early, after_late = flips["early"][0], flips["late"][0]
    return {"flip_ps": 0.5 * (after_early + after_late), "flip_after_early_ps": after_early,
            "flip_after_late_ps": after_late, "hysteresis_ps": after_early - after_late,
            "spacing_ps": max(flips[side][1] for side in flips),
            "tau": tau, "intercept": intercept, "dec_delay": max(delays), "sides": groups,
            "unresolved": len(unresolved), "unresolved_ps": max(unresolved, default=0.0)}


# divider release

RELEASE_PHASES = 4
RESET_CYCLES = 6
RUN_PERIODS = 2.5
DIVIDER_RATIOS = (8, 9, 10)


def release_times(ratio, phases=RELEASE_PHASES):
    """Reference edges at which the divider is released, each at its own phase of ck."""
    clock = REFERENCE_PERIOD / ratio
    segment = RESET_CYCLES * clock + RUN_PERIODS * REFERENCE_PERIOD
    return [FIRST_EDGE + index * segment + RESET_CYCLES * clock + (index / phases) * clock for index in range(phases)]


def divider_deck(ratio, header=None, phases=RELEASE_PHASES):
    """The divider on a ck of N times the reference, reset by the logic's driver and released at several phases.

    ck comes from a 50-ohm source through a kit buffer, rst through a kit
    inverter as from the logic, and fb drives the detector.
    """
    clock = REFERENCE_PERIOD / ratio
    releases = release_times(ratio, phases)
    stop = releases[-1] + RUN_PERIODS * REFERENCE_PERIOD
    # rst_a low holds the divider in reset, its rising edge on a reference edge releases it
    points = ["0 0"]
    for index, release in enumerate(releases):
        if index:
            hold = release - RESET_CYCLES * clock
            points += [f"{hold * 1e9:.4f}n {{vdd}}", f"{(hold + 0.05e-9) * 1e9:.4f}n 0"]
        points += [f"{release * 1e9:.4f}n 0", f"{(release + 0.05e-9) * 1e9:.4f}n {{vdd}}"]
    step = f"{clock / 50 * 1e12:.1f}p"
    lines = block_preamble(f"divider release at ratio {ratio}", header)
    lines += [
        f"vck_source ck_source 0 pulse(0 {{vdd}} 0 60p 60p {(clock / 2 - 60e-12) * 1e12:.1f}p {clock * 1e12:.1f}p)",
        "rck ck_source ck_in 50",
        f"xck_driver ck_in 0 0 vpwr vpwr ck {analog.KIT_BUFFER}",
        "vrst_a div_rst_a 0 pwl(" + " ".join(points) + ")",
        f"xout_div_rst div_rst_a 0 0 vpwr vpwr div_rst {analog.KIT_INVERTER}",
        f"vn0 n0 0 {{vdd*{(ratio - 8) & 1}}}",
        f"vn1 n1 0 {{vdd*{(ratio - 8) >> 1}}}",
        "xdivider ck div_rst n0 n1 fb vpwr 0 divider",
        "vref ref 0 0",
        "xdetector ref fb dec vpwr 0 detector",
        "* wire estimates, top level",
        f"cw_ck ck 0 {analog.TAP_WIRE * 1e15:g}f",
        "cw_fb fb 0 5f",
        ".save v(ck) v(div_rst) v(fb)",
        f".tran {step} {stop * 1e9:.3f}n 0 {step}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata divider.dat v(ck) v(div_rst) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_releases(data, ratio, releases, supply):
    """Per release: ck edges up to the first fb edge, that edge against the next reference edge, fb high time."""
    clock = REFERENCE_PERIOD / ratio
    time = data["time"]
    try:
        ck = measure.edges(time, data["v(ck)"], supply / 2)
        resets = measure.edges(time, data["v(div_rst)"], supply / 2, rising=False)
        fb_rise = measure.edges(time, data["v(fb)"], supply / 2)
        fb_fall = measure.edges(time, data["v(fb)"], supply / 2, rising=False)
    except ValueError as error:
        raise spice.SimulationError(f"divider at ratio {ratio}: {error}") from None
    rows = []
    for release in releases:
        after = resets[resets > release]
        if after.size == 0:
            raise spice.SimulationError(f"rst never fell after the release at {release * 1e9:.2f} ns")
        let_go = after[0]
        rises = fb_rise[(fb_rise > let_go) & (fb_rise < let_go + (RUN_PERIODS - 0.2) * REFERENCE_PERIOD)]
        if rises.size < 2:
            raise spice.SimulationError(f"ratio {ratio}: {rises.size} fb edges after the release at "
                                        f"{release * 1e9:.2f} ns")
        first_ck = ck[ck > let_go][0]
        count = int(np.floor((rises[0] - first_ck) / clock)) + 1
        falls = fb_fall[fb_fall > rises[1]]
        if falls.size == 0:
            raise spice.SimulationError(f"ratio {ratio}: fb never falls after its second edge")
        rows.append({"release_s": release, "count": count,
                     "latency_s": float(rises[0] - release),
                     "offset_s": float(rises[0] - (release + REFERENCE_PERIOD)),
                     "period_cycles": float((rises[1] - rises[0]) / clock),
                     "high_cycles": int(round((falls[0] - rises[1]) / clock))})
    return rows


def divider_run(ratio, folder, header=None):
    spice.run(divider_deck(ratio, header=header), folder, name=f"divider_{ratio}")
    data = measure.read_wrdata(Path(folder) / "divider.dat", ["v(ck)", "v(div_rst)", "v(fb)"])
    return divider_releases(data, ratio, release_times(ratio), analog.supply())


def release_spread(rows_by_ratio, phases=RELEASE_PHASES):
    """Nominal first-edge offset and the window it spans over the release phase, over every ratio.

    The phases sample one ck period, so the sampled span is widened by one
    phase step to the whole period the offset can take.
    """
    if not rows_by_ratio:
        raise ValueError("no divider runs")
    offsets = [row["offset_s"] for rows in rows_by_ratio.values() for row in rows]
    widest = max(REFERENCE_PERIOD / ratio for ratio in rows_by_ratio) / phases
    low, high = min(offsets) - widest / 2, max(offsets) + widest / 2
    return 0.5 * (low + high), high - low
