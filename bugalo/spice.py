import contextlib
import fcntl
import json
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "failed")
BENIGN = ("warning", "gmin stepping", "source stepping", "no error")
ALWAYS = ("non-increasing", "could not find a valid modelname", "unknown subckt")


class SimulationError(RuntimeError):
    pass


# the kit's own spinit settings and signoff's, so that a run folder's start-up
# file, which hides signoff's, changes nothing; the committed .spiceinit at the
# root and in benches/ holds the same lines for hand runs
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue", "set numdgt=10")


def write_spiceinit(folder, hsa=True):
    lines = [line for line in SPICEINIT if hsa or "ngbehavior" not in line]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def header_and_netlist():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


# a deck holding the whole DAC array needs gigabytes, because ngspice gives
# every kit device its own model, so concurrent runs share the memory by claims
CLAIMS = Path(os.environ.get("BUGALO_CLAIMS", Path(tempfile.gettempdir()) / "bugalo-ngspice-memory"))
RESERVE_GB = 3.0
CLAIM_MARGIN = 1.1

# peak resident memory of one ngspice run of each deck kind, in GB. make
# equivalence measured the transistor run (3.02 full, 0.54 grouped), the
# dco deck (2.34 full, 0.45 grouped) and the dac step deck (2.05 full, 0.17
# grouped) at tt, and the dco and dac step decks at ss and ff within 0.01
# GB of those. The unit sweep (2.1 to 2.2 full, 0.2 grouped) and the dac
# bench before .save (4.7 to 5.2) are earlier measurements.
MEASURED_GB = {
    "full top, lines through kit drivers, every vector": 5.2,
    "full top, lines through kit drivers": 3.02,
    "full top, lines from sources": 2.34,
    "band_dac alone": 2.2,
    "grouped top": 0.54,
    "grouped band_dac alone": 0.2,
}
# decks without the array (a block, or the logic with behavioural stand-ins)
LIGHT_GB = 0.5
CLAIM_TRIES = 3000
CLAIM_WAIT = 2.0
PRIORITY = False

# a shared machine may cap each bench's concurrent ngspice processes
PROCESSES = threading.BoundedSemaphore(int(os.environ.get("BUGALO_PROCESSES", "64")))


def machine_cores():
    """ngspice runs held at once on the machine, one a core.

    Sixteen copies of one ring deck run at once on 8 cores took 46 CPU-seconds
    each, eight at once 27.7 and one alone 26.1, and the sixteen ended later
    than two rounds of eight, so runs past the core count cost CPU for
    nothing (doc/failures.rst).
    """
    if "BUGALO_CORES" in os.environ:
        return max(1, int(os.environ["BUGALO_CORES"]))
    return len(os.sched_getaffinity(0))


def memory_total_gb():
    with open("/proc/meminfo") as handle:
        for line in handle:
            if line.startswith("MemTotal:"):
                return int(line.split()[1]) / 2**20
    raise SimulationError("/proc/meminfo has no MemTotal line")


def instanced(deck_text):
    """Names of the subcircuits that the deck's own x lines instance, at any depth."""
    names = set()
    for line in deck_text.replace("\n+", " ").splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            nodes = [token for token in tokens[1:] if "=" not in token]
            if nodes:
                names.add(nodes[-1])
    return names


def deck_kind(deck_text):
    """The MEASURED_GB row of a deck, from the analog top or band_dac that it instances."""
    names = instanced(deck_text)
    tops = {name for name in names if name.startswith("bugalo_analog")}
    if any(name.endswith("_grouped") for name in tops):
        return "grouped top"
    if tops:
        if not re.search(r"^xout_cell0 ", deck_text, re.M):
            return "full top, lines from sources"
        if re.search(r"^\.save ", deck_text, re.M | re.I):
            return "full top, lines through kit drivers"
        return "full top, lines through kit drivers, every vector"
    if "band_dac_grouped" in names:
        return "grouped band_dac alone"
    if "band_dac" in names:
        return "band_dac alone"
    return "light"


def claim_gb(kind):
    if kind == "light":
        return LIGHT_GB
    return math.ceil(MEASURED_GB[kind] * CLAIM_MARGIN * 20) / 20


def deck_memory_gb(deck_text):
    """Memory a run will claim, its deck kind's measured peak with a margin."""
    return claim_gb(deck_kind(deck_text))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


@contextlib.contextmanager
def memory_claim(gigabytes, budget=None, tries=CLAIM_TRIES, wait=CLAIM_WAIT, priority=None, cores=None):
    """Hold a claim on the machine's memory and one of its cores while a run lasts.

    A claim waits while others hold too much memory or every core. A
    priority claim registers while it waits. While one is registered, other
    claims may take only the memory that no further priority run could use,
    and leave a core free for each waiting priority run, so the loop bench's
    chain of runs goes first.
    """
    budget = memory_total_gb() - RESERVE_GB if budget is None else budget
    cores = machine_cores() if cores is None else cores
    priority = PRIORITY if priority is None else priority
    CLAIMS.mkdir(parents=True, exist_ok=True)
    token = f"{os.getpid()}-{time.monotonic_ns()}"

    def update(change):
        with open(CLAIMS / "lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            state = {}
            for name in ("claims", "waiting"):
                path = CLAIMS / f"{name}.json"
                entries = json.loads(path.read_text()) if path.is_file() and path.stat().st_size else []
                state[name] = [entry for entry in entries if _alive(entry["pid"])]
            result = change(state["claims"], state["waiting"])
            for name in ("claims", "waiting"):
                (CLAIMS / f"{name}.json").write_text(json.dumps(state[name]))
            return result

    def take(claims, waiting):
        others = [entry for entry in waiting if entry["token"] != token]
        held = sum(claim["gb"] for claim in claims)
        if others and not priority:
            # only the room that no further priority run could use
            largest = max(entry["gb"] for entry in others)
            spare = budget - (budget // largest) * largest
            plain = sum(claim["gb"] for claim in claims if not claim.get("priority"))
            if plain + gigabytes > spare or held + gigabytes > budget:
                return False
            if len(claims) + 1 + len(others) > cores:
                return False
        elif claims and (held + gigabytes > budget or len(claims) + 1 > cores):
            if priority and len(others) == len(waiting):
                waiting.append({"pid": os.getpid(), "token": token, "gb": gigabytes})
            return False
        waiting[:] = others
        claims.append({"pid": os.getpid(), "token": token, "gb": gigabytes, "priority": priority})
        return True

    def drop(claims, waiting):
        claims[:] = [claim for claim in claims if claim["token"] != token]
        waiting[:] = [entry for entry in waiting if entry["token"] != token]

    try:
        for _ in range(tries):
            if update(take):
                break
            time.sleep(wait)
        else:
            raise SimulationError(f"no {gigabytes:.1f} GB of memory and a core came free after {tries} tries")
        yield
    finally:
        update(drop)


def set_priority(value):
    """Claims of this process go before those of processes without priority."""
    global PRIORITY
    PRIORITY = bool(value)


def run(deck_text, folder, name="deck", timeout=3600, memory_gb=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        with PROCESSES, memory_claim(deck_memory_gb(deck_text) if memory_gb is None else memory_gb):
            returncode, stdout, stderr, cpu, wall = _ngspice(deck.name, folder, timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {timeout} s") from None
    log.write_text(stdout + stderr)
    # each run's own cost, read by `python -m bugalo.spice costs FOLDER`
    (folder / f"{name}.cost").write_text(f"cpu_s = {cpu:.2f}\nwall_s = {wall:.2f}\n")
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck}; see {log}")
    for line in (stdout + stderr).splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ALWAYS) or (
                any(word in lowered for word in FAILURES) and not any(word in lowered for word in BENIGN)):
            raise SimulationError(f"{deck}: {line.strip()}")
    return figures(stdout), log


def _ngspice(deck_name, folder, timeout):
    """Exit code, output, CPU-seconds and wall seconds of one batch ngspice run."""
    start = time.monotonic()
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=out, stderr=err, text=True)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout:
                process.kill()
                os.wait4(process.pid, 0)
                raise subprocess.TimeoutExpired(["ngspice", "-b", deck_name], timeout)
            time.sleep(0.05)
        # the Popen object must not reap the process again
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return (process.returncode, out.read(), err.read(), usage.ru_utime + usage.ru_stime,
                time.monotonic() - start)


def run_costs(folder):
    """CPU and wall seconds of every ngspice run under a folder, by run, from the records spice.run leaves."""
    rows = []
    for record in sorted(Path(folder).rglob("*.cost")):
        values = figures(record.read_text())
        if set(values) != {"cpu_s", "wall_s"}:
            raise ValueError(f"{record} is not a cost record")
        rows.append((str(record.relative_to(folder).with_suffix("")), values["cpu_s"], values["wall_s"]))
    if not rows:
        raise ValueError(f"no ngspice run records under {folder}")
    return rows


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, ngspice and Icarus included."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def bench_main(name, main, errors=(SimulationError, ValueError)):
    """Run a bench's main, report its failure on stderr, and print its CPU-seconds either way."""
    try:
        code = main()
    except errors as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        code = 1
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return code


def print_costs(folder):
    rows = run_costs(folder)
    width = max(len(name) for name, _, _ in rows)
    for name, cpu, wall in rows:
        print(f"{name:{width}s} {cpu:9.1f} CPU-s {wall:8.1f} s")
    print(f"{'total':{width}s} {sum(cpu for _, cpu, _ in rows):9.1f} CPU-s")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "costs":
        sys.exit("usage: python -m bugalo.spice costs FOLDER")
    print_costs(sys.argv[2])
