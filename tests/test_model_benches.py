import numpy as np
import pytest

from bugalo import analog, model_bench, model_benches, spice


def square(frequency, stop=50e-9, step=1e-12, low=0.0, high=1.8):
    time = np.arange(0.0, stop, step)
    return time, np.where((time * frequency) % 1.0 < 0.5, high, low)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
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
    assert model_benches.cell_current(codes, current) == pytest.approx(64 * 1.9e-4 / 8192)
    assert model_benches.sink_reference(codes, current) == pytest.approx(64 * 1.0e-4 / 4096)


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
    assert any(line.startswith("xsink sink_source sink_gate 0 0") and "m=1792" in line for line in lines)
    assert ".options method=trap reltol=2e-3 klu" in lines
    assert f".tran {analog.MAX_STEP} 50.0n 0 {analog.MAX_STEP}" in lines
    assert any(line.startswith("xout_dco_en dco_en_a") and analog.KIT_INVERTER in line for line in lines)
    for block in ("bias", "dco_core", "divider", "prescaler", "clock_buffer"):
        assert any(line.startswith("x") and line.endswith(f" {block}") for line in lines)
    assert not any(line.startswith("x") and line.endswith(" band_dac") for line in lines)


def test_sweep_deck_turns_cells_on_in_order(corner):
    deck = model_benches.sweep_deck(1.8, indices=(0, 2, 5))
    lines = deck.splitlines()
    alters = [line for line in lines if line.startswith("alter")]
    assert alters == [f"alter vcell{cell} dc=1.8" for cell in range(5)]
    assert lines.count("op") == 3 and ".tran" not in deck
    assert "vdac iband dac_iband 0" in lines and "vdco_en dco_en 0 0" in lines


def test_sweep_with_a_missing_print_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ({"dac_current_0": 1e-4}, None))
    with pytest.raises(spice.SimulationError, match="array index 0 not printed"):
        model_benches.unit_sweep(corner, indices=(0, 8))
