#!/usr/bin/env python3
"""Loop bench: the whole MDLL on transistors (spice/mdll.sp: mdll_core, every block but the stopped fcnt, whose
input stage loads fb), locked from preset codes.

Run by signoff at ndiv = 14 and 18 (SIGNOFF_NDIV). Sequence, as the logic would drive it:
  1. Preset band: a binary search on the whole top free-running (pump parked, divider in reset, vctrl held),
     four steps toward N·f_ref at vmid and the nearer of the last two bands, as the plan's band search does.
     Two more free-running points on that band's curve place the vctrl preset E_START slow.
  2. The transistor loop: ref from an ideal PWL through a two-inverter driver; ck_out loaded with 30 fF.
     Reset for RESET_CYCLES reference cycles (rstb = 0, cp_en = 0): the ring follows ref. rstb releases
     after a ref falling edge; the next ref rising edge starts the ring; cp_en rises at the following ref
     falling edge. A probe run of the same deck (one compared cycle) measures the first error from the
     preset, and one secant step moves the vctrl preset so that the first error is near E_START.
  3. The main run: LOOP_CYCLES compared cycles, then TRIM_CYCLES more. At compared edge STEP_EDGE the
     reference moves STEP_PS later for good (a phase step), so that the settling holds two independent
     events and the fit below can tell the lasting correction from the one-cycle one. After the
     LOOP_CYCLES, drift tracking's steps in lock: every trim bit changes at one ref edge, TRIM0 -> TRIM0 + 1
     at compared edge TRIM_UP_EDGE and back three cycles later (issue section 6).
  4. Figures (luarin.measure): locked (the architecture's criterion over the last 16 cycles), start_err_ps
     (largest |e_k| in the first four compared cycles), g_c and g_p (least-squares fit of
     d[k+1] = d[k] - g_c (e[k] - e_inf) - g_p (e[k] - e[k-1]), d = e - the step's own share, e_inf the
     static error, over the compared cycles from the second on: the first follows the ring's start, not an
     injection), phase_err_ps
     (output-referred, over the last TAIL_CYCLES), spur_dbc (ck_out phase sequence, same cycles), power_mw
     (mdll supply, same cycles), mux_dip_mv (finding R8), wall_s and cpu_s; all from the LOOP_CYCLES
     before the trim steps. After them: trim_edge_errors (output rising edges per reference cycle other than
     N, from the +1 step on) and trim_peak_ps (largest |e_k| after the +1 step).
  5. Mismatch (second review, case S4; finding L4): the loop run has mc = 0, so the pump bench's fixed-seed
     runs (benches/pump.py, seeds 1..10, mc = 1) are run here at the same corner: the pfd + cp balance skew
     and the paths after the conditioned reference (benches/paths.sp: refc -> refg against fb -> fbg, and
     the mux's refc and fb inputs), each seed less mc = 0, summed: the shift mismatch adds to the loop's
     static offset. phase_err_ps and spur_dbc take the worst total, magnitudes added (a bound):
     phase_err_ps = |phase error at mc = 0| + max |shift|; spur_dbc from the sawtooth amplitudes added,
     10^(spur/20) + f_out * max |shift|. The mc = 0 figures are printed as phase_err_mc0_ps and spur_mc0_dbc,
     the worst pump and paths shifts as pump_mc_shift_ps and paths_mc_shift_ps.
The run length is a fixed count of reference cycles; a loop that has not settled within it prints locked = 0.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from luarin import loopdesign, measure, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump  # noqa: E402  (the pump bench's mismatch runs)

ROOT = Path(__file__).resolve().parents[1]
F_REF = 250e6
T_REF = 1.0 / F_REF
T0 = 1e-9                 # first ref rising edge
RESET_CYCLES = 2          # ref cycles held in reset (e_k matched a 3-cycle reset to 0.01 ps at tt)
# compared ref cycles of the lock figures: with the five-stage ring's tuning starvers ss_105c, N = 18 settled
# slowest (slow root near 0.9 a cycle) and needed 26; on the current-summing ring g_c is 0.17-0.36 at every
# corner and N (slow root 0.83 or faster); at 22 cycles vctrl still moved 1.8 mV over the lock window at
# ff_m40c, N = 18 (the criterion allows 2 mV), so 24
LOOP_CYCLES = int(os.environ.get("LOOP_CYCLES", "24"))
TRIM_UP_EDGE = LOOP_CYCLES    # then drift tracking's steps in lock: trim +1 at this compared edge ...
TRIM_DOWN_EDGE = TRIM_UP_EDGE + 2   # ... and -1 here (back to TRIM0): the peak follows each step within one edge
TRIM_CYCLES = 4               # compared cycles after the +1 step
TRIM_DELAY = 60e-12           # the logic's clock-to-output after the ref edge
V_AIM = float(os.environ.get("LOOP_V_AIM", "0.45"))   # band search at this share of vdd: vmid (make loop-edges: near VL, VH)
TRIM0 = 31                    # preset trim: the step to 32 changes every trim bit at one edge (011111 -> 100000)
TAIL_CYCLES = 8           # last cycles for phase error, spur and power
LOCK_WINDOW = 16          # the architecture's lock criterion, last 16 cycles
STEP_EDGE = 2             # compared edge at which ref moves STEP_PS later
STEP_PS = 4.0             # 40 to 200 times the fit's residual; a larger step excites the slow mode more. A whole
#                           number of TSTEP and TSTEP_RETRY: a 3 ps step put the moved ref edges between grid points
#                           and the deck stopped on "timestep too small" there (ss_105c, N = 18)
TSTEP = os.environ.get("LOOP_TSTEP", "2p")   # max step: 110 steps a cycle at 4.5 GHz
TSTEP_RETRY = "1p"        # a deck that stops on "timestep too small" at TSTEP runs again at this step
VCONT0 = "0.5*vdd"       # corrector control preset
PROBE_CYCLES = 1           # compared cycles of the probe run that trims the vctrl preset
# preset phase error of the first compared cycle (fb late): the loop_start row asks >= 10 ps; from 34 ps (tt,
# N = 18) the loop was caught in a period-two state (doc/design-notes.md); make capture-range sets larger ones
E_START = float(os.environ.get("LOOP_E_START_PS", "13")) * 1e-12
# make pll-settle: PLL mode (inj_en = 0) from a free-running offset for LOOP_PLL_CYCLES, then the hand-over to
# MDLL mode at a reference edge and LOOP_MDLL_CYCLES more
PLL_CYCLES = int(os.environ.get("LOOP_PLL_CYCLES", "0"))
PLL_OFFSET = float(os.environ.get("LOOP_F_OFFSET", "0.02"))
MDLL_AFTER = int(os.environ.get("LOOP_MDLL_CYCLES", "12"))
PLL_E_HANDOVER = 40e-12   # the plan's hand-over: |e_k| inside 40 ps
# capture runs outside CI (make cap-*) leave out the mismatch decks, which only move phase_err_ps and spur_dbc
MISMATCH = os.environ.get("LOOP_MISMATCH", "1") != "0"
SAVE = ("v(ref) v(xdut.refg) v(xdut.fbg) v(ck_out) v(xdut.vctrl) v(fb) i(vdd) "
        "v(xdut.sel) v(xdut.selb) v(xdut.xring.mx)")


def note(text):
    """A diagnostic line: to stderr, so that only figures stand on stdout."""
    print(f"# {text}", file=sys.stderr, flush=True)


def corner_vdd():
    return float(spice.env("SIGNOFF_VDD"))


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


DRIVER = """* bench clock driver: ideal PWL, then two transistor inverters (real source impedance, real edges)
.subckt bench_drv a y vdd vss
Nd1p m a vdd vdd pmos_lvt nfin=4
Nd1n m a vss vss nmos_lvt nfin=4
Nd2p y m vdd vdd pmos_lvt nfin=8
Nd2n y m vss vss nmos_lvt nfin=8
* wire loads like every local net: without them a deck at ff -40 C stopped on "timestep too small" at m
Cm m vss {cwire}
Cy y vss {cwire}
.ends bench_drv
"""


# fcnt is stopped (cnt_en low) through every run of this bench: fb sees its input stage, the same devices as in
# spice/fcnt.sp, whose output carries its wire load; the counter behind it (243 devices, a third more CPU a
# time point) reaches the loop only through the ideal supply.
FCNT_STOPPED = "xfcin fb fbn_cnt vdd 0 fcnt_in"


def deck_head(title):
    """The lines every deck of this bench starts with: corner, cells, the top, the driver, the supplies
    (the mdll's own, for power_mw, and the bench drivers' apart)."""
    return f"""* {title}
.include {spice.corner_header()}
.include {spice.cells_netlist()}
.include {ROOT / 'spice' / 'mdll.sp'}
{DRIVER}
.options method=trap klu
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}"""


def freerun_deck(n, band, vdd, vctrl, tstop=4.5e-9):
    """The whole top, free-running: PLL mode, pump parked, divider in reset, vctrl held at a preset value.

    Every block loads the ring as in the loop, so the frequency measured here is the loop's own ring's.
    """
    return f"""{deck_head(f"free-running ring in the whole top: band {band}, trim {TRIM0}, vctrl {vctrl:.4f} V")}
vref refi 0 0
xrd refi ref vddb 0 bench_drv
{codes(n, band)}
vrst rstb 0 0
vhold vc_hold 0 0
vcpen cp_en 0 0
vinj inj_en 0 0
xdut ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold ck_out hi lo fb vdd 0 mdll_core
{FCNT_STOPPED}
cload ck_out 0 30f
.ic v(xdut.vctrl)={vctrl:.5f} v(xdut.xlpf.rz)={vctrl:.5f} v(xdut.vcont)={{{VCONT0}}}
.save v(fb) v(xdut.vctrl)
.tran {TSTEP} {tstop:.4g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(fb) v(xdut.vctrl)
.endc
.end
"""


FREERUN_FROM = 1.5e-9      # bias and ring started: the period is within 0.5 % of its 5 ns value (tt)
FREERUN_STOP = 3.5e-9      # four or more whole cycles down to 2 GHz (the bands the search visits run at 3 GHz and more)


def ring_point(n, band, vdd, vctrl, workdir, tag):
    """(mean vctrl, frequency) of the free-running ring over FREERUN_FROM..FREERUN_STOP.

    In PLL mode the filter's R separates C2 from C1, so the start-up kick moves vctrl by some mV: the
    frequency is paired with the vctrl it was measured at, not with the preset. The probe run of the loop
    corrects what this pairing misses.
    """
    spice.run(freerun_deck(n, band, vdd, vctrl, tstop=FREERUN_STOP), workdir, tag, expect=["ring.dat"])
    w = spice.read_wrdata(workdir / "ring.dat", ["fb", "vctrl"])
    rises = measure.crossings(w["time"], w["fb"], vdd / 2, "rise")
    rises = rises[rises > FREERUN_FROM]
    if len(rises) < 4:
        raise spice.SimulationError(f"band {band}: the ring did not oscillate ({len(rises)} edges)")
    sel = (w["time"] >= rises[0]) & (w["time"] <= rises[-1])
    return float(np.mean(w["vctrl"][sel])), (len(rises) - 1) / (rises[-1] - rises[0])


def preset(n, vdd, workdir):
    """Preset band and vctrl, as the logic's band search and a vctrl offset would leave them.

    Band: four binary steps toward N·f_ref with vctrl at V_AIM (vmid unless make loop-edges sets it), then
    the nearer of the last two bands (the plan's search). vctrl: from two points of the chosen band's curve
    (V_AIM and 30 mV toward the aim), the value at which the ring runs E_START slow; the loop's probe run
    then corrects it.
    """
    target = n * F_REF
    v_aim = V_AIM * vdd
    band, step, seen = 8, 4, {}
    for _ in range(4):
        seen[band] = ring_point(n, band, vdd, v_aim, workdir, f"band{band}")
        band = band - step if seen[band][1] > target else band + step
        band = min(max(band, 0), 15)
        step = max(step // 2, 1)
    if band not in seen:
        seen[band] = ring_point(n, band, vdd, v_aim, workdir, f"band{band}")
    best = min(seen, key=lambda b: abs(seen[b][1] - target))
    f_start = target / (1 + E_START / T_REF)
    v1, f1 = seen[best]
    v2, f2 = ring_point(n, best, vdd, v1 + (0.03 if f_start > f1 else -0.03), workdir, f"slope{best}")
    kvco = (f2 - f1) / (v2 - v1)
    if kvco <= 0:
        raise spice.SimulationError(f"band {best}: frequency does not rise with vctrl ({kvco:.3g} Hz/V)")
    v_start = v2 + (f_start - f2) / kvco
    return best, {b: f for b, (v, f) in seen.items()}, kvco, v_start


def codes(n, band, trim_pwl=None):
    """The preset codes as the logic would hold them (the logic is not built yet): N, band, trim TRIM0.

    trim_pwl: [(t, code), ...], the trim code from each time t on, as the logic's drift tracking steps it at
    a reference edge (every bit through one source edge, 20 ps, at the same time); None: TRIM0 throughout.
    """
    nb, b = bits(n, 5), bits(band, 4)
    lines = [f"vn{i} n{i} 0 {{{nb[i]}*vdd}}" for i in range(5)]
    lines += [f"vb{i} b{i} 0 {{{b[i]}*vdd}}" for i in range(4)]
    for i in range(6):
        level = bits(TRIM0, 6)[i]
        if not trim_pwl:
            lines.append(f"vt{i} t{i} 0 {{{level}*vdd}}")
            continue
        pts = [(0.0, level)]
        for t, code in trim_pwl:
            new = bits(code, 6)[i]
            pts += [(t, pts[-1][1]), (t + 20e-12, new)]
        lines.append(f"vt{i} t{i} 0 pwl(" + " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in pts) + ")")
    return "\n".join(lines)


def ref_pwl(t_stop, step_at=None, step=0.0, edge=20e-12):
    """The reference's ideal PWL: a 250 MHz square with 20 ps edges, every edge from step_at on moved
    step later (a phase step; None: none)."""
    pts = [(0.0, 0)]
    k = 0
    while True:
        t_r = T0 + k * T_REF
        if t_r > t_stop:
            break
        d = step if step_at is not None and t_r >= step_at - T_REF / 4 else 0.0
        for t, lo in ((t_r + d, 1), (t_r + T_REF / 2 + d, 0)):
            pts += [(t - edge / 2, 1 - lo), (t + edge / 2, lo)]
        k += 1
    return " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in pts)


def loop_deck(n, band, vdd, v_start, t_stop, step_at=None, step=0.0, tstep=TSTEP, trim_pwl=None, t_inj=None):
    # rstb and vc_hold release 1 ns after a ref falling edge: by then fb has answered that edge (it rises
    # about a ring stage chain after ref falls while the mux passes ref), so the release cannot race an fb
    # edge into the count. cp_en (which also releases the PFD's reset) follows one reference cycle later,
    # between the start edge and the first compared edge.
    t_rel = T0 + (RESET_CYCLES - 1) * T_REF + T_REF / 2 + 1.0e-9
    t_cp = t_rel + T_REF
    edge = 20e-12
    return f"""{deck_head(f"luarin-mdll loop bench: N = {n}, band {band}, trim {TRIM0}")}
* ref: 250 MHz ideal PWL square with 20 ps edges (a phase step of {step * 1e12:.1f} ps from {(step_at or 0) * 1e9:.3f} ns), then the two-inverter driver
vref refi 0 pwl({ref_pwl(t_stop, step_at, step, edge)})
xrd refi ref vddb 0 bench_drv
* preset codes from the logic (not built yet): N, band, trim (stepped at ref edges in lock: drift tracking)
{codes(n, band, trim_pwl)}
* sequence controls (the logic's outputs), released at ref falling edges
vrst rstb 0 pwl(0 0 {t_rel:.6g} 0 {t_rel + edge:.6g} {{vdd}})
vhold vc_hold 0 0
vcpen cp_en 0 pwl(0 0 {t_cp:.6g} 0 {t_cp + edge:.6g} {{vdd}})
{inj_source(t_inj, edge)}
xdut ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold ck_out hi lo fb vdd 0 mdll_core
{FCNT_STOPPED}
* the converter's sampling switches
cload ck_out 0 30f
* start: the filter's capacitors at the preset vctrl (the logic's hold would leave vmid; the preset offset
* stands for the start error), the corrector's control near its settled value
.ic v(xdut.vctrl)={v_start:.5f} v(xdut.xlpf.rz)={v_start:.5f} v(xdut.vcont)={{{VCONT0}}}
.save {SAVE}
.tran {tstep} {t_stop:.6g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(xdut.refg) v(xdut.fbg) v(ck_out) v(xdut.vctrl) v(fb) i(vdd)
wrdata mux.dat v(xdut.sel) v(xdut.selb) v(xdut.xring.mx)
.endc
.end
"""


def inj_source(t_inj, edge):
    """inj_en: MDLL mode throughout (t_inj None), or PLL mode until the hand-over at t_inj."""
    if t_inj is None:
        return "vinj inj_en 0 {vdd}"
    return f"vinj inj_en 0 pwl(0 0 {t_inj:.6g} 0 {t_inj + edge:.6g} {{vdd}})"


_STEP = [TSTEP]             # the step of the next loop deck: TSTEP_RETRY once a deck of this run needed it


def run_loop(work, tag, *args, **kw):
    """Run a loop deck at TSTEP; one that stops on "timestep too small" runs again at TSTEP_RETRY, and so do
    the later decks of this bench run (the step changes the numerics, not the circuit or the check). At
    ff_m40c, N = 18 the decks stopped at 2 ps as the PFD's up and dn rose together (reset), 13-65 ns into the
    run, with gear, reltol 2e-3 or itl4 = 100 alike (design notes). Returns the step used."""
    if _STEP[0] == TSTEP_RETRY:
        spice.run(loop_deck(*args, tstep=TSTEP_RETRY, **kw), work, tag, expect=["loop.dat", "mux.dat"])
        return TSTEP_RETRY
    try:
        spice.run(loop_deck(*args, **kw), work, tag, expect=["loop.dat", "mux.dat"])
        return TSTEP
    except spice.SimulationError as exc:
        log = Path(work) / f"{tag}.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        if "timestep too small" not in text.lower():
            raise
        # the ngspice text stays in the log: signoff reads an ngspice error quoted in the output as a failed run
        note(f"{Path(work) / tag}: stopped at a {TSTEP} step (see {log.with_suffix(f'.{TSTEP}.log')}); run again at "
             f"{TSTEP_RETRY}")
        log.rename(log.with_suffix(f".{TSTEP}.log"))
    _STEP[0] = TSTEP_RETRY
    spice.run(loop_deck(*args, tstep=TSTEP_RETRY, **kw), work, tag, expect=["loop.dat", "mux.dat"])
    return TSTEP_RETRY


def mux_dip(work, vdd, t_from):
    """Worst excursion of the ring's mux output from its rail as each select window closes (finding R8), and
    the least time from the injected edge at the mux output to the close (V, s).

    At the close, refc and fb are both high and the mux hands over from refc to fb, its output held at one
    rail: a hazard would show as an excursion toward the other. Taken from 5 ps before to 40 ps after each
    sel falling edge after t_from, against the rail mx stands at when sel crosses. The injected edge passes
    mx 25-35 ps before the close on the current-summing ring; a window that opened 20 ps before the close
    read that edge itself as a 0.7 V excursion.
    """
    m = spice.read_wrdata(work / "mux.dat", ["sel", "selb", "mx"])
    closes = measure.crossings(m["time"], m["sel"], vdd / 2, "fall")
    closes = closes[closes > t_from]
    if len(closes) == 0:
        raise spice.SimulationError("no select window closed in the measured cycles")
    edges = np.sort(np.concatenate([measure.crossings(m["time"], m["mx"], vdd / 2, e) for e in ("rise", "fall")]))
    worst, margin = 0.0, np.inf
    for tc in closes:
        sel = (m["time"] >= tc - 5e-12) & (m["time"] <= tc + 40e-12)
        high = np.interp(tc, m["time"], m["mx"]) > vdd / 2
        dev = vdd - float(np.min(m["mx"][sel])) if high else float(np.max(m["mx"][sel]))
        worst = max(worst, dev)
        before = edges[edges < tc]
        if before.size:
            margin = min(margin, tc - before[-1])
    return worst, margin


def first_error(work, vdd, t_ring_start):
    """e_k of the first compared reference cycle of a loop run (fbg minus refg, s)."""
    w = spice.read_wrdata(work / "loop.dat", ["ref", "refg", "fbg", "ck_out", "vctrl", "fb", "ivdd"])
    refg = measure.crossings(w["time"], w["refg"], vdd / 2, "rise")
    fbg = measure.crossings(w["time"], w["fbg"], vdd / 2, "rise")
    refg = refg[refg > t_ring_start + T_REF / 2]
    if len(refg) < 1:
        raise spice.SimulationError("the probe run has no compared reference edge")
    return float(measure.edge_errors(refg, fbg)[0])


def mismatch(vdd, workdir):
    """pump.Shifts of the pfd + cp balance and the paths over the pump bench's fixed seeds (mc = 1), in ps."""
    sh = pump.mismatch_shifts(vdd, prefix=f"{workdir}/")
    note(f"mc = 0: pfd + cp balance {sh.mc0['bal']:+.3f} ps, paths {sh.mc0['paths']:+.3f} ps; shifts "
         "pump/paths/total (ps): " + "; ".join(f"{sd}: {p:+.2f}/{q:+.2f}/{t:+.2f}" for sd, p, q, t in
                                              zip(pump.MC_SEEDS, sh.pump, sh.paths, sh.total)))
    return sh


def bw_fit_mhz(fit):
    """The -3 dB point of the fitted recursion (luarin.loopdesign.fit_bw_hz), MHz. A fit that peaks above
    -3 dB up to f_ref/2 reads f_ref/2; an unstable fit has no bandwidth and fails the run."""
    bw = loopdesign.fit_bw_hz(fit.g_c, fit.g_p, F_REF)
    if bw is not None:
        return bw / 1e6
    roots = np.roots([1.0, -(1.0 - fit.g_c - fit.g_p), -fit.g_p])
    if np.max(np.abs(roots)) >= 1.0:
        raise spice.SimulationError(f"the fitted loop (g_c {fit.g_c:.3f}, g_p {fit.g_p:.3f}) is unstable")
    note(f"the fitted response stays above -3 dB up to f_ref/2: bw_fit_mhz printed as {F_REF / 2e6:g}")
    return F_REF / 2e6


def emit_cpu_split(work):
    """ngspice CPU of this run by part: presets, probe, the main deck, the mismatch decks (s)."""
    parts = {"preset": 0.0, "probe": 0.0, "mismatch": 0.0, "main": 0.0}
    for path, cpu, _ in spice.RUNS:
        rel = Path(path).relative_to(work).parts
        key = rel[0] if len(rel) > 1 and rel[0] in parts else "main"
        parts[key] += cpu
    for key, cpu in parts.items():
        spice.emit(f"cpu_{key}_s", cpu, "{:.1f}")


def main_pll(n, vdd, work, t_start):
    """make pll-settle: PLL mode from a free-running offset of PLL_OFFSET, then the hand-over."""
    target = n * F_REF
    band, seen, kvco, _ = preset(n, vdd, work / "preset")
    f_start = target * (1 + PLL_OFFSET)
    v1, f1 = ring_point(n, band, vdd, V_AIM * vdd, work / "preset", f"pll{band}")
    v_start = v1 + (f_start - f1) / kvco
    v2, f2 = ring_point(n, band, vdd, v_start, work / "preset", f"pll{band}b")
    v_start = v2 + (f_start - f2) / kvco
    note(f"PLL mode: band {band}, vctrl preset {v_start * 1e3:.1f} mV for {PLL_OFFSET * 100:+.1f} % "
         f"(free-running {f2 / 1e9:.4f} GHz at {v2 * 1e3:.1f} mV; K_VCO {kvco / 1e9:.3f} GHz/V)")
    t_ring_start = T0 + RESET_CYCLES * T_REF
    t_inj = t_ring_start + (PLL_CYCLES + 1) * T_REF + TRIM_DELAY
    n_cmp = PLL_CYCLES + MDLL_AFTER
    t_stop = t_ring_start + n_cmp * T_REF + 0.3e-9
    tstep = run_loop(work, "loop", n, band, vdd, v_start, t_stop, t_inj=t_inj)
    w = spice.read_wrdata(work / "loop.dat", ["ref", "refg", "fbg", "ck_out", "vctrl", "fb", "ivdd"])
    t = w["time"]
    refg = measure.crossings(t, w["refg"], vdd / 2, "rise")
    fbg = measure.crossings(t, w["fbg"], vdd / 2, "rise")
    out = measure.crossings(t, w["ck_out"], vdd / 2, "rise")
    refg = refg[refg > t_ring_start + T_REF / 2]
    e = measure.edge_errors(refg, fbg)
    vc = np.interp(refg, t, w["vctrl"])
    counts = measure.counts_per_ref(out, refg)
    np.savetxt(work / "e_k.csv", np.column_stack([refg, e, vc]), delimiter=",", header="t_s,e_k_s,vctrl_v",
               comments="")
    e_pll = e[:PLL_CYCLES]
    settled = measure.settle_index(e_pll, PLL_E_HANDOVER)
    note(f"e_k in PLL mode (ps): {' '.join(f'{x * 1e12:.1f}' for x in e_pll)}")
    note(f"e_k after the hand-over (ps): {' '.join(f'{x * 1e12:.2f}' for x in e[PLL_CYCLES:])}")
    note(f"vctrl at ref edges (mV): {' '.join(f'{x * 1e3:.1f}' for x in vc)}")
    note(f"output edges per reference cycle: {' '.join(str(int(c)) for c in counts)} (N = {n})")
    after = counts[PLL_CYCLES:]
    # the phase of the output edges against ref is not known ahead here, so the count is checked as a total
    # over the MDLL cycles: a boundary edge moves between two periods and leaves the total exact
    spice.emit("pll_settle_cycles", settled if settled is not None else PLL_CYCLES)
    spice.emit("pll_e_handover_ps", abs(float(e_pll[-1])) * 1e12)
    spice.emit("pll_peak_ps", float(np.max(np.abs(e_pll))) * 1e12)
    spice.emit("handover_count_errors", abs(int(np.sum(after)) - n * len(after)))
    spice.emit("handover_e_last_ps", abs(float(e[-1])) * 1e12)
    spice.emit("preset_band", band)
    spice.emit("tstep_ps", float(tstep.rstrip("p")))
    spice.emit_times(t_start)


def main():
    n = int(float(spice.env("SIGNOFF_NDIV")))
    if PLL_CYCLES:
        return main_pll(n, corner_vdd(), spice.run_dir(), time.time())
    vdd = corner_vdd()
    work = spice.run_dir()
    t_start = time.time()
    # the mismatch decks do not depend on the loop run: they run beside it, one ngspice process more
    side = ThreadPoolExecutor(max_workers=1)
    mc_runs = side.submit(mismatch, vdd, "mismatch") if MISMATCH else None
    band, seen, kvco, v_start = preset(n, vdd, work / "preset")
    note(f"preset band {band} for N {n}: " +
         ", ".join(f"b{b} {f / 1e9:.4f} GHz" for b, f in sorted(seen.items())) +
         f"; K_VCO {kvco / 1e9:.3f} GHz/V; vctrl preset {v_start * 1e3:.1f} mV")
    t_ring_start = T0 + RESET_CYCLES * T_REF
    # Probe: the loop's first compared cycle from this preset. Releasing the hold and the pump moves vctrl
    # by about a millivolt, which at ff (K_VCO near 10 GHz/V) took half the preset error away; one secant
    # step on the probe's first error sets the start error near E_START at every corner.
    t_probe = t_ring_start + (PROBE_CYCLES + 0.5) * T_REF
    run_loop(work / "probe", "loop", n, band, vdd, v_start, t_probe)
    e1 = first_error(work / "probe", vdd, t_ring_start)
    v_probe = v_start
    v_start = v_probe + (e1 - E_START) / (T_REF * kvco / (n * F_REF))
    note(f"probe from vctrl {v_probe * 1e3:.2f} mV: first error {e1 * 1e12:.1f} ps; vctrl preset moved to "
         f"{v_start * 1e3:.2f} mV")
    n_cmp = LOOP_CYCLES + TRIM_CYCLES
    t_stop = t_ring_start + n_cmp * T_REF + 0.3e-9
    # compared edge k is the ref rising edge at t_ring_start + (k + 1) T_REF (+ the step from STEP_EDGE on)
    def t_edge(k):
        return t_ring_start + (k + 1) * T_REF + (STEP_PS * 1e-12 if k >= STEP_EDGE else 0.0)
    t_step = t_ring_start + (STEP_EDGE + 1) * T_REF
    trim_pwl = [(t_edge(TRIM_UP_EDGE) + TRIM_DELAY, TRIM0 + 1), (t_edge(TRIM_DOWN_EDGE) + TRIM_DELAY, TRIM0)]
    tstep = run_loop(work, "loop", n, band, vdd, v_start, t_stop, t_step, STEP_PS * 1e-12, trim_pwl=trim_pwl)
    w = spice.read_wrdata(work / "loop.dat", ["ref", "refg", "fbg", "ck_out", "vctrl", "fb", "ivdd"])
    t = w["time"]
    half = vdd / 2
    refg = measure.crossings(t, w["refg"], half, "rise")
    fbg = measure.crossings(t, w["fbg"], half, "rise")
    out = measure.crossings(t, w["ck_out"], half, "rise")
    # Injection path: while in reset the mux passes ref, so each ref edge runs the injected edge's own path
    # to ck_out. Its delay (which may exceed one output period) and the polarity it arrives with at ck_out
    # name the injected output edge of every locked cycle.
    t_last_reset = T0 + (RESET_CYCLES - 1) * T_REF
    probe = refg[(refg > t_last_reset - T_REF / 4) & (refg < t_last_reset + T_REF / 4)]
    if len(probe) != 1:
        raise spice.SimulationError("no reference edge in the last reset cycle")
    out_fall = measure.crossings(t, w["ck_out"], half, "fall")
    nxt_r = out[out > probe[0]][:1]
    nxt_f = out_fall[out_fall > probe[0]][:1]
    if not len(nxt_r) or not len(nxt_f):
        raise spice.SimulationError("ck_out did not follow ref during reset")
    inj_pol = "rise" if nxt_r[0] < nxt_f[0] else "fall"
    inj_delay = min(nxt_r[0], nxt_f[0]) - probe[0]
    out_inj = out if inj_pol == "rise" else out_fall
    note(f"injection path ref -> ck_out: {inj_delay * 1e12:.1f} ps, arriving as a {inj_pol} edge")
    # compared cycles: ref edges after the start edge (the start edge itself has no fbg partner)
    refg_all = refg[refg > t_ring_start + T_REF / 2]
    if len(refg_all) != n_cmp:
        raise spice.SimulationError(f"{len(refg_all)} compared reference edges, {n_cmp} expected")
    e_all = measure.edge_errors(refg_all, fbg)
    vc_all = np.interp(refg_all, t, w["vctrl"])
    # count boundaries half an output period from the rising edges (measure.counts_per_ref)
    t_out = T_REF / n
    count_offset = (inj_delay + (t_out / 2 if inj_pol == "rise" else 0.0)) % t_out
    counts_all = measure.counts_per_ref(out, refg_all, offset=count_offset)
    # the lock figures: the LOOP_CYCLES compared cycles before the trim steps
    refg, e_k, vc_at_ref = refg_all[:LOOP_CYCLES], e_all[:LOOP_CYCLES], vc_all[:LOOP_CYCLES]
    counts = counts_all[:LOOP_CYCLES - 1]
    st = measure.lock_status(refg, e_k, vc_at_ref, counts, n, window=LOCK_WINDOW)
    start_err = float(np.max(np.abs(e_k[:4])))
    # the reference's own share of e_k: the interval that ends at STEP_EDGE is STEP_PS longer
    phase_k = np.zeros(len(e_k))
    phase_k[STEP_EDGE] = -STEP_PS * 1e-12
    if st.count_errors:
        note(f"output edges per reference cycle: {' '.join(str(int(c)) for c in counts_all)} (N = {n})")
    np.savetxt(work / "e_k.csv", np.column_stack([refg_all[:len(e_all)], e_all, vc_all]),
               delimiter=",", header="t_s,e_k_s,vctrl_v", comments="")
    note(f"e_k (ps): {' '.join(f'{x * 1e12:.2f}' for x in e_all)}")
    note(f"vctrl at ref edges (mV): {' '.join(f'{x * 1e3:.2f}' for x in vc_all)}")
    note(f"counts per reference cycle: {' '.join(str(int(c)) for c in counts_all)}")
    fit = measure.loop_gains(e_k[1:], phase_k[1:], offset=True)
    # the last TAIL_CYCLES reference cycles
    last = refg[-(TAIL_CYCLES + 1):]
    out_last = out[(out >= last[0]) & (out < last[-1])]
    inj_last = out_inj[(out_inj >= last[0] - T_REF / 4) & (out_inj < last[-1] + inj_delay + T_REF / n)]
    pe = measure.phase_error(inj_last, last[:-1], n, delay=inj_delay)
    phase_err = abs(float(np.mean(pe)))
    spur = measure.spur_dbc(out_last, n)
    sel = (t >= last[0]) & (t <= last[-1])
    i_avg = -np.trapezoid(w["ivdd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    power = i_avg * vdd
    # drift tracking's trim steps in lock: output edges per reference cycle from the +1 step on (each must be
    # N), and the largest |e_k| at the compared edges after it
    trim_counts = counts_all[TRIM_UP_EDGE:]
    trim_edge_errors = int(np.sum(np.abs(trim_counts - n)))
    trim_peak = float(np.max(np.abs(e_all[TRIM_UP_EDGE + 1:])))
    note(f"trim {TRIM0} -> {TRIM0 + 1} at compared edge {TRIM_UP_EDGE}, back at {TRIM_DOWN_EDGE}: counts "
         f"{' '.join(str(int(c)) for c in trim_counts)}; e_k after the step (ps) "
         f"{' '.join(f'{x * 1e12:.2f}' for x in e_all[TRIM_UP_EDGE + 1:])}")
    note(f"lock: {st}".replace("=", ": "))
    note(f"fit over compared cycles 1..{len(e_k) - 1}, step of {STEP_PS} ps at edge {STEP_EDGE}: "
         f"g_c {fit.g_c:.4f}, g_p {fit.g_p:.4f}, static error {fit.e_inf * 1e12:.3f} ps, residual "
         f"{fit.residual_rms * 1e12:.3f} ps rms, {fit.equations} equations")
    spice.emit("locked", 1 if st.locked else 0)
    spice.emit("start_err_ps", start_err * 1e12)
    spice.emit("g_c", fit.g_c)
    spice.emit("g_p", fit.g_p)
    spice.emit("bw_fit_mhz", bw_fit_mhz(fit))
    spice.emit("fit_static_ps", fit.e_inf * 1e12)
    spice.emit("fit_residual_ps", fit.residual_rms * 1e12)
    spice.emit("phase_err_mc0_ps", phase_err * 1e12)
    spice.emit("spur_mc0_dbc", spur)
    if mc_runs is not None:
        sh = mc_runs.result()
        worst = max(abs(x) for x in sh.total)
        spice.emit("phase_err_ps", phase_err * 1e12 + worst)
        spice.emit("spur_dbc", 20 * np.log10(10 ** (spur / 20) + n * F_REF * worst * 1e-12))
        spice.emit("pump_mc_shift_ps", max(abs(x) for x in sh.pump))
        spice.emit("paths_mc_shift_ps", max(abs(x) for x in sh.paths))
        spice.emit("mc_shift_ps", worst)
    else:
        note("LOOP_MISMATCH=0: no mismatch decks, so no phase_err_ps or spur_dbc (capture runs outside CI)")
    side.shutdown()
    spice.emit("power_mw", power * 1e3)
    spice.emit("trim_edge_errors", trim_edge_errors)
    spice.emit("trim_peak_ps", trim_peak * 1e12)
    spice.emit("preset_band", band)
    spice.emit("tstep_ps", float(tstep.rstrip("p")))
    dip, close_margin = mux_dip(work, vdd, last[0])
    spice.emit("mux_dip_mv", dip * 1e3)
    spice.emit("mux_close_margin_ps", close_margin * 1e12)
    emit_cpu_split(work)
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
