import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bugalo import analog, code_map, dco_bench, loop_bench, spice


def test_figures_parse_printed_values():
    text = "freq = 1.000000e+00\nnoise line\n  power = 3.5\nbad = 1.0.0x\n"
    assert spice.figures(text) == {"freq": 1.0, "power": 3.5}


def test_run_fails_on_ngspice_error(tmp_path):
    deck = "broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "broken")


def test_run_fails_on_failed_measure(tmp_path):
    deck = "\n".join([
        "failed measure",
        "v1 a 0 pulse(0 1 1n 10p 10p 1n 2n)",
        "r1 a 0 1k",
        ".tran 10p 5n",
        ".control",
        "run",
        "meas tran never when v(a)=5 rise=1",
        ".endc",
        ".end",
    ])
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(deck + "\n", tmp_path / "measure")


def test_run_returns_figures(tmp_path):
    deck = "\n".join([
        "divider",
        "v1 a 0 2",
        "r1 a b 1k",
        "r2 b 0 3k",
        ".control",
        "op",
        "let half = v(b)",
        "print half",
        ".endc",
        ".end",
    ])
    values, log = spice.run(deck + "\n", tmp_path / "op")
    assert values["half"] == pytest.approx(1.5)
    assert log.is_file()

    # a trivial deck can take 0.00 CPU-seconds on a fast machine, so only the record's form is checked
    assert re.fullmatch(r"cpu_s = \d+\.\d\d\nwall_s = \d+\.\d\d\n", (tmp_path / "op" / "deck.cost").read_text())
    [(name, _, _)] = spice.run_costs(tmp_path)
    assert name == "op/deck"
    assert (tmp_path / "op" / ".spiceinit").read_text().splitlines() == list(spice.SPICEINIT)


ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("folder", [ROOT, ROOT / "benches"])
def test_committed_spiceinit_holds_the_kit_settings(folder):
    assert (folder / ".spiceinit").read_text().splitlines() == list(spice.SPICEINIT)


def test_spiceinit_without_hsa_keeps_the_rest(tmp_path):
    spice.write_spiceinit(tmp_path, hsa=False)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" not in lines and "set ng_nomodcheck" in lines and "set num_threads=1" in lines


def test_plain_deck_runs_by_hand_from_benches():
    # as the README says: cd benches && ngspice -b clock_buffer.sp
    run = subprocess.run(["ngspice", "-b", "clock_buffer.sp"], cwd=ROOT / "benches", capture_output=True, text=True,
                         timeout=600, env={**os.environ, "HOME": "/nonexistent"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = spice.figures(run.stdout)
    assert values["failed_meas"] == 0
    # 225 ps at tt in a run of this deck; a buffer at half or twice its strength falls outside
    assert 180 < values["delay_ps"] < 280
    assert 49 < values["duty_pct"] < 51


def test_run_times_out(tmp_path):
    deck = "\n".join(["slow", "r1 a 0 1k", ".control", "shell sleep 20", ".endc", ".end"])
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(deck + "\n", tmp_path / "slow", timeout=1)


def test_run_costs_sums_records_and_refuses_garbled_ones(tmp_path, capsys):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "one.cost").write_text("cpu_s = 12.5\nwall_s = 20\n")
    (tmp_path / "two.cost").write_text("cpu_s = 7.5\nwall_s = 8\n")
    assert spice.run_costs(tmp_path) == [("a/one", 12.5, 20.0), ("two", 7.5, 8.0)]
    spice.print_costs(tmp_path)
    assert capsys.readouterr().out.splitlines()[-1].split()[1] == "20.0"
    (tmp_path / "three.cost").write_text("cpu_s = many\n")
    with pytest.raises(ValueError, match="not a cost record"):
        spice.run_costs(tmp_path)
    with pytest.raises(ValueError, match="no ngspice run records"):
        spice.run_costs(tmp_path / "a" / "none")


def test_codes_follow_the_dac_weights():
    assert analog.total_code(19, 536) == code_map.BASE_CODE + 19 * code_map.BAND_CODE + 536
    code = 0b1011 << code_map.BINARY_BITS | 0b101
    fine = analog.fine_bits(19, code)
    assert fine[:code_map.BINARY_BITS] == [1, 0, 1] + [0] * (code_map.BINARY_BITS - 3)
    assert fine[code_map.BINARY_BITS:] == [0] * 15
    cells = analog.cell_bits(19, code)
    assert sum(cells) == 19 * 8 + 11
    assert cells[162] == 1 and cells[163] == 0


def test_hop_selects_the_same_cells():
    assert analog.cell_bits(20, 100) == analog.cell_bits(19, 100 + code_map.BAND_CODE)
    assert analog.fine_bits(20, 100) == analog.fine_bits(19, 100 + code_map.BAND_CODE)
    assert analog.total_code(20, 100) == analog.total_code(19, 100 + code_map.BAND_CODE)


def test_top_cells_sit_in_the_fine_dac():
    assert sum(analog.cell_bits(63, code_map.FINE_TOP)) == analog.CELLS
    assert analog.fine_bits(63, code_map.FINE_TOP) == [1] * code_map.FINE_LINES
    assert analog.fine_bits(62, code_map.FINE_TOP)[code_map.BINARY_BITS:] == [1] * 7 + [0] * 8


# grouped array

BAND_DAC = (analog.ROOT / "circuits" / "band_dac.spice").read_text()


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(BAND_DAC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return path


def instance(lines, name):
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_groups_follow_runs_of_one_waveform():
    keys = [1] * 10 + [(0, 1)] * 3 + [0] * 491
    groups = analog.array_groups(keys)
    assert [(group.line, len(group.cells)) for group in groups] == [
        ("cells0to9", 10), ("cells10to12", 3), ("cells13to503", 491)]
    alone = analog.array_groups(keys, alone=(9, 10))
    assert [group.line for group in alone] == ["cells0to8", "cell9", "cell10", "cells11to12", "cells13to503"]
    assert analog.array_groups([1] * 503 + [0])[-1] == analog.Group("cell503", (503,))


def test_groups_need_a_key_for_every_cell():
    with pytest.raises(ValueError, match="one key for each"):
        analog.array_groups([1] * 503)
    with pytest.raises(ValueError, match="no array cell"):
        analog.array_groups([1] * 504, alone=(504,))


def test_grouped_dac_keeps_the_shared_devices_and_sums_the_cells():
    groups = analog.array_groups([1] * 158 + [(0, 1)] + [0] * 345)
    text = analog.grouped_dac(groups, BAND_DAC)
    lines = text.splitlines()
    assert lines[0] == ".subckt band_dac_grouped cells0to157 cell158 cells159to503 nbias iband vdd vss"
    assert lines[-1] == ".ends band_dac_grouped"
    full = analog.read_subcircuit(BAND_DAC, "band_dac")[1]
    shared = [line for line in full if not line.startswith("Xcell")]
    assert len(shared) == 13 and all(line in lines for line in shared)
    assert instance(lines, "Xcells0to157") == "Xcells0to157 cells0to157 nbias iband dump vdd vss band_dac_cell m=158"
    assert instance(lines, "Xcell158") == "Xcell158 cell158 nbias iband dump vdd vss band_dac_cell"
    assert instance(lines, "Xcells159to503").endswith(" m=345")
    assert len(lines) == len(shared) + 3 + 2


def test_grouped_dac_follows_a_change_to_the_netlist():
    changed = BAND_DAC.replace("nfet_03v3_nvt w=10 ", "nfet_03v3_nvt w=12 ")
    assert changed != BAND_DAC
    groups = analog.array_groups([1] * 100 + [0] * 404)
    assert "Xfollow vdd sensedump dump vss sky130_fd_pr__nfet_03v3_nvt w=12 " in analog.grouped_dac(groups, changed)


def test_grouped_dac_refuses_cells_that_differ_or_are_missing():
    groups = analog.array_groups([1] * 100 + [0] * 404)
    odd = BAND_DAC.replace("Xcell200 cell200 nbias iband dump ", "Xcell200 cell200 nbias iband spare ")
    with pytest.raises(ValueError, match="not wired alike"):
        analog.grouped_dac(groups, odd)
    flat = BAND_DAC.replace("Xcell7 cell7 nbias", "Xcell7 cell7 cell8 nbias")
    with pytest.raises(ValueError, match="only line"):
        analog.grouped_dac(groups, flat)
    ammeter = BAND_DAC.replace("Xsrc tail nbias", "vsense tail sensed 0\nXsrc sensed nbias")
    with pytest.raises(ValueError, match="vsense does not take m"):
        analog.grouped_dac(groups, ammeter)
    with pytest.raises(ValueError, match="every array cell"):
        analog.grouped_dac(groups[:1], BAND_DAC)
    with pytest.raises(ValueError, match="no complete subcircuit band_dac"):
        analog.grouped_dac(groups, BAND_DAC.replace(".ends band_dac\n", ""))


def test_grouped_top_changes_only_the_array():
    groups = analog.array_groups([1] * 100 + [0] * 404)
    text = analog.grouped_top(groups, netlist_text=BAND_DAC)
    ports, body = analog.read_subcircuit(text, "bugalo_analog_grouped")
    top_ports, top_body = analog.read_subcircuit((analog.ROOT / "circuits" / "bugalo_analog.spice").read_text(),
                                             "bugalo_analog")
    assert ports == ["ref", "cells0to99", "cells100to503"] + top_ports[1 + analog.CELLS:]
    assert [line for line in body if not line.startswith("xband_dac ")] == [
        line for line in top_body if not line.startswith("xband_dac ")]
    assert instance(body, "xband_dac") == ("xband_dac cells0to99 cells100to503 nbias iband supply ground "
                                           "band_dac_grouped")
    assert analog.read_subcircuit(text, "band_dac_grouped")[0][:2] == ["cells0to99", "cells100to503"]


def test_analog_top_scales_a_groups_driver(netlist):
    groups = analog.array_groups([1] * 100 + [(0, 1)] * 8 + [0] * 396)
    lines = analog.analog_top(driven=["cells100to107", "dco_en"], groups=groups)
    assert "xout_cells100to107 cells100to107_a 0 0 vpwr vpwr cells100to107 sky130_fd_sc_hd__inv_1_m8" in lines
    assert ".subckt sky130_fd_sc_hd__inv_1_m8 A VGND VNB VPB VPWR Y" in lines
    assert "xout_dco_en dco_en_a 0 0 vpwr vpwr dco_en sky130_fd_sc_hd__inv_1" in lines
    assert lines[-2].startswith("xanalog ref cells0to99 cells100to107 cells108to503 fine0 ")
    assert lines[-2].endswith(" bugalo_analog_grouped")
    drivers = [line for line in analog.analog_top(groups=groups) if line.startswith("xout_")]
    assert len(drivers) == 3 + analog.FINE_BITS + 6


def test_dco_deck_groups_the_array_by_schedule(netlist):
    schedule = [(40e-9, 0, code_map.FINE_TOP), (62e-9, 1, 0), (84e-9, 1, code_map.FINE_TOP)]
    lines = analog.dco_deck(0, 0, schedule=schedule).splitlines()
    sources = [line.split()[0] for line in lines if line.startswith("vcell")]
    assert sources == ["vcells0to7", "vcells8to14", "vcells15to22", "vcells23to503"]
    assert instance(lines, "vcells8to14").count("n {vdd*") == 6
    assert instance(lines, "vcells23to503") == "vcells23to503 cells23to503 0 {vdd*0}"
    assert instance(lines, "Xcells8to14").endswith(" band_dac_cell m=7")
    assert ".save " + " ".join(analog.DCO_VECTORS) in lines
    assert lines[lines.index(".save " + " ".join(analog.DCO_VECTORS)) + 1].startswith(".tran")

    full = analog.dco_deck(0, 0, schedule=schedule, grouped=False).splitlines()
    assert len([line for line in full if line.startswith("vcell")]) == analog.CELLS
    assert instance(full, "vcell9") == instance(lines, "vcells8to14").replace("cells8to14", "cell9")
    assert not any("band_dac_grouped" in line for line in full)


def test_dco_step_moves_one_cell_alone(netlist):
    band, fine = 19, 428
    top = analog.array_index(band, fine)
    lines = analog.dco_deck(band, fine, step=(band, fine + code_map.CELL_CODE, 45e-9)).splitlines()
    assert [line.split()[0] for line in lines if line.startswith("vcell")] == [
        f"vcells0to{top - 1}", f"vcell{top}", f"vcells{top + 1}to503"]
    assert instance(lines, f"vcell{top}") == (f"vcell{top} cell{top} 0 "
                                              "pwl(0 {vdd*0} 45.000n {vdd*0} 45.050n {vdd*1})")


def test_pins_top_puts_the_ck_pins_in_place_of_the_divider_and_prescaler():
    text = analog.pins_top()
    ports, body = analog.read_subcircuit(text, "bugalo_analog_pins")
    top_ports, top_body = analog.read_subcircuit((analog.ROOT / "circuits" / "bugalo_analog.spice").read_text(),
                                                 "bugalo_analog")
    assert ports == top_ports
    assert not any(line.split()[-1] in ("divider", "prescaler") for line in body)
    assert [line for line in top_body if line.split()[-1] not in ("divider", "prescaler")] == body[:len(top_body) - 2]
    assert "cck_div_pins ck_div ground 46.7f" in body and "cck_pre_pins ck_pre ground 45.2f" in body
    assert "vfb_pins fb ground 0" in body and not any(line.split()[1] == "ck" for line in body[len(top_body) - 2:])
    assert [line for line in body if line.startswith("vph")] == [f"vph{index}_pins ph{index} ground 0"
                                                                  for index in range(8)]


def test_pins_top_refuses_a_top_without_both_blocks():
    text = (analog.ROOT / "circuits" / "bugalo_analog.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xprescaler"))
    with pytest.raises(ValueError, match="one divider and one prescaler"):
        analog.pins_top(without)


@pytest.mark.parametrize("block, tap", [("xdivider", "ck_div"), ("xprescaler", "ck_pre")])
def test_pins_top_refuses_a_block_off_its_own_tap(block, tap):
    text = (analog.ROOT / "circuits" / "bugalo_analog.spice").read_text()
    moved = "\n".join(line.replace(f"{block} {tap} ", f"{block} ck ") for line in text.splitlines())
    assert moved != text
    with pytest.raises(ValueError, match=f"clocked from ck, not {tap}"):
        analog.pins_top(moved)


def test_analog_top_puts_each_clock_load_on_its_own_tap():
    _, body = analog.read_subcircuit((analog.ROOT / "circuits" / "bugalo_analog.spice").read_text(), "bugalo_analog")
    ports, _ = analog.read_subcircuit((analog.ROOT / "circuits" / "dco_core.spice").read_text(), "dco_core")
    assert ports == [f"fine{index}" for index in range(code_map.FINE_LINES)] + [
        "iband", "nbias", "en", "ck", "ck_div", "ck_pre", "vdd", "vss"]
    clocks = {analog.instance_nodes(line.split())[-1]: analog.instance_nodes(line.split())[0] for line in body
              if line[0] in "xX" and analog.instance_nodes(line.split())[-1] in ("divider", "prescaler",
                                                                                "clock_buffer")}
    assert clocks == {"divider": "ck_div", "prescaler": "ck_pre", "clock_buffer": "ck"}
    core = next(analog.instance_nodes(line.split()) for line in body if line.startswith("xdco_core"))
    assert core[code_map.FINE_LINES + 3:code_map.FINE_LINES + 6] == ["ck", "ck_div", "ck_pre"]


def test_dco_deck_pins_form_groups_the_pins_top(netlist):
    lines = analog.dco_deck(19, 428, loads="pins").splitlines()
    assert lines[lines.index(".ends bugalo_analog_pins_grouped") - 1].startswith("vph7_pins ")
    assert instance(lines, "xanalog").endswith(" bugalo_analog_pins_grouped")
    assert not any(line.startswith("xin_ph") for line in lines)
    assert "xin_dec dec 0 0 vpwr vpwr dec_cell sky130_fd_sc_hd__inv_1" in lines
    blocks = analog.dco_deck(19, 428).splitlines()
    assert instance(blocks, "xanalog").endswith(" bugalo_analog_grouped")
    assert sum(line.startswith("xin_ph") for line in blocks) == 8
    assert spice.deck_kind("\n".join(lines)) == "grouped top"
    full = analog.dco_deck(19, 428, grouped=False, loads="pins").splitlines()
    assert ".subckt bugalo_analog_pins " in "\n".join(full) and instance(full, "xanalog").endswith(
        " bugalo_analog_pins")
    with pytest.raises(ValueError):
        analog.dco_deck(19, 428, loads="wires")


def measured(points):
    return {point: (frequency, 1.0) for point, frequency in points.items()}


def test_table_interpolates_and_merges_equal_codes():
    # band 10 fine BAND_CODE + 256 is band 11 fine 256, so the two merge to 0.91
    table = dco_bench.Table(measured({(10, 0): 0.8, (10, code_map.BAND_CODE + 256): 0.9, (11, 256): 0.92,
                                      (12, 0): 1.0}))
    assert table.frequency(10, (code_map.BAND_CODE + 256) // 2) == pytest.approx(0.855)
    assert table.frequency(11, 256) == pytest.approx(0.91)
    assert table.band_for(0.95) == 10


def test_table_rejects_a_frequency_that_falls_with_code():
    with pytest.raises(spice.SimulationError, match="monotonic"):
        dco_bench.Table(measured({(0, 0): 0.5, (1, 0): 0.4}))


@pytest.mark.parametrize("order", [(0, 19), (19, 0)])
def test_overlap_reports_the_smallest_pair_in_either_order(order):
    points = {
        (0, 0): 0.40, (0, code_map.FINE_TOP): 0.50, (1, 0): 0.45, (1, code_map.FINE_TOP): 0.55,
        (19, 0): 1.00, (19, code_map.FINE_TOP): 1.10, (20, 0): 1.09, (20, code_map.FINE_TOP): 1.19,
    }
    bands = tuple(band for first in order for band in (first, first + 1))
    # 0 and 1 overlap by half a band, 19 and 20 by a tenth
    assert dco_bench.overlap_pct(measured(points), bands) == pytest.approx(10.0)


def pwl_points(text):
    numbers = re.findall(r"([-0-9.]+)p ([0-9.]+)", text)
    return np.array([[float(time) * 1e-12, float(level)] for time, level in numbers])


def test_reference_steps_late_after_release():
    text = loop_bench.reference_pwl(200e-9, [(51e-9, 300e-12)], 1.8)
    points = pwl_points(text)
    assert np.all(np.diff(points[:, 0]) > 0)
    rising = points[(points[:, 1] == 0) & (np.roll(points[:, 1], -1) == 1.8)][:, 0]
    period = np.diff(rising)
    assert period[:5] == pytest.approx([10e-9] * 5)
    step = np.argmax(np.abs(period - 10e-9) > 1e-12)
    assert period[step] == pytest.approx(10.3e-9)
    assert rising[step + 1] > 51e-9
    assert period[step + 1:] == pytest.approx([10e-9] * (period.size - step - 1))


def test_reference_takes_each_step_once():
    text = loop_bench.reference_pwl(300e-9, [(51e-9, 300e-12), (151e-9, -200e-12)], 1.8)
    points = pwl_points(text)
    rising = points[(points[:, 1] == 0) & (np.roll(points[:, 1], -1) == 1.8)][:, 0]
    offset = rising - (np.arange(rising.size) * 10e-9 + 1e-9)
    assert offset[5] == pytest.approx(0, abs=1e-13)
    assert offset[6] == pytest.approx(300e-12)
    assert offset[15] == pytest.approx(300e-12)
    assert offset[16] == pytest.approx(100e-12)
    assert offset[-1] == pytest.approx(100e-12)


# memory claims

def order_of_two(claim):
    """Order in which two threads enter and leave the same claim, the second asking once the first holds it."""
    import threading
    order = []
    first_in = threading.Event()

    def first():
        with claim():
            order.append("first in")
            first_in.set()
            threading.Event().wait(0.3)
            order.append("first out")

    def second():
        first_in.wait()
        with claim():
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return order


def write_claims(folder, holders, waiting):
    import json
    (folder / "claims.json").write_text(json.dumps(holders))
    (folder / "waiting.json").write_text(json.dumps(waiting))


def test_memory_claim_waits_for_room(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    order = order_of_two(lambda: spice.memory_claim(1.0, budget=1.5, wait=0.01))
    assert order == ["first in", "first out", "second in"]


def test_memory_claim_alone_may_exceed_the_budget(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    with spice.memory_claim(5.0, budget=1.0, wait=0.01):
        pass


def test_memory_claim_gives_up_after_its_tries(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    with spice.memory_claim(1.0, budget=1.5, wait=0.01):
        with pytest.raises(spice.SimulationError, match="after 3 tries"):
            with spice.memory_claim(1.0, budget=1.5, tries=3, wait=0.01):
                pass


def test_priority_claim_goes_before_a_waiting_plain_claim(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    order = []
    holder_in = threading.Event()
    priority_waiting = threading.Event()
    release = threading.Event()

    def holder():
        with spice.memory_claim(1.0, budget=1.5, wait=0.01):
            holder_in.set()
            release.wait(5)
        order.append("holder out")

    def plain():
        priority_waiting.wait(5)
        with spice.memory_claim(1.0, budget=1.5, wait=0.01, priority=False):
            order.append("plain in")

    def urgent():
        holder_in.wait(5)
        with spice.memory_claim(1.0, budget=1.5, wait=0.01, priority=True):
            order.append("priority in")
            threading.Event().wait(0.2)
        order.append("priority out")

    threads = [threading.Thread(target=job) for job in (holder, plain, urgent)]
    for thread in threads:
        thread.start()
    holder_in.wait(5)
    # the priority claim registers while it waits
    for _ in range(500):
        if "token" in (tmp_path / "waiting.json").read_text() if (tmp_path / "waiting.json").is_file() else False:
            break
        threading.Event().wait(0.01)
    priority_waiting.set()
    threading.Event().wait(0.2)
    release.set()
    for thread in threads:
        thread.join()
    assert order.index("priority in") < order.index("plain in")
    assert order.index("priority out") < order.index("plain in")
    assert (tmp_path / "waiting.json").read_text() == "[]"


def test_plain_claim_goes_ahead_when_no_priority_waits(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    with spice.memory_claim(1.0, budget=1.5, wait=0.01, priority=True):
        with spice.memory_claim(0.4, budget=1.5, tries=3, wait=0.01, priority=False):
            pass


def test_plain_claim_takes_only_the_room_priority_cannot_use(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    # five priority runs of 3.5 GB hold 17.5 of 20.4 GB, one more waits
    holders = [{"pid": 1, "token": f"run{index}", "gb": 3.5, "priority": True} for index in range(5)]
    write_claims(tmp_path, holders, [{"pid": 1, "token": "loop", "gb": 3.5}])
    with spice.memory_claim(2.5, budget=20.4, tries=2, wait=0.01, priority=False):
        pass
    with pytest.raises(spice.SimulationError, match="after 2 tries"):
        with spice.memory_claim(3.0, budget=20.4, tries=2, wait=0.01, priority=False):
            pass
    # with the waiter gone the same claim waits only for the budget
    (tmp_path / "waiting.json").write_text("[]")
    with pytest.raises(spice.SimulationError, match="after 2 tries"):
        with spice.memory_claim(3.5, budget=20.4, tries=2, wait=0.01, priority=False):
            pass
    with spice.memory_claim(2.9, budget=20.4, tries=2, wait=0.01, priority=False):
        pass


def test_claim_waits_for_a_core(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    order = order_of_two(lambda: spice.memory_claim(0.1, budget=100, wait=0.01, cores=1))
    assert order == ["first in", "first out", "second in"]
    # two cores take both at once
    with spice.memory_claim(0.1, budget=100, wait=0.01, cores=2):
        with spice.memory_claim(0.1, budget=100, tries=2, wait=0.01, cores=2):
            pass


def test_plain_claim_leaves_a_core_for_each_waiting_priority_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    holders = [{"pid": 1, "token": f"run{index}", "gb": 0.5, "priority": False} for index in range(2)]
    write_claims(tmp_path, holders, [{"pid": 1, "token": "loop", "gb": 60}])
    with spice.memory_claim(0.5, budget=100, tries=2, wait=0.01, priority=False, cores=4):
        pass
    with pytest.raises(spice.SimulationError, match="after 2 tries"):
        with spice.memory_claim(0.5, budget=100, tries=2, wait=0.01, priority=False, cores=3):
            pass
    # the priority run itself takes the last core
    with spice.memory_claim(0.5, budget=100, tries=2, wait=0.01, priority=True, cores=3):
        pass


def test_machine_cores_from_the_affinity_or_the_setting(monkeypatch):
    monkeypatch.delenv("BUGALO_CORES", raising=False)
    assert spice.machine_cores() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("BUGALO_CORES", "3")
    assert spice.machine_cores() == 3
    monkeypatch.setenv("BUGALO_CORES", "0")
    assert spice.machine_cores() == 1


def test_dead_claims_are_dropped(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CLAIMS", tmp_path)
    (tmp_path / "claims.json").write_text('[{"pid": 999999999, "token": "gone", "gb": 100}]')
    with spice.memory_claim(1.0, budget=1.5, tries=2, wait=0.01):
        pass


def test_array_decks_claim_more():
    assert spice.deck_memory_gb("xanalog ref cell0 bugalo_analog\n") > spice.deck_memory_gb("xdetector ref fb dec vpwr 0 detector\n")


DRIVER = "xout_cell0 cell0_a 0 0 vpwr vpwr cell0 sky130_fd_sc_hd__inv_1\n"


@pytest.mark.parametrize("deck, kind, claim", [
    ("xanalog ref cells0to99 cells100to503 vpwr 0 bugalo_analog_grouped\n", "grouped top", 0.6),
    ("xanalog ref cells0to503 vpwr 0\n+ bugalo_analog_split_grouped\n", "grouped top", 0.6),
    ("xanalog ref cell0 vpwr 0 bugalo_analog\n", "full top, lines from sources", 2.6),
    (DRIVER + ".save v(fb)\nxanalog ref cell0 vpwr 0 bugalo_analog_split\n", "full top, lines through kit drivers",
     3.35),
    (DRIVER + "xanalog ref cell0 vpwr 0 bugalo_analog\n", "full top, lines through kit drivers, every vector", 5.75),
    ("xband_dac cells0to7 cells8to503 nbias iband vpwr 0 band_dac_grouped\n", "grouped band_dac alone", 0.25),
    ("xband_dac cell0 cell1 nbias iband vpwr 0 band_dac\n", "band_dac alone", 2.45),
    ("* no bugalo_analog here\nxdetector ref fb dec vpwr 0 detector\n", "light", 0.5),
])
def test_deck_kinds_claim_their_measured_peak_with_a_margin(deck, kind, claim):
    assert spice.deck_kind(deck) == kind
    assert spice.deck_memory_gb(deck) == pytest.approx(claim)
    if kind != "light":
        # the claim is rounded up to 0.05 GB
        assert spice.MEASURED_GB[kind] * 1.1 <= claim < spice.MEASURED_GB[kind] * 1.1 + 0.05


def test_grouped_decks_claim_less_than_a_quarter_of_the_full_ones(netlist):
    grouped = spice.deck_memory_gb(analog.dco_deck(19, 428))
    full = spice.deck_memory_gb(analog.dco_deck(19, 428, grouped=False))
    assert grouped < full / 4


BUSY_CHILD = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def test_cpu_seconds_count_a_waited_child():
    import subprocess
    import sys
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", BUSY_CHILD.format(seconds=0.6)], check=True)
    spent = spice.cpu_seconds() - before
    # the child burns 0.6 CPU-seconds by construction, on any machine
    assert spent >= 0.6


def test_bench_main_prints_cpu_seconds_on_success_and_failure(capsys):
    assert spice.bench_main("test", lambda: 0) == 0
    assert re.search(r"^cpu_s = \d+\.\d$", capsys.readouterr().out, re.MULTILINE)

    def fails():
        raise spice.SimulationError("no such deck")

    assert spice.bench_main("test", fails) == 1
    captured = capsys.readouterr()
    assert "test bench: no such deck" in captured.err
    assert re.search(r"^cpu_s = \d+\.\d$", captured.out, re.MULTILINE)


def test_bench_main_lets_other_errors_through():
    def broken():
        raise KeyError("figure")

    with pytest.raises(KeyError):
        spice.bench_main("test", broken)


# grouped transistor run

# fine codes and kp as at 512 codes a band, scaled to the map, so the same cells are reached
SCALE = code_map.BAND_CODE // 512
PRESETS = {"cal_band": 19, "cal_fine": 428 * SCALE, "cal_kp": 20 * SCALE, "release_cycle": 6}


def test_reached_cells_span_the_loops_reach_and_one_held_cell_each_side():
    # band and fine make 10156 SCALE codes and the reach is (10 + 4) 20 SCALE codes, so cells
    # 154 to 162 can move
    assert loop_bench.reached_cells(PRESETS, 10) == (range(153, 164), ["cell153", "cell163"])
    assert loop_bench.reached_cells(PRESETS, 0) == (range(156, 160), ["cell156", "cell159"])
    wide = dict(PRESETS, cal_kp=2 * PRESETS["cal_kp"])
    assert len(loop_bench.reached_cells(wide, 10)[0]) > len(loop_bench.reached_cells(PRESETS, 10)[0])


def test_reached_cells_stop_at_the_array_ends():
    assert loop_bench.reached_cells(dict(PRESETS, cal_band=0, cal_fine=10), 10) == (range(0, 5), ["cell4"])
    assert loop_bench.reached_cells(dict(PRESETS, cal_band=62, cal_fine=600 * SCALE), 10) == (
        range(500, 504), ["cell500"])
    # the reach lies in dco_core's cells, which always keep their own lines
    assert loop_bench.reached_cells(dict(PRESETS, cal_band=63, cal_fine=1000 * SCALE), 10) == (range(514, 504), [])
    groups, held, outer = loop_bench.transistor_groups(dict(PRESETS, cal_band=63, cal_fine=1000 * SCALE), 10)
    assert [(group.line, len(group.cells)) for group in held] == [("cells0to503", analog.CELLS)]


def test_transistor_groups_hold_the_rest_at_their_preset_levels():
    groups, held, outer = loop_bench.transistor_groups(PRESETS, 10)
    assert [(group.line, len(group.cells)) for group in held] == [("cells0to152", 153), ("cells164to503", 340)]
    assert outer == ["cell153", "cell163"]
    assert sum(len(group.cells) for group in groups) == analog.CELLS


def test_loop_deck_grouped_ties_held_lines_and_keeps_the_rest(netlist):
    release = 1e-9 + PRESETS["release_cycle"] * 10e-9
    full = loop_bench.loop_deck(PRESETS, 1.8, release, release + 100e-9, 100e-12, grouped=False).splitlines()
    lines = loop_bench.loop_deck(PRESETS, 1.8, release, release + 100e-9, 100e-12).splitlines()
    assert spice.deck_kind("\n".join(full)) == "full top, lines through kit drivers"
    assert spice.deck_memory_gb("\n".join(lines)) == loop_bench.TRANSISTOR_GB == pytest.approx(0.6)
    assert instance(lines, "vcells0to152_a") == "vcells0to152_a cells0to152_a 0 0"
    assert instance(lines, "vcells164to503_a") == "vcells164to503_a cells164to503_a 0 1.8"
    assert instance(lines, "xout_cells164to503").endswith(" sky130_fd_sc_hd__inv_1_m340")
    assert instance(lines, "xout_cell158") == instance(full, "xout_cell158")
    assert instance(lines, "acomplement_cell158") == instance(full, "acomplement_cell158")
    assert not any(line.startswith(("acomplement_cell10 ", "acomplement_cell200 ")) for line in lines)
    assert "if vecmin(v(cell153)) lt 1.62" in lines and "if vecmax(v(cell163)) gt 0.18" in lines
    # the drivers' bridges are chunked, so their rows shift
    def unchanged(deck):
        return [line for line in deck if "cell" not in line and not line.startswith(("+", "adrive", ".save"))]
    assert set(unchanged(full)) <= set(unchanged(lines))


@pytest.mark.parametrize("moved, message", [(None, None), ("cell153", "cell153 left its preset level"),
                                            ("cell163", "cell163 left its preset level")])
def test_held_check_fails_a_run_whose_outer_line_moved(tmp_path, moved, message):
    high = "1.8" if moved != "cell153" else "pwl(0 1.8 5n 1.8 5.1n 0)"
    low = "0" if moved != "cell163" else "pwl(0 0 5n 0 5.1n 1.0)"
    deck = "\n".join(["held lines", f"vhigh cell153 0 {high}", f"vlow cell163 0 {low}", "rhigh cell153 0 1k",
                      "rlow cell163 0 1k", ".tran 0.1n 10n", ".control", "run",
                      *loop_bench.held_check({"cell153": 1, "cell163": 0}, 1.8), ".endc", ".end"]) + "\n"
    if message is None:
        spice.run(deck, tmp_path / "held")
    else:
        with pytest.raises(spice.SimulationError, match=message):
            spice.run(deck, tmp_path / "held")


def test_staircases_take_one_window_a_group_or_one_for_all(tmp_path, monkeypatch):
    held = {}

    def stand_in(codes, folder, dwell, measure_last, pattern, loads):
        held[codes[0]] = (dwell, measure_last, folder.name, loads)
        return {code: {"frequency_ghz": 1.0, "power_mw": 8.0} for code in codes}

    monkeypatch.setattr(analog, "dco_staircase", stand_in)
    groups = [[(18, 256)], [(19, 512)]]
    measured = dco_bench.staircases(groups, tmp_path, dwell=[20e-9, 25e-9], measure_last=[12e-9, 15e-9])
    assert measured == {(18, 256): (1.0, 8.0), (19, 512): (1.0, 8.0)}
    assert held == {(18, 256): (20e-9, 12e-9, "staircase0", "blocks"),
                    (19, 512): (25e-9, 15e-9, "staircase1", "blocks")}
    dco_bench.staircases(groups, tmp_path, dwell=20e-9, loads="pins")
    assert held[(18, 256)][3] == "pins"

    dco_bench.staircases(groups, tmp_path, dwell=22e-9, measure_last=12e-9)
    assert held[(19, 512)][:2] == (22e-9, 12e-9)

    with pytest.raises(ValueError, match="3 times for 2 staircase groups"):
        dco_bench.staircases(groups, tmp_path, dwell=[1e-9, 2e-9, 3e-9])


def test_benches_run_numpy_on_one_thread():
    environment = {key: value for key, value in os.environ.items() if not key.endswith("_NUM_THREADS")}
    threads = subprocess.run([sys.executable, "-c", "import bugalo, numpy, os; print(len(os.listdir('/proc/self/task')))"],
                             env=environment, capture_output=True, text=True, check=True).stdout
    assert threads.strip() == "1"


def test_scaled_kit_cell_puts_m_on_every_device_line(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt kit_inv A VGND VNB VPB VPWR Y\n"
                       "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                       "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt\n+ w=1e+06u l=150000u\n.ends\n"
                       ".subckt kit_bad A Y\nX0 A Y n m=2\n.ends\n.subckt kit_source A Y\nV0 A Y 0\n.ends\n")
    assert analog.scaled_kit_cell("kit_inv", 3, library) == [
        ".subckt kit_inv_m3 A VGND VNB VPB VPWR Y",
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=3",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=3",
        ".ends kit_inv_m3"]
    for name in ("kit_bad", "kit_source"):
        with pytest.raises(ValueError, match="cannot be scaled"):
            analog.scaled_kit_cell(name, 3, library)
    with pytest.raises(ValueError, match="no complete subcircuit"):
        analog.scaled_kit_cell("kit_none", 3, library)


def test_grouped_instances_carry_their_size_in_ngspice(tmp_path):
    """A scaled kit driver and a band_dac_cell instance with m draw that many cells' current."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = [
        "grouped instances against single ones",
        f".lib {kit} tt",
        f".include {analog.KIT_CELLS}",
        f".include {analog.ROOT / 'circuits' / 'band_dac.spice'}",
        *analog.scaled_kit_cell(analog.KIT_INVERTER, 4),
        "vpwr vpwr 0 1.8",
        "vlow low 0 0",
        "vone one 0 1.2",
        "vfour four 0 1.2",
        f"xone low 0 0 vpwr vpwr one {analog.KIT_INVERTER}",
        f"xfour low 0 0 vpwr vpwr four {analog.KIT_INVERTER}_m4",
        "vnbias nbias 0 0.7",
        "vsingle single 0 1.2",
        "vgroup group 0 1.2",
        "vdump dump 0 1.2",
        "xsingle vpwr nbias single dump vpwr 0 band_dac_cell",
        "xgroup vpwr nbias group dump vpwr 0 band_dac_cell m=4",
        ".control",
        "op",
        "let driver = i(vfour) / i(vone)",
        "let cell = i(vgroup) / i(vsingle)",
        "print driver cell",
        ".endc",
        ".end",
    ]
    values, _ = spice.run("\n".join(deck) + "\n", tmp_path / "groups")
    assert values["driver"] == pytest.approx(4, rel=1e-6)
    assert values["cell"] == pytest.approx(4, rel=1e-6)
