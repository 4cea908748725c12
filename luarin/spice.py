"""Running ngspice from a command bench.

A command bench (see signoff/mdll.toml) runs in the project's root with SIGNOFF_HEADER (models, corner
temperature and parameters), SIGNOFF_NETLIST (the listed cells) and SIGNOFF_DIR (its run folder) set.
This module writes the run folder's .spiceinit, runs one ngspice deck there on one thread, and raises
SimulationError when the run did not complete, so that the bench exits non-zero.
"""
import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np


# (deck path without suffix, ngspice CPU s, wall s) of every run() in this process, for a bench's time split
RUNS = []


class SimulationError(RuntimeError):
    """An ngspice run that failed, aborted or left its output unwritten."""


def env(name):
    """A SIGNOFF_* variable that must be set; a bench run outside signoff fails here."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through 'signoff sim' or 'signoff run'")
    return value


def corner_header():
    return env("SIGNOFF_HEADER")


def cells_netlist():
    return env("SIGNOFF_NETLIST")


def header_vdd(path=None):
    """The corner's supply, from the header's `.param vdd` (the corner header by default)."""
    path = Path(path or corner_header())
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", path.read_text(), re.MULTILINE)
    if not m:
        raise SimulationError(f"{path}: no .param vdd")
    return float(m.group(1))


def run_dir(sub=None):
    d = Path(env("SIGNOFF_DIR"))
    if sub:
        d = d / sub
    d.mkdir(parents=True, exist_ok=True)
    return d


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""

# Lines of an ngspice log that void a run. An aborted transient can still exit 0.
_FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"doAnalyses: .*failed|no such vector|singular matrix|run simulation\(s\) aborted",
                    re.IGNORECASE)
# Lines ngspice prints that contain the word error but are not failures.
_BENIGN = re.compile(r"reltol|error_?count|errors? = 0|print .*error", re.IGNORECASE)


_STEPPING = re.compile(r"^Note: .*stepping|^Warning: .*stepping", re.IGNORECASE)


def log_failures(text):
    """Lines of an ngspice log that void the run.

    A 'singular matrix' warning met on the way to an operating point is not a failure when the lines that
    follow it (past blank lines and further singular-matrix warnings) are stepping notes (gmin or source
    stepping started or failed) that end in one saying a stepping completed: the solver recovered and the
    operating point stands. Met anywhere else, or followed by anything else, it is.
    """
    lines = text.splitlines()
    bad = []
    for i, ln in enumerate(lines):
        if not _FATAL.search(ln) or _BENIGN.search(ln):
            continue
        if "singular matrix" in ln.lower() and _recovered(lines[i + 1:]):
            continue
        bad.append(ln)
    return bad


def _recovered(rest):
    """The lines after a singular-matrix warning are stepping notes ending in a completed stepping."""
    for x in rest:
        if not x.strip() or "singular matrix" in x.lower():
            continue
        if not _STEPPING.search(x):
            return False
        if "completed" in x.lower():
            return True
    return False


def run(deck_text, workdir, name, timeout_s=None, expect=()):
    """Write deck NAME.sp in workdir, run ngspice in batch mode there, and return the log text.

    expect: files the deck must write (wrdata outputs); a missing one is a failed run.
    timeout_s is a safety stop only (None: none); a run that hits it has failed.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    for f in expect:
        p = workdir / f
        if p.exists():
            p.unlink()
    log = workdir / f"{name}.log"
    start = time.time()
    with log.open("w") as out:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, proc.kill) if timeout_s else None
        if timer:
            timer.start()
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        if timer:
            timer.cancel()
    RUNS.append((str(workdir / name), usage.ru_utime + usage.ru_stime, time.time() - start))
    text = log.read_text(errors="replace")
    if timeout_s and time.time() - start >= timeout_s:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout_s} s")
    if proc.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {proc.returncode}; see {log}")
    bad = log_failures(text)
    if bad:
        raise SimulationError(f"{deck}: {bad[0].strip()} (see {log})")
    for f in expect:
        if not (workdir / f).exists() or (workdir / f).stat().st_size == 0:
            raise SimulationError(f"{deck}: expected output {f} was not written; see {log}")
    return text


def deck_params(path, params):
    """The deck at path with each .param name's value (and "seed": its .option seed) replaced; a name the deck
    does not set raises SimulationError."""
    text = Path(path).read_text()
    for name, value in params.items():
        if name == "seed":
            pat, rep = r"^\.option seed=\S+", f".option seed={value}"
        else:
            pat, rep = rf"(^\.param\b.*?\b{name}=)(\S+)", rf"\g<1>{value}"
        text, n = re.subn(pat, rep, text, count=1, flags=re.M)
        if n != 1:
            raise SimulationError(f"{Path(path).name} has no {'.option seed' if name == 'seed' else '.param ' + name}")
    return text


def meas(log_text, name):
    """The value of a .meas result NAME in an ngspice log; a failed or missing measure raises."""
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise SimulationError(f"measure {name} missing or failed in the ngspice log")
    return float(m.group(1))


def _drop_repeats(data, path):
    """Rows of a waveform table with the repeats ngspice writes at a breakpoint dropped.

    A row whose time and every value equal the row before it is the same point written twice; it goes. A time
    that runs backwards, or one written twice with another value, raises.
    """
    t = data[:, 0]
    dt = np.diff(t)
    back = np.flatnonzero(dt < 0)
    if back.size:
        k = back[0]
        raise SimulationError(f"{path}: time runs backwards at row {k + 2} ({t[k]:.6g} s, then {t[k + 1]:.6g} s)")
    same = np.flatnonzero(dt == 0)
    if same.size == 0:
        return data
    differ = same[np.any(data[same + 1] != data[same], axis=1)]
    if differ.size:
        k = differ[0]
        raise SimulationError(f"{path}: time {t[k]:.6g} s is written twice with different values (row {k + 2})")
    return np.delete(data, same + 1, axis=0)


def read_wrdata(path, names):
    """Read an ngspice 'wrdata' file written with 'set wr_singlescale' and 'set wr_vecnames'.

    Returns a dict: 'time' and each name in names, as numpy arrays, time strictly increasing (see
    _drop_repeats).
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no waveform file")
    with path.open() as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: empty waveform file")
    if len(head) != data.shape[1] or len(head) != len(names) + 1:
        raise SimulationError(f"{path}: columns {head} do not match the names {names}")
    data = _drop_repeats(data, path)
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out


def emit(name, value, fmt="{:.6g}"):
    """Print one figure in the form signoff reads: 'name = number'."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def emit_times(t_start):
    """Print the bench's wall time since t_start and its ngspice CPU time (every child process so far), s."""
    import resource
    import time
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("wall_s", time.time() - t_start, "{:.1f}")
    emit("cpu_s", ru.ru_utime + ru.ru_stime, "{:.1f}")


def bench_main(main, name):
    """Run a command bench's main(); a failed simulation prints its reason and exits 1, as signoff needs."""
    import sys
    try:
        main()
    except SimulationError as exc:
        print(f"{name} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
