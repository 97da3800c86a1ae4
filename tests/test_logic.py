import os
from pathlib import Path

import pytest
from bugalo.logic_bench import run_bench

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
])
def test_ctrl(build_root, testcase):
    run_bench(build_root / "tb_bugalo", "tb_bugalo", "ctrl_bench", testcase)


def test_reset(build_root):
    run_bench(build_root / "tb_bugalo", "tb_bugalo", "ctrl_bench", "reset_outputs_known")
