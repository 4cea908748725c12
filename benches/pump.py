"""Pump bench (cells pfd, cp, lpf): reset pulse, pump currents in both modes, up/down match, offset, leakage.

Ngspice runs at the corner:

1. Held states, one transient: for each vctrl point (0.30, 0.45, 0.60 x vdd) three pumps, each on its
   own vctrl source: one with up = 1 (Iup), one with dn = 1 (Idn), one with no pulse carrying the filter
   (leakage of pump + filter). Levels, en = 1, vc_hold = 0 and inj_en come from ideal sources through
   bench inverter drivers; inj_en = 1 (MDLL mode) for 30 ns, then 0 (PLL mode) for 30 ns, and each
   source's current is averaged over the last 10 ns of each mode. vmid is held at 0.45 x vdd by a source
   (it stands in for the window comparator's ladder tap). Each ibcp is an ideal 10 uA source into the
   pump's diode: it stands in for the bias block's pmos mirror output.
2. Transient (pfd and cp, MDLL mode, vctrl held at 0.45 x vdd): refg and fbg come from ideal PWL sources
   through bench inverter drivers, one reference cycle (4 ns) for each lead or lag of fbg against refg in
   OFFSETS_PS (the first cycle only starts the flip-flops). Per cycle: up and dn widths at vdd/2, the
   actual refg-to-fbg skew at the PFD's inputs, and the charge into the held vctrl over the cycle.

Prints:
  reset_pulse_ps      mean of min(up width, dn width) over the measured cycles (the reset pulse)
  reset_pulse_min_ps, reset_pulse_max_ps  its range over the cycles
  pfd_gain_err_ps     worst |(up width - dn width) - input skew|: no dead zone, no gain error
  icp_mdll_ua         (Iup + Idn)/2 at vctrl = 0.45 vdd, MDLL mode; icp_mdll_min_ua/max_ua over the window
  icp_pll_ua          the same in PLL mode; icp_pll_min_ua/max_ua; cp_k_ratio = icp_mdll_ua / icp_pll_ua
  cp_mismatch_pct     worst |Iup - Idn| / ((Iup + Idn)/2) over vctrl = 0.30, 0.45, 0.60 vdd, MDLL mode
  cp_mismatch_pll_pct the same in PLL mode
  cp_offset_ps        |net charge per cycle at zero skew| / icp_mdll_ua (signed: cp_offset_signed_ps,
                      positive = charge into vctrl, as if refg led)
  cp_gain_ratio       charge slope over skew between +20 and -20 ps, divided by icp_mdll_ua (ideal 1)
  vctrl_leak_na       worst |leakage| into vctrl, pump + filter, en = 1, no pulses, vc_hold = 0, MDLL mode
                      (the mode whose static phase error it sets), over the three vctrl points
  vctrl_leak_pll_na   the same in PLL mode; 20 ns after the mode change it still holds the tail of the
                      bypass gate's charge decaying through R into C1 (an upper bound on the leakage)
  pump_power_uw       pfd + cp supply power in the transient
  cp_balance_ps       the refg-to-fbg skew at which the net charge per cycle is zero (mc = 0): the static
                      offset the pump alone gives the loop, from the zero-skew charge and the +-20 ps slope
  cp_balance_mc_worst_ps, cp_balance_mc_shift_ps, cp_balance_mc_sigma_ps
                      3. (second review, case S4) the same over fixed seeds 1..10 with mc = 1 in pfd and cp:
                      worst |balance|, worst |shift from mc = 0| and the shift's sigma over the seeds
  pump_wall_s         wall time of the bench
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from luarin import spice  # noqa: E402

T_REF_PS = 4000.0
T0_PS = 1000.0
OFFSETS_PS = (0, 0, 20, 10, 5, 2, 0, -2, -5, -10, -20, 0)   # fbg edge minus refg edge; first is warm-up
VC_SHARES = (0.30, 0.45, 0.60)
# Mismatch runs (second review, case S4): fixed seeds, mc = 1 in pfd and cp; per seed two start-up cycles, one
# zero-skew cycle and +-20 ps for the slope, at a 2 ns period (half the deck of 4 ns and two zero-skew cycles;
# the shifts moved 0.03-0.12 ps at tt, seeds 1..3: design notes)
MC_SEEDS = range(1, 11)
MC_OFFSETS_PS = (0, 0, 0, 20, -20)
MC_T_REF_PS = 2000.0
# Some seeds leave the operating point without a solution ("trouble with node ibcp", seed 3 at tt, with or
# without a 1 TOhm shunt on every node): the mismatch runs, and the mc = 0 run they are compared with, start
# from uic (every node at 0 V, the supplies on) and give two ref cycles to the start-up

TEDGE_PS = 15.0
IBCP = 10e-6

COMMON = """.include {header}
.include {netlist}
.options method=trap

* bench driver: two inverters from an ideal source
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=2 delvtrand=0
Cm m vss {{cwire}}
Cout out vss {{cwire}}
.ends bdrv
"""

DC_DECK = """* pump bench, held states: for each vctrl point one pump with up on, one with dn on, and one with no
* pulse carrying the filter; vctrl of each held by its own source; MDLL mode, then PLL mode
{common}
Vdd vdd 0 {{vdd}}
Vs_hi s_hi 0 {{vdd}}
Vs_lo s_lo 0 0
Vs_inj s_inj 0 PWL(0 {{vdd}} {t_switch}p {{vdd}} {t_switch_end}p 0)
Xdhi s_hi hi vdd 0 bdrv
Xdlo s_lo lo vdd 0 bdrv
Xdinj s_inj inj_en vdd 0 bdrv
* vmid stands in for the window comparator's mid tap; vc_hold = 0 (lo)
Vmid vmid 0 {{0.45*vdd}}
{instances}
.tran 5p {tstop}p
{meas}
.end
"""

INSTANCE = """* vctrl = {share} vdd. Ideal 10 uA into each pump's diode: stands in for the bias block's mirror output
Vvc_u{j} vcu{j} 0 {{{share}*vdd}}
Vvc_d{j} vcd{j} 0 {{{share}*vdd}}
Vvc_l{j} vcl{j} 0 {{{share}*vdd}}
Ib_u{j} vdd ibu{j} {ibcp}
Ib_d{j} vdd ibd{j} {ibcp}
Ib_l{j} vdd ibl{j} {ibcp}
Xcu{j} hi lo lo hi ibu{j} hi inj_en vcu{j} vdd 0 cp
Xcd{j} lo hi hi lo ibd{j} hi inj_en vcd{j} vdd 0 cp
Xcl{j} lo hi lo hi ibl{j} hi inj_en vcl{j} vdd 0 cp
Xfl{j} vcl{j} lo inj_en vmid vdd 0 lpf
"""

TRAN_DECK = """* pump bench, transient: pfd + cp, MDLL mode, vctrl held at 0.45 vdd{title}
{seed}{common}.param mc={mc}
Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Ibcp vddd ibcp {ibcp}
Vref refs 0 PWL({ref_pwl})
Vfb fbs 0 PWL({fb_pwl})
Xdr refs refg vdd 0 bdrv
Xdf fbs fbg vdd 0 bdrv
Ven en 0 {{vdd}}
Vinj inj_en 0 {{vdd}}
Vvc vctrl 0 {{0.45*vdd}}
Xpfd refg fbg vddd up upb dn dnb vddd 0 pfd
Xcp up upb dn dnb ibcp en inj_en vctrl vddd 0 cp
.tran 1p {tstop}p{uic}
{meas}
.meas tran iddd avg i(Vddd) from={tfrom}p to={tstop}p
.end
"""


STATE_PS = 30000.0     # each mode held this long; currents averaged over its last AVG_PS
AVG_PS = 10000.0


def dc_deck(common, vdd):
    insts = "".join(INSTANCE.format(j=j, share=f"{sh:.2f}", ibcp=IBCP) for j, sh in enumerate(VC_SHARES))
    meas = []
    for m, mode in enumerate(("mdll", "pll")):
        t1 = (m + 1) * STATE_PS
        for j in range(len(VC_SHARES)):
            for name, src in (("iup", "u"), ("idn", "d"), ("ilk", "l")):
                meas.append(f".meas tran {name}_{mode}_{j} avg i(Vvc_{src}{j}) from={t1 - AVG_PS:.0f}p to={t1:.0f}p")
    return DC_DECK.format(common=common, instances=insts, t_switch=f"{STATE_PS:.0f}",
                          t_switch_end=f"{STATE_PS + 100:.0f}", tstop=f"{2 * STATE_PS:.0f}", meas="\n".join(meas))


def pwl(edges_ps, tstop_ps, vdd, t_ref_ps=T_REF_PS):
    """A clock starting low: rising at each edge time, falling half a period later."""
    pts = [(0.0, 0.0)]
    for t in edges_ps:
        for tt, v in ((t, 0.0), (t + TEDGE_PS, vdd), (t + t_ref_ps / 2, vdd), (t + t_ref_ps / 2 + TEDGE_PS, 0.0)):
            pts.append((tt, v))
    pts.append((tstop_ps, 0.0))
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in pts)


def tran_meas(vdd, offsets, t_ref_ps=T_REF_PS):
    h = vdd / 2
    out = []
    for k in range(1, len(offsets)):
        td = T0_PS + k * t_ref_ps - 500.0
        te = td + t_ref_ps
        for sig, tag in (("up", "u"), ("dn", "d")):
            out.append(f".meas tran {tag}r{k} when v({sig})={h:.6g} rise=1 td={td:.1f}p")
            out.append(f".meas tran {tag}f{k} when v({sig})={h:.6g} fall=1 td={td:.1f}p")
        out.append(f".meas tran rr{k} when v(refg)={h:.6g} rise=1 td={td:.1f}p")
        out.append(f".meas tran fr{k} when v(fbg)={h:.6g} rise=1 td={td:.1f}p")
        out.append(f".meas tran q{k} integ i(Vvc) from={td:.1f}p to={te:.1f}p")
    return "\n".join(out)


def tran_run(common, vdd, offsets, tag, seed=None, uic=False, t_ref_ps=T_REF_PS):
    """One transient of pfd and cp, one reference cycle for each skew in offsets (the first only starts the
    flip-flops). mc = 1 with .option seed = seed when a seed is given (it goes before the header: ngspice keeps
    the first .option seed it reads), else mc = 0. uic: start from every node at 0 V instead of an operating
    point. Returns the log and one dict a measured cycle (warm-up cycles at zero skew included)."""
    edges_r = [T0_PS + k * t_ref_ps for k in range(len(offsets))]
    edges_f = [t + o for t, o in zip(edges_r, offsets)]
    tstop = T0_PS + len(offsets) * t_ref_ps
    deck = TRAN_DECK.format(title=f", mismatch seed {seed}" if seed else "",
                            seed=f".option seed={seed}\n" if seed else "", mc=1 if seed else 0,
                            uic=" 0 uic" if uic else "",
                            common=common, ibcp=IBCP, ref_pwl=pwl(edges_r, tstop, vdd, t_ref_ps),
                            fb_pwl=pwl(edges_f, tstop, vdd, t_ref_ps), tstop=f"{tstop:.0f}",
                            tfrom=f"{T0_PS + t_ref_ps - 500:.0f}", meas=tran_meas(vdd, offsets, t_ref_ps))
    log = spice.run(deck, spice.run_dir(tag), "pump_tran")
    rows = []
    for k in range(1, len(offsets)):
        m = {x: spice.meas(log, f"{x}{k}") for x in ("ur", "uf", "dr", "df", "rr", "fr", "q")}
        upw = (m["uf"] - m["ur"]) * 1e12
        dnw = (m["df"] - m["dr"]) * 1e12
        skew = (m["fr"] - m["rr"]) * 1e12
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


def mismatch_balances(common, vdd, prefix=""):
    """Balance skews (ps) of pfd + cp at mc = 0 and over MC_SEEDS with mc = 1, each run from uic in its own
    folder (prefix + mc0, mc1, ...); fails when mismatch visibly did not apply. Returns (mc = 0, [seeds])."""
    workers = int(os.environ.get("LUARIN_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        runs = list(ex.map(lambda sd: tran_run(common, vdd, MC_OFFSETS_PS, f"{prefix}mc{sd or 0}", seed=sd,
                                               uic=True, t_ref_ps=MC_T_REF_PS)[1], [None] + list(MC_SEEDS)))
    bal = [balance_skew_ps(r) for r in runs]
    if len({round(b, 6) for b in bal[1:]}) < 2:
        raise spice.SimulationError("two seeds gave the same balance skew: mismatch is not applied")
    return bal[0], bal[1:]


def main():
    t_start = time.time()
    header, netlist = spice.corner_header(), spice.cells_netlist()
    vdd = spice.header_vdd(header)
    common = COMMON.format(header=header, netlist=netlist)

    # 1. held states
    log = spice.run(dc_deck(common, vdd), spice.run_dir("dc"), "pump_dc")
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

    # 2. transient
    log, rows = tran_run(common, vdd, OFFSETS_PS, "tran")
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

    spice.emit("reset_pulse_ps", sum(resets) / len(resets))
    spice.emit("reset_pulse_min_ps", min(resets))
    spice.emit("reset_pulse_max_ps", max(resets))
    spice.emit("pfd_gain_err_ps", gain_err)
    for mode in ("mdll", "pll"):
        spice.emit(f"icp_{mode}_ua", res[mode]["mean"][1] * 1e6)
        spice.emit(f"icp_{mode}_min_ua", min(res[mode]["iup"] + res[mode]["idn"]) * 1e6)
        spice.emit(f"icp_{mode}_max_ua", max(res[mode]["iup"] + res[mode]["idn"]) * 1e6)
    spice.emit("cp_k_ratio", icp / res["pll"]["mean"][1])
    spice.emit("cp_mismatch_pct", res["mdll"]["mis"])
    spice.emit("cp_mismatch_pll_pct", res["pll"]["mis"])
    spice.emit("cp_offset_ps", abs(q_net / icp) * 1e12)
    spice.emit("cp_offset_signed_ps", q_net / icp * 1e12)
    spice.emit("cp_gain_ratio", slope / icp)
    spice.emit("vctrl_leak_na", max(abs(x) for x in res["mdll"]["ilk"]) * 1e9)
    spice.emit("vctrl_leak_pll_na", max(abs(x) for x in res["pll"]["ilk"]) * 1e9)
    spice.emit("pump_power_uw", power * 1e6)

    # 3. mismatch (case S4): the static offset the loop settles to, over fixed seeds with mc = 1 in pfd and cp
    bal0, bal = mismatch_balances(common, vdd)
    for sd, b in zip(MC_SEEDS, bal):
        print(f"# seed {sd:2d}: balance skew {b:+.3f} ps (mc = 0: {bal0:+.3f} ps)")
    shift = [b - bal0 for b in bal]
    mean = sum(shift) / len(shift)
    sigma = (sum((x - mean) ** 2 for x in shift) / (len(shift) - 1)) ** 0.5
    spice.emit("cp_balance_ps", bal0)
    spice.emit("cp_balance_mc_worst_ps", max(abs(b) for b in bal))
    spice.emit("cp_balance_mc_shift_ps", max(abs(x) for x in shift))
    spice.emit("cp_balance_mc_sigma_ps", sigma)
    spice.emit("pump_wall_s", time.time() - t_start, "{:.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "pump")
