import numpy as np
import pytest

from bugalo import code_map, crossings, equivalence, spice


def test_corners_come_from_the_limits_file():
    corners = equivalence.corners()
    assert sorted(corners) == ["ff", "ss", "tt"]
    assert (corners["tt"].vdd, corners["tt"].temp, corners["tt"].res) == (1.8, 27.0, "typical")
    assert (corners["ss"].process, corners["ss"].vdd, corners["ss"].temp, corners["ss"].cap) == ("ss", 1.71, 105.0,
                                                                                               "high")


def test_typical_header_uses_the_kits_nom_parameters(tmp_path):
    kit = tmp_path / "kit"
    names = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    for name in names:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("")
    text = crossings.header_text(equivalence.corners()["tt"], kit)
    assert [line for line in text.splitlines() if line.startswith(".include")] == [
        f".include {kit / name}" for name in names]
    assert ".param vdd=1.8" in text and ".temp 27" in text
    (kit / names[1]).unlink()
    with pytest.raises(spice.SimulationError, match="parameters_res_nom"):
        crossings.header_text(equivalence.corners()["tt"], kit)


@pytest.mark.parametrize("full, grouped, limit, verdict", [
    (1.0, 1.00004, 0.005, "pass"),
    (1.0, 1.00006, 0.005, "miss"),
    (1.00006, 1.0, 0.005, "miss"),
    (1.0, 1.2, None, "recorded"),
    (None, 1.0, 0.005, "miss"),
])
def test_rows_judge_the_difference_in_either_direction(full, grouped, limit, verdict):
    difference = None if full is None else equivalence.percent(full, grouped)
    assert equivalence.row("case", "frequency", full, grouped, "%", difference, limit)["verdict"] == verdict


def test_dco_rows_give_the_sign_and_size_of_each_difference():
    full = {"frequency_ghz": 1.0, "nbias": 0.677, "iband": 0.578, "power_mw": 8.0}
    grouped = {"frequency_ghz": 1.0002, "nbias": 0.677004, "iband": 0.577990, "power_mw": 8.0}
    rows = {item["figure"]: item for item in equivalence.dco_rows("tt", full, grouped)}
    assert rows["frequency (GHz)"]["difference"] == "+0.02 %"
    assert rows["frequency (GHz)"]["verdict"] == "miss"
    assert rows["nbias (V)"]["difference"] == "+4 µV" and rows["nbias (V)"]["verdict"] == "pass"
    assert rows["iband (V)"]["difference"] == "-10 µV" and rows["iband (V)"]["verdict"] == "miss"


def transistor(edges, preset=1.0):
    return {"preset_ghz": preset, "fb_edges": edges, "preset_nbias": 0.6, "preset_iband": 0.5,
            "preset_error_pct": 0.0, "first_edge_ps": 190.0, "transistor_correction_ps": 42.0,
            "transistor_count_errors": 0}


def test_transistor_rows_compare_each_edge_and_miss_a_lost_one():
    edges = [51e-9, 61e-9, 71e-9, 81e-9, 91e-9]
    late = edges[:3] + [81e-9 + 0.6e-12, 91e-9]
    rows = equivalence.transistor_rows("tt", transistor(edges), transistor(late))
    verdicts = [item["verdict"] for item in rows if item["figure"].startswith("fb edge")]
    assert verdicts == ["pass", "pass", "pass", "miss", "pass"]
    rows = equivalence.transistor_rows("tt", transistor(edges), transistor(edges[:4]))
    assert [item["verdict"] for item in rows if item["figure"].startswith("fb edge")][-1] == "miss"


def dac_tail(nbias, tau=150e-9):
    time = np.linspace(0, 100e-9, 11)
    return {"initial_a": 440e-6, "final_a": 455e-6, "tau": tau, "fraction": -0.026, "time": time.tolist(),
            "nbias": (0.677 + nbias * time / 100e-9).tolist()}


def test_dac_rows_take_the_worst_nbias_difference_over_the_record():
    rows = equivalence.dac_rows("tt", {"fine512": dac_tail(0.0)}, {"fine512": dac_tail(4e-6, tau=153e-9)})
    found = {item["figure"]: item for item in rows}
    assert found["nbias over the record, worst"]["difference"] == "+4 µV"
    assert found["nbias over the record, worst"]["verdict"] == "pass"
    assert found["tail time constant (ns)"]["verdict"] == "miss"
    rows = equivalence.dac_rows("tt", {"fine512": dac_tail(0.0)}, {"fine512": dac_tail(-6e-6)})
    assert {item["figure"]: item for item in rows}["nbias over the record, worst"]["verdict"] == "miss"


def test_a_deck_that_failed_is_listed_as_not_run():
    outcomes = {("dac steps", "tt", "full"): ({"fine512": dac_tail(0.0)}, {}),
                ("dac steps", "tt", "grouped"): ValueError("no record")}
    sections, failed = equivalence.compared(outcomes)
    assert sections["dac"] == [] and [(case, corner) for case, corner, _ in failed] == [("dac steps", "tt")]


def test_inputs_digest_follows_the_included_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a x\nr1 x 0 1k\n.ends a\n")
    logic = tmp_path / "logic.so"
    logic.write_bytes(b"one")
    deck = f'title\n.include {netlist}\n.model logic d_cosim simulation="{logic}"\n.end\n'
    first = equivalence.inputs_digest(deck)
    assert equivalence.inputs_digest(deck) == first
    netlist.write_text(".subckt a x\nr1 x 0 2k\n.ends a\n")
    second = equivalence.inputs_digest(deck)
    assert second != first
    logic.write_bytes(b"two")
    assert equivalence.inputs_digest(deck) != second
    logic.unlink()
    with pytest.raises(FileNotFoundError):
        equivalence.inputs_digest(deck)


def test_page_gives_the_transistor_run_at_each_corner():
    presets = {corner: dict(preset, release_cycle=4) for corner, preset in equivalence.PRESETS.items()}
    edges = [1e-8, 2e-8, 3e-8, 4e-8, 5e-8]
    figures = {"preset_ghz": 1.0, "fb_edges": edges, "preset_nbias": 0.6, "preset_iband": 0.5,
               "preset_error_pct": 0.01, "first_edge_ps": 100.0, "transistor_correction_ps": 40.0,
               "transistor_count_errors": 0}
    usage = {"cpu_s": 1300.0, "wall_s": 1400.0, "peak_gb": 3.02, "claim_gb": 3.35, "kind": "full top"}
    outcomes = {}
    for corner, preset in presets.items():
        case = equivalence.transistor_case(preset)
        outcomes[(case, corner, "full")] = (figures, usage)
        outcomes[(case, corner, "grouped")] = (dict(figures, preset_ghz=1.00001), dict(usage, held_cells=493))
    text = equivalence.page(presets, outcomes)
    assert "ss band 15, fine code 926, kp 29, release at reference cycle 4" in text
    assert "the reference 100 ps early from release" in text
    assert "took 1300 to 1300 CPU-seconds" in text
    assert "Every compared figure is within its bound." in text
    assert "ff, transistor run, band 7 fine 1158 kp 18" in equivalence.records(outcomes)
    outcomes[(equivalence.transistor_case(presets["ff"]), "ff", "grouped")] = ValueError("lost")
    assert "- ff, transistor run, band 7 fine 1158 kp 18: not run (lost)" in equivalence.page(
        presets, outcomes)


def ranked(change, where, corner="tt", verdict="pass"):
    return {"change": change, "where": where, "corner": corner, "group": "frequency (GHz)", "limit": "0.005 %",
            "difference": None if change is None else f"{change:+.3g} %", "verdict": verdict}


@pytest.mark.parametrize("first, second", [(0.002, -0.003), (-0.003, 0.002)])
def test_worst_takes_the_larger_difference_in_either_order(first, second):
    rows = [ranked(first, "first"), ranked(second, "second")]
    assert equivalence.worst(rows)["change"] == -0.003
    assert equivalence.worst(list(reversed(rows)))["change"] == -0.003


@pytest.mark.parametrize("lost", [None, float("nan")])
def test_worst_takes_a_lost_difference_before_any_measured_one(lost):
    assert equivalence.worst([ranked(0.004, "kept"), ranked(lost, "lost", verdict="miss")])["where"] == "lost"
    assert equivalence.worst([ranked(lost, "lost", verdict="miss"), ranked(0.004, "kept")])["where"] == "lost"
    with pytest.raises(ValueError):
        equivalence.worst([])


def summary_cells(rows, corners=("tt", "ss")):
    lines = equivalence.summary_table("dco deck", rows, list(corners))
    cells = [line.split("- ", 1)[1] if "- " in line else "" for line in lines[3:]]
    width = 3 + len(corners)
    return [cells[index:index + width] for index in range(0, len(cells), width)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_each_corners_worst_case_and_the_corners_that_miss(order):
    rows = [ranked(0.001, "band 19 fine 428"), ranked(-0.004, "band 63 fine 1023"),
            ranked(0.0061, "band 28 fine 739", corner="ss", verdict="miss"),
            ranked(0.0003, "band 0 fine 0", corner="ss")][::order]
    header, body = summary_cells(rows)
    assert header == ["Figure", "Bound", "tt", "ss", "Verdict"]
    assert body == ["frequency", "0.005 %", "-0.004 % (band 63 fine 1023)", "+0.0061 % (band 28 fine 739)",
                    "miss at ss"]


def test_summary_marks_a_corner_without_a_compared_pair():
    _, body = summary_cells([ranked(0.001, "band 19 fine 428")], corners=("tt", "ff"))
    assert body[3] == "not compared" and body[4] == "pass"
    assert equivalence.summary_table("dco deck", [], ["tt"]) == ["No pair of dco decks was compared."]


def dco_figures(frequency=1.0, **changes):
    return {"frequency_ghz": frequency, "nbias": 0.677, "iband": 0.578, "power_mw": 8.0, **changes}


def dco_outcomes(grouped_tt, grouped_ss):
    usage = {"cpu_s": 300.0, "wall_s": 310.0, "peak_gb": 1.1, "claim_gb": 1.4, "kind": "dco", "reused": False}
    return {("band 19 fine 428", "tt", "full"): (dco_figures(), usage),
            ("band 19 fine 428", "tt", "grouped"): (grouped_tt, usage),
            ("band 28 fine 739", "ss", "full"): (dco_figures(), usage),
            ("band 28 fine 739", "ss", "grouped"): (grouped_ss, usage)}


def test_page_summarises_synthetic_records_and_lists_each_miss(tmp_path):
    presets = {corner: dict(preset, release_cycle=4) for corner, preset in equivalence.PRESETS.items()}
    outcomes = dco_outcomes(dco_figures(1.00002, iband=0.578003), dco_figures(1.00008))
    text = equivalence.page(presets, outcomes, tmp_path / "records.rst")
    assert "   * - frequency\n     - 0.005 %\n     - +0.002 % (band 19 fine 428)\n     - +0.008 % (band 28 fine 739)\n" \
           "     - miss at ss\n" in text
    assert "   * - iband\n     - 5 µV\n     - +3 µV (band 19 fine 428)\n     - +0 µV (band 28 fine 739)\n" \
           "     - pass\n" in text
    misses = text.split("Misses\n------\n\n")[1].splitlines()
    assert misses == ["- ss, band 28 fine 739, frequency (GHz): 1.000000000 full and 1.000080000 grouped, "
                      "+0.008 % against 0.005 %"]
    assert f"to {tmp_path / 'records.rst'}, beside" in text and "build/ is not committed" in text
    # the page holds no per-deck rows; the records hold all of them
    assert "1.000020000" not in text
    records = equivalence.records(outcomes)
    assert "1.000020000" in records and "1.000080000" in records and "   * - tt, band 19 fine 428\n" in records


@pytest.mark.parametrize("grouped, message", [
    (dco_figures(nbias=None), "garbled"),
    ({key: value for key, value in dco_figures().items() if key != "nbias"}, "has no 'nbias'"),
    (dco_figures(frequency="1.0"), "garbled"),
])
def test_a_missing_or_garbled_record_is_not_compared_and_fails_the_page(grouped, message):
    presets = {corner: dict(preset, release_cycle=4) for corner, preset in equivalence.PRESETS.items()}
    outcomes = dco_outcomes(grouped, dco_figures())
    sections, failed = equivalence.compared(outcomes)
    assert [row["corner"] for row in sections["dco"]] == ["ss"] * 4
    assert [(case, corner) for case, corner, _ in failed] == [("band 19 fine 428", "tt")]
    assert message in str(failed[0][2]) and isinstance(failed[0][2], equivalence.RecordError)
    text = equivalence.page(presets, outcomes)
    assert "- tt, band 19 fine 428: not compared (the record of tt, band 19 fine 428" in text
    assert "Every compared figure" not in text
    assert "     - not compared\n" in text


def test_a_record_that_is_not_a_deck_outcome_is_not_compared():
    outcomes = dco_outcomes(dco_figures(), dco_figures())
    outcomes[("band 19 fine 428", "tt", "grouped")] = (None, {})
    _, failed = equivalence.compared(outcomes)
    assert isinstance(failed[0][2], equivalence.RecordError)


def test_main_writes_the_page_and_the_records_and_fails_on_a_missing_record(tmp_path, monkeypatch):
    presets = {corner: dict(preset, release_cycle=4) for corner, preset in equivalence.PRESETS.items()}
    outcomes = dco_outcomes({"frequency_ghz": 1.0}, dco_figures())
    monkeypatch.setattr(equivalence, "run_all", lambda *arguments: (presets, outcomes))
    folder, page = tmp_path / "run", tmp_path / "equivalence.rst"
    folder.mkdir()
    assert equivalence.main(["--folder", str(folder), "--page", str(page)]) == 1
    assert "- tt, band 19 fine 428: not compared (the record of tt, band 19 fine 428 has no 'nbias')" \
        in page.read_text()
    assert "   * - ss, band 28 fine 739\n     - frequency (GHz)\n" in (folder / "records.rst").read_text()
    outcomes[("band 19 fine 428", "tt", "grouped")] = (dco_figures(), outcomes[("band 19 fine 428", "tt", "full")][1])
    assert equivalence.main(["--folder", str(folder), "--page", str(page)]) == 0


def test_presets_and_codes_follow_the_code_map():
    # the loop bench's calibration at tt, inside the preset window
    assert equivalence.PRESETS["tt"] == {"cal_band": 11, "cal_fine": 1074, "cal_kp": 25}
    assert all(code_map.PRESET_LOW <= preset["cal_fine"] <= code_map.PRESET_HIGH
               and code_map.KP_MIN <= preset["cal_kp"] <= code_map.KP_MAX for preset in equivalence.PRESETS.values())
    assert equivalence.DCO_CODES[-1] == ("tt", code_map.TOP_BAND, code_map.FINE_TOP)
    # every array cell on with the binary cells full, then every band_dac cell but the last
    assert crossings.TOP_CODE == code_map.BASE_CODE + code_map.CELL_CODE * (code_map.ARRAY_CELLS + 1) - 1
    assert crossings.ARRAY_CODE == code_map.BASE_CODE + code_map.CELL_CODE * (code_map.DAC_CELLS - 1)
