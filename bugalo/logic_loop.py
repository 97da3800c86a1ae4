import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from bugalo import code_map
from bugalo.model import logic, loop, plant
from bugalo.model.parameters import Parameters, power_law_curve
from bugalo.registers import (ADDR_CONTROL, ADDR_KI_SHIFT, ADDR_LOCK_WINDOW, ADDR_POWER_WAIT, ADDR_PRESET_BAND,
                              ADDR_PRESET_FINE, ADDR_PRESET_KP, ADDR_RATIO)

ROOT = Path(__file__).resolve().parents[1]
RESULTS = "LOGIC_LOOP_RESULTS"


ENABLE = 1
USE_PRESETS = 2
SELFTEST = 8

# compared on every reference edge: RTL net under u_ctrl, field of the logic copy
SIGNALS = {
    "state": "sequencer_state",
    "bias_en": "bias_en",
    "dco_en": "dco_en",
    "presc_en": "presc_en",
    "div_rst": "div_rst",
    "band": "band_code",
    "fine": "fine_code",
    "integral": "integral",
    "kp": "kp",
    "lock": "lock",
    "loss_sticky": "u_regs.loss_sticky",
    "cal_done": "cal_done",
    "cal_fail": "cal_fail",
    "selftest_busy": "selftest_busy",
    "selftest_done": "selftest_done",
    "selftest_pass": "selftest_pass",
    "selftest_refused": "selftest_refused",
    "fail": "fail",
    "hops_up": "hops_up",
    "hops_down": "hops_down",
}
# the lines after the falling edge carry the code registered on the rising
# edge, and before it the code of the edge before
DAC = "dac_code"
HELD = "dac_held"
RESULT = "selftest_result"
RESULT_FLAGS = ("selftest_frequency_fail", "selftest_balance_fail", "selftest_lock_fail")
EXTRA = (DAC, HELD, RESULT)

CASES = (
    "cold_start_n8", "cold_start_n9", "cold_start_n10",
    "calibration_fail_band63", "calibration_fail_band0",
    "calibration_fail_threshold63", "calibration_fail_threshold0",
    "ratio_write_in_lock", "lock_window_write_in_lock",
    "loss_and_relock", "drift_hop", "selftest_pass", "selftest_fail",
    "disable_during_band_search", "line_latency",
)

# plant curves that no band can bring to N times the reference, and two
# whose preset lands past the drift tracker's threshold at an end band. The
# base code is 4096 of 28756 at 1 GHz on the default curve, so band 0 runs
# at 0.31 GHz at fine 1024 before scaling
TOO_SLOW = 0.45
TOO_FAST = 3.43
SLOW_PAST_THRESHOLD = 0.5442

# kp goes as the total code over the curve's exponent, so on the default curve
# a preset low in band 0 comes with kp under KP_MIN and calibration fails on
# kp first. A flatter curve keeps kp in range there, and its preset lands at
# fine 221 (642 at 1.65, and band 0 is too fast at 1.78)
FAST_PAST_THRESHOLD = 1.71
FAST_PAST_EXPONENT = 0.4


def johnson(count):
    """Prescaler phases after count DCO cycles from its reset state."""
    step = count % 16
    return (1 << step) - 1 if step <= 8 else 0xFF & ~((1 << (step - 8)) - 1)


def dac_code(cells, fine):
    """BAND_CODE * band + fine from the DAC pins, or -1 when the array is not a thermometer code."""
    array = cells | ((fine >> code_map.BINARY_BITS) << code_map.DAC_CELLS)
    if array & (array + 1):
        return -1
    return code_map.CELL_CODE * bin(array).count("1") + (fine & (code_map.CELL_CODE - 1))


class Registers:
    """The register fields the logic copy reads, written as regs.sv writes them."""

    def __init__(self):
        self.values = {"enable": 0, "use_presets": 0, "freeze": 0, "ratio": 10, "ki_shift": 5,
                       "lock_window": 128, "power_wait": 100, "preset_band": 19, "preset_fine": code_map.BAND_CODE,
                       "preset_kp": code_map.DEFAULT_PRESET_KP}
        self.pulses = {"restart": 0, "window_restart": 0, "selftest": 0}

    def write(self, address, data):
        values, pulses = self.values, self.pulses
        if address == ADDR_CONTROL:
            values["enable"] = data & 1
            values["use_presets"] = (data >> 1) & 1
            values["freeze"] = (data >> 2) & 1
            pulses["selftest"] = (data >> 3) & 1
        elif address == ADDR_RATIO and 8 <= data <= 10:
            values["ratio"] = data
            pulses["restart"] = 1
        elif address == ADDR_KI_SHIFT and 3 <= data <= 7:
            values["ki_shift"] = data
        elif address == ADDR_LOCK_WINDOW and 4 <= data <= 4095:
            values["lock_window"] = data
            pulses["window_restart"] = 1
        elif address == ADDR_POWER_WAIT and 16 <= data <= 127:
            values["power_wait"] = data
        elif address == ADDR_PRESET_BAND:
            values["preset_band"] = data & code_map.TOP_BAND
        elif address == ADDR_PRESET_FINE:
            values["preset_fine"] = data & code_map.FINE_TOP
        elif address == ADDR_PRESET_KP:
            values["preset_kp"] = data & code_map.KP_MAX

    def load(self, config):
        for name, value in self.values.items():
            config[name] = value
        config["restart"] = self.pulses["restart"]
        config["window_restart"] = self.pulses["window_restart"]
        return self.pulses["selftest"]

    def clear_pulses(self):
        for name in self.pulses:
            self.pulses[name] = 0


class Loop:
    """bugalo_ctrl in the simulator closed around the model's plant, with the logic copy beside it.

    The plant takes the RTL's codes and controls on every reference edge
    and returns the decision for the next edge and the DCO phase, which
    drives the prescaler phases (ph) as an ideal Johnson counter. The
    copy sees the same decisions and readings, so every compared field
    must match edge by edge.

    The plant is given the pi filter's registers rather than the DAC
    lines, because it holds each new code for line_delay of the period
    itself. The lines are compared with the copy's code after the
    falling edge and with the copy's code of the edge before just after
    the rising edge. force, when set, replaces the plant's decisions.
    """

    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.registers = Registers()
        self.config = logic.config_record(parameters, 10)
        self.state = logic.reset_state()
        self.ratio = 10
        self.stepper = loop.Stepper(parameters, 10)
        self.handles = {name: self._handle(path) for name, path in SIGNALS.items()}
        self.cells = dut.cells
        self.fine_pins = dut.fine
        self.div_n = dut.div_n
        self.phases = [0.0]
        self.decision = 0
        self.force = None
        self.edge_times = []
        self.write_queue = []
        self.write_step = 0
        self.result_flags = [getattr(dut.u_ctrl, name) for name in RESULT_FLAGS]
        self.rtl = {name: [] for name in list(SIGNALS) + list(EXTRA)}
        self.copy = {name: [] for name in list(SIGNALS) + list(EXTRA)}
        self.checks = {}
        self.marks = {}

    def _handle(self, path):
        handle = self.dut.u_ctrl
        for part in path.split("."):
            handle = getattr(handle, part)
        return handle

    @property
    def cycle(self):
        return len(self.phases) - 1

    def last(self, name):
        return self.rtl[name][-1]

    async def reset(self):
        from cocotb.triggers import FallingEdge, RisingEdge
        dut = self.dut
        dut.rst_n.value = 0
        dut.dec.value = 0
        dut.ph.value = 0
        for _ in range(3):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

        # two edges through the reset synchroniser
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)

    def write(self, address, data):
        self.write_queue.append((address, data))

    def _drive_write(self):
        """APB setup, access and release around the edge that captures the write."""
        if not self.write_queue:
            return
        dut = self.dut
        address, data = self.write_queue[0]
        if self.write_step == 0:
            dut.paddr.value = address
            dut.pwdata.value = data
            dut.pwrite.value = 1
            dut.psel.value = 1
            dut.penable.value = 0
            self.write_step = 1
        elif self.write_step == 1:
            dut.penable.value = 1
            self.write_step = 2
        else:
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.registers.write(address, data)
            self.write_queue.pop(0)
            self.write_step = 0

    def lines(self):
        return dac_code(int(self.cells.value), int(self.fine_pins.value))

    async def edge(self):
        from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
        from cocotb.utils import get_sim_time
        await RisingEdge(self.dut.ref_clk)
        self.edge_times.append(get_sim_time("ps"))
        await ReadOnly()

        # rtl after this edge
        rtl = {name: int(handle.value) for name, handle in self.handles.items()}
        rtl[HELD] = self.lines()
        rtl[RESULT] = sum(int(flag.value) << bit for bit, flag in enumerate(self.result_flags))
        ratio = int(self.div_n.value) + 8

        # logic copy from the same decision and reading
        request = self.registers.load(self.config)
        self.registers.clear_pulses()
        k = self.cycle
        reading = int(math.floor(self.phases[k - 2])) if k >= 2 else 0
        old = self.state[0]
        self.copy[HELD].append(code_map.BAND_CODE * int(old["band"]) + int(old["fine"]))
        logic.clock(self.state, self.config, self.decision, reading, request)
        new = self.state[1]
        for name in SIGNALS:
            if name != "fail":
                self.copy[name].append(int(new[name]))
        self.copy["fail"].append(int(logic.fail_flag(new)))
        self.copy[DAC].append(code_map.BAND_CODE * int(new["band"]) + int(new["fine"]))
        self.copy[RESULT].append(int(new["selftest_result"]))
        self.state[0] = self.state[1]

        # plant from the rtl's codes and controls
        if ratio != self.ratio and ratio in (8, 9, 10):
            self.ratio = ratio
            self.stepper.record = plant.plant_record(self.parameters, ratio)
        band = min(max(rtl["band"], 0), code_map.TOP_BAND)
        fine = min(max(rtl["fine"], 0), code_map.FINE_TOP)
        decision, _, phase = self.stepper.edge(band, fine, rtl["dco_en"], rtl["div_rst"])
        before = int(math.floor(self.phases[-1]))
        after = int(math.floor(phase))
        self.phases.append(phase)
        self.decision = decision if self.force is None else self.force

        # inputs for the next edge, each ph[0] edge on its own
        await Timer(1, "ns")
        self.dut.dec.value = self.decision
        self._drive_write()
        for count in range(before + 1, after):
            if count % 8 == 1:
                self.dut.ph.value = johnson(count)
                await Timer(100, "ps")
        if after != before:
            self.dut.ph.value = johnson(after)

        # lines after the falling edge
        await FallingEdge(self.dut.ref_clk)
        await ReadOnly()
        rtl[DAC] = self.lines()
        for name, value in rtl.items():
            self.rtl[name].append(value)
        return rtl

    async def run(self, cycles, until=None):
        """Up to cycles edges; stops after the edge where until(rtl) holds and returns that cycle."""
        for _ in range(cycles):
            rtl = await self.edge()
            if until is not None and until(rtl):
                return self.cycle
        return None

    async def settle_writes(self):
        while self.write_queue:
            await self.edge()

    def check(self, name, passed):
        self.checks[name] = bool(passed)

    def result(self, case):
        return {"case": case, "cycles": self.cycle, "rtl": self.rtl, "copy": self.copy,
                "checks": self.checks, "marks": self.marks}


def preset_codes(parameters, ratio, cycles=4000):
    """band, fine and kp of the copy's own loop at the end of a cold start, for a preset start."""
    run = loop.simulate(parameters, ratio, cycles)
    if run.lock_cycle() is None:
        raise RuntimeError(f"the model does not lock at N = {ratio} for the preset start")
    return int(run.logic["band"]), int(run.logic["integral"]) >> code_map.INTEGRAL_FRACTION, int(run.logic["kp"])


def scaled(parameters, factor):
    return parameters.with_(curve_frequency=parameters.curve_frequency * factor)


async def start(bench, ratio, presets=None):
    await bench.reset()
    if ratio != 10:
        bench.write(ADDR_RATIO, ratio)
    control = ENABLE
    if presets is not None:
        band, fine, kp = presets
        bench.write(ADDR_PRESET_BAND, band)
        bench.write(ADDR_PRESET_FINE, fine)
        bench.write(ADDR_PRESET_KP, kp)
        control |= USE_PRESETS
    bench.write(ADDR_CONTROL, control)
    await bench.settle_writes()


async def run_to_lock(bench, limit):
    cycle = await bench.run(limit, until=lambda rtl: rtl["lock"] == 1)
    bench.marks["lock"] = cycle
    return cycle


def held(bench, name, value, start):
    return all(item == value for item in bench.rtl[name][start:])


async def cold_start(dut, ratio):
    bench = Loop(dut, Parameters())
    await start(bench, ratio)
    locked = await run_to_lock(bench, 5000)
    bench.check("locks_within_40us", locked is not None and locked * bench.parameters.reference_period < 40e-6)
    if locked is not None:
        await bench.run(512)
        bench.check("lock_held", held(bench, "lock", 1, locked))
    bench.check("calibrated", bench.last("cal_done") == 1 and bench.last("fail") == 0)
    bench.check("ratio_on_pins", int(dut.div_n.value) == ratio - 8)
    return bench


async def calibration_fail(dut, factor, ratio, band, threshold=False, exponent=None):
    parameters = Parameters()
    if exponent is not None:
        current, frequency = power_law_curve(exponent=exponent)
        parameters = parameters.with_(curve_current=current, curve_frequency=frequency)
    bench = Loop(dut, scaled(parameters, factor))
    await start(bench, ratio)
    finished = await bench.run(4000, until=lambda rtl: rtl["cal_done"] == 1)
    bench.marks["finished"] = finished
    await bench.run(64)
    bench.check("fail_raised", bench.last("fail") == 1 and bench.last("cal_fail") == 1)
    bench.check("state_fail", bench.last("state") == logic.FAIL)
    bench.check(f"band_{band}", bench.last("band") == band)
    bench.check("never_locked", not any(bench.rtl["lock"]))
    if threshold:
        fine = bench.last("fine")
        kp = int(dut.u_ctrl.u_calibration.kp.value)
        if band == code_map.TOP_BAND:
            past = fine > code_map.UPPER_THRESHOLD - kp
        else:
            past = fine < code_map.LOWER_THRESHOLD + kp
        bench.check("preset_past_threshold", past and fine != code_map.GAIN_HIGH_CODE)
    return bench


async def preset_lock(dut, ratio, parameters=None):
    parameters = parameters or Parameters()
    bench = Loop(dut, parameters)
    await start(bench, ratio, preset_codes(parameters, ratio))
    locked = await run_to_lock(bench, 1500)
    return bench, locked


async def ratio_write_in_lock(dut):
    bench, locked = await preset_lock(dut, 10)
    bench.check("preset_start_locks", locked is not None)

    # without the preset bit a write of N recalibrates
    bench.write(ADDR_CONTROL, ENABLE)
    bench.write(ADDR_RATIO, 8)
    await bench.settle_writes()
    written = bench.cycle
    bench.marks["written"] = written
    bench.check("lock_dropped", await bench.run(8, until=lambda rtl: rtl["lock"] == 0) is not None)
    relocked = await run_to_lock(bench, 5000)
    bench.check("relocks_at_n8", relocked is not None and int(dut.div_n.value) == 0)
    if relocked is not None:
        await bench.run(300)
        bench.check("lock_held", held(bench, "lock", 1, relocked))
    bench.check("no_fail", bench.last("fail") == 0)
    return bench


async def lock_window_write_in_lock(dut):
    bench, locked = await preset_lock(dut, 9)
    bench.check("preset_start_locks", locked is not None)
    await bench.run(200)

    # a shorter window mid-window; a missed window end would wrap the
    # cycle count and drop lock about 4000 edges later
    bench.write(ADDR_LOCK_WINDOW, 64)
    await bench.settle_writes()
    bench.marks["written"] = bench.cycle
    await bench.run(4500)
    bench.check("lock_held", locked is not None and held(bench, "lock", 1, locked))
    bench.check("no_loss", bench.last("loss_sticky") == 0)
    bench.check("window_register", int(dut.u_ctrl.lock_window.value) == 64)
    return bench


async def loss_and_relock(dut):
    bench, locked = await preset_lock(dut, 10)
    bench.check("preset_start_locks", locked is not None)
    await bench.run(300)

    # the plant's frequency jumps by about 1 %
    bench.stepper.temperature = 30.0
    bench.marks["jump"] = bench.cycle
    lost = await bench.run(1000, until=lambda rtl: rtl["lock"] == 0)
    bench.marks["lost"] = lost
    await bench.run(2)
    bench.check("loss_seen", lost is not None and bench.last("loss_sticky") == 1)
    relocked = await run_to_lock(bench, 4000)
    bench.check("relocks", relocked is not None)
    if relocked is not None:
        await bench.run(300)
        bench.check("lock_held", held(bench, "lock", 1, relocked))
    return bench


async def drift_hop(dut):
    bench, locked = await preset_lock(dut, 10)
    bench.check("preset_start_locks", locked is not None)
    await bench.run(200)

    # a 6 C rise over 1000 edges speeds the ring up and takes the integral under the lower threshold
    # with a self-test whose window spans the hop
    bench.marks["ramp"] = bench.cycle
    for step in range(1000):
        if step == 400:
            bench.write(ADDR_CONTROL, ENABLE | USE_PRESETS | SELFTEST)
        bench.stepper.temperature = 27.0 + 0.006 * step
        await bench.edge()
    await bench.run(600)
    kp = bench.rtl["kp"]
    bench.check("hopped_down", bench.last("hops_down") >= 1 and bench.last("hops_up") == 0)
    bench.check("kp_rescaled", kp[-1] != kp[bench.marks["ramp"]])
    bench.check("lock_held", locked is not None and held(bench, "lock", 1, locked))
    bench.check("selftest_passed", bench.last("selftest_done") == 1 and bench.last("selftest_pass") == 1)
    return bench


async def selftest(dut, jump):
    bench, locked = await preset_lock(dut, 10)
    bench.check("preset_start_locks", locked is not None)
    await bench.run(300)
    bench.write(ADDR_CONTROL, ENABLE | USE_PRESETS | SELFTEST)
    await bench.settle_writes()
    if jump:
        bench.stepper.temperature = 27.0 + jump
    bench.marks["requested"] = bench.cycle
    done = await bench.run(1200, until=lambda rtl: rtl["selftest_done"] == 1)
    bench.marks["done"] = done
    await bench.run(8)
    result = int(dut.u_ctrl.selftest_frequency_fail.value)
    if jump:
        bench.check("selftest_failed", done is not None and bench.last("selftest_pass") == 0)
        bench.check("frequency_flagged", result == 1)
        bench.check("fail_raised", bench.last("fail") == 1)
    else:
        bench.check("selftest_passed", done is not None and bench.last("selftest_pass") == 1)
        bench.check("no_fail", bench.last("fail") == 0 and bench.last("selftest_refused") == 0)
    return bench


async def disable_during_band_search(dut):
    bench = Loop(dut, Parameters())
    await start(bench, 10)
    searching = await bench.run(1000, until=lambda rtl: rtl["state"] == logic.CAL and bench.cycle > 400)
    bench.check("in_band_search", searching is not None and int(dut.u_ctrl.u_calibration.stage.value) == 0)
    bench.write(ADDR_CONTROL, 0)
    await bench.settle_writes()
    disabled = bench.cycle
    bench.marks["disabled"] = disabled
    await bench.run(200)
    idle = {"state": 0, "bias_en": 0, "dco_en": 0, "presc_en": 0, "div_rst": 1, "cal_done": 0,
            "lock": 0, "fail": 0}
    bench.check("idle_after_disable", all(held(bench, name, value, disabled + 2) for name, value in idle.items()))

    # a second enable starts from the beginning and locks
    bench.write(ADDR_CONTROL, ENABLE)
    await bench.settle_writes()
    locked = await run_to_lock(bench, 5000)
    bench.check("locks_after_enable", locked is not None)
    return bench


async def watch_lines(bench, changes):
    """(time in ps, code) at every change of the DAC lines."""
    from cocotb.triggers import First, ReadOnly, ValueChange
    from cocotb.utils import get_sim_time
    while True:
        await First(ValueChange(bench.cells), ValueChange(bench.fine_pins))
        await ReadOnly()
        changes.append((get_sim_time("ps"), bench.lines()))


async def line_latency(dut):
    import cocotb
    bench, locked = await preset_lock(dut, 10)
    bench.check("preset_start_locks", locked is not None)
    await bench.run(100)

    # ups on every edge but one
    changes = []
    watcher = cocotb.start_soon(watch_lines(bench, changes))
    bench.force = 1
    await bench.run(6)
    bench.force = 0
    flip = bench.cycle
    await bench.edge()
    bench.force = 1
    await bench.run(6)
    bench.force = None
    watcher.cancel()

    # the flip taken at the detector's edge registers a rising edge later and
    # reaches the lines on the falling edge after that
    period = round(bench.parameters.reference_period * 1e12)
    detected = bench.edge_times[flip]
    registered = flip + 1
    kp = bench.rtl["kp"][registered]
    fine = bench.rtl["fine"]
    bench.marks.update({"flip": flip, "detected_ps": detected, "kp": kp})
    bench.check("registered_step", fine[registered] - fine[registered - 1] in (-2 * kp, -2 * kp + 1))
    arrival = [time for time, code in changes if time > detected and code == bench.copy[DAC][registered]]
    bench.marks["arrival_ps"] = arrival[0] if arrival else None
    bench.check("step_on_lines_one_and_a_half_cycles_after_detection",
                bool(arrival) and arrival[0] - detected == 3 * period // 2)
    falling = {time + period // 2 for time in bench.edge_times}
    bench.check("lines_move_on_falling_edges_only", bool(changes) and all(time in falling for time, _ in changes))
    return bench


async def run_case(dut, case):
    if case.startswith("cold_start_n"):
        bench = await cold_start(dut, int(case[len("cold_start_n"):]))
    elif case == "calibration_fail_band63":
        bench = await calibration_fail(dut, TOO_SLOW, 10, code_map.TOP_BAND)
    elif case == "calibration_fail_band0":
        bench = await calibration_fail(dut, TOO_FAST, 8, 0)
    elif case == "calibration_fail_threshold63":
        bench = await calibration_fail(dut, SLOW_PAST_THRESHOLD, 10, code_map.TOP_BAND, threshold=True)
    elif case == "calibration_fail_threshold0":
        bench = await calibration_fail(dut, FAST_PAST_THRESHOLD, 8, 0, threshold=True, exponent=FAST_PAST_EXPONENT)
    elif case == "selftest_pass":
        bench = await selftest(dut, 0.0)
    elif case == "selftest_fail":
        bench = await selftest(dut, 9.0)
    else:
        bench = await CASE_FUNCTIONS[case](dut)
    folder = Path(os.environ[RESULTS])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{case}.json").write_text(json.dumps(bench.result(case)))


CASE_FUNCTIONS = {
    "ratio_write_in_lock": ratio_write_in_lock,
    "lock_window_write_in_lock": lock_window_write_in_lock,
    "loss_and_relock": loss_and_relock,
    "drift_hop": drift_hop,
    "disable_during_band_search": disable_during_band_search,
    "line_latency": line_latency,
}


def mismatches(rtl, copy):
    """Per compared field, the edges where the RTL and the copy differ."""
    if set(rtl) != set(copy):
        raise ValueError(f"fields differ: {sorted(set(rtl) ^ set(copy))}")
    found = {}
    for name in rtl:
        ours, theirs = np.asarray(rtl[name]), np.asarray(copy[name])
        if ours.shape != theirs.shape or ours.ndim != 1:
            raise ValueError(f"{name} has {ours.shape} edges in the RTL and {theirs.shape} in the copy")
        edges = np.flatnonzero(ours != theirs)
        if edges.size:
            found[name] = edges
    return found


def case_failures(result):
    """Failed checks of one case: each field that differs on any edge, and each failed end condition."""
    for key in ("case", "cycles", "rtl", "copy", "checks"):
        if key not in result:
            raise ValueError(f"result has no {key}")
    if not result["checks"]:
        raise ValueError(f"{result['case']} checked no end condition")
    missing = set(SIGNALS) - set(result["rtl"])
    if missing:
        raise ValueError(f"{result['case']} did not record {sorted(missing)}")
    if any(len(values) != result["cycles"] for values in result["rtl"].values()):
        raise ValueError(f"{result['case']} recorded a field over fewer edges than it ran")
    failed = [f"{name} differs from edge {int(edges[0])} ({edges.size} edges)"
              for name, edges in mismatches(result["rtl"], result["copy"]).items()]
    failed += [f"end condition {name}" for name, passed in result["checks"].items() if not passed]
    return failed


def load_result(folder, case):
    path = Path(folder) / f"{case}.json"
    if not path.is_file():
        raise RuntimeError(f"the logic loop left no result for {case}; see loop.log beside {Path(folder).name}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuntimeError(f"the result of {case} is not readable: {error}") from error
    if not isinstance(result, dict) or result.get("case") != case:
        raise RuntimeError(f"the result file of {case} names another case")
    return result


def count_failures(folder, cases=CASES, log=print):
    total = 0
    for case in cases:
        result = load_result(folder, case)
        try:
            failed = case_failures(result)
        except ValueError as error:
            raise RuntimeError(f"the result of {case} is garbled: {error}") from error
        log(f"{case}: {result['cycles']} edges, marks {result.get('marks', {})}, "
            + ("pass" if not failed else "FAIL " + "; ".join(failed)))
        total += len(failed)
    return total


def run_loop(folder, testcase=None, timeout=1800, replace=None):
    """Every case (or one) in one Icarus run; the results land in folder/results.

    replace maps an RTL file's stem to a file that stands in for it.
    """
    folder = Path(folder)
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    script = ("import json, sys; from pathlib import Path; from bugalo.logic_bench import run_bench; "
              "run_bench(Path(sys.argv[1]), 'tb_loop', 'loop_cases', sys.argv[2] or None, "
              "{stem: Path(path) for stem, path in json.loads(sys.argv[3]).items()})")
    # the simulator's python must import this tree's bench, not an installed one
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = dict(os.environ, **{RESULTS: str(results), "PYTHONPATH": path})
    stand_ins = json.dumps({stem: str(file) for stem, file in (replace or {}).items()})
    completed = subprocess.run([sys.executable, "-c", script, str(folder / "build"), testcase or "", stand_ins],
                               cwd=ROOT, env=environment, capture_output=True, text=True, timeout=timeout)
    (folder / "loop.log").write_text(completed.stdout + completed.stderr)
    return results
