"""Input-referred timing noise of the phase detector at one corner, from its own .noise.

The detector's timing noise has three parts, which add in power. The
reference source and the fb source are ideal, so only the detector's own
devices count.

Each receiver is a chain of inverters, and each inverter is taken alone.
Its input is held by an ideal source that a slow servo sets where the
stage's output sits at half the supply, and .noise gives the noise referred
to that input. Over the input's slope at that voltage, taken from a
transient of the detector bench at zero skew, it is the stage's shift of its
own edge. The band runs from LOW_FREQUENCY up to 1 / (2 t), with t the time
the stage's output edge takes across the supply at its slope at half the
supply. Holding a whole receiver at its trip point instead would pass the
first stage's flicker noise through the chain's DC gain of about a thousand,
which the moving edge never has.

fb's third inverter makes fb_neg from fb_pos. Its shift of fb_neg moves the
crossing of fb_pos - fb_neg by the share of fb_neg's slope in the sum of
both slopes at that crossing.

The sense amp is held with clock high, fb_pos and fb_neg at their common
level where they cross, early_n and late_n at their common level averaged
over the integration window, and the pair's drains likewise. The window
runs from clock's rising crossing of half the supply until the outputs'
common level has fallen by a quarter of the supply, about where the
cross-coupled pmos turn on. The drains are held as well because with them free the regeneration
nmos starve the pair into triode at DC. The noise of the differential drain
current is referred to the input by the pair's transconductance from .op,
integrated up to 1 / (2 t_int), and divided by the slope of fb_pos - fb_neg
at its crossing.

Left out are noise below LOW_FREQUENCY (1 kHz), which is drift, the latch
and the flop after the sense amp, which act only once the decision is made,
the change of each device's noise along its edge, since each stage is taken
at one bias point, and the sense amp's offset, which is static. Noise faster
than a stage's edge is cut at the band's edge rather than weighted by it.
"""

import math
from pathlib import Path

import numpy as np

from . import analog, model_benches, spice
from .measure import edges, read_wrdata

LOW_FREQUENCY = 1e3
HIGH_FREQUENCY = 100e9
POINTS_PER_DECADE = 20
TRANSIENT_STEP = "1p"
OUTPUT_TOLERANCE = 0.01
TRANSIENT_STOP = "3n"

# name: receiver, input node, output node, input edge rising
STAGES = {
    "ref_stage1": ("ref", "ref", "ref_n", True),
    "ref_stage2": ("ref", "ref_n", "clock", False),
    "fb_stage1": ("fb", "fb", "fb_n", True),
    "fb_stage2": ("fb", "fb_n", "fb_pos", False),
    "fb_stage3": ("fb", "fb_pos", "fb_neg", True),
}
TRANSIENT_NODES = ["ref", "fb", "ref_n", "clock", "fb_n", "fb_pos", "fb_neg", "early_n", "late_n", "drain_pos",
                   "drain_neg"]
PAIR = ("xinpos", "xinneg")
SENSE_HOLDS = {"outputs": ("early_n", "late_n"), "drains": ("drain_pos", "drain_neg")}


def transient_vector(node):
    return f"v({node})" if node in ("ref", "fb") else f"v(xdut.{node})"


def transient_deck(header=None):
    """The detector bench at zero skew, cut to its first edges and saving the receivers' nodes."""
    vectors = " ".join(transient_vector(node) for node in TRANSIENT_NODES)
    replacements = {".save": f".save {vectors}",
                    ".tran": f".tran {TRANSIENT_STEP} {TRANSIENT_STOP} 0 {TRANSIENT_STEP}",
                    "wrdata": f"wrdata transient.dat {vectors}"}
    lines = model_benches.detector_deck([0.0], header=header).splitlines()
    for start, line in replacements.items():
        found = [index for index, text in enumerate(lines) if text.startswith(start + " ")]
        if len(found) != 1:
            raise spice.SimulationError(f"the detector deck has {len(found)} '{start}' lines, not one")
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


def crossing(time, voltage, level, rising):
    """Time and slope (V/s, signed) of the first crossing of level in the given direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    try:
        when = edges(time, voltage, level, rising=rising)[0]
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    index = int(np.searchsorted(time, when))
    index = min(max(index, 1), time.size - 1)
    slope = (voltage[index] - voltage[index - 1]) / (time[index] - time[index - 1])
    return float(when), float(slope)


def window_mean(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise spice.SimulationError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(voltage[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def transient_figures(data, supply):
    """Edge slopes, the sampling crossing, the integration window and the sense amp's held levels."""
    wave = {node: data[transient_vector(node)] for node in TRANSIENT_NODES}
    time = data["time"]
    output_edges = {}
    for node, rising in (("ref_n", False), ("clock", True), ("fb_n", False), ("fb_pos", True), ("fb_neg", False)):
        output_edges[node] = crossing(time, wave[node], supply / 2, rising)

    difference = wave["fb_pos"] - wave["fb_neg"]
    sample, difference_slope = crossing(time, difference, 0.0, True)
    common = float(np.interp(sample, time, (wave["fb_pos"] + wave["fb_neg"]) / 2))
    positive_slope = abs(float(np.interp(sample, time, np.gradient(wave["fb_pos"], time))))
    negative_slope = abs(float(np.interp(sample, time, np.gradient(wave["fb_neg"], time))))

    start = output_edges["clock"][0]
    outputs = (wave["early_n"] + wave["late_n"]) / 2
    after = time > start
    stop, _ = crossing(time[after], outputs[after], supply * 0.75, False)
    holds = {group: window_mean(time, (wave[first] + wave[second]) / 2, start, stop)
             for group, (first, second) in SENSE_HOLDS.items()}
    return {"wave": wave, "time": time, "edges": output_edges, "sample_s": sample, "difference_slope": difference_slope,
            "common": common, "negative_share": negative_slope / (positive_slope + negative_slope),
            "window_s": stop - start, "sampling_offset_s": sample - (start + stop) / 2, "holds": holds}


def stage_lines(stage, supply):
    """A detector copy whose stage input is held by a slow servo that puts the stage output at half the supply."""
    receiver, source, output, _ = STAGES[stage]
    ports = {"ref": "0", "fb": "0"}
    if source in ports:
        ports[source] = f"{stage}_input"
        held = f"{stage}_input"
    else:
        held = f"x{stage}.{source}"
    servo = f"{stage}_servo"
    return [
        f"x{stage} {ports['ref']} {ports['fb']} {stage}_dec vpwr 0 detector",
        f"v{stage}_hold {held} {stage}_drive dc 0 ac 1",
        f"e{stage} {stage}_drive 0 {servo} 0 1",
        # an integrator with a megafarad, so the hold is fixed above a microhertz; every stage inverts, and
        # a stronger servo leaves ngspice without an operating point once all stages are in one deck
        f"g{stage} {servo} 0 half_supply x{stage}.{output} 1e-3",
        f"c{stage} {servo} 0 1e6",
        f"r{stage} {servo} half_supply 1e9",
        f".nodeset v({servo})={supply / 2:.4f}",
    ]


def sense_lines(figures, supply):
    lines = [
        "xsense 0 0 sense_dec vpwr 0 detector",
        f"vsense_clock xsense.clock 0 {supply:.4f}",
        f"vsense_pos xsense.fb_pos 0 dc {figures['common']:.5f} ac 1",
        f"vsense_neg xsense.fb_neg 0 dc {figures['common']:.5f}",
    ]
    lines += [f"vsense_{node} xsense.{node} 0 {figures['holds'][group]:.5f}"
              for group, nodes in SENSE_HOLDS.items() for node in nodes]
    lines += [
        "* differential drain current as a voltage, one volt an ampere",
        "hsense_pos sense_mid 0 vsense_drain_pos 1",
        "hsense_neg sense sense_mid vsense_drain_neg -1",
    ]
    return lines


def noise_deck(figures, supply, header=None):
    corner_header, netlist = spice.header_and_netlist()
    header = header or corner_header
    sweep = f"dec {POINTS_PER_DECADE} {LOW_FREQUENCY:g} {HIGH_FREQUENCY:g}"
    lines = ["detector noise", f".include {header}", f".include {netlist}",
             # no klu, which breaks .noise
             ".options reltol=1e-4",
             "vsupply vpwr 0 {vdd}", f"vhalf half_supply 0 {supply / 2:.5f}"]
    for stage in STAGES:
        lines += stage_lines(stage, supply)
    lines += sense_lines(figures, supply)
    lines += [".control", "set wr_singlescale", "op"]
    for stage, (_, source, _, _) in STAGES.items():
        held = f"{stage}_input" if source in ("ref", "fb") else f"x{stage}.{source}"
        lines += [f"let trip_{stage} = v({held})", f"print trip_{stage}",
                  f"let output_{stage} = v(x{stage}.{STAGES[stage][2]})", f"print output_{stage}"]
    for device in PAIR:
        lines += [f"let gm_{device} = @m.xsense.{device}.msky130_fd_pr__nfet_01v8[gm]", f"print gm_{device}"]
    for number, stage in enumerate(STAGES):
        output = STAGES[stage][2]
        lines += [f"noise v(x{stage}.{output}) v{stage}_hold {sweep}",
                  f"wrdata {stage}.dat noise{2 * number + 1}.inoise_spectrum"]
    lines += [f"noise v(sense) vsense_pos {sweep}",
              f"wrdata sense.dat noise{2 * len(STAGES) + 1}.onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequencies and densities from a two-column wrdata file of a noise spectrum."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: noise spectrum not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        tokens = line.split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise spice.SimulationError(f"{path}: unreadable line '{line.strip()}'") from None
        if len(values) != 2:
            raise spice.SimulationError(f"{path}: {len(values)} columns where a spectrum has 2")
        rows.append(values)
    if len(rows) < 2:
        raise spice.SimulationError(f"{path}: {len(rows)} spectrum points")
    frequency, density = np.array(rows).T
    return frequency, density


def integrate(frequency, density, low, high):
    """RMS of a one-sided density (units per root hertz) from low to high.

    The square of the density is integrated against the log of frequency,
    which is exact for flicker noise, and the upper edge is interpolated
    on log scales.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise spice.SimulationError("a noise spectrum needs equal frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise spice.SimulationError("a noise spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise spice.SimulationError("a noise spectrum's frequencies must rise from above zero, densities be positive")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise spice.SimulationError(f"band {low:.4g} Hz to {high:.4g} Hz lies outside the spectrum's "
                                    f"{frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    power = np.maximum(density, 1e-300) ** 2
    logs = np.log(frequency)
    inner = (frequency > low) & (frequency < high)
    edge_logs = np.log([low, high])
    edge_power = np.exp(np.interp(edge_logs, logs, np.log(power)))
    points = np.concatenate([[edge_logs[0]], logs[inner], [edge_logs[1]]])
    values = np.concatenate([[edge_power[0]], power[inner], [edge_power[1]]]) * np.exp(points)
    return math.sqrt(float(np.trapezoid(values, points)))


def timing(voltage_rms, slope):
    """Timing noise in seconds of a voltage noise on an edge of the given slope in V/s."""
    if not (math.isfinite(slope) and slope != 0):
        raise spice.SimulationError(f"an edge slope of {slope} V/s")
    return voltage_rms / abs(slope)


def power_sum(parts):
    values = list(parts)
    if not values:
        raise spice.SimulationError("no noise parts to add")
    return math.sqrt(sum(value * value for value in values))


def band_top(slope, swing):
    """Upper band edge for an edge of this slope across this swing: 1 / (2 t)."""
    return abs(slope) / (2 * swing)


def read_cost(folder, name):
    record = Path(folder) / f"{name}.cost"
    values = spice.figures(record.read_text()) if record.is_file() else {}
    if "cpu_s" not in values:
        raise spice.SimulationError(f"{record} holds no cpu_s")
    return values["cpu_s"]


def stage_noise(folder, printed, figures, supply):
    """Each receiver stage's timing noise, and the band and slope it used."""
    wave, time = figures["wave"], figures["time"]
    stages = {}
    for stage, (_, source, output, rising) in STAGES.items():
        name = f"trip_{stage}"
        if name not in printed:
            raise spice.SimulationError(f"ngspice printed no {name}")
        trip = printed[name]
        # ngspice reports a failed operating point only as a warning
        settled = printed.get(f"output_{stage}", math.nan)
        if not abs(settled - supply / 2) < OUTPUT_TOLERANCE:
            raise spice.SimulationError(f"{stage} output sits at {settled} V, not at half the supply")
        _, input_slope = crossing(time, wave[source], trip, rising)
        top = band_top(figures["edges"][output][1], supply)
        frequency, density = read_spectrum(Path(folder) / f"{stage}.dat")
        sigma = timing(integrate(frequency, density, LOW_FREQUENCY, top), input_slope)
        if stage == "fb_stage3":
            sigma *= figures["negative_share"]
        stages[stage] = {"sigma_s": sigma, "trip_v": trip, "input_slope": input_slope, "band_hz": top}
    return stages


def sense_noise(folder, printed, figures):
    missing = [f"gm_{device}" for device in PAIR if f"gm_{device}" not in printed]
    if missing:
        raise spice.SimulationError(f"ngspice printed no {', '.join(missing)}")
    transconductance = 0.5 * sum(printed[f"gm_{device}"] for device in PAIR)
    if not transconductance > 0:
        raise spice.SimulationError(f"the pair's transconductance is {transconductance} S")
    top = 1 / (2 * figures["window_s"])
    frequency, density = read_spectrum(Path(folder) / "sense.dat")
    # the differential drain current is gm times the differential input, each side moving by half
    voltage = integrate(frequency, density, LOW_FREQUENCY, top) / transconductance
    return {"sigma_s": timing(voltage, figures["difference_slope"]), "input_v": voltage, "gm": transconductance,
            "band_hz": top}


def measure(folder, header=None):
    folder = Path(folder)
    supply = analog.supply()

    spice.run(transient_deck(header), folder, name="detector_transient")
    data = measure_data(folder)
    figures = transient_figures(data, supply)

    printed, _ = spice.run(noise_deck(figures, supply, header), folder, name="detector_noise")
    stages = stage_noise(folder, printed, figures, supply)
    sense = sense_noise(folder, printed, figures)

    parts = {"ref_receiver": power_sum(stages[name]["sigma_s"] for name in STAGES if STAGES[name][0] == "ref"),
             "fb_receiver": power_sum(stages[name]["sigma_s"] for name in STAGES if STAGES[name][0] == "fb"),
             "sense_amp": sense["sigma_s"]}
    return {"sigma_s": power_sum(parts.values()), "parts": parts, "stages": stages, "sense": sense,
            "window_s": figures["window_s"], "sampling_offset_s": figures["sampling_offset_s"],
            "cpu_s": read_cost(folder, "detector_transient") + read_cost(folder, "detector_noise")}


def measure_data(folder):
    try:
        return read_wrdata(Path(folder) / "transient.dat",
                                   [transient_vector(node) for node in TRANSIENT_NODES])
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m bugalo.detector_noise FOLDER")
    result = measure(argv[0])
    print(f"corner = {analog.corner_name()}")
    for name, sigma in result["parts"].items():
        print(f"{name}_fs = {sigma * 1e15:.1f}")
    for name, stage in result["stages"].items():
        print(f"{name}_fs = {stage['sigma_s'] * 1e15:.1f}")
    print(f"sigma_fs = {result['sigma_s'] * 1e15:.1f}")
    print(f"window_ps = {result['window_s'] * 1e12:.1f}")
    print(f"sampling_offset_ps = {result['sampling_offset_s'] * 1e12:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
