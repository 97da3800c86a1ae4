import numpy as np
import pytest

from bugalo import ring_loads

PERIOD = 1e-9
RISE = 100e-12
FALL = 80e-12
SUPPLY = 1.8
CAPACITANCE = 85e-15


def square(cycles=6, leak=0.0, step=1e-12):
    """ck as a trapezoid from 0 to SUPPLY, and a capacitor's current on it plus a constant leak."""
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    slope = np.where(phase < RISE, SUPPLY / RISE, 0.0)
    high = PERIOD / 2
    slope = np.where((phase >= high) & (phase < high + FALL), -SUPPLY / FALL, slope)
    current = CAPACITANCE * slope + leak
    rising = np.arange(cycles) * PERIOD + RISE / 2
    return time, current, rising


def test_pin_charge_of_a_capacitor_is_its_charge_a_cycle():
    time, current, rising = square()
    charge = ring_loads.pin_charge(time, current, rising)
    assert charge / SUPPLY == pytest.approx(CAPACITANCE, rel=1e-3)


def test_pin_charge_counts_only_the_current_into_the_pins():
    # a leak into the pins adds to every part of the cycle but the falling edge;
    # the charge out of them would give C V less the leak over that edge instead
    leak = 2e-6
    time, current, rising = square(leak=leak)
    charge = ring_loads.pin_charge(time, current, rising)
    assert charge == pytest.approx(CAPACITANCE * SUPPLY + leak * (PERIOD - FALL), rel=2e-3)
    out_of = ring_loads.pin_charge(time, -current, rising)
    assert out_of == pytest.approx(CAPACITANCE * SUPPLY - leak * FALL, rel=2e-3)


def test_pin_charge_needs_two_edges_inside_the_record():
    time, current, rising = square()
    with pytest.raises(ValueError, match="two rising edges"):
        ring_loads.pin_charge(time, current, rising[:1])
    with pytest.raises(ValueError, match="outside"):
        ring_loads.pin_charge(time, current, np.append(rising, time[-1] + PERIOD))
    with pytest.raises(ValueError, match="length"):
        ring_loads.pin_charge(time, current[:-1], rising)


@pytest.mark.parametrize("divider, prescaler", [(1.0, 0.5), (0.5, 1.0)])
def test_pins_ff_reads_each_taps_ammeter_column(tmp_path, divider, prescaler):
    time, current, _ = square(cycles=40)
    phase = np.mod(time, PERIOD)
    voltage = np.where(phase < RISE, SUPPLY * phase / RISE, SUPPLY)
    voltage = np.where(phase >= PERIOD / 2, np.clip(SUPPLY * (1 - (phase - PERIOD / 2) / FALL), 0.0, None), voltage)
    with open(tmp_path / "ck.dat", "w") as handle:
        handle.write("time v(ck) i(vck_div_pins) i(vck_pre_pins)\n")
        for row in zip(time, voltage, divider * current, prescaler * current):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    found = ring_loads.pins_ff(tmp_path, 5e-9, SUPPLY)
    assert found["ck_div"] == pytest.approx(divider * CAPACITANCE * 1e15, rel=2e-3)
    assert found["ck_pre"] == pytest.approx(prescaler * CAPACITANCE * 1e15, rel=2e-3)


def test_pins_ff_fails_without_the_ammeter_or_the_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        ring_loads.pins_ff(tmp_path, 5e-9, SUPPLY)
    (tmp_path / "ck.dat").write_text("time v(ck)\n0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        ring_loads.pins_ff(tmp_path, 0.0, SUPPLY)
    (tmp_path / "ck.dat").write_text("time v(ck) i(vck_pins)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(ValueError):
        ring_loads.pins_ff(tmp_path, 0.0, SUPPLY)


def ring(frequency, current=4.7e-4, nbias=0.6774, iband=0.5647, pins=None):
    pins = {"ck_div": 46.7, "ck_pre": 45.2} if pins is None else pins
    return ({"frequency_hz": frequency, "current_a": current, "nbias": nbias, "iband": iband, "pins_ff": pins,
             "period_sd_ps": 0.1},
            {"cpu_s": 1.0, "wall_s": 1.0, "peak_gb": 0.1, "claim_gb": 0.5, "kind": "light"})


@pytest.mark.parametrize("blocks, pins, verdict", [
    (1.0e9, 1.00015e9, "pass"), (1.00015e9, 1.0e9, "pass"),
    (1.0e9, 1.0003e9, "miss"), (1.0003e9, 1.0e9, "miss"),
])
def test_frequency_bound_holds_in_both_orders(blocks, pins, verdict):
    outcomes = {("+27 C, code 15424", "tt", "blocks"): ring(blocks), ("+27 C, code 15424", "tt", "pins"): ring(pins)}
    rows, charges, failed = ring_loads.compared(outcomes)
    frequency = next(item for item in rows if item["figure"].startswith("frequency"))
    assert frequency["verdict"] == verdict and not failed
    assert charges == [("tt, +27 C, code 15424", "ck_div", 46.7), ("tt, +27 C, code 15424", "ck_pre", 45.2)]


def test_node_bound_in_microvolts():
    outcomes = {("+27 C, code 15424", "tt", "blocks"): ring(1e9, nbias=0.6774),
                ("+27 C, code 15424", "tt", "pins"): ring(1e9, nbias=0.6774 + 6e-6)}
    rows, _, _ = ring_loads.compared(outcomes)
    nbias = next(item for item in rows if item["figure"] == "nbias (V)")
    assert nbias["verdict"] == "miss" and nbias["difference"].startswith("+6")


def test_page_gives_each_taps_charge_range():
    outcomes = {}
    for code, pins in ((15424, {"ck_div": 46.7, "ck_pre": 44.0}), (24000, {"ck_div": 48.1, "ck_pre": 45.2})):
        outcomes[(f"+27 C, code {code}", "tt", "blocks")] = ring(1e9, pins=pins)
        outcomes[(f"+27 C, code {code}", "tt", "pins")] = ring(1e9)
    text = ring_loads.page(outcomes, 1.0)
    assert ("The divider's ck pins on ck_div drew 46.7 to 48.1 fF of charge a cycle over the supply across these "
            "cases (tt, +27 C, code 15424 and tt, +27 C, code 24000 at the ends).") in text
    assert "The prescaler's ck pins on ck_pre drew 44.0 to 45.2 fF" in text


def dco(frequency, iband=0.578):
    return ({"frequency_ghz": frequency, "power_mw": 8.1, "nbias": 0.677, "iband": iband, "period_sd_ps": 0.2},
            {"cpu_s": 2.0, "wall_s": 2.0, "peak_gb": 1.0, "claim_gb": 1.5, "kind": "dco", "reused": False})


@pytest.mark.parametrize("order", [1, -1])
def test_page_summarises_synthetic_records_and_lists_each_miss(order):
    pairs = [(("+27 C, code 15424", "tt"), ring(1.0e9), ring(1.0001e9)),
             (("-40 C, code 6400", "tt"), ring(1.0e9), ring(0.99985e9)),
             (("+105 C, code 24000", "ss"), ring(1.0e9), ring(1.00025e9, nbias=0.6774 + 2e-6)),
             (("dco deck, band 19 fine 428", "tt"), dco(1.0), dco(1.00005, iband=0.578006)),
             (("dco deck, band 28 fine 739", "ss"), dco(1.0), dco(1.0))][::order]
    outcomes = {}
    for (case, corner), blocks, pins in pairs:
        outcomes[(case, corner, "blocks")] = blocks
        outcomes[(case, corner, "pins")] = pins
    text = ring_loads.page(outcomes, 45.0, "build/ring_loads/records.rst")
    corners = ["tt", "ss"][::order]
    cells = {"tt": "-0.015 % (-40 C, code 6400)", "ss": "+0.025 % (+105 C, code 24000)"}
    assert ("   * - frequency\n     - 0.02 %\n" + "".join(f"     - {cells[corner]}\n" for corner in corners)
            + "     - miss at ss\n") in text
    nbias = {"tt": "+0 µV (+27 C, code 15424)" if order == 1 else "+0 µV (-40 C, code 6400)",
             "ss": "+2 µV (+105 C, code 24000)"}
    assert ("   * - nbias\n     - 5 µV\n" + "".join(f"     - {nbias[corner]}\n" for corner in corners)
            + "     - pass\n") in text
    iband = {"tt": "+6 µV (band 19 fine 428)", "ss": "+0 µV (band 28 fine 739)"}
    assert ("   * - iband\n     - 5 µV\n" + "".join(f"     - {iband[corner]}\n" for corner in corners)
            + "     - miss at tt\n") in text
    misses = sorted(text.split("Misses\n------\n\n")[1].splitlines())
    assert misses == [
        "- ss, +105 C, code 24000, frequency (GHz): 1.000000000 blocks and 1.000250000 pins, +0.025 % against 0.02 %",
        "- tt, dco deck, band 19 fine 428, iband (V): 0.5780000 blocks and 0.5780060 pins, +6 µV against 5 µV"]
    assert "build/ring_loads/records.rst" in text and "build/ is not committed" in text
    assert "0.999850000" not in text and "0.999850000" in ring_loads.records(outcomes)


@pytest.mark.parametrize("figures, message", [
    ({"frequency_hz": 1e9, "current_a": 4.7e-4, "nbias": 0.6774, "period_sd_ps": 0.1}, "has no 'iband'"),
    (dict(ring(1e9)[0], pins_ff={"ck_div": 46.7}), "has no 'ck_pre'"),
    (dict(ring(1e9)[0], pins_ff={"ck_div": 46.7, "ck_pre": "45.2 fF"}), "garbled"),
    (dict(ring(1e9)[0], current_a=None), "garbled"),
])
def test_a_missing_or_garbled_record_is_not_compared_and_fails_the_page(figures, message):
    usage = ring(1e9)[1]
    outcomes = {("+27 C, code 15424", "tt", "blocks"): (figures, usage),
                ("+27 C, code 15424", "tt", "pins"): ring(1e9),
                ("-40 C, code 6400", "tt", "blocks"): ring(1e9),
                ("-40 C, code 6400", "tt", "pins"): ring(1e9)}
    rows, charges, failed = ring_loads.compared(outcomes)
    assert {item["case"] for item in rows} == {"tt, -40 C, code 6400"}
    assert [label for label, _, _ in charges] == ["tt, -40 C, code 6400"] * 2
    assert [(case, corner) for case, corner, _ in failed] == [("+27 C, code 15424", "tt")]
    assert message in str(failed[0][2])
    text = ring_loads.page(outcomes, 1.0)
    assert "- tt, +27 C, code 15424: not compared (the record of tt, +27 C, code 15424" in text
    assert "Every compared figure" not in text


def test_a_failed_deck_is_listed_and_not_compared():
    outcomes = {("+27 C, code 15424", "tt", "blocks"): ring(1e9),
                ("+27 C, code 15424", "tt", "pins"): ValueError("ck swings only 0.1 V")}
    rows, _, failed = ring_loads.compared(outcomes)
    assert rows == [] and failed[0][:2] == ("+27 C, code 15424", "tt")
    text = ring_loads.page(outcomes, 1.0)
    assert "not run (ck swings only 0.1 V)" in text and "Every compared figure" not in text


def rippled_edges(frequency, cycles, ripple_s, start=1e-9):
    """Rising edges of a ring whose period moves in a 16-cycle pattern around 1/frequency."""
    pattern = ripple_s * np.sin(2 * np.pi * np.arange(16) / 16)
    periods = 1 / frequency + np.resize(pattern, cycles)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_whole_patterns_read_the_mean_frequency_through_the_ripple():
    edges = rippled_edges(1.0e9, 60, 2e-12)
    assert ring_loads.whole_patterns(edges, 0.0) == pytest.approx(1.0e9, rel=1e-9)
    # 20 cycles, a window that is not whole patterns, reads the ripple
    window = edges[-21:]
    assert abs((len(window) - 1) / (window[-1] - window[0]) / 1e9 - 1) > 1e-4


def test_whole_patterns_need_one_pattern_after_the_settle():
    edges = rippled_edges(1.0e9, 20, 0.0)
    with pytest.raises(ValueError, match="no whole"):
        ring_loads.whole_patterns(edges, edges[6])


def steps(initial, final, tau, step_time, stop, start=1e-9):
    """Rising edges of a ring whose frequency moves from initial to final with one pole at step_time."""
    time = np.linspace(start, stop, 400001)
    since = np.clip(time - step_time, 0.0, None)
    frequency = final - (final - initial) * np.exp(-since / tau)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return np.interp(np.arange(np.floor(phase[-1])), phase, time)


def test_without_ripple_gives_back_the_step_of_a_rippled_ring():
    from bugalo import model_benches
    step_time, tau = 30e-9, 1.6e-9
    smooth = steps(1.0e9, 1.003e9, tau, step_time, 50e-9)
    ripple = np.resize(1.5e-12 * np.sin(2 * np.pi * np.arange(16) / 16), smooth.size)
    steady = steps(1.0e9, 1.0e9, tau, step_time, 52e-9)[:smooth.size] + ripple
    rippled = smooth + ripple
    found, initial, final = model_benches.phase_step(ring_loads.without_ripple(rippled, steady, 20e-9, step_time),
                                                     step_time)
    assert found == pytest.approx(tau, rel=0.01)
    assert final / initial - 1 == pytest.approx(0.003, rel=0.01)
    raw, _, _ = model_benches.phase_step(rippled[rippled > 20e-9], step_time)
    assert abs(raw / tau - 1) > 0.05


def test_without_ripple_refuses_runs_that_differ_before_the_step():
    edges = steps(1.0e9, 1.003e9, 1.6e-9, 30e-9, 50e-9)
    with pytest.raises(ValueError, match="apart"):
        ring_loads.without_ripple(edges, edges + 5e-12, 20e-9, 30e-9)


def test_main_writes_the_page_and_the_records_and_fails_on_a_garbled_record(tmp_path, monkeypatch):
    outcomes = {("+27 C, code 15424", "tt", "blocks"): ring(1e9), ("+27 C, code 15424", "tt", "pins"): ring(1e9),
                ("-40 C, code 6400", "tt", "blocks"): ring(1e9),
                ("-40 C, code 6400", "tt", "pins"): ({"frequency_hz": 1e9}, ring(1e9)[1])}
    monkeypatch.setattr(ring_loads, "run_all", lambda *arguments: outcomes)
    folder, page = tmp_path / "run", tmp_path / "ring_loads.rst"
    folder.mkdir()
    assert ring_loads.main(["--folder", str(folder), "--page", str(page)]) == 1
    text = page.read_text()
    assert f"to {folder / 'records.rst'}, beside" in text
    assert "- tt, -40 C, code 6400: not compared (the record of tt, -40 C, code 6400 has no 'current_a')" in text
    assert "   * - tt, +27 C, code 15424\n     - frequency (GHz)\n" in (folder / "records.rst").read_text()
    outcomes[("-40 C, code 6400", "tt", "pins")] = ring(1e9)
    assert ring_loads.main(["--folder", str(folder), "--page", str(page)]) == 0
    assert "Every compared figure is within its bound." in page.read_text()
