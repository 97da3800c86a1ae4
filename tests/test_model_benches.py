import math

import numpy as np
import pytest

from bugalo import analog, code_map, model_bench, model_benches, spice


def square(frequency, stop=50e-9, step=1e-12, low=0.0, high=1.8):
    time = np.arange(0.0, stop, step)
    return time, np.where((time * frequency) % 1.0 < 0.5, high, low)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((analog.ROOT / "circuits" / "band_dac.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


# ring frequency

def test_ring_frequency_of_a_known_square():
    time, voltage = square(1.25e9)
    assert model_benches.ring_frequency(time, voltage, 30e-9, 1.8) == pytest.approx(1.25e9, rel=1e-3)
    time, voltage = square(0.4e9)
    assert model_benches.ring_frequency(time, voltage, 30e-9, 1.8) == pytest.approx(0.4e9, rel=1e-3)


def test_ring_without_swing_or_edges_fails():
    time, voltage = square(1e9, low=0.8, high=1.0)
    with pytest.raises(spice.SimulationError, match="swings only"):
        model_benches.ring_frequency(time, voltage, 30e-9, 1.8)
    time, voltage = square(0.1e9)
    with pytest.raises(spice.SimulationError, match="rising edges"):
        model_benches.ring_frequency(time, voltage, 30e-9, 1.8)


# dac current and code

def test_code_of_current_inverts_the_sweep_and_extends_it():
    codes = np.array([4096.0, 8192.0, 12288.0])
    current = np.array([1.0e-4, 2.0e-4, 2.9e-4])
    assert model_benches.code_of_current(1.5e-4, codes, current) == pytest.approx(6144.0)
    assert model_benches.code_of_current(2.9e-4 + 0.45e-4, codes, current) == pytest.approx(12288.0 + 2048.0)
    assert model_benches.code_of_current(0.5e-4, codes, current) == pytest.approx(2048.0)
    assert model_benches.current_of_code(10240.0, codes, current) == pytest.approx(2.45e-4)
    assert model_benches.cell_current(codes, current) == pytest.approx(code_map.CELL_CODE * 1.9e-4 / 8192)
    assert model_benches.sink_reference(codes, current) == pytest.approx(code_map.CELL_CODE * 1.0e-4 / 4096)


def test_garbled_sweep_fails():
    codes = np.array([4096.0, 8192.0, 12288.0])
    with pytest.raises(ValueError, match="does not rise"):
        model_benches.code_of_current(1e-4, codes, np.array([3e-4, 2e-4, 1e-4]))
    with pytest.raises(ValueError, match="does not rise"):
        model_benches.cell_current(codes, np.array([1e-4, np.nan, 3e-4]))
    with pytest.raises(ValueError, match="at least two"):
        model_benches.cell_current(codes, np.array([1e-4, 2e-4]))


def test_resampled_power_law_stays_exact():
    codes = np.array(model_benches.RING_CODES, dtype=float)
    frequencies = 1e9 * (codes / 14000.0) ** 0.68
    grid = np.array([5000.0, 14336.0, 30000.0])
    np.testing.assert_allclose(model_benches.resample_curve(codes, frequencies, grid),
                               1e9 * (grid / 14000.0) ** 0.68, rtol=1e-6)
    with pytest.raises(ValueError, match="does not rise"):
        model_benches.resample_curve(codes, frequencies[::-1], grid)
    with pytest.raises(ValueError, match="three points"):
        model_benches.resample_curve(codes[:2], frequencies[:2], grid)


def test_curve_follows_the_dac_current_at_each_temperature():
    sweep_codes = np.array([4096.0, 20480.0, 36288.0])
    blocks = []
    for scale in (0.8, 1.0, 1.2):
        sweep = {"codes": sweep_codes, "current_a": 30e-9 * scale * sweep_codes}
        currents = 30e-9 * scale * np.array(model_benches.RING_CODES, dtype=float)
        rings = [{"current_a": current, "frequency_hz": 1e9 * (current / 4.2e-4) ** 0.7} for current in currents]
        blocks.append({"temperature": 27.0, "sweep": sweep, "rings": rings})
    codes, rows = model_bench.curve_from(blocks, grid=np.array([14000.0]))
    # the same current gives the same frequency, so a hotter, stronger dac reaches it at a lower code
    expected = [1e9 * (30e-9 * scale * 14000.0 / 4.2e-4) ** 0.7 for scale in (0.8, 1.0, 1.2)]
    np.testing.assert_allclose(rows[:, 0], expected, rtol=1e-6)


# decks

def test_ring_deck_pulls_iband_with_kit_devices_only(corner):
    deck = model_benches.ring_deck(14336, 1.9e-6)
    lines = deck.splitlines()
    sources = [line for line in lines if line[:1].lower() in "iv" and " iband " in f" {line} "]
    assert sources == ["vsink iband sink_tail 0"]
    assert "iref vpwr sink_gate 1.900000e-06" in lines
    # one sink unit an eighth of a cell
    units = 14336 * 8 // code_map.CELL_CODE
    assert any(line.startswith("xsink sink_source sink_gate 0 0") and f"m={units}" in line for line in lines)
    assert ".options method=trap reltol=2e-3 klu" in lines
    assert f".tran {analog.MAX_STEP} 50.0n 0 {analog.MAX_STEP}" in lines
    assert any(line.startswith("xout_dco_en dco_en_a") and analog.KIT_INVERTER in line for line in lines)
    for block in ("bias", "dco_core", "clock_buffer"):
        assert any(line.startswith("x") and line.endswith(f" {block}") for line in lines)
    # the pins form: the divider's and prescaler's ck pins as a capacitor on each one's tap
    for block in ("divider", "prescaler", "band_dac"):
        assert not any(line.startswith("x") and line.endswith(f" {block}") for line in lines)
    assert "cck_div_pins ck_div 0 46.7f" in lines and "cck_pre_pins ck_pre 0 45.2f" in lines
    assert ["cw_ck ck 0 5f", "cw_ck_div ck_div 0 5f", "cw_ck_pre ck_pre 0 5f"] == [
        line for line in lines if line.startswith("cw_ck")]
    assert any(line.startswith("xdco_core ") and " dco_en ck ck_div ck_pre vpwr 0 dco_core" in line for line in lines)
    assert not any(line.startswith(("vdiv_rst", "vpresc_en", "cw_fb", "xin_ph")) for line in lines)


def test_ring_deck_blocks_form_keeps_the_divider_and_prescaler(corner):
    lines = model_benches.ring_deck(14336, 1.9e-6, loads="blocks").splitlines()
    assert "xdivider ck_div div_rst n0 n1 fb vpwr 0 divider" in lines
    assert "xprescaler ck_pre presc_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vpwr 0 prescaler" in lines
    assert "vdiv_rst div_rst 0 {vdd}" in lines and "vn1 n1 0 {vdd*1}" in lines and "vn0 n0 0 {vdd*0}" in lines
    assert sum(line.startswith("xin_ph") for line in lines) == 8
    assert not any(line.startswith(("cck_div_pins", "cck_pre_pins")) for line in lines)
    assert "wrdata ck.dat v(ck)" in lines


def test_ring_deck_probe_puts_an_ammeter_on_the_blocks_ck_pins(corner):
    lines = model_benches.ring_deck(14336, 1.9e-6, loads="blocks", probe=True).splitlines()
    assert "vck_div_pins ck_div ck_div_pins 0" in lines and "vck_pre_pins ck_pre ck_pre_pins 0" in lines
    assert "xdivider ck_div_pins div_rst n0 n1 fb vpwr 0 divider" in lines
    assert any(line.startswith("xprescaler ck_pre_pins presc_en ") for line in lines)
    assert "xclock_buffer ck clk_out vpwr 0 clock_buffer" in lines
    assert "wrdata ck.dat v(ck) i(vck_div_pins) i(vck_pre_pins)" in lines


@pytest.mark.parametrize("loads, probe", [("wires", False), ("pins", True)])
def test_ring_deck_refuses_unknown_loads_and_a_probe_without_pins(corner, loads, probe):
    with pytest.raises(ValueError):
        model_benches.ring_deck(14336, 1.9e-6, loads=loads, probe=probe)


def test_sweep_deck_turns_cells_on_in_order(corner):
    deck = model_benches.sweep_deck(1.8, indices=(0, 2, 5), grouped=False)
    lines = deck.splitlines()
    alters = [line for line in lines if line.startswith("alter")]
    assert alters == [f"alter vcell{cell} dc=1.8" for cell in range(5)]
    assert lines.count("op") == 3 and ".tran" not in deck
    assert "vdac iband dac_iband 0" in lines and "vdco_en dco_en 0 0" in lines


def test_sweep_groups_follow_the_steps():
    groups = model_benches.sweep_groups((0, 64, 503))
    assert [(group.line, len(group.cells)) for group in groups] == [
        ("cells0to63", 64), ("cells64to502", 439), ("cell503", 1)]
    assert [group.line for group in model_benches.sweep_groups((0, 1, 3))] == ["cell0", "cells1to2", "cells3to503"]


def test_grouped_sweep_deck_turns_each_group_on_at_its_step(corner):
    (corner / "cells.spice").write_text((analog.ROOT / "circuits" / "band_dac.spice").read_text())
    lines = model_benches.sweep_deck(1.8, indices=(0, 64, 128, 503)).splitlines()
    alters = [line for line in lines if line.startswith("alter") or line == "op"]
    assert alters == ["op", "alter vcells0to63 dc=1.8", "op", "alter vcells64to127 dc=1.8", "op",
                      "alter vcells128to502 dc=1.8", "op"]
    assert [line.split()[0] for line in lines if line.startswith("vcell")] == [
        "vcells0to63", "vcells64to127", "vcells128to502", "vcell503"]
    assert "xband_dac cells0to63 cells64to127 cells128to502 cell503 nbias dac_iband vpwr 0 band_dac_grouped" in lines
    assert any(line.startswith("Xcells128to502 ") and line.endswith(" m=375") for line in lines)
    assert not any(line.endswith(" band_dac") for line in lines)


def test_sweep_with_a_missing_print_fails(corner, monkeypatch):
    (corner / "cells.spice").write_text((analog.ROOT / "circuits" / "band_dac.spice").read_text())
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, memory_gb=None: ({"dac_current_0": 1e-4}, None))
    with pytest.raises(spice.SimulationError, match="array index 0 not printed"):
        model_benches.unit_sweep(corner, indices=(0, 8))


# control mirror and nbias

def test_step_deck_turns_on_dco_cores_first_array_cell(corner):
    deck = model_benches.ring_deck(14336, 1.9e-6, settle_ns=20.0, window_ns=36.0, step_ns=34.0)
    lines = deck.splitlines()
    first = code_map.BINARY_BITS
    assert not any(line.startswith(f"vfine{first} ") for line in lines)
    assert f"vfine{first - 1} fine{first - 1} 0 0" in lines and f"vfine{first + 1} fine{first + 1} 0 0" in lines
    assert f"vfine{first}_a fine{first}_a 0 pwl(0 {{vdd}} 34.000n {{vdd}} 34.050n 0)" in lines
    assert any(line.startswith(f"xout_fine{first} fine{first}_a 0 0 vpwr vpwr fine{first} ") for line in lines)
    assert f".tran {analog.MAX_STEP} 56.0n 0 {analog.MAX_STEP}" in lines


def test_dac_step_deck_steps_cells_in_order(corner):
    deck = model_benches.dac_step_deck(1.8, start=4, steps=(("small", 2, 10e-9), ("large", 3, 50e-9)), stop=90e-9,
                                       grouped=False)
    lines = deck.splitlines()
    assert "vcell3 cell3 0 1.8" in lines and "vcell9 cell9 0 0" in lines
    assert "vcell4 cell4 0 dc 0 pwl(0 0 10.000n 0 10.050n 1.8)" in lines
    assert "vcell5 cell5 0 dc 0 pwl(0 0 10.000n 0 10.050n 1.8)" in lines
    assert "vcell6 cell6 0 dc 0 pwl(0 0 50.000n 0 50.050n 1.8)" in lines
    assert "vcell8 cell8 0 dc 0 pwl(0 0 50.000n 0 50.050n 1.8)" in lines
    assert "vdac iband dac_iband 0" in lines and "vdco_en dco_en 0 0" in lines
    assert ".save i(vdac) v(nbias) v(iband)" in lines
    # settled currents from operating points after the record, the second with every stepped cell on
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert len(ops) == 2
    assert [line for line in lines[ops[0]:ops[1]] if line.startswith("alter")] == [
        f"alter vcell{cell} dc=1.8" for cell in range(6, 9)]
    assert not any(line[:1] in "iv" and (" nbias " in line or line.split()[1:2] == ["iband"]) and "vdac" not in line
                   for line in lines)
    with pytest.raises(ValueError, match="band_dac has 504"):
        model_benches.dac_step_deck(1.8, start=400, steps=(("band32", 256, 1e-9),))


def test_grouped_dac_step_deck_moves_each_step_on_one_line(corner):
    deck = model_benches.dac_step_deck(1.8, start=4, steps=(("small", 2, 10e-9), ("large", 3, 10e-9)), stop=90e-9)
    lines = deck.splitlines()
    sources = [line for line in lines if line.startswith("vcell")]
    assert sources == ["vcells0to3 cells0to3 0 1.8",
                       "vcells4to5 cells4to5 0 dc 0 pwl(0 0 10.000n 0 10.050n 1.8)",
                       "vcells6to8 cells6to8 0 dc 0 pwl(0 0 10.000n 0 10.050n 1.8)",
                       "vcells9to503 cells9to503 0 0"]
    assert "xband_dac cells0to3 cells4to5 cells6to8 cells9to503 nbias dac_iband vpwr 0 band_dac_grouped" in lines
    assert "Xcells6to8 cells6to8 nbias iband dump vdd vss band_dac_cell m=3" in lines
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert [line for line in lines[:ops[0]] if line.startswith("alter")] == ["alter vcells4to5 dc=1.8"]
    assert [line for line in lines[ops[0]:ops[1]] if line.startswith("alter")] == ["alter vcells6to8 dc=1.8"]


def tail_record(fraction, tau, step=20e-9, before=1e-4, after=1.1e-4, stop=400e-9):
    time = np.linspace(0.0, stop, 8001)
    current = np.where(time < step, before,
                       after + (after - before) * fraction * np.exp(-(time - step) / tau))
    return time, current


@pytest.mark.parametrize("fraction, tau", [(-0.05, 40e-9), (0.02, 80e-9), (-0.1, 1e-6)])
def test_step_tail_recovers_share_sign_and_time_constant(fraction, tau):
    time, current = tail_record(fraction, tau)
    tail = model_benches.step_tail(time, current, 20e-9, 400e-9, final=1.1e-4)
    assert tail["fraction"] == pytest.approx(fraction, rel=1e-3)
    assert tail["tau"] == pytest.approx(tau, rel=1e-3)
    assert tail["initial_a"] == pytest.approx(1e-4, rel=1e-9)


@pytest.mark.parametrize("offset", [1.3e-4, -1.3e-4])
def test_step_tail_under_a_thousandth_takes_no_share(offset):
    # a flat residue of 0.013 % of the step, as the bias leaves at ss, in either sign
    time, current = tail_record(0.0, 50e-9)
    current = np.where(time < 20e-9, current, current + offset * 1e-5)
    tail = model_benches.step_tail(time, current, 20e-9, 400e-9, final=1.1e-4)
    assert tail["fraction"] == 0.0 and tail["tau"] == pytest.approx(10e-9)
    assert tail["deepest_share"] == pytest.approx(offset, rel=1e-6)
    # twice the threshold is a tail again, and is fitted
    time, current = tail_record(-2e-3, 50e-9)
    tail = model_benches.step_tail(time, current, 20e-9, 400e-9, final=1.1e-4)
    assert tail["fraction"] == pytest.approx(-2e-3, rel=1e-3) and tail["tau"] == pytest.approx(50e-9, rel=1e-3)


def test_step_tail_without_a_step_or_with_garbage_fails():
    time, current = tail_record(0.0, 50e-9, after=1e-4)
    with pytest.raises(ValueError, match="did not step"):
        model_benches.step_tail(time, current, 20e-9, 400e-9, final=1e-4)
    time, current = tail_record(-0.05, 50e-9)
    current[4000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        model_benches.step_tail(time, current, 20e-9, 400e-9, final=1.1e-4)
    with pytest.raises(ValueError, match="too few samples"):
        model_benches.step_tail(time[:50], current[:50], 20e-9, 400e-9, final=1.1e-4)


def test_dac_step_error_carries_the_tail_past_the_record():
    time, current = tail_record(-0.1, 1e-6, stop=220e-9)
    inside = time > 15e-9
    tail = {"time": time[inside], "current_a": current[inside], "initial_a": 1e-4, "final_a": 1.1e-4,
            "fraction": -0.1, "tau": 1e-6, "step_time": 20e-9}
    span, error = model_benches.dac_step_error(tail, 1e-9, 0.5)
    expected = 20e-9 + 1e-6 * math.log(0.5 * 0.1 * 1e-5 / 1.1e-4 / 2e-4)
    assert model_benches.settle_cycles(span, error, 20e-9, 10e-9) == pytest.approx((expected - 20e-9) / 10e-9,
                                                                                  rel=1e-2)
    assert error[-1] == pytest.approx(0.0, abs=1e-8)


def test_worst_tail_in_either_order():
    small = {"fraction": -0.01, "tau": 100e-9}
    large = {"fraction": 0.02, "tau": 80e-9}
    assert model_benches.worst_tail({"a": small, "b": large}) == "b"
    assert model_benches.worst_tail({"b": large, "a": small}) == "b"
    with pytest.raises(ValueError, match="no step"):
        model_benches.worst_tail({})


def test_log_slope_of_a_power_law():
    codes = np.geomspace(4000.0, 40000.0, 20)
    assert model_benches.log_slope(14000.0, codes, 1e9 * (codes / 14000.0) ** 0.68) == pytest.approx(0.68)
    assert model_benches.log_slope(14000.0, codes, 1e9 * (codes / 14000.0) ** 0.34) == pytest.approx(0.34)


def test_mirror_filter_of_a_step():
    time = np.linspace(0.0, 20e-9, 2001)
    current = np.where(time < 1e-9, 0.0, 1.0)
    out = model_benches.mirror_filter(time, current, 2e-9)
    # the record ramps over the 10 ps before 1 ns, so the step sits at 0.995 ns
    for since in (2e-9, 4e-9, 10e-9):
        index = np.searchsorted(time, 0.995e-9 + since)
        expected = 1 - math.exp(-(time[index] - 0.995e-9) / 2e-9)
        assert out[index] == pytest.approx(expected, abs=1e-4)
    assert model_benches.mirror_filter(time, current, 1e-9)[300] > out[300]


def test_settle_cycles_of_a_known_decay():
    time = np.linspace(0.0, 200e-9, 200001)
    error = np.where(time < 10e-9, 0.0, 0.01 * np.exp(-(time - 10e-9) / 5e-9))
    expected = 5e-9 * math.log(0.01 / 2e-4) / 10e-9
    assert model_benches.settle_cycles(time, error, 10e-9, 10e-9) == pytest.approx(expected, rel=1e-3)
    assert model_benches.settle_cycles(time, -error, 10e-9, 10e-9) == pytest.approx(expected, rel=1e-3)
    assert model_benches.settle_cycles(time, error / 100, 10e-9, 10e-9) == 0.0


def test_settle_cycles_unsettled_or_garbled_fails():
    time = np.linspace(0.0, 50e-9, 501)
    with pytest.raises(ValueError, match="still"):
        model_benches.settle_cycles(time, np.full(501, 1e-3), 10e-9, 10e-9)
    with pytest.raises(ValueError, match="finite"):
        model_benches.settle_cycles(time, np.full(501, np.nan), 10e-9, 10e-9)
    with pytest.raises(ValueError, match="ends before"):
        model_benches.settle_cycles(time, np.zeros(501), 60e-9, 10e-9)


def test_mirror_step_error_adds_the_nbias_tail():
    step = {"tau": 1e-9, "initial_hz": 0.99e9, "final_hz": 1e9, "step_time": 34e-9}
    time, error = model_benches.mirror_step_error(step, 0.0, 100e-9, 14400)
    assert error[0] == pytest.approx(-0.01)
    assert model_benches.settle_cycles(time, error, 34e-9, 10e-9) == pytest.approx(
        1e-9 * math.log(50) / 10e-9, rel=1e-2)
    # a -0.7 share of a one-cell step onto 161 cells leaves -0.36 % decaying with 100 ns
    code = code_map.BASE_CODE + code_map.CELL_CODE * 161
    time, error = model_benches.mirror_step_error(step, -0.7, 100e-9, code)
    expected = 100e-9 * math.log(0.7 * code_map.CELL_CODE / code / 2e-4) / 10e-9
    assert model_benches.settle_cycles(time, error, 34e-9, 10e-9) == pytest.approx(expected, rel=1e-2)


# detector

def test_detector_deck_puts_each_fb_edge_at_its_skew(corner):
    deck = model_benches.detector_deck([-2.0, 3.5])
    lines = deck.splitlines()
    fb = next(line for line in lines if line.startswith("vfb_source"))
    assert "0.998000n 0" in fb and "11.003500n 0" in fb
    assert "rfb fb_source fb 50" in lines and "rref ref_source ref 50" in lines
    assert any(line.startswith("vref_source ref_source 0 pulse(0 {vdd} 1.000n 80p 80p") for line in lines)
    assert any(line.startswith("xload dec 0 0 vpwr vpwr dec_load") for line in lines)


def rows_of(decisions, skews):
    return [{"skew_ps": skew, "decision": decision, "resolve_s": 0.2e-9, "delay_s": None}
            for skew, decision in zip(skews, decisions)]


def test_flip_point_between_nearest_opposite_decisions():
    rows = rows_of([0, 0, 1, 1], [-1.0, 0.5, 1.5, 4.0])
    assert model_benches.flip_point(rows) == (1.0, 1.0)
    assert model_benches.flip_point(rows[::-1]) == (1.0, 1.0)
    with pytest.raises(ValueError, match="not monotonic"):
        model_benches.flip_point(rows_of([0, 1, 0, 1], [-1.0, 0.5, 1.5, 4.0]))
    with pytest.raises(ValueError, match="earliest fb"):
        model_benches.flip_point(rows_of([1, 1], [-1.0, 4.0]))
    with pytest.raises(ValueError, match="no detector"):
        model_benches.flip_point([])


def test_rows_are_sided_by_the_decision_before_them():
    rows = rows_of([0, 0, 1, 1, 0], [-4.0, 1.0, 2.0, 1.5, -1.0])
    groups = model_benches.sided(rows)
    assert [row["skew_ps"] for row in groups["early"]] == [1.0, 2.0]
    assert [row["skew_ps"] for row in groups["late"]] == [1.5, -1.0]


def test_sweep_skews_rise_then_fall_through_each_bracket():
    coarse = model_benches.sweep_skews()
    count = len(model_benches.COARSE_SKEWS_PS)
    assert coarse[0] == coarse[1] == -512.0
    assert coarse[1:count + 1] == sorted(coarse[1:count + 1]) and coarse[count + 1:] == sorted(coarse[count + 1:])[::-1]
    # a gross offset still leaves an early decision on each side
    rows = rows_of([0, 0, 1, 1, 1, 1, 0], [-512.0, -512.0, -128.0, 0.0, 0.0, -128.0, -512.0])
    groups = model_benches.sided(rows)
    assert model_benches.flip_point(groups["early"])[0] == -320.0
    assert model_benches.flip_point(groups["late"])[0] == -320.0
    fine = model_benches.sweep_skews((2.0, 3.0), (1.0, 2.0), points=3)
    assert fine == pytest.approx([2.0, 2.25, 2.5, 2.75, 2.0, 1.75, 1.5, 1.25])


def test_regeneration_of_a_known_latch():
    distances = [0.01, 0.03, 0.1, 0.3, 1.0]
    points = [(distance, 0.3e-9 - 20e-12 * math.log(distance * 1e-12 / 1e-12)) for distance in distances]
    tau, intercept = model_benches.regeneration(points)
    assert tau == pytest.approx(20e-12, rel=1e-6)
    window = model_benches.metastable_window(tau, intercept, 0.5e-9)
    # the split time reaches 0.5 ns at 2 ps * exp(-10) from the flip point, on either side
    assert window == pytest.approx(2 * 1e-12 * math.exp(-10), rel=1e-6)
    flat = [(distance, 0.3e-9 + 20e-12 * math.log(distance)) for distance in distances]
    with pytest.raises(ValueError, match="does not slow"):
        model_benches.regeneration(flat)
    with pytest.raises(ValueError, match="too few"):
        model_benches.regeneration(points[:2])


# divider

def test_divider_deck_releases_on_reference_edges(corner):
    deck = model_benches.divider_deck(10)
    lines = deck.splitlines()
    releases = model_benches.release_times(10)
    assert np.diff(releases) == pytest.approx([31.25e-9] * 3)
    rst = next(line for line in lines if line.startswith("vrst_a"))
    assert f"{releases[1] * 1e9:.4f}n 0 {(releases[1] + 0.05e-9) * 1e9:.4f}n {{vdd}}" in rst
    assert any(line.startswith("xout_div_rst div_rst_a 0 0 vpwr vpwr div_rst") for line in lines)
    assert "xdivider ck div_rst n0 n1 fb vpwr 0 divider" in lines
    assert "xdetector ref fb dec vpwr 0 detector" in lines
    assert "vn0 n0 0 {vdd*0}" in lines and "vn1 n1 0 {vdd*1}" in lines


def divider_record(ratio, count, delay, supply=1.8):
    clock = 10e-9 / ratio
    time = np.arange(0.0, 140e-9, 2e-12)
    ck = np.where((time % clock) < clock / 2, supply, 0.0)
    releases = model_benches.release_times(ratio)
    rst = np.full(time.size, supply)
    fb = np.zeros(time.size)
    for release in releases:
        rst[(time > release + 0.1e-9) & (time < release + 24e-9)] = 0.0
        first_ck = (np.floor((release + 0.1e-9) / clock) + 1) * clock
        for lap in range(3):
            rise = first_ck + (count - 1 + lap * ratio) * clock + delay
            fb[(time > rise) & (time < rise + 5 * clock)] = supply
    return {"time": time, "v(ck)": ck, "v(div_rst)": rst, "v(fb)": fb}, releases


def test_divider_releases_count_edges_and_offsets():
    data, releases = divider_record(10, 10, 0.2e-9)
    rows = model_benches.divider_releases(data, 10, releases, 1.8)
    assert [row["count"] for row in rows] == [10] * 4
    assert [row["high_cycles"] for row in rows] == [5] * 4
    assert rows[0]["period_cycles"] == pytest.approx(10.0, abs=0.01)
    # released on a ck edge plus 0.1 ns, the first fb edge comes 0.9 ns later on the next ck edge
    assert [row["offset_s"] for row in rows] == pytest.approx([0.2e-9, -0.05e-9, -0.3e-9, -0.55e-9], abs=5e-12)
    late, _ = divider_record(10, 11, 0.2e-9)
    assert [row["count"] for row in model_benches.divider_releases(late, 10, releases, 1.8)] == [11] * 4


def test_divider_without_fb_fails():
    data, releases = divider_record(10, 10, 0.2e-9)
    stuck = dict(data, **{"v(fb)": np.zeros(data["time"].size)})
    with pytest.raises(spice.SimulationError, match="ratio 10: edges: no rising"):
        model_benches.divider_releases(stuck, 10, releases, 1.8)
    # fb stops after the first release
    data["v(fb)"][data["time"] > releases[1]] = 0.0
    with pytest.raises(spice.SimulationError, match="0 fb edges"):
        model_benches.divider_releases(data, 10, releases, 1.8)


def test_release_spread_over_phases_and_ratios():
    rows = {10: [{"offset_s": value} for value in (-0.5e-9, -0.25e-9, 0.0, 0.25e-9)]}
    offset, window = model_benches.release_spread(rows)
    assert offset == pytest.approx(-0.125e-9) and window == pytest.approx(1.0e-9)
    rows[8] = [{"offset_s": value} for value in (-0.2e-9, 0.4e-9)]
    # the widest phase step is a quarter of ratio 8's 1.25 ns
    offset, window = model_benches.release_spread(rows)
    assert offset == pytest.approx(-0.05e-9) and window == pytest.approx(1.2125e-9)
    with pytest.raises(ValueError, match="no divider"):
        model_benches.release_spread({})


def stepped_edges(tau, initial=1.0e9, final=1.003e9, step=30e-9, stop=46e-9, scatter=0.5e-12):
    """Rising edges of a ring whose frequency steps with one pole, each edge moved by +-scatter in turn."""
    time = np.linspace(0.0, stop, 460001)
    since = np.clip(time - step, 0.0, None)
    frequency = np.where(time < step, initial, final - (final - initial) * np.exp(-since / tau))
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return edges + scatter * (-1.0) ** np.arange(edges.size)


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_phase_step_finds_the_mirror_pole_through_edge_scatter(tau):
    rising = stepped_edges(tau)
    found, initial, final = model_benches.phase_step(rising[rising > 22e-9], 30e-9)
    assert found == pytest.approx(tau, rel=0.1)
    assert initial == pytest.approx(1.0e9, rel=1e-4) and final == pytest.approx(1.003e9, rel=1e-4)


def test_phase_step_without_a_step_or_edges_fails():
    rising = stepped_edges(1e-9, final=1.0e9)
    with pytest.raises(ValueError, match="did not step"):
        model_benches.phase_step(rising[rising > 22e-9], 30e-9)
    with pytest.raises(ValueError, match="too few edges"):
        model_benches.phase_step(rising[rising > 29e-9][:8], 30e-9)


def detector_record(splits, decs, supply=1.8):
    """ref edges every 10 ns from 1 ns; late_n falls by `split` V 0.2 ns after each edge; dec as given."""
    time = np.arange(0.0, 1e-9 + len(splits) * 10e-9, 5e-12)
    phase = (time - 1e-9) % 10e-9
    ref = np.where((time >= 1e-9) & (phase < 5e-9), supply, 0.0)
    ref[time < 1e-9] = 0.0
    cycle = np.clip(((time - 1e-9) // 10e-9).astype(int), 0, len(splits) - 1)
    evaluating = (time >= 1e-9) & (phase > 0.2e-9) & (phase < 5e-9)
    late_n = np.where(evaluating, supply - np.array(splits)[cycle], supply)
    early_n = np.full(time.size, supply)
    dec = np.where(time >= 1e-9, np.array(decs, dtype=float)[cycle] * supply, 0.0)
    return {"time": time, "v(ref)": ref, "v(fb)": ref, "v(dec)": dec,
            "v(xdut.early_n)": early_n, "v(xdut.late_n)": late_n}


def test_detector_decisions_read_late_and_unresolved_cycles():
    rows = model_benches.detector_decisions(detector_record([1.8, 0.3], [1, 1]), [3.0, 2.1], 1.8)
    assert rows[0]["decision"] == 1 and rows[0]["resolve_s"] == pytest.approx(0.2e-9, abs=10e-12)
    # the second pair never splits by half the supply, so dec gives the decision
    assert rows[1]["decision"] == 1 and rows[1]["resolve_s"] is None
    with pytest.raises(spice.SimulationError, match="dec reads 0"):
        model_benches.detector_decisions(detector_record([1.8], [0]), [3.0], 1.8)


def test_code_constants_follow_the_code_map():
    base, cell = code_map.BASE_CODE, code_map.CELL_CODE
    top = code_map.total_code(code_map.TOP_BAND, code_map.FINE_TOP)
    assert model_benches.RING_CODES == (base, base + 36 * cell, base + 91 * cell, base + 177 * cell,
                                        base + 311 * cell, top)
    assert model_benches.SWEEP_INDICES == (0, 64, 128, 192, 256, 320, 384, 448, 503)
    assert (model_benches.UNIT_LSB, model_benches.STEP_FINE, model_benches.MIRROR_CODE) == (
        cell // 8, code_map.BINARY_BITS, base + 160 * cell)
    assert model_benches.DAC_STEPS == (("fine512", 8, 20e-9), ("band32", 256, 220e-9))
    assert model_bench.CURVE_CODES[-1] == pytest.approx(1.05 * top)


def test_ramp_kp_extracted_takes_the_largest_end_in_either_order():
    # 62 at one end and 30 at the other: 62 * 1.35 = 83.7, rounded up
    assert model_bench.ramp_kp_extracted((62, 30, 61)) == 84
    assert model_bench.ramp_kp_extracted((30, 62, 29)) == 84
    assert model_bench.ramp_kp_extracted((20,)) == 27
    with pytest.raises(ValueError):
        model_bench.ramp_kp_extracted(())


def test_bias_sink_hangs_every_dac_unit_on_nbias(corner):
    code = code_map.BASE_CODE + code_map.CELL_CODE * 100
    lines = model_benches.bias_sink_lines(code)
    units = code // model_benches.UNIT_LSB
    assert any(line.startswith("xsink sink_source nbias") and f"m={units} " in line for line in lines)
    assert any(line.startswith("xsink_off vpwr nbias") and f"m={model_benches.DAC_UNITS - units} " in line
               for line in lines)
    assert not any("iref" in line for line in lines)
    with pytest.raises(ValueError):
        model_benches.bias_sink_lines(model_benches.UNIT_LSB * (model_benches.DAC_UNITS + 8))
    circuit = model_benches.ring_circuit(code, None)
    assert "vsink iband sink_tail 0" in circuit and not any(line.startswith("iref") for line in circuit)


def test_ring_code_carries_the_current_through_the_sink():
    reference = 2.9e-6
    code = model_benches.ring_code(0.46e-3, reference)
    units = round(code / model_benches.UNIT_LSB)
    # each unit of the sink carries an eighth of the reference
    assert units * reference / model_benches.CELL_UNITS == pytest.approx(0.46e-3, rel=2e-3)
    assert model_benches.ring_code(0.92e-3, reference) == pytest.approx(2 * code, abs=1)
    with pytest.raises(ValueError):
        model_benches.ring_code(0.46e-3, 0.0)
