import numpy as np
import pytest

from bugalo import analog, code_map, dac_bench, measure

NS = 1e-9
GHZ = 1e9
SUPPLY = 1.8


def clock_edges(frequency, stop, step=1e-12):
    """Rising edges of a clock whose frequency follows frequency(t), from its integrated phase."""
    time = np.arange(0, stop, step)
    phase = np.concatenate([[0], np.cumsum(frequency(time[:-1]) * step)])
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, time)


def waveform(frequency, stop, step=2e-12):
    """Sine clock at frequency(t) sampled every step, with flat iband and dump nodes."""
    time = np.arange(0, stop, step)
    phase = np.concatenate([[0], np.cumsum(frequency(time[:-1]) * step)])
    data = {"time": time, "v(ck)": SUPPLY / 2 * (1 - np.cos(2 * np.pi * phase))}
    data["v(xanalog.iband)"] = np.full(time.size, 0.6)
    data["v(xanalog.xband_dac.dump)"] = np.full(time.size, 0.62)
    data["v(xanalog.xdco_core.dump)"] = np.full(time.size, 0.57)
    return data


def ideal_dco(events, gain, tau=0.0, toggle_offset=0.0):
    """Frequency against time for a DCO that follows the code through a first-order pole."""
    codes = [(time, analog.total_code(band, fine)) for time, band, fine in events]

    def frequency(time):
        result = np.full(np.shape(time), 1.0 * GHZ)
        for (start, code), (_, previous) in zip(codes[1:], codes[:-1]):
            after = time >= start
            settled = 1 - (np.exp(-(time[after] - start) / tau) if tau > 0 else 0)
            result[after] += gain * (code - previous) * settled
        toggling = (time >= dac_bench.TOGGLE_TIME) & (time < dac_bench.TOGGLE_END)
        return result * np.where(toggling, 1 + toggle_offset, 1.0)

    return frequency


# schedule and drive

# fine 1140 and 1168 (570 and 584 at 512 codes a band)
FINE = 570 * code_map.BAND_CODE // 512
LATER = 584 * code_map.BAND_CODE // 512


def test_schedule_steps_toggles_and_hops_around_the_held_code():
    events, kp = dac_bench.schedule(18, FINE)
    # 0.1 % of 4096 + 18 1024 + 1140 = 23668
    assert kp == round(0.001 * analog.total_code(18, FINE)) == 24
    times = [time for time, _, _ in events]
    assert times == sorted(times)
    assert events[1][1:] == (18, FINE + kp)
    toggles = [fine - FINE for time, band, fine in events
               if dac_bench.TOGGLE_TIME <= time < dac_bench.TOGGLE_END]
    assert toggles == [-kp, kp] * dac_bench.TOGGLE_PERIODS
    assert events[-2][1:] == (18, FINE)
    assert events[-1][1:] == (19, FINE - code_map.BAND_CODE)


def test_hop_moves_no_line():
    assert dac_bench.line_levels(18, FINE) == dac_bench.line_levels(19, FINE - code_map.BAND_CODE)
    assert dac_bench.line_levels(18, FINE) != dac_bench.line_levels(18, LATER)


def test_drive_gives_edges_only_to_moving_lines_and_inverts_for_the_kit_inverter():
    events = [(0.0, 18, FINE), (25 * NS, 18, LATER)]
    lines = {line.split()[0]: line for line in dac_bench.drive(events)}
    # fine 1140 -> 1168 turns array cell 152 on and binary bits 2, 5 and 6 off, and keeps bit 4 on
    assert lines["vcell152_a"] == "vcell152_a cell152_a 0 pwl(0 {vdd*1} 25.000n {vdd*1} 25.050n {vdd*0})"
    for bit in (2, 5, 6):
        assert lines[f"vfine{bit}_a"].endswith("pwl(0 {vdd*0} 25.000n {vdd*0} 25.050n {vdd*1})")
    assert lines["vfine4_a"] == "vfine4_a fine4_a 0 {vdd*0}"
    assert lines["vcell0_a"] == "vcell0_a cell0_a 0 {vdd*0}"
    assert lines["vcell153_a"] == "vcell153_a cell153_a 0 {vdd*1}"
    assert "pwl" in lines["vdco_en_a"]


# measurements

def test_cycles_between_counts_fractions():
    edges = np.arange(0, 101) * 1 * NS
    assert dac_bench.cycles_between(edges, 10 * NS, 20.25 * NS) == pytest.approx(10.25)


@pytest.mark.parametrize("edges, window", [
    (np.arange(0, 11) * NS, (2 * NS, 12 * NS)),
    (np.arange(0, 11) * NS, (5 * NS, 5 * NS)),
    (np.array([0, 2, 1, 3]) * NS, (0.5 * NS, 2.5 * NS)),
])
def test_cycles_between_rejects_bad_input(edges, window):
    with pytest.raises(ValueError):
        dac_bench.cycles_between(edges, *window)


@pytest.mark.parametrize("frequency, expected", [(1.001 * GHZ, 10.0), (0.999 * GHZ, -10.0)])
def test_phase_sign_and_size(frequency, expected):
    edges = np.arange(0, 200) / frequency
    assert dac_bench.phase_ps(edges, (10 * NS, 20 * NS), 1 * GHZ) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("tau", [1.5 * NS, 3 * NS])
def test_settling_time_of_a_first_order_step(tau):
    before, after = 1.0 * GHZ, 1.002 * GHZ
    step = 20 * NS

    def frequency(time):
        return np.where(time < step, before, after - (after - before) * np.exp(-(time - step) / tau))

    edges = clock_edges(frequency, 60 * NS)
    assert dac_bench.settling_time(edges, step, before, after, 30 * NS) == pytest.approx(tau, rel=0.03)


def test_settling_time_needs_a_step():
    edges = np.arange(0, 60) * NS
    with pytest.raises(ValueError):
        dac_bench.settling_time(edges, 20 * NS, 1 * GHZ, 1 * GHZ, 30 * NS)


def test_figures_of_a_clean_dac():
    events, kp = dac_bench.schedule()
    gain = 0.001 * GHZ / kp
    data = waveform(ideal_dco(events, gain, tau=2 * NS), dac_bench.STOP)
    figures = dac_bench.figures(data, SUPPLY, events, kp)
    assert figures["f_ghz"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gain_khz_per_lsb"] == pytest.approx(gain / 1e3, rel=0.01)
    assert abs(figures["step_error_pct"]) < 0.002
    assert abs(figures["hop_error_pct"]) < 0.002
    assert abs(figures["toggle_error_pct"]) < 0.005
    assert figures["mirror_tau_ns"] == pytest.approx(2.0, rel=0.05)
    assert figures["step_delay_ns"] == pytest.approx(2.0, rel=0.05)
    assert figures["dump_offset_mv"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("offset", [0.0005, -0.0005])
def test_figures_see_a_toggle_error_with_its_sign(offset):
    events, kp = dac_bench.schedule()
    data = waveform(ideal_dco(events, 0.001 * GHZ / kp, tau=1 * NS, toggle_offset=offset), dac_bench.STOP)
    figures = dac_bench.figures(data, SUPPLY, events, kp)
    assert figures["toggle_error_pct"] == pytest.approx(offset * 100, rel=0.1)
    assert figures["toggle_phase_ps"] == pytest.approx(offset * 10 * NS / 1e-12, rel=0.1)


def test_figures_fail_when_the_ring_does_not_run():
    events, kp = dac_bench.schedule()
    data = waveform(ideal_dco(events, 0.001 * GHZ / kp), dac_bench.STOP)
    data["v(ck)"] = 0.1 * data["v(ck)"] + 0.8
    with pytest.raises(Exception, match="swings only"):
        dac_bench.figures(data, SUPPLY, events, kp)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        measure.read_wrdata(tmp_path / "dac.dat", dac_bench.OBSERVED)
