import cocotb

from bugalo.logic_loop import run_case


@cocotb.test()
async def cold_start_n8(dut):
    await run_case(dut, "cold_start_n8")


@cocotb.test()
async def cold_start_n9(dut):
    await run_case(dut, "cold_start_n9")


@cocotb.test()
async def cold_start_n10(dut):
    await run_case(dut, "cold_start_n10")


@cocotb.test()
async def calibration_fail_band63(dut):
    await run_case(dut, "calibration_fail_band63")


@cocotb.test()
async def calibration_fail_band0(dut):
    await run_case(dut, "calibration_fail_band0")


@cocotb.test()
async def calibration_fail_threshold63(dut):
    await run_case(dut, "calibration_fail_threshold63")


@cocotb.test()
async def calibration_fail_threshold0(dut):
    await run_case(dut, "calibration_fail_threshold0")


@cocotb.test()
async def ratio_write_in_lock(dut):
    await run_case(dut, "ratio_write_in_lock")


@cocotb.test()
async def lock_window_write_in_lock(dut):
    await run_case(dut, "lock_window_write_in_lock")


@cocotb.test()
async def loss_and_relock(dut):
    await run_case(dut, "loss_and_relock")


@cocotb.test()
async def drift_hop(dut):
    await run_case(dut, "drift_hop")


@cocotb.test()
async def selftest_pass(dut):
    await run_case(dut, "selftest_pass")


@cocotb.test()
async def selftest_fail(dut):
    await run_case(dut, "selftest_fail")


@cocotb.test()
async def disable_during_band_search(dut):
    await run_case(dut, "disable_during_band_search")


@cocotb.test()
async def line_latency(dut):
    await run_case(dut, "line_latency")
