import sys

import numpy as np

from . import analog, code_map, dco_bench, measure, spice

REFERENCE_PERIOD = 10e-9
EDGE = 50e-12

# near 1.0 GHz at tt, with kp = 0.1 % of the total code crossing the array
# boundary at fine 9 CELL_CODE on every step and toggle (570 and 576 at 512
# LSB a band)
BAND = 18
FINE = 570 * code_map.BAND_CODE // 512

# the ring and its restorer settle to 0.005 % in about 30 ns after the enable edge
START = 30e-9
STATIC_WINDOW = 15e-9
STEP_TIME = START + STATIC_WINDOW
TOGGLE_TIME = STEP_TIME + 2 * REFERENCE_PERIOD + STATIC_WINDOW
TOGGLE_PERIODS = 2
TOGGLE_END = TOGGLE_TIME + 2 * TOGGLE_PERIODS * REFERENCE_PERIOD
HOP_TIME = TOGGLE_END + 2 * REFERENCE_PERIOD
STOP = HOP_TIME + 3 * REFERENCE_PERIOD

OBSERVED = ["v(ck)", "v(xanalog.iband)", "v(xanalog.xband_dac.dump)", "v(xanalog.xdco_core.dump)"]


def proportional_step(band, fine):
    """kp in LSB: 0.1 % of fout over the local gain, which goes as fout over the total code."""
    return max(1, round(0.001 * analog.total_code(band, fine)))


def schedule(band=BAND, fine=FINE):
    """(time, band, fine) events: hold, +kp step, +-kp toggle every reference cycle, hold, band hop."""
    kp = proportional_step(band, fine)
    events = [(0.0, band, fine), (STEP_TIME, band, fine + kp)]
    for index in range(2 * TOGGLE_PERIODS):
        offset = -kp if index % 2 == 0 else kp
        events.append((TOGGLE_TIME + index * REFERENCE_PERIOD, band, fine + offset))
    events.append((TOGGLE_END, band, fine))
    events.append((HOP_TIME, band + 1, fine - analog.BAND_CODE))
    return events, kp


def line_levels(band, fine):
    levels = analog.cell_bits(band, fine) + analog.fine_bits(band, fine)
    # bias and ring on, prescaler off, divider held in reset at ratio 10
    return dict(zip(analog.driven_lines(), levels + [1, 1, 0, 1, 0, 1]))


def drive(events):
    """Kit-inverter inputs: a source with real edges for every line that moves, a dc level otherwise."""
    levels = [line_levels(band, fine) for _, band, fine in events]
    lines = []
    for node in analog.driven_lines():
        if node == "dco_en":
            continue
        values = [1 - level[node] for level in levels]
        if len(set(values)) == 1:
            lines.append(f"v{node}_a {node}_a 0 {{vdd*{values[0]}}}")
            continue
        points = [f"0 {{vdd*{values[0]}}}"]
        for (time, _, _), before, after in zip(events[1:], values, values[1:]):
            if before != after:
                points.append(f"{time * 1e9:.3f}n {{vdd*{before}}}")
                points.append(f"{(time + EDGE) * 1e9:.3f}n {{vdd*{after}}}")
        lines.append(f"v{node}_a {node}_a 0 pwl(" + " ".join(points) + ")")
    enable = analog.ENABLE_TIME * 1e9
    lines.append(f"vdco_en_a dco_en_a 0 pwl(0 {{vdd}} {enable:.3f}n {{vdd}} {enable + 0.05:.3f}n 0)")
    lines += ["vref_source ref_source 0 0", "rref ref_source ref 50", "vrst_n rst_n 0 {vdd}"]
    return lines


def deck(events):
    lines = analog.preamble("dac dynamics: fine step, kp toggle and band hop")
    lines += drive(events)
    lines += analog.analog_top()
    lines += [
        f".tran {analog.MAX_STEP} {STOP * 1e9:.3f}n 0 {analog.MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata dac.dat " + " ".join(OBSERVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_frequency(rising, start):
    return measure.mean_frequency(rising, (start, start + STATIC_WINDOW))


def cycles_between(rising, start, stop):
    """Cycles of the clock between two times, with the phase linear between rising edges."""
    rising = np.asarray(rising, dtype=float)
    if stop <= start:
        raise ValueError(f"cycles_between: empty window ({start}, {stop})")
    if rising.size < 2 or start < rising[0] or stop > rising[-1]:
        raise ValueError(f"cycles_between: window ({start}, {stop}) is not inside the recorded edges")
    if np.any(np.diff(rising) <= 0):
        raise ValueError("cycles_between: edge times must increase")
    index = np.arange(rising.size, dtype=float)
    return float(np.interp(stop, rising, index) - np.interp(start, rising, index))


def phase_ps(rising, window, reference):
    """Time the clock gains over window on a clock at the reference frequency, in ps (positive = fast)."""
    start, stop = window
    return (cycles_between(rising, start, stop) / reference - (stop - start)) * 1e12


def settling_time(rising, step_time, before, after, window):
    """Phase lost against an instant step, over the frequency change: the DAC's delay plus the mirror's time constant."""
    if after == before:
        raise ValueError("settling_time: the step moved the frequency by nothing")
    lost = after * window - cycles_between(rising, step_time, step_time + window)
    return float(lost / (after - before))


def figures(data, supply, events, kp):
    rising = measure.edges(data["time"], data["v(ck)"], supply / 2)
    swing = np.ptp(data["v(ck)"][data["time"] > START])
    if swing < supply / 2:
        raise spice.SimulationError(f"ck swings only {swing:.3f} V, the ring does not run")

    held = static_frequency(rising, START)
    stepped = static_frequency(rising, STEP_TIME + 2 * REFERENCE_PERIOD)
    # the same code again after the toggle, nearest in time to the toggle and the hop
    rested = measure.mean_frequency(rising, (TOGGLE_END + REFERENCE_PERIOD / 2, HOP_TIME))
    step_window = (STEP_TIME + REFERENCE_PERIOD, STEP_TIME + 2 * REFERENCE_PERIOD)
    toggle_window = (TOGGLE_TIME, TOGGLE_END)
    hop_window = (HOP_TIME, STOP - 2e-9)

    step_error = measure.frequency_error_pct(rising, step_window, stepped)
    toggle_error = measure.frequency_error_pct(rising, toggle_window, rested)
    hop_error = measure.frequency_error_pct(rising, hop_window, rested)
    delay = settling_time(rising, STEP_TIME, held, stepped, 2 * REFERENCE_PERIOD)
    around_step = rising[(rising > START) & (rising < STEP_TIME + 2 * REFERENCE_PERIOD)]
    tau, _, _ = measure.step_time_constant(around_step, STEP_TIME)

    iband = data["v(xanalog.iband)"]
    after_start = data["time"] > START
    offsets = [np.max(np.abs(data[name][after_start] - iband[after_start]))
               for name in ("v(xanalog.xband_dac.dump)", "v(xanalog.xdco_core.dump)")]
    return {
        "f_ghz": held / 1e9,
        "held_drift_pct": (rested / held - 1) * 100,
        "kp_lsb": kp,
        "gain_khz_per_lsb": (stepped - held) / kp / 1e3,
        "step_error_pct": step_error,
        "step_phase_ps": phase_ps(rising, (STEP_TIME, STEP_TIME + 2 * REFERENCE_PERIOD), stepped),
        "toggle_error_pct": toggle_error,
        "toggle_phase_ps": toggle_error / 100 * REFERENCE_PERIOD * 1e12,
        "hop_error_pct": hop_error,
        "hop_phase_ps": phase_ps(rising, hop_window, rested),
        "mirror_tau_ns": tau * 1e9,
        "step_delay_ns": delay * 1e9,
        "dump_offset_mv": max(offsets) * 1e3,
    }


def main():
    folder = dco_bench.work_folder()
    events, kp = schedule()
    spice.run(deck(events), folder / "dac", name="dac")
    data = measure.read_wrdata(folder / "dac" / "dac.dat", OBSERVED)
    for name, value in figures(data, analog.supply(), events, kp).items():
        print(f"dac.{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("dac", main))
