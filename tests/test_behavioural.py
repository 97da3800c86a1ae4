import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bugalo import code_map, logic_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "behavioural" / "loop_behavioural.sp"
LIBRARY = ROOT / "build" / "cosim" / "bugalo_cosim.so"

FIGURE = re.compile(r"^(?:cosim: )?(\w+) = (\S+)\s*$", re.MULTILINE)


def tail(text, lines=40):
    return "\n".join(text.splitlines()[-lines:])


@pytest.fixture(scope="module")
def library():
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    build = subprocess.run(["make", "-f", "rtl/cosim.mk", "cosim"], cwd=ROOT,
                           capture_output=True, text=True)
    if build.returncode != 0 or not LIBRARY.is_file():
        pytest.fail(f"cosim build failed:\n{tail(build.stdout + build.stderr)}")
    return LIBRARY


def substitute(text, old, new):
    assert text.count(old) == 1, f"deck no longer contains {old!r} exactly once"
    return text.replace(old, new)


def test_deck_carries_the_code_map():
    # the deck is written out, so its wrapper outputs and code weights are checked against the map
    text = DECK.read_text().replace("\n+", " ")
    outputs = re.search(r"^acosim \[[^\]]*\]\s*\[([^\]]*)\] logic", text, re.MULTILINE).group(1).split()
    assert outputs == [node + "_cosim" for node in logic_bench.COSIM_OUTPUTS]
    gains = " ".join(str(1 << bit) for bit in reversed(range(code_map.BINARY_BITS)))
    assert f".model binary_sum summer in_gain=[{gains}]" in text
    assert re.search(rf"^bcode code 0 v = {code_map.CELL_CODE} \* \(", text, re.MULTILINE)
    assert f"btotal total 0 v = ({code_map.BASE_CODE} + v(code)) / 1000" in text


def instance_nodes(text, prefix):
    """Input and output node lists of the instances named prefix0, prefix1 and so on, joined in order."""
    found = re.findall(rf"^{prefix}\d* \[([^\]]*)\]\s*\[?([^\]\n]*)\]?", text, re.MULTILINE)
    assert found, f"the deck has no {prefix} instance"
    return [node for inputs, _ in found for node in inputs.split()], [node for _, outputs in found
                                                                      for node in outputs.split()]


def test_deck_code_dacs_follow_the_code_map():
    # the stage, the code bridges and the sums name every array and binary line of the map, most significant first
    raw = DECK.read_text()
    assert "\n".join(logic_bench.dac_stage(source="_cosim", suffix="")) + "\n" in raw
    text = raw.replace("\n+", " ")
    array = [logic_bench.array_node(index) for index in reversed(range(code_map.ARRAY_CELLS))]
    binary = [f"fine{bit}" for bit in reversed(range(code_map.BINARY_BITS))]
    assert instance_nodes(text, "aarray_dac") == (array, [node + "_a" for node in array])
    assert instance_nodes(text, "abinary_dac") == (binary, [node + "_a" for node in binary])
    assert instance_nodes(text, "aarray_sum")[0] == [node + "_a" for node in array]
    assert instance_nodes(text, "abinary_sum")[0] == [node + "_a" for node in binary]


def run_deck(folder, library, stop=None, sim_args=None, hold=None):
    text = substitute(DECK.read_text(), 'simulation="build/cosim/bugalo_cosim.so"',
                      f'simulation="{library}"')
    if stop is not None:
        text = substitute(text, "let tend = 42u", f"let tend = {stop}")
    if sim_args is not None:
        text = substitute(text, 'sim_args=["+n=10" "+mode=0" "+lock_window=128"]',
                          "sim_args=[" + " ".join(f'"{arg}"' for arg in sim_args) + "]")
    if hold is not None:
        # rst_n high from time zero, and the stage shows the hold values
        # until the logic's first outputs have arrived
        text = substitute(text, "vrst rst_a 0 pwl(0 0 52n 0 52.05n 1)", "vrst rst_a 0 1")
        stage = "\n".join(logic_bench.dac_stage(source="_cosim", suffix="")) + "\n"
        text = substitute(text, stage, "\n".join(logic_bench.dac_stage(source="_cosim", suffix="", hold=hold)) + "\n")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / DECK.name
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                             capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish within 15 minutes")
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{tail(output)}")
    if "mismatched XSPICE/co-simulator" in output or "failed to load" in output:
        pytest.fail(f"d_cosim does not match the wrapper:\n{tail(output)}")
    return output


def figures(output):
    found = {}
    errors = []
    for name, value in FIGURE.findall(output):
        if name == "phase_error_ps":
            errors.append(value)
        else:
            found[name] = value
    found["phase_error_ps"] = errors
    return found


def number(found, name, output):
    value = found.get(name)
    if value is None:
        pytest.fail(f"figure {name} is missing:\n{tail(output)}")
    try:
        return float(value)
    except ValueError:
        pytest.fail(f"figure {name} is {value!r}:\n{tail(output)}")


def check_phase(found, output):
    errors = found["phase_error_ps"]
    assert len(errors) == 8, f"expected 8 phase errors, got {errors}"
    for value in errors:
        if value == "failed":
            pytest.fail(f"phase measurement failed:\n{tail(output)}")
        assert abs(float(value)) <= 50, f"phase error {value} ps outside 50 ps"
    assert abs(number(found, "phase_mean_ps", output)) <= 30


@pytest.fixture(scope="module")
def cold_start(library, tmp_path_factory):
    output = run_deck(tmp_path_factory.mktemp("cold"), library)
    return figures(output), output


def test_cold_start_locks(cold_start):
    found, output = cold_start
    assert number(found, "lock_us", output) <= 40

    band = number(found, "band", output)
    kp = number(found, "kp", output)
    integral = number(found, "integral", output)
    assert 17 <= band <= 20
    # kp is 0.1 % of the deck's total code at 1 GHz (23904), held to within
    # an eighth as 12 to 16 held the 14 of the 64-lsb map within a seventh
    assert 21 <= kp <= 27
    assert code_map.PRESET_LOW <= integral <= code_map.PRESET_HIGH
    # the cells carry BAND_CODE band + integral +- kp, so a wrong cell weight
    # or a wrong row or column shows here
    assert abs(number(found, "code_out", output) - (code_map.BAND_CODE * band + integral)) <= 2 * kp
    check_phase(found, output)


def test_preset_start_locks(library, cold_start, tmp_path):
    cold, cold_output = cold_start
    band = int(number(cold, "band", cold_output))
    integral = int(number(cold, "integral", cold_output))
    kp = int(number(cold, "kp", cold_output))
    sim_args = ["+n=10", "+mode=1", "+lock_window=128",
                f"+preset_band={band}", f"+preset_fine={integral}", f"+preset_kp={kp}"]

    output = run_deck(tmp_path / "preset", library, stop="10u", sim_args=sim_args)
    found = figures(output)
    assert number(found, "lock_us", output) <= 5
    assert number(found, "band", output) == band
    assert number(found, "kp", output) == kp
    check_phase(found, output)


def test_hold_start(library, tmp_path):
    # the deck's dco runs at 1 GHz at total code 23904 with 1e9 / 23904 Hz
    # per lsb, which is band 18, fine 1376 and kp 24 (0.1 % of 23904)
    band, integral, kp = 18, 1376, 24
    assert code_map.total_code(band, integral) == 23904
    sim_args = ["+n=10", "+mode=2", "+lock_window=128", "+power_wait=40",
                f"+preset_band={band}", f"+preset_fine={integral}", f"+preset_kp={kp}"]

    hold = logic_bench.hold_bits(band, integral, 10)
    output = run_deck(tmp_path / "hold", library, stop="6u", sim_args=sim_args, hold=hold)
    found = figures(output)

    # presets on the pins from time zero to well before release
    code = code_map.BAND_CODE * band + integral
    for name in ("code_start", "code_min", "code_max"):
        assert number(found, name, output) == code, name
    assert number(found, "bias_en_min", output) == 1
    assert number(found, "div_rst_min", output) == 1
    assert number(found, "dco_en_max", output) == 0
    assert number(found, "presc_en_max", output) == 0

    # released on the edge after the power wait, as a preset start is
    assert number(found, "release_cycle", output) == 40
    assert number(found, "cal_band", output) == band
    assert number(found, "cal_fine", output) == integral
    assert number(found, "cal_kp", output) == kp
    assert number(found, "lock_us", output) <= 5
    assert number(found, "band", output) == band
    check_phase(found, output)
