import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "code_map_pkg.sv"
# binary cells under one array cell, as rtl/code_map_pkg.sv sets it
BINARY_BITS = 7


def derived(binary_bits):
    """Every constant of the code map at a binary cell count, named as in rtl/code_map_pkg.sv."""
    cell_code = 1 << binary_bits
    band_cells = 8
    band_code = band_cells * cell_code
    band_bits = 6
    top_band = (1 << band_bits) - 1
    dac_cells = band_cells * top_band
    array_cells = dac_cells + 2 * band_cells - 1
    fine_width = binary_bits + 4
    integral_width = 16
    kp_width = 8
    return {
        "BINARY_BITS": binary_bits,
        "CELL_CODE": cell_code,
        "BAND_CELLS": band_cells,
        "BAND_CODE": band_code,
        "BAND_BITS": band_bits,
        "BANDS": top_band + 1,
        "TOP_BAND": top_band,
        "DAC_CELLS": dac_cells,
        "ARRAY_CELLS": array_cells,
        "CORE_CELLS": array_cells - dac_cells,
        "FINE_LINES": array_cells - dac_cells + binary_bits,
        "INDEX_WIDTH": array_cells.bit_length(),
        "FINE_WIDTH": fine_width,
        "FINE_TOP": 2 * band_code - 1,
        "BASE_CODE": 256 * cell_code // 8,
        "TOTAL_WIDTH": band_bits + fine_width,
        "INTEGRAL_WIDTH": integral_width,
        "INTEGRAL_FRACTION": integral_width - fine_width,
        "INTEGRAL_TOP": (1 << integral_width) - 1,
        "LOWER_THRESHOLD": 3 * band_code // 8,
        "UPPER_THRESHOLD": 13 * band_code // 8,
        "GAIN_LOW_CODE": band_code // 2,
        "GAIN_HIGH_CODE": 3 * band_code // 2,
        "PRESET_LOW": band_code // 2,
        "PRESET_HIGH": 3 * band_code // 2 - 1,
        "KP_WIDTH": kp_width,
        "KP_MIN": 4 * band_code // 512,
        "KP_MAX": (1 << kp_width) - 1,
        "DEFAULT_PRESET_KP": 14 * band_code // 512,
    }


# CELL_CODE, BAND_CODE and the rest as module names
globals().update(derived(BINARY_BITS))


def rtl_binary_bits(text=None):
    """BINARY_BITS as rtl/code_map_pkg.sv declares it."""
    text = PACKAGE.read_text() if text is None else text
    found = re.findall(r"localparam\s+int\s+BINARY_BITS\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"the package declares BINARY_BITS {len(found)} times, not once")
    return int(found[0])


def array_index(band, fine):
    """Array cells on at a band and fine code."""
    return BAND_CELLS * band + (fine >> BINARY_BITS)


def total_code(band, fine):
    return BASE_CODE + BAND_CODE * band + fine
