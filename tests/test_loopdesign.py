# ==============================================================================
# test_loopdesign.py    Loop design on known cases and bad input
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from luarin import loopdesign as ld

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------------------------ MDLL

@pytest.mark.parametrize("g,mhz", [(0.25, 11.5), (0.45, 24.5)])
def test_first_order_bandwidth_known_case(g, mhz):
    """e_k+1 = (1 - G)*e_k at f_ref = 250 MHz: 11.5 MHz at G = 0.25, 24.5 MHz at G = 0.45."""
    bw = ld.mdll_bw_hz(g, 0.0, 250e6)
    assert bw / 1e6 == pytest.approx(mhz, abs=0.05)
    # closed form of |G/(1 - a*z^-1)|**2 = 1/2, a = 1 - G: cos(w) = (1 + a**2 - 2*G**2)/(2*a)
    a = 1 - g
    exact = math.acos((1 + a * a - 2 * g * g) / (2 * a)) / (2 * math.pi) * 250e6
    assert bw == pytest.approx(exact, rel=1e-9, abs=0)
    # and never G*f_ref/(2*pi)
    assert abs(bw - g * 250e6 / (2 * math.pi)) > 1e6


def test_gains_hand_case():
    # N 16, 50 uA, 3 GHz/V at 4 GHz: K_T = 3e9/16e18 s/V; N*I*K_T = 1.5e-13; C_tot 0.75 pF -> G_C = 0.2
    g_c, g_r = ld.mdll_gains(16, 50e-6, 3e9, 4e9, 0.6e-12, 0.15e-12, r=10e3, f_ref=250e6, r_bypassed=False)
    assert g_c == pytest.approx(0.2, rel=1e-12, abs=0)
    # G_R = G_C*R*C_tot*(C1/C_tot)**2/T_ref = 0.2*10k*0.75p*0.64/4n = 0.24
    assert g_r == pytest.approx(0.24, rel=1e-12, abs=0)
    assert ld.mdll_gains(16, 50e-6, 3e9, 4e9, 0.6e-12, 0.15e-12, r=10e3)[1] == 0.0


def test_roots_and_stability():
    np.testing.assert_allclose(ld.mdll_roots(0.2), [0.8])
    # z**2 - 0.5*z - 0.3: (0.5 +- sqrt(0.25 + 1.2))/2
    r = np.sort(ld.mdll_roots(0.2, 0.3).real)
    np.testing.assert_allclose(r, [(0.5 - math.sqrt(1.45)) / 2, (0.5 + math.sqrt(1.45)) / 2])
    assert ld.mdll_stable(0.2, 0.3)
    # z = -1 is a root when G_C + 2*G_R = 2
    assert ld.mdll_stable(0.2, 0.85) and not ld.mdll_stable(0.2, 0.95)
    assert ld.mdll_stable(1.9) and not ld.mdll_stable(2.1)
    assert ld.mdll_bw_hz(0.2, 0.95) is None


def test_response_matches_the_recursion():
    """Run u_k = u_k-1 - G_C*e_k - G_R*(e_k - e_k-1), e_k+1 = u_k - p_k on a sinusoidal reference period
    p_k and compare the ring's steady-state amplitude and phase with H."""
    g_c, g_r, f_ref = 0.2, 0.3, 250e6
    w = 2 * math.pi * 0.03
    k = np.arange(3000)
    p = np.cos(w * k)
    u = np.zeros(k.size)
    e = np.zeros(k.size + 1)
    for i in range(1, k.size):
        e[i] = u[i - 1] - p[i - 1]
        u[i] = u[i - 1] - g_c * e[i] - g_r * (e[i] - e[i - 1])
    h = ld.mdll_response(g_c, g_r, 0.03 * f_ref, f_ref)
    tail = k[2000:]
    fit = np.linalg.lstsq(np.column_stack([np.cos(w * tail), np.sin(w * tail)]), u[2000:], rcond=None)[0]
    assert complex(fit[0], -fit[1]) == pytest.approx(h, abs=1e-9)
    assert ld.mdll_response(g_c, g_r, 0.0, f_ref) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_second_order_bandwidth_differs_from_first():
    assert ld.mdll_bw_hz(0.2, 0.3) != pytest.approx(ld.mdll_bw_hz(0.5), rel=0.01, abs=0)


# ------------------------------------------------------------------------------------------------- PLL

def hand_case():
    """C1/C2 = 15 puts the filter pole 16x the zero; crossover at their geometric mean, 4x the zero:
    PM = atan(4) - atan(1/4) = 61.93 deg. There |Z*s| gains sqrt(17)/sqrt(17/16) = 4, so
    |L| = I*K*4/(N*C_tot*w**2) = 1 gives I*K = N*C_tot*w**2/4. N 16, C_tot 16 pF, 7 MHz, I 50 uA."""
    n, c1, c2, i = 16, 15e-12, 1e-12, 50e-6
    w = 2 * math.pi * 7e6
    kvco = n * (c1 + c2) * w ** 2 / 4 / i          # 2.476 GHz/V
    r = 4 / (w * c1)                               # zero at w/4: 6.06 kOhm
    return i, kvco, n, r, c1, c2


def test_pll_hand_case():
    i, kvco, n, r, c1, c2 = hand_case()
    assert kvco == pytest.approx(2.476e9, rel=1e-3, abs=0) and r == pytest.approx(6063, rel=1e-3, abs=0)
    assert ld.pll_crossover_hz(i, kvco, n, r, c1, c2) == pytest.approx(7e6, rel=1e-9, abs=0)
    pm = math.degrees(math.atan(4) - math.atan(0.25))
    assert pm == pytest.approx(61.93, abs=0.01)
    assert ld.pll_phase_margin_deg(i, kvco, n, r, c1, c2) == pytest.approx(pm, abs=1e-6)
    # the same margin from the complex loop gain itself
    lg = ld.pll_loop_gain(7e6, i, kvco, n, r, c1, c2)
    assert abs(lg) == pytest.approx(1.0, rel=1e-9, abs=0)
    assert 180 + math.degrees(np.angle(lg)) == pytest.approx(pm, abs=1e-6)


def test_pll_gain_scales_crossover():
    i, kvco, n, r, c1, c2 = hand_case()
    # a pump twice as strong: |L| falls between 20 and 40 dB/decade there, so the crossover moves up by
    # between sqrt(2) and 2
    fc2 = ld.pll_crossover_hz(2 * i, kvco, n, r, c1, c2)
    assert 7e6 * math.sqrt(2) < fc2 < 7e6 * 2
    # without R, no zero: the margin is 0 (a type-II loop with no zero)
    assert ld.pll_phase_margin_deg(i, kvco, n, 0.0, c1, c2) == pytest.approx(0.0, abs=1e-9)


def test_natural_frequency_identity():
    # the architecture: G_C = (w_n/f_ref)**2 with w_n**2 = I*K_VCO/(N*C_tot)
    n, i, kvco, c = 16, 50e-6, 3e9, 0.75e-12
    g_c, _ = ld.mdll_gains(n, i, kvco, n * 250e6, c, 0.0)
    wn2 = i * kvco / (n * c)
    assert g_c == pytest.approx(wn2 / 250e6 ** 2, rel=1e-12, abs=0)
    # and a loop with C alone crosses at w_n (|L| = w_n**2/w**2)
    fc = ld.pll_crossover_hz(i, kvco, n, 0.0, c, 0.0)
    assert 2 * math.pi * fc == pytest.approx(math.sqrt(wn2), rel=1e-9, abs=0)


# ---------------------------------------------------------------------------------------------- design

@pytest.mark.parametrize("pm", [50.0, 60.0])
def test_design_meets_its_targets(pm):
    d = ld.design(3e9, 4e9, 16, icp_mdll=50e-6, g_target=0.2, pll_crossover_hz=7e6, pm_deg=pm)
    g_c, g_r = ld.mdll_gains(16, d.icp_mdll, 3e9, 4e9, d.c1, d.c2, d.r)
    assert g_c == pytest.approx(0.2, rel=1e-12, abs=0) and g_r == 0.0
    assert d.c_tot == pytest.approx(0.75e-12, rel=1e-12, abs=0)
    assert d.c1 + d.c2 == pytest.approx(d.c_tot, rel=1e-12, abs=0)
    assert ld.pll_crossover_hz(d.icp_pll, 3e9, 16, d.r, d.c1, d.c2) == pytest.approx(7e6, rel=1e-6, abs=0)
    assert ld.pll_phase_margin_deg(d.icp_pll, 3e9, 16, d.r, d.c1, d.c2) == pytest.approx(pm, abs=1e-6)
    # the peak of the margin sits at the crossover: a little more or less gain only lowers it
    for s in (0.8, 1.25):
        assert ld.pll_phase_margin_deg(s * d.icp_pll, 3e9, 16, d.r, d.c1, d.c2) < pm


def test_design_with_fixed_pump_scale():
    free = ld.design(3e9, 4e9, 16, pm_deg=60.0)
    fixed = ld.design(3e9, 4e9, 16, pm_deg=55.0, k_pll=free.k_pll)
    assert fixed.r == pytest.approx(free.r, rel=1e-9, abs=0)
    assert fixed.c2 == pytest.approx(free.c2, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="phase margin"):
        ld.design(3e9, 4e9, 16, pm_deg=60.0, k_pll=2 * free.k_pll)


def test_figures_over_n():
    d = ld.design(3e9, 4e9, 16)
    f14, f18 = ld.figures(d, 14), ld.figures(d, 18)
    # K_VCO/f_out held: G_C = I*(K_VCO/f)/(f_ref*C_tot), the same at every N
    assert f14["g"] == pytest.approx(0.2, rel=1e-9, abs=0) and f18["g"] == pytest.approx(0.2, rel=1e-9, abs=0)
    # K_VCO held: G_C goes as 1/N
    g14 = ld.figures(d, 14, kvco_hz_per_v=3e9)["g"]
    g18 = ld.figures(d, 18, kvco_hz_per_v=3e9)["g"]
    assert g14 == pytest.approx(0.2 * 16 / 14, rel=1e-9, abs=0)
    assert g18 == pytest.approx(0.2 * 16 / 18, rel=1e-9, abs=0)
    assert f14["bw_mhz"] == pytest.approx(ld.mdll_bw_hz(0.2) / 1e6, rel=1e-9, abs=0)


def test_cli_prints_both_modes_at_14_and_18():
    out = subprocess.run([sys.executable, "-m", "luarin.loopdesign", "--kvco", "3e9", "--fout", "4e9",
                          "--n", "16"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    for n in (14, 18):
        row = [ln for ln in lines if ln.startswith(f"N = {n}:")]
        assert len(row) == 1 and "bw_mhz" in row[0] and "crossover" in row[0] and "PM" in row[0]
    assert any(ln.startswith("C_tot = 750.0 fF") for ln in lines)


def test_cli_refuses_a_low_margin():
    out = subprocess.run([sys.executable, "-m", "luarin.loopdesign", "--kvco", "3e9", "--fout", "4e9",
                          "--n", "16", "--pm", "45"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert out.returncode != 0 and "pm_deg" in out.stderr


# ------------------------------------------------------------------------------------------- bad input

BAD = {
    "pm below 50": lambda: ld.design(3e9, 4e9, 16, pm_deg=49.9),
    "kvco None": lambda: ld.design(None, 4e9, 16),
    "kvco negative": lambda: ld.design(-3e9, 4e9, 16),
    "fout NaN": lambda: ld.design(3e9, float("nan"), 16),
    "n fractional": lambda: ld.design(3e9, 4e9, 16.5),
    "g unstable": lambda: ld.design(3e9, 4e9, 16, g_target=2.5),
    "gains zero C": lambda: ld.mdll_gains(16, 50e-6, 3e9, 4e9, 0.0, 0.0),
    "gains text": lambda: ld.mdll_gains("16", 50e-6, 3e9, 4e9, 1e-12, 0.0),
    "roots negative": lambda: ld.mdll_roots(-0.1),
    "pll zero icp": lambda: ld.pll_crossover_hz(0.0, 3e9, 16, 1e3, 1e-12, 1e-13),
}


@pytest.mark.parametrize("call", list(BAD.values()), ids=list(BAD))
def test_bad_input_raises_value_error(call):
    with pytest.raises(ValueError):
        call()


# ------------------------------------------------------------------------------------------- fitted bandwidth

def test_fit_bw_equals_first_order_at_zero_kick():
    assert ld.fit_bw_hz(0.25, 0.0) == pytest.approx(ld.mdll_bw_hz(0.25), rel=1e-9, abs=0)
    assert ld.fit_bw_hz(0.2, 0.1) == pytest.approx(ld.mdll_bw_hz(0.2, 0.1), rel=1e-9, abs=0)


def test_fit_bw_negative_kick_known_case():
    """g_c 0.2, g_p -0.1: H = z^-1*(0.1 + 0.1*z^-1)/(1 - 0.9*z^-1 + 0.1*z^-2). |H|**2 = 1/2 solved on a fine
    grid apart from the function; a negative g_p widens the band (more correction in the first cycle)."""
    g_c, g_p = 0.2, -0.1
    w = np.linspace(1e-6, np.pi, 2_000_001)
    z = np.exp(-1j * w)
    h = z * (0.1 + 0.1 * z) / (1 - 0.9 * z + 0.1 * z ** 2)
    exact = w[np.argmax(np.abs(h) ** 2 <= 0.5)] / (2 * np.pi) * 250e6
    bw = ld.fit_bw_hz(g_c, g_p)
    assert bw == pytest.approx(exact, abs=200.0)
    assert bw > ld.mdll_bw_hz(0.2) > ld.fit_bw_hz(0.2, 0.1)


def test_fit_bw_unstable_and_garbled():
    # z = -1 is a root when g_c + 2*g_p = 2
    assert ld.fit_bw_hz(0.2, 0.95) is None
    # a large negative g_p: roots of z**2 - 1.3*z + 1.1 lie outside the unit circle
    assert ld.fit_bw_hz(0.2, -1.1) is None
    for bad in ((None, 0.0), (0.2, float("nan")), (0.2, "0.1"), (-0.1, 0.0)):
        with pytest.raises(ValueError):
            ld.fit_bw_hz(*bad)


# ----------------------------------------------------------------------------------------- PLL settling

def test_pll_settle_matches_the_second_order_loop():
    """C2 a thousandth of C1: the second-order type-II loop, whose timing error after a fractional frequency
    offset eps is e(t) = -(eps/w_d)*exp(-zeta*w_n*t)*sin(w_d*t), with w_n**2 = I*K/(N*C) and
    2*zeta*w_n = I*K*R/N (K in Hz/V). w_n*T_ref = 0.04 keeps the charge-per-cycle model near it."""
    n, c1, eps = 16, 1e-12, 0.01
    t = 4e-9
    wn = 0.04 / t
    zeta = 0.5
    ik = wn ** 2 * n * c1
    icp, kvco = 5e-6, ik / 5e-6
    r = 2 * zeta * wn * n / ik
    s = ld.pll_settle(icp, kvco, n, r, c1, c1 / 1000, eps, e_max=40e-12, cycles=400)
    wd = wn * np.sqrt(1 - zeta ** 2)
    k = np.arange(s.e.size)
    ref = -(eps / wd) * np.exp(-zeta * wn * k * t) * np.sin(wd * k * t)
    assert not s.slipped
    assert s.peak == pytest.approx(np.max(np.abs(ref)), rel=0.05)
    assert int(np.argmax(np.abs(s.e))) == pytest.approx(int(np.argmax(np.abs(ref))), abs=2)
    # fb early (negative) while the ring is fast, and the frequency is pulled in: vctrl ends at -eps*f/K
    assert s.e[5] < 0
    assert s.v[-1] == pytest.approx(-eps * n * 250e6 / kvco, rel=1e-3)
    # settles: the envelope eps/w_d*exp(-zeta*w_n*t) crosses 40 ps near k = ln(...)/(zeta*w_n*T)
    bound = np.log(eps / wd / 40e-12) / (zeta * wn * t)
    assert s.cycles is not None and s.cycles <= bound + 2


def test_pll_settle_slips_and_does_not_settle():
    # a weak pump against a large offset: |e| passes a reference period, the tristate PFD slips
    s = ld.pll_settle(0.05e-6, 3e9, 16, 70e3, 0.555e-12, 45e-15, 0.05)
    assert s.slipped and s.cycles is None
    # no resistor is refused: a type-II loop with no zero rings for ever
    with pytest.raises(ValueError):
        ld.pll_settle(5e-6, 3e9, 16, 0.0, 0.555e-12, 45e-15, 0.02)
    for bad in ((None, 3e9, 16, 7e4, 1e-12, 1e-13, 0.02), (5e-6, 3e9, 16, 7e4, 1e-12, 1e-13, float("inf"))):
        with pytest.raises(ValueError):
            ld.pll_settle(*bad)


def test_settle_table_reads_rows_and_refuses_garbled(tmp_path):
    head = "corner,n,kvco_ghz_per_v,icp_pll_ua,r_kohm,c1_ff,c2_ff,residual_pct\n"
    good = tmp_path / "good.csv"
    good.write_text("# a note\n" + head + "tt,16,3.0,8.0,50,777,63,2.0\n")
    rows = ld.settle_table(good)
    direct = ld.pll_settle(8e-6, 3e9, 16, 50e3, 777e-15, 63e-15, 0.02)
    assert len(rows) == 1 and rows[0]["cycles"] == direct.cycles
    assert rows[0]["crossover_mhz"] == pytest.approx(ld.pll_crossover_hz(8e-6, 3e9, 16, 50e3, 777e-15, 63e-15) / 1e6)
    for name, text in (("cols", "corner,n\ntt,16\n"), ("short", head + "tt,16,3.0,8.0,50,777,63\n"),
                       ("text", head + "tt,16,x,8.0,50,777,63,2\n"), ("empty", "# only a note\n")):
        bad = tmp_path / f"{name}.csv"
        bad.write_text(text)
        with pytest.raises(ValueError):
            ld.settle_table(bad)
