# ==============================================================================
# test_modelfit.py      Model fits and result lines on known answers
# ==============================================================================
import math

import numpy as np
import pytest

from luarin import loopdesign as ld
from luarin import modelfit as mf

NETLIST = """* two blocks
.subckt lpf vctrl vc_hold inj_en vmid vdd vss
R1 vctrl rz {50k*r_spread} $ zero
C1 rz vss {0.777p*c_spread}
C2 vctrl vss {63f*c_spread}
C3 vctrl vss 2f
.ends lpf
.subckt other a vss
C1 a vss {1p*c_spread}
.ends other
"""


# ---------------------------------------------------------------------------------------------- netlists

@pytest.mark.parametrize("text,value", [("50k", 5e4), ("0.777p", 0.777e-12), ("6p", 6e-12), ("2meg", 2e6),
                                        ("1e-9", 1e-9), ("63f", 63e-15), ("10uA", 10e-6)])
def test_spice_number(text, value):
    assert mf.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k50", "abc", "1.2.3"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        mf.spice_number(text)


def test_header_params():
    p = mf.header_params("* ss\n.temp 105\n.param vdd=0.665\n.param r_spread=1.15\n.param c_spread=1.0\n"
                         ".param c_spread=1.15\n.param cwire=1.5e-16\n")
    assert p == {"temp": 105.0, "vdd": 0.665, "r_spread": 1.15, "c_spread": 1.15, "cwire": 1.5e-16}


def test_element_value_spreads():
    params = {"r_spread": 1.15, "c_spread": 0.85}
    assert mf.element_value(NETLIST, "lpf", "R1", params) == pytest.approx(57.5e3, rel=1e-12)
    assert mf.element_value(NETLIST, "lpf", "C1", params) == pytest.approx(0.777e-12 * 0.85, rel=1e-12)
    assert mf.element_value(NETLIST, "lpf", "C3", params) == pytest.approx(2e-15, rel=1e-12)
    # the element of the named subcircuit, not a namesake in another
    assert mf.element_value(NETLIST, "other", "C1", params) == pytest.approx(0.85e-12, rel=1e-12)


def test_element_value_missing():
    with pytest.raises(ValueError):
        mf.element_value(NETLIST, "lpf", "R1", {"c_spread": 1.0})
    with pytest.raises(ValueError):
        mf.element_value(NETLIST, "lpf", "R9", {"r_spread": 1.0})
    with pytest.raises(ValueError):
        mf.element_value(NETLIST, "cp", "R1", {"r_spread": 1.0})


# ---------------------------------------------------------------------------------------------- surface

def test_lagrange_exact_for_quadratic():
    q = lambda x: 3 * x * x - 2 * x + 1
    xs = [-40.0, 25.0, 105.0]
    for x in (-40.0, 0.0, 60.0, 105.0, 120.0):
        assert mf.lagrange(xs, [q(v) for v in xs], x) == pytest.approx(q(x), rel=1e-12)
    assert mf.lagrange([1.0], [7.0], 99.0) == 7.0
    assert mf.lagrange([0.0, 10.0], [1.0, 3.0], 5.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        mf.lagrange([1.0, 1.0], [2.0, 3.0], 0.0)


def test_window_f_inside_and_beyond():
    vdd = 0.7
    f3 = [3.0e9, 3.3e9, 3.5e9]
    pts = [0.21, 0.315, 0.42]
    for v, f in zip(pts, f3):
        assert mf.window_f(f3, v, vdd) == pytest.approx(f, rel=1e-12)
    # beyond VH: a line with the quadratic's slope there (slope of the quadratic through the points at 0.42)
    a = np.polyfit(pts, f3, 2)
    slope = 2 * a[0] * 0.42 + a[1]
    assert mf.window_f(f3, 0.52, vdd) == pytest.approx(3.5e9 + slope * 0.10, rel=1e-9)
    slope_lo = 2 * a[0] * 0.21 + a[1]
    assert mf.window_f(f3, 0.11, vdd) == pytest.approx(3.0e9 - slope_lo * 0.10, rel=1e-9)


def test_trim_factor_points():
    assert mf.trim_factor(0.94, 1.056, 0) == pytest.approx(0.94)
    assert mf.trim_factor(0.94, 1.056, 32) == pytest.approx(1.0)
    assert mf.trim_factor(0.94, 1.056, 63) == pytest.approx(1.056)
    assert 1.0 < mf.trim_factor(0.94, 1.056, 33) < 1.003


def linear_surface(temps=(-40.0, 25.0, 105.0), kv=0.7, tc=1e-4):
    """f = f_b (1 + kv (v - vmid)) (1 + tc (T - 25)) with f_b = 3 GHz + 0.15 GHz per band."""
    vdd = 0.7
    vs = [mf.VL * vdd, mf.VMID * vdd, mf.VH * vdd]
    f = [[[(3e9 + 0.15e9 * b) * (1 + kv * (v - vs[1])) * (1 + tc * (t - 25)) for v in vs] for b in range(16)]
         for t in temps]
    return dict(vdd=vdd, temps=list(temps), f=f, trim_lo=[0.94] * len(temps), trim_hi=[1.056] * len(temps))


def test_surface_f_known():
    s = linear_surface()
    assert mf.surface_f(s, 4, 32, 0.315, 25.0) == pytest.approx(3.6e9, rel=1e-12)
    assert mf.surface_f(s, 4, 32, 0.315 + 0.05, 65.0) == pytest.approx(3.6e9 * 1.035 * 1.004, rel=1e-12)
    assert mf.surface_f(s, 4, 0, 0.315, 25.0) == pytest.approx(3.6e9 * 0.94, rel=1e-12)
    s2 = linear_surface(temps=(-40.0, 105.0))
    assert mf.surface_f(s2, 4, 32, 0.315, 105.0) == pytest.approx(3.6e9 * 1.008, rel=1e-12)


def test_lock_point_known():
    s = linear_surface(tc=0.0)
    # 4.0 GHz: band 7 (4.05 GHz at vmid) is nearest; v = vmid + (4.0/4.05 - 1)/0.7
    band, v, k = mf.lock_point(s, 4.0e9, 25.0)
    assert band == 7
    assert v == pytest.approx(0.315 + (4.0 / 4.05 - 1) / 0.7, abs=1e-9)
    assert k == pytest.approx(4.05e9 * 0.7, rel=1e-6)


def test_lock_point_out_of_reach():
    s = linear_surface(kv=0.01, tc=0.0)
    with pytest.raises(ValueError):
        mf.lock_point(s, 3.075e9, 25.0)


# ---------------------------------------------------------------------------------------------- responses

def test_mdll_response_first_order_known():
    """e_k+1 = (1 - G) e_k at 250 MHz: 11.5 MHz at G = 0.25, 24.5 MHz at G = 0.45, no peaking."""
    for g, mhz in ((0.25, 11.5), (0.45, 24.5)):
        bw = mf.bw_hz(lambda f, g=g: mf.mdll_response(g, 0.0, f))
        assert bw / 1e6 == pytest.approx(mhz, abs=0.05)
        assert mf.peaking_db(lambda f, g=g: mf.mdll_response(g, 0.0, f)) == pytest.approx(0.0, abs=1e-9)
    # against the loop design's own response, g_p of either sign
    f = np.linspace(1e6, 120e6, 7)
    np.testing.assert_allclose(mf.mdll_response(0.2, 0.05, f), ld.mdll_response(0.2, 0.05, f), rtol=1e-12)


def test_mdll_peaking_at_half_fref():
    """g_c 0.2, g_p 0.85: H(-1) = -(g_c + 2 g_p)/(2 - g_c - 2 g_p) = -19, so at least 25.6 dB."""
    h = lambda f: mf.mdll_response(0.2, 0.85, f)
    assert abs(h(125e6)[0]) == pytest.approx(19.0, rel=1e-9)
    assert mf.peaking_db(h) >= 20 * math.log10(19.0) - 1e-6


def test_pll_response_against_continuous_time():
    """Far below f_ref the discrete loop is the continuous type-II loop: H = L / (1 + L)."""
    icp, kvco, n, r, c1, c2 = 50e-6 / 6, 2.6e9, 16, 50e3, 0.777e-12, 63e-15
    assert mf.pll_stable(icp, kvco, n, r, c1, c2)
    assert abs(mf.pll_response(icp, kvco, n, r, c1, c2, 1.0)[0]) == pytest.approx(1.0, abs=1e-6)
    for f in (0.3e6, 1e6, 3e6):
        L = ld.pll_loop_gain(f, icp, kvco, n, r, c1, c2)
        hc = L / (1 + L)
        hd = mf.pll_response(icp, kvco, n, r, c1, c2, f)[0]
        assert abs(hd) == pytest.approx(abs(hc), rel=0.03)


def test_pll_response_scales_with_current():
    """Four times the pump current: the -3 dB point moves up (about 2x for a low-peaking loop)."""
    base = dict(kvco=2.6e9, n=16, r=50e3, c1=0.777e-12, c2=63e-15)
    bw1 = mf.bw_hz(lambda f: mf.pll_response(50e-6 / 24, f=f, **base))
    bw4 = mf.bw_hz(lambda f: mf.pll_response(50e-6 / 6, f=f, **base))
    assert 1.5 < bw4 / bw1 < 4.0


def test_bw_hz_rejects_bad_response():
    with pytest.raises(ValueError):
        mf.bw_hz(lambda f: np.full(np.size(f), np.nan))
    with pytest.raises(ValueError):
        mf.bw_hz(lambda f: np.full(np.size(f), 0.1))
    assert mf.bw_hz(lambda f: np.ones(np.size(f))) is None


# ---------------------------------------------------------------------------------------------- DCC

def test_dcc_rest_duty():
    assert mf.dcc_rest_duty(50e-6, 50e-6) == pytest.approx(0.5)
    # I1 larger: the output must stay high for a shorter share
    assert mf.dcc_rest_duty(60e-6, 40e-6) == pytest.approx(0.4)
    assert mf.dcc_rest_duty(40e-6, 60e-6) == pytest.approx(0.6)
    for bad in ((0.0, 1e-6), (1e-6, -1e-6)):
        with pytest.raises(ValueError):
            mf.dcc_rest_duty(*bad)


def test_duty_slope_known_line():
    v = np.arange(0.20, 0.51, 0.025)
    d = 0.40 + 0.5 * (v - 0.30)
    assert mf.duty_slope(v, d, 0.35) == pytest.approx(0.5, rel=1e-9)
    assert mf.duty_slope(v, -d, 0.35) == pytest.approx(-0.5, rel=1e-9)
    d2 = d.copy()
    d2[np.abs(v - 0.35) < 0.06] = np.nan
    with pytest.raises(ValueError):
        mf.duty_slope(v, d2, 0.35)


# ---------------------------------------------------------------------------------------------- results

def test_parse_results():
    text = "noise\nRESULT lock lock_us=2.0310 mdll_us=1.95 dcc_us=2.031 edge_errors=0 failures=0 band=7\n$finish\n"
    r = mf.parse_results(text, "lock", ("lock_us", "edge_errors"))
    assert r == {"lock_us": 2.031, "edge_errors": 0.0}


@pytest.mark.parametrize("text", [
    "",
    "RESULT lock lock_us=2.0\nRESULT lock lock_us=2.1\n",
    "RESULT lock mdll_us=2.0\n",
    "RESULT lock lock_us=x2.0\n",
    "RESULT lock lock_us=nan\n",
    "RESULT ramp lock_us=2.0\n",
])
def test_parse_results_bad(text):
    with pytest.raises(ValueError):
        mf.parse_results(text, "lock", ("lock_us",))
