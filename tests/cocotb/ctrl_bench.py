import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bugalo import code_map
from bugalo.code_map import (BAND_CODE, BINARY_BITS, CELL_CODE, FINE_TOP, GAIN_HIGH_CODE, GAIN_LOW_CODE,
                             INTEGRAL_FRACTION, LOWER_THRESHOLD, TOP_BAND, UPPER_THRESHOLD, total_code)
from bugalo.registers import (ADDR_CONTROL, ADDR_KI_SHIFT, ADDR_KP, ADDR_LOCK_WINDOW, ADDR_PRESET_BAND,
                              ADDR_PRESET_FINE, ADDR_PRESET_KP, ADDR_RATIO, ADDR_STATUS)


# codes, kp and Hz per LSB below are written at 512 LSB a band and scaled by this
LSB_SCALE = BAND_CODE // 512
GAIN_HZ = 1.0e9 / (14000.0 * LSB_SCALE)
OUTPUTS = ("prdata", "pready", "cells", "fine", "bias_en", "dco_en", "presc_en",
           "div_rst", "div_n", "lock", "fail")


async def reset(dut):
    dut.rst_n.value = 0
    dut.dec.value = 0
    for _ in range(4):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.ref_clk)


async def apb_write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.paddr.value = address
    dut.pwdata.value = data
    dut.pwrite.value = 1
    dut.psel.value = 1
    dut.penable.value = 0
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.paddr.value = address
    dut.pwrite.value = 0
    dut.psel.value = 1
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await Timer(1, "ns")
    data = int(dut.prdata.value)
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    return data


def unknown_bits(dut):
    return sum(
        sum(1 for bit in str(getattr(dut, name).value) if bit in "xXzZuUwW-")
        for name in OUTPUTS
    )


def code_from_pins(dut):
    """BAND_CODE * band + fine from the DAC pins: CELL_CODE per conducting array cell plus the binary cells."""
    cells = int(dut.cells.value)
    fine = int(dut.fine.value)
    array = ([(cells >> i) & 1 for i in range(code_map.DAC_CELLS)]
             + [(fine >> (BINARY_BITS + i)) & 1 for i in range(code_map.CORE_CELLS)])
    assert array == sorted(array, reverse=True), "array cells not thermometer"
    return CELL_CODE * sum(array) + (fine & (CELL_CODE - 1))


def expected_calibration(ratio):
    def count(band, fine, window):
        return GAIN_HZ * total_code(band, fine) * window / 100e6

    band = 0
    for bit in range(code_map.BAND_BITS - 1, -1, -1):
        trial = band | (1 << bit)
        if count(trial, BAND_CODE, 128) < 128 * ratio:
            band = trial
    low = count(band, GAIN_LOW_CODE, 512)
    high = count(band, GAIN_HIGH_CODE, 512)
    kp = 0.001 * ratio * 512 * BAND_CODE / (high - low)
    preset = GAIN_LOW_CODE + (512 * ratio - low) * BAND_CODE / (high - low)
    return band, kp, preset


def move_band(band, preset):
    if preset > code_map.PRESET_HIGH and band < code_map.TOP_BAND:
        return band + 1, preset - BAND_CODE
    if preset < code_map.PRESET_LOW and band > 0:
        return band - 1, preset + BAND_CODE
    return band, preset


async def run_calibration(dut, ratio):
    dut.u_dco.gain_hz.value = GAIN_HZ
    await reset(dut)
    if ratio != 10:
        await apb_write(dut, ADDR_RATIO, ratio)
    await apb_write(dut, ADDR_CONTROL, 1)

    cycles = 0
    while True:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        cycles += 1
        if int(dut.u_ctrl.u_calibration.finished.value):
            break
        assert cycles < 5000, "calibration did not finish"
    ctrl = dut.u_ctrl
    low = int(ctrl.count_low.value)
    high = int(ctrl.count_high.value)
    kp = int(ctrl.u_calibration.kp.value)
    band = int(ctrl.u_calibration.band_code.value)
    preset = int(ctrl.u_calibration.fine_code.value)
    counted = int(ctrl.u_calibration.count_preset.value)
    failed = int(ctrl.u_calibration.fail.value)

    ideal_band, ideal_kp, ideal_preset = expected_calibration(ratio)
    search_band = ideal_band
    ideal_band, ideal_preset = move_band(ideal_band, ideal_preset)
    formula_kp = round(0.001 * ratio * 512 * BAND_CODE / (high - low))
    formula_band, formula_preset = move_band(
        search_band, GAIN_LOW_CODE + (512 * ratio - low) * BAND_CODE / (high - low))

    # the preset's own window moves it along the same slope
    formula_preset += (512 * ratio - counted) * BAND_CODE / (high - low)

    dut._log.info(
        "N=%d after %d cycles: band %d (ideal %d), c1 %d c2 %d, kp %d (formula %d, ideal %.2f), "
        "preset %d (formula %.2f, ideal %.2f)",
        ratio, cycles, band, ideal_band, low, high, kp, formula_kp, ideal_kp,
        preset, formula_preset, ideal_preset)

    # one count of a 512-cycle window is worth BAND_CODE / (c2 - c1) fine
    # codes, so against the ideal frequency the preset also carries that
    # quantisation
    quantisation = BAND_CODE / (high - low)
    assert not failed
    assert band == ideal_band == formula_band
    assert abs(kp - formula_kp) <= 1 and abs(kp - ideal_kp) <= 1
    assert abs(preset - formula_preset) <= 2
    assert abs(preset - ideal_preset) <= 2 + 1.5 * quantisation

    # codes on the pins from the seeding edge until the loop closes
    for _ in range(2):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert code_from_pins(dut) == BAND_CODE * band + preset
    assert int(dut.fail.value) == 0
    assert int(dut.div_n.value) == ratio - 8


@cocotb.test()
async def calibration_n8(dut):
    await run_calibration(dut, 8)


@cocotb.test()
async def calibration_n9(dut):
    await run_calibration(dut, 9)


@cocotb.test()
async def calibration_n10(dut):
    await run_calibration(dut, 10)


async def start_from_presets(dut, band, fine, kp, ki_shift, lock_window):
    dut.u_dco.gain_hz.value = GAIN_HZ
    await reset(dut)
    await apb_write(dut, ADDR_KI_SHIFT, ki_shift)
    await apb_write(dut, ADDR_LOCK_WINDOW, lock_window)
    await apb_write(dut, ADDR_PRESET_BAND, band)
    await apb_write(dut, ADDR_PRESET_FINE, fine)
    await apb_write(dut, ADDR_PRESET_KP, kp)
    await apb_write(dut, ADDR_CONTROL, 0b011)


def clamp(value, low, high):
    return max(low, min(high, value))


@cocotb.test()
async def pi_latency(dut):
    kp = 12
    ki_shift = 3
    ki_step = (kp << INTEGRAL_FRACTION) >> ki_shift
    await start_from_presets(dut, 19, 600, kp, ki_shift, 4095)

    # release: decisions before the first fb edge are ignored
    dut.dec.value = 1
    history = await codes_until_release(dut)
    assert [code for _, code in history[-3:]] == [600, 600, 600 + kp]

    # independent model of the filter against a decision pattern
    integral = int(dut.u_ctrl.integral.value)
    fine = int(dut.u_ctrl.fine_code.value)
    pattern = [1] * 20 + [0] * 30 + [1, 0] * 20 + [1, 1, 0] * 20 + [0, 0, 1] * 20
    for index, decision in enumerate(pattern):
        await FallingEdge(dut.ref_clk)
        await Timer(1, "ns")
        assert code_from_pins(dut) == BAND_CODE * 19 + fine, f"lines after the falling edge at decision {index}"
        dut.dec.value = decision
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        code = integral >> INTEGRAL_FRACTION
        expected_fine = clamp(code + kp if decision else code - kp, 0, FINE_TOP)
        integral = clamp(integral + (ki_step if decision else -ki_step), 0, code_map.INTEGRAL_TOP)
        assert int(dut.u_ctrl.fine_code.value) == expected_fine, f"fine at decision {index}"
        assert int(dut.u_ctrl.integral.value) == integral, f"integral at decision {index}"

        # the lines keep the last code until the falling edge
        assert code_from_pins(dut) == BAND_CODE * 19 + fine, f"lines moved on the rising edge at decision {index}"
        fine = expected_fine

    # a flip moves the code by 2 kp at k+1 and the integral shows at k+2
    await FallingEdge(dut.ref_clk)
    dut.dec.value = 1
    codes = []
    for decision in [1, 1, 1, 0, 0, 0]:
        await FallingEdge(dut.ref_clk)
        codes.append((int(dut.u_ctrl.fine_code.value), int(dut.u_ctrl.integral.value)))
        dut.dec.value = decision
    before, flip, after = codes[3], codes[4], codes[5]
    assert flip[0] == (before[1] >> INTEGRAL_FRACTION) - kp
    assert flip[1] == before[1] - ki_step
    assert after[0] == ((before[1] - ki_step) >> INTEGRAL_FRACTION) - kp

    # integral freeze
    await apb_write(dut, ADDR_CONTROL, 0b111)
    frozen = int(dut.u_ctrl.integral.value)
    for index in range(40):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 3 != 0
        assert int(dut.u_ctrl.integral.value) == frozen
    dut._log.info("pi latency checks passed for %d decisions, fine %d", len(pattern), fine)


async def drive_balanced(dut, cycles, until=None):
    for index in range(cycles):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 2
        if until is not None and until():
            return index
    return cycles


@cocotb.test()
async def ratio_write_clears_lock(dut):
    # lock needs the counter at N * fref, so the dco runs at exactly 1 GHz
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, 19, 512, 14, 5, 16)
    taken = await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1, "no lock with balanced decisions"
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 1
    dut._log.info("lock after %d balanced decisions", taken)

    await apb_write(dut, ADDR_RATIO, 9)
    for _ in range(2):
        await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.lock.value) == 0
    assert int(dut.div_rst.value) == 1 or int(dut.u_ctrl.loop_closed.value) == 0
    assert int(dut.div_n.value) == 1

    # balanced decisions at 1 GHz are not lock at N = 9
    await drive_balanced(dut, 300)
    assert int(dut.lock.value) == 0, "lock at the old frequency after a write of N"

    # the preset sequence ran again, and at 0.9 GHz the loop relocks
    dut.u_dco.fixed_period_ps.value = 10000.0 / 9
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    status = await apb_read(dut, ADDR_STATUS)
    assert not status & 2, "a ratio write must not count as loss of lock"


@cocotb.test()
async def drift_hop(dut):
    kp = 8 * LSB_SCALE
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, 19, 800 * LSB_SCALE, kp, 3, 16)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1

    # two ups for every down keep lock and walk the integral past the upper threshold
    previous = None
    hop_seen = False
    for index in range(600):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 3 != 2
        band = int(dut.u_ctrl.band_code.value)
        total = code_from_pins(dut)
        if previous is not None and band != previous[0]:
            assert band == previous[0] + 1
            assert abs(total - previous[1]) <= 2 * kp + 1, "hop moved the total code"
            assert (int(dut.u_ctrl.integral.value) >> INTEGRAL_FRACTION) < UPPER_THRESHOLD - BAND_CODE + kp
            hop_seen = True
            break
        previous = (band, total)
    assert hop_seen
    assert int(dut.lock.value) == 1
    assert int(dut.u_ctrl.hops_up.value) == 1


@cocotb.test()
async def reset_outputs_known(dut):
    dut.paddr.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.pwdata.value = 0
    dut.dec.value = 0
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    unknown = 0
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        unknown = max(unknown, unknown_bits(dut))
    print(f"unknown_outputs = {unknown}")
    dut._log.info("unknown output bits after reset release: %d", unknown)
    assert unknown == 0


@cocotb.test()
async def calibration_fail(dut):
    # even band 63 at fine 1023 stays below 1 GHz
    dut.u_dco.gain_hz.value = 20000.0 / LSB_SCALE
    await reset(dut)
    await apb_write(dut, ADDR_CONTROL, 1)
    for _ in range(3200):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.u_ctrl.u_calibration.finished.value):
            break
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.fail.value) == 1
    assert int(dut.div_rst.value) == 1
    assert int(dut.u_ctrl.loop_closed.value) == 0
    assert int(dut.u_ctrl.band_code.value) == TOP_BAND
    assert code_from_pins(dut) >= BAND_CODE * TOP_BAND
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 0b1100 == 0b1100


@cocotb.test()
async def selftest_window(dut):
    # the dco runs at N * fref at the preset code
    dut.u_dco.gain_hz.value = 1e9 / total_code(19, BAND_CODE)
    await start_from_presets(dut, 19, BAND_CODE, code_map.DEFAULT_PRESET_KP, 5, 16)
    dut.u_dco.gain_hz.value = 1e9 / total_code(19, BAND_CODE)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    # freeze the integral so that the expected count is known
    await apb_write(dut, ADDR_CONTROL, 0b0111)
    code = await apb_read(dut, 0x0a) >> INTEGRAL_FRACTION
    await apb_write(dut, ADDR_CONTROL, 0b1111)
    status = 0
    for _ in range(40):
        await drive_balanced(dut, 32)
        status = await apb_read(dut, ADDR_STATUS)
        if status & 0x10:
            break
    assert status & 0x10, "self-test never finished"
    count = await apb_read(dut, 0x0e)
    gain = 1e9 / total_code(19, BAND_CODE)
    expected = gain * total_code(19, code) * 1024 / 100e6
    dut._log.info("self-test count %d, expected %.1f", count, expected)
    assert abs(count - expected) <= 1024 * code_map.DEFAULT_PRESET_KP * gain / 100e6 + 2
    assert status & 0x40, "a locked, balanced loop on frequency failed its self-test"
    assert await apb_read(dut, 0x12) == 1
    # the register reads hold dec high for a few cycles in every 38
    assert abs(await apb_read(dut, 0x13) - 512) <= 64
    assert int(dut.presc_en.value) == 1
    assert int(dut.fail.value) == 0


@cocotb.test()
async def out_of_bands(dut):
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, TOP_BAND, 800 * LSB_SCALE, 8 * LSB_SCALE, 3, 16)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    for index in range(600):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 3 != 2
        if int(dut.lock.value) == 0:
            break
    assert int(dut.lock.value) == 0, "lock held with no band left"
    assert int(dut.u_ctrl.band_code.value) == TOP_BAND
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 2
    assert int(dut.u_ctrl.hops_up.value) == 0


async def wait_closed(dut, limit=400):
    for _ in range(limit):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.u_ctrl.loop_closed.value):
            return
    raise AssertionError("loop never closed")


@cocotb.test()
async def dec_selects_only(dut):
    await start_from_presets(dut, 19, 600, 12, 3, 4095)
    await wait_closed(dut)
    pi = dut.u_ctrl.u_pi_filter
    candidates = ("code_high", "code_low", "integral_high", "integral_low", "cells_high", "cells_low")
    pattern = [1, 1, 0, 1, 0, 0, 0, 1] * 5
    for index, decision in enumerate(pattern):
        await FallingEdge(dut.ref_clk)

        # every candidate stays put while dec moves in the low phase
        seen = []
        for level in (0, 1, 0, decision):
            dut.dec.value = level
            await Timer(1, "ns")
            seen.append(tuple(int(getattr(pi, name).value) for name in candidates))
            if index:
                assert int(dut.u_ctrl.u_lock_detect.dec.value) == pattern[index - 1]
        assert len(set(seen)) == 1, f"a candidate follows dec at decision {index}"
        high_code, low_code, high_integral, low_integral = seen[0][:4]

        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(dut.u_ctrl.fine_code.value) == (high_code if decision else low_code)
        assert int(dut.u_ctrl.integral.value) == (high_integral if decision else low_integral)
        assert int(dut.u_ctrl.u_lock_detect.dec.value) == decision


async def lock_with_fixed_dco(dut, window):
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, 19, 512, 14, 5, window)
    await drive_balanced(dut, 40 * window + 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1, "no lock with balanced decisions"


@cocotb.test()
async def lock_window_write_in_lock(dut):
    await lock_with_fixed_dco(dut, 16)
    detector = dut.u_ctrl.u_lock_detect

    # let the window run past the new length, then shorten it
    while True:
        await FallingEdge(dut.ref_clk)
        dut.dec.value = int(detector.cycles.value) % 2
        if int(detector.cycles.value) == 12:
            break
    await apb_write(dut, ADDR_LOCK_WINDOW, 8)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(detector.cycles.value) < 8, "the window did not restart on the write"

    # windows keep ending and lock holds
    ends = 0
    for index in range(400):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 2
        ends += int(detector.cycles.value) == 0
        assert int(dut.lock.value) == 1, f"lock lost {index} cycles after the write"
    assert ends >= 400 // 8 - 2
    status = await apb_read(dut, ADDR_STATUS)
    assert not status & 2, "loss of lock after a lock_window write"


async def wait_calibration_state(dut, limit, condition):
    for cycle in range(limit):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if condition():
            return cycle
    raise AssertionError("calibration never reached the expected state")


@cocotb.test()
async def disable_during_band_search(dut):
    dut.u_dco.gain_hz.value = GAIN_HZ
    await reset(dut)
    await apb_write(dut, ADDR_CONTROL, 1)
    calibration = dut.u_ctrl.u_calibration
    await wait_calibration_state(dut, 3000, lambda: int(calibration.search_bit.value) == 3
                                 and int(calibration.state.value) == 2)
    await apb_write(dut, ADDR_CONTROL, 0)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(calibration.state.value) == 0, "calibration kept running after disable"
    for _ in range(600):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(calibration.state.value) == 0
        assert int(calibration.done.value) == 0 and int(calibration.fail.value) == 0
        assert int(dut.presc_en.value) == 0 and int(dut.bias_en.value) == 0


@cocotb.test()
async def fail_cleared_by_preset_start(dut):
    # band 63 at fine 1023 stays below 1 GHz
    dut.u_dco.gain_hz.value = 20000.0 / LSB_SCALE
    await reset(dut)
    await apb_write(dut, ADDR_CONTROL, 1)
    await wait_calibration_state(dut, 4000, lambda: int(dut.fail.value) == 1)

    for control in (0, 0b011):
        await apb_write(dut, ADDR_CONTROL, control)
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(dut.fail.value) == 0, f"fail outlived control write {control:#x}"
        status = await apb_read(dut, ADDR_STATUS)
        assert status & 0b1100 == 0


async def codes_until_release(dut):
    """(div_rst, fine code) at each reference edge until two edges after the divider's release."""
    history = []
    while True:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        history.append((int(dut.div_rst.value), int(dut.u_ctrl.fine_code.value)))
        if len(history) > 3 and history[-3][0] == 0 and history[-4][0] == 1:
            return history
        assert len(history) < 400, "divider never released"


async def calibrate_to_end(dut, gain_hz, offset=0):
    dut.u_dco.gain_hz.value = gain_hz
    dut.u_dco.offset_code.value = offset
    await reset(dut)
    await apb_write(dut, ADDR_CONTROL, 1)
    calibration = dut.u_ctrl.u_calibration
    await wait_calibration_state(dut, 4000, lambda: int(calibration.finished.value) == 1)
    return (int(calibration.band_code.value), int(calibration.fine_code.value),
            int(calibration.kp.value), int(calibration.fail.value))


@cocotb.test()
async def calibration_fail_band63(dut):
    # the preset lands near 900 at band 63, inside 0..1023 but above 832 - kp
    band, fine, kp, failed = await calibrate_to_end(dut, 1e9 / total_code(TOP_BAND, 900 * LSB_SCALE))
    dut._log.info("band %d fine %d kp %d fail %d", band, fine, kp, failed)
    assert band == TOP_BAND and UPPER_THRESHOLD - kp < fine <= FINE_TOP
    assert failed
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.fail.value) == 1 and int(dut.div_rst.value) == 1


@cocotb.test()
async def calibration_fail_band0(dut):
    # the preset lands near 300 at band 0, inside the band but below 384 + kp. kp
    # goes as the code over the curve's slope, and a curve through zero gives
    # kp near 4 at band 0, under KP_MIN, so the model's curve carries an offset
    offset = 6000
    band, fine, kp, failed = await calibrate_to_end(dut, 1e9 / (total_code(0, 150 * LSB_SCALE) + offset), offset)
    dut._log.info("band %d fine %d kp %d fail %d", band, fine, kp, failed)
    assert band == 0 and 0 <= fine < LOWER_THRESHOLD + kp
    assert failed
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.fail.value) == 1 and int(dut.div_rst.value) == 1


@cocotb.test()
async def calibration_accepts_inner_presets(dut):
    # just inside the thresholds at band 63: a preset near 780 with kp near 37
    band, fine, kp, failed = await calibrate_to_end(dut, 1e9 / total_code(TOP_BAND, 780 * LSB_SCALE))
    dut._log.info("band %d fine %d kp %d fail %d", band, fine, kp, failed)
    assert band == TOP_BAND and fine <= UPPER_THRESHOLD - kp
    assert not failed


@cocotb.test()
async def reset_synchroniser(dut):
    await start_from_presets(dut, 19, 512, 14, 5, 16)
    await RisingEdge(dut.bias_en)

    # assertion between edges reaches the outputs at once
    await FallingEdge(dut.ref_clk)
    await Timer(2, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    assert int(dut.bias_en.value) == 0 and int(dut.u_ctrl.reset_n.value) == 0

    # release waits for the second rising edge
    await Timer(3, "ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.u_ctrl.reset_n.value) == 0
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.u_ctrl.reset_n.value) == 1


@cocotb.test()
async def settle_before_count(dut):
    dut.u_dco.gain_hz.value = GAIN_HZ
    await reset(dut)
    await apb_write(dut, ADDR_CONTROL, 1)
    settle = int(dut.u_ctrl.SETTLE_CYCLES.value)
    search_settle = int(dut.u_ctrl.SEARCH_SETTLE_CYCLES.value)
    period = 10.0
    last_change = None
    previous = None
    gaps = []
    for _ in range(4000):
        await FallingEdge(dut.ref_clk)
        await ReadOnly()
        code = (int(dut.cells.value), int(dut.fine.value))
        if code != previous:
            last_change = get_sim_time("ns")
            previous = code
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        # the counter takes its start reading on the next edge
        if int(dut.u_ctrl.u_counter.start.value):
            gaps.append((get_sim_time("ns") + period - last_change) / period)
        if int(dut.u_ctrl.u_calibration.finished.value):
            break
    dut._log.info("counter windows start %s cycles after the lines last moved", gaps)

    # six band-search windows, the two gain windows and the preset's own. The
    # settle counts start at the code registers, and the lines follow on the
    # falling edge, so the lines settle half a cycle less.
    assert len(gaps) == 9
    assert min(gaps[:6]) >= search_settle - 0.5 and min(gaps[6:]) >= settle - 0.5


async def selftest_run(dut, decisions):
    """Self-test with decision decisions(index) before edge index; returns the ups in its window."""
    await apb_write(dut, ADDR_CONTROL, 0b1011)
    test = dut.u_ctrl.u_self_test
    counted = 0
    for index in range(1200):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = decisions(index)
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(test.finished.value):
            return counted
        # the decision sampled on this edge is counted on the next one
        if int(test.busy.value) and not int(test.counter_start.value) and not int(dut.u_ctrl.counter_done.value):
            counted += decisions(index)
    raise AssertionError("self-test never finished")


async def locked_for_selftest(dut, period_ps=1000.0, window=16):
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, 19, 512, 14, 5, window)
    await drive_balanced(dut, 400, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    dut.u_dco.fixed_period_ps.value = period_ps


@cocotb.test()
async def selftest_pass(dut):
    await locked_for_selftest(dut)
    ups = await selftest_run(dut, lambda index: index % 2)
    status = await apb_read(dut, ADDR_STATUS)
    dut._log.info("ups %d, status %#x", ups, status)
    assert status & 0x50 == 0x50
    assert await apb_read(dut, 0x12) == 0b0001
    assert await apb_read(dut, 0x13) == ups
    assert await apb_read(dut, 0x0e) == 10240
    assert int(dut.fail.value) == 0


@cocotb.test()
async def selftest_frequency_fail(dut):
    # 0.4 % slow: one count in a 16-cycle lock window, 41 in the 1024-cycle test
    await locked_for_selftest(dut, period_ps=1000.0 / 0.996)
    await selftest_run(dut, lambda index: index % 2)
    result = await apb_read(dut, 0x12)
    count = await apb_read(dut, 0x0e)
    dut._log.info("count %d, result %#x", count, result)
    assert abs(count - 10199) <= 1
    assert result == 0b0010
    assert int(dut.lock.value) == 1
    assert int(dut.fail.value) == 1

    # exactly at 0.3 % the frequency passes
    dut.u_dco.fixed_period_ps.value = 1000.0 / 0.99707
    await selftest_run(dut, lambda index: index % 2)
    assert await apb_read(dut, 0x12) == 0b0001
    assert int(dut.fail.value) == 0


@cocotb.test()
async def selftest_balance_fail(dut):
    # 4 ups in 5: imbalance 60 % fails the test but keeps lock (75 %)
    await locked_for_selftest(dut)
    ups = await selftest_run(dut, lambda index: int(index % 5 != 0))
    result = await apb_read(dut, 0x12)
    dut._log.info("ups %d, result %#x", ups, result)
    assert await apb_read(dut, 0x13) == ups
    assert result == 0b0100
    assert int(dut.lock.value) == 1

    # 3 ups in 4 (50 %) passes
    await selftest_run(dut, lambda index: int(index % 4 != 0))
    assert await apb_read(dut, 0x12) == 0b0001


@cocotb.test()
async def selftest_lock_fail(dut):
    # a run of ups inside the window loses lock
    await locked_for_selftest(dut)
    await selftest_run(dut, lambda index: 1 if 100 <= index < 160 else index % 2)
    result = await apb_read(dut, 0x12)
    dut._log.info("result %#x", result)
    assert result & 0b1001 == 0b1000
    assert int(dut.fail.value) == 1


@cocotb.test()
async def selftest_refused_outside_lock(dut):
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, 19, 512, 14, 5, 16)
    await apb_write(dut, ADDR_CONTROL, 0b1011)
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(dut.u_ctrl.u_self_test.busy.value) == 0
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 0x80, "a start outside lock was not flagged"
    assert not status & 0x30

    # a start in lock clears the flag
    await drive_balanced(dut, 400, lambda: int(dut.lock.value) == 1)
    await selftest_run(dut, lambda index: index % 2)
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 0xd0 == 0x50


@cocotb.test()
async def lock_qualified_by_counter(dut):
    # balanced decisions at 1 % off N * fref are not lock
    dut.u_dco.fixed_period_ps.value = 1000.0 / 1.01
    await start_from_presets(dut, 19, 512, 14, 5, 128)
    await drive_balanced(dut, 1500)
    assert int(dut.lock.value) == 0, "lock 1 % off frequency"

    dut.u_dco.fixed_period_ps.value = 1000.0 / 1.002
    taken = await drive_balanced(dut, 1500, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1, "no lock 0.2 % off frequency"
    dut._log.info("lock %d cycles after the frequency came within 0.3 %%", taken)

    # a window that leaves 0.3 % is loss of lock
    dut.u_dco.fixed_period_ps.value = 1000.0 / 1.004
    taken = await drive_balanced(dut, 600, lambda: int(dut.lock.value) == 0)
    assert int(dut.lock.value) == 0, "lock held 0.4 % off frequency"
    assert taken <= 2 * 128 + 4
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 2


@cocotb.test()
async def kp_rescaled_at_hops(dut):
    await rescale_at_hops(dut, 40)


@cocotb.test()
async def kp_rescaled_past_six_bits(dut):
    assert await rescale_at_hops(dut, 60) > 63


async def rescale_at_hops(dut, kp_seed):
    """kp after each of three hops up against round(kp_seed T / T0); returns the last kp."""
    dut.u_dco.fixed_period_ps.value = 1000.0
    await start_from_presets(dut, 19, 600, kp_seed, 3, 16)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    ctrl = dut.u_ctrl
    seed_total = total_code(19, 600)

    # two ups for every down walk the integral up through three hops
    hops = int(ctrl.hops_up.value)
    checked = 0
    pending = None
    for index in range(4000):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 3 != 2
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(ctrl.hops_up.value) != hops:
            hops = int(ctrl.hops_up.value)
            total = total_code(int(ctrl.band_code.value), int(ctrl.integral.value) >> INTEGRAL_FRACTION)
            pending = (index, (2 * kp_seed * total + seed_total) // (2 * seed_total), total)
        elif pending is not None and index - pending[0] == 40:
            dut._log.info("hop to band %d: total %d, kp %d (expected %d)",
                          int(ctrl.band_code.value), pending[2], int(ctrl.kp.value), pending[1])
            assert int(ctrl.kp.value) == pending[1]
            checked += 1
            pending = None
            if checked == 3:
                break
    assert checked == 3
    assert int(ctrl.kp.value) > kp_seed
    return int(ctrl.kp.value)


@cocotb.test()
async def kp_preset_past_six_bits(dut):
    # an 8-bit preset kp reads back whole and sets the first proportional step
    kp = 200
    await start_from_presets(dut, 19, 600, kp, 5, 4095)
    assert await apb_read(dut, ADDR_PRESET_KP) == kp
    dut.dec.value = 1
    history = await codes_until_release(dut)
    assert [code for _, code in history[-3:]] == [600, 600, 600 + kp]
    await FallingEdge(dut.ref_clk)
    await ReadOnly()
    assert code_from_pins(dut) == BAND_CODE * 19 + 600 + kp
    assert await apb_read(dut, ADDR_KP) == kp
