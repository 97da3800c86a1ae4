import math
import os
import sys
from pathlib import Path

import numpy as np

from . import analog, measure, spice

PERIOD = 10e-9
START = 1e-9
EDGE = 80e-12
FB_HIGH = 4.42e-9
READ_AT = 9.5e-9
REACH_PS = 512
LEAD_CYCLES = 1
# 8 ps apart near zero and 32 ps beyond, so a gross offset such as a slow
# receiver's few hundred picoseconds is still bracketed and then measured
INNER_PS = 64
COARSE_PS = (tuple(range(-REACH_PS, -INNER_PS, 32)) + tuple(range(-INNER_PS, INNER_PS + 1, 8))
             + tuple(range(INNER_PS + 32, REACH_PS + 1, 32)))
FINE_STEP_PS = 1
FINE_POINTS = 8
MARGIN_PS = 4
TIMING_EARLY_PS = 20
VECTORS = ["v(dec)", "v(xdut.early)", "i(vdd)"]
MAX_STEP = 1e-9
GRID_STEP = 10e-12
GRID_BEFORE = 30e-12
GRID_AFTER = 250e-12


class OutOfReach(ValueError):
    pass


def work_folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_DIR is not set; run the bench through signoff") from None


def ref_edge(cycle):
    return START + cycle * PERIOD


def fb_points(skews_ps):
    points = ["0 0"]
    for cycle, skew in enumerate(skews_ps):
        rise = ref_edge(cycle) + skew * 1e-12
        for time, level in ((rise, "0"), (rise + EDGE, "{vsup}"), (rise + EDGE + FB_HIGH, "{vsup}"),
                            (rise + 2 * EDGE + FB_HIGH, "0")):
            points.append(f"{time * 1e9:.6f}n {level}")
    return " ".join(points)


def grid_points(skews_ps, gridded, step=GRID_STEP):
    """Corners every `step` from just before the cycle's first input edge until the latch has decided.

    An fb edge more than INNER_PS early is not followed, because such a
    skew is only met when the row has failed by far.
    """
    points = []
    level = 0
    for cycle, skew in enumerate(skews_ps):
        if not gridded[cycle]:
            continue
        time = ref_edge(cycle) + max(min(skew, 0.0), -INNER_PS) * 1e-12 - GRID_BEFORE
        end = ref_edge(cycle) + GRID_AFTER
        while time <= end + step / 2:
            points.append(f"{time * 1e9:.6f}n {level}m")
            level = 1 - level
            time += step
    return " ".join(points)


def sweep_deck(skews_ps, gridded, header, netlist, grid_step=GRID_STEP, max_step=MAX_STEP):
    if len(gridded) != len(skews_ps):
        raise ValueError(f"{len(gridded)} grid flags for {len(skews_ps)} cycles")
    # a plain 10 ps step can put the flip a picosecond late of a 1 ps step, which
    # takes about fifty times the time points over whole cycles, so an unloaded
    # source sets breakpoints every 10 ps only where the latch decides
    grid = []
    if grid_step:
        grid = [f"vgrid grid 0 pwl({grid_points(skews_ps, gridded, grid_step)})", "rgrid grid 0 1meg"]
    stop = ref_edge(len(skews_ps)) + EDGE
    lines = [
        "detector decisions over a skew sweep",
        f".include {header}",
        f".include {netlist}",
        f".include {analog.KIT_CELLS}",
        ".param vsup={vdd}",
        ".options method=trap",
        "vdd vpwr 0 {vsup}",
        "vload vload 0 {vsup}",
        f"vref ref_source 0 pulse(0 {{vsup}} {START * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "rref ref_source ref 50",
        f"vfb fb_source 0 pwl({fb_points(skews_ps)})",
        "rfb fb_source fb 50",
        "xdut ref fb dec vpwr 0 detector",
        f"xload dec 0 0 vload vload dec_load {analog.KIT_BUFFER}",
        *grid,
        ".save " + " ".join(VECTORS),
        ".control",
        f"tran 10p {stop * 1e9:.3f}n 0 {max_step * 1e12:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "wrdata sweep.dat " + " ".join(VECTORS),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_decisions(time, dec, cycles, supply):
    """dec just before each next ref edge, 1 where fb was read as late."""
    decisions = []
    for cycle in range(cycles):
        at = ref_edge(cycle) + READ_AT
        if at > time[-1]:
            raise ValueError(f"the run ends at {time[-1] * 1e9:.2f} ns, before cycle {cycle} is read")
        level = float(np.interp(at, time, dec))
        if 0.1 * supply < level < 0.9 * supply:
            raise ValueError(f"dec is {level:.3f} V at {at * 1e9:.2f} ns, between the rails")
        decisions.append(1 if level > supply / 2 else 0)
    return decisions


def flip_point(skews_ps, decisions, step_ps=FINE_STEP_PS):
    """Skew at which late decisions overtake early ones in one fine sweep.

    A stretch of mixed decisions is read as its balance point, where the
    late decisions below equal the early ones above, which for evenly spaced
    skews is the lowest skew less half a step plus one step for each early
    decision. Returns the flip point and the width of the mixed stretch.
    """
    if len(skews_ps) != len(decisions) or len(skews_ps) < 2:
        raise ValueError(f"{len(skews_ps)} skews and {len(decisions)} decisions")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError("decisions must be 0 or 1")
    pairs = sorted(zip((float(skew) for skew in skews_ps), decisions))
    skews = np.array([skew for skew, _ in pairs])
    if not np.allclose(np.diff(skews), step_ps, rtol=0, atol=1e-6):
        raise ValueError(f"the sweep is not evenly spaced at {step_ps} ps")
    ordered = [decision for _, decision in pairs]
    if ordered[0] != 0 or ordered[-1] != 1:
        raise OutOfReach(f"no flip from early to late between {skews[0]:+g} and {skews[-1]:+g} ps")
    lowest_late = skews[ordered.index(1)]
    highest_early = skews[len(ordered) - 1 - ordered[::-1].index(0)]
    flip = skews[0] - step_ps / 2 + step_ps * ordered.count(0)
    return float(flip), float(max(highest_early - lowest_late, 0.0))


def bracket(skews_ps, decisions):
    """The two coarse skews around every flip, the lower read early and the upper late."""
    if len(skews_ps) != len(decisions) or not skews_ps:
        raise ValueError(f"{len(skews_ps)} skews and {len(decisions)} decisions")
    pairs = sorted(zip((float(skew) for skew in skews_ps), decisions))
    if pairs[0][1] != 0 or pairs[-1][1] != 1:
        raise OutOfReach(f"the detector decides the same way from {pairs[0][0]:+g} to {pairs[-1][0]:+g} ps")
    lowest_late = min(skew for skew, decision in pairs if decision == 1)
    highest_early = max(skew for skew, decision in pairs if decision == 0)
    low = max(skew for skew, decision in pairs if decision == 0 and skew < lowest_late)
    high = min(skew for skew, decision in pairs if decision == 1 and skew > highest_early)
    return low, high


def fine_step(low, high):
    """1 ps across the inner coarse steps, coarser across the outer ones, where the row fails anyway."""
    if max(abs(low), abs(high)) <= INNER_PS:
        return FINE_STEP_PS
    return max(FINE_STEP_PS, math.ceil((high - low) / FINE_POINTS))


def fine_skews(low, high, step=FINE_STEP_PS, margin=MARGIN_PS):
    start = math.floor(low) - margin
    count = math.ceil((high + margin - start) / step) + 1
    return [float(start + step * index) for index in range(count)]


def simulate(skews_ps, gridded, folder, name):
    """Run one sweep and return its waveforms."""
    header, netlist = spice.header_and_netlist()
    spice.run(sweep_deck(skews_ps, gridded, header, netlist), folder, name=name)
    try:
        return measure.read_wrdata(Path(folder) / "sweep.dat", VECTORS)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def timing(data, cycle, supply):
    """dec's fall and the latch's rise after the ref edge of `cycle`, and the supply power over that cycle."""
    edge = ref_edge(cycle)
    time = data["time"]
    window = (time > edge) & (time < edge + PERIOD)
    dec_fall = measure.edges(time[window], data["v(dec)"][window], 0.1 * supply, rising=False)
    early_rise = measure.edges(time[window], data["v(xdut.early)"][window], 0.5 * supply)
    if dec_fall.size == 0 or early_rise.size == 0:
        raise ValueError(f"no fall of dec or rise of the latch after the ref edge at {edge * 1e9:.2f} ns")
    middle = edge + EDGE / 2
    current = -np.trapezoid(data["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    return {"clk_to_dec_ns": (dec_fall[0] - middle) * 1e9, "clk_to_latch_ns": (early_rise[0] - middle) * 1e9,
            "power_uw": current * supply * 1e6}


def main():
    folder = work_folder()
    supply = analog.supply()

    # coarse sweep
    coarse = [float(-REACH_PS)] * LEAD_CYCLES + [float(skew) for skew in COARSE_PS]
    gridded = [cycle >= LEAD_CYCLES and abs(skew) <= INNER_PS for cycle, skew in enumerate(coarse)]
    data = simulate(coarse, gridded, folder / "coarse", "coarse")
    decisions = read_decisions(data["time"], data["v(dec)"], len(coarse), supply)
    try:
        low, high = bracket(coarse[LEAD_CYCLES:], decisions[LEAD_CYCLES:])
    except OutOfReach as error:
        raise spice.SimulationError(f"{error}, so the offset lies outside the bench's reach") from None

    # fine sweep up and down, then a late cycle and one early of the flip for timing and power
    step = fine_step(low, high)
    window = fine_skews(low, high, step)
    fine = ([float(-REACH_PS)] * LEAD_CYCLES + window + window[::-1]
            + [float(REACH_PS), 0.5 * (low + high) - TIMING_EARLY_PS])
    gridded = [cycle >= LEAD_CYCLES and cycle != len(fine) - 2 for cycle in range(len(fine))]
    data = simulate(fine, gridded, folder / "fine", "fine")
    decisions = read_decisions(data["time"], data["v(dec)"], len(fine), supply)
    rising = slice(LEAD_CYCLES, LEAD_CYCLES + len(window))
    falling = slice(rising.stop, rising.stop + len(window))
    try:
        after_early, mixed_rising = flip_point(fine[rising], decisions[rising], step)
        after_late, mixed_falling = flip_point(fine[falling], decisions[falling], step)
    except OutOfReach as error:
        raise spice.SimulationError(f"fine sweep from {window[0]:+g} to {window[-1]:+g} ps: {error}") from None
    if decisions[-2:] != [1, 0]:
        raise spice.SimulationError(f"the timing cycles read {decisions[-2:]} where late then early was driven")
    figures = timing(data, len(fine) - 1, supply)

    print(f"offset_ps = {0.5 * (after_early + after_late):.2f}")
    print(f"offset_after_early_ps = {after_early:.2f}")
    print(f"offset_after_late_ps = {after_late:.2f}")
    print(f"hysteresis_ps = {after_early - after_late:.2f}")
    print(f"mixed_ps = {max(mixed_rising, mixed_falling):.2f}")
    print(f"step_ps = {step:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("detector", main))
