import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cocotb"
RTL = [
    ROOT / "rtl" / f"{name}.sv"
    for name in (
        "thermometer", "serial_divider", "gray_register", "freq_counter", "calibration", "sequencer",
        "pi_filter", "drift_tracker", "lock_detect", "regs", "bugalo_ctrl",
    )
]
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


def run_bench(build_dir, toplevel, module, testcase=None, replace=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [(replace or {}).get(path.stem, path) for path in RTL]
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"unknown_outputs = {reset_test(folder / 'reset')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
