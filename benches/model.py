#!/usr/bin/env python3
# ==============================================================================
# model.py              Model bench: block fits, then the model around the logic
# ==============================================================================
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from luarin import modelfit as mf  # noqa: E402
from luarin import spice  # noqa: E402
from luarin import noise  # noqa: E402
import dcc as dccbench  # noqa: E402
import pump as pumpbench  # noqa: E402
import pwin as pwinbench  # noqa: E402
import ring as ringbench  # noqa: E402
import wincmp as wincmpbench  # noqa: E402

TEMPS = (-40.0, 105.0)          # the surface's ends; the corner's own temperature joins them
NDIVS = (14, 18)
F_REF = 250e6
WORKERS = 2                     # ngspice and Icarus runs at a time, one thread each
TRIM_CODES = (0, 32, 63)
DCC_F_GHZ = 3.5                 # the corrector's open-loop curve: slowest edges' share of the period
DCC_INPUTS = (0.40, 0.60)       # input duty of the lock runs: the ends of the specification's range
WORST_DCC_INPUT = 0.40          # the worst sequence (both retries, PLL mode at its ceiling), at N = 14 and 18
RAMP_C_PER_MS = 50.0
RAMP_KEYS = ("lock_us", "edge_errors", "phase_ps", "trim_steps", "trim_peak_ps", "failures", "temp_end", "dir", "band",
             "residual_pct", "drift_fit_pct", "drift_pct", "trim_asked_pct", "trim_reach_pct", "trim_low", "trim_high",
             "first_step_c", "sat_cycles")
SIM_TIMEOUT_S = 900             # a safety stop on one Icarus run; reaching it fails the bench

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = [ROOT / "model" / "mdll_params.sv"] + sorted(p for p in (ROOT / "model").glob("*.sv")
                                                     if p.name != "mdll_params.sv")


# ------------------------------------------------------------------------------
# ring: bands at VL, vmid and VH and trim 0, 32, 63, one transient a temperature
# ------------------------------------------------------------------------------

def header_at(temp, rd):
    """The corner header with .temp set to temp (the corner's own header at its own temperature)."""
    path = Path(spice.corner_header())
    text = path.read_text()
    own = mf.header_params(text)["temp"]
    if abs(own - temp) < 1e-9:
        return path
    new, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{path}: no single .temp line")
    out = rd / f"header_{temp:g}C.spice"
    out.write_text(new)
    return out


def ring_walk(temp, periods, trim_band, vdd, rd):
    """f[16][3] at VL, vmid, VH (trim 32) and f at trim 0, 32, 63 on trim_band (vmid), at temp."""
    # away from the pilot's temperature the period can be 5 % off its prediction
    margin = ringbench.MARGIN * (1.0 if temp == float(spice.env("SIGNOFF_TEMP")) else 1.1)
    segs = []
    for b in range(16):
        for x in (mf.VL, mf.VMID, mf.VH) if b % 2 == 0 else (mf.VH, mf.VMID, mf.VL):
            segs.append(ringbench.band_segment(b, ringbench.TRIM_MID, x,
                                               ringbench.predicted_period(periods, b, x), margin))
    p_trim = ringbench.predicted_period(periods, trim_band, mf.VMID)
    segs += [(trim_band, c, mf.VMID, ringbench.SETTLE_FIT + 2 * p_trim * 1.1 * margin, ringbench.SETTLE_FIT, 0)
             for c in TRIM_CODES]
    name = f"bands_{temp:g}C".replace("-", "m")
    r = ringbench.walk(name, segs, ringbench.STEP_BANDS, ringbench.CYCLES_BANDS, vdd, header=header_at(temp, rd))
    f = np.zeros((16, 3))
    for s, x in zip(segs[:48], r[:48]):
        f[s[0], (mf.VL, mf.VMID, mf.VH).index(s[2])] = x[0]
    ft = [x[0] for x in r[48:]]
    return f, ft[0] / ft[1], ft[2] / ft[1]


# ------------------------------------------------------------------------------
# pump, filter, comparator, DCC
# ------------------------------------------------------------------------------

def pump_fit(vdd, cycle=False):
    """I_cp at vmid in both modes and the leakage into vctrl: the pump bench's held-state deck with its vmid
    instances only (up, down, and no pulse carrying the filter; MDLL mode, then PLL mode). cycle (the loop
    bench's model, a reference cycle at a time) adds the charge a cycle against the skew (pump_charge) and the
    R bypass (bypass_fit)."""
    wd = spice.run_dir("pump")
    log = spice.run(pumpbench.held_state_deck(wd, spice.corner_header(), spice.cells_netlist(), (0.45,)), wd, "pump_dc")
    out = {}
    for mode in ("mdll", "pll"):
        iup, idn = spice.meas(log, f"iup_{mode}_0"), -spice.meas(log, f"idn_{mode}_0")
        if min(iup, idn) <= 0:
            raise spice.SimulationError(f"pump, {mode} mode: a current of the wrong sign (up {iup}, dn {idn})")
        out[mode] = (iup + idn) / 2
    out["leak"] = abs(spice.meas(log, "ilk_mdll_0"))
    if cycle:
        out.update(pump_charge(vdd), bypass=bypass_fit(vdd))
    return out


BYP_DECK = ROOT / "benches" / "model_byp.sp"
BYP_Q = 1e-15                   # the bypass deck's charge: a 20 ps error's at I_cp


def pump_charge(vdd):
    """The PFD and pump's net charge a reference cycle against the skew fbg - refg: the pump bench's transient
    deck (MDLL mode, vctrl held at vmid), its zero-skew cycles averaged. Returns skews (s) and charges (C),
    the skews rising."""
    _, rows = pumpbench.tran_run("tran", vdd, "pump_tran")
    by_off = {}
    for r in rows:
        by_off.setdefault(r["off"], []).append((r["skew"] * 1e-12, r["q"]))
    pts = sorted((float(np.mean([x[0] for x in v])), float(np.mean([x[1] for x in v]))) for v in by_off.values())
    e, q = [x[0] for x in pts], [x[1] for x in pts]
    if any(b <= a for a, b in zip(e, e[1:])) or any(b <= a for a, b in zip(q, q[1:])):
        raise spice.SimulationError(f"pump transient: charge does not rise with skew ({pts})")
    return dict(qe_skew=e, qe_q=q)


def bypass_fit(vdd):
    """The R bypass in MDLL mode at vmid (benches/model_byp.sp, the filter alone): a charge into vctrl, then
    R_byp from vctrl's excess over C1's plate, integral Q R_byp C1 / C_tot, and C_tot from the settled step."""
    wd = spice.run_dir("bypass")
    pumpbench.deck_inputs(wd, spice.corner_header(), spice.cells_netlist())
    deck = spice.deck_params(BYP_DECK, dict(vc=f"{mf.VMID * vdd:.5f}", q=f"{BYP_Q:.6g}"))
    log = spice.run(deck, wd, "model_byp")
    dv = spice.meas(log, "vcf") - spice.meas(log, "vc0")
    c_tot = BYP_Q / dv
    params = mf.header_params(Path(spice.corner_header()).read_text())
    c1 = mf.element_value(Path(spice.cells_netlist()).read_text(), "lpf", "C1", params)
    # the excess settles within 2 ns; the leakage's share of the integral taken out with the end's level
    excess = spice.meas(log, "dint") - spice.meas(log, "dend") * 1.95e-9
    r_byp = excess / (BYP_Q * c1 / c_tot)
    if not (dv > 0 and r_byp > 0):
        raise spice.SimulationError(f"bypass deck: step {dv * 1e3:.4f} mV, R_byp {r_byp:.4g} ohm")
    return dict(r=r_byp, c_tot=c_tot)


DET_DECK = ROOT / "benches" / "model_det.sp"
DET_RUN_S = 40e-9               # the bias block starts from zero in about 20 ns
DET_AVG_S = 5e-9                # two windows at the end; they must agree
DET_SETTLED = 0.005


def detector_currents(vdd, vc):
    """(I1, I2): the current the detector draws from vcont with ck high, and gives it with ck low."""
    out = {}
    wd = spice.run_dir("dcc_det")
    (wd / "corner.spice").write_text(f".include {spice.corner_header()}\n")
    (wd / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    (wd / "dcc_bias.inc").write_text(dccbench.bias_block())
    for level, high in (("low", 0), ("high", 1)):
        deck = spice.deck_params(DET_DECK, dict(ckhigh=high, vc=f"{vc:.5f}", tend=f"{DET_RUN_S:.6g}",
                                                ta=f"{DET_RUN_S - 2 * DET_AVG_S:.6g}",
                                                tb=f"{DET_RUN_S - DET_AVG_S:.6g}"))
        log = spice.run(deck, wd, f"dcc_det_{level}")
        ia, ib = spice.meas(log, "ia"), spice.meas(log, "ib")
        if abs(ia - ib) > DET_SETTLED * abs(ib):
            raise spice.SimulationError(f"dcc_det, ck {level}: the current still moves ({ia * 1e6:.3f} then "
                                        f"{ib * 1e6:.3f} uA)")
        out[level] = ib
    # i(vvc) is positive when the detector drives current into vcont (into the source's + node)
    i2, i1 = out["low"], -out["high"]
    if not (i1 > 0 and i2 > 0):
        raise spice.SimulationError(f"dcc_det: I1 {i1 * 1e6:.2f} uA, I2 {i2 * 1e6:.2f} uA: a pump of the wrong sign")
    return i1, i2


def dcc_fit(vdd, header, netlist, params):
    vc, d, _ = dccbench.calibrate(DCC_F_GHZ, vdd, header, netlist)
    ok = np.isfinite(d)
    if ok.sum() < 4:
        raise spice.SimulationError(f"dcc: ck_out switched at {ok.sum()} of {len(d)} vcont points")
    v50 = dccbench.rest_point_guess(vc, d, 0.50)
    slope = mf.duty_slope(vc, d, v50)
    i1, i2 = detector_currents(vdd, v50)
    c1 = mf.element_value(Path(netlist).read_text(), "dcc_det", "C1", params)
    return dict(v=vc[ok], d=d[ok], v50=v50, slope=slope, i1=i1, i2=i2, c1=c1)


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------

def write_params(path, fit, vdd, corner):
    lines = [f"# model parameters fitted at {corner} by benches/model.py (this run's ngspice decks)", ""]

    def kv(k, v, note=""):
        lines.append(f"{k:<14} {v:.7g}" + (f"    # {note}" if note else ""))

    lines.append("# ring surface: f at VL, vmid, VH for every band (trim 32), trim 0 and 63 over trim 32")
    kv("temps", len(fit["temps"]))
    for i, t in enumerate(fit["temps"]):
        kv(f"temp_{i}", t)
        for b in range(16):
            for j, tag in enumerate(("vl", "vm", "vh")):
                kv(f"f{i}_{tag}_{b}", fit["f"][i][b][j])
        kv(f"trim_lo_{i}", fit["trim_lo"][i])
        kv(f"trim_hi_{i}", fit["trim_hi"][i])
    lines.append("")
    lines.append("# supply and window comparator (nominal run)")
    kv("vdd", vdd)
    kv("vmid_frac", fit["cmp"]["vmid_v"] / vdd)
    kv("vl_frac", fit["cmp"]["vl"] / vdd)
    kv("vh_frac", fit["cmp"]["vh"] / vdd)
    kv("hyst", (fit["cmp"]["hyst_h"] + fit["cmp"]["hyst_l"]) / 2e3)
    lines.append("")
    lines.append("# pump (held states at vmid) and filter (spice/lpf.sp at the corner's spreads)")
    kv("i_cp", fit["pump"]["mdll"])
    kv("cp_pll_div", fit["pump"]["mdll"] / fit["pump"]["pll"])
    kv("r1", fit["r1"])
    kv("c1", fit["c1"])
    kv("c2", fit["c2"])
    kv("i_leak", fit["pump"]["leak"])
    kv("g_p", 0.0, "R bypassed: no kick of the filter's own; the ring's memory is not in this fit")
    early, late = fit["window"]
    kv("pe_window", (late - early) / 2, f"phase window flops at mc = 0 (benches/pwin.py): early {early * 1e12:.2f} ps, "
       f"late {late * 1e12:.2f} ps, the model's window their mean magnitude")
    lines.append("")
    lines.append("# duty-cycle corrector: open-loop duty against vcont at 40 % input, detector currents, C1")
    kv("dcc_points", len(fit["dcc"]["v"]))
    for k, (v, d) in enumerate(zip(fit["dcc"]["v"], fit["dcc"]["d"])):
        kv(f"dcc_v_{k}", v)
        kv(f"dcc_d_{k}", d)
    kv("dcc_i1", fit["dcc"]["i1"])
    kv("dcc_i2", fit["dcc"]["i2"])
    kv("dcc_c1", fit["dcc"]["c1"])
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_tb(out, top):
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "tb"), "-o", str(out)]
    cmd += [str(p) for p in MODEL + RTL + [top]]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise spice.SimulationError(f"iverilog failed on {out.name}: {(proc.stderr or proc.stdout).strip()}")


def run_vvp(vvp, workdir, name, args):
    log = workdir / f"{name}.log"
    start = time.time()
    try:
        proc = subprocess.run(["vvp", "-n", str(vvp)] + args, cwd=workdir, capture_output=True, text=True,
                              timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"{name}: Icarus stopped at its {SIM_TIMEOUT_S} s safety limit")
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise spice.SimulationError(f"{name}: vvp exited {proc.returncode}; see {log}")
    for line in text.splitlines():
        if line.startswith("CHECK FAIL"):
            print(f"# {name}: {line}", flush=True)
    print(f"# {name}: {time.time() - start:.1f} s", flush=True)
    return text


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def cpu_s():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def fit_blocks(vdd, rd):
    header, netlist = spice.corner_header(), spice.cells_netlist()
    params = mf.header_params(Path(header).read_text())
    own = params["temp"]
    temps = sorted({TEMPS[0], own, TEMPS[1]})

    # pilot at the corner's own temperature sizes every walk's segments
    periods = ringbench.pilot(vdd)
    f_vm = [1.0 / ringbench.predicted_period(periods, b, mf.VMID) for b in range(16)]
    trim_band = int(np.argmin(np.abs(np.array(f_vm) * 1.05 - 4e9)))

    jobs = [("ring", t) for t in temps] + [("pump", None), ("cmp", None), ("dcc", None), ("pwin", None)]

    def one(job):
        kind, t = job
        if kind == "ring":
            return ring_walk(t, periods, trim_band, vdd, rd)
        if kind == "pump":
            return pump_fit(vdd)
        if kind == "cmp":
            return wincmpbench.run_one(vdd)
        if kind == "pwin":
            return pwinbench.model_window(vdd)
        return dcc_fit(vdd, header, netlist, params)

    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        res = list(ex.map(one, jobs))
    rings = res[:len(temps)]
    pump, cmp, dcc, window = res[len(temps):]
    text = Path(netlist).read_text()
    return dict(temps=temps, temp=own, trim_band=trim_band, f=[r[0].tolist() for r in rings],
                trim_lo=[r[1] for r in rings], trim_hi=[r[2] for r in rings], pump=pump, cmp=cmp, dcc=dcc,
                window=window,
                r1=mf.element_value(text, "lpf", "R1", params),
                c1=mf.element_value(text, "lpf", "C1", params),
                c2=mf.element_value(text, "lpf", "C2", params) + params.get("cwire", 0.0))


def loop_figures(fit, vdd):
    """bw_mhz and peaking_db of both modes at N = 14 and 18, at the lock point of the corner's temperature."""
    surf = dict(vdd=vdd, temps=fit["temps"], f=fit["f"], trim_lo=fit["trim_lo"], trim_hi=fit["trim_hi"])
    rows = []
    for n in NDIVS:
        try:
            band, v, k = mf.lock_point(surf, n * F_REF, fit["temp"])
        except ValueError as exc:
            raise spice.SimulationError(f"N = {n}: no lock point on the fitted surface: {exc}") from None
        f_out = n * F_REF
        c_tot = fit["c1"] + fit["c2"]
        g_c = n * fit["pump"]["mdll"] * k / f_out ** 2 / c_tot
        h_mdll = lambda f, g=g_c: mf.mdll_response(g, 0.0, f)
        i_pll = fit["pump"]["pll"]
        if not mf.pll_stable(i_pll, k, n, fit["r1"], fit["c1"], fit["c2"]):
            raise spice.SimulationError(f"N = {n}: the PLL mode's discrete loop is unstable")
        h_pll = lambda f, n=n, k=k: mf.pll_response(i_pll, k, n, fit["r1"], fit["c1"], fit["c2"], f)
        for mode, h in (("mdll", h_mdll), ("pll", h_pll)):
            bw = mf.bw_hz(h)
            if bw is None:
                # the loop passes every frequency the reference can carry: its bandwidth is f_ref/2 or more
                print(f"# loop N = {n} {mode}: |H| stays above -3 dB up to f_ref/2; bw taken as f_ref/2, a "
                      "lower bound", flush=True)
                bw = F_REF / 2
            pk = mf.peaking_db(h)
            rows.append((n, mode, band, v, k, g_c, bw, pk))
            print(f"# loop N = {n} {mode}: band {band}, vctrl {v:.4f} V, K_VCO {k / 1e6:.0f} MHz/V, "
                  f"g_c {g_c:.3f}, bw {bw / 1e6:.2f} MHz, peaking {pk:.3f} dB", flush=True)
    return rows


def ramp_figures(ramps):
    """(name, value, format) of the ramp's figures over its runs; none when a run never locked at the cold end,
    so that its rows read not measured."""
    if not ramps or any(r["lock_us"] <= 0 for r in ramps):
        return []
    return [("ramp_edge_errors", sum(int(r["edge_errors"]) for r in ramps), "{:d}"),
            ("ramp_phase_ps", max(r["phase_ps"] for r in ramps), "{:.6g}"),
            ("ramp_trim_steps", min(int(r["trim_steps"]) for r in ramps), "{:d}"),
            ("ramp_trim_peak_ps", max(r["trim_peak_ps"] for r in ramps), "{:.6g}")]


def main():
    t_start, cpu_start = time.time(), cpu_s()
    vdd = spice.header_vdd()
    rd = spice.run_dir()
    corner = spice.env("SIGNOFF_CORNER")

    # the noise estimates need no fit: they run beside the fits, two processes more
    side = ThreadPoolExecutor(max_workers=len(NDIVS))
    rj_runs = [side.submit(noise.estimate, spice.run_dir(f"noise_n{n}"), spice.corner_header(), spice.cells_netlist(), n,
                           checks=False) for n in NDIVS]

    # fits
    fit = fit_blocks(vdd, rd)
    params_path = rd / "model_params.txt"
    write_params(params_path, fit, vdd, corner)
    for i, t in enumerate(fit["temps"]):
        f = np.array(fit["f"][i])
        print(f"# ring {t:g} C: band 0 {f[0, 0] / 1e9:.4f}-{f[0, 2] / 1e9:.4f}, band 15 {f[15, 0] / 1e9:.4f}-"
              f"{f[15, 2] / 1e9:.4f} GHz; trim 0 / 63 on band {fit['trim_band']}: {fit['trim_lo'][i]:.5f} / "
              f"{fit['trim_hi'][i]:.5f}", flush=True)
    p, c, d = fit["pump"], fit["cmp"], fit["dcc"]
    print(f"# pump: I_cp {p['mdll'] * 1e6:.3f} uA (MDLL), {p['pll'] * 1e6:.3f} uA (PLL), leak {p['leak'] * 1e9:.3f} nA",
          flush=True)
    print(f"# filter: R {fit['r1'] / 1e3:.2f} kOhm, C1 {fit['c1'] * 1e15:.1f} fF, C2 {fit['c2'] * 1e15:.2f} fF",
          flush=True)
    print(f"# comparator: VL {c['vl']:.4f} V, VH {c['vh']:.4f} V, vmid {c['vmid_v']:.4f} V, hysteresis "
          f"{c['hyst_l']:.2f} / {c['hyst_h']:.2f} mV", flush=True)
    print(f"# dcc: 50 % at vcont {d['v50']:.4f} V, {d['slope'] * 100:.1f} %/V, I1 {d['i1'] * 1e6:.2f} uA, "
          f"I2 {d['i2'] * 1e6:.2f} uA (rest {mf.dcc_rest_duty(d['i1'], d['i2']) * 100:.3f} %), C1 "
          f"{d['c1'] * 1e12:.2f} pF", flush=True)
    fit_runs = [r for r in spice.RUNS if "/noise_n" not in r[0]]
    cpu_fit = sum(cpu for _, cpu, _ in fit_runs)
    print(f"# fit: {cpu_fit:.1f} CPU-s of ngspice, {time.time() - t_start:.1f} s", flush=True)
    for name, cpu, wall in fit_runs:
        print(f"# run {Path(name).name}: {cpu:.1f} CPU-s, {wall:.1f} s", flush=True)

    # loop response
    rows = loop_figures(fit, vdd)
    spice.emit("bw_mhz", max(r[6] for r in rows) / 1e6)
    spice.emit("bw_min_mhz", min(r[6] for r in rows) / 1e6)
    spice.emit("peaking_db", max(r[7] for r in rows))

    # model around the logic: lock from reset (event model), then the ramp (reference-cycle model)
    lock_vvp, ramp_vvp = rd / "model_tb.vvp", rd / "ramp_tb.vvp"
    compile_tb(lock_vvp, ROOT / "tb" / "model_tb.sv")
    compile_tb(ramp_vvp, ROOT / "tb" / "ramp_tb.sv")
    jobs = ([("lock", n, din) for n in NDIVS for din in DCC_INPUTS] + [("worst", n, WORST_DCC_INPUT) for n in NDIVS]
            + [("ramp", n, None) for n in NDIVS])

    def sim(job):
        kind, n, din = job
        if kind == "lock":
            name = f"lock_n{n}_d{din * 100:.0f}"
            text = run_vvp(lock_vvp, rd, name, [f"+params={params_path}", f"+ndiv={n}", f"+duty_in={din}",
                                                 f"+temp={fit['temp']:g}"])
            return mf.parse_results(text, "lock", ("lock_us", "mdll_us", "dcc_us", "edge_errors", "failures",
                                                   "pll_cycles", "pll_e_ps"))
        if kind == "worst":
            name = f"worst_n{n}_d{din * 100:.0f}"
            text = run_vvp(lock_vvp, rd, name, [f"+params={params_path}", f"+ndiv={n}", f"+duty_in={din}",
                                                 f"+temp={fit['temp']:g}", "+worst"])
            return mf.parse_results(text, "worst", ("lock_us", "mdll_us", "dcc_us", "pll_modes", "retries",
                                                    "edge_errors", "failures"))
        # the tb starts from the worst band residual at the worst recorded drift, the worse direction
        name = f"ramp_n{n}"
        text = run_vvp(ramp_vvp, rd, name, [f"+params={params_path}", f"+ndiv={n}", f"+rate={RAMP_C_PER_MS}"])
        return mf.parse_results(text, "ramp", RAMP_KEYS)

    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        res = dict(zip(jobs, ex.map(sim, jobs)))
    for (kind, n, din), r in res.items():
        print(f"# {kind} N = {n}" + (f", DCC input {din * 100:.0f} %" if din else "") + ": " +
              ", ".join(f"{k} {v:g}" for k, v in r.items()), flush=True)
    locks = [r for (kind, _, _), r in res.items() if kind == "lock"]
    worsts = [r for (kind, _, _), r in res.items() if kind == "worst"]
    ramps = [r for (kind, _, _), r in res.items() if kind == "ramp"]
    failures = sum(int(r["failures"]) for r in res.values())

    spice.emit("lock_us", max(r["lock_us"] for r in locks))
    spice.emit("lock_worst_us", max(r["lock_us"] for r in worsts))
    figures = ramp_figures(ramps)
    if not figures:
        print("# ramp: no lock at the cold end; ramp_edge_errors, ramp_phase_ps and ramp_trim_steps not measured",
              flush=True)
    for name, value, fmt in figures:
        spice.emit(name, value, fmt)
    spice.emit("model_failures", failures, "{:d}")

    # random jitter, an estimate from .noise and the ring's ISF (luarin.noise)
    spice.emit("rj_ps", max(r.result()["rj_ps"] for r in rj_runs))
    side.shutdown()
    spice.emit("fit_cpu_s", cpu_fit, "{:.1f}")
    spice.emit("wall_s", time.time() - t_start, "{:.1f}")
    spice.emit("cpu_s", cpu_s() - cpu_start, "{:.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "model")
