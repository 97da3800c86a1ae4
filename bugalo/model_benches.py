from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import analog, measure, spice

UNIT_LSB = 8
CELL_UNITS = 8
RING_CODES = (4096, 6400, 9920, 15424, 24000, 37375)
SWEEP_INDICES = tuple(range(0, 504, 64)) + (503,)
PRESCALER_OUTPUTS = [f"ph{index}" for index in range(8)]


def block_preamble(title, header=None):
    """Header, netlist and kit cells without the whole analog top."""
    corner_header, netlist = spice.header_and_netlist()
    header = header or corner_header
    return [title, f".include {header}", f".include {netlist}", f".include {analog.KIT_CELLS}",
            ".options method=trap reltol=2e-3 klu",
            "vsupply vpwr 0 {vdd}"]


def sink_lines(code, reference_current):
    """A mirror of the dac's unit device pulling iband, one unit per 8 LSBs of code.

    The reference diode is one 64-LSB cell, fed with one cell's share of
    the dac's base current, so the output runs at the dac's own current
    density and drain voltage.
    """
    units = max(int(round(code / UNIT_LSB)), CELL_UNITS)
    return [
        f"iref vpwr sink_gate {reference_current:.6e}",
        f"xsink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={CELL_UNITS} "
        "ad=0.145 as=0.145 pd=1.58 ps=1.58",
        f"xsink_switch sink_tail vpwr sink_source 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units // CELL_UNITS} "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xsink sink_source sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={units} "
        "ad=0.145 as=0.145 pd=1.58 ps=1.58",
        # zero-volt ammeter, it forces nothing on iband
        "vsink iband sink_tail 0",
    ]


def ring_deck(code, reference_current, settle_ns=30.0, window_ns=20.0, ratio=10, header=None):
    """dco_core alone with its real loads, iband pulled by the sink, nbias from the bias block."""
    stop_ns = settle_ns + window_ns
    lines = block_preamble(f"dco core against control current, code {code}", header)
    lines += [
        "vbias_en bias_en 0 {vdd}",
        "vpresc_en presc_en 0 {vdd}",
        "vdiv_rst div_rst 0 {vdd}",
        f"vn0 n0 0 {{vdd*{(ratio - 8) & 1}}}",
        f"vn1 n1 0 {{vdd*{(ratio - 8) >> 1}}}",
    ]
    lines += [f"vfine{index} fine{index} 0 0" for index in range(analog.FINE_BITS)]
    lines += [f"vdco_en_a dco_en_a 0 pwl(0 {{vdd}} {analog.ENABLE_TIME * 1e9:.3f}n {{vdd}} "
              f"{analog.ENABLE_TIME * 1e9 + 0.05:.3f}n 0)",
              f"xout_dco_en dco_en_a 0 0 vpwr vpwr dco_en {analog.KIT_INVERTER}"]
    lines += [
        "xbias bias_en nbias vpwr 0 bias",
        "xdco_core " + analog.node_list("fine", analog.FINE_BITS) + " iband nbias dco_en ck vpwr 0 dco_core",
        "xdivider ck div_rst n0 n1 fb vpwr 0 divider",
        "xprescaler ck presc_en " + " ".join(PRESCALER_OUTPUTS) + " vpwr 0 prescaler",
        "xclock_buffer ck clk_out vpwr 0 clock_buffer",
        "clink clk_out 0 0.5p",
    ]
    lines += [f"xin_{node} {node} 0 0 vpwr vpwr {node}_cell {analog.KIT_INVERTER}" for node in PRESCALER_OUTPUTS]
    lines += [
        "* wire estimates, top level and the dac array's own on iband",
        "cw_ck ck 0 15f",
        "cw_fb fb 0 5f",
        "cw_iband iband 0 20f",
        "cw_dac_iband iband 0 200f",
        "cw_dac_nbias nbias 0 200f",
    ]
    lines += sink_lines(code, reference_current)
    lines += [
        f".tran {analog.MAX_STEP} {stop_ns}n 0 {analog.MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"meas tran sink_current avg i(vsink) from={settle_ns}n to={stop_ns}n",
        f"meas tran iband_mean avg v(iband) from={settle_ns}n to={stop_ns}n",
        f"meas tran nbias_mean avg v(nbias) from={settle_ns}n to={stop_ns}n",
        "print sink_current iband_mean nbias_mean",
        "wrdata ck.dat v(ck)",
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


def ring_point(code, reference_current, folder, settle=30e-9, window=20e-9, header=None):
    """Frequency in Hz and the current in A that the sink pulls from iband."""
    deck = ring_deck(code, reference_current, settle_ns=settle * 1e9, window_ns=window * 1e9, header=header)
    values, _ = spice.run(deck, folder, name=f"ring_{code}")
    missing = {"sink_current", "iband_mean", "nbias_mean"} - set(values)
    if missing:
        raise spice.SimulationError(f"ring at code {code}: {sorted(missing)} not printed in {folder}")
    data = measure.read_wrdata(Path(folder) / "ck.dat", ["v(ck)"])
    try:
        frequency = ring_frequency(data["time"], data["v(ck)"], settle, analog.supply())
    except spice.SimulationError as error:
        raise spice.SimulationError(f"ring at code {code} in {folder}: {error}") from None
    if values["sink_current"] <= 0:
        raise spice.SimulationError(f"ring at code {code}: the sink carries {values['sink_current']:.3e} A")
    return {"frequency_hz": frequency, "current_a": values["sink_current"],
            "iband": values["iband_mean"], "nbias": values["nbias_mean"]}


def sweep_deck(supply, indices=SWEEP_INDICES, header=None):
    """bias and band_dac at DC, iband held by dco_core's control mirror, one operating point per array index."""
    lines = block_preamble("band dac operating points against array index", header)
    lines += ["vbias_en bias_en 0 {vdd}", "vdco_en dco_en 0 0"]
    lines += [f"vcell{index} cell{index} 0 0" for index in range(analog.CELLS)]
    lines += [f"vfine{index} fine{index} 0 0" for index in range(analog.FINE_BITS)]
    lines += [
        "xbias bias_en nbias vpwr 0 bias",
        "xband_dac " + analog.node_list("cell", analog.CELLS) + " nbias dac_iband vpwr 0 band_dac",
        "xdco_core " + analog.node_list("fine", analog.FINE_BITS) + " iband nbias dco_en ck vpwr 0 dco_core",
        "* zero-volt ammeter between the dac and the control mirror",
        "vdac iband dac_iband 0",
        "cw_iband iband 0 20f",
        ".control",
    ]
    conducting = 0
    for step, index in enumerate(indices):
        lines += [f"alter vcell{cell} dc={supply:g}" for cell in range(conducting, index)]
        conducting = index
        lines += ["op", f"let dac_current_{step} = i(vdac)", f"let iband_voltage_{step} = v(iband)",
                  f"let nbias_voltage_{step} = v(nbias)",
                  f"print dac_current_{step} iband_voltage_{step} nbias_voltage_{step}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_sweep(folder, indices=SWEEP_INDICES, header=None):
    """dac current in A at total codes 4096 + 64 T, with iband and nbias voltages."""
    values, _ = spice.run(sweep_deck(analog.supply(), indices, header), folder, name="unit_sweep")
    currents, iband, nbias = [], [], []
    for step, index in enumerate(indices):
        names = (f"dac_current_{step}", f"iband_voltage_{step}", f"nbias_voltage_{step}")
        if any(name not in values for name in names):
            raise spice.SimulationError(f"unit sweep: array index {index} not printed in {folder}")
        currents.append(values[names[0]])
        iband.append(values[names[1]])
        nbias.append(values[names[2]])
    codes = analog.BASE_CODE + 64 * np.asarray(indices, dtype=float)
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
    """Mean current of one 64-LSB cell over the sweep, in A."""
    codes, current = check_sweep(codes, current)
    return 64.0 * (current[-1] - current[0]) / (codes[-1] - codes[0])


def sink_reference(codes, current):
    """One cell's share of the base current, which sets the sink's reference diode.

    The base runs at iband's highest voltage, like the sink's diode, so the
    sink lands within a few tenths of a percent of the dac's current. The
    mean cell current over the sweep would leave it about 2.6 % low (tt),
    because iband falls as cells turn on.
    """
    codes, current = check_sweep(codes, current)
    return 64.0 * current[0] / codes[0]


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
