import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ADDR_CONTROL = 0x00
ADDR_RATIO = 0x01
ADDR_KI_SHIFT = 0x02
ADDR_LOCK_WINDOW = 0x03
ADDR_PRESET_BAND = 0x04
ADDR_PRESET_FINE = 0x05
ADDR_PRESET_KP = 0x06
ADDR_STATUS = 0x08

GAIN_HZ = 1.0e9 / 14000.0
OUTPUTS = ("prdata", "pready", "band", "fine", "bias_en", "dco_en", "presc_en",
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


def fine_from_pins(fine):
    bits = int(fine)
    msb = [(bits >> (6 + i)) & 1 for i in range(15)]
    assert msb == sorted(msb, reverse=True), f"fine msb cells not thermometer: {msb}"
    return (bits & 63) + 64 * sum(msb)


def band_from_pins(band):
    bits = int(band)
    cells = [(bits >> i) & 1 for i in range(63)]
    assert cells == sorted(cells, reverse=True), "band cells not thermometer"
    return sum(cells)


def expected_calibration(ratio):
    def count(band, fine, window):
        return GAIN_HZ * (4096 + 512 * band + fine) * window / 100e6

    band = 0
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        if count(trial, 512, 256) < 256 * ratio:
            band = trial
    low = count(band, 256, 512)
    high = count(band, 768, 512)
    kp = 0.001 * ratio * 512 * 512 / (high - low)
    preset = 256 + (512 * ratio - low) * 512 / (high - low)
    return band, kp, preset


def move_band(band, preset):
    if preset > 767 and band < 63:
        return band + 1, preset - 512
    if preset < 256 and band > 0:
        return band - 1, preset + 512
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
    failed = int(ctrl.u_calibration.fail.value)

    ideal_band, ideal_kp, ideal_preset = expected_calibration(ratio)
    search_band = ideal_band
    ideal_band, ideal_preset = move_band(ideal_band, ideal_preset)
    formula_kp = round(0.001 * ratio * 512 * 512 / (high - low))
    formula_band, formula_preset = move_band(
        search_band, 256 + (512 * ratio - low) * 512 / (high - low))

    dut._log.info(
        "N=%d after %d cycles: band %d (ideal %d), c1 %d c2 %d, kp %d (formula %d, ideal %.2f), "
        "preset %d (formula %.2f, ideal %.2f)",
        ratio, cycles, band, ideal_band, low, high, kp, formula_kp, ideal_kp,
        preset, formula_preset, ideal_preset)

    # one count of a 512-cycle window is worth 512 / (c2 - c1) fine codes, so
    # against the ideal frequency the preset also carries that quantisation
    quantisation = 512 / (high - low)
    assert not failed
    assert band == ideal_band == formula_band
    assert abs(kp - formula_kp) <= 1 and abs(kp - ideal_kp) <= 1
    assert abs(preset - formula_preset) <= 2
    assert abs(preset - ideal_preset) <= 2 + 1.5 * quantisation

    # codes on the pins from the seeding edge until the loop closes
    for _ in range(2):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert band_from_pins(dut.band.value) == band
        assert fine_from_pins(dut.fine.value) == preset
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
    ki_step = (kp << 6) >> ki_shift
    await start_from_presets(dut, 19, 600, kp, ki_shift, 4095)

    # release: decisions before the first fb edge are ignored
    dut.dec.value = 1
    history = []
    while True:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        history.append((int(dut.div_rst.value), int(dut.u_ctrl.fine_code.value)))
        if len(history) > 3 and history[-3][0] == 0 and history[-4][0] == 1:
            break
        assert len(history) < 400, "divider never released"
    assert [code for _, code in history[-3:]] == [600, 600, 600 + kp]

    # independent model of the filter against a decision pattern
    integral = int(dut.u_ctrl.integral.value)
    fine = int(dut.u_ctrl.fine_code.value)
    pattern = [1] * 20 + [0] * 30 + [1, 0] * 20 + [1, 1, 0] * 20 + [0, 0, 1] * 20
    for index, decision in enumerate(pattern):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = decision
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        code = integral >> 6
        expected_fine = clamp(code + kp if decision else code - kp, 0, 1023)
        integral = clamp(integral + (ki_step if decision else -ki_step), 0, 0xFFFF)
        assert int(dut.u_ctrl.fine_code.value) == expected_fine, f"fine at decision {index}"
        assert int(dut.u_ctrl.integral.value) == integral, f"integral at decision {index}"
        assert fine_from_pins(dut.fine.value) == expected_fine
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
    assert flip[0] == (before[1] >> 6) - kp
    assert flip[1] == before[1] - ki_step
    assert after[0] == ((before[1] - ki_step) >> 6) - kp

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

    # the preset sequence runs again and the loop relocks
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    status = await apb_read(dut, ADDR_STATUS)
    assert not status & 2, "a ratio write must not count as loss of lock"


@cocotb.test()
async def drift_hop(dut):
    await start_from_presets(dut, 19, 800, 8, 3, 16)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1

    # two ups for every down keep lock and walk the integral past 832
    previous = None
    hop_seen = False
    for index in range(600):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 3 != 2
        band = band_from_pins(dut.band.value)
        fine = fine_from_pins(dut.fine.value)
        total = 512 * band + fine
        if previous is not None and band != previous[0]:
            assert band == previous[0] + 1
            assert abs(total - previous[1]) <= 2 * 8 + 1, "hop moved the total code"
            assert (int(dut.u_ctrl.integral.value) >> 6) < 832 - 512 + 8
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
    dut.u_dco.gain_hz.value = 20000.0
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
    assert band_from_pins(dut.band.value) == 63
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 0b1100 == 0b1100


@cocotb.test()
async def selftest_window(dut):
    await start_from_presets(dut, 19, 512, 14, 5, 16)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    # freeze the integral so that the expected count is known
    await apb_write(dut, ADDR_CONTROL, 0b0111)
    code = await apb_read(dut, 0x0a) >> 6
    await apb_write(dut, ADDR_CONTROL, 0b1111)
    status = 0
    for _ in range(40):
        await drive_balanced(dut, 32)
        status = await apb_read(dut, ADDR_STATUS)
        if status & 0x10:
            break
    assert status & 0x10, "self-test never finished"
    count = await apb_read(dut, 0x0e)
    expected = GAIN_HZ * (4096 + 512 * 19 + code) * 1024 / 100e6
    dut._log.info("self-test count %d, expected %.1f", count, expected)
    assert abs(count - expected) <= 1024 * 14 * GAIN_HZ / 100e6 + 2
    assert int(dut.presc_en.value) == 0


@cocotb.test()
async def out_of_bands(dut):
    await start_from_presets(dut, 63, 800, 8, 3, 16)
    await drive_balanced(dut, 300, lambda: int(dut.lock.value) == 1)
    assert int(dut.lock.value) == 1
    for index in range(600):
        await FallingEdge(dut.ref_clk)
        dut.dec.value = index % 3 != 2
        if int(dut.lock.value) == 0:
            break
    assert int(dut.lock.value) == 0, "lock held with no band left"
    assert band_from_pins(dut.band.value) == 63
    status = await apb_read(dut, ADDR_STATUS)
    assert status & 2
    assert int(dut.u_ctrl.hops_up.value) == 0
