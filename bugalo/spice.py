import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "failed")
BENIGN = ("warning", "gmin stepping", "source stepping", "no error")
ALWAYS = ("non-increasing", "could not find a valid modelname", "unknown subckt")


class SimulationError(RuntimeError):
    pass


def header_and_netlist():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def run(deck_text, folder, name="deck", timeout=3600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ALWAYS) or (
                any(word in lowered for word in FAILURES) and not any(word in lowered for word in BENIGN)):
            raise SimulationError(f"{deck}: {line.strip()}")
    return figures(result.stdout), log


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
