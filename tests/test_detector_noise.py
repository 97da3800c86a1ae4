import math

import numpy as np
import pytest

from bugalo import detector_noise, spice


def grid(low=1e3, high=1e11, per_decade=20):
    decades = math.log10(high / low)
    return low * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def figures():
    return {"common": 1.0, "holds": {"outputs": 1.7, "drains": 1.3}, "window_s": 50e-12,
            "difference_slope": 2e10, "edges": {}, "negative_share": 0.5}


# integration

def test_white_density_integrates_to_its_bandwidth():
    frequency = grid()
    density = np.full(frequency.size, 10e-9)
    rms = detector_noise.integrate(frequency, density, 1e3, 7.3e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(7.3e9 - 1e3), rel=2e-3)


def test_flicker_density_integrates_to_its_log_ratio():
    frequency = grid()
    density = np.sqrt(1e-10 / frequency)
    rms = detector_noise.integrate(frequency, density, 1e3, 3.7e9)
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(3.7e6)), rel=1e-6)


def test_band_outside_the_spectrum_fails():
    frequency = grid(high=1e10)
    density = np.full(frequency.size, 1e-9)
    with pytest.raises(spice.SimulationError, match="outside"):
        detector_noise.integrate(frequency, density, 1e3, 2e10)


def test_spectrum_with_a_gap_or_a_fall_fails():
    frequency = grid()
    density = np.full(frequency.size, 1e-9)
    density[5] = np.nan
    with pytest.raises(spice.SimulationError, match="finite"):
        detector_noise.integrate(frequency, density, 1e3, 1e9)
    with pytest.raises(spice.SimulationError, match="rise"):
        detector_noise.integrate(frequency[::-1], np.full(frequency.size, 1e-9), 1e3, 1e9)


# slope and sum

def test_timing_divides_by_the_slope_of_either_sign():
    assert detector_noise.timing(1e-3, 10e-3 / 1e-12) == pytest.approx(0.1e-12)
    assert detector_noise.timing(1e-3, -20e-3 / 1e-12) == pytest.approx(0.05e-12)
    with pytest.raises(spice.SimulationError):
        detector_noise.timing(1e-3, 0.0)


def test_crossing_gives_the_edge_time_and_signed_slope():
    time = np.arange(0, 200e-12, 1e-12)
    rising = np.clip((time - 50e-12) * 20e9, 0.0, 1.8)
    when, slope = detector_noise.crossing(time, rising, 0.9, True)
    assert when == pytest.approx(95e-12, abs=1e-15)
    assert slope == pytest.approx(20e9)
    when, slope = detector_noise.crossing(time, 1.8 - rising, 0.9, False)
    assert when == pytest.approx(95e-12, abs=1e-15)
    assert slope == pytest.approx(-20e9)
    with pytest.raises(spice.SimulationError):
        detector_noise.crossing(time, rising, 0.9, False)


def test_power_sum_adds_in_power():
    assert detector_noise.power_sum([30e-15, 40e-15]) == pytest.approx(50e-15)
    assert detector_noise.power_sum([10e-15, 10e-15]) == pytest.approx(math.sqrt(2) * 10e-15)
    with pytest.raises(spice.SimulationError):
        detector_noise.power_sum([])


def test_sense_amp_refers_current_by_the_pair_transconductance(tmp_path):
    frequency = grid()
    np.savetxt(tmp_path / "sense.dat", np.column_stack([frequency, np.full(frequency.size, 2e-12)]))
    printed = {"gm_xinpos": 1e-3, "gm_xinneg": 1e-3}
    sense = detector_noise.sense_noise(tmp_path, printed, figures())
    voltage = 2e-12 * math.sqrt(1e10 - 1e3) / 1e-3
    assert sense["input_v"] == pytest.approx(voltage, rel=2e-3)
    assert sense["sigma_s"] == pytest.approx(voltage / 2e10, rel=2e-3)


# missing or garbled output

def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        detector_noise.read_spectrum(tmp_path / "none.dat")
    (tmp_path / "garbled.dat").write_text(" 1.0e3 2.0e-9\n 1.1e3 nan?\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        detector_noise.read_spectrum(tmp_path / "garbled.dat")
    (tmp_path / "wide.dat").write_text(" 1.0e3 2.0e-9 1.0e3 3.0e-6\n 1.1e3 2.0e-9 1.1e3 3.0e-6\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        detector_noise.read_spectrum(tmp_path / "wide.dat")
    (tmp_path / "short.dat").write_text(" 1.0e3 2.0e-9\n")
    with pytest.raises(spice.SimulationError, match="points"):
        detector_noise.read_spectrum(tmp_path / "short.dat")


def test_missing_prints_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="gm_xinneg"):
        detector_noise.sense_noise(tmp_path, {"gm_xinpos": 1e-3}, figures())
    with pytest.raises(spice.SimulationError, match="trip_ref_stage1"):
        detector_noise.stage_noise(tmp_path, {}, {"wave": {}, "time": np.zeros(2)}, 1.8)


def test_stage_off_its_trip_point_fails(tmp_path):
    printed = {f"trip_{stage}": 0.9 for stage in detector_noise.STAGES}
    printed.update({f"output_{stage}": 0.9 for stage in detector_noise.STAGES})
    printed["output_ref_stage1"] = 1.8
    with pytest.raises(spice.SimulationError, match="ref_stage1 output"):
        detector_noise.stage_noise(tmp_path, printed, {"wave": {}, "time": np.zeros(2)}, 1.8)


def test_missing_cost_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="cpu_s"):
        detector_noise.read_cost(tmp_path, "detector_noise")


def test_noise_deck_sets_no_klu(corner):
    deck = detector_noise.noise_deck(figures(), 1.8)
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert options and not any("klu" in line.lower() for line in options)
    assert deck.count("\nnoise ") == len(detector_noise.STAGES) + 1
