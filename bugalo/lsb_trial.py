import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import code_map

ROOT = Path(__file__).resolve().parents[1]
RATIOS = (8, 9, 10)
RAMP_RATIOS = (8, 10)
PLANTS = ("ideal", "default")
FIELDS = ("lock_us", "band", "code", "kp", "step_ps", "tie_ps")
RAMP_FIELDS = ("losses", "phase_ps", "hops", "kp_start", "kp_turn", "kp_end")


def plant(name):
    """The model's plant at this process's binary cell count: the default set, or the same without mismatch."""
    from .model.parameters import Parameters
    if name not in PLANTS:
        raise ValueError(f"plant {name!r} is not one of {PLANTS}")
    return Parameters() if name == "default" else Parameters().with_(cell_sigma=0.0)


def cold_start(parameters, ratio, after=2000):
    """Lock time, codes, kp, proportional step and TIE of one cold start, or None for each when it never locks."""
    from .model import figures
    from .model.loop import simulate
    run = simulate(parameters, ratio, figures.START_CYCLES + after)
    cycle = run.lock_cycle()
    if cycle is None or run.logic.cal_fail:
        return dict.fromkeys(FIELDS)
    band, code, kp = int(run.logic.band), int(run.logic.integral) >> code_map.INTEGRAL_FRACTION, int(run.logic.kp)
    settled = cycle + figures.SETTLED
    return {"lock_us": (cycle + 1) * run.period * 1e6, "band": band, "code": code, "kp": kp,
            "step_ps": figures.step_ps(parameters, band, code, kp),
            "tie_ps": figures.tie_pp_ps(run.trace["error"][settled:settled + 1000])}


def ramp(parameters, ratio):
    """Losses, largest phase error, hops and kp at the start, turn and end of the model's temperature ramp."""
    from .model import figures
    try:
        found = figures.ramp(parameters, ratio)
    except ValueError:
        return dict.fromkeys(RAMP_FIELDS)
    return {"losses": found["losses"], "phase_ps": found["phase_ps"], "hops": found["hops"],
            "kp_start": found["kp"][0], "kp_turn": found["kp"][1], "kp_end": found["kp"][2]}


def figures_here():
    """Every figure of the trial at this process's binary cell count."""
    results = {"binary_bits": code_map.BINARY_BITS, "cold": {}, "ramp": {}}
    for name in PLANTS:
        parameters = plant(name)
        results["cold"][name] = {str(ratio): cold_start(parameters, ratio) for ratio in RATIOS}
        results["ramp"][name] = {str(ratio): ramp(parameters, ratio) for ratio in RAMP_RATIOS}
    return results


def figures_at(binary_bits):
    """figures_here() in a process of its own at binary_bits."""
    environment = dict(os.environ, **{code_map.TRIAL: str(binary_bits)})
    completed = subprocess.run([sys.executable, "-m", "bugalo.lsb_trial", "--here"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=1800)
    if completed.returncode != 0:
        raise RuntimeError(f"the model at {binary_bits} binary bits failed:\n{completed.stderr[-2000:]}")
    results = json.loads(completed.stdout.splitlines()[-1])
    if results["binary_bits"] != binary_bits:
        raise RuntimeError(f"the model ran at {results['binary_bits']} binary bits, not {binary_bits}")
    return results


def logic_bench_at(binary_bits, folder):
    """unknown_outputs and failures of the logic bench with the RTL and the logic copy at binary_bits."""
    environment = dict(os.environ, **{code_map.TRIAL: str(binary_bits), "SIGNOFF_DIR": str(folder)})
    completed = subprocess.run([sys.executable, "-m", "bugalo.logic_bench"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=3600)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "logic_bench.log").write_text(completed.stdout + completed.stderr)
    return bench_figures(completed.stdout, Path(folder) / "logic_bench.log")


def bench_figures(output, log):
    """unknown_outputs and failures from the logic bench's printout."""
    found = dict(line.split(" = ", 1) for line in output.splitlines() if " = " in line)
    missing = [name for name in ("unknown_outputs", "failures") if name not in found]
    if missing:
        raise RuntimeError(f"the logic bench printed no {', '.join(missing)}; see {log}")
    return {name: int(found[name]) for name in ("unknown_outputs", "failures")}


def text(value):
    if value is None:
        return "none"
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def report(results, logic=None, log=print):
    """One line a figure: name, then the value at each binary cell count."""
    counts = [result["binary_bits"] for result in results]
    log("figure " + " ".join(f"bits_{bits}" for bits in counts))
    for section, fields, ratios in (("cold", FIELDS, RATIOS), ("ramp", RAMP_FIELDS, RAMP_RATIOS)):
        for name in PLANTS:
            for ratio in ratios:
                for field in fields:
                    values = [result[section][name][str(ratio)][field] for result in results]
                    log(f"{section}_{name}_n{ratio}_{field} " + " ".join(text(value) for value in values))
    for bits, figures in (logic or {}).items():
        for name, value in figures.items():
            log(f"logic_bench_{bits}_{name} {text(value)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bugalo.lsb_trial")
    parser.add_argument("--here", action="store_true", help="print this process's figures as JSON")
    parser.add_argument("--folder", type=Path, help="logic bench runs go here (a temporary folder if not given)")
    parser.add_argument("--no-logic", action="store_true", help="leave out the logic bench")
    options = parser.parse_args(argv)
    if options.here:
        print(json.dumps(figures_here()))
        return 0

    start = time.process_time()
    results = [figures_at(bits) for bits in code_map.TRIAL_BITS]
    logic = {}
    if not options.no_logic:
        folder = options.folder or Path(tempfile.mkdtemp(prefix="lsb_trial_"))
        logic = {bits: logic_bench_at(bits, folder / f"bits{bits}") for bits in code_map.TRIAL_BITS}
    report(results, logic)
    children = os.times()
    print(f"cpu_s = {time.process_time() - start + children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
