# ==============================================================================
# pwin.py               Phase window bench: early and late bounds, wrong flags
# ==============================================================================
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "pwin.sp"
SEEDS = tuple(range(1, 11))             # fixed seeds, mc = 1

# Cycles: refg rises at each cycle's start and stays high REF_HIGH_PS, fbg rises SKEW later and stays high
# FBG_HIGH_PS (fb's N-th high phase: half the ring's period at 4.5 GHz, the shortest). The flops see only the
# rising edges and the levels just before them, so a sweep cycle is short (CPU); flags are read READ_PS after
# the later edge, before the next cycle's first.
T0_PS = 500.0
TEDGE_PS = 15.0
T_CYC_PS = 225.0
REF_HIGH_PS = 100.0
FBG_HIGH_PS = 111.0
READ_PS = 150.0
STEP_PS = 0.5
SWEEP_PS = 20.0
# A deck that stops on "timestep too small" runs again at TSTEP_RETRY, and so do this bench run's later decks
TSTEP = "2p"
TSTEP_RETRY = "1p"
_STEP = [TSTEP]
# The mc = 0 sweep: 4-18 ps in magnitude either side (a bound outside it fails the run, as it would the rows)
WHOLE_PS = (4.0, 18.0)
# A seed's sweep: STEP_PS steps within NARROW_PS of each mc = 0 bound; a bound found at a sweep's end runs the
# whole sweep again for that seed
NARROW_PS = 2.0
# Check cycles (skew ps, refg high ps, cycle ps, en): en low, then zero skew as en's first cycle; after the
# sweep +-20 ps, fbg early past its own high phase (refg low before it: only pe_early), fbg late past its
# high phase while refg is high as in the loop (only pe_late), en low again
CLEAR = [(0.0, REF_HIGH_PS, T_CYC_PS, 0)] * 2
FIRST = [(0.0, REF_HIGH_PS, T_CYC_PS, 1)]
AFTER = [(-SWEEP_PS, REF_HIGH_PS, T_CYC_PS, 1), (SWEEP_PS, REF_HIGH_PS, 350.0, 1),
         (-(FBG_HIGH_PS + 50.0), REF_HIGH_PS, T_CYC_PS, 1), (FBG_HIGH_PS + 25.0, 300.0, 500.0, 1),
         (SWEEP_PS, REF_HIGH_PS, T_CYC_PS, 0)]
# what each check cycle must read (pe_early, pe_late)
WANT = [(0, 0)] * 2 + [(0, 0)] + [(1, 0), (0, 1), (1, 0), (0, 1), (0, 0)]


def sweep_skews(bounds=None):
    """The sweep's set skews (ps, rising): WHOLE_PS in magnitude on either side in STEP_PS steps, or NARROW_PS
    either side of each of bounds (early, late; ps)."""
    if bounds is None:
        half = np.round(np.arange(WHOLE_PS[0], WHOLE_PS[1] + STEP_PS / 2, STEP_PS), 3)
        return list(-half[::-1]) + list(half)
    out = []
    for b in bounds:
        c = np.round(b / STEP_PS) * STEP_PS
        out += list(np.round(np.arange(c - NARROW_PS, c + NARROW_PS + STEP_PS / 2, STEP_PS), 3))
    return out


def plan(bounds=None):
    """Cycles (skew ps, refg high ps, cycle ps, en) and the indices of the sweep's and the check cycles."""
    sweep = [(s, REF_HIGH_PS, T_CYC_PS, 1) for s in sweep_skews(bounds)]
    cycles = CLEAR + FIRST + sweep + AFTER
    first = len(CLEAR) + len(FIRST)
    checks = list(range(first)) + list(range(first + len(sweep), len(cycles)))
    return cycles, list(range(first, first + len(sweep))), checks


def clock_pwl(rises, highs, tstop, vdd):
    pts = [(0.0, 0.0)]
    for t, h in zip(rises, highs):
        pts += [(t, 0.0), (t + TEDGE_PS, vdd), (t + h, vdd), (t + h + TEDGE_PS, 0.0)]
    pts.append((tstop, 0.0))
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in pts)


def stim(cycles, vdd):
    """stim.inc's text, each cycle's refg edge time (ps) and the run's stop time (ps)."""
    t_ref = list(T0_PS + np.concatenate([[0.0], np.cumsum([c[2] for c in cycles])]))
    tstop = t_ref.pop()
    pts = [(0.0, 0.0)]
    for k in range(1, len(cycles)):
        if cycles[k][3] != cycles[k - 1][3]:
            # en changes 60 ps before the cycle's edge, with both clocks low
            t = t_ref[k] - 60.0
            pts += [(t, cycles[k - 1][3] * vdd), (t + TEDGE_PS, cycles[k][3] * vdd)]
    pts.append((tstop, cycles[-1][3] * vdd))
    en_pwl = " ".join(f"{t:.3f}p {v:.6g}" for t, v in pts)
    fb = [t + c[0] for t, c in zip(t_ref, cycles)]
    return (f"Vref refs 0 PWL({clock_pwl(t_ref, [c[1] for c in cycles], tstop, vdd)})\n"
            f"Vfb fbs 0 PWL({clock_pwl(fb, [FBG_HIGH_PS] * len(cycles), tstop, vdd)})\n"
            f"Ven en 0 PWL({en_pwl})\n"), tstop


def cycle_reads(w, vdd, n_cycles):
    """Each cycle's measured skew (fbg rise minus refg rise at vdd/2, s), both flags read READ_PS after the
    later of its two edges (0 or 1), and the settling time: the last flag crossing from the earlier edge to the
    read, after the later edge (s; 0 for a cycle where no flag moved)."""
    t = w["time"]
    h = vdd / 2
    rr = measure.crossings(t, w["refg"], h, "rise")
    fr = measure.crossings(t, w["fbg"], h, "rise")
    if len(rr) != n_cycles or len(fr) != n_cycles:
        raise spice.SimulationError(f"{len(rr)} refg and {len(fr)} fbg rises for {n_cycles} cycles")
    read = np.maximum(rr, fr) + READ_PS * 1e-12
    flags = {}
    cross = []
    for name in ("pe_early", "pe_late"):
        at = np.interp(read, t, w[name])
        if np.any((at > 0.2 * vdd) & (at < 0.8 * vdd)):
            raise spice.SimulationError(f"{name} is between the rails at a read: not settled")
        flags[name] = (at > h).astype(int)
        cross.append(np.concatenate([measure.crossings(t, w[name], h, e) for e in ("rise", "fall")]))
    cross = np.concatenate(cross)
    settle = []
    for k in range(n_cycles):
        c = cross[(cross > min(rr[k], fr[k])) & (cross < read[k])]
        settle.append(max(0.0, float(c.max()) - max(rr[k], fr[k])) if c.size else 0.0)
    return fr - rr, flags["pe_early"], flags["pe_late"], np.array(settle)


def window_bounds(skew, early, late, step=STEP_PS * 1e-12):
    """The window's bounds from a sweep of rising skews (s; one run, or two runs that each hold a bound): the
    early bound midway between the last skew that set pe_early and the first that did not, the late bound
    midway between the last that left pe_late clear and the first that set it; those two skews may lie at most
    1.5 steps apart (a measured skew sits within 0.1 ps of its set value on a 2 ps time step). Returns (early, late, wrong): bounds in s and the count of wrong flags: pe_early
    set past its first clear cycle, pe_late clear past its first set one, both flags in one cycle."""
    skew = np.asarray(skew, dtype=float)
    early = np.asarray(early)
    late = np.asarray(late)
    if skew.ndim != 1 or skew.size < 3 or early.shape != skew.shape or late.shape != skew.shape:
        raise ValueError("window_bounds: skew, early and late must be equal 1-d sequences of 3 or more")
    if not np.all(np.isfinite(skew)) or np.any(np.diff(skew) <= 0):
        raise ValueError("window_bounds: the skews must rise through the sweep")
    if not set(np.unique(early)) <= {0, 1} or not set(np.unique(late)) <= {0, 1}:
        raise ValueError("window_bounds: flags must read 0 or 1")
    early, late = early.astype(int), late.astype(int)
    e_clear = np.flatnonzero(early == 0)
    l_set = np.flatnonzero(late == 1)
    if e_clear.size == 0 or e_clear[0] == 0 or l_set.size == 0 or l_set[0] == 0:
        raise ValueError("window_bounds: the sweep does not cross both bounds")
    i_e, i_l = int(e_clear[0]), int(l_set[0])
    for i in (i_e, i_l):
        if skew[i] - skew[i - 1] > step * 1.5:
            raise ValueError(f"window_bounds: a bound between {skew[i - 1] * 1e12:.2f} and {skew[i] * 1e12:.2f} ps, "
                             "further apart than a step")
    wrong = int(np.sum(early & late)) + int(early[i_e:].sum()) + int((late[i_l:] == 0).sum())
    return (skew[i_e - 1] + skew[i_e]) / 2, (skew[i_l - 1] + skew[i_l]) / 2, wrong


def run_one(vdd, seed=None, tag=None, bounds=None):
    """One run, mc = 0 or mc = 1 at a fixed seed, the whole sweep or NARROW_PS about bounds (early, late; ps):
    bounds (s), wrong flags, settling (s), supply current (A). A bound outside a narrow sweep raises
    ValueError."""
    cycles, sweep, checks = plan(bounds)
    tag = tag or ("mc0" if seed is None else f"mc{seed}")
    d = spice.run_dir(tag)
    text, tstop = stim(cycles, vdd)
    (d / "corner.spice").write_text(f".include {spice.corner_header()}\n")
    (d / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    (d / "stim.inc").write_text(text)
    params = {"tstop": f"{tstop:.0f}p", "tstep": _STEP[0]}
    if seed is not None:
        params.update(seed=seed, mc=1)
    n_runs = len(spice.RUNS)
    try:
        log = spice.run(spice.deck_params(DECK, params), d, "pwin", expect=("pwin.dat",))
    except spice.SimulationError:
        text = (d / "pwin.log").read_text(errors="replace") if (d / "pwin.log").exists() else ""
        if "timestep too small" not in text.lower() or params["tstep"] == TSTEP_RETRY:
            raise
        _STEP[0] = TSTEP_RETRY
        # as the loop and paths decks: the step changes the numerics, not the circuit (ff_m40c at -40 C stopped
        # at 2 ps as a flop resolved); the log stays beside the rerun's
        (d / "pwin.log").rename(d / "pwin.2p.log")
        print(f"# {tag}: stopped at a {TSTEP} step (see {d / 'pwin.2p.log'}); again at {TSTEP_RETRY}", flush=True)
        log = spice.run(spice.deck_params(DECK, dict(params, tstep=TSTEP_RETRY)), d, "pwin", expect=("pwin.dat",))
    w = spice.read_wrdata(d / "pwin.dat", ["refg", "fbg", "pe_early", "pe_late"])
    skew, early, late, settle = cycle_reads(w, vdd, len(cycles))
    lo, hi, wrong = window_bounds(skew[sweep], early[sweep], late[sweep])
    wrong += sum(int(early[k] != e) + int(late[k] != l) for k, (e, l) in zip(checks, WANT))
    r = dict(early=lo, late=hi, wrong=wrong, settle=float(settle.max()), idd=-spice.meas(log, "idd"),
             cpu=sum(x[1] for x in spice.RUNS[n_runs:]))
    print(f"# {tag}: early bound {lo * 1e12:+.2f} ps, late bound {hi * 1e12:+.2f} ps, wrong flags {wrong}, "
          f"settled {r['settle'] * 1e12:.1f} ps after the later edge, {len(cycles)} cycles, "
          f"{r['cpu']:.1f} CPU-s", flush=True)
    return r


def seed_run(vdd, seed, bounds):
    """A seed's run about the mc = 0 bounds (ps); the whole sweep where a bound lies outside."""
    try:
        return run_one(vdd, seed, bounds=bounds)
    except ValueError as exc:
        print(f"# mc{seed}: {exc}; the whole sweep", flush=True)
    try:
        return run_one(vdd, seed, tag=f"mc{seed}_whole")
    except ValueError as exc:
        raise spice.SimulationError(f"mc{seed}: {exc}")


def model_window(vdd, tag="model_window"):
    """The window at the bench's corner for the model (model/pfd.sv's pe_window): one sweep at mc = 0 in
    folder tag. Returns (early, late) bounds in s, early negative."""
    r = run_one(vdd, None, tag)
    if r["wrong"]:
        raise spice.SimulationError(f"the window deck read {r['wrong']} wrong flags")
    return r["early"], r["late"]


def main():
    t_start = time.time()
    vdd = spice.header_vdd(spice.corner_header())
    workers = int(os.environ.get("LUARIN_WORKERS", "2"))
    try:
        nom = run_one(vdd)
    except ValueError as exc:
        raise spice.SimulationError(f"mc = 0: {exc}")
    around = (nom["early"] * 1e12, nom["late"] * 1e12)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as ex:
        seeds = list(ex.map(lambda sd: seed_run(vdd, sd, around), SEEDS))
    runs = [nom] + seeds
    if len({round(r["early"] * 1e15) for r in seeds} | {round(r["late"] * 1e15) for r in seeds}) < 3:
        raise spice.SimulationError("mismatch runs gave the same bounds: mismatch is not applied")
    early = [abs(r["early"]) * 1e12 for r in runs]
    late = [abs(r["late"]) * 1e12 for r in runs]
    # bounds as magnitudes (ps): mc = 0, then the least and largest over mc = 0 and seeds 1-10, and the sigma
    # over the seeds
    spice.emit("pwin_early_mc0_ps", early[0])
    spice.emit("pwin_late_mc0_ps", late[0])
    spice.emit("pwin_early_min_ps", min(early))
    spice.emit("pwin_early_max_ps", max(early))
    spice.emit("pwin_late_min_ps", min(late))
    spice.emit("pwin_late_max_ps", max(late))
    spice.emit("pwin_early_sigma_ps", float(np.std(early[1:], ddof=1)))
    spice.emit("pwin_late_sigma_ps", float(np.std(late[1:], ddof=1)))
    # wrong flags over all runs; slowest settling after the later edge (ps); supply power at 250 MHz (uW): the
    # mc = 0 deck's mean energy a cycle (its cycles are 225-500 ps) once a reference period
    cycles = plan()[0]
    spice.emit("pwin_errors", sum(r["wrong"] for r in runs), "{:d}")
    spice.emit("pwin_settle_ps", max(r["settle"] for r in runs) * 1e12)
    spice.emit("pwin_power_uw", nom["idd"] * vdd * np.mean([c[2] for c in cycles]) * 1e-12 * 250e6 * 1e6)
    spice.emit("tstep_ps", float(_STEP[0].rstrip("p")))
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "pwin")
