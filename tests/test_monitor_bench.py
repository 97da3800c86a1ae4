import pytest

from bugalo import monitor_bench, spice

REPORT = """cosim startup
monitor: start_edge0 = 6
monitor: start_phase0 = 15
monitor: count0 = 640
monitor: start_edge1 = 7
monitor: start_phase1 = 9
monitor: count1 = 641
"""


def test_report_gives_every_lane():
    report = monitor_bench.parse_report(REPORT, lanes=2)
    assert report[0] == {"start_edge": 6, "start_phase": 15, "count": 640}
    assert report[1]["count"] == 641


def test_report_with_a_lane_missing_fails():
    with pytest.raises(ValueError, match="lane 2 printed no count, start_edge, start_phase"):
        monitor_bench.parse_report(REPORT, lanes=3)


def test_report_with_a_missing_count_fails():
    text = REPORT.replace("monitor: count1 = 641\n", "")
    with pytest.raises(ValueError, match="lane 1 printed no count"):
        monitor_bench.parse_report(text, lanes=2)


def test_garbled_report_line_fails():
    text = REPORT.replace("count1 = 641", "count1 = 6x1")
    with pytest.raises(ValueError, match="unreadable monitor line"):
        monitor_bench.parse_report(text, lanes=2)


def test_repeated_report_line_fails():
    with pytest.raises(ValueError, match="twice"):
        monitor_bench.parse_report(REPORT + "monitor: count0 = 640\n", lanes=2)


def test_true_count_follows_the_clock():
    assert monitor_bench.true_count(1e-9) == pytest.approx(640)
    assert monitor_bench.true_count(1.25e-9) == pytest.approx(512)
    assert monitor_bench.true_count(0.5e-9) == pytest.approx(1280)
    with pytest.raises(ValueError):
        monitor_bench.true_count(0.0)


def test_error_is_relative_to_the_true_count_either_side():
    assert monitor_bench.error_pct(10256, 10240) == pytest.approx(0.15625)
    assert monitor_bench.error_pct(10224, 10240) == pytest.approx(0.15625)
    assert monitor_bench.error_pct(8192 + 16, 8192) == pytest.approx(0.1953125)
    with pytest.raises(ValueError):
        monitor_bench.error_pct(10, 0)


def test_worst_window_in_both_orders():
    assert monitor_bench.worst({"a": 0.01, "b": 0.2}) == ("b", 0.2)
    assert monitor_bench.worst({"b": 0.2, "a": 0.01}) == ("b", 0.2)
    with pytest.raises(ValueError):
        monitor_bench.worst({})


def test_carry_is_within_half_a_clock_of_the_sampling_edge():
    assert monitor_bench.across_carry(0.4e-9, 1e-9)
    assert monitor_bench.across_carry(-0.4e-9, 1e-9)
    assert not monitor_bench.across_carry(0.6e-9, 1e-9)
    assert not monitor_bench.across_carry(-0.7e-9, 1.25e-9)


def test_edges_are_counted_from_the_first_after_reset():
    assert monitor_bench.edge_time(1) == pytest.approx(31e-9)
    assert monitor_bench.edge_time(22) == pytest.approx(241e-9)


def test_deck_feeds_the_logic_in_wrapper_order(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    text = monitor_bench.deck(1e9, 0.0, 1.8, 1e-6)
    assert "acosim [ref_d rst_n_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d]" in text
    assert "xprescaler ck en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vpwr 0 prescaler" in text
    for index in range(8):
        assert f"xin_ph{index} ph{index} 0 0 vpwr vpwr ph{index}_cell sky130_fd_sc_hd__inv_1" in text
    assert "rise=641" in text


def test_lane_on_the_wrong_edge_fails(monkeypatch, tmp_path):
    log = tmp_path / "monitor.log"
    log.write_text(REPORT.replace("start_edge1 = 7", "start_edge1 = 8"))
    values = {"clock_period": 1e-9, "wrap_offset0": 0.0, "wrap_offset1": 5e-9}
    monkeypatch.setattr(monitor_bench, "LANES", 2)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: (values, log))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    with pytest.raises(spice.SimulationError, match="lane 1 started on edge 8"):
        monitor_bench.run_rate("1g0", 1e9, 0.0, 1.8, tmp_path)


def test_missing_measurement_fails(monkeypatch, tmp_path):
    log = tmp_path / "monitor.log"
    log.write_text(REPORT)
    monkeypatch.setattr(monitor_bench, "LANES", 2)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"clock_period": 1e-9}, log))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    with pytest.raises(spice.SimulationError, match="no wrap_offset0"):
        monitor_bench.run_rate("1g0", 1e9, 0.0, 1.8, tmp_path)


def test_windows_from_a_clean_run(monkeypatch, tmp_path):
    log = tmp_path / "monitor.log"
    log.write_text(REPORT)
    values = {"clock_period": 1e-9, "wrap_offset0": 0.1e-9, "wrap_offset1": 6e-9}
    monkeypatch.setattr(monitor_bench, "LANES", 2)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: (values, log))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    windows = monitor_bench.run_rate("1g0", 1e9, 0.0, 1.8, tmp_path)
    assert windows[0]["error_pct"] == pytest.approx(0.0)
    assert windows[1]["error_pct"] == pytest.approx(100 / 640)
    assert windows[0]["carry"] and not windows[1]["carry"]


def test_deck_runs_a_clean_clock_at_twenty_five_steps_a_cycle(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    text = monitor_bench.deck(1e9, 2e-9, 1.8, 1e-6)
    assert "vclock clock_source 0 pulse(0 {vdd} 2000.0p 250.0p 166.7p 291.667p 1000.000p)" in text
    assert "rclock clock_source ck 50" in text
    assert ".tran 4.0000e-11 1.000000e-06 0 4.0000e-11" in text
    slow = monitor_bench.deck(0.8e9, 0.0, 1.8, 1e-6)
    assert ".tran 5.0000e-11 1.000000e-06 0 5.0000e-11" in slow
    assert " ck sky130_fd_sc_hd" not in text


def test_deck_saves_only_what_it_reads(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    text = monitor_bench.deck(0.9e9, 0.0, 1.8, 1e-6)
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    assert saves == [".save v(ck) v(ref_cell) v(ph0_cell)"]
    read = {name for name in ("ck", "ref_cell", "ph0_cell", "ph1_cell", "en") if f"v({name})=" in text}
    assert read == {"ck", "ref_cell", "ph0_cell"}


def test_bypass_can_be_turned_off(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    assert "bypass=1" in monitor_bench.deck(1e9, 0.0, 1.8, 1e-6)
    assert "bypass=" not in monitor_bench.deck(1e9, 0.0, 1.8, 1e-6, bypass=False)


def test_every_rate_needs_a_window_across_the_carry():
    carry = {0: {"carry": True}, 1: {"carry": False}}
    clear = {0: {"carry": False}, 1: {"carry": False}}
    assert monitor_bench.check_carries({"0g8": carry, "1g0": carry}) == 2
    with pytest.raises(spice.SimulationError, match="at 1g0"):
        monitor_bench.check_carries({"0g8": carry, "1g0": clear})
    with pytest.raises(spice.SimulationError, match="at 0g8$"):
        monitor_bench.check_carries({"0g8": clear, "1g0": carry})
    with pytest.raises(spice.SimulationError, match="at 0g8, 1g0"):
        monitor_bench.check_carries({"0g8": clear, "1g0": clear})


def fake_rates(monkeypatch, tmp_path, errors):
    calls = []

    def run_rate(name, frequency, delay, supply, folder, bypass=True):
        calls.append((name, bypass))
        return {0: {"count": 1, "true": 1.0, "error_pct": errors[name], "start_phase": 0,
                    "wrap_offset": 0.0, "carry": True}}

    monkeypatch.setattr(monitor_bench, "run_rate", run_rate)
    monkeypatch.setattr(monitor_bench, "COSIM", tmp_path / "monitor_cosim.so")
    (tmp_path / "monitor_cosim.so").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return calls


def test_main_prints_the_worst_rate_in_either_order(monkeypatch, tmp_path, capsys):
    fake_rates(monkeypatch, tmp_path, {"0g8": 0.02, "0g9": 0.001, "1g0": 0.01})
    assert monitor_bench.main([]) == 0
    assert "error_pct = 0.0200" in capsys.readouterr().out
    fake_rates(monkeypatch, tmp_path, {"0g8": 0.001, "0g9": 0.01, "1g0": 0.02})
    monitor_bench.main([])
    output = capsys.readouterr().out
    assert "worst_window: 1g0_lane0" in output
    assert "error_pct = 0.0200" in output


def test_bypass_is_turned_off_for_every_rate(monkeypatch, tmp_path):
    calls = fake_rates(monkeypatch, tmp_path, {"0g8": 0.0, "0g9": 0.0, "1g0": 0.0})
    monitor_bench.main(["--no-bypass"])
    assert sorted(calls) == [("0g8", False), ("0g9", False), ("1g0", False)]
    calls.clear()
    monitor_bench.main([])
    assert sorted(calls) == [("0g8", True), ("0g9", True), ("1g0", True)]


def test_ck_phase_at_a_reference_edge_repeats_within_the_window():
    assert monitor_bench.phase_period(1.0e9) == 8
    assert monitor_bench.phase_period(0.9e9) == 16
    assert monitor_bench.phase_period(0.8e9) == 2
    assert monitor_bench.phase_period(0.95e9) == 32
    monitor_bench.check_window({"1g0": (1.0e9, 0.0), "0g95": (0.95e9, 0.0)}, window=64, shift=32)
    with pytest.raises(ValueError, match="0g97"):
        monitor_bench.check_window({"1g0": (1.0e9, 0.0), "0g97": (0.97e9, 0.0)}, window=64, shift=16)
    with pytest.raises(ValueError, match="0g9"):
        monitor_bench.check_window({"0g9": (0.9e9, 0.0)}, window=40, shift=16)
    with pytest.raises(ValueError, match="0g9"):
        monitor_bench.check_window({"0g9": (0.9e9, 0.0)}, window=64, shift=8)


def test_bench_and_logic_wrapper_agree():
    text = (monitor_bench.ROOT / "rtl" / "monitor_cosim.sv").read_text()
    assert f"FIRST  = {monitor_bench.FIRST};" in text
    assert f"WINDOW = 11'd{monitor_bench.WINDOW};" in text
    assert f"LANES  = {monitor_bench.LANES};" in text
