import re

import numpy as np
import pytest

from bugalo import detector_bench as bench
from bugalo import spice

SUPPLY = 1.8
NS = 1e-9


def sweep(start, stop, step=1):
    return [float(skew) for skew in np.arange(start, stop + step / 2, step)]


def ideal(skews, offset, hysteresis=0.0):
    """Decisions of a detector that flips at offset after an early decision and hysteresis lower after a late one."""
    decisions = []
    last = 0
    for skew in skews:
        threshold = offset - hysteresis if last else offset
        last = 1 if skew > threshold else 0
        decisions.append(last)
    return decisions


def waveforms(decisions, dec_delay=5.3 * NS, latch_delay=0.2 * NS, current=-16.7e-6):
    """dec, the latch's early node and the supply current of a detector taking these decisions."""
    points = {"v(dec)": [], "v(xdut.early)": []}
    times = []
    level = 1
    for cycle, decision in enumerate(decisions):
        edge = bench.ref_edge(cycle)
        for offset, dec, early in ((0.0, level, 0), (latch_delay, level, 0), (latch_delay + 1e-12, level, 1),
                                   (dec_delay, level, 1), (dec_delay + 1e-12, decision, 1),
                                   (5.5 * NS, decision, 1), (5.5 * NS + 1e-12, decision, 0)):
            times.append(edge + offset)
            points["v(dec)"].append(dec * SUPPLY)
            points["v(xdut.early)"].append(early * SUPPLY)
        level = decision
    times.append(bench.ref_edge(len(decisions)))
    points["v(dec)"].append(level * SUPPLY)
    points["v(xdut.early)"].append(0.0)
    data = {"time": np.array(times)}
    data.update({name: np.array(values) for name, values in points.items()})
    data["i(vdd)"] = np.full(len(times), current)
    return data


# reading one fine sweep

def test_monotonic_sweep_flips_between_the_last_early_and_first_late_skew():
    skews = sweep(-10, 10)
    assert bench.flip_point(skews, ideal(skews, 3.2)) == (3.5, 0.0)
    assert bench.flip_point(skews, ideal(skews, -6.7)) == (-6.5, 0.0)


def test_falling_sweep_reads_the_same_as_rising():
    skews = sweep(-10, 10)
    decisions = ideal(skews, -2.4)
    assert bench.flip_point(skews[::-1], decisions[::-1]) == bench.flip_point(skews, decisions)


def test_sweep_of_two_picosecond_steps():
    skews = sweep(-420, -360, 2)
    assert bench.flip_point(skews, ideal(skews, -387.2), step_ps=2) == (-387.0, 0.0)


def test_mixed_stretch_is_read_at_its_balance_point():
    skews = sweep(0, 5)
    assert bench.flip_point(skews, [0, 0, 1, 0, 1, 1]) == (2.5, 1.0)
    skews = sweep(0, 6)
    assert bench.flip_point(skews, [0, 1, 0, 1, 0, 1, 1]) == (2.5, 3.0)
    skews = sweep(0, 6)
    assert bench.flip_point(skews, [0, 0, 0, 1, 0, 0, 1]) == (4.5, 2.0)


def test_sweep_that_never_flips_is_out_of_reach():
    skews = sweep(-5, 5)
    with pytest.raises(bench.OutOfReach):
        bench.flip_point(skews, [0] * len(skews))
    with pytest.raises(bench.OutOfReach):
        bench.flip_point(skews, [1] * len(skews))


def test_swapped_sign_of_skew_is_not_read_as_a_flip():
    skews = sweep(-5, 5)
    with pytest.raises(bench.OutOfReach):
        bench.flip_point(skews, [1 - decision for decision in ideal(skews, 0.3)])


@pytest.mark.parametrize("skews, decisions", [
    ([], []),
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0, 1.0, 3.0], [0, 1, 1]),
    ([0.0, 1.0, 1.0, 2.0], [0, 0, 1, 1]),
    ([0.0, 1.0, 2.0], [0, 2, 1]),
])
def test_garbled_sweep_fails(skews, decisions):
    with pytest.raises(ValueError):
        bench.flip_point(skews, decisions)


# coarse bracket and fine window

def test_bracket_of_a_coarse_sweep():
    skews = [float(skew) for skew in bench.COARSE_PS]
    assert bench.bracket(skews, ideal(skews, 3.0)) == (0.0, 8.0)
    assert bench.bracket(skews, ideal(skews, -9.0)) == (-16.0, -8.0)
    assert bench.bracket(skews, ideal(skews, -387.0)) == (-416.0, -384.0)


def test_bracket_holds_a_mixed_stretch():
    skews = sweep(-16, 16, 8)
    assert bench.bracket(skews, [0, 1, 0, 1, 1]) == (-16.0, 8.0)


def test_coarse_sweep_that_never_flips_is_out_of_reach():
    skews = [float(skew) for skew in bench.COARSE_PS]
    with pytest.raises(bench.OutOfReach):
        bench.bracket(skews, ideal(skews, 600.0))
    with pytest.raises(bench.OutOfReach):
        bench.bracket(skews, ideal(skews, -600.0))


def test_fine_window_covers_the_bracket_with_margin():
    assert bench.fine_step(-16.0, -8.0) == 1
    window = bench.fine_skews(-16.0, -8.0, 1)
    assert window[0] == -16 - bench.MARGIN_PS and window[-1] == -8 + bench.MARGIN_PS
    assert np.allclose(np.diff(window), 1)
    assert bench.fine_step(-64.0, -48.0) == 1
    step = bench.fine_step(-416.0, -384.0)
    assert step == 4
    window = bench.fine_skews(-416.0, -384.0, step)
    assert window[0] <= -416 - bench.MARGIN_PS and window[-1] >= -384 + bench.MARGIN_PS


# deck

def test_fb_edges_follow_the_skews():
    skews = [0.0, -5.0, 12.0]
    numbers = re.findall(r"([-0-9.]+)n 0", bench.fb_points(skews))
    rises = [float(value) * NS for value in numbers[0::2]]
    for cycle, skew in enumerate(skews):
        assert rises[cycle] == pytest.approx(bench.ref_edge(cycle) + skew * 1e-12, abs=1e-15)


def test_grid_covers_only_the_flagged_decisions():
    points = bench.grid_points([-512.0, -20.0, 30.0], [False, True, True])
    times = np.array([float(point) * NS for point in re.findall(r"([0-9.]+)n", points)])
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(bench.ref_edge(1) - 20e-12 - bench.GRID_BEFORE)
    assert times[-1] >= bench.ref_edge(2) + bench.GRID_AFTER
    assert not np.any((times > bench.ref_edge(0) - 1 * NS) & (times < bench.ref_edge(1) - 1 * NS))


def test_grid_of_a_gross_skew_starts_at_the_inner_reach():
    points = bench.grid_points([-400.0], [True])
    first = float(re.findall(r"([0-9.]+)n", points)[0]) * NS
    assert first == pytest.approx(bench.ref_edge(0) - bench.INNER_PS * 1e-12 - bench.GRID_BEFORE)


def test_deck_needs_a_grid_flag_for_every_cycle():
    with pytest.raises(ValueError):
        bench.sweep_deck([0.0, 1.0], [True], "header.spice", "netlist.spice")


# decisions from dec

def test_decisions_read_from_dec():
    data = waveforms([0, 1, 1, 0])
    assert bench.read_decisions(data["time"], data["v(dec)"], 4, SUPPLY) == [0, 1, 1, 0]


def test_dec_between_the_rails_fails():
    data = waveforms([0, 1, 0])
    dec = data["v(dec)"].copy()
    dec[data["time"] > bench.ref_edge(1) + 6 * NS] = SUPPLY / 2
    with pytest.raises(ValueError, match="between the rails"):
        bench.read_decisions(data["time"], dec, 3, SUPPLY)


def test_run_shorter_than_the_sweep_fails():
    data = waveforms([0, 1])
    with pytest.raises(ValueError, match="before cycle 2"):
        bench.read_decisions(data["time"], data["v(dec)"], 3, SUPPLY)


@pytest.mark.parametrize("written", [None, "time v(dec) v(xdut.early) i(vdd)\n1e-9 0.0 garbled 1e-6\n",
                                     "time v(dec) i(vdd)\n1e-9 0.0 1e-6\n"])
def test_missing_or_garbled_sweep_record_fails(monkeypatch, tmp_path, written):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))

    def run(deck, folder, name):
        if written is not None:
            (folder / "sweep.dat").write_text(written)
        return {}, folder / f"{name}.log"
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="sweep.dat"):
        bench.simulate([0.0, 1.0], [True, True], tmp_path, "fine")


def test_timing_of_the_early_cycle():
    data = waveforms([1, 0])
    figures = bench.timing(data, 1, SUPPLY)
    assert figures["clk_to_dec_ns"] == pytest.approx(5.3 - 0.04, abs=0.002)
    assert figures["clk_to_latch_ns"] == pytest.approx(0.2 - 0.04, abs=0.002)
    assert figures["power_uw"] == pytest.approx(16.7e-6 * SUPPLY * 1e6, rel=1e-6)


# whole bench on an ideal detector

@pytest.fixture
def ideal_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    runs = []

    def install(offset, hysteresis=0.0):
        def simulate(skews, gridded, folder, name):
            runs.append((name, list(skews)))
            return waveforms(ideal(skews, offset, hysteresis))
        monkeypatch.setattr(bench, "simulate", simulate)
        return runs
    return install


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


@pytest.mark.parametrize("offset, expected", [(-7.3, -7.5), (4.6, 4.5), (31.2, 31.5)])
def test_bench_finds_the_offset(ideal_bench, capsys, offset, expected):
    runs = ideal_bench(offset)
    assert bench.main() == 0
    figures = printed(capsys)
    assert figures["offset_ps"] == expected
    assert figures["hysteresis_ps"] == 0
    assert figures["step_ps"] == 1
    assert [name for name, _ in runs] == ["coarse", "fine"]


def test_bench_averages_the_two_sides_of_a_hysteresis(ideal_bench, capsys):
    ideal_bench(-8.2, hysteresis=1.0)
    assert bench.main() == 0
    figures = printed(capsys)
    assert figures["offset_after_early_ps"] == -8.5
    assert figures["offset_after_late_ps"] == -9.5
    assert figures["offset_ps"] == -9.0
    assert figures["hysteresis_ps"] == 1.0


def test_bench_measures_a_gross_offset(ideal_bench, capsys):
    ideal_bench(-387.2)
    assert bench.main() == 0
    figures = printed(capsys)
    assert figures["step_ps"] == 4
    assert abs(figures["offset_ps"] + 387.2) <= 2.0


def test_bench_fails_beyond_its_reach(ideal_bench, capsys):
    ideal_bench(600.0)
    assert spice.bench_main("detector", bench.main) == 1
    out, err = capsys.readouterr()
    assert "outside the bench's reach" in err
    assert "offset_ps" not in out and "cpu_s" in out


def test_bench_fails_when_the_fine_sweep_misses_the_flip(ideal_bench, monkeypatch):
    ideal_bench(3.0)
    coarse_simulate = bench.simulate

    def shifted(skews, gridded, folder, name):
        if name == "fine":
            return waveforms(ideal(skews, 30.0))
        return coarse_simulate(skews, gridded, folder, name)
    monkeypatch.setattr(bench, "simulate", shifted)
    with pytest.raises(spice.SimulationError, match="fine sweep"):
        bench.main()


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        bench.main()
