"""Divider bench (cell divider): counts, fb/ref gates and the select window, N = 14..18.

For each fb frequency and each N one ngspice transient runs, WORKERS at a time. The frequencies are the ends
of what the divider must count: 3.5 GHz, the bottom of the output range (the longest periods, over which the
TSPC flops' dynamic nodes must hold), and the test top, 1.2 x the ring's top (the shortest periods, where the
select window's margins against the fb edges are smallest: the gate delays that set them do not scale with
the period). 4.5 GHz lies between the two on both counts and is not run (CI time, issue section 9). fb and ref come from ideal PWL sources through identical bench inverter
drivers, so both reach the divider with ring-like edges. The run follows the MDLL start as the transistor
loop shows it: the divider is held in reset with inj_en = 1 while fb is the inverse of ref delayed by the
ring (T/2 plus a start lag of 0.1 T), so fb rises after ref's fall and stands high through the release and
the start edge t0 (no fb rising edge at t0); rstb rises while ref is low, at one of three times taken in
turn over the runs (40 ps before fb's rise in reset, a release racing that edge; 0.3 ns after ref's fall;
0.5 ns before t0); fb falls a ring delay after t0 and runs at period T, and ref then rises at every N-th
fb rising edge (the lock alignment). After two injected cycles inj_en falls (PLL mode) for one more
reference cycle.

Loads: sel and selb each drive a NAND2 input like the ring's mux; fbg and refg each drive a NAND2 input
like the PFD's. The divider has its own supply (for its power).

Checks, each failure adding one to count_errors:
  - fbg rises once a reference cycle, at fb's N-th rising edge after the start (N fb rising edges
    between fbg edges, the first N after t0: fb's rise in reset is never counted, whenever rstb rises),
    and never during reset; refg rises at every ref rising edge;
  - MDLL mode, the first count after the release included: sel opens once per cycle after fb's
    (N-1)-th falling edge and closes after its N-th rising edge, each edge at least 15 ps from the fb
    edges it straddles (open: after the (N-1)-th fall and before the N-th rise; close: after the N-th
    rise and before the N-th fall); after the reset release
    sel closes after t0 and before fb's first fall; selb overlaps sel at each change (selb falls after
    sel rises, and rises before sel falls); while reset, sel = 1 and selb = 0;
  - PLL mode: sel = 0 and selb = 1 at every sample, fbg still at every N-th edge.
Prints count_errors, path_skew_ps (R1: |(ref -> refg) - (fb -> fbg)| at the gated edges in lock),
sel_margin_min_ps (smallest sel margin over all windows), div_power_mw (divider supply power, largest
over N, at the test top) and the wall and ngspice CPU time of the bench (wall_s, cpu_s).
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from luarin import spice  # noqa: E402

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

DECK = """* divider bench: N = {n}, f_fb = {f_ghz} GHz
.include {header}
.include {netlist}
.options method=trap

* supplies ramp up from 0 V (no operating point: the count's dynamic nodes make it a poor DC problem)
Vdd vdd 0 PWL(0 0 50p {{vdd}})
Vdd_div vddd 0 PWL(0 0 50p {{vdd}})

* bench driver: two inverters from an ideal source, the second 1 fin for starved-stage-like edges
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=1 delvtrand=0
Cm m vss {{cwire}}
Cout out vss {{3*cwire}}
.ends bdrv
* load: one NAND2 input (2 fins), the other input held high
.subckt bnand a vdd vss
Np1 y a vdd vdd pmos_lvt nfin=2 delvtrand=0
Np2 y vdd vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 y a k vss nmos_lvt nfin=2 delvtrand=0
Nn2 k vdd vss vss nmos_lvt nfin=2 delvtrand=0
Cy y vss {{cwire}}
Ck k vss {{cwire}}
.ends bnand

Vfb fbs 0 PWL({fb_pwl})
Vref refs 0 PWL({ref_pwl})
Vrstb rstbs 0 PWL({rstb_pwl})
Vinj injs 0 PWL({inj_pwl})
{code_src}
Xdfb fbs fb vdd 0 bdrv
Xdref refs ref vdd 0 bdrv
Xdrs rstbs rstb vdd 0 bdrv
Xdinj injs inj_en vdd 0 bdrv
{code_drv}
Xdut fb ref n0 n1 n2 n3 n4 rstb inj_en sel selb fbg refg vddd 0 divider
Xl1 sel vdd 0 bnand
Xl2 selb vdd 0 bnand
Xl3 fbg vdd 0 bnand
Xl4 refg vdd 0 bnand

.save v(fb) v(ref) v(sel) v(selb) v(fbg) v(refg) i(Vdd_div)
.tran {tstep}p {tstop}p 0 {tstep}p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(fb) v(ref) v(sel) v(selb) v(fbg) v(refg) i(Vdd_div)
.endc
.end
"""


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


def build_deck(n, f_ghz, st):
    bits = [(n >> i) & 1 for i in range(5)]
    # each code bit through a bench driver (two inversions): source level = bit
    code_src = "\n".join(f"Vc{i} c{i}s 0 {{{b}*vdd}}" for i, b in enumerate(bits))
    code_drv = "\n".join(f"Xdc{i} c{i}s n{i} vdd 0 bdrv" for i in range(5))
    def src(edges, v0):
        pts = [(0.0, v0)]
        level = v0
        for t, lv in edges:
            pts.append((t - TEDGE_PS / 2, level))
            pts.append((t + TEDGE_PS / 2, lv))
            level = lv
        return " ".join(f"{t:.3f}p {{{v}*vdd}}" for t, v in pts)

    # 2 ps at every frequency: at ss_105c, 6.5 GHz, N = 18 (race release) 1 ps read the same count, a sel
    # margin 0.11 ps wider and a path skew 0.007 ps larger, at twice the CPU time (scratch runs of this deck)
    tstep = 2.0
    return DECK.format(
        n=n, f_ghz=f_ghz, header=spice.corner_header(), netlist=spice.cells_netlist(),
        fb_pwl=src(st["fb_edges"], 1), ref_pwl=src(st["ref_edges"], 0),
        rstb_pwl=src([(st["t_rel"], 1)], 0), inj_pwl=src([(st["t_pll"], 0)], 1),
        code_src=code_src, code_drv=code_drv, tstep=tstep, tstop=f"{st['t_end']:.1f}")


def crossings(t, v, level, rising):
    """Times (ps) where v crosses level upward (rising) or downward, linearly interpolated."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a >= level) & (b < level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def check_run(w, n, st, vdd):
    """Checks of one run. Returns (errors, list of sel margins in ps, skews in ps, notes)."""
    t = w["time"] * 1e12
    h = vdd / 2
    fb_r, fb_f = crossings(t, w["fb"], h, True), crossings(t, w["fb"], h, False)
    ref_r = crossings(t, w["ref"], h, True)
    sel_r, sel_f = crossings(t, w["sel"], h, True), crossings(t, w["sel"], h, False)
    sb_r, sb_f = crossings(t, w["selb"], h, True), crossings(t, w["selb"], h, False)
    fbg_r = crossings(t, w["fbg"], h, True)
    refg_r = crossings(t, w["refg"], h, True)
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


def vdd_of_header():
    text = Path(spice.corner_header()).read_text()
    import re
    m = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise spice.SimulationError("vdd not found in the corner header")
    return float(m.group(1))


# Transients side by side: signoff's fault rerun of this bench runs it alone at three corners, and the
# machine's other cores would stand idle. Each ngspice process runs one thread in its own folder.
WORKERS = 3


def one_run(job):
    i, j, f, n = job
    release = RELEASES[(i + j) % len(RELEASES)]
    st = stimulus(n, f, release)
    d = spice.run_dir(f"n{n}_f{f}")
    spice.run(build_deck(n, f, st), d, "div", expect=["wave.txt"])
    return release, st, spice.read_wrdata(d / "wave.txt", ["fb", "ref", "sel", "selb", "fbg", "refg", "idiv"])


def main():
    start = time.time()
    vdd = vdd_of_header()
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
