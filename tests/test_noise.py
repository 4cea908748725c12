# ==============================================================================
# test_noise.py         Random-jitter estimate on known cases
# ==============================================================================
import math

import numpy as np
import pytest

from luarin import noise, spice

Q = 1e-15
F0 = 4e9


def test_isf_units():
    assert noise.isf(1e-12, 1e-15, 1e9) == pytest.approx(2 * math.pi * 1e9 * 1e-12 / 1e-15)
    assert noise.isf(-1e-12, 1e-15, 1e9) < 0
    with pytest.raises(ValueError):
        noise.isf(1e-12, 0.0, 1e9)


def test_sinusoidal_isf_white_noise_textbook():
    # Gamma = cos, white current noise S (one-sided): L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2)
    phase = (np.arange(40) + 0.5) / 40
    g = np.cos(2 * math.pi * phase) / Q
    s = 1e-22
    p = noise.white_phase_psd(g, np.full(40, s))
    f = 1e6
    l = noise.leeson_l(p, f)
    assert l == pytest.approx(0.5 * s / (2 * Q ** 2 * (2 * math.pi * f) ** 2), rel=1e-9)
    # five equal stages add their power
    assert noise.white_phase_psd(g, np.full(40, s), stages=5) == pytest.approx(5 * p)


def test_cyclostationary_noise_follows_the_isf():
    # noise only where Gamma is high counts more than the same power where it is low
    phase = (np.arange(40) + 0.5) / 40
    g = np.cos(2 * math.pi * phase) / Q
    on_peak = np.where(np.abs(np.cos(2 * math.pi * phase)) > 0.7, 1e-22, 0.0)
    on_zero = np.where(np.abs(np.cos(2 * math.pi * phase)) < 0.7, 1e-22, 0.0)
    assert noise.white_phase_psd(g, on_peak) > 2 * noise.white_phase_psd(g, on_zero)


def test_flicker_upconverts_through_gamma_dc():
    phase = (np.arange(40) + 0.5) / 40
    k = 1e-16
    pure = np.cos(2 * math.pi * phase) / Q
    assert noise.flicker_phase_coef(pure, [np.full(40, k)]) == pytest.approx(0.0, abs=1e-6 * k / Q ** 2)
    shifted = (0.3 + np.cos(2 * math.pi * phase)) / Q
    assert noise.flicker_phase_coef(shifted, [np.full(40, k)]) == pytest.approx((0.3 / Q) ** 2 * k)
    # a pull-up group on the rising half and a pull-down group on the falling half do not cancel
    up = np.where(np.cos(2 * math.pi * phase) > 0, k, 0.0)
    down = np.where(np.cos(2 * math.pi * phase) < 0, k, 0.0)
    two = noise.flicker_phase_coef(pure, [up, down])
    one = noise.flicker_phase_coef(pure, [up + down])
    assert two > 0.1 * (1 / Q) ** 2 * k and one == pytest.approx(0.0, abs=1e-6 * k / Q ** 2)


def test_sigma1_against_phase_noise():
    # L(df) = f0^3 sigma1^2 / df^2 for white frequency noise
    p = 3e-2
    s1 = noise.sigma1(p, F0)
    df = 1e6
    assert noise.leeson_l(p, df) == pytest.approx(F0 ** 3 * s1 ** 2 / df ** 2, rel=1e-9)


def test_integration_band():
    f = np.geomspace(1e3, 1e9, 500)
    l = np.full(f.size, -100.0)
    rj = noise.integrate_rj(f, l, F0)
    assert rj == pytest.approx(math.sqrt(2 * 1e-10 * (125e6 - 10e3)) / (2 * math.pi * F0), rel=1e-3)
    # power outside 10 kHz .. 125 MHz is not counted
    l2 = np.where((f < 9e3) | (f > 130e6), -40.0, -100.0)
    assert noise.integrate_rj(f, l2, F0) == pytest.approx(rj, rel=2e-2)
    with pytest.raises(ValueError):
        noise.integrate_rj(f[f > 20e3], l[f > 20e3], F0)
    with pytest.raises(ValueError):
        noise.integrate_rj(f[::-1], l, F0)


def test_cycle_mean():
    p = np.array([0.6, 0.1, 0.35, 0.85])
    assert noise.cycle_mean(p, np.sin(2 * math.pi * p) ** 2) == pytest.approx(0.5, rel=1e-9)


def test_welch_white():
    rng = np.random.default_rng(1)
    fs = 1e9
    f, p = noise.welch(rng.standard_normal(1 << 16) * 2.0, fs, segments=8)
    assert np.mean(p) == pytest.approx(2 * 4.0 / fs, rel=0.03)


def test_colored_recovers_its_psd():
    rng = np.random.default_rng(2)
    fs = 1e9
    x = noise.colored(lambda f: 1e-20 * 1e6 / f, 1 << 18, fs, rng)
    f, p = noise.welch(x, fs, segments=16)
    band = (f > 1e6) & (f < 1e8)
    assert np.mean(p[band] * f[band] / 1e6) == pytest.approx(1e-20, rel=0.1)


def _edge_variance(n, g, sigma=1e-13, cycles=20000, seed=3):
    rng = np.random.default_rng(seed)
    x = noise.mdll_edges(rng.standard_normal(cycles * n) * sigma, n, g).reshape(cycles, n)
    return np.mean(x[100:] ** 2)


def test_reset_by_injection_without_loop_correction():
    # G = 0: each injection restarts the walk; edge j carries j cycles of it, the injected edge none
    n, s = 18, 1e-13
    assert _edge_variance(n, 0.0, s) == pytest.approx(s ** 2 * (n - 1) / 2, rel=0.03)
    # sigma_1 * sqrt((N + 1) / 2) counts the replaced N-th edge with its N cycles as well
    assert s ** 2 * (n - 1) / 2 < s ** 2 * (n + 1) / 2


def test_reset_with_full_loop_correction():
    # G = 1: the loop moves the period by the whole last error, u_k = -w_k-1, which adds (j/N)^2 N sigma^2
    n, s = 14, 1e-13
    closed = s ** 2 * ((n - 1) / 2 + (n - 1) * (2 * n - 1) / (6 * n))
    assert _edge_variance(n, 1.0, s) == pytest.approx(closed, rel=0.03)
    assert _edge_variance(n, 1.0, s) > _edge_variance(n, 0.0, s) * 1.3


def test_mdll_low_frequency_level():
    # below f_ref the reset walk is a train of independent blocks: S_x(0) = 2/(fs N) sum_jj' min(j, j') s^2
    n, s = 8, 1e-13
    fs = n * noise.F_REF
    f, l = noise.mdll_phase_noise(lambda f: np.full_like(f, 2 * s ** 2 / fs), n, 0.0, ref_cycles=1 << 14)
    sx = l * 2 / (2 * math.pi * fs) ** 2
    j = np.arange(n)
    s0 = 2 / (fs * n) * np.sum(np.minimum.outer(j, j)) * s ** 2
    band = (f > 1e6) & (f < 10e6)
    assert np.mean(sx[band]) == pytest.approx(s0, rel=0.1)


def test_loop_suppresses_low_frequency_ring_noise():
    n = 14
    psd = lambda f: 1e-30 * 1e6 / f      # noqa: E731  flicker-like increments
    f, l0 = noise.mdll_phase_noise(psd, n, 0.0, ref_cycles=1 << 14)
    _, l1 = noise.mdll_phase_noise(psd, n, 0.25, ref_cycles=1 << 14)
    low = (f > 50e3) & (f < 500e3)
    # without the loop a slow period error walks through every reference cycle; the loop removes it
    assert np.mean(l1[low]) < 0.01 * np.mean(l0[low])
    assert noise.integrate_rj(f, 10 * np.log10(l1), n * noise.F_REF, lo=f[0]) < noise.integrate_rj(
        f, 10 * np.log10(l0), n * noise.F_REF, lo=f[0])


def test_worst_of_n_either_order():
    a = {"n": 14, "rj_ps": 1.2}
    b = {"n": 18, "rj_ps": 1.5}
    assert noise.worst([a, b]) is b
    assert noise.worst([b, a]) is b
    with pytest.raises(ValueError):
        noise.worst([])


def test_read_noise_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum inoise_spectrum onoise_n.x.m1 onoise_n.x.m1_1overf onoise_n.x.m1_id\n"
                    " 1e6 2e-12 1e-9 2e-12 1e-12 1.7e-12\n 1e7 1.5e-12 1e-9 1.5e-12 0.3e-12 1.47e-12\n")
    tab = noise.read_noise(good)
    sw, kf = noise.split(tab, None, 1e7, 1e6)
    assert sw == pytest.approx(1.5e-12 ** 2 - 0.3e-12 ** 2)
    assert kf == pytest.approx(1e-24 * 1e6)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e6 2e-12\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        noise.read_noise(bad)
    none = tmp_path / "none.txt"
    none.write_text(" frequency onoise_spectrum\n 1e6 2e-12\n")
    with pytest.raises(spice.SimulationError):
        noise.read_noise(none)
    with pytest.raises((spice.SimulationError, OSError)):
        noise.read_noise(tmp_path / "missing.txt")


def test_uneven_phases_average_over_the_cycle():
    # kicks bunched in the first half of the cycle must not weigh that half double
    phase = np.concatenate([np.linspace(0.0, 0.5, 30, endpoint=False), np.linspace(0.5, 1.0, 10, endpoint=False)])
    g = np.where(phase < 0.5, 2.0, 1.0) / Q
    s = np.full(phase.size, 1e-22)
    even = noise.white_phase_psd(g, s, phase=phase)
    assert even == pytest.approx(1e-22 * 2.5 / Q ** 2, rel=0.1)
    assert noise.white_phase_psd(g, s) > 1.1 * even


def test_cap_outliers():
    x = np.array([[1e-24, 1e-18], [2e-24, 3e-18], [5e-21, 2e-18], [1e-27, 1e-20]])
    y, count = noise.cap_outliers(x)
    assert count == 1
    assert y[2, 0] == pytest.approx(2e-24) and y[1, 1] == pytest.approx(3e-18) and y[3, 0] == pytest.approx(1e-27)
    # either order of the points
    y2, count2 = noise.cap_outliers(x[::-1])
    assert count2 == 1 and y2[1, 0] == pytest.approx(2e-24)


def test_header_params_replace_the_corners_own():
    text = noise.header_text("tt_025c", [("cwire", "0.3e-15")])
    assert ".param cwire=0.3e-15" in text and text.count(".param cwire") == 1


def test_header_refuses_a_parameter_the_corner_lacks():
    with pytest.raises(SystemExit):
        noise.header_text("tt_025c", [("nokit_param", "1")])


def test_thermal_floor_of_a_ring():
    # 7.33 kT/P (f0/df)^2 at 0.4 mW, 3.5 GHz, 1 MHz, 300 K: -90.3 dBc/Hz
    l = noise.thermal_floor(0.4e-3, 3.5e9, 1e6, 300.0)
    assert abs(10 * math.log10(l) + 90.3) < 0.1
