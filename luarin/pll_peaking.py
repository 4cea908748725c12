# ==============================================================================
# pll_peaking.py        PLL-mode peaking against settling, over filter choices
# ==============================================================================
"""python3 -m luarin.pll_peaking doc/pll_corners.csv: the least PLL-mode peaking that each C2 allows."""
import argparse
import csv
from dataclasses import dataclass

import numpy as np

from luarin import loopdesign, modelfit

R_NOM = 50e3                    # spice/lpf.sp at r_spread = c_spread = 1
C1_NOM = 777e-15
C2_NOM = 63e-15
C_TOT = C1_NOM + C2_NOM         # held: it sets the MDLL mode's g_c
RESIDUAL = 0.052                # the worst band residual of the PLL mode (finding T1)
PLL_BUDGET = loopdesign.PLL_MAX  # the logic's PLL-mode ceiling (it hands over earlier on the phase window)


@dataclass
class Choice:
    c2: float
    r: float
    i_scale: float
    peaking_db: float
    bw_min_hz: float
    bw_max_hz: float
    settle_cycles: int


def read_corners(path):
    """Rows of doc/pll_corners.csv (comment lines start with #), as dicts of floats."""
    with open(path) as fh:
        rows = [r for r in csv.DictReader(line for line in fh if not line.startswith("#"))]
    if not rows:
        raise ValueError(f"{path}: no rows")
    out = []
    for r in rows:
        out.append(dict(corner=r["corner"], n=int(r["n"]), kvco=float(r["kvco_ghz_per_v"]) * 1e9,
                        icp=float(r["icp_pll_ua"]) * 1e-6, r_spread=float(r["r_kohm"]) * 1e3 / R_NOM,
                        c_spread=float(r["c1_ff"]) * 1e-15 / C1_NOM))
    return out


def evaluate(rows, c2, r, i_scale, residual=RESIDUAL, cycles=PLL_BUDGET):
    """Peaking, bandwidth range and settling cycles over every row for one filter (C1 = C_TOT - c2, R = r, the
    PLL-mode current times i_scale); None where a row's loop is unstable."""
    pk, bw, settle = [], [], []
    for row in rows:
        icp = row["icp"] * i_scale
        rr = r * row["r_spread"]
        c1s, c2s = (C_TOT - c2) * row["c_spread"], c2 * row["c_spread"]
        if not modelfit.pll_stable(icp, row["kvco"], row["n"], rr, c1s, c2s):
            return None
        h = lambda f: modelfit.pll_response(icp, row["kvco"], row["n"], rr, c1s, c2s, f)
        pk.append(modelfit.peaking_db(h))
        bw.append(modelfit.bw_hz(h) or modelfit.F_REF / 2)
        settle.append(loopdesign.pll_settle(icp, row["kvco"], row["n"], rr, c1s, c2s, residual, cycles=cycles).cycles)
    return Choice(c2, r, i_scale, max(pk), min(bw), max(bw), max(settle))


def scan(rows, c2s, rs, scales, bw_max, settle_max=None):
    """Every stable choice with its largest bandwidth at most bw_max (and settling within settle_max cycles
    when given), least peaking first."""
    out = []
    for c2 in c2s:
        for r in rs:
            for s in scales:
                ch = evaluate(rows, c2, r, s)
                if ch is None or ch.bw_max_hz > bw_max:
                    continue
                if settle_max is not None and ch.settle_cycles > settle_max:
                    continue
                out.append(ch)
    return sorted(out, key=lambda c: c.peaking_db)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m luarin.pll_peaking")
    ap.add_argument("corners", help="doc/pll_corners.csv")
    ap.add_argument("--bw-max", type=float, default=25e6, help="largest PLL-mode bandwidth, Hz (25e6)")
    a = ap.parse_args(argv)
    rows = read_corners(a.corners)
    now = evaluate(rows, C2_NOM, R_NOM, 1.0)
    print(f"now: C2 {C2_NOM * 1e15:.0f} fF, R {R_NOM / 1e3:.1f} kOhm: peaking {now.peaking_db:.2f} dB, bandwidth "
          f"{now.bw_min_hz / 1e6:.1f}-{now.bw_max_hz / 1e6:.1f} MHz, settled in {now.settle_cycles} cycles")
    rs = np.arange(50e3, 300e3 + 1, 12.5e3)
    scales = (0.15, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.4, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5)
    for c2 in (63e-15, 40e-15, 27e-15, 20e-15):
        for limit, tag in ((None, "any settling"), (PLL_BUDGET, f"settled within {PLL_BUDGET} cycles")):
            best = scan(rows, [c2], rs, scales, a.bw_max, limit)
            if not best:
                print(f"C2 {c2 * 1e15:.0f} fF, {tag}: no choice")
                continue
            b = best[0]
            print(f"C2 {c2 * 1e15:.0f} fF, {tag}: least peaking {b.peaking_db:.2f} dB at R {b.r / 1e3:.1f} kOhm, "
                  f"PLL-mode current x{b.i_scale:g}, bandwidth {b.bw_min_hz / 1e6:.1f}-{b.bw_max_hz / 1e6:.1f} MHz, "
                  f"settled in {b.settle_cycles} cycles")


if __name__ == "__main__":
    main()
