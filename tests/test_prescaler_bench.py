import numpy as np
import pytest

from bugalo import prescaler_bench

SUPPLY = 1.8
PERIOD = 0.5e-9
START = 1e-9
DELAY = 0.1e-9


def record(toggles=None, clock_extra=(), events=48, stop_cycles=52):
    """A Johnson divide-by-16 behind a ck that rises at START and every PERIOD after, as read from wrdata.

    toggles maps each phase to its edge times; by default phase n % 8
    toggles DELAY after ck edge n, for n from 0 to events - 1.
    """
    time = np.arange(0.0, START + stop_cycles * PERIOD, PERIOD / 100)
    if toggles is None:
        toggles = default_toggles(events)
    ck = np.where((time >= START) & (((time - START) % PERIOD) < PERIOD / 2), SUPPLY, 0.0)
    for moment in clock_extra:
        ck[(time >= moment) & (time < moment + PERIOD / 10)] = SUPPLY
    data = {"time": time, "v(ck)": ck, "v(en)": np.where(time >= START / 2, SUPPLY, 0.0)}
    for index in range(8):
        flips = np.searchsorted(np.sort(toggles[index]), time, side="right")
        data[f"v(ph{index})"] = SUPPLY * (flips % 2)
    return data


def default_toggles(events, period=PERIOD):
    toggles = {index: [] for index in range(8)}
    for edge in range(events):
        toggles[edge % 8].append(START + edge * period + DELAY)
    return toggles


def count(data, cycles=prescaler_bench.CYCLES):
    return prescaler_bench.johnson_count(data, SUPPLY, START / 2, cycles)


def test_a_right_count_passes():
    assert count(record()) == (32, None)


def test_a_dropped_ck_edge_fails():
    toggles = default_toggles(48)
    # the prescaler misses ck edge 20, so every later edge comes one cycle late
    for index in range(8):
        toggles[index] = [moment + PERIOD if moment > START + 19.5 * PERIOD else moment for moment in toggles[index]]
    counted, fault = count(record(toggles))
    assert counted == 19 and "2 ck edges" in fault


def test_an_extra_ck_edge_fails():
    counted, fault = count(record(clock_extra=[START + 10.7 * PERIOD]))
    assert counted == 10 and "2 ck edges" in fault


def test_an_extra_phase_edge_fails():
    toggles = default_toggles(48)
    toggles[5] += [START + 13.4 * PERIOD, START + 13.5 * PERIOD]
    counted, fault = count(record(toggles))
    assert counted == 13 and fault.startswith("ph5 rising") and "ph6 falling was due" in fault


def test_a_dropped_phase_edge_fails():
    toggles = default_toggles(48)
    toggles[3].remove(START + 11 * PERIOD + DELAY)
    counted, fault = count(record(toggles))
    assert counted == 10 and "ph3 falling was due" in fault


@pytest.mark.parametrize("ratio", [2, 0.5])
def test_a_count_of_twice_or_half_the_rate_fails(ratio):
    counted, fault = count(record(default_toggles(48 if ratio < 1 else 24, PERIOD * ratio)))
    assert counted == 0 and ("2 ck edges" in fault if ratio > 1 else "0 ck edges" in fault)


def test_swapped_phases_fail():
    toggles = default_toggles(48)
    toggles[2], toggles[3] = toggles[3], toggles[2]
    counted, fault = count(record(toggles))
    assert counted == 1 and fault.startswith("ph3 rising")


def test_a_stuck_phase_or_a_stopped_count_fails():
    toggles = default_toggles(48)
    toggles[4] = []
    assert count(record(toggles))[0] == 3
    counted, fault = count(record(events=20))
    assert counted == 19 and "stop after 20" in fault
    assert count({**record(), **{f"v(ph{index})": np.zeros(record()["time"].size) for index in range(8)}}) == (
        0, "the phases stop after 0 edges")


def test_the_first_edge_must_be_ph0_rising():
    toggles = default_toggles(48)
    toggles[6].append(START - 0.2 * PERIOD)
    counted, fault = count(record(toggles))
    assert counted == 0 and fault.startswith("ph6 rising")


def write_record(path, data):
    names = ["time"] + prescaler_bench.VECTORS
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")


def test_read_count_of_a_record(tmp_path):
    path = tmp_path / "count.dat"
    write_record(path, record())
    result = prescaler_bench.read_count(path, SUPPLY)
    assert result["counted_cycles"] == 32 and result["fault"] is None
    assert result["ck_swing_v"] == pytest.approx(SUPPLY)


def test_read_count_of_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        prescaler_bench.read_count(tmp_path / "count.dat", SUPPLY)
    path = tmp_path / "garbled.dat"
    data = record()
    data["v(ph1)"], data["v(ph2)"] = data["v(ph2)"], data["v(ph1)"]
    write_record(path, data)
    path.write_text(path.read_text().replace("v(ph1) v(ph2)", "v(ph2) v(ph1)", 1))
    with pytest.raises(ValueError, match="header"):
        prescaler_bench.read_count(path, SUPPLY)
    data = record()
    data["v(en)"] = np.zeros_like(data["time"])
    write_record(path, data)
    with pytest.raises(ValueError, match="en rises 0 times"):
        prescaler_bench.read_count(path, SUPPLY)


# sweep and rates

def test_ceiling_stops_at_the_first_fault_in_either_order():
    counted = {2.0e9: 32, 2.1e9: 32, 2.2e9: 12, 2.3e9: 32, 2.4e9: 0}
    for table in (counted, dict(reversed(list(counted.items())))):
        assert prescaler_bench.ceiling(table) == (2.1e9, [2.3e9])
    assert prescaler_bench.ceiling({3.0e9: 32, 2.0e9: 32}) == (3.0e9, [])
    assert prescaler_bench.ceiling({2.0e9: 31, 2.1e9: 32}) == (None, [2.1e9])
    with pytest.raises(ValueError, match="no swept"):
        prescaler_bench.ceiling({})


def test_sweep_frequencies_hold_both_ends():
    frequencies = prescaler_bench.sweep_frequencies(2.0, 4.0, 0.1)
    assert len(frequencies) == 21 and frequencies[0] == 2.0e9 and frequencies[-1] == pytest.approx(4.0e9)
    with pytest.raises(ValueError, match="empty"):
        prescaler_bench.sweep_frequencies(4.0, 2.0, 0.1)


def test_every_place_has_its_rate_with_the_margin():
    table = prescaler_bench.rates()
    assert {place.name for place in prescaler_bench.places()} <= set(table)
    assert table["tt"].count_ghz == pytest.approx(2.235 * 1.1)
    assert table["ff_hot"].count_ghz == pytest.approx(2.735 * 1.1)
    short = dict(prescaler_bench.TOP_GHZ)
    short.pop("ss_low_rc")
    with pytest.raises(ValueError, match="ss_low_rc"):
        prescaler_bench.rates(short)
    with pytest.raises(ValueError, match="source"):
        prescaler_bench.rates({**prescaler_bench.TOP_GHZ, "tt": (2.235, " ")})


def test_main_gives_the_decks_an_absolute_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    seen = []

    def prepare(place, folder):
        seen.append(folder)
        raise OSError("stopped here")

    monkeypatch.setattr(prescaler_bench.crossings, "prepare", prepare)
    assert prescaler_bench.main(["--folder", "relative", "--place", "tt"]) == 1
    assert seen == [tmp_path / "relative"]
    assert "tt: not run: stopped here" in capsys.readouterr().out


def test_clock_source_is_high_half_the_period():
    values = [float(token) for token in prescaler_bench.clock_source(2.0e9, SUPPLY).strip("[]").split()]
    low, high, delay, rise, fall, width, period = values
    assert (low, high, delay, period) == (0, SUPPLY, prescaler_bench.CLOCK_AT, pytest.approx(0.5e-9))
    assert rise > fall > 0
    # mid-rise to mid-fall
    assert (rise + width + fall / 2) - rise / 2 == pytest.approx(period / 2)


def test_count_circuit_puts_the_source_on_ck():
    _, circuit = prescaler_bench.crossings.bench_circuit(prescaler_bench.BENCH, "vsup")
    lines = prescaler_bench.count_circuit(circuit)
    first = [line.split()[0].lower() for line in lines if line.split()]
    assert not {"xck1", "xck2", "vhold"} & set(first)
    assert "rck cksrc ck 50" in lines and "xdut" in first
    with pytest.raises(ValueError, match="xck2"):
        prescaler_bench.count_circuit([line for line in circuit if not line.lower().startswith("xck2")])
