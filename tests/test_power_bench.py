import numpy as np
import pytest

from bugalo import analog, code_map, dco_bench, loop_bench, power_bench, spice
from bugalo.power_bench import (
    analog_deck,
    cell_counts,
    characterise,
    counted_codes,
    divider_ratio,
    frequency_ghz,
    input_power_mw,
    input_source,
    instance_power,
    internal_nodes,
    kit_ports,
    quiet_flops,
    read_netlist,
    read_sta,
    read_states,
    search_band,
    split_top,
    spice_subckt,
    supply_power_mw,
    total_mw,
    trace_bench,
    vcd_toggles,
)

NS = 1e-9

NETLIST = """
module bugalo_ctrl(ref_clk, \\ph[0] , lock, \\cells[1] );
  input ref_clk;
  wire ref_clk;
  input \\ph[0] ;
  wire \\ph[0] ;
  output lock;
  wire lock;
  output \\cells[1] ;
  wire \\cells[1] ;
  wire _01_;
  wire \\u_lock.state ;
  sky130_fd_sc_hd__dfrtp_1 _10_ (
    .CLK(ref_clk),
    .D(_01_),
    .Q(\\u_lock.state ),
    .RESET_B(\\ph[0] )
  );
  sky130_fd_sc_hd__inv_1 _11_ (
    .A(\\u_lock.state ),
    .Y(_01_)
  );
  sky130_fd_sc_hd__conb_1 _12_ (
    .LO(\\cells[1] )
  );
  assign lock = \\u_lock.state ;
endmodule
"""

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1_2# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q a_1_2# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u
+ l=150000u
X2 a_3_4# D a_1_2# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""


# netlist conversion

def test_read_netlist_ports_instances_and_aliases():
    netlist = read_netlist(NETLIST)
    assert netlist.ports == [("ref_clk", "input"), ("ph[0]", "input"), ("lock", "output"), ("cells[1]", "output")]
    assert [name for _, name, _ in netlist.instances] == ["_10_", "_11_", "_12_"]
    assert [name for _, name, _ in netlist.flops()] == ["_10_"]
    assert netlist.net("u_lock.state") == "lock"


def test_subckt_follows_kit_port_order():
    text = spice_subckt(read_netlist(NETLIST), kit_ports(KIT))
    lines = text.splitlines()
    assert lines[0] == ".subckt bugalo_ctrl ref_clk ph_0_ lock cells_1_ vpwr vgnd"
    assert "x_10_ ref_clk _01_ ph_0_ vgnd vgnd vpwr vpwr lock sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x_11_ lock vgnd vgnd vpwr vpwr _01_ sky130_fd_sc_hd__inv_1" in lines
    assert "x_12_ vgnd vgnd vpwr vpwr open__12__hi cells_1_ sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends bugalo_ctrl"


def test_subckt_rejects_unknown_cell_and_node_clash():
    with pytest.raises(ValueError, match="inv_1"):
        spice_subckt(read_netlist(NETLIST), {k: v for k, v in kit_ports(KIT).items() if "inv" not in k})
    clash = NETLIST.replace("(_01_)", "(u_lock_state)").replace("assign lock = \\u_lock.state ;", "")
    with pytest.raises(ValueError, match="both map"):
        spice_subckt(read_netlist(clash), kit_ports(KIT))


@pytest.mark.parametrize("text, message", [
    ("module other(a); endmodule", "no module"),
    (NETLIST.replace("assign lock = \\u_lock.state ;", "assign lock = 1'h0;"), "constant"),
    ("module bugalo_ctrl(a);\n  input [3:0] a;\nendmodule", "scalar ports"),
])
def test_read_netlist_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        read_netlist(text)


def test_internal_nodes():
    assert internal_nodes(KIT, "sky130_fd_sc_hd__dfrtp_1") == ["a_1_2#", "a_3_4#"]
    with pytest.raises(ValueError, match="nokit"):
        internal_nodes(KIT, "nokit_dff")


# gate-level state dump

def test_read_states():
    start, states = read_states("start 3040000\nlock 1\n_10_ 1 0\n", read_netlist(NETLIST))
    assert start == pytest.approx(3.04e-6)
    assert states == {"_10_": (1, 0)}


@pytest.mark.parametrize("text, message", [
    ("start 80000\nlock 0\n_10_ 1 0\n", "not in lock"),
    ("lock 1\n_10_ 1 0\n", "no start"),
    ("start 80000\nlock 1\n_10_ x 0\n", "line 3"),
    ("start 80000\nlock 1\n", "misses 1 flops"),
])
def test_read_states_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        read_states(text, read_netlist(NETLIST))


# averages and power

def meter(time, current):
    return {"time": np.asarray(time, dtype=float), "i(vmeter)": np.asarray(current, dtype=float)}


def test_power_of_pulse_train():
    # 1 mA pulses, a quarter of each 10 ns period, from 2 ns
    time = []
    current = []
    for period in range(30):
        base = period * 10 * NS
        time += [base, base + 2 * NS, base + 2.001 * NS, base + 4.5 * NS, base + 4.501 * NS]
        current += [0, 0, 1e-3, 1e-3, 0]
    power = supply_power_mw(meter(time, current), "i(vmeter)", 10 * NS, 210 * NS, 1.8)
    assert power == pytest.approx(0.25 * 1.8, rel=2e-3)


def test_power_interpolates_window_edges():
    # a ramp averages to its midpoint whatever the samples
    time = np.array([0, 1, 4, 10]) * NS
    data = meter(time, time / NS * 1e-3)
    assert supply_power_mw(data, "i(vmeter)", 2 * NS, 8 * NS, 1.0) == pytest.approx(5.0)
    assert supply_power_mw(data, "i(vmeter)", 8 * NS, 9 * NS, 1.0) == pytest.approx(8.5)


def test_power_weights_time_on_a_non_uniform_grid():
    # 1 mA for 2 ns of every 10 ns, with 1 ps steps on the pulses and 1 ns
    # steps between them, as a variable step would take them
    time = []
    current = []
    for period in range(10):
        base = period * 10 * NS
        pulse = base + np.arange(2.0, 4.0, 0.001) * NS
        time += [base, base + 1.999 * NS, *pulse, base + 4 * NS, *(base + np.arange(5.0, 10.0) * NS)]
        current += [0, 0, *np.full(pulse.size, 1e-3), 0, *np.zeros(5)]
    time.append(100 * NS)
    current.append(0)
    assert np.mean(current) > 0.9e-3
    data = {"time": np.array(time), "i(vsupply)": -np.array(current)}
    assert supply_power_mw(data, "i(vsupply)", 0, 100 * NS, 1.8, sign=-1) == pytest.approx(0.36, rel=1e-3)


@pytest.mark.parametrize("start, stop, message", [(5 * NS, 5 * NS, "empty"), (1 * NS, 20 * NS, "outside")])
def test_power_rejects_bad_window(start, stop, message):
    with pytest.raises(ValueError, match=message):
        supply_power_mw(meter([0, 10 * NS], [1e-3, 1e-3]), "i(vmeter)", start, stop, 1.8)


def test_supply_power_sign_and_missing_trace():
    data = {"time": np.array([0, 10 * NS]), "i(vsupply)": np.array([-2e-3, -2e-3])}
    assert supply_power_mw(data, "i(vsupply)", 0, 10 * NS, 1.8, sign=-1) == pytest.approx(3.6)
    assert supply_power_mw(data, "i(vsupply)", 0, 10 * NS, 1.8) == pytest.approx(-3.6)
    with pytest.raises(ValueError, match="i\\(vmeter_xbias\\)"):
        supply_power_mw(data, "i(vmeter_xbias)", 0, 10 * NS, 1.8)


def square(frequency, stop, phase=0.0, step=5e-12, supply=1.8):
    time = np.arange(0, stop, step)
    return time, np.where(((time * frequency + phase) % 1) < 0.5, supply, 0.0)


def test_frequency_and_divider_ratio():
    time, ck = square(1.02e9, 60 * NS)
    _, fb = square(1.02e8, 60 * NS)
    assert frequency_ghz(time, ck, 30 * NS, 1.8) == pytest.approx(1.02, rel=1e-3)
    assert divider_ratio(time, ck, fb, 5 * NS, 1.8) == pytest.approx(10, abs=0.2)
    _, slow = square(0.5e9, 60 * NS)
    assert frequency_ghz(time, slow, 30 * NS, 1.8) == pytest.approx(0.5, rel=1e-3)


def test_frequency_rejects_stopped_ring_and_divider():
    time, ck = square(1e9, 60 * NS)
    with pytest.raises(ValueError, match="swings only"):
        frequency_ghz(time, 0.9 + 0.01 * ck, 30 * NS, 1.8)
    with pytest.raises(ValueError, match="divider does not run"):
        divider_ratio(time, ck, np.zeros_like(ck), 5 * NS, 1.8)


# characterisation

def test_counted_codes_hold_both_gain_codes_and_the_target():
    low, middle = code_map.GAIN_LOW_CODE, code_map.BAND_CODE
    assert counted_codes(18) == [(18, low), (18, middle), (19, low), (19, middle)]
    assert counted_codes(63) == [(63, low), (63, middle)]


def table_of(frequencies):
    """(band, fine) to (GHz, mW) for bands at fine BAND_CODE, with the fine GAIN_LOW_CODE codes in between."""
    measured = {}
    for band, frequency in frequencies.items():
        measured[(band, code_map.BAND_CODE)] = (frequency, 5.0)
        measured[(band, code_map.GAIN_LOW_CODE)] = (frequency - 0.005, 5.0)
    return measured


def test_search_band_keeps_the_band_below_the_target():
    assert search_band(table_of({17: 0.98, 18: 0.99, 19: 1.01}), 18, 1.0) == (18, True)
    assert search_band(table_of({17: 0.97, 18: 0.98, 19: 0.99}), 18, 1.0) == (19, False)
    assert search_band(table_of({17: 1.01, 18: 1.02, 19: 1.03}), 18, 1.0) == (17, False)


def test_search_band_counts_the_target_itself_as_fast():
    # the band search clears a trial bit when the count reaches the target
    assert search_band(table_of({17: 0.99, 18: 1.0, 19: 1.01}), 18, 1.0) == (17, False)
    assert search_band(table_of({17: 0.98, 18: 0.99, 19: 1.0}), 18, 1.0) == (18, True)


def test_search_band_at_the_ends():
    assert search_band(table_of({62: 0.98, 63: 0.99}), 63, 1.0) == (63, True)
    with pytest.raises(spice.SimulationError, match="band 0"):
        search_band(table_of({0: 1.01, 1: 1.02}), 0, 1.0)


LOCK_CODE = code_map.total_code(18, 1376)


def linear_dco(runs, slope=1e-5):
    """dco_staircase stand-in: 1.0 GHz at band 18 fine 1376, rising by slope a code."""
    def staircase(codes, folder, **settings):
        # the loop bench's near deck: 30 ns to settle, then a 20 ns window
        assert len(codes) == 1
        assert settings == {"dwell": 20e-9, "measure_last": 20e-9}
        runs.append(codes[0])
        code = analog.total_code(*codes[0])
        return {codes[0]: {"frequency_ghz": 1.0 + slope * (code - LOCK_CODE), "power_mw": 5.0}}
    return staircase


def test_characterise_moves_to_the_band_below_the_target(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(analog, "dco_staircase", linear_dco(runs))
    table, band = characterise(tmp_path, 1.0, band=17, tries=4)

    # band 18 runs below at fine BAND_CODE and band 19 above
    assert band == 18
    assert list(table.codes) == [analog.total_code(*code) for code in counted_codes(18)]
    assert table.frequency(18, 1376) == pytest.approx(1.0)
    assert len(runs) == len(set(runs)) == 6


def test_characterise_from_above(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(analog, "dco_staircase", linear_dco(runs))
    _, band = characterise(tmp_path, 1.0, band=20, tries=4)
    assert band == 18 and len(runs) == 8


def test_characterise_fails_after_its_tries(tmp_path, monkeypatch):
    monkeypatch.setattr(analog, "dco_staircase", linear_dco([]))
    with pytest.raises(spice.SimulationError, match="after 2 tries"):
        characterise(tmp_path, 1.0, band=12, tries=2)


def test_characterise_rejects_a_falling_table(tmp_path, monkeypatch):
    monkeypatch.setattr(analog, "dco_staircase", linear_dco([], slope=-2e-5))
    with pytest.raises(spice.SimulationError, match="not monotonic"):
        characterise(tmp_path, 1.0, band=18)


def test_trace_writes_the_calibrated_presets():
    text = trace_bench(read_netlist(NETLIST), 19, 428, 20)
    assert "write(6'h04, 16'd19);" in text
    assert "write(6'h05, 16'd428);" in text
    assert "write(6'h06, 16'd20);" in text


# analog top and stimulus

TOP = """.subckt bugalo_analog ref ck clk_out supply ground
xbias en nbias supply ground bias
xdco_core nbias ck supply
+ ground dco_core
cw_ck ck ground 15f
.ends bugalo_analog
"""


def test_split_top_gives_each_block_a_supply():
    text, instances = split_top(TOP)
    assert instances == ["xbias", "xdco_core"]
    lines = text.splitlines()
    assert lines[0] == ".subckt bugalo_analog_split ref ck clk_out supply supply_xbias supply_xdco_core ground"
    assert "xbias en nbias supply_xbias ground bias" in lines
    assert "xdco_core nbias ck supply_xdco_core ground dco_core" in lines
    assert "cw_ck ck ground 15f" in lines
    with pytest.raises(ValueError, match="no subcircuit"):
        split_top(TOP.replace("bugalo_analog", "other"))


BAND_DAC = (analog.ROOT / "circuits" / "band_dac.spice").read_text()
ANALOG_TOP = (analog.ROOT / "circuits" / "bugalo_analog.spice").read_text()


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


def test_analog_deck_groups_the_held_array(signoff_files):
    deck, instances, meters = analog_deck(19, 428, ANALOG_TOP, netlist_text=BAND_DAC)
    lines = deck.splitlines()
    top = analog.array_index(19, 428)
    sources = [line for line in lines if line.startswith("vcell")]
    assert sources == [f"vcells0to{top - 1}_a cells0to{top - 1}_a 0 {{vdd*0}}",
                       f"vcells{top}to503_a cells{top}to503_a 0 {{vdd*1}}"]
    assert f"xout_cells0to{top - 1} cells0to{top - 1}_a 0 0 vpwr vpwr cells0to{top - 1} {analog.KIT_INVERTER}_m{top}" in lines
    analog_line = [line for line in lines if line.startswith("xanalog ")]
    assert len(analog_line) == 1
    assert analog_line[0].endswith(" ck clk_out vpwr " + " ".join(f"supply_{name}" for name in instances)
                                   + " 0 bugalo_analog_split_grouped")
    assert "xband_dac" in instances and "i(vmeter_xband_dac)" in meters
    dac = [line for line in lines if line.startswith("xband_dac ")]
    assert dac == [f"xband_dac cells0to{top - 1} cells{top}to503 nbias iband supply_xband_dac ground band_dac_grouped"]
    assert lines.index(".save v(ck) v(fb) " + " ".join(meters)) < lines.index(
        f".tran {analog.MAX_STEP} 50n 0 {analog.MAX_STEP}")


def test_analog_deck_keeps_every_cell_ungrouped(signoff_files):
    deck, instances, _ = analog_deck(19, 428, ANALOG_TOP, grouped=False)
    lines = deck.splitlines()
    assert len([line for line in lines if line.startswith("vcell")]) == analog.CELLS
    assert not any("grouped" in line for line in lines)
    assert [line for line in lines if line.startswith("xanalog ")][0].endswith(" bugalo_analog_split")


def test_input_sources():
    assert input_source("ref_clk") == "pulse(0 {vdd} 1n 0.05n 0.05n 4.95n 10n)"
    assert input_source("dec") == "pulse(0 {vdd} 6n 0.05n 0.05n 19.95n 40n)"
    assert input_source("ph[0]").startswith("pulse(0 {vdd} 0.5n ")
    assert input_source("ph[7]").startswith("pulse(0 {vdd} 7.5n ")
    assert input_source("rst_n") == "{vdd}"
    assert input_source("pwdata[3]") == "0"


def test_cell_counts():
    text = """
     7256 6.28E+04 cells
        12  300.288   sky130_fd_sc_hd__dfrtn_1
      1033 2.58E+04   sky130_fd_sc_hd__dfrtp_1
        29  761.981   sky130_fd_sc_hd__dfstp_1
      1142 4.29E+03   sky130_fd_sc_hd__nand2_1
"""
    counts, flops = cell_counts(text)
    assert flops == 1074
    assert sum(counts.values()) == 2216
    with pytest.raises(ValueError, match="no cell counts"):
        cell_counts("nothing here")


# activity and Liberty power

VCD = """$timescale
\t1ps
$end
$scope module power_trace $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$var wire 1 " \\ph[0] $end
$var wire 1 # dec $end
$scope module _10_ $end
$var wire 1 $ CLK $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#3040000
$dumpvars
0!
0"
1#
0$
$end
#3041000
1!
1$
#3045000
0"
#3046000
0!
0$
#3240000
"""


def test_vcd_toggles_counts_changes_after_the_first_dump():
    toggles, duration = vcd_toggles(VCD, ["ref_clk", "ph[0]", "dec"])
    assert toggles == {"ref_clk": 2, "ph[0]": 1, "dec": 0}
    assert duration == pytest.approx(200e-9)


@pytest.mark.parametrize("text, message", [
    (VCD.replace("\t1ps", "\tone"), "timescale"),
    (VCD.split("#3040000")[0], "no time steps"),
    (VCD.replace("! ref_clk", "! ref"), "no signal ref_clk"),
])
def test_vcd_toggles_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        vcd_toggles(text, ["ref_clk", "ph[0]", "dec"])


STA = """Annotated 27086 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.468462e-03 6.930094e-05 1.321297e-08 4.537776e-03  85.1%
Combinational        3.897674e-04 4.033502e-04 1.367880e-08 7.931312e-04  14.9%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.858228e-03 4.726514e-04 2.689244e-08 5.330907e-03 100.0%
                            91.1%         8.9%         0.0%
input ref_clk
Net ref_clk
 Pin capacitance: 1.790940-1.964140
 Wire capacitance: 0.000000
 Total capacitance: 1.790940-1.964140
 Number of drivers: 1
input ph[0]
Net ph[0]
 Pin capacitance: 0.020000
 Wire capacitance: 0.000000
 Total capacitance: 0.020000
"""


def test_read_sta():
    groups, capacitances = read_sta(STA)
    assert groups["Total"] == pytest.approx((4.858228e-03, 4.726514e-04, 2.689244e-08, 5.330907e-03))
    assert groups["Sequential"][0] == pytest.approx(4.468462e-03)
    assert capacitances == pytest.approx({"ref_clk": 1.87754, "ph[0]": 0.02})
    with pytest.raises(ValueError, match="no power report"):
        read_sta(STA.replace("Total ", "Sum "))


def test_input_power():
    # 2 pF toggled at 100 MHz is C V^2 f
    power = input_power_mw({"ref_clk": 2.0, "dec": 0.01}, {"ref_clk": 40, "dec": 0}, 200e-9, 1.8)
    assert power == pytest.approx(2e-12 * 1.8 ** 2 * 100e6 * 1e3)
    with pytest.raises(ValueError, match="dec"):
        input_power_mw({"ref_clk": 2.0}, {"ref_clk": 40, "dec": 0}, 200e-9, 1.8)


def test_total_needs_both_parts():
    assert total_mw({"analog_mw": 6.8}, {"logic_mw": 5.9}) == pytest.approx(12.7)
    with pytest.raises(ValueError, match="logic part"):
        total_mw({"analog_mw": 6.8}, {"logic_cells": 7256})
    with pytest.raises(ValueError, match="analog part"):
        total_mw({"dco_core_mw": 3.7}, {"logic_mw": 5.9})
    with pytest.raises(ValueError, match="logic part"):
        total_mw({"analog_mw": 6.8}, {"logic_mw": float("nan")})


# clock-only flops

PINS_VCD = """$timescale 1ps $end
$scope module power_trace $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$scope module _10_ $end
$var wire 1 ! CLK $end
$var wire 1 " D $end
$var wire 1 # Q $end
$var wire 1 $ RESET_B $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
1"
1#
1$
$end
#1000
1!
#6000
0!
#10000
"""


def test_quiet_flops_finds_clock_only_flops():
    netlist = read_netlist(NETLIST)
    assert quiet_flops(PINS_VCD, netlist) == {"_10_": (1, "ref_clk")}
    moving = PINS_VCD.replace("#6000\n0!", "#6000\n0!\n0#")
    assert quiet_flops(moving, netlist) == {}
    stopped = PINS_VCD.replace("#1000\n1!", "#1000").replace("#6000\n0!", "#6000")
    assert quiet_flops(stopped, netlist) == {}
    with pytest.raises(ValueError, match="_10_"):
        quiet_flops(PINS_VCD.replace("module _10_", "module _11_"), netlist)


def test_quiet_flops_skip_the_cell_models_internal_nets():
    # a falling-edge flop's model dumps its inverted clock, which moves with CLK_N
    netlist = read_netlist(NETLIST.replace("dfrtp_1 _10_ (\n    .CLK(", "dfrtn_1 _10_ (\n    .CLK_N("))
    falling = (PINS_VCD.replace("1 ! CLK $end", "1 ! CLK_N $end\n$var wire 1 % intclk $end")
               .replace("1$\n$end", "1$\n1%\n$end").replace("#1000\n1!", "#1000\n1!\n0%")
               .replace("#6000\n0!", "#6000\n0!\n1%"))
    assert falling.count("%") == 4
    assert quiet_flops(falling, netlist) == {"_10_": (1, "ref_clk")}
    assert quiet_flops(falling.replace("#6000\n0!", "#6000\n0!\n0#"), netlist) == {}
    assert quiet_flops(falling.replace("1 ! CLK_N $end", "1 & CLK_N $end"), netlist) == {}


def test_instance_power():
    text = """       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 4.12445979e-06 0.00000000e+00 1.42722500e-11 4.12447389e-06 _12311_
 4.06722666e-06 0.00000000e+00 9.38579943e-12 4.06723620e-06 _12355_
"""
    assert instance_power(text) == pytest.approx({"_12311_": 4.12447389e-06, "_12355_": 4.06723620e-06})


# presets

def test_both_sides_run_at_the_calibrated_presets(tmp_path, monkeypatch, capsys):
    calls = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    table = dco_bench.Table({(18, 256): (0.97, 5.0), (18, 512): (0.98, 5.0), (19, 256): (0.99, 5.0),
                             (19, 512): (1.004, 5.0)})
    monkeypatch.setattr(power_bench, "characterise", lambda folder, target: (table, 18))
    monkeypatch.setattr(power_bench, "synthesise", lambda folder: ("netlist", "statistics"))
    monkeypatch.setattr(loop_bench, "calibrate",
                        lambda table, folder, ratio: {"cal_band": 19, "cal_fine": 428, "cal_kp": 21, "cal_fail": 0})

    def logic_side(folder, supply, synthesis, band, fine, kp, transistors):
        calls["logic"] = (synthesis, band, fine, kp)
        return {"logic_mw": 3.9}

    def analog_side(folder, supply, band, fine):
        calls["analog"] = (band, fine)
        return 0.9999, {"analog_mw": 8.1}

    monkeypatch.setattr(power_bench, "logic_side", logic_side)
    monkeypatch.setattr(power_bench, "analog_side", analog_side)
    assert power_bench.main([]) == 0
    assert calls == {"logic": (("netlist", "statistics"), 19, 428, 21), "analog": (19, 428)}
    printed = capsys.readouterr().out.splitlines()
    for line in ("search_band = 18", "cal_band = 19", "cal_fine = 428", "cal_kp = 21", "total_mw = 12.0000"):
        assert line in printed


def test_power_bench_holds_tt_only(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(spice.SimulationError, match="tt only"):
        power_bench.main([])
