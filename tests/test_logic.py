import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
from bugalo import code_map, logic_bench, logic_loop, registers
from bugalo.logic_bench import run_bench
from bugalo.model import logic, loop, plant
from bugalo.model.parameters import Parameters, power_law_curve

BENCH = Path(__file__).resolve().parent / "cocotb"


@pytest.fixture(scope="session")
def build_root(tmp_path_factory):
    override = os.environ.get("BUGALO_SIM_BUILD")
    if override:
        return Path(override)
    return tmp_path_factory.mktemp("sim")


@pytest.mark.parametrize("testcase", [
    "counter_sweep_1ghz_400ps", "counter_sweep_1ghz_2ns",
    "counter_sweep_800mhz_400ps", "counter_sweep_800mhz_2ns",
])
def test_counter(build_root, testcase):
    # the gray flops get a real clock-to-output delay here; with zero delay
    # the count changes with ph and a wrong count selection goes unnoticed
    run_bench(build_root / "tb_counter", "tb_counter", "counter_bench", testcase,
              replace={"gray_register": BENCH / "gray_register_delayed.sv"})


@pytest.mark.parametrize("testcase", [
    "calibration_n8", "calibration_n9", "calibration_n10",
    "calibration_fail", "pi_latency", "ratio_write_clears_lock", "drift_hop",
    "selftest_window", "out_of_bands", "dec_selects_only", "lock_window_write_in_lock",
    "disable_during_band_search", "fail_cleared_by_preset_start", "calibration_fail_band63",
    "calibration_fail_band0", "calibration_accepts_inner_presets", "reset_synchroniser",
    "settle_before_count", "selftest_pass", "selftest_frequency_fail", "selftest_balance_fail",
    "selftest_lock_fail", "selftest_refused_outside_lock", "lock_qualified_by_counter", "kp_rescaled_at_hops",
    "kp_rescaled_past_six_bits", "kp_preset_past_six_bits",
])
def test_ctrl(build_root, testcase):
    run_bench(build_root / "tb_bugalo", "tb_bugalo", "ctrl_bench", testcase)


def test_reset(build_root):
    run_bench(build_root / "tb_bugalo", "tb_bugalo", "ctrl_bench", "reset_outputs_known")


# logic bench against the model's plant
def loop_result(case="selftest_pass", cycles=6, checks=None):
    traces = {name: [0, 0, 1, 1, 2, 2][:cycles] for name in list(logic_loop.SIGNALS) + list(logic_loop.EXTRA)}
    return {"case": case, "cycles": cycles, "rtl": traces,
            "copy": {name: list(values) for name, values in traces.items()},
            "checks": checks or {"locks": True}, "marks": {}}


def write_result(folder, result):
    (folder / f"{result['case']}.json").write_text(json.dumps(result))


def test_equal_traces_give_no_failure(tmp_path):
    write_result(tmp_path, loop_result())
    assert logic_loop.count_failures(tmp_path, ["selftest_pass"], log=lambda line: None) == 0


def test_a_mismatch_and_a_failed_end_condition_are_counted(tmp_path):
    result = loop_result(checks={"locks": True, "lock_held": False})
    result["copy"]["kp"][3] = 7
    result["copy"]["band"][5] = 9
    failed = logic_loop.case_failures(result)
    assert sorted(failed) == ["band differs from edge 5 (1 edges)", "end condition lock_held",
                              "kp differs from edge 3 (1 edges)"]
    write_result(tmp_path, result)
    write_result(tmp_path, loop_result("drift_hop"))
    assert logic_loop.count_failures(tmp_path, ["selftest_pass", "drift_hop"], log=lambda line: None) == 3


@pytest.mark.parametrize("damage", ["missing", "garbled", "other_case", "no_checks", "short", "no_field"])
def test_a_missing_or_garbled_result_fails(tmp_path, damage):
    result = loop_result()
    if damage == "other_case":
        result["case"] = "drift_hop"
        (tmp_path / "selftest_pass.json").write_text(json.dumps(result))
    elif damage == "garbled":
        (tmp_path / "selftest_pass.json").write_text(json.dumps(result)[:200])
    elif damage != "missing":
        if damage == "no_checks":
            result["checks"] = {}
        elif damage == "short":
            result["rtl"]["fine"] = result["rtl"]["fine"][:-1]
        else:
            del result["rtl"]["lock"]
            del result["copy"]["lock"]
        write_result(tmp_path, result)
    with pytest.raises(RuntimeError):
        logic_loop.count_failures(tmp_path, ["selftest_pass"], log=lambda line: None)


def test_bench_exits_non_zero_without_loop_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "reset_test", lambda folder: 0)
    monkeypatch.setattr(logic_loop, "run_loop", lambda folder: Path(tmp_path))
    assert logic_bench.run() == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "no result" in captured.err


def test_johnson_phases_and_dac_code():
    states = [logic_loop.johnson(count) for count in range(33)]
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(states, states[1:]))
    rises = [count for count in range(1, 33) if states[count] & 1 and not states[count - 1] & 1]
    assert rises == [1, 17]
    assert logic_loop.dac_code((1 << 160) - 1, 5) == code_map.BAND_CODE * 20 + 5
    assert logic_loop.dac_code((1 << 504) - 1, (3 << code_map.BINARY_BITS) | 9) == code_map.CELL_CODE * 506 + 9
    assert logic_loop.dac_code((1 << 504) - 1, 0b110 << code_map.BINARY_BITS) == -1
    assert logic_loop.dac_code(0b101, 0) == -1


def test_register_copy_drops_out_of_range_writes():
    registers = logic_loop.Registers()
    registers.write(logic_loop.ADDR_RATIO, 11)
    registers.write(logic_loop.ADDR_LOCK_WINDOW, 3)
    assert registers.values["ratio"] == 10 and registers.values["lock_window"] == 128
    assert not any(registers.pulses.values())
    registers.write(logic_loop.ADDR_RATIO, 8)
    registers.write(logic_loop.ADDR_CONTROL, logic_loop.ENABLE | logic_loop.SELFTEST)
    assert registers.pulses == {"restart": 1, "window_restart": 0, "selftest": 1}
    registers.write(logic_loop.ADDR_PRESET_KP, 200)
    assert registers.values["preset_kp"] == 200
    registers.write(logic_loop.ADDR_PRESET_KP, 300)
    assert registers.values["preset_kp"] == 300 - 256


@pytest.mark.parametrize("factor, ratio, band", [(logic_loop.TOO_SLOW, 10, code_map.TOP_BAND),
                                                 (logic_loop.TOO_FAST, 8, 0)])
def test_copy_keeps_the_codes_of_a_failed_calibration(factor, ratio, band):
    # calibration.sv leaves band and fine where the gain step left them when it fails
    run = loop.simulate(logic_loop.scaled(Parameters(), factor), ratio, 3000)
    assert run.logic["cal_fail"] == 1 and run.logic["state"] == logic.FAIL
    assert run.logic["band"] == band and run.logic["fine"] == code_map.GAIN_HIGH_CODE
    assert logic.fail_flag(run.logic) == 1


def test_register_map_comes_from_the_rtl():
    found = registers.addresses()
    assert found["ADDR_CONTROL"] == 0 and found["ADDR_RATIO"] == 1 and found["ADDR_STATUS"] == 8
    assert registers.ADDR_POWER_WAIT == 7
    text = "localparam logic [5:0] ADDR_A = 6'h00;\nlocalparam logic [5:0] ADDR_B = 6'h1f;\n"
    assert registers.addresses(text) == {"ADDR_A": 0, "ADDR_B": 31}
    with pytest.raises(ValueError, match="twice"):
        registers.addresses(text + "localparam logic [5:0] ADDR_A = 6'h02;\n")
    with pytest.raises(ValueError, match="share"):
        registers.addresses(text + "localparam logic [5:0] ADDR_C = 6'h1f;\n")
    with pytest.raises(ValueError, match="no ADDR_"):
        registers.addresses("module regs; endmodule\n")


# code map
# the base is 256 units of an eighth of a cell, so 2048 codes at six binary bits and 4096 at seven
COARSER = {"CELL_CODE": 64, "BAND_CODE": 512, "DAC_CELLS": 504, "ARRAY_CELLS": 519, "FINE_LINES": 21,
           "FINE_WIDTH": 10, "FINE_TOP": 1023, "BASE_CODE": 2048, "INTEGRAL_FRACTION": 6, "LOWER_THRESHOLD": 192,
           "UPPER_THRESHOLD": 832, "GAIN_LOW_CODE": 256, "GAIN_HIGH_CODE": 768, "PRESET_LOW": 256,
           "PRESET_HIGH": 767, "KP_MIN": 4, "KP_MAX": 255, "DEFAULT_PRESET_KP": 14}
TODAY = {"CELL_CODE": 128, "BAND_CODE": 1024, "DAC_CELLS": 504, "ARRAY_CELLS": 519, "FINE_LINES": 22, "FINE_WIDTH": 11,
         "FINE_TOP": 2047, "BASE_CODE": 4096, "INTEGRAL_FRACTION": 5, "LOWER_THRESHOLD": 384, "UPPER_THRESHOLD": 1664,
         "GAIN_LOW_CODE": 512, "GAIN_HIGH_CODE": 1536, "PRESET_LOW": 512, "PRESET_HIGH": 1535, "KP_MIN": 8,
         "KP_MAX": 255, "DEFAULT_PRESET_KP": 28}


def package_values(folder, text):
    """Every localparam of a code map package text as Icarus evaluates it."""
    package = Path(folder) / "code_map_pkg.sv"
    package.write_text(text)
    names = list(code_map.derived(6))
    printer = Path(folder) / "print_code_map.sv"
    printer.write_text("module print_code_map;\n    import code_map_pkg::*;\n    initial begin\n"
                       + "".join(f'        $display("{name} %0d", {name});\n' for name in names)
                       + "    end\nendmodule\n")
    program = Path(folder) / "print_code_map.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(package), str(printer)], check=True,
                   capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    values = dict(line.split() for line in output.splitlines() if line.split() and line.split()[0] in names)
    return {name: int(value) for name, value in values.items()}


def test_code_map_matches_the_rtl_package(tmp_path):
    assert code_map.BINARY_BITS == code_map.rtl_binary_bits() == 7
    text = code_map.PACKAGE.read_text()
    assert package_values(tmp_path, text) == code_map.derived(code_map.BINARY_BITS)
    coarser = text.replace("BINARY_BITS = 7;", "BINARY_BITS = 6;")
    assert package_values(tmp_path, coarser) == code_map.derived(6)


def test_code_map_derivation_at_six_and_seven_binary_bits():
    for bits, known in ((6, COARSER), (7, TODAY)):
        values = code_map.derived(bits)
        assert {name: values[name] for name in known} == known
    assert {name: getattr(code_map, name) for name in TODAY} == TODAY
    assert code_map.array_index(19, 1168) == 8 * 19 + 9 and code_map.total_code(63, 2047) == 70655


def test_code_map_reading_of_the_package_fails_on_a_garbled_text():
    assert code_map.rtl_binary_bits("localparam int BINARY_BITS = 7;") == 7
    with pytest.raises(ValueError, match="0 times"):
        code_map.rtl_binary_bits("package code_map_pkg; endpackage")
    with pytest.raises(ValueError, match="2 times"):
        code_map.rtl_binary_bits("localparam int BINARY_BITS = 6;\nlocalparam int BINARY_BITS = 7;")


def test_preset_correction_rounds_like_the_serial_divider():
    # one count at a slope of 128 counts is BAND_CODE / 128 codes, rounded by halves, and six
    # counts at a slope of 100 are 61.44 codes
    assert logic.code_offset(10, 5119, 128) == code_map.BAND_CODE // 128 == 8
    assert logic.code_offset(10, 5121, 128) == -code_map.BAND_CODE // 128
    assert logic.code_offset(10, 5120, 128) == 0
    assert logic.code_offset(8, 4090, 100) == 61
    assert logic.code_offset(10, 1000, 128) == logic.OFFSET_LIMIT == 4 * code_map.BAND_CODE - 1


@pytest.mark.parametrize("exponent", [0.3, 0.5, 0.68])
def test_preset_within_a_count_on_a_curved_dco(exponent):
    # a ring whose frequency goes as current to 0.3 bends enough that the
    # chord through the gain codes alone misses by more than a count
    current, frequency = power_law_curve(exponent=exponent)
    parameters = Parameters().with_(curve_current=current, curve_frequency=frequency)
    tables = plant.dac_tables(parameters)
    for ratio in (8, 9, 10):
        final = loop.simulate(parameters, ratio, 4000, noise=False).logic
        assert final.cal_done == 1 and final.cal_fail == 0
        reached, _ = plant.curve_at(plant.dac_current(int(final.cal_band), int(final.cal_fine), *tables), 27.0,
                                    parameters.curve_current, parameters.curve_frequency)
        count_pct = 100 / (ratio * logic.GAIN_WINDOW)
        assert abs(reached / (ratio * 1e8) - 1) * 100 < count_pct


def test_copy_refuses_a_selftest_outside_lock():
    # self_test.sv starts only in lock and holds its result until the next request
    presets = logic_loop.preset_codes(Parameters(), 10)
    early = loop.simulate(Parameters(), 10, 300, selftest_every=1000, selftest_from=200, presets=presets)
    assert early.trace["lock"][200] == 0 and early.logic["selftest_refused"] == 1
    run = loop.simulate(Parameters(), 10, 2400, selftest_every=1000, selftest_from=200, presets=presets)
    assert run.logic["selftest_refused"] == 0 and run.logic["selftest_done"] == 1
    assert run.logic["selftest_pass"] == 1 and run.trace["selftest_done"].sum() == 1


@pytest.mark.parametrize("case", ["selftest_pass", "line_latency"])
def test_loop_case_matches_the_copy(build_root, case):
    # short cases of the bench end to end: the RTL and the copy agree on every edge
    results = logic_loop.run_loop(build_root / "loop" / case, case)
    assert logic_loop.count_failures(results, [case], log=lambda line: None) == 0


def test_latency_case_fails_lines_on_the_rising_edge(tmp_path):
    text = (BENCH.parents[1] / "rtl" / "bugalo_ctrl.sv").read_text()
    bank = "always_ff @(negedge ref_clk or negedge reset_n)"
    assert text.count(bank) == 1
    rising = tmp_path / "bugalo_ctrl.sv"
    rising.write_text(text.replace(bank, bank.replace("negedge ref_clk", "posedge ref_clk")))
    results = logic_loop.run_loop(tmp_path / "loop", "line_latency", replace={"bugalo_ctrl": rising})
    failed = logic_loop.case_failures(logic_loop.load_result(results, "line_latency"))
    assert "end condition step_on_lines_one_and_a_half_cycles_after_detection" in failed
    assert "end condition lines_move_on_falling_edges_only" in failed
    assert any(item.startswith("dac_code differs") for item in failed)
    assert not any(item.startswith("dac_held differs") for item in failed)
