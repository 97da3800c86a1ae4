import os
from pathlib import Path

import numpy as np

from . import measure, spice

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BANDS = 63
FINE_BITS = 21
BASE_CODE = 4096
BAND_CODE = 512
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"

# the ring's simulated frequency depends on the largest time step (off by up
# to 1.6 % at 200 ps, 0.1 % at 20 ps), so every deck that runs the ring uses this one
MAX_STEP = "25p"


def band_bits(band):
    return [1 if band > index else 0 for index in range(BANDS)]


def fine_bits(fine):
    binary = [(fine >> index) & 1 for index in range(6)]
    msb = fine >> 6
    return binary + [1 if msb > index else 0 for index in range(15)]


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
            ".options method=trap reltol=2e-3 klu",
            "vsupply vpwr 0 {vdd}"]


def static_bits(prefix, bits):
    return [f"v{prefix}{index} {prefix}{index} 0 {{vdd*{bit}}}" for index, bit in enumerate(bits)]


def node_list(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def dco_deck(band, fine, settle_ns=15.0, window_ns=25.0):
    step_ps = 25
    stop_ns = settle_ns + window_ns
    lines = preamble(f"dco characterisation band {band} fine {fine}")
    lines += static_bits("band", band_bits(band))
    lines += static_bits("fine", fine_bits(fine))
    lines += [
        "ven en 0 {vdd}",
        "vrst rst 0 0",
        "vn0 n0 0 0",
        "vn1 n1 0 {vdd}",
        "xbias en nbias vpwr 0 bias",
        f"xband {node_list('band', BANDS)} nbias iband vpwr 0 band_dac",
        f"xdco {node_list('fine', FINE_BITS)} iband nbias en ck vpwr 0 dco_core",
        "xdivider ck rst n0 n1 fb vpwr 0 divider",
        "xprescaler ck 0 " + node_list("ph", 8) + " vpwr 0 prescaler",
        "xbuffer ck out vpwr 0 clock_buffer",
        "cload out 0 0.5p",
        "cfb fb 0 10f",
        f".tran {step_ps}p {stop_ns}n 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"meas tran supply_current avg i(vsupply) from={settle_ns}n to={stop_ns}n",
        "print supply_current",
        "wrdata ck.dat v(ck)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dco_frequency(band, fine, folder, settle=15e-9):
    """Frequency in GHz and power in mW of the DCO at one code, with its real loads."""
    values, _ = spice.run(dco_deck(band, fine, settle_ns=settle * 1e9), folder, name=f"dco_b{band}_f{fine}")
    if "supply_current" not in values:
        raise spice.SimulationError(f"dco band {band} fine {fine}: no supply current printed in {folder}")
    data = measure.read_wrdata(Path(folder) / "ck.dat", ["v(ck)"])
    swing = np.ptp(data["v(ck)"][data["time"] > settle])
    if swing < supply() / 2:
        raise spice.SimulationError(f"dco band {band} fine {fine}: ck swings only {swing:.3f} V, the ring does not run")
    rising = measure.edges(data["time"], data["v(ck)"], supply() / 2)
    rising = rising[rising > settle]
    if rising.size < 5:
        raise spice.SimulationError(f"dco band {band} fine {fine}: {rising.size} edges after start-up in {folder}")
    frequency = (rising.size - 1) / (rising[-1] - rising[0]) / 1e9
    return frequency, -values["supply_current"] * supply() * 1e3
