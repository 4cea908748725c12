#!/usr/bin/env python3
"""Ring bench: vco_ring and bias on transistors at the corner's header (its .temp is the condition).

The ring free-runs: ref is tied low through a driver, sel = 0, selb = 1 (selb is low for the first 100 ps so
that the mux holds a defined state and the ring starts from it instead of from its metastable point). ck_ring
is loaded like the duty-cycle corrector's input, fb and refc like the divider's input stage; the bias's other
outputs drive 2-fin nmos diodes as the pump, detector and comparator do. Band and trim codes and sel/selb
come from ideal sources through two-inverter drivers; vctrl is an ideal source (the loop filter's node).

Runs (alterparam loops in up to LUARIN_WORKERS ngspice processes, default 4, each in its own subfolder):
  A  f(band, vctrl): bands 0..15 at VL = 0.30 vdd, vmid = 0.45 vdd, VH = 0.60 vdd, trim code 32
  B  f(trim): codes 0..63 at the band whose vmid frequency is nearest 4 GHz, vctrl = vmid
  C  K_VCO: the bands nearest 3.5, 4.0 and 4.5 GHz at vmid +- 10 mV
Frequency: linearly interpolated rising crossings of fb at vdd/2 after SETTLE, averaged over every whole
cycle to the end of the run (at least 20 cycles or the bench fails). Power: the ring's own supply over the
same whole cycles.
Prints fmin_ghz, fmax_ghz, overlap_min_pct, trim_step_max_pct, trim_step_min_pct, kvco_mhz_per_v_3p5,
kvco_mhz_per_v_4p0, kvco_mhz_per_v_4p5, kvco_over_f_spread, ring_power_mw, bias_power_mw, vctrl_leak_na_vh / _vmid (operating point), wall_s; writes
ring_bands.csv and ring_trim.csv in the run folder, and the tuning plot (luarin/plot_tuning.py) beside them.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import spice  # noqa: E402

SETTLE = 1.0e-9            # bias start-up and ring start before crossings count (settled to 1e-6 by then)
T_FREQ = 15e-9             # band sweep run length (20 cycles down to 1.45 GHz: band 0 at ss is 1.6 GHz), max step 2 ps
STEP_FREQ = "2p"
T_TRIM = 7.0e-9            # trim runs at the band nearest 4 GHz (22 cycles), max step 1 ps
T_KVCO = 9.0e-9            # K_VCO runs: the band nearest 3.5 GHz may sit near 3.2 GHz at a corner (25 cycles)
STEP_TRIM = "1p"
MIN_CYCLES = 20
VL, VMID, VH = 0.30, 0.45, 0.60   # window, fractions of vdd
DV = 0.010                 # vctrl step for K_VCO, V

BENCH = """* ring bench: vco_ring + bias, free-running
.include {header}
.include {netlist}
.param band=0 vcf={vmid} code=32 dvc=0
* bench driver: ideal source -> two transistor inverters (real source impedance and edges)
.subckt bench_drv a y vdd vss
Ndp m a vdd vdd pmos_lvt nfin=2
Ndn m a vss vss nmos_lvt nfin=2
Nep y m vdd vdd pmos_lvt nfin=2
Nen y m vss vss nmos_lvt nfin=2
.ends bench_drv
vdd vdd 0 {{vdd}}
vdr vddr 0 {{vdd}}
vdb vddb 0 {{vdd}}
vss vss 0 0
* codes and selects
vb0 b0i 0 {{vdd*(band-2*floor(band/2))}}
vb1 b1i 0 {{vdd*(floor(band/2)-2*floor(band/4))}}
vb2 b2i 0 {{vdd*(floor(band/4)-2*floor(band/8))}}
vb3 b3i 0 {{vdd*floor(band/8)}}
vt0 t0i 0 {{vdd*(code-2*floor(code/2))}}
vt1 t1i 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vt2 t2i 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vt3 t3i 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
vt4 t4i 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
vt5 t5i 0 {{vdd*floor(code/32)}}
vref refi 0 0
vsel seli 0 0
vselb selbi 0 pwl(0 0 100p 0 120p {{vdd}})
xd0 b0i b0 vdd vss bench_drv
xd1 b1i b1 vdd vss bench_drv
xd2 b2i b2 vdd vss bench_drv
xd3 b3i b3 vdd vss bench_drv
xe0 t0i t0 vdd vss bench_drv
xe1 t1i t1 vdd vss bench_drv
xe2 t2i t2 vdd vss bench_drv
xe3 t3i t3 vdd vss bench_drv
xe4 t4i t4 vdd vss bench_drv
xe5 t5i t5 vdd vss bench_drv
xdr refi ref vdd vss bench_drv
xds seli sel vdd vss bench_drv
xdb selbi selb vdd vss bench_drv
vvc vctrl 0 {{vcf*vdd+dvc}}
* the blocks
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vddb vss bias
xring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vddr vss vco_ring
* loads: the pump, detector and comparator bias diodes (2 fins each)
Nlcp ibcp ibcp vss vss nmos_lvt nfin=2
Nldc ibdcc ibdcc vss vss nmos_lvt nfin=2
Nlcm ibcmp ibcmp vss vss nmos_lvt nfin=2
* fb and refc: the divider's input stage (a 2-fin inverter each), equal loads
Nlfp fbl fb vdd vdd pmos_lvt nfin=2
Nlfn fbl fb vss vss nmos_lvt nfin=2
Nlrp rcl refc vdd vdd pmos_lvt nfin=2
Nlrn rcl refc vss vss nmos_lvt nfin=2
Clf fbl vss {{cwire}}
Clr rcl vss {{cwire}}
* ck_ring: the corrector's first stage (3 fins each side)
Nlkp ckl ck_ring vdd vdd pmos_lvt nfin=3
Nlkn ckl ck_ring vss vss nmos_lvt nfin=3
Clk ckl vss {{cwire}}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
{loop}
.endc
.end
"""


def case_lines(cases, tstop, tmax):
    out = []
    for i, (band, vcf, code, dvc) in enumerate(cases):
        out += [f"alterparam band={band}", f"alterparam vcf={vcf}", f"alterparam code={code}",
                f"alterparam dvc={dvc}", "reset", f"tran 0.5p {tstop:.4g} 0 {tmax} uic",
                f"wrdata case{i}.txt v(fb) i(vdr) i(vdb)"]
    return "\n".join(out)


def measure(path, vdd):
    w = spice.read_wrdata(path, ["fb", "idr", "idb"])
    t, v = w["time"], w["fb"]
    th = vdd / 2
    k = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    tc = t[k] + (th - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    tc = tc[tc > SETTLE]
    if len(tc) < MIN_CYCLES + 1:
        raise spice.SimulationError(f"{path}: {max(len(tc) - 1, 0)} cycles after settling, need {MIN_CYCLES}")
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    m = (t >= tc[0]) & (t <= tc[-1])
    span = tc[-1] - tc[0]
    p_ring = -np.trapezoid(w["idr"][m], t[m]) / span * vdd
    p_bias = -np.trapezoid(w["idb"][m], t[m]) / span * vdd
    return f, p_ring, p_bias


def run_cases(tag, cases, tstop, tmax, vdd, workers):
    """Run cases [(band, vctrl fraction, trim code, dv)] split over workers; return [(f, p_ring, p_bias)]."""
    n = max(1, min(workers, len(cases)))
    chunks = [list(range(i, len(cases), n)) for i in range(n)]

    def one(j):
        idx = chunks[j]
        sub = [cases[i] for i in idx]
        d = spice.run_dir(f"{tag}{j}")
        deck = BENCH.format(header=spice.corner_header(), netlist=spice.cells_netlist(), vmid=VMID,
                            loop=case_lines(sub, tstop, tmax))
        spice.run(deck, d, "ring", expect=[f"case{i}.txt" for i in range(len(sub))])
        res = {}
        for k, i in enumerate(idx):
            p = d / f"case{k}.txt"
            res[i] = measure(p, vdd)
            p.unlink()
        return res

    out = {}
    with ThreadPoolExecutor(max_workers=n) as ex:
        for r in ex.map(one, range(n)):
            out.update(r)
    return [out[i] for i in range(len(cases))]


def overlap_min_pct(flo, fhi):
    """Least overlap of adjacent bands, as % of the narrower band's span: bands b and b+1 overlap by
    fhi[b] - flo[b+1] (band b's top above band b+1's bottom)."""
    flo, fhi = np.asarray(flo), np.asarray(fhi)
    span = fhi - flo
    ov = (fhi[:-1] - flo[1:]) / np.minimum(span[:-1], span[1:]) * 100
    return float(ov.min()), ov


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    workers = int(os.environ.get("LUARIN_WORKERS", "4"))
    rd = spice.run_dir()

    # A: f(band, vctrl) at trim 32
    fr = (VL, VMID, VH)
    cases = [(b, x, 32, 0.0) for b in range(16) for x in fr]
    ra = run_cases("bands", cases, T_FREQ, STEP_FREQ, vdd, workers)
    f = np.array([r[0] for r in ra]).reshape(16, 3)
    pr = np.array([r[1] for r in ra]).reshape(16, 3)
    pb = np.array([r[2] for r in ra]).reshape(16, 3)

    # B: f(trim) at the band nearest 4 GHz at vmid
    bt = int(np.argmin(np.abs(f[:, 1] - 4e9)))
    rb = run_cases("trim", [(bt, VMID, c, 0.0) for c in range(64)], T_TRIM, STEP_TRIM, vdd, workers)
    ft = np.array([r[0] for r in rb])

    # C: K_VCO at the bands nearest 3.5, 4.0 and 4.5 GHz
    kb = [int(np.argmin(np.abs(f[:, 1] - ft_))) for ft_ in (3.5e9, 4.0e9, 4.5e9)]
    rc = run_cases("kvco", [(b, VMID, 32, s * DV) for b in kb for s in (-1, 1)], T_KVCO, STEP_TRIM, vdd, workers)
    fk = np.array([r[0] for r in rc]).reshape(3, 2)
    kv = (fk[:, 1] - fk[:, 0]) / (2 * DV)
    kf = kv / fk.mean(axis=1)

    # D: leakage into vctrl (gates of the tuning starvers and their replica), operating point, ring held by
    # selb = 0 at t = 0, vctrl at VH and at vmid (R7: part of the 10 nA budget on vctrl, hot)
    dl = spice.run_dir("leak")
    deck = BENCH.format(header=spice.corner_header(), netlist=spice.cells_netlist(), vmid=VMID,
                        loop=f"alterparam vcf={VH}\nreset\nop\nwrdata leak_vh.txt i(vvc)\n"
                             f"alterparam vcf={VMID}\nreset\nop\nwrdata leak_vmid.txt i(vvc)")
    spice.run(deck, dl, "leak", expect=["leak_vh.txt", "leak_vmid.txt"])
    leak = [abs(spice.read_wrdata(dl / f, ["i"])["i"][-1]) for f in ("leak_vh.txt", "leak_vmid.txt")]

    with open(rd / "ring_bands.csv", "w") as fh:
        fh.write("band,vctrl_v,f_ghz,ring_power_mw\n")
        for b in range(16):
            for j, x in enumerate(fr):
                fh.write(f"{b},{x * vdd:.4f},{f[b, j] / 1e9:.6f},{pr[b, j] * 1e3:.5f}\n")
    with open(rd / "ring_trim.csv", "w") as fh:
        fh.write(f"# band {bt}, vctrl {VMID * vdd:.4f} V\ntrim,f_ghz\n")
        for c in range(64):
            fh.write(f"{c},{ft[c] / 1e9:.7f}\n")

    ovmin, ov = overlap_min_pct(f[:, 0], f[:, 2])
    steps = np.diff(ft) / ft[:-1] * 100
    for b in range(16):
        print(f"# band {b:2d}: f(VL) {f[b, 0] / 1e9:.4f}  f(vmid) {f[b, 1] / 1e9:.4f}  f(VH) {f[b, 2] / 1e9:.4f} GHz"
              + (f"  overlap with {b + 1}: {ov[b]:.1f} %" if b < 15 else ""))
    print(f"# trim band {bt}: f(0) {ft[0] / 1e9:.4f}  f(32) {ft[32] / 1e9:.4f}  f(63) {ft[63] / 1e9:.4f} GHz")
    for (b, k, q) in zip(kb, kv, kf):
        print(f"# K_VCO band {b}: {k / 1e6:.1f} MHz/V, K/f {q:.3f} /V")
    spice.emit("fmin_ghz", f[0, 0] / 1e9)
    spice.emit("fmax_ghz", f[15, 2] / 1e9)
    spice.emit("overlap_min_pct", ovmin)
    spice.emit("trim_step_max_pct", float(steps.max()))
    spice.emit("trim_step_min_pct", float(steps.min()))
    spice.emit("trim_band", bt)
    spice.emit("trim_reach_pct", float((ft[63] - ft[0]) / ft[32] * 100))
    for name, k in zip(("3p5", "4p0", "4p5"), kv):
        spice.emit(f"kvco_mhz_per_v_{name}", k / 1e6)
    spice.emit("kvco_over_f_per_v", float(kf.mean()))
    spice.emit("kvco_over_f_spread", float(kf.max() / kf.min()))
    spice.emit("ring_power_mw", float(pr.max() * 1e3))
    spice.emit("vctrl_leak_na_vh", leak[0] * 1e9)
    spice.emit("vctrl_leak_na_vmid", leak[1] * 1e9)
    spice.emit("bias_power_mw", float(pb.mean() * 1e3))
    try:
        from luarin import plot_tuning
        plot_tuning.plot(rd / "ring_bands.csv", rd / "ring_trim.csv", rd / "tuning.png",
                         title=f"ring tuning, {os.environ.get('SIGNOFF_CORNER', '?')} "
                               f"{os.environ.get('SIGNOFF_TEMP', '')} C")
    except ImportError as exc:   # the plot is documentation; the figures above stand without it
        print(f"# no plot: {exc}")
    spice.emit("wall_s", time.time() - t_start)


if __name__ == "__main__":
    spice.bench_main(main, "ring")
