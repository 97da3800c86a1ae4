import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

REF_HALF_PS = 5025
REF_OFFSET_PS = 25
WINDOW = 16
READING_LAG = 2


def wrap(value):
    return value & 0xFFFF


async def sweep(dut, dco_period_ps, clk_to_q_ps, cycles):
    dut.u_dco.fixed_period_ps.value = float(dco_period_ps)
    dut.u_counter.u_gray.clk_to_q_ps.value = clk_to_q_ps
    dut.ref_half_ps.value = REF_HALF_PS
    dut.ref_offset_ps.value = REF_OFFSET_PS
    dut.window.value = WINDOW
    dut.presc_en.value = 1
    dut.rst_n.value = 0
    await Timer(40, "ns")
    dut.rst_n.value = 1

    readings = []
    truth = []
    starts = []
    results = []
    next_start = 8
    for k in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        readings.append(int(dut.reading.value))
        truth.append(int(dut.u_dco.ph_changes.value))
        if int(dut.start.value):
            starts.append(k)
        if int(dut.done.value):
            results.append((k, int(dut.count.value)))
            # alternate the gap so that window starts land on every phase
            next_start = k + 1 + (len(results) % 3)
        await FallingEdge(dut.ref_clk)
        dut.start.value = 1 if k + 1 == next_start else 0
    return readings, truth, starts, results


def check_sweep(dut, dco_period_ps, readings, truth, starts, results):
    prescaler_period = 16 * dco_period_ps
    first = 12

    # reading differences against the true count of prescaler steps
    errors = {}
    offsets = set()
    for width in (1, WINDOW, 256):
        for k in range(first + width, len(readings)):
            measured = wrap(readings[k] - readings[k - width])
            expected = truth[k - READING_LAG] - truth[k - READING_LAG - width]
            error = measured - expected
            errors[error] = errors.get(error, 0) + 1
            assert abs(error) <= 1, (
                f"window {width} ending at edge {k}: read {measured}, true {expected}"
            )
    for k in range(first, len(readings)):
        edge_time = REF_OFFSET_PS + 2 * REF_HALF_PS * k
        offsets.add((edge_time % prescaler_period) // 50)

    # counter windows
    window_errors = {}
    checked = 0
    for (end, count) in results:
        start = max(s for s in starts if s < end)
        if start - 3 < first:
            continue
        expected = truth[end - 3] - truth[start - 3]
        error = count - expected
        window_errors[error] = window_errors.get(error, 0) + 1
        checked += 1
        assert abs(error) <= 1, f"window from edge {start}: count {count}, true {expected}"

    dut._log.info(
        "dco %.0f ps, gray delay %d ps: %d reference offsets in 50 ps steps, "
        "reading errors %s, %d windows with errors %s",
        dco_period_ps, int(dut.u_counter.u_gray.clk_to_q_ps.value), len(offsets),
        dict(sorted(errors.items())), checked,
        dict(sorted(window_errors.items())),
    )
    assert len(offsets) >= prescaler_period // 50
    assert checked > 100


async def run_sweep(dut, dco_period_ps, clk_to_q_ps, cycles):
    # the delay must stay under four dco cycles, the age of the oldest
    # count the phase decode can pick
    assert clk_to_q_ps < 4 * dco_period_ps
    data = await sweep(dut, dco_period_ps, clk_to_q_ps, cycles)
    check_sweep(dut, dco_period_ps, *data)


@cocotb.test()
async def counter_sweep_1ghz_400ps(dut):
    await run_sweep(dut, 1000.0, 400, 2600)


@cocotb.test()
async def counter_sweep_1ghz_2ns(dut):
    await run_sweep(dut, 1000.0, 2000, 2600)


@cocotb.test()
async def counter_sweep_800mhz_400ps(dut):
    await run_sweep(dut, 1250.0, 400, 2800)


@cocotb.test()
async def counter_sweep_800mhz_2ns(dut):
    await run_sweep(dut, 1250.0, 2000, 2800)
