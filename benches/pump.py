# ==============================================================================
# pump.py               Pump, filter and PFD bench: currents, skews, mismatch
# ==============================================================================
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from luarin import measure, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECKS = {k: BENCHES / f"pump_{k}.sp" for k in ("dc", "tran", "mc", "op", "bias")}

# pump_tran.sp: one reference cycle a skew (fbg edge minus refg edge); the first only starts the flip-flops
T_REF_PS = 4000.0
T0_PS = 1000.0
OFFSETS_PS = (0, 0, 20, 10, 5, 2, 0, -2, -5, -10, -20, 0)
VC_SHARES = (0.30, 0.45, 0.60)          # pump_dc.sp's vctrl points, x vdd

# Mismatch runs (second review, case S4): fixed seeds, mc = 1 in pfd and cp. Some seeds leave the whole deck's
# operating point without a solution ("trouble with node ibcp", seed 3 at tt), so each run starts from uic with
# the pump's slow nodes (pb, dmp, and nb with the PLL-mode diode's 944 fins of gate) at the operating point of
# the pump alone, same seed (pump_start). Per seed: a warm-up cycle, one zero-skew cycle at a 2 ns period
# (the balance moves about 0.1 ps between a 1 and a 2 ns period), then +-20 ps for the slope in 1 ns cycles
# (the zero-skew charge cancels in the slope). From uic alone the zero-skew cycles had not settled (seed 2 at
# tt: 37 and 22 aC in the two cycles, 0.15 ps of balance); this start settles them within 0.01 ps of balance.
# (A first edge at 0.5 ns instead of 1 ns moved seed 8's balance by 0.09 ps at tt.) 7 ns a deck instead of 11.
# Seeds 1-10 in CI (the loop bench's decks); LUARIN_MC_SEEDS=50 for make loop-mc and make pump-mc.
MC_SEEDS = range(1, 1 + int(os.environ.get("LUARIN_MC_SEEDS", "10")))
# The pump bench's own mismatch decks (the loop bench's, without the loop) run with PUMP_MC=1 (make pump-mc):
# no row of the pump bench reads them, and they were 340 of its 502 CPU-s in the CI run of commit 2fc3e3b.
PUMP_MC = os.environ.get("PUMP_MC", "0") != "0"
MC_OFFSETS_PS = (0, 0, 20, -20)
MC_T_REF_PS = (2000.0, 2000.0, 1000.0, 1000.0)
CYCLES = {"tran": (OFFSETS_PS, T_REF_PS), "mc": (MC_OFFSETS_PS, MC_T_REF_PS)}

TEDGE_PS = 15.0
IBCP = 10e-6                           # the decks' ideal ibcp, 1e-05
STATE_PS = 30000.0                     # pump_dc.sp: each mode held this long, currents over its last AVG_PS
AVG_PS = 10000.0


def deck_inputs(wd, header, netlist, **files):
    """corner.spice and cells.spice (one .include each) and the generated input files (name: text) in wd."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "corner.spice").write_text(f".include {header}\n")
    (wd / "cells.spice").write_text(f".include {netlist}\n")
    for name, text in files.items():
        (wd / f"{name}.inc").write_text(text)


def held_state_deck(workdir, header, netlist, shares):
    """pump_dc.sp's text with one held point a vctrl share (x vdd), its inputs written into workdir. The log
    holds iup_MODE_J, idn_MODE_J and ilk_MODE_J (MODE mdll or pll, J the share's index): the currents into
    the up, dn and leakage points' vctrl sources."""
    points = "".join(f"Xp{j} hi lo inj_en vmid vdd held share={sh:.2f}\n" for j, sh in enumerate(shares))
    deck_inputs(workdir, header, netlist, points=points)
    return spice.deck_params(DECKS["dc"], {"npoints": len(shares)})


def cycle_lengths(offsets, t_ref_ps):
    """Each cycle's length (ps): t_ref_ps, or a sequence of one length a cycle."""
    lengths = [float(t_ref_ps)] * len(offsets) if isinstance(t_ref_ps, (int, float)) else [float(x) for x in t_ref_ps]
    if len(lengths) != len(offsets):
        raise ValueError(f"{len(offsets)} cycles, {len(lengths)} lengths")
    return lengths


def pwl(edges_ps, tstop_ps, vdd, lengths_ps):
    """A clock starting low: rising at each edge time, falling half its cycle later."""
    pts = [(0.0, 0.0)]
    for t, n in zip(edges_ps, lengths_ps):
        for tt, v in ((t, 0.0), (t + TEDGE_PS, vdd), (t + n / 2, vdd), (t + n / 2 + TEDGE_PS, 0.0)):
            pts.append((tt, v))
    pts.append((tstop_ps, 0.0))
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in pts)


def tran_run(kind, vdd, tag, seed=None, start=None):
    """One transient of pfd and cp: kind "tran" (pump_tran.sp, mc = 0) or "mc" (pump_mc.sp, mc = 1 with this
    seed, from uic with the pump's slow nodes at start: pb, dmp, nb in V, pump_start). Returns the log and one
    dict a measured cycle (warm-up cycles at zero skew included)."""
    offsets, t_ref_ps = CYCLES[kind]
    lengths = cycle_lengths(offsets, t_ref_ps)
    edges_r = [T0_PS + sum(lengths[:k]) for k in range(len(offsets))]
    edges_f = [t + o for t, o in zip(edges_r, offsets)]
    tstop = T0_PS + sum(lengths)
    wd = spice.run_dir(tag)
    deck_inputs(wd, spice.corner_header(), spice.cells_netlist(),
                stim=f"Vref refs 0 PWL({pwl(edges_r, tstop, vdd, lengths)})\n"
                     f"Vfb fbs 0 PWL({pwl(edges_f, tstop, vdd, lengths)})\n")
    params = {}
    if kind == "mc":
        params = {"pb": f"{start[0]:.5f}", "dmp": f"{start[1]:.5f}", "nb": f"{start[2]:.5f}"}
        params.update({"seed": seed} if seed else {"mc": 0})
    log = spice.run(spice.deck_params(DECKS[kind], params), wd, "pump_tran")
    rows = []
    for k in range(1, len(offsets)):
        m = {x: spice.meas(log, f"{x}{k}") for x in ("ur", "uf", "dr", "df", "rr", "fr", "q")}
        upw = (m["uf"] - m["ur"]) * 1e12
        dnw = (m["df"] - m["dr"]) * 1e12
        skew = (m["fr"] - m["rr"]) * 1e12
        if kind == "tran":
            # pump_tran.sp's edges lie up to 49 ns in, printed on a 0.1 ps grid: its widths and skews as measures
            upw, dnw, skew = (spice.meas(log, f"{x}{k}") * 1e12 for x in ("upw", "dnw", "skw"))
        if upw <= 0 or dnw <= 0:
            raise spice.SimulationError(f"{tag} cycle {k}: up/dn edges out of order (up {upw:.3g} ps, "
                                        f"dn {dnw:.3g} ps)")
        rows.append(dict(off=offsets[k], skew=skew, upw=upw, dnw=dnw, q=m["q"]))
    return log, rows


def balance_skew_ps(rows):
    """The refg-to-fbg skew at which the pump's net charge per cycle is zero: the static offset the loop
    settles to, from the last two zero-skew cycles' mean charge and the slope between +20 and -20 ps."""
    zeros = [r for r in rows if r["off"] == 0][-2:]
    qp = [r for r in rows if r["off"] == 20][0]
    qm = [r for r in rows if r["off"] == -20][0]
    slope = (qp["q"] - qm["q"]) / (qp["skew"] - qm["skew"])     # C a ps
    skew0 = sum(r["skew"] for r in zeros) / len(zeros)
    return skew0 - (sum(r["q"] for r in zeros) / len(zeros)) / slope


def op_values(deck, workdir, name, what):
    """Positive values printed by an operating-point deck, one for each name in what."""
    log = spice.run(deck, workdir, name)
    vals = []
    for w in what:
        m = re.search(rf"^\s*{re.escape(w)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not m or not float(m.group(1)) > 0:
            raise spice.SimulationError(f"{workdir}: no {w} in the operating point")
        vals.append(float(m.group(1)))
    return vals


def pump_start(tag, seed=None):
    """pb, dmp and nb (V) of the pump held in the dump at vmid, mc = 1 with this seed (mc = 0 without)."""
    wd = spice.run_dir(tag)
    deck_inputs(wd, spice.corner_header(), spice.cells_netlist())
    deck = spice.deck_params(DECKS["op"], {"seed": seed, "mc": 1} if seed else {})
    return op_values(deck, wd, "pump_op", ("v(xcp.pb)", "v(xcp.dmp)", "v(xcp.nb)"))


def pump_balance(vdd, tag, seed=None):
    """Balance skew (ps) of pfd + cp, mc = 1 with this seed (mc = 0 without): the pump alone's operating point,
    then the mismatch deck from it (folder tag, the operating point in tag + "_op")."""
    start = pump_start(f"{tag}_op", seed)
    return balance_skew_ps(tran_run("mc", vdd, tag, seed=seed, start=start)[1])


def mismatch_balances(vdd, prefix=""):
    """Balance skews (ps) of pfd + cp at mc = 0 and over MC_SEEDS with mc = 1, each in its own folder (prefix +
    mc0, mc1, ...); fails when mismatch visibly did not apply. Returns (mc = 0, [seeds])."""
    workers = int(os.environ.get("LUARIN_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        bal = list(ex.map(lambda sd: pump_balance(vdd, f"{prefix}mc{sd or 0}", sd), [None] + list(MC_SEEDS)))
    if len({round(b, 6) for b in bal[1:]}) < 2:
        raise spice.SimulationError("two seeds gave the same balance skew: mismatch is not applied")
    return bal[0], bal[1:]


# Mismatch of the paths (finding L4): benches/paths.sp, one deck a seed beside the pump's
PATHS_DECK = BENCHES / "paths.sp"
PATHS_CELLS = ("vco_ring", "divider", "bias")
PATHS_N = 14


def has_cells(netlist, cells):
    text = Path(netlist).read_text().lower()
    return all(re.search(rf"^\s*\.subckt\s+{c}\b", text, re.M) for c in cells)


def path_delays(w, vdd, tstart, tref2, n=PATHS_N):
    """Delays (s) of one paths.sp run: rm = refc -> mx at the start edge (an injected edge), fm = fb -> mx
    over the ring's own rises 3..N-1, rd = refc -> refg at the second ref edge (M = 0, as in lock), rd0 the
    same at the start edge, fd = fb -> fbg at fb's N-th rise after the start edge (counted here)."""
    t = w["time"]
    h = vdd / 2
    rc, rg = measure.crossings(t, w["refc"], h, "rise"), measure.crossings(t, w["refg"], h, "rise")
    fb, fg = measure.crossings(t, w["fb"], h, "rise"), measure.crossings(t, w["fbg"], h, "rise")
    mx = measure.crossings(t, w["mx"], h, "rise")

    def after(x, t0, span, what):
        y = x[(x > t0) & (x < t0 + span)]
        if len(y) != 1:
            raise spice.SimulationError(f"paths: {len(y)} {what} rises within {span * 1e12:.0f} ps after "
                                        f"{t0 * 1e12:.1f} ps")
        return float(y[0]) - t0

    r0 = rc[(rc > tstart) & (rc < tstart + 200e-12)]
    r1 = rc[(rc > tref2) & (rc < tref2 + 200e-12)]
    if len(r0) != 1 or len(r1) != 1:
        raise spice.SimulationError(f"paths: refc rises {len(r0)} at the start edge, {len(r1)} at the second")
    r0, r1 = float(r0[0]), float(r1[0])
    fg = fg[fg > r0]
    if len(fg) < 1:
        raise spice.SimulationError("paths: fbg never rose after the start edge (the count did not reach N in the run)")
    fbn = fb[(fb > r0) & (fb < fg[0])]
    if len(fbn) != n:
        raise spice.SimulationError(f"paths: fbg rose after {len(fbn)} fb rises from the start edge, not {n}")
    fm = [after(mx, x, 80e-12, "mx") for x in fbn[2:n - 1]]
    return dict(rm=after(mx, r0, 100e-12, "mx"), fm=float(np.mean(fm)), rd=after(rg, r1, 100e-12, "refg"),
                rd0=after(rg, r0, 100e-12, "refg"), fd=float(fg[0] - fbn[-1]),
                t_ring=float(np.mean(np.diff(fbn))))


def paths_run(workdir, header, netlist, vdd, params):
    """One run of benches/paths.sp in workdir (params: its .param values and seed). Returns path_delays."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.spice").write_text(f".include {header}\n")
    (workdir / "cells.spice").write_text(f".include {netlist}\n")
    text = spice.deck_params(PATHS_DECK, params)
    try:
        spice.run(text, workdir, "paths", expect=["paths.dat"])
    except spice.SimulationError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        # signoff reads an ngspice error quoted in a bench's output as a failed run: the log keeps the text
        print(f"# {workdir.name}: stopped at its step (see {workdir / 'paths.log'}); again at a 1 ps step",
              file=sys.stderr)
        retry = spice.deck_params(PATHS_DECK, {**params, "tmax": "1p"})
        try:
            spice.run(retry, workdir, "paths", expect=["paths.dat"])
        except spice.SimulationError as exc2:
            # ff_m40c seed 3 stopped 46 ps after the start edge at 2 ps and at 1 ps alike, and ran through with
            # gear or with the start edge 0.1 ns earlier or later: a numerical stop, not the circuit
            if "timestep too small" not in str(exc2).lower():
                raise
            print(f"# {workdir.name}: stopped at 1 ps as well; again with gear integration", file=sys.stderr)
            spice.run(retry.replace(".options method=trap", ".options method=gear"), workdir, "paths",
                      expect=["paths.dat"])
    w = spice.read_wrdata(workdir / "paths.dat", ["refc", "refg", "fb", "fbg", "mx"])
    tp = {k: spice_time(v) for k, v in re.findall(r"\b(tstart|tref2)=(\S+)", text)}
    return path_delays(w, vdd, tp["tstart"], tp["tref2"])


def spice_time(text):
    """A time as ngspice writes it (1.3n, 300p, 2e-9), in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = str(text).strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class Shifts:
    """Fixed-seed mismatch shifts in ps, one list over MC_SEEDS each, seed less mc = 0.
    pump: the pfd + cp balance skew (fbg edge minus refg edge at zero net charge); paths: ((refc -> refg) -
    (fb -> fbg)) - ((refc -> mx) - (fb -> mx)); total = pump + paths: how much later fb's N-th rise stands
    against the injected edge in lock (the injected cycle is that much shorter), the shift of the loop's
    static offset. mc0 and seeds hold the runs' own figures (bal, paths, d)."""

    def __init__(self, mc0, seeds):
        self.mc0, self.seeds = mc0, seeds
        self.pump = [s["bal"] - mc0["bal"] for s in seeds]
        self.paths = [s["paths"] - mc0["paths"] for s in seeds]
        self.total = [p + q for p, q in zip(self.pump, self.paths)]


def mismatch_shifts(vdd, prefix=""):
    """Pump and paths under fixed-seed mismatch at the bench's corner: for mc = 0 and each of MC_SEEDS (mc = 1
    in every device of pfd, cp, vco_ring and divider) one pump deck (tran_run) and one benches/paths.sp
    deck, in folders prefix + mc0, mc1, ... and prefix + paths_mc0, paths_mc1, ... Needs pfd, cp, vco_ring,
    divider and bias in the bench's netlist (SIGNOFF_NETLIST). Returns a Shifts; fails when mismatch
    visibly did not apply."""
    header, netlist = spice.corner_header(), spice.cells_netlist()
    if not has_cells(netlist, PATHS_CELLS):
        raise spice.SimulationError(f"the paths' mismatch needs {', '.join(PATHS_CELLS)} in the netlist")
    wd = spice.run_dir(f"{prefix}paths_op")
    deck_inputs(wd, header, netlist)
    ibias, = op_values(DECKS["bias"].read_text(), wd, "bias_op", ("i(vib)",))
    base = dict(ibias=f"{ibias * 1e6:.4f}u")

    def one(job):
        kind, sd = job
        if kind == "pump":
            return pump_balance(vdd, f"{prefix}mc{sd or 0}", sd)
        d = paths_run(spice.run_dir(f"{prefix}paths_mc{sd or 0}"), header, netlist, vdd,
                      dict(base, seed=sd or 1, mc=1 if sd else 0))
        return dict(d=d, paths=((d["rd"] - d["fd"]) - (d["rm"] - d["fm"])) * 1e12)

    jobs = [(k, sd) for sd in [None] + list(MC_SEEDS) for k in ("pump", "paths")]
    workers = int(os.environ.get("LUARIN_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        res = list(ex.map(one, jobs))
    runs = [dict(bal=res[2 * i], **res[2 * i + 1]) for i in range(len(res) // 2)]
    if len({round(r["bal"], 6) for r in runs[1:]}) < 2 or len({round(r["paths"], 6) for r in runs[1:]}) < 2:
        raise spice.SimulationError("two seeds gave the same balance or path skew: mismatch is not applied")
    return Shifts(runs[0], runs[1:])


def main():
    t_start = time.time()
    header, netlist = spice.corner_header(), spice.cells_netlist()
    vdd = spice.header_vdd(header)

    # held states: Iup, Idn and the leakage of pump + filter at each vctrl point, MDLL then PLL mode
    wd = spice.run_dir("dc")
    log = spice.run(held_state_deck(wd, header, netlist, VC_SHARES), wd, "pump_dc")
    res = {}
    for mode in ("mdll", "pll"):
        iup = [spice.meas(log, f"iup_{mode}_{j}") for j in range(3)]
        idn = [-spice.meas(log, f"idn_{mode}_{j}") for j in range(3)]
        ilk = [spice.meas(log, f"ilk_{mode}_{j}") for j in range(3)]
        if min(iup + idn) <= 0:
            raise spice.SimulationError(f"{mode}: pump current of the wrong sign: up {iup}, dn {idn}")
        mean = [(u + d) / 2 for u, d in zip(iup, idn)]
        res[mode] = dict(iup=iup, idn=idn, ilk=ilk, mean=mean,
                         mis=max(abs(u - d) / m for u, d, m in zip(iup, idn, mean)) * 100)
        for j, share in enumerate(VC_SHARES):
            print(f"# {mode} vctrl = {share:.2f} vdd: Iup = {iup[j]*1e6:.4g} uA, Idn = {idn[j]*1e6:.4g} uA, "
                  f"leak = {ilk[j]*1e9:.4g} nA (positive into vctrl)")
    icp = res["mdll"]["mean"][1]

    # transient: pfd and cp, MDLL mode, vctrl held at 0.45 vdd
    log, rows = tran_run("tran", vdd, "tran")
    for k, r in enumerate(rows, 1):
        print(f"# cycle {k}: set skew {r['off']:+d} ps, measured {r['skew']:+.2f} ps; up {r['upw']:.2f} ps, "
              f"dn {r['dnw']:.2f} ps; charge {r['q']*1e15:+.4f} fC")
    resets = [min(r["upw"], r["dnw"]) for r in rows]
    gain_err = max(abs((r["upw"] - r["dnw"]) - r["skew"]) for r in rows)
    q0 = [r["q"] for r in rows if r["off"] == 0]
    q_net = sum(q0) / len(q0)
    qp = [r for r in rows if r["off"] == 20][0]
    qm = [r for r in rows if r["off"] == -20][0]
    slope = (qp["q"] - qm["q"]) / ((qp["skew"] - qm["skew"]) * 1e-12)
    power = -spice.meas(log, "iddd") * vdd

    # reset pulse: min(up width, dn width) over the measured cycles; gain error: worst
    # |(up width - dn width) - input skew| (no dead zone, no gain error)
    spice.emit("reset_pulse_ps", sum(resets) / len(resets))
    spice.emit("reset_pulse_min_ps", min(resets))
    spice.emit("reset_pulse_max_ps", max(resets))
    spice.emit("pfd_gain_err_ps", gain_err)
    # I_cp: (Iup + Idn) / 2 at vctrl = 0.45 vdd, its range over the three points
    for mode in ("mdll", "pll"):
        spice.emit(f"icp_{mode}_ua", res[mode]["mean"][1] * 1e6)
        spice.emit(f"icp_{mode}_min_ua", min(res[mode]["iup"] + res[mode]["idn"]) * 1e6)
        spice.emit(f"icp_{mode}_max_ua", max(res[mode]["iup"] + res[mode]["idn"]) * 1e6)
    spice.emit("cp_k_ratio", icp / res["pll"]["mean"][1])
    # |Iup - Idn| / I_cp: worst of the three points, then each (finding L5), MDLL mode
    spice.emit("cp_mismatch_pct", res["mdll"]["mis"])
    for j, tag in enumerate(("vl", "vmid", "vh")):
        u, d = res["mdll"]["iup"][j], res["mdll"]["idn"][j]
        spice.emit(f"cp_mismatch_{tag}_pct", abs(u - d) / ((u + d) / 2) * 100)
    spice.emit("cp_mismatch_pll_pct", res["pll"]["mis"])
    # net charge a cycle at zero skew over I_cp (signed: positive into vctrl, as if refg led); charge slope
    # over skew between +20 and -20 ps over I_cp (ideal 1)
    spice.emit("cp_offset_ps", abs(q_net / icp) * 1e12)
    spice.emit("cp_offset_signed_ps", q_net / icp * 1e12)
    spice.emit("cp_gain_ratio", slope / icp)
    # worst |leakage| into vctrl, pump + filter, no pulses: MDLL mode sets the static phase error; in PLL mode
    # the bypass gate's charge still decays through R into C1 20 ns after the mode change (an upper bound)
    spice.emit("vctrl_leak_na", max(abs(x) for x in res["mdll"]["ilk"]) * 1e9)
    spice.emit("vctrl_leak_pll_na", max(abs(x) for x in res["pll"]["ilk"]) * 1e9)
    spice.emit("pump_power_uw", power * 1e6)

    # mismatch (case S4, finding L4): the static offset the loop settles to, over fixed seeds with mc = 1
    if not PUMP_MC:
        print("# mismatch decks: not run (PUMP_MC=1, make pump-mc; the loop bench runs the same decks in CI)")
        spice.emit_times(t_start)
        return
    if has_cells(netlist, PATHS_CELLS):
        sh = mismatch_shifts(vdd)
        bal0, bal = sh.mc0["bal"], [r["bal"] for r in sh.seeds]
    else:
        print(f"# paths: {', '.join(PATHS_CELLS)} are not in this bench's netlist; the pump alone")
        sh = None
        bal0, bal = mismatch_balances(vdd)
    for i, (sd, b) in enumerate(zip(MC_SEEDS, bal)):
        line = f"# seed {sd:2d}: balance skew {b:+.3f} ps (mc = 0: {bal0:+.3f} ps)"
        if sh:
            line += f"; shifts pump {sh.pump[i]:+.3f}, paths {sh.paths[i]:+.3f}, total {sh.total[i]:+.3f} ps"
        print(line)
    shift = [b - bal0 for b in bal]
    # balance: the skew at zero net charge a cycle (mc = 0), its worst, its worst shift and the shift's sigma
    # over the seeds; with the paths' cells, the paths' and pump + paths' shifts
    spice.emit("cp_balance_ps", bal0)
    spice.emit("cp_balance_mc_worst_ps", max(abs(b) for b in bal))
    spice.emit("cp_balance_mc_shift_ps", max(abs(x) for x in shift))
    spice.emit("cp_balance_mc_sigma_ps", sample_sigma(shift))
    if sh:
        spice.emit("paths_mc_shift_ps", max(abs(x) for x in sh.paths))
        spice.emit("paths_mc_sigma_ps", sample_sigma(sh.paths))
        spice.emit("mc_shift_ps", max(abs(x) for x in sh.total))
        spice.emit("mc_sigma_ps", sample_sigma(sh.total))
    spice.emit_times(t_start)


def sample_sigma(x):
    mean = sum(x) / len(x)
    return (sum((v - mean) ** 2 for v in x) / (len(x) - 1)) ** 0.5


if __name__ == "__main__":
    spice.bench_main(main, "pump")
