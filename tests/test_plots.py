import json
import math
import struct

import numpy as np
import pytest

from bugalo import code_map, dco_bench, plots

TOP = code_map.TOP_BAND
FINE_TOP = code_map.FINE_TOP
# a line through every code, so the top band's interpolation has a known answer
BASE_GHZ = 0.4
SLOPE_GHZ = 4e-5


def line(band, fine):
    return BASE_GHZ + SLOPE_GHZ * (code_map.BAND_CODE * band + fine)


def write(folder, corner="tt", points=None):
    folder.mkdir(parents=True, exist_ok=True)
    if points is None:
        points = [{"band": band, "fine": fine, "frequency_ghz": line(band, fine)}
                  for band in dco_bench.EDGE_BANDS for fine in (0, FINE_TOP)]
    (folder / dco_bench.TUNING_RECORD).write_text(json.dumps({"corner": corner, "points": points}))
    return folder


def test_the_benchs_record_reads_back(tmp_path):
    measured = {(band, fine): (line(band, fine), 8.0) for band in dco_bench.EDGE_BANDS for fine in (FINE_TOP, 0)}
    dco_bench.write_tuning(tmp_path, "ss", measured)
    corner, found = plots.read_tuning(tmp_path)
    assert corner == "ss" and sorted(found) == list(dco_bench.EDGE_BANDS)
    assert found[TOP] == [(0, line(TOP, 0)), (FINE_TOP, line(TOP, FINE_TOP))]


@pytest.mark.parametrize("kp", [14, 37])
def test_usable_top_sits_at_the_upper_threshold_less_kp(tmp_path, kp):
    _, measured = plots.read_tuning(write(tmp_path))
    code, frequency = plots.usable_top(measured, kp)
    assert code == code_map.BAND_CODE * TOP + code_map.UPPER_THRESHOLD - kp
    assert frequency == pytest.approx(line(TOP, code_map.UPPER_THRESHOLD - kp), rel=1e-12)


def test_usable_top_reads_between_unequal_ends_in_either_order(tmp_path):
    ends = [{"band": TOP, "fine": FINE_TOP, "frequency_ghz": 1.6}, {"band": TOP, "fine": 0, "frequency_ghz": 1.5}]
    for points in (ends, ends[::-1]):
        _, measured = plots.read_tuning(write(tmp_path, points=points))
        _, frequency = plots.usable_top(measured, 20)
        assert frequency == pytest.approx(1.5 + 0.1 * (code_map.UPPER_THRESHOLD - 20) / FINE_TOP)


def test_tuning_curves_writes_a_small_png(tmp_path):
    folders = [write(tmp_path / corner, corner) for corner in ("tt", "ss", "ff")]
    output = tmp_path / "tuning.png"
    assert plots.main(["tuning", *map(str, folders), str(output), "--kp", "tt=20"]) == 0
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and struct.unpack(">II", header[16:24]) == (640, 400)


@pytest.mark.parametrize("text, message", [
    ("{", "garbled"),
    (json.dumps({"points": []}), "garbled"),
    (json.dumps({"corner": "tt", "points": [{"band": TOP, "fine": 0}]}), "garbled"),
    (json.dumps({"corner": "tt", "points": [{"band": TOP, "fine": 0, "frequency_ghz": "1.6"}]}), "garbled"),
    (json.dumps({"corner": "tt", "points": [{"band": TOP, "fine": 0, "frequency_ghz": float("nan")}]}), "garbled"),
    (json.dumps({"corner": "tt", "points": [{"band": TOP + 1, "fine": 0, "frequency_ghz": 1.6}]}), "garbled"),
    (json.dumps({"corner": "tt", "points": [{"band": TOP, "fine": 0, "frequency_ghz": 1.6}] * 2}), "twice"),
    (json.dumps({"corner": "", "points": [{"band": TOP, "fine": 0, "frequency_ghz": 1.6}]}), "no corner"),
    (json.dumps({"corner": "tt", "points": [{"band": TOP, "fine": 0, "frequency_ghz": 1.6}]}), "fewer than two"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    (tmp_path / dco_bench.TUNING_RECORD).write_text(text)
    with pytest.raises(ValueError, match=message):
        plots.read_tuning(tmp_path)


def test_a_missing_record_or_a_repeated_corner_fails_the_plot(tmp_path, capsys):
    output = tmp_path / "tuning.png"
    with pytest.raises(FileNotFoundError):
        plots.read_tuning(tmp_path / "nothing")
    assert plots.main(["tuning", str(write(tmp_path / "tt")), str(tmp_path / "nothing"), str(output)]) == 1
    assert "tuning.json is missing" in capsys.readouterr().err
    with pytest.raises(ValueError, match="repeat"):
        plots.tuning_curves([write(tmp_path / "a"), write(tmp_path / "b")], output)
    with pytest.raises(ValueError, match="no kp for tf"):
        plots.tuning_curves([write(tmp_path / "c", "tf")], output)
    assert not output.exists()


# model record

LOOP = {"detector_per_ps": 0.05, "step_ps": 10.0, "ki_shift": 30, "reference_hz": 100e6, "mirror_tau_s": 0.0,
        "decision_delay": 1, "line_delay": 0.0}


def model_record(path, **changes):
    record = {"noise": {"frequency_hz": 1e9, "groups": {"ring": {"h0": 2e-17, "hm1": 1e-12},
                                                        "mirror": {"h0": 1e-18, "hm1": 0.0}}},
              "loop": dict(LOOP),
              "jitter_transfer": {"frequency_hz": [1e6, 5e6, 20e6], "gain_db": {"5": [0.5, 3.0, -12.0],
                                                                               "50": [0.2, -2.0, -15.0]}}}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


def test_phase_noise_curves_from_the_model_record(tmp_path):
    frequency_hz, curves = plots.phase_noise_curves(json.loads(model_record(tmp_path / "model.json").read_text()),
                                                    [1e6])
    assert frequency_hz == 1e9 and set(curves) == {"ring", "mirror", "total"}
    # 1e18 (2e-17 + 1e-12 / 1e6) / (2 1e12)
    assert curves["ring"][0] == pytest.approx(10 * math.log10(1.05e-11), abs=1e-9)
    assert curves["total"][0] == pytest.approx(10 * math.log10(1.1e-11), abs=1e-9)


def test_predicted_transfer_of_a_proportional_loop():
    frequency = np.array([1e3, 10e6])
    # 0.5 z^-2 / (1 - z^-1) with the integral too slow to count
    z = np.exp(2j * np.pi * frequency * 10e-9)
    gain = 0.5 / z ** 2 / (1 - 1 / z)
    expected = 20 * np.log10(np.abs(gain / (1 + gain)))
    np.testing.assert_allclose(plots.predicted_transfer_db(LOOP, frequency), expected, atol=1e-3)
    # flat at 1 kHz and peaking at 10 MHz
    assert abs(expected[0]) < 0.01 and expected[1] > 1.0


def test_model_plots_write_small_pngs(tmp_path):
    record = model_record(tmp_path / "model.json")
    for plot in ("phase-noise", "jitter-transfer"):
        output = tmp_path / f"{plot}.png"
        assert plots.main([plot, str(record), str(output)]) == 0
        header = output.read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n" and struct.unpack(">II", header[16:24]) == (640, 400)


@pytest.mark.parametrize("plot, changes, message", [
    ("phase-noise", {"noise": {"groups": {"ring": {"h0": 1e-17, "hm1": 0.0}}}}, "garbled"),
    ("phase-noise", {"noise": {"frequency_hz": 1e9, "groups": {"ring": {"h0": -1e-17, "hm1": 0.0}}}}, "ring h0"),
    ("jitter-transfer", {"loop": {key: value for key, value in LOOP.items() if key != "line_delay"}}, "garbled"),
    ("jitter-transfer", {"jitter_transfer": {"frequency_hz": [1e6, 5e6], "gain_db": {"5": [0.5]}}}, "one finite gain"),
    ("jitter-transfer", {"jitter_transfer": {"frequency_hz": [1e6, 5e6], "gain_db": {}}}, "no amplitude"),
    ("jitter-transfer", {"loop": {**LOOP, "step_ps": float("nan")}}, "not finite"),
])
def test_a_garbled_model_record_fails_its_plot(tmp_path, capsys, plot, changes, message):
    output = tmp_path / "plot.png"
    assert plots.main([plot, str(model_record(tmp_path / "model.json", **changes)), str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()
    assert plots.main([plot, str(tmp_path / "missing.json"), str(output)]) == 1
    assert "missing.json is missing" in capsys.readouterr().err
