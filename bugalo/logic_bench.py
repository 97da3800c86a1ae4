import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import code_map, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cocotb"
RTL = [
    ROOT / "rtl" / f"{name}.sv"
    for name in (
        "code_map_pkg", "thermometer", "serial_divider", "gray_register", "freq_counter", "frequency_check",
        "calibration", "sequencer", "kp_scaler", "pi_filter", "drift_tracker", "lock_detect", "self_test", "regs",
        "bugalo_ctrl",
    )
]
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)

# d_cosim output vector of the bench wrapper, most significant bit first.
# ngspice 45 fails on an XSPICE instance of about 400 ports, so the 525 DAC
# bits leave the logic as the rows and columns of the cell array and
# dac_stage() rebuilds them with one gate a cell.
ROWS = (code_map.ARRAY_CELLS + 7) // 8
COLUMNS = 7
CONTROLS = ["bias_en", "dco_en", "presc_en", "div_rst", "n1", "n0", "lock", "fail"]
COSIM_OUTPUTS = ([f"row{row}" for row in reversed(range(ROWS))]
                 + [f"column{column}" for column in reversed(range(COLUMNS))]
                 + [f"binary{bit}" for bit in reversed(range(code_map.BINARY_BITS))] + CONTROLS)
DAC_NODES = ([f"cell{index}" for index in reversed(range(code_map.DAC_CELLS))]
             + [f"fine{index}" for index in reversed(range(code_map.FINE_LINES))])
STAGE_OUTPUTS = DAC_NODES + CONTROLS


def array_node(index):
    """Node of array cell index: cells 0 to 503 in band_dac, then fine6 to fine20."""
    dac_cells = code_map.DAC_CELLS
    return f"cell{index}" if index < dac_cells else f"fine{index - dac_cells + code_map.BINARY_BITS}"


def hold_bits(band, fine, ratio):
    """Logic outputs of a hold start before its first edge."""
    top = code_map.array_index(band, fine)
    bits = {array_node(index): int(index < top) for index in range(code_map.ARRAY_CELLS)}
    bits.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(code_map.BINARY_BITS)})
    bits.update({"bias_en": 1, "dco_en": 0, "presc_en": 0, "div_rst": 1,
                 "n1": ((ratio - 8) >> 1) & 1, "n0": (ratio - 8) & 1, "lock": 0, "fail": 0})
    return bits


def dac_stage(source="_cosim", suffix="_d", delays="rise_delay=10p fall_delay=10p", hold=None,
              hold_end=5e-9):
    """XSPICE lines from the wrapper's output vector (nodes with source) to STAGE_OUTPUTS (with suffix).

    Every output passes one d_lut, so DAC bits and controls keep one delay.
    Cell 8 * row + column conducts when its row is full, or when the row
    below is full and its column is on. d_cosim holds its outputs at zero
    through the operating point and its first step, so with hold (from
    hold_bits) each output shows the hold value until hold_end.
    """
    def lut(name, inputs, output, table):
        nodes = [node + source for node in inputs]
        if hold is not None:
            nodes.append(f"hold{suffix}")
            table += ("1" if hold[output] else "0") * len(table)
        model = f"lut_{table}"
        models.add((model, table))
        return f"a{name} [{' '.join(nodes)}] {output}{suffix} {model}"

    models = set()
    lines = [f"alow{suffix} low{source} low_source", f"ahigh{suffix} high{source} high_source"]
    for index in range(code_map.ARRAY_CELLS):
        row, column = divmod(index, 8)
        below = f"row{row - 1}" if row else "high"
        selected = f"column{column}" if column < COLUMNS else "low"
        lines.append(lut(f"{array_node(index)}_stage", [f"row{row}", below, selected], array_node(index), "01010111"))
    for bit in range(code_map.BINARY_BITS):
        lines.append(lut(f"fine{bit}_stage", [f"binary{bit}"], f"fine{bit}", "01"))
    for name in CONTROLS:
        lines.append(lut(f"{name}_stage", [name], name, "01"))

    lines += [".model low_source d_pulldown", ".model high_source d_pullup"]
    lines += [f".model {model} d_lut table_values=\"{table}\" {delays} input_load=0"
              for model, table in sorted(models)]
    if hold is not None:
        lines += [f"vhold hold_level{suffix} 0 pwl(0 1 {hold_end * 1e12:.0f}p 1 {hold_end * 1e12 + 10:.0f}p 0)",
                  f"ahold [hold_level{suffix}] [hold{suffix}] hold_bridge",
                  f".model hold_bridge adc_bridge in_low=0.4 in_high=0.6 {delays}"]
    return lines


def run_bench(build_dir, toplevel, module, testcase=None, replace=None):
    from cocotb_tools.runner import get_runner

    replace = dict(replace or {})
    runner = get_runner("icarus")
    sources = [replace.get(path.stem, path) for path in RTL]
    runner.build(
        sources=sources + [BENCH / "dco_model.sv", BENCH / f"{toplevel}.sv"],
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        timescale=("1ps", "1ps"),
    )
    return runner.test(
        hdl_toplevel=toplevel,
        test_module=module,
        testcase=testcase,
        test_dir=BENCH,
        build_dir=build_dir,
        results_xml=str(Path(build_dir) / f"{module}_{testcase or 'all'}.xml"),
    )


def reset_test(folder):
    """Unknown output bits of bugalo_ctrl after reset, in Icarus."""
    script = ("import sys; from pathlib import Path; from bugalo.logic_bench import run_bench; "
              "run_bench(Path(sys.argv[1]), 'tb_bugalo', 'ctrl_bench', 'reset_outputs_known')")
    result = subprocess.run([sys.executable, "-c", script, str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (Path(folder) / "reset_test.log").write_text(output)
    found = UNKNOWN.findall(output)
    if result.returncode != 0 and not found:
        raise RuntimeError(f"the reset test did not run; see {folder}/reset_test.log")
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed {len(found)} unknown_outputs lines; see {folder}/reset_test.log")
    return int(found[0])


def loop_test(folder):
    """Failed checks of the RTL closed around the model's plant, against the model's logic copy."""
    from bugalo import logic_loop

    Path(folder).mkdir(parents=True, exist_ok=True)
    results = logic_loop.run_loop(folder)
    with open(Path(folder) / "cases.log", "w") as log:
        return logic_loop.count_failures(results, log=lambda line: print(line, file=log, flush=True))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"unknown_outputs = {reset_test(folder / 'reset')}")
    print(f"failures = {loop_test(folder / 'loop')}")
    return 0


def run():
    return spice.bench_main("logic", main, errors=(RuntimeError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(run())
