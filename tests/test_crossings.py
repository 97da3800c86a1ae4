import numpy as np
import pytest

from bugalo import crossings, spice


def ramp_clock(period=1e-9, rise=60e-12, fall=40e-12, high=0.5e-9, supply=1.8, stop=12e-9, step=1e-12):
    """A trapezoid clock with linear edges, rising at 0, high for `high` at mid-swing."""
    time = np.arange(0.0, stop, step)
    phase = time % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high + fall / 2 - rise / 2) / fall, 0, 1)
    return time, supply * (up - down)


# settling

def test_settling_time_of_a_known_exponential():
    time = np.linspace(0, 4e-6, 40001)
    start = 0.5e-6
    value = np.where(time < start, 0.0, 0.72 * (1 - np.exp(-(time - start) / 0.1e-6)))
    # 1 % of the final value is reached after ln(100) time constants
    assert crossings.settling_time(time, value, start, 0.01) == pytest.approx(0.1e-6 * np.log(100), rel=1e-3)


def test_settling_time_counts_a_late_overshoot():
    time = np.linspace(0, 4e-6, 40001)
    value = np.full_like(time, 0.7)
    value[(time > 1.0e-6) & (time < 1.2e-6)] = 0.8
    assert crossings.settling_time(time, value, 0.1e-6, 0.01) == pytest.approx(1.1e-6, rel=1e-3)


def test_settling_time_rejects_a_record_that_still_moves():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ValueError, match="does not end settled"):
        crossings.settling_time(time, time * 1e6, 0.1e-6, 0.01)
    with pytest.raises(ValueError, match="ten samples"):
        crossings.settling_time(time[:5], time[:5], 0.0, 0.01)


# edges and duty

def test_edge_times_of_a_known_clock():
    time, voltage = ramp_clock(rise=60e-12, fall=40e-12)
    rise, fall = crossings.edge_times(time, voltage, 1.8, after=2e-9)
    # 20 to 80 % of a linear edge is 0.6 of it
    assert rise == pytest.approx(36e-12, abs=1e-12)
    assert fall == pytest.approx(24e-12, abs=1e-12)


def test_edge_times_picks_the_slowest_in_either_order():
    time, slow = ramp_clock(rise=100e-12, stop=3e-9)
    _, fast = ramp_clock(rise=50e-12, stop=3e-9)
    for first, second in ((slow, fast), (fast, slow)):
        voltage = np.concatenate([first, second])
        joined = np.concatenate([time, time + 3e-9])
        rise, _ = crossings.edge_times(joined, voltage, 1.8)
        assert rise == pytest.approx(60e-12, abs=1e-12)


def test_edge_times_without_an_edge_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        crossings.edge_times(time, np.full_like(time, 1.8), 1.8)


# counts and worst picks

@pytest.mark.parametrize("counts", [[10, 10, 9, 10], [10, 11, 10, 9]])
def test_worst_count_is_the_farthest_from_the_ratio(counts):
    assert abs(crossings.worst_count(counts, 10) - 10) == 1


def test_worst_count_in_both_orders():
    assert crossings.worst_count([10, 8, 11], 10) == 8
    assert crossings.worst_count([11, 8, 10], 10) == 8
    with pytest.raises(ValueError, match="no counts"):
        crossings.worst_count([], 10)


def test_tspc_count_of_a_known_divider():
    time = np.arange(0.0, 90e-9, 5e-12)
    ck = np.where((time % 1e-9) < 0.5e-9, 1.8, 0.0)
    fb = np.where(((time - 0.1e-9) % 10e-9) < 5e-9, 1.8, 0.0)
    data = {"time": time, "v(ck)": ck, "v(fb)": fb}
    assert crossings.tspc_count(data, "v(fb)", 20e-9, 1.8, 10) == 10
    assert crossings.tspc_count(data, "v(fb)", 20e-9, 1.8, 8) == 10


def test_tspc_count_of_a_stopped_output_is_none():
    time = np.arange(0.0, 90e-9, 5e-12)
    data = {"time": time, "v(ck)": np.where((time % 1e-9) < 0.5e-9, 1.8, 0.0), "v(fb)": np.zeros_like(time)}
    assert crossings.tspc_count(data, "v(fb)", 20e-9, 1.8, 10) is None


def test_worst_excursion_in_either_order():
    time = np.linspace(0, 10e-6, 101)
    near_low = np.full_like(time, 0.01)
    off_high = np.full_like(time, 1.8 - 0.2)
    for order in (["a", "b"], ["b", "a"]):
        data = {"time": time, "a": near_low, "b": off_high}
        worst, node = crossings.worst_excursion(data, order, 1.8, (0.1e-6, 10e-6))
        assert worst == pytest.approx(0.2)
        assert node == "b"


def test_worst_excursion_sees_a_node_at_mid_rail():
    time = np.linspace(0, 10e-6, 101)
    drift = np.linspace(0, 0.9, 101)
    worst, node = crossings.worst_excursion({"time": time, "fb": drift}, ["fb"], 1.8, (0.1e-6, 10e-6))
    assert worst == pytest.approx(0.9)
    with pytest.raises(ValueError, match="no samples"):
        crossings.worst_excursion({"time": time, "fb": drift}, ["fb"], 1.8, (20e-6, 30e-6))


def test_decision_takes_the_worse_level_in_either_order():
    assert crossings.decision([1.7, 0.3], late=True) == pytest.approx(0.3)
    assert crossings.decision([0.3, 1.7], late=True) == pytest.approx(0.3)
    assert crossings.decision([0.1, 1.2], late=False) == pytest.approx(1.2)
    assert crossings.decision([1.2, 0.1], late=False) == pytest.approx(1.2)
    with pytest.raises(ValueError, match="no valid"):
        crossings.decision([np.nan, 1.0], late=True)


# ring

def test_ring_figures_of_a_known_clock():
    time, voltage = ramp_clock(period=1 / 1.25e9, high=0.4e-9, stop=50e-9)
    figures = crossings.ring_figures({"time": time, "v(ck)": voltage}, 1.8, (30e-9, 50e-9))
    assert figures["ghz"] == pytest.approx(1.25, rel=1e-3)
    assert figures["swing"] == pytest.approx(1.8)
    assert figures["duty"] == pytest.approx(50.0, abs=0.5)


def test_ring_without_swing_has_no_frequency():
    time, voltage = ramp_clock(stop=50e-9)
    figures = crossings.ring_figures({"time": time, "v(ck)": 0.8 + voltage / 10}, 1.8, (30e-9, 50e-9))
    assert figures["ghz"] is None and figures["duty"] is None
    assert figures["swing"] == pytest.approx(0.18)


# dac

def sweep(currents, top_current, top_iband=0.6):
    return {"codes": np.array([4096.0, 8192.0, 36288.0]), "current_a": np.array(currents),
            "top_current_a": top_current, "top_iband": top_iband}


def test_dac_figures_of_a_known_sweep():
    figures = crossings.dac_figures(sweep([1e-4, 2e-4, 8.8e-4], 9.1e-4, top_iband=0.5), 1.71)
    assert figures["low_ua"] == pytest.approx(100.0)
    assert figures["array_ua"] == pytest.approx(880.0)
    assert figures["top_ua"] == pytest.approx(910.0)
    assert figures["falls"] == 0
    assert figures["diode_vsg_v"] == pytest.approx(1.21)


def test_dac_figures_count_a_fall_anywhere_in_the_array():
    assert crossings.dac_figures(sweep([1e-4, 0.9e-4, 8.8e-4], 9.1e-4), 1.71)["falls"] == 1
    assert crossings.dac_figures(sweep([1e-4, 2e-4, 1.9e-4], 9.1e-4), 1.71)["falls"] == 1
    # the fine cells' current is not in band_dac's, so its share may fall at the top code
    assert crossings.dac_figures(sweep([1e-4, 2e-4, 8.8e-4], 8.7e-4), 1.71)["falls"] == 0
    with pytest.raises(ValueError, match="not a number"):
        crossings.dac_figures(sweep([1e-4, np.nan, 8.8e-4], 9.1e-4), 1.71)


def test_nbias_gate_units_counts_area_on_nbias_only():
    netlist = "\n".join([
        ".subckt band_dac cell0 nbias iband vdd vss",
        "Xsrc0 tail0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8",
        "Xon0 iband cell0 tail0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ".ends band_dac",
        ".subckt dco_core nbias vdd vss",
        "Xsrc1 tail1 nbias stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=16",
        ".ends dco_core",
        ".subckt bias en nbias vdd vss",
        "Xmn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=128",
        ".ends bias",
    ])
    assert crossings.nbias_gate_units(netlist) == 12
    with pytest.raises(ValueError, match="no device gate"):
        crossings.nbias_gate_units(netlist, cells=("divider",))


def test_nbias_gate_units_counts_the_cells_of_a_subcircuit():
    netlist = "\n".join([
        ".subckt unit line gate vss",
        "Xsrc tail gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8",
        "Xon out line tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ".ends unit",
        ".subckt band_dac cell0 cell1",
        "+ nbias vss",
        "Xcell0 cell0 nbias vss unit",
        "Xcell1 cell1 nbias vss unit m=3",
        "Xspare cell0 bias2 vss unit m=5",
        ".ends band_dac",
    ])
    assert crossings.nbias_gate_units(netlist, cells=("band_dac",)) == 32


# decks

def test_header_names_the_crossing_files(tmp_path):
    kit = tmp_path / "kit"
    crossing = crossings.CROSSINGS[1]
    with pytest.raises(spice.SimulationError, match="has no"):
        crossings.header_text(crossing, kit)
    names = ["continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
             "continuous/parameters_cap_low.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
             "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"]
    for name in names:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("")
    text = crossings.header_text(crossing, kit)
    assert ".temp 105" in text and ".param vdd=1.71" in text
    assert f".include {kit / 'rescap/res_low__cap_low.spice'}" in text


def test_kit_root_of_a_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="not there"):
        crossings.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="not set"):
        crossings.kit_root()


def test_bench_circuit_drops_the_kit_and_binds_the_supply(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("\n".join([
        "block bench", ".lib $PDK_ROOT/kit.spice tt", ".include ../circuits/block.spice", ".temp 27",
        ".param vsup=1.8", "Vdd vdd 0 {vsup}", ".tran 2p 12n", ".control", "run", ".endc", ".end"]))
    title, body = crossings.bench_circuit(path, "vsup")
    assert title == "block bench"
    assert body == [".param vsup={vdd}", "Vdd vdd 0 {vsup}"]


def test_bench_circuit_of_a_garbled_deck_fails(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("block bench\n.param vsup=1.8\nVdd vdd 0 {vsup}\n")
    with pytest.raises(ValueError, match="no .control"):
        crossings.bench_circuit(path, "vsup")
    path.write_text("block bench\nVdd vdd 0 1.8\n.control\n.endc\n")
    with pytest.raises(ValueError, match="no .param vsup"):
        crossings.bench_circuit(path, "vsup")
    with pytest.raises(ValueError, match="no park node list"):
        crossings.bench_nodes(path)


def test_the_project_benches_give_circuits_and_nodes():
    for name, supply in (("detector", "vsup"), ("divider", "vsup"), ("prescaler", "vsup"),
                         ("clock_buffer", "supply")):
        _, body = crossings.bench_circuit(crossings.ROOT / "benches" / f"{name}.sp", supply)
        assert not any(line.lower().startswith((".lib", ".include", ".control")) for line in body)
    assert "fb" in crossings.bench_nodes(crossings.ROOT / "benches" / "divider.sp")
    assert "ph0" in crossings.bench_nodes(crossings.ROOT / "benches" / "prescaler.sp")


# rows and page

def test_rows_judge_limits_and_missing_values():
    row = crossings.Row("vsg", "vsg", "V", "at most 1.1", None, 1.1)
    assert row.judge(1.05, 1.71) == "pass"
    assert row.judge(1.49, 1.71) == "miss"
    assert row.judge(None, 1.71) == "miss"
    swing = crossings.Row("swing", "swing", "V", "at least 0.9 vdd", 0.9, of_vdd=True)
    assert swing.judge(1.6, 1.71) == "pass"
    assert swing.judge(1.6, 1.89) == "miss"
    assert crossings.Row("x", "x", "V", "recorded").judge(None, 1.8) == "recorded"


def test_finish_bias_drops_the_start_when_the_state_is_wrong():
    figures = {"nbias_v": 0.72, "final_nbias": 0.72 * 1.003, "start_us": 0.5}
    crossings.finish_bias(figures)
    assert figures["nbias_match_pct"] == pytest.approx(0.3)
    assert figures["start_us"] == 0.5
    figures = {"nbias_v": 0.72, "final_nbias": 0.30, "start_us": 0.5}
    crossings.finish_bias(figures)
    assert figures["start_us"] is None


def test_page_marks_misses_and_checks_that_did_not_run():
    pair = crossings.CROSSINGS[:2]
    results = {pair[0].name: {"band_dac": {"diode_vsg_v": 1.49, "low_ua": 120.0}},
               pair[1].name: {"band_dac": {"diode_vsg_v": 1.02}}}
    text = crossings.page(pair, results, minutes=12.0)
    assert "1.490 miss" in text and "1.020 pass" in text
    assert "120.00" in text
    assert (f"band_dac at ss_cold: control diode source-gate voltage at code {crossings.TOP_CODE} is 1.490 V "
            "against at most 1.1, listed in signoff/pending as control_mirror_headroom.") in text
    assert "band_dac at ff_hot: control diode" not in text
    assert "detector at ff_hot: dec with fb 20 ps late, lower of two decisions was not run." in text


def test_park_vectors_read_ports_on_their_nets():
    path = crossings.ROOT / "benches" / "divider.sp"
    _, circuit = crossings.bench_circuit(path, "vsup")
    vectors = crossings.park_vectors(circuit, ["rstq", "fb"], "divider")
    assert vectors == ["v(xdut.rstq)", "v(fb)"]
    with pytest.raises(ValueError, match="no single xdut"):
        crossings.park_vectors([line for line in circuit if not line.lower().startswith("xdut")], ["fb"], "divider")


def test_park_vectors_take_the_benches_own_node_lists():
    for cell, inner, port in (("divider", "v(xdut.rstq)", "v(fb)"), ("prescaler", "v(xdut.xs2.xt.b)", "v(ph7)")):
        path = crossings.ROOT / "benches" / f"{cell}.sp"
        _, circuit = crossings.bench_circuit(path, "vsup")
        vectors = crossings.park_vectors(circuit, crossings.bench_nodes(path), cell)
        assert inner in vectors and port in vectors
        assert not any("xdut.xdut" in vector for vector in vectors)


def test_dac_deck_adds_the_top_code_after_the_sweep(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* crossing\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = crossings.dac_deck(1.71, header)
    control = text[text.index(".control"):text.index(".endc")]
    last_op = control.rindex("\nop\n")
    assert "alter vcell503 dc=1.71" in control[:last_op]
    assert "alter vfine20 dc=1.71" in control[:last_op]
    assert "print top_current top_iband" in control[last_op:]
    assert control.count("\nop\n") == len(crossings.model_benches.SWEEP_INDICES) + 1


def test_page_keeps_equal_rows_of_two_blocks_apart():
    crossing = crossings.CROSSINGS[:1]
    for first, second in ((0.5, 120.0), (120.0, 0.5)):
        results = {crossing[0].name: {"divider": {"park_low_mv": first}, "prescaler": {"park_low_mv": second}}}
        text = crossings.page(crossing, results)
        divider = text[text.index("\ndivider\n"):text.index("\nprescaler\n")]
        prescaler = text[text.index("\nprescaler\n"):text.index("\nclock_buffer\n")]
        assert f"{first:.2f} pass" in divider and f"{second:.2f} pass" in prescaler


def test_numbers_never_print_a_negative_zero():
    assert crossings.number(-0.001, "%") == "0.00"
    assert crossings.number(-0.0004, "V") == "0.000"
    assert crossings.number(None, "V") == "no output"


# scheduling

def test_run_jobs_runs_followups_and_one_heavy_job_at_a_time():
    import threading
    import time

    crossing = crossings.CROSSINGS[0]
    lock = threading.Lock()
    state = {"heavy": 0, "most": 0}
    outcomes = {}

    def heavy(name):
        def work():
            with lock:
                state["heavy"] += 1
                state["most"] = max(state["most"], state["heavy"])
            time.sleep(0.05)
            with lock:
                state["heavy"] -= 1
            return {name: 1}, [crossings.Job(crossing, f"{name}_ring", lambda: ({f"{name}_ring": 1}, []))]
        return work

    def broken():
        raise spice.SimulationError("ngspice exited 1")

    def record(job, figures, error):
        with lock:
            outcomes[job.name] = error if error is not None else figures

    jobs = [crossings.Job(crossing, name, heavy(name), heavy=True) for name in ("first", "second", "third")]
    jobs += [crossings.Job(crossing, "broken", broken),
             crossings.Job(crossing, "light", lambda: ({"light": 1}, []))]
    crossings.run_jobs(jobs, record)
    assert state["most"] == 1
    assert set(outcomes) == {"first", "second", "third", "first_ring", "second_ring", "third_ring", "broken", "light"}
    assert isinstance(outcomes["broken"], spice.SimulationError)


# dco span and kp

def linear_dco(low_ghz=0.2, per_band_ghz=0.02):
    """Frequencies of a DCO that rises evenly by per_band_ghz a band, by total code."""
    codes = range(crossings.code_map.BASE_CODE, crossings.TOP_CODE + 1)
    return {code: low_ghz + per_band_ghz * (code - crossings.code_map.BASE_CODE) / crossings.code_map.BAND_CODE
            for code in codes}


def test_search_band_keeps_the_highest_band_below_the_target_from_either_side():
    frequencies = linear_dco()
    # band b's middle code runs 0.2 + 0.02 (b + 1) GHz, so 0.81 GHz sits between bands 29 and 30
    for start in (0, 29, 30, 63):
        assert crossings.search_band(frequencies, 0.81, start) == (29, [])
    assert crossings.search_band(frequencies, 0.1, 30) == (0, [])
    assert crossings.search_band(frequencies, 5.0, 30) == (63, [])


def test_search_band_asks_for_missing_codes():
    code = crossings.code_map.total_code
    frequencies = linear_dco()
    del frequencies[code(29, 1024)]
    assert crossings.search_band(frequencies, 0.81, 20) == (None, [(29, 1024)])
    del frequencies[code(29, 512)]
    assert crossings.search_band(frequencies, 0.81, 30) == (None, [(29, 1024), (29, 512)])
    with pytest.raises(ValueError, match="no band"):
        crossings.search_band(frequencies, 0.8, 64)


def test_proportional_gain_of_a_known_slope():
    # 20.48 MHz over 1024 codes is 20 kHz a code, and 0.8 MHz over that is 40
    assert crossings.proportional_gain(0.80, 0.82048, 8) == pytest.approx(40.0)
    assert crossings.proportional_gain(0.80, 0.82048, 10) == pytest.approx(50.0)
    with pytest.raises(ValueError, match="do not rise"):
        crossings.proportional_gain(0.82048, 0.80, 8)
    with pytest.raises(ValueError, match="not a number"):
        crossings.proportional_gain(float("nan"), 0.80, 8)


def test_usable_top_takes_the_larger_kp_in_either_order():
    threshold = crossings.code_map.UPPER_THRESHOLD
    for kps in ({8: 40, 10: 57}, {10: 57, 8: 40}):
        assert crossings.usable_top_code(kps) == ((63, threshold - 57), 10)
    assert crossings.usable_top_code({8: 60, 10: 57}) == ((63, threshold - 60), 8)
    with pytest.raises(ValueError, match="no kp"):
        crossings.usable_top_code({})


def test_dco_codes_next_walks_to_the_usable_top():
    code = crossings.code_map.total_code
    # 20.48 MHz a band is 20 kHz a code
    curve = linear_dco(per_band_ghz=0.02048)
    frequencies = {code(0, 0): curve[code(0, 0)]}
    guesses = {8: 27, 10: 39}
    rounds = 0
    while True:
        needed, found = crossings.dco_codes_next(frequencies, guesses)
        if not needed:
            break
        frequencies.update({code(*point): curve[code(*point)] for point in needed})
        rounds += 1
    # one round for the bands from a guess one band low, one for the top
    assert rounds == 3
    assert found["band_8"] == 28 and found["band_10"] == 38
    # 20 kHz a code: kp 40 at N = 8 and 50 at N = 10, which sets the top
    assert (found["kp_8"], found["kp_10"]) == (40, 50)
    assert found["usable_top_fine"] == crossings.code_map.UPPER_THRESHOLD - 50
    assert found["usable_top_ghz"] == pytest.approx(0.2 + 0.02048 * (63 + (1664 - 50) / 1024))


def test_dco_rows_judge_the_limits():
    rows = {row.key: row for row in crossings.BLOCKS["dco"]}
    assert rows["low_ghz"].judge(0.69, 1.71) == "pass" and rows["low_ghz"].judge(0.71, 1.71) == "miss"
    assert rows["usable_top_ghz"].judge(1.39, 1.71) == "miss" and rows["usable_top_ghz"].judge(1.41, 1.71) == "pass"
    assert rows["kp_8"].judge(7, 1.71) == "miss" and rows["kp_10"].judge(8, 1.71) == "pass"
    assert rows["kp_10"].judge(256, 1.71) == "miss"
    assert rows["prescaler_ghz"].judge(2.5, 1.71) == "recorded"


def test_dac_deck_turns_every_line_on_at_the_top_code(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* crossing\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    map_ = crossings.code_map
    assert crossings.TOP_CODE == map_.total_code(map_.TOP_BAND, map_.FINE_TOP)
    assert all(crossings.analog.cell_bits(map_.TOP_BAND, map_.FINE_TOP))
    assert all(crossings.analog.fine_bits(map_.TOP_BAND, map_.FINE_TOP))
    text = crossings.dac_deck(1.71, header)
    top = text[text.rindex("\nop\n", 0, text.rindex("\nop\n")):]
    for index in range(map_.FINE_LINES):
        assert f"alter vfine{index} dc=1.71" in top


def test_prepare_gives_absolute_paths_from_a_relative_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(crossings, "kit_root", lambda: tmp_path / "kit")
    monkeypatch.setattr(crossings, "header_text", lambda crossing, kit: f"* {crossing.name}\n")
    paths = crossings.prepare(crossings.CROSSINGS[0], "build/crossings")
    assert paths["header"] == tmp_path / "build" / "crossings" / "ss_cold" / "header.spice"
    assert paths["header"].is_absolute() and paths["netlist"].is_file()
