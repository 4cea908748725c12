"""dcc bench: duty-cycle corrector (dcc_cor), output buffer (outbuf) and detector (dcc_det) in closed loop.

For each fixed mismatch seed (mc = 1, .option seed = 1..10) and each frequency (3.5 and 4.5 GHz) one transient
steps the input duty 40 -> 60 -> 50 %. The clock comes from an ideal PWL through transistor inverters written
here (a plain inverter, then a starved inverter whose edges are like the ring's starved stages); ck_out carries
30 fF, the ADC's sampling switches. An ideal 10 uA source stands in for the bias block's ibdcc output (a pmos
mirror in the product). vcont is preset (.ic) near its settled value for the first step: one open-loop run
per frequency at this corner (mc = 0) sweeps vcont and finds where ck_out sits at 50 % for a 40 % input, and its
slope gives the detector's time constant tau = C1 / (2 I dD/dvcont), from which the step lengths are sized
(finding R10). Duty is measured at ck_out over whole cycles at the end of each step.

Prints (emit): duty_err_pct (worst |D - 50 %| over seeds, frequencies and steps), duty_err_mean_pct and
duty_err_sigma_pct (the signed error's mean and sigma over the seeds, the worst over frequency and step;
finding R11), dcc_power_mw (supply power of the three blocks, worst run), settle_ns (worst
time after the 40 -> 60 % step until ck_out's cycle duty stays within 0.25 % of its end value), and the
worst 10-90 % edge at ck_out in the open-loop runs, edge_ps (row: 20 ps), and the
corrector's open-loop range at 3.5 GHz (mc = 0): range_up_ps and range_down_ps, how far ck_out's high time moves
each way from where a 50 % input leaves at 50 %, over vcont 0.25...0.45 V (the span where the pump's I1/I2
holds within about 1 %).
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from luarin import spice  # noqa: E402

SEEDS = range(1, 1 + int(os.environ.get("DCC_SEEDS", "10")))   # fixed seeds 1..10 (make dcc-50: 50)
FREQS_GHZ = (3.5, 4.5)
DUTY_STEPS = (0.40, 0.60, 0.50)
C1_F = 6e-12          # dcc_det's C1 (x c_spread at the corner)
I_PUMP_A = 92e-6      # dcc_det's pump current: 92/10 x ibdcc
EDGE_S = 5e-12        # the ideal PWL's edges, ahead of the transistor driver
TMAX_STEP = "2p"      # >= 110 steps a cycle at 4.5 GHz
VC_SWEEP = [0.20 + 0.025 * k for k in range(13)]   # open-loop vcont points, 0.2 ... 0.5 V
RANGE_SPAN = (0.25, 0.45)                          # where the pump's I1/I2 stays within about 1 %


def corner_values():
    """vdd and c_spread as the corner header sets them (the last .param wins)."""
    vals = {}
    for line in Path(spice.corner_header()).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    vals[k.strip().lower()] = v.strip()
    return float(vals["vdd"]), float(vals.get("c_spread", "1"))


def driver(src):
    """Bench driver: a plain inverter, then a starved inverter (edges like the ring's); non-inverting."""
    return f"""* driver: two transistor inverters on their own supply (not part of the DCC's power)
vdrv vdrv 0 {{vdd}}
vbn bn 0 {{0.6*vdd}}
vbp bp 0 {{0.4*vdd}}
Ndp1 d1 {src} vdrv vdrv pmos_lvt nfin=2
Ndn1 d1 {src} 0 0 nmos_lvt nfin=2
Ndp2s dt bp vdrv vdrv pmos_lvt nfin=2
Ndp2 ck_ring d1 dt vdrv pmos_lvt nfin=2
Ndn2 ck_ring d1 db 0 nmos_lvt nfin=2
Ndn2s db bn 0 0 nmos_lvt nfin=2
Cd1 d1 0 {{cwire}}
Cd2 ck_ring 0 {{cwire}}
"""


def pwl_clock(period, segments):
    """PWL points of a clock: segments = [(duty, t_start, t_end)], rising edges on multiples of period."""
    pts = [(0.0, 0.0)]
    for duty, t0, t1 in segments:
        n0 = int(round(t0 / period))
        n1 = int(round(t1 / period))
        for n in range(n0, n1):
            tr = n * period + 1e-12
            tf = tr + duty * period
            pts += [(tr, 0.0), (tr + EDGE_S, 1.0), (tf, 1.0), (tf + EDGE_S, 0.0)]
    return pts


def pwl_text(name, pts):
    body = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts)
    return f"{name} src 0 pwl({body})\n"


def crossings(t, v, th):
    """Times of the crossings of th, and whether each one rises."""
    above = v > th
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, above[i + 1]


def duty_cycles(t, v, th, t0, t1):
    """Duty over the whole cycles between t0 and t1 (first rise to last rise); also the per-cycle list."""
    tc, rising = crossings(t, v, th)
    keep = (tc >= t0) & (tc <= t1)
    tc, rising = tc[keep], rising[keep]
    r = np.nonzero(rising)[0]
    if len(r) < 3:
        raise spice.SimulationError(f"fewer than two whole cycles between {t0:.3e} and {t1:.3e} s")
    # (a clock that stopped is handled by the caller: see duty_or_level)
    per_cycle, starts = [], []
    for a, b in zip(r[:-1], r[1:]):
        falls = [k for k in range(a + 1, b) if not rising[k]]
        if len(falls) != 1:
            raise spice.SimulationError(f"cycle at {tc[a]:.4e} s has {len(falls)} falling edges")
        per_cycle.append((tc[falls[0]] - tc[a]) / (tc[b] - tc[a]))
        starts.append(tc[a])
    high = sum(tc[k + 1] - tc[k] for k in range(r[0], r[-1]) if rising[k])
    return high / (tc[r[-1]] - tc[r[0]]), np.array(starts), np.array(per_cycle)


def edge_10_90(t, v, vdd):
    """Worst 10-90 % rise and fall times of full-swing edges (runts that turn back are skipped)."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    tl, rl = crossings(t, v, lo)
    th, rh = crossings(t, v, hi)
    ev = sorted([(x, "l", r) for x, r in zip(tl, rl)] + [(x, "h", r) for x, r in zip(th, rh)])
    rise, fall = [], []
    for a, b in zip(ev[:-1], ev[1:]):
        if a[1] == "l" and b[1] == "h" and a[2] and b[2]:
            rise.append(b[0] - a[0])
        if a[1] == "h" and b[1] == "l" and not a[2] and not b[2]:
            fall.append(b[0] - a[0])
    if not rise or not fall:
        raise spice.SimulationError("no full-swing edges at ck_out")
    return max(rise), max(fall)


def duty_or_level(t, v, th, t0, t1):
    """Duty over whole cycles; a clock that stopped switching in the window (a loop run to a rail) has the
    duty of its level there, the time share above th (0 or 1 when it never crosses)."""
    tc, _ = crossings(t, v, th)
    if np.count_nonzero((tc >= t0) & (tc <= t1)) >= 4:
        return duty_cycles(t, v, th, t0, t1)[0]
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise spice.SimulationError(f"no waveform between {t0:.3e} and {t1:.3e} s")
    return float(np.trapezoid((v[m] > th).astype(float), t[m]) / (t[m][-1] - t[m][0]))


def calibrate(f_ghz, vdd, header, netlist):
    """Open loop at mc = 0: vcont swept; returns (vcont for 50 % at ck_out with a 40 % input, dD/dvcont)."""
    period = 1e-9 / f_ghz
    dwell = 12 * period
    t_end = dwell * len(VC_SWEEP)
    pts = pwl_clock(period, [(0.40, 0.0, t_end)])
    vc_pts = []
    for k, vc in enumerate(VC_SWEEP):
        vc_pts += [(k * dwell + (1e-12 if k else 0.0), vc), ((k + 1) * dwell, vc)]
    vc_body = " ".join(f"{t:.6e} {v}" for t, v in vc_pts)
    deck = f"""* dcc bench, open-loop calibration at {f_ghz} GHz: vcont stepped, input duty 40 %
.include {header}
.include {netlist}
vdut vdut 0 {{vdd}}
{pwl_text('vsrc', pts)}{driver('src')}vvc vcont 0 pwl({vc_body})
Xcor ck_ring vcont ck3 vdut 0 dcc_cor
Xbuf ck3 ck_out vdut 0 outbuf
Cl ck_out 0 30f
.options method=trap
.tran 0.5p {t_end:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata cal.txt v(ck_out)
.endc
.end
"""
    wd = spice.run_dir(f"cal_{f_ghz:g}")
    spice.run(deck, wd, "cal", expect=("cal.txt",))
    w = spice.read_wrdata(wd / "cal.txt", ["ck_out"])
    edges = edge_10_90(w["time"], w["ck_out"], vdd)
    duties = []
    for k in range(len(VC_SWEEP)):
        t1 = (k + 1) * dwell
        try:
            d, _, _ = duty_cycles(w["time"], w["ck_out"], vdd / 2, t1 - 6 * period, t1)
        except spice.SimulationError:
            d = float("nan")       # the stage did not switch at this vcont (a rail end)
        duties.append(d)
    (wd / "cal.txt").unlink()
    return np.array(VC_SWEEP), np.array(duties), edges


def closed_loop(seed, f_ghz, vc0, steps, vdd, header, netlist):
    """One closed-loop transient; returns per step (duty at its end), power, settle time, and a Vt shift."""
    period = 1e-9 / f_ghz
    t = 0.0
    segs = []
    for d, length in zip(DUTY_STEPS, steps):
        n = max(1, int(round(length / period)))
        segs.append((d, t, t + n * period))
        t += n * period
    t_end = t
    pts = pwl_clock(period, segs)
    deck = f"""* dcc bench, closed loop: seed {seed}, {f_ghz} GHz, input duty 40 -> 60 -> 50 %
* the seed goes before the header: ngspice keeps the first .option seed it reads (the header sets seed=1)
.option seed={seed}
.include {header}
.param mc=1
.include {netlist}
vdut vdut 0 {{vdd}}
* an ideal 10 uA source stands in for the bias block's ibdcc output (a pmos mirror sourcing into dcc_det)
ibd vdut ibdcc dc 10u
{pwl_text('vsrc', pts)}{driver('src')}Xcor ck_ring vcont ck3 vdut 0 dcc_cor
Xbuf ck3 ck_out vdut 0 outbuf
Xdet ck_out ibdcc vcont vdut 0 dcc_det
Cl ck_out 0 30f
* vcont preset near its settled value; the detector's dump node preset to its divider's vdd/2 (its 25 kOhm x 2 pF
* would otherwise take ~100 ns from 0 V under uic, and the steered currents would share charge with C1 meanwhile)
.ic v(vcont)={vc0:.4f} v(xdet.dmp)={{vdd/2}}
.options method=trap
.tran 1p {t_end:.6e} 0 {TMAX_STEP} uic
.meas tran vbp_end find v(xdet.vbp) at={t_end:.6e}
.meas tran dmp_avg avg v(xdet.dmp) from={t_end - 20 * period:.6e} to={t_end:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ck_out) v(vcont) i(vdut)
.endc
.end
"""
    wd = spice.run_dir(f"s{seed}_f{f_ghz:g}")
    log = spice.run(deck, wd, "loop", expect=("loop.txt",))
    w = spice.read_wrdata(wd / "loop.txt", ["ck_out", "vcont", "idd"])
    res = {"seed": seed, "f": f_ghz, "duty": []}
    for d, t0, t1 in segs:
        win = max(20 * period, 0.1 * (t1 - t0))
        res["duty"].append(duty_or_level(w["time"], w["ck_out"], vdd / 2, t1 - win, t1))
    # settle: after the 40 -> 60 % step, last cycle whose duty is off its end value by more than 0.25 %
    _, t0, t1 = segs[1]
    try:
        _, starts, per = duty_cycles(w["time"], w["ck_out"], vdd / 2, t0, t1)
        end_val = res["duty"][1]
        off = np.nonzero(np.abs(per - end_val) > 0.0025)[0]
        res["settle_ns"] = ((starts[off[-1]] + period - t0) if len(off) else 0.0) * 1e9
    except spice.SimulationError:
        res["settle_ns"] = (t1 - t0) * 1e9       # never settled: the clock stopped in the step
    # power of the three blocks over the last step's whole cycles (ibdcc included, from vdut)
    _, t0, t1 = segs[2]
    m = (w["time"] >= t1 - win) & (w["time"] <= t1)
    res["power_mw"] = -np.trapezoid(w["idd"][m], w["time"][m]) / (w["time"][m][-1] - w["time"][m][0]) * vdd * 1e3
    res["vbp"] = spice.meas(log, "vbp_end")
    res["dmp"] = spice.meas(log, "dmp_avg")
    res["vc_end"] = [float(np.interp(s[2], w["time"], w["vcont"])) for s in segs]
    (wd / "loop.txt").unlink()
    return res


def main():
    header, netlist = spice.corner_header(), spice.cells_netlist()
    vdd, c_spread = corner_values()
    workers = int(os.environ.get("LUARIN_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        cal = dict(zip(FREQS_GHZ, ex.map(lambda f: calibrate(f, vdd, header, netlist), FREQS_GHZ)))
    plan = {}
    spice.emit("edge_ps", max(max(cal[f][2]) for f in FREQS_GHZ) * 1e12)
    for f in FREQS_GHZ:
        vc, d, _ = cal[f]
        print(f"open loop {f} GHz, 40 % in: " + " ".join(f"{v:.3f}V:{x * 100:.1f}%" for v, x in zip(vc, d)))
        ok = np.isfinite(d)
        # ck_out duty rises with vcont (5 inversions after Inv3); find 50 %
        vv, dd = vc[ok], d[ok]
        order = np.argsort(dd)
        vc0 = float(np.interp(0.5, dd[order], vv[order]))
        i = int(np.argmin(np.abs(vv - vc0)))
        j0, j1 = max(i - 1, 0), min(i + 1, len(vv) - 1)
        slope = (dd[j1] - dd[j0]) / (vv[j1] - vv[j0])
        tau = C1_F * c_spread / (2 * I_PUMP_A * abs(slope))
        # preset within about 1 %: 3 tau; 20 % step: 6 tau (20 % e^-6 = 0.05 %); 10 % step: 5 tau
        steps = (max(3 * tau, 30e-9), max(6 * tau, 60e-9), max(5 * tau, 50e-9))
        plan[f] = (vc0, steps)
        print(f"{f} GHz: preset vcont {vc0:.3f} V, dD/dvcont {slope:.2f} /V, tau {tau * 1e9:.1f} ns, "
              f"steps " + " ".join(f"{s * 1e9:.0f}" for s in steps) + " ns")
        if f == 3.5:
            # ck_out's duty is about D_in + s(vcont) (five inversions after Inv3): a 50 % input leaves at 50 %
            # where the 40 % curve reads 40 %; the range is s over RANGE_SPAN about that point, in ps
            # open-loop points where ck_out stopped switching read NaN: interpolate over the others
            lo = float(np.interp(RANGE_SPAN[0], vv, dd))
            hi = float(np.interp(RANGE_SPAN[1], vv, dd))
            t = 1e3 / f
            spice.emit("range_up_ps", (hi - 0.40) * t)
            spice.emit("range_down_ps", (0.40 - lo) * t)
    jobs = [(s, f) for s in SEEDS for f in FREQS_GHZ]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = list(ex.map(lambda sf: closed_loop(sf[0], sf[1], plan[sf[1]][0], plan[sf[1]][1], vdd, header,
                                                     netlist), jobs))
    vbps = sorted({round(r["vbp"], 6) for r in results})
    print(f"mismatch check: dcc_det's pmos diode gate over seeds spans {vbps[0]:.4f} ... {vbps[-1]:.4f} V "
          f"({len(vbps)} distinct values)")
    if len(vbps) < 2:
        raise spice.SimulationError("two seeds gave the same threshold: mismatch is not applied")
    for r in results:
        print(f"seed {r['seed']:2d} {r['f']} GHz: duty " + " ".join(f"{d * 100:.2f}%" for d in r["duty"]) +
              f"  vcont " + " ".join(f"{v:.3f}" for v in r["vc_end"]) +
              f"  settle {r['settle_ns']:.0f} ns  power {r['power_mw']:.3f} mW  dump node {r['dmp']:.3f} V")
    err = np.array([[d - 0.5 for d in r["duty"]] for r in results]) * 100       # runs x steps, signed %
    spice.emit("duty_err_pct", float(np.max(np.abs(err))))
    # mean and sigma over the seeds, for each frequency and step; the worst of each is printed
    means, sigmas = [], []
    for f in FREQS_GHZ:
        rows = np.array([[d - 0.5 for d in r["duty"]] for r in results if r["f"] == f]) * 100
        means += list(rows.mean(axis=0))
        sigmas += list(rows.std(axis=0, ddof=1))
    spice.emit("duty_err_mean_pct", float(np.max(np.abs(means))))
    spice.emit("duty_err_sigma_pct", float(np.max(sigmas)))
    spice.emit("dcc_power_mw", float(max(r["power_mw"] for r in results)))
    spice.emit("settle_ns", float(max(r["settle_ns"] for r in results)))


if __name__ == "__main__":
    spice.bench_main(main, "dcc")
