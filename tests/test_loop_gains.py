# ==============================================================================
# test_loop_gains.py    Loop gains from recursions with known gains
# ==============================================================================
import numpy as np
import pytest

from luarin import measure as m


def settle(g_c, g_p, e0, e1, cycles, phase=None, e_inf=0.0):
    """e_k of d[k+1] = d[k] - g_c*(e[k] - e_inf) - g_p*(e[k] - e[k-1]), e = d + phase."""
    p = np.zeros(cycles) if phase is None else np.asarray(phase, float)
    e = np.zeros(cycles)
    d = np.zeros(cycles)
    e[0], e[1] = e0, e1
    d[0], d[1] = e0 - p[0], e1 - p[1]
    for k in range(1, cycles - 1):
        d[k + 1] = d[k] - g_c * (e[k] - e_inf) - g_p * (e[k] - e[k - 1])
        e[k + 1] = d[k + 1] + p[k + 1]
    return e


@pytest.mark.parametrize("g_c,g_p", [(0.1, 0.65), (0.25, -0.08), (0.3, 0.05)])
def test_known_recursion_of_each_sign(g_c, g_p):
    fit = m.loop_gains(settle(g_c, g_p, 20e-12, -12e-12, 14))
    assert fit.g_c == pytest.approx(g_c, abs=1e-9)
    assert fit.g_p == pytest.approx(g_p, abs=1e-9)
    assert fit.equations == 12
    assert fit.residual_rms < 1e-18


def test_alternating_series_of_the_review_reads_a_large_g_p():
    e = np.array([20, -12, 10, -4, 5, -1, 3, -0.3, 1.4]) * 1e-12
    with pytest.raises(ValueError):          # seven values give five equations: too few
        m.loop_gains(e[:7])
    fit = m.loop_gains(e)
    assert 0.5 < fit.g_p < 0.8
    assert 0.0 < fit.g_c < 0.3


def test_phase_step_separates_a_single_mode():
    cycles, step_at, phi = 14, 6, 15e-12
    phase = np.zeros(cycles)
    phase[step_at] = -phi
    e = settle(0.3, 0.0, 20e-12, 14e-12, cycles, phase=phase)
    fit = m.loop_gains(e, phase_k=phase)
    assert fit.g_c == pytest.approx(0.3, abs=1e-9)
    assert fit.g_p == pytest.approx(0.0, abs=1e-9)


def test_single_mode_without_a_step_is_refused():
    e = 20e-12 * 0.7 ** np.arange(12)
    with pytest.raises(ValueError, match="separate"):
        m.loop_gains(e)


def test_static_error_is_fitted_with_offset():
    e = settle(0.1, 0.2, 20e-12, 12e-12, 16, e_inf=1.5e-12)
    fit = m.loop_gains(e, offset=True)
    assert fit.e_inf == pytest.approx(1.5e-12, rel=1e-6)
    assert fit.g_c == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("series", [
    [20e-12, -12e-12, 10e-12, -4e-12, 5e-12, -1e-12, 3e-12],      # 5 equations: too few cycles
    [0.0] * 12,                                                    # no settling
    [20e-12, np.nan, 10e-12, -4e-12, 5e-12, -1e-12, 3e-12, 0.0, 1e-12],
    [20e-12, np.inf, 10e-12, -4e-12, 5e-12, -1e-12, 3e-12, 0.0, 1e-12],
    None,
    "20 -12 10",
])
def test_garbled_or_short_series_raise(series):
    with pytest.raises((ValueError, TypeError)):
        m.loop_gains(series)


def test_phase_of_the_wrong_length_raises():
    e = settle(0.1, 0.65, 20e-12, -12e-12, 14)
    with pytest.raises(ValueError):
        m.loop_gains(e, phase_k=np.zeros(13))
