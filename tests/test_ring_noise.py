import math
import struct

import numpy as np
import pytest

from bugalo import ring_noise

PERIOD = 1e-9


def kicked_edges(kicks, count=200, start=0.37e-9, period=PERIOD):
    """Rising edges of a ring with a step of each (time, shift) pair, and a wobble in the cycles right after it."""
    edges = start + period * np.arange(count)
    for time, shift in kicks:
        later = edges > time
        edges[later] += shift
        first = np.nonzero(later)[0][:ring_noise.SKIP_CYCLES]
        edges[first] += 0.3 * period * np.array([0.05, -0.03, 0.02][:first.size])
    return edges


def test_shift_reader_finds_a_known_shift_and_its_sign():
    kicks = [(20.37e-9 + 0.3 * PERIOD, 2e-12), (30.37e-9 + 0.8 * PERIOD, -5e-12), (40.37e-9 + 0.55 * PERIOD, 1e-12)]
    rows = ring_noise.kick_shifts(kicked_edges(kicks), [time for time, _ in kicks])
    assert [row["shift"] for row in rows] == pytest.approx([2e-12, -5e-12, 1e-12], abs=1e-16)
    # the earlier kicks moved the edges by +2 ps and then -3 ps in all
    assert [row["phase"] for row in rows] == pytest.approx([0.3, 0.798, 0.553], abs=1e-6)
    assert [row["period"] for row in rows] == pytest.approx([PERIOD] * 3, rel=1e-9)


def test_kick_phase_is_taken_after_the_earlier_shifts():
    # a large shift before the second kick moves its phase with it
    kicks = [(20.37e-9 + 0.1 * PERIOD, 0.25 * PERIOD), (30.37e-9 + 0.6 * PERIOD, 1e-12)]
    rows = ring_noise.kick_shifts(kicked_edges(kicks), [time for time, _ in kicks])
    assert rows[1]["phase"] == pytest.approx(0.35, abs=1e-6)
    assert rows[1]["shift"] == pytest.approx(1e-12, abs=1e-16)


def test_shift_reader_refuses_too_few_edges():
    edges = kicked_edges([])
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(edges, [edges[5] + 0.1e-9, edges[7] + 0.1e-9])
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(edges[:3], [1e-9])
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(edges, [])


def test_isf_is_positive_for_later_edges_and_interpolated_per_node():
    rows = [{"time": index, "phase": phase, "shift": shift, "period": PERIOD}
            for index, (phase, shift) in enumerate([(0.1, 2e-12), (0.2, -1e-12), (0.3, 0.0),
                                                    (0.6, 4e-12), (0.7, -3e-12), (0.8, 0.0)])]
    isf = ring_noise.isf_from_shifts(rows, 2e-15)
    assert isf["phase"] == [0.1, 0.2, 0.3, 0.6, 0.7, 0.8]
    assert isf["frequency_hz"] == pytest.approx(1e9)
    ring1 = dict(zip(isf["phase"], isf["ring1"]))
    assert ring1[0.1] == pytest.approx(1e3)
    assert ring1[0.6] == pytest.approx(2e3)
    # halfway between its own kicks at 0.1 and 0.6
    assert ring1[0.3] == pytest.approx(1e3 + 0.4 * 1e3)
    assert dict(zip(isf["phase"], isf["ring2"]))[0.7] == pytest.approx(-1.5e3)
    with pytest.raises(ValueError):
        ring_noise.isf_from_shifts(rows, 0.0)
    with pytest.raises(ValueError):
        ring_noise.isf_from_shifts(rows[:4], 2e-15)


def test_combination_known_h0_and_hm1():
    frequency = 1e6
    points = [{"a": {"thermal": 1.0, "flicker": 1.0 / frequency}, "b": {"thermal": 0.0, "flicker": 0.0}},
              {"a": {"thermal": 3.0, "flicker": 9.0 / frequency}, "b": {"thermal": 4.0, "flicker": 4.0 / frequency}}]
    devices = ring_noise.combine(points, frequency)
    assert devices["a"]["h0"] == pytest.approx(2.0)
    # the mean root squared, not the mean (5) and not the sum of the roots squared (16)
    assert devices["a"]["hm1"] == pytest.approx(4.0)
    assert devices["b"]["h0"] == pytest.approx(2.0)
    assert devices["b"]["hm1"] == pytest.approx(1.0)


def test_combination_refuses_uneven_or_negative_input():
    with pytest.raises(ValueError):
        ring_noise.combine([])
    with pytest.raises(ValueError):
        ring_noise.combine([{"a": {"thermal": 1.0, "flicker": 0.0}}, {"b": {"thermal": 1.0, "flicker": 0.0}}])
    with pytest.raises(ValueError):
        ring_noise.combine([{"a": {"thermal": -1.0, "flicker": 0.0}}])
    with pytest.raises(ValueError):
        ring_noise.combine([{"a": {"thermal": math.nan, "flicker": 0.0}}])


def noise_values():
    mosfet = "onoise.m.xdco_core.xp1.msky130_fd_pr__pfet_01v8"
    resistor = "onoise_r.xbias.xr1.x0.rbody"
    values = {mosfet: math.sqrt(5.0 + 3.0 + 1.0), f"{mosfet}.id": math.sqrt(5.0), f"{mosfet}.1overf": math.sqrt(3.0),
              f"{mosfet}.rd": 1.0, resistor: 2.0, f"{resistor}_thermal": 2.0, f"{resistor}_1overf": 0.0,
              "onoise_rplain": 1.0, "inoise_spectrum": 7.0}
    values["onoise_spectrum"] = math.sqrt(9.0 + 4.0 + 1.0)
    return values


def test_device_parts_split_thermal_and_flicker():
    parts = ring_noise.device_parts(noise_values())
    assert parts["xdco_core.xp1"] == {"thermal": pytest.approx(6.0), "flicker": pytest.approx(3.0)}
    assert parts["xbias.xr1.x0.rbody"] == {"thermal": pytest.approx(4.0), "flicker": pytest.approx(0.0)}
    assert parts["rplain"] == {"thermal": pytest.approx(1.0), "flicker": 0.0}
    assert ring_noise.group_of("xdco_core.xp1") == "ring"
    assert ring_noise.group_of("xbias.xr1.x0.rbody") == "dac"


def test_device_parts_refuse_garbled_input():
    values = noise_values()
    values["onoise.m.xdco_core.xp1.msky130_fd_pr__pfet_01v8.id"] = 3.0
    with pytest.raises(ValueError):
        ring_noise.device_parts(values)
    values = noise_values()
    del values["onoise_spectrum"]
    with pytest.raises(ValueError):
        ring_noise.device_parts(values)
    values = noise_values()
    values["onoise_spectrum"] *= 2
    with pytest.raises(ValueError):
        ring_noise.device_parts(values)
    values = noise_values()
    values["vhold_ring1#branch"] = 1.0
    with pytest.raises(ValueError):
        ring_noise.device_parts(values)


def test_groups():
    assert ring_noise.group_of("xdco_core.xnstarve2") == "starving"
    assert ring_noise.group_of("xdco_core.xdiode") == "mirror"
    assert ring_noise.group_of("xdco_core.xsrc0b") == "dac"
    assert ring_noise.group_of("xdco_core.xdump12") == "dac"
    assert ring_noise.group_of("xdco_core.xdumpkeep") == "dac"
    assert ring_noise.group_of("xsink_ref") == "dac"
    assert ring_noise.group_of("xdco_core.xgate1") == "ring"
    assert ring_noise.group_of("xdco_core.xbiasn") == "other"
    assert ring_noise.group_of("xclock_buffer.xn1") == "other"
    sums = ring_noise.group_sums({"a": {"group": "ring", "h0": 1.0, "hm1": 2.0},
                                  "b": {"group": "ring", "h0": 3.0, "hm1": 4.0}})
    assert sums["ring"] == {"h0": 4.0, "hm1": 6.0}
    assert sums["dac"] == {"h0": 0.0, "hm1": 0.0}


def raw_bytes(names, rows, flags="real"):
    header = ["Title: t", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + data


def test_raw_reader_and_frequency_pick(tmp_path):
    path = tmp_path / "point0.raw"
    path.write_bytes(raw_bytes(["frequency", "onoise_spectrum"], [[1e5, 3.0], [1e6, 2.0], [1e7, 1.0]]))
    assert ring_noise.at_frequency(ring_noise.read_raw(path)) == {"onoise_spectrum": 2.0}
    assert ring_noise.at_frequency(ring_noise.read_raw(path), 1e7) == {"onoise_spectrum": 1.0}
    with pytest.raises(ValueError):
        ring_noise.at_frequency(ring_noise.read_raw(path), 2e6)


def test_raw_reader_refuses_garbled_files(tmp_path):
    path = tmp_path / "point0.raw"
    with pytest.raises(ValueError):
        ring_noise.read_raw(path)
    good = raw_bytes(["frequency", "onoise_spectrum"], [[1e5, 3.0], [1e6, 2.0]])
    path.write_bytes(good[:-4])
    with pytest.raises(ValueError):
        ring_noise.read_raw(path)
    path.write_bytes(raw_bytes(["frequency", "onoise_spectrum"], [[1e5, 3.0], [1e6, 2.0]], flags="complex"))
    with pytest.raises(ValueError):
        ring_noise.read_raw(path)
    path.write_bytes(good.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(ValueError):
        ring_noise.read_raw(path)


def test_lock_code():
    assert ring_noise.lock_code([1000, 2000, 3000], [0.8e9, 0.9e9, 1.2e9], 1.0e9) == 2333
    with pytest.raises(ValueError):
        ring_noise.lock_code([1000, 2000], [0.8e9, 0.9e9], 1.0e9)
    with pytest.raises(ValueError):
        ring_noise.lock_code([1000, 2000, 3000], [0.8e9, 1.2e9, 1.1e9], 1.0e9)
    with pytest.raises(ValueError):
        ring_noise.lock_code([1000], [1.0e9], 1.0e9)


def test_noise_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    points = [{"ring1": 0.1, "ring2": 1.6, "ring3": 0.9}, {"ring1": 0.4, "ring2": 1.2, "ring3": 1.5}]
    weights = [{"ring1": 1.0, "ring2": 0.0, "ring3": 0.0}, {"ring1": 0.0, "ring2": 2e3, "ring3": -1e3}]
    lines = ring_noise.noise_deck(20208, 2.9e-6, points, weights).splitlines()
    assert not any("klu" in line for line in lines)
    assert lines.count("noise v(sense) vnoise_input dec 5 1k 1e8 1") == 2
    assert "alter vweight_ring2 dc=2000" in lines
    assert "alter vset_ring3 dc=1.5" in lines
    assert "vdco_en_a dco_en_a 0 0" in lines
    assert lines.index("write point1.raw") > lines.index("alter vweight_ring3 dc=-1000")
    with pytest.raises(ValueError):
        ring_noise.noise_deck(20208, 2.9e-6, points, weights[:1])


def sinusoid_run(scale, charge=4e-15, kicks=36, slip=0.0):
    rows = []
    for index in range(kicks):
        phase = (index * ring_noise.GOLDEN / 3 + slip * index) % 1.0
        node = index % 3
        value = scale * 1e3 * math.sin(2 * math.pi * (phase - node / 3))
        rows.append({"time": index, "phase": phase, "shift": value * charge, "period": PERIOD})
    return {"kicks": rows, "isf": {"charge_c": charge}}


def test_check_agreement_reads_a_known_scale():
    chosen = sinusoid_run(1.0)
    assert ring_noise.agreement(chosen, chosen, "ring1") == pytest.approx((0.0, 0.0), abs=1e-9)
    strong, anywhere = ring_noise.agreement(sinusoid_run(1.1, charge=2e-15), chosen, "ring3")
    assert strong == pytest.approx(0.1)
    assert anywhere == pytest.approx(0.1, rel=0.02)
    # the same curve sampled a little later in phase agrees once moved along the slope
    strong, _ = ring_noise.agreement(sinusoid_run(1.0, slip=1e-4), chosen, "ring2")
    assert strong < 0.01
    with pytest.raises(ValueError):
        ring_noise.agreement(sinusoid_run(1.0, slip=0.01), chosen, "ring2")
    with pytest.raises(ValueError):
        ring_noise.agreement({"kicks": chosen["kicks"][:18], "isf": chosen["isf"]}, chosen, "ring1")


def test_kick_phases_spread_for_every_node():
    times = np.array(ring_noise.kick_times())
    for node in range(3):
        phases = np.sort((times[node::3] / PERIOD) % 1.0)
        gaps = np.diff(np.concatenate([phases, phases[:1] + 1.0]))
        assert gaps.min() > 0.03
        assert gaps.max() < 0.15
