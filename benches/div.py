#!/usr/bin/env python3
# ==============================================================================
# div.py                Divider bench: counts, gates and select window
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

# The ends of what the divider must count: 3.5 GHz, the bottom of the output range (the longest periods,
# over which the TSPC flops' dynamic nodes must hold), and the test top, 1.2 x the ring's top (the shortest
# periods, where the select window's margins against the fb edges are smallest: the gate delays that set
# them do not scale with the period). 4.5 GHz lies between the two on both counts and is not run (CI time).
F_GHZ = (3.5, 6.5)          # 6.5 GHz stands for 1.2 x the ring's top frequency until the ring is measured
N_LIST = (14, 15, 16, 17, 18)
MARGIN_PS = 15.0            # sel edges against the fb edges they straddle
TEDGE_PS = 15.0             # ideal source edges before the bench drivers
START_LAG = 0.1             # the ring's first cycle after standing still is slower: fb fell 175 ps after
                            # refc at T = 289 ps in the transistor loop (T/2 + 0.1 T)
# rstb release in ref's low phase before the start edge: 40 ps before fb's rise there (a release that
# races that edge), 0.3 ns after ref's fall, 0.5 ns before the start edge
RELEASES = ("race", "early", "late")
RACE_LEAD_PS, EARLY_PS, LATE_PS = 40.0, 300.0, 500.0

DECK = ROOT / "benches" / "div.sp"


def stimulus(n, f_ghz, release):
    """Source edge times (ps) for one run; levels are 0/1, scaled to vdd in the deck.

    The ring's start as the loop shows it: while reset (inj_en = 1) fb is the inverse of ref delayed by
    the ring, D = T/2 + START_LAG * T, so fb rises D after ref falls and stands high until D after the start
    edge t0; it has no rising edge at t0. Its rising edges after t0 are #1 at t0 + D + T/2, ..., #N at
    t0 + N T + START_LAG * T, where the next ref edge meets it (lock); later counts run N T each.
    release: when rstb rises in ref's low phase before t0 (RELEASES).
    """
    T = 1e3 / f_ghz
    NT = n * T
    lag = START_LAG * T
    D = T / 2 + lag                      # ring delay ref -> fb after standing still
    t_a = 400.0 + T                      # first ref rising edge (reset held from power-up)
    t0 = t_a + NT                        # ref edge that starts the ring after the release
    t_fall = t_a + NT / 2                # ref falling edge before t0; fb rises at t_fall + D
    t_rel = {"race": t_fall + D - RACE_LEAD_PS,        # just before fb's rise in reset
             "early": t_fall + EARLY_PS,
             "late": t0 - LATE_PS}[release]
    t1 = t0 + NT + lag                   # second start-of-count ref edge, at fb's N-th rise
    t_pll = t1 + NT + NT / 2             # inj_en falls, far from any window
    t_end = t1 + 2 * NT + T              # one gated edge in PLL mode, at t1 + 2 NT
    ref_edges = [(t_a, 1), (t_fall, 0), (t0, 1), (t0 + NT / 2, 0)]
    k = 0
    while t1 + k * NT < t_end:
        ref_edges += [(t1 + k * NT, 1), (t1 + k * NT + NT / 2, 0)]
        k += 1
    fb_edges = [(t_a + D, 0), (t_fall + D, 1)]
    t = t0 + D
    while t < t_end:
        fb_edges += [(t, 0), (t + T / 2, 1)]
        t += T
    return dict(T=T, NT=NT, t_a=t_a, t0=t0, t1=t1, t_rel=t_rel, t_pll=t_pll, t_end=t_end,
                release=release, ref_edges=ref_edges, fb_edges=fb_edges)


def stim_text(st):
    """The four PWL sources of one run, each edge TEDGE_PS long around its time, levels 0/1 x vdd."""
    def src(edges, v0):
        pts = [(0.0, v0)]
        level = v0
        for t, lv in edges:
            pts.append((t - TEDGE_PS / 2, level))
            pts.append((t + TEDGE_PS / 2, lv))
            level = lv
        return " ".join(f"{t:.3f}p {{{v}*vdd}}" for t, v in pts)

    return "\n".join([f"Vfb fbs 0 PWL({src(st['fb_edges'], 1)})",
                      f"Vref refs 0 PWL({src(st['ref_edges'], 0)})",
                      f"Vrstb rstbs 0 PWL({src([(st['t_rel'], 1)], 0)})",
                      f"Vinj injs 0 PWL({src([(st['t_pll'], 0)], 1)})"]) + "\n"


def check_run(w, n, st, vdd):
    """Checks of one run. Returns (errors, list of sel margins in ps, skews in ps, notes)."""
    t = w["time"] * 1e12
    h = vdd / 2
    fb_r, fb_f = measure.crossings(t, w["fb"], h, "rise"), measure.crossings(t, w["fb"], h, "fall")
    ref_r = measure.crossings(t, w["ref"], h, "rise")
    sel_r, sel_f = measure.crossings(t, w["sel"], h, "rise"), measure.crossings(t, w["sel"], h, "fall")
    sb_r, sb_f = measure.crossings(t, w["selb"], h, "rise"), measure.crossings(t, w["selb"], h, "fall")
    fbg_r = measure.crossings(t, w["fbg"], h, "rise")
    refg_r = measure.crossings(t, w["refg"], h, "rise")
    T, NT, t0 = st["T"], st["NT"], st["t0"]
    errs, margins, skews, notes = 0, [], [], []

    def fail(msg):
        nonlocal errs
        errs += 1
        notes.append(msg)

    # the divider's own view of t0: the ref rising edge at its input nearest the source edge
    if len(ref_r) == 0:
        fail("no ref edge")
        return errs, margins, skews, notes
    t0d = ref_r[np.argmin(abs(ref_r - t0))]
    # fbg: expected at fb's k*N-th rising edge after t0, k = 1..3 (the third in PLL mode)
    fb_after = fb_r[fb_r > t0d + T / 4]
    n_exp = 3
    if len(fbg_r[fbg_r < t0d + NT - T / 2]) > 0:
        fail(f"fbg rose before the first count ended at {fbg_r[0]:.0f} ps")
    fbg_ok = fbg_r[fbg_r >= t0d + NT - T / 2]
    if len(fbg_ok) != n_exp:
        fail(f"{len(fbg_ok)} fbg edges after the start, {n_exp} expected")
    for k, tg in enumerate(fbg_ok[:n_exp], start=1):
        # the fb rising edge that fbg follows, and its ordinal after t0
        prior = fb_after[fb_after <= tg]
        if len(prior) == 0 or tg - prior[-1] > T / 2:
            fail(f"fbg at {tg:.0f} ps follows no fb rising edge")
            continue
        ordinal = len(prior)
        if ordinal != k * n:
            fail(f"fbg {k} at fb rising edge {ordinal} after the start, {k * n} expected")
        # R1 skew at the lock alignment: the ref edge at this gated edge
        tr = ref_r[np.argmin(abs(ref_r - prior[-1]))]
        tgr = refg_r[refg_r >= tr]
        if len(tgr) and abs(tr - prior[-1]) < T / 4:
            skews.append((tgr[0] - tr) - (tg - prior[-1]))
    # refg at every ref rising edge
    if len(refg_r) != len(ref_r):
        fail(f"{len(refg_r)} refg edges for {len(ref_r)} ref edges")
    # reset: sel = 1, selb = 0 from shortly after the start until the release
    m = (t > 300.0) & (t < st["t_rel"])
    if np.any(w["sel"][m] < 0.9 * vdd) or np.any(w["selb"][m] > 0.1 * vdd):
        fail("sel/selb not held 1/0 during reset with inj_en = 1")
    # reset release: sel closes after t0 and before fb's first fall after it
    fb_fall0 = fb_f[fb_f > t0d][0]
    c = sel_f[(sel_f > st["t_rel"]) & (sel_f < t0d + NT / 2)]
    if len(c) != 1:
        fail(f"{len(c)} sel closings after the release")
    else:
        margins += [c[0] - t0d, fb_fall0 - c[0]]
        if c[0] - t0d < MARGIN_PS or fb_fall0 - c[0] < MARGIN_PS:
            fail(f"release window closes at t0 + {c[0] - t0d:.1f} ps (fb falls at +{fb_fall0 - t0d:.1f})")
        sbr = sb_r[(sb_r > st["t_rel"]) & (sb_r < c[0] + T / 2)]
        if len(sbr) != 1 or sbr[0] >= c[0]:
            fail("selb does not rise before sel falls at the release")
    # MDLL windows at fb's N-th rising edges k = 1, 2 (ref edges t0 + NT, t0 + 2 NT)
    for k in (1, 2):
        if len(fb_after) < k * n:
            fail("fb too short")
            continue
        tn = fb_after[k * n - 1]                       # N-th rising edge
        tf_prev = fb_f[fb_f < tn][-1]                  # (N-1)-th falling edge
        tf_next = fb_f[fb_f > tn][0]                   # N-th falling edge
        o = sel_r[(sel_r > tn - NT / 2) & (sel_r < tn + T)]
        cl = sel_f[(sel_f > tn - NT / 2) & (sel_f < tn + NT / 2)]
        if len(o) != 1 or len(cl) != 1:
            fail(f"window {k}: {len(o)} openings, {len(cl)} closings")
            continue
        mo = [o[0] - tf_prev, tn - o[0]]
        mc = [cl[0] - tn, tf_next - cl[0]]
        margins += mo + mc
        if min(mo + mc) < MARGIN_PS:
            fail(f"window {k}: open {mo[0]:.1f}/{mo[1]:.1f} ps, close {mc[0]:.1f}/{mc[1]:.1f} ps")
        sbf = sb_f[(sb_f > o[0] - T) & (sb_f < tn)]
        sbr = sb_r[(sb_r > tn - T / 2) & (sb_r < tf_next)]
        if len(sbf) != 1 or sbf[0] <= o[0]:
            fail(f"window {k}: selb does not fall after sel rises")
        if len(sbr) != 1 or sbr[0] >= cl[0]:
            fail(f"window {k}: selb does not rise before sel falls")
    # no other sel activity in MDLL mode than the windows checked
    mdll = (sel_r > st["t_rel"]) & (sel_r < st["t_pll"])
    if np.count_nonzero(mdll) != 2:
        fail(f"{np.count_nonzero(mdll)} sel openings in MDLL mode, 2 expected")
    # PLL mode: sel = 0, selb = 1 throughout
    m = t > st["t_pll"] + 300.0
    if np.any(w["sel"][m] > 0.1 * vdd) or np.any(w["selb"][m] < 0.9 * vdd):
        fail("sel/selb not 0/1 in PLL mode")
    return errs, margins, skews, notes


def power_mw(w, st, vdd):
    t = w["time"]
    a, b = st["t1"] * 1e-12, (st["t1"] + st["NT"]) * 1e-12
    m = (t >= a) & (t <= b)
    i = -w["idiv"][m]
    return vdd * np.trapezoid(i, t[m]) / (t[m][-1] - t[m][0]) * 1e3


# Transients side by side: signoff's fault rerun of this bench runs it alone at three corners, and the
# machine's other cores would stand idle. Each ngspice process runs one thread in its own folder.
# DIV_WORKERS: fewer on a shared machine.
WORKERS = int(os.environ.get("DIV_WORKERS", "3"))


def one_run(job):
    i, j, f, n = job
    release = RELEASES[(i + j) % len(RELEASES)]
    st = stimulus(n, f, release)
    d = spice.run_dir(f"n{n}_f{f}")
    (d / "corner.spice").write_text(f".include {spice.corner_header()}\n")
    (d / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    (d / "div_stim.inc").write_text(stim_text(st))
    params = {"ndiv": n, "tstop": f"{st['t_end']:.1f}p"}
    spice.run(spice.deck_params(DECK, params), d, "div", expect=["wave.txt"])
    return release, st, spice.read_wrdata(d / "wave.txt", ["fb", "ref", "sel", "selb", "fbg", "refg", "idiv"])


def main():
    start = time.time()
    vdd = spice.header_vdd()
    errors, margins, skews, powers = 0, [], [], []
    jobs = [(i, j, f, n) for i, f in enumerate(F_GHZ) for j, n in enumerate(N_LIST)]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        runs = list(ex.map(one_run, jobs))
    for (i, j, f, n), (release, st, w) in zip(jobs, runs):
        e, mg, sk, notes = check_run(w, n, st, vdd)
        errors += e
        margins += mg
        skews += sk
        if f == F_GHZ[-1]:
            powers.append(power_mw(w, st, vdd))
        mgs = f"{min(mg):.1f}" if mg else "n/a"
        sks = f"{max(abs(s) for s in sk):.3f}" if sk else "n/a"
        print(f"# N = {n}, f = {f} GHz, release {release}: errors {e}, sel margin min {mgs} ps, skew {sks} ps"
              + ("".join(f"\n#   {x}" for x in notes)), flush=True)
    if not skews or not margins:
        raise spice.SimulationError("no gated edge or window was measured")
    spice.emit("count_errors", errors)
    spice.emit("path_skew_ps", max(abs(s) for s in skews))
    spice.emit("sel_margin_min_ps", min(margins))
    spice.emit("div_power_mw", max(powers))
    spice.emit_times(start)


if __name__ == "__main__":
    spice.bench_main(main, "div")
