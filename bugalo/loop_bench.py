import json
import re
import sys
from pathlib import Path

import numpy as np

from . import analog, dco_bench, measure, spice

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "bugalo_cosim.so"
REFERENCE_PERIOD = 10e-9
REFERENCE_OFFSET = 1e-9
RESET_RELEASE = 52e-9
RATIO = 10
LOCK_WINDOW = 16
PHASE_STEP = 300e-12
CYCLES_AFTER_RELEASE = 80
COSIM_DELAY = "300p"
POWER_WAIT = 72
BRIDGE = "rise_delay=10p fall_delay=10p"

LOGIC_OUTPUTS = ([f"band{index}" for index in reversed(range(analog.BANDS))]
                 + [f"fine{index}" for index in reversed(range(analog.FINE_BITS))]
                 + ["bias_en", "dco_en", "presc_en", "div_rst", "n1", "n0", "lock", "fail"])
LOGIC_INPUTS = ["ref", "rst_n", "dec"] + [f"ph{index}" for index in reversed(range(8))]
OBSERVED = ["lock", "fail"]
REPORT = re.compile(r"cosim: (\w+) = (-?\d+)")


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
    lines += ["acosim " + wrapped(LOGIC_INPUTS, "_d") + "\n+ " + wrapped(LOGIC_OUTPUTS, "_d") + " logic"]
    lines += cosim_model("logic", arguments)
    lines += [
        "vref_control ref_control 0 0",
        "aref ref_control ref_d reference",
        f".model reference d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0 {BRIDGE}",
        f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE * 1e9}n 0 {RESET_RELEASE * 1e9 + 0.05}n 1.8)",
        "arst [rst_a] [rst_n_d] digitiser",
        f".model digitiser adc_bridge in_low=0.8 in_high=1.0 {BRIDGE}",
        "adec_low dec_d zero",
        ".model zero d_pulldown",
        "aband " + wrapped([f"band{i}" for i in reversed(range(analog.BANDS))], "_d")
        + "\n+ " + wrapped([f"band{i}" for i in reversed(range(analog.BANDS))], "_a") + " level",
        "afine " + wrapped([f"fine{i}" for i in reversed(range(analog.FINE_BITS))], "_d")
        + "\n+ " + wrapped([f"fine{i}" for i in reversed(range(analog.FINE_BITS))], "_a") + " level",
        ".model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p",
        "aband_sum " + wrapped([f"band{i}" for i in reversed(range(analog.BANDS))], "_a") + " band_code band_sum",
        ".model band_sum summer",
        "afine_sum " + wrapped([f"fine{i}" for i in reversed(range(analog.FINE_BITS))], "_a") + " fine_code fine_sum",
        ".model fine_sum summer in_gain=[" + " ".join(["64"] * 15 + ["32", "16", "8", "4", "2", "1"]) + "]",
        f"btotal total 0 v = ({analog.BASE_CODE} + {analog.BAND_CODE} * v(band_code) + v(fine_code)) / 1000",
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


def preset_arguments(presets, ratio=RATIO):
    # the bias settles within 0.7 us at every corner, so the run waits 72 cycles, not 100
    return [f"+n={ratio}", "+mode=1", f"+lock_window={LOCK_WINDOW}", f"+power_wait={POWER_WAIT}",
            f"+preset_band={presets['cal_band']}",
            f"+preset_fine={presets['cal_fine']}", f"+preset_kp={presets['cal_kp']}"]


def calibrate(table, folder, ratio=RATIO):
    """Presets from the calibration logic, then the release cycle of a start from those presets."""
    presets = logic_run(table, folder, "calibration", [f"+n={ratio}", "+mode=0", "+lock_window=128"], 40e-6)
    started = logic_run(table, folder, "preset_start", preset_arguments(presets, ratio), 3e-6)
    presets["release_cycle"] = started["release_cycle"]
    return presets


def reference_pwl(stop, step_after, step, supply, edge=50e-12):
    """Reference clock whose rising edges after step_after come late by step."""
    points = []
    index = 0
    start = 0.0
    while start < stop:
        nominal = index * REFERENCE_PERIOD + REFERENCE_OFFSET
        start = nominal + (step if nominal > step_after else 0.0)
        for time, level in ((start, 0), (start + edge, supply),
                            (start + REFERENCE_PERIOD / 2, supply), (start + REFERENCE_PERIOD / 2 + edge, 0)):
            points.append(f"{time * 1e12:.1f}p {level}")
        index += 1
    rows = [" ".join(points[first:first + 6]) for first in range(0, len(points), 6)]
    return "vreference reference_source 0 pwl(0 0\n+ " + "\n+ ".join(rows) + ")"


def loop_deck(presets, supply, release_time, stop):
    lines = analog.preamble("bugalo transistor loop from presets")
    lines.append(f".include {ROOT / 'circuits' / 'bugalo_analog.spice'}")
    lines += ["acosim " + wrapped(LOGIC_INPUTS, "_d") + "\n+ " + wrapped(LOGIC_OUTPUTS, "_d") + " logic"]
    lines += cosim_model("logic", preset_arguments(presets))
    lines += [
        reference_pwl(stop, release_time + 1e-9, PHASE_STEP, supply),
        "rreference reference_source ref 50",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {supply})",
        "rreset reset_source rst_n 50",
        f".model digitiser adc_bridge in_low={supply * 0.45:.3f} in_high={supply * 0.55:.3f} {BRIDGE}",
        f".model driver dac_bridge out_low=0 out_high={supply} out_undef={supply / 2} t_rise=50p t_fall=50p",
    ]

    # logic inputs through kit input cells, which invert
    for node in LOGIC_INPUTS:
        lines.append(f"xin_{node} {node} 0 0 vpwr vpwr {node}_cell {analog.KIT_INVERTER}")
    lines.append("adigitise " + wrapped(LOGIC_INPUTS, "_cell") + "\n+ " + wrapped(LOGIC_INPUTS, "_n") + " digitiser")
    lines += [f"areceive_{node} {node}_n {node}_d inverter" for node in LOGIC_INPUTS]

    # logic outputs through kit drivers; the logic drives their complement
    driven = [node for node in LOGIC_OUTPUTS if node not in OBSERVED]
    lines += [f"acomplement_{node} {node}_d {node}_n inverter" for node in driven]
    lines.append("adrive " + wrapped(driven, "_n") + "\n+ " + wrapped(driven, "_a") + " driver")
    for node in driven:
        lines.append(f"xout_{node} {node}_a 0 0 vpwr vpwr {node} {analog.KIT_INVERTER}")
    lines.append("aobserve " + wrapped(OBSERVED, "_d") + " " + wrapped(OBSERVED) + " driver")
    lines.append(f".model inverter d_inverter {BRIDGE}")

    lines += [
        "xanalog ref " + " ".join(f"band{i}" for i in range(analog.BANDS))
        + "\n+ " + " ".join(f"fine{i}" for i in range(analog.FINE_BITS))
        + "\n+ bias_en dco_en presc_en div_rst n0 n1 dec fb " + " ".join(f"ph{i}" for i in range(8))
        + " ck clk_out vpwr 0 bugalo_analog",
        "clink clk_out 0 0.5p",
        ".save v(ref) v(fb) v(clk_out) v(lock) v(dec)",
        f".tran 25p {stop:.4e} 0 {analog.MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata loop.dat v(ref) v(fb) v(clk_out) v(lock) v(dec)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise(folder, target_ghz):
    coarse = dco_bench.measure([(band, 512) for band in (0, 16, 32, 48, 63)], folder)
    band = dco_bench.Table(coarse).band_for(target_ghz)
    # one point every 256 codes from the band below to two bands above
    near = [(b, f) for b in range(band - 1, band + 3) for f in (256, 512) if 0 <= b <= analog.BANDS]
    fine_points = dco_bench.measure(near, folder)
    return dco_bench.Table({**coarse, **fine_points}), {**coarse, **fine_points}


def evaluate(data_path, supply, release_time):
    data = measure.read_wrdata(data_path, ["v(ref)", "v(fb)", "v(clk_out)", "v(lock)", "v(dec)"])
    time = data["time"]
    half = supply / 2
    ref_edges = measure.edges(time, data["v(ref)"], half)
    fb_edges = measure.edges(time, data["v(fb)"], half)
    reference_times, error = measure.phase_error(ref_edges, fb_edges, period=REFERENCE_PERIOD)
    lock_levels = np.interp(reference_times + 1e-9, time, data["v(lock)"])
    cycles = measure.lock_cycles(error, lock_levels, band=30e-12, threshold=half)
    figures = {
        "lock_cycles": cycles,
        "initial_error_ps": error[0] * 1e12,
        "first_edge_ps": measure.first_edge_offset(ref_edges, fb_edges, release_time) * 1e12,
        "fb_duty_pct": measure.duty(time[time > release_time], data["v(fb)"][time > release_time], half),
    }
    if cycles >= 2:
        window = (reference_times[-cycles], reference_times[-1])
        out_edges = measure.edges(time, data["v(clk_out)"], half)
        figures["tie_pp_ps"] = measure.tie_pp(out_edges, window) * 1e12
        figures["phase_mean_ps"] = float(np.mean(error[-cycles:]) * 1e12)
    return figures, reference_times, error


def main():
    folder = dco_bench.work_folder()
    supply = analog.supply()
    target = RATIO * 0.1

    table, measured = characterise(folder / "dco", target)
    presets = calibrate(table, folder / "calibration")
    for name in ("cal_band", "cal_fine", "cal_kp", "release_cycle"):
        print(f"{name} = {presets[name]}")

    release_time = RESET_RELEASE + presets["release_cycle"] * REFERENCE_PERIOD
    stop = release_time + CYCLES_AFTER_RELEASE * REFERENCE_PERIOD
    deck = loop_deck(presets, supply, release_time, stop)
    spice.run(deck, folder / "loop", name="loop")
    figures, reference_times, error = evaluate(folder / "loop" / "loop.dat", supply, release_time)
    (folder / "lock_transient.json").write_text(json.dumps(
        {"reference_us": (reference_times * 1e6).tolist(), "error_ps": (error * 1e12).tolist(),
         "lock_cycles": figures["lock_cycles"], "corner": analog.corner_name()}))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
