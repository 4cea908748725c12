# ==============================================================================
# test_measure.py       Measurements on waveforms with known answers
# ==============================================================================
import math

import numpy as np
import pytest

from luarin import measure as m

VDD = 0.7
T = 250e-12          # clock period of the synthetic waveforms
TR = 20e-12          # ramp time, both edges


def clock(duties, t0=50e-12, step=1e-12, vdd=VDD, tail=100e-12):
    """Trapezoid clock sampled every step; one period T per entry of duties (high time = duty*T).

    Returns t, v and the breakpoints: ramp starts of the rising and falling edges. The samples fall on a
    grid through every breakpoint, so linear interpolation finds the crossings exactly.
    """
    pts_t, pts_v, rise0, fall0 = [0.0, t0], [0.0, 0.0], [], []
    for k, d in enumerate(duties):
        r = t0 + k * T
        f = r + d * T
        rise0.append(r)
        fall0.append(f)
        pts_t += [r + TR, f, f + TR, r + T]
        pts_v += [vdd, vdd, 0.0, 0.0]
    t = np.arange(0.0, pts_t[-1] + tail, step)
    t = np.round(t / step) * step
    return t, np.interp(t, pts_t, pts_v), np.array(rise0), np.array(fall0)


# ------------------------------------------------------------------------------------------- crossings

def test_crossings_rise_fall_at_half_level():
    t, v, r0, f0 = clock([0.4] * 6)
    rise = m.crossings(t, v, VDD / 2, "rise")
    fall = m.crossings(t, v, VDD / 2, "fall")
    np.testing.assert_allclose(rise, r0 + TR / 2, rtol=0, atol=1e-16)
    np.testing.assert_allclose(fall, f0 + TR / 2, rtol=0, atol=1e-16)
    both = m.crossings(t, v, VDD / 2, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])), rtol=0, atol=1e-16)


def test_crossings_off_centre_level_tells_rise_from_fall():
    # at a quarter of vdd the rising ramp crosses a quarter of the way in, the falling ramp three quarters
    t, v, r0, f0 = clock([0.5] * 3)
    rise = m.crossings(t, v, 0.25 * VDD, "rise")
    fall = m.crossings(t, v, 0.25 * VDD, "fall")
    np.testing.assert_allclose(rise, r0 + 0.25 * TR, rtol=0, atol=1e-16)
    np.testing.assert_allclose(fall, f0 + 0.75 * TR, rtol=0, atol=1e-16)


def test_crossings_between_samples_interpolated():
    t = np.array([0.0, 1e-12, 2e-12, 3e-12])
    v = np.array([0.0, 0.2, 0.6, 0.1])
    np.testing.assert_allclose(m.crossings(t, v, 0.35, "rise"), [1e-12 + 0.15 / 0.4 * 1e-12], atol=1e-20)
    np.testing.assert_allclose(m.crossings(t, v, 0.35, "fall"), [2e-12 + 0.25 / 0.5 * 1e-12], atol=1e-20)


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    np.testing.assert_array_equal(m.crossings(t, [0.0, 0.35, 0.7, 0.7], 0.35, "rise"), [1.0])
    assert m.crossings(t, [0.0, 0.35, 0.0, 0.0], 0.35, "both").size == 2
    assert m.crossings(t, [0.0, 0.3, 0.0, 0.1], 0.35, "both").size == 0


# --------------------------------------------------------------------------------------- periods, duty

def test_periods():
    np.testing.assert_allclose(m.periods([0.0, 1e-9, 3e-9, 6e-9]), [1e-9, 2e-9, 3e-9], rtol=1e-12)


@pytest.mark.parametrize("d", [0.4, 0.6, 0.5])
def test_duty_known(d):
    t, v, _, _ = clock([d] * 8)
    assert m.duty(t, v, VDD / 2, t[0], t[-1]) == pytest.approx(d, abs=1e-9)


def test_duty_whole_periods_only_and_unequal_periods_both_orders():
    # high 100 ps and 50 ps in two 250 ps periods: (100 + 50)/500 = 0.3, in either order
    for duties in ([0.4, 0.2, 0.4], [0.2, 0.4, 0.4]):
        t, v, r0, _ = clock(duties)
        # window from just before the first rising crossing to just after the third: two whole periods
        got = m.duty(t, v, VDD / 2, r0[0], r0[2] + TR)
        assert got == pytest.approx(0.3, abs=1e-9)


def test_duty_window_inside_a_period_excludes_partial_periods():
    t, v, r0, _ = clock([0.3, 0.7, 0.3, 0.3])
    # starting after the first rising edge leaves the 0.7 and 0.3 periods
    assert m.duty(t, v, VDD / 2, r0[0] + 30e-12, r0[3] + TR) == pytest.approx(0.5, abs=1e-9)


def test_duty_needs_two_rising_edges():
    t, v, r0, _ = clock([0.4] * 3)
    with pytest.raises(ValueError, match="rising edge"):
        m.duty(t, v, VDD / 2, r0[0] + 30e-12, r0[1] + 30e-12)


# ----------------------------------------------------------------------------------------- loop errors

REF = 4e-9 * np.arange(6) + 1e-9


def test_edge_errors_sign_and_size():
    offs = np.array([3e-12, -5e-12, 7e-12, 0.0, -1e-12, 2e-12])
    np.testing.assert_allclose(m.edge_errors(REF, REF + offs), offs, rtol=0, atol=1e-21)


def test_edge_errors_picks_nearest_in_both_orders():
    a = np.sort(np.concatenate([REF - 1e-12, REF + 2e-12]))
    b = np.sort(np.concatenate([REF - 2e-12, REF + 1e-12]))
    np.testing.assert_allclose(m.edge_errors(REF, a), -1e-12, rtol=0, atol=1e-21)
    np.testing.assert_allclose(m.edge_errors(REF, b), +1e-12, rtol=0, atol=1e-21)


def test_counts_per_ref_boundary_offset():
    """Output edges every 1.0 from 0.05, drifting to -0.03 against reference edges every 4.0: with the
    boundary at the reference edge one period reads 5 and none 3; with the boundary half an output period
    away every period reads 4."""
    ref = np.arange(0.0, 40.0, 4.0)
    out = np.sort(np.concatenate([r + 0.05 - 0.01 * k + np.arange(4.0) for k, r in enumerate(ref)]))
    at_ref = m.counts_per_ref(out, ref)
    assert 5 in at_ref and 3 not in at_ref
    np.testing.assert_array_equal(m.counts_per_ref(out, ref, offset=0.5), np.full(9, 4))
    np.testing.assert_array_equal(m.counts_per_ref(out, ref, offset=-0.5), np.full(9, 4))
    with pytest.raises(ValueError):
        m.counts_per_ref(out, ref, offset=float("nan"))


def test_counts_per_ref_half_open_periods():
    ref = np.array([0.0, 10.0, 20.0, 30.0])
    out = np.array([0.0, 1, 2, 9.999, 10.0, 15, 25, 29.9, 30.0, 31])
    np.testing.assert_array_equal(m.counts_per_ref(out, ref), [4, 2, 2])


def mdll_edges(n, delta, d=30e-12, cycles=12, t_ref=4e-9, t0=1e-9, jitter=None):
    """Output rising edges of an ideal MDLL: the injected edge at ref_k + d, N - 1 free edges, and the
    injected cycle longer than T_ref/N by delta (the free cycles share the difference)."""
    ref = t0 + t_ref * np.arange(cycles + 1)
    t_inj = t_ref / n + delta
    t_o = (t_ref - t_inj) / (n - 1)
    out = []
    for r in ref[:-1]:
        out += [r + d + i * t_o for i in range(n)]
    out = np.array(out)
    if jitter is not None:
        out = out + jitter
    return ref, out


def test_injected_edges_found_and_aligned():
    ref, out = mdll_edges(16, 2e-12)
    inj = m.injected_edges(out, ref)
    # the last ref edge has no output edge after it and is left out
    assert inj.size == ref.size - 1
    np.testing.assert_allclose(inj, ref[:-1] + 30e-12, rtol=0, atol=1e-18)


def test_injected_edges_refuses_reference_edges_ahead_of_the_record():
    ref, out = mdll_edges(16, 2e-12)
    early = np.r_[ref[0] - 4e-9, ref]           # a reference edge 4 ns before the first output edge
    with pytest.raises(ValueError, match="ahead"):
        m.injected_edges(out, early)
    with pytest.raises(ValueError, match="ahead"):
        m.phase_error(out, early, 16)


def test_injected_edges_refuses_two_references_on_one_output_edge():
    ref, out = mdll_edges(16, 2e-12)
    doubled = np.sort(np.r_[ref, ref[4] + 5e-12])   # a repeated reference edge names the same output edge
    with pytest.raises(ValueError, match="same output edge"):
        m.injected_edges(out, doubled)


def test_injected_edges_with_a_late_edge_uses_median_delay():
    ref, out = mdll_edges(16, 0.0)
    out = out.copy()
    out[16 * 3] += 12e-12        # one injected edge late: it is still the nearest to ref_3 + d
    inj = m.injected_edges(out, ref)
    assert inj[3] == pytest.approx(ref[3] + 42e-12, abs=1e-18)
    np.testing.assert_allclose(np.delete(inj, 3), np.delete(ref[:-1], 3) + 30e-12, rtol=0, atol=1e-18)


def test_injected_edges_delay_past_half_a_period():
    # d = 150 ps against a 222 ps output period: the edge nearest ref_k itself is the one before injection
    ref, out = mdll_edges(18, 1e-12, d=150e-12)
    np.testing.assert_allclose(m.injected_edges(out, ref), ref[:-1] + 150e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(m.phase_error(out, ref, 18), 1e-12, rtol=0, atol=1e-17)


def test_injected_edges_delay_over_a_period_needs_the_bench_delay():
    # 300 ps from ref to the injected edge, output period 222 ps: the median delay (78 ps) would name a free
    # edge, and puts the first reference edge ahead of the record, so it is refused
    ref, out = mdll_edges(18, 3e-12, d=300e-12)
    with pytest.raises(ValueError, match="ahead"):
        m.injected_edges(out, ref)
    np.testing.assert_allclose(m.injected_edges(out, ref, delay=290e-12), ref[:-1] + 300e-12,
                               rtol=0, atol=1e-18)
    np.testing.assert_allclose(m.phase_error(out, ref, 18, delay=290e-12), 3e-12, rtol=0, atol=1e-17)


@pytest.mark.parametrize("delta", [2e-12, -2e-12, 5e-12])
def test_phase_error_sign_and_size(delta):
    ref, out = mdll_edges(18, delta)
    pe = m.phase_error(out, ref, 18)
    # the first injected edge has no edge before it
    assert pe.size == ref.size - 2
    np.testing.assert_allclose(pe, delta, rtol=0, atol=1e-17)


def test_phase_error_wrong_n_is_seen():
    ref, out = mdll_edges(18, 0.0)
    assert abs(np.mean(m.phase_error(out, ref, 18))) < 1e-17
    assert abs(np.mean(m.phase_error(out, ref, 9))) > 100e-12


# ------------------------------------------------------------------------------------------------ spur

def spur_exact(n, delta, t_ref=4e-9):
    """The DFT fundamental of the sawtooth mdll_edges() makes: the free edges each step delta/(N-1) early,
    so the time error is a ramp of N steps; |sum_i i*w^i| = N/(2 sin(pi/N)) for w = exp(-j*2*pi/N)."""
    b = t_ref / n
    amp_t = delta / ((n - 1) * math.sin(math.pi / n))
    return 20 * math.log10(2 * math.pi / b * amp_t / 2)


@pytest.mark.parametrize("n,delta", [(18, 3.95e-12), (18, 1.25e-12), (14, 2e-12), (16, -3e-12)])
def test_spur_known_sawtooth(n, delta):
    ref, out = mdll_edges(n, delta)
    got = m.spur_dbc(out, n)
    # 12 cycles: the straight-line fit's slope error leaks into the bin, < 0.1 dB here
    assert got == pytest.approx(spur_exact(n, abs(delta)), abs=0.1)
    # the architecture's rule of thumb, 20*log10(f_out*dt), to about half a dB
    assert got == pytest.approx(20 * math.log10(n * 250e6 * abs(delta)), abs=0.7)


def test_spur_long_record_converges_to_the_sawtooth_fundamental():
    _, out = mdll_edges(18, 3.95e-12, cycles=400)
    assert m.spur_dbc(out, 18) == pytest.approx(spur_exact(18, 3.95e-12), abs=0.005)


def test_spur_minus_35_dbc_at_3p95_ps_and_doubling_moves_6_db():
    _, out = mdll_edges(18, 3.95e-12)
    _, out2 = mdll_edges(18, 7.9e-12)
    s1, s2 = m.spur_dbc(out, 18), m.spur_dbc(out2, 18)
    assert -35.6 < s1 < -34.4
    assert s2 - s1 == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_uses_whole_reference_cycles():
    # 11 whole cycles plus 7 edges of a 12th: the 7 are left out
    _, out = mdll_edges(16, 2e-12)
    cut = m.spur_dbc(out[: 16 * 11], 16)
    assert m.spur_dbc(out[: 16 * 11 + 7], 16) == pytest.approx(cut, abs=1e-9)


def test_spur_floor_without_modulation():
    out = 3e-7 + (4e-9 / 16) * np.arange(16 * 10)
    assert m.spur_dbc(out, 16) == m.SPUR_FLOOR_DBC == -200.0


def test_spur_off_rate_modulation_is_not_counted():
    # 1 ps at 2/N cycles per edge would read about -38 dBc in its own bin; at 1/N only the fit's leakage
    i = np.arange(16 * 10)
    out = 1e-9 + 250e-12 * i + 1e-12 * np.sin(2 * np.pi * 2 * i / 16)
    assert m.spur_dbc(out, 16) < -80
    out = 1e-9 + 250e-12 * i + 1e-12 * np.sin(2 * np.pi * i / 16)
    # phase amplitude 2*pi*1 ps/250 ps, half of it in each sideband; the fit leaks < 0.1 dB in 10 cycles
    assert m.spur_dbc(out, 16) == pytest.approx(20 * math.log10(2 * math.pi * 1e-12 / 250e-12 / 2), abs=0.1)


# ------------------------------------------------------------------------------------------------ lock

N = 16


def lock_inputs(cycles=40, e=None, vc=None, counts=None):
    ref = 1e-9 + 4e-9 * np.arange(cycles + 1)
    e = np.full(cycles + 1, 1e-12) if e is None else np.asarray(e, dtype=float)
    vc = np.full(cycles + 1, 0.315) if vc is None else np.asarray(vc, dtype=float)
    counts = np.full(cycles, N) if counts is None else np.asarray(counts)
    return ref, e, vc, counts


def test_lock_clean():
    st = m.lock_status(*lock_inputs(), N)
    assert st.locked and st.first_locked_cycle == 0 and st.count_errors == 0
    assert st.first_locked_time == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert st.worst_ek == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_lock_first_cycle_after_settling():
    e = 50e-12 * 0.5 ** np.arange(41)           # 50, 25, 12.5, 6.25 ps ...: |e| <= 10 ps from edge 3
    st = m.lock_status(*lock_inputs(e=e), N)
    # a window from cycle j holds e at edges j+1 .. j+16, so j = 2 is the first good one
    assert st.locked and st.first_locked_cycle == 2
    assert st.first_locked_time == pytest.approx(1e-9 + 2 * 4e-9, rel=1e-9, abs=0)


def test_lock_window_alignment_of_e():
    e = np.full(41, 1e-12)
    e[41 - 17] = 40e-12                          # the edge that opens the last window: outside it
    assert m.lock_status(*lock_inputs(e=e), N).locked
    e[41 - 17], e[41 - 16] = 1e-12, 40e-12       # the edge that closes its first cycle: inside it
    st = m.lock_status(*lock_inputs(e=e), N)
    assert not st.locked and st.first_locked_cycle is None
    assert st.worst_ek == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_lock_count_error():
    c = np.full(40, N)
    c[5] = N + 1
    st = m.lock_status(*lock_inputs(counts=c), N)
    assert st.locked and st.first_locked_cycle == 6 and st.count_errors == 0
    c[35] = N - 1
    st = m.lock_status(*lock_inputs(counts=c), N)
    assert not st.locked and st.count_errors == 1 and st.first_locked_cycle is None


def test_lock_relock_then_loss_gives_none_and_later_window_governs():
    e = np.full(41, 1e-12)
    e[10] = 30e-12                               # unlocked windows j = 0..9; then locked from 10
    st = m.lock_status(*lock_inputs(e=e), N)
    assert st.locked and st.first_locked_cycle == 10


@pytest.mark.parametrize("pair", [(8e-12, -9e-12), (-9e-12, 8e-12), (9e-12, -8e-12), (-8e-12, 9e-12)])
def test_lock_worst_ek_is_magnitude_in_both_orders(pair):
    e = np.full(41, 1e-12)
    e[30], e[35] = pair
    st = m.lock_status(*lock_inputs(e=e), N)
    assert st.worst_ek == pytest.approx(9e-12, rel=1e-9, abs=0) and st.locked


@pytest.mark.parametrize("worst", [10e-12, 10.5e-12, -10.5e-12])
def test_lock_ek_limit(worst):
    e = np.full(41, 1e-12)
    e[-3] = worst
    assert m.lock_status(*lock_inputs(e=e), N).locked == (abs(worst) <= 10e-12)


@pytest.mark.parametrize("peak_first", [True, False])
def test_lock_vctrl_span_is_max_minus_min_in_both_orders(peak_first):
    vc = np.full(41, 0.3150)
    a, b = (30, 36) if peak_first else (36, 30)
    vc[a], vc[b] = 0.3165, 0.3140                # span 2.5 mV; first to last only 0 mV
    st = m.lock_status(*lock_inputs(vc=vc), N)
    assert st.vctrl_span == pytest.approx(2.5e-3, rel=1e-9, abs=0) and not st.locked
    vc[a], vc[b] = 0.3160, 0.3141                # span 1.9 mV
    st = m.lock_status(*lock_inputs(vc=vc), N)
    assert st.vctrl_span == pytest.approx(1.9e-3, rel=1e-9, abs=0) and st.locked


def test_lock_vctrl_span_limit_is_strict():
    vc = np.zeros(41)
    vc[-2] = 2e-3                                # exactly 2 mV: not locked (< 2 mV is the criterion)
    assert not m.lock_status(*lock_inputs(vc=vc), N).locked
    vc[-2] = 1.999e-3
    assert m.lock_status(*lock_inputs(vc=vc), N).locked


def test_lock_vctrl_ramp_of_2mv_is_not_locked():
    vc = 0.3 + 0.125e-3 * np.arange(41)          # 2.0 mV over the last 16 cycles
    assert not m.lock_status(*lock_inputs(vc=vc), N).locked
    vc = 0.3 + 0.118e-3 * np.arange(41)          # 1.89 mV
    assert m.lock_status(*lock_inputs(vc=vc), N).locked


def test_lock_too_few_cycles():
    with pytest.raises(ValueError, match="cycles"):
        m.lock_status(*lock_inputs(cycles=15), N)


# ---------------------------------------------------------------------------------------------- settle

def test_settle_index():
    assert m.settle_index([5, 3, 1, 4, 1, 0.5], 2) == 4
    assert m.settle_index([-5, -3, 1, -4, 1, -0.5], 2) == 4
    assert m.settle_index([1, 0.5], 2) == 0
    assert m.settle_index([1, 0.5, 3], 2) is None


# ---------------------------------------------------------------------------- missing and garbled input

T4 = np.array([0.0, 1.0, 2.0, 3.0])
V4 = np.array([0.0, 0.7, 0.0, 0.7])
E3 = np.array([1.0, 2.0, 3.0])
_ref, _e, _vc, _c = lock_inputs()

BAD = {
    "crossings None t": lambda: m.crossings(None, V4, 0.35, "rise"),
    "crossings None v": lambda: m.crossings(T4, None, 0.35, "rise"),
    "crossings empty": lambda: m.crossings([], [], 0.35, "rise"),
    "crossings one sample": lambda: m.crossings([0.0], [0.0], 0.35, "rise"),
    "crossings unequal": lambda: m.crossings(T4, V4[:3], 0.35, "rise"),
    "crossings NaN v": lambda: m.crossings(T4, [0, np.nan, 0, 0.7], 0.35, "rise"),
    "crossings inf t": lambda: m.crossings([0, 1, np.inf, 3], V4, 0.35, "rise"),
    "crossings t repeats": lambda: m.crossings([0, 1, 1, 3], V4, 0.35, "rise"),
    "crossings t falls": lambda: m.crossings([0, 2, 1, 3], V4, 0.35, "rise"),
    "crossings edge word": lambda: m.crossings(T4, V4, 0.35, "up"),
    "crossings edge None": lambda: m.crossings(T4, V4, 0.35, None),
    "crossings level None": lambda: m.crossings(T4, V4, None, "rise"),
    "crossings level NaN": lambda: m.crossings(T4, V4, float("nan"), "rise"),
    "crossings level text": lambda: m.crossings(T4, V4, "0.35", "rise"),
    "crossings text array": lambda: m.crossings(["a", "b"], [0, 1], 0.35, "rise"),
    "crossings 2-D": lambda: m.crossings(np.zeros((2, 2)), np.zeros((2, 2)), 0.35, "rise"),
    "crossings object": lambda: m.crossings(object(), V4, 0.35, "rise"),
    "crossings ragged": lambda: m.crossings([[0, 1], [2]], V4, 0.35, "rise"),
    "periods None": lambda: m.periods(None),
    "periods one edge": lambda: m.periods([1.0]),
    "periods not increasing": lambda: m.periods([1.0, 0.5]),
    "periods NaN": lambda: m.periods([0.0, np.nan, 2.0]),
    "duty None": lambda: m.duty(None, V4, 0.35, 0, 3),
    "duty window reversed": lambda: m.duty(T4, V4, 0.35, 3, 0),
    "duty window outside": lambda: m.duty(T4, V4, 0.35, -1, 3),
    "duty window NaN": lambda: m.duty(T4, V4, 0.35, 0, float("nan")),
    "duty one rise": lambda: m.duty(T4, V4[::-1], 0.35, 0, 3),
    "edge_errors empty fb": lambda: m.edge_errors(E3, []),
    "edge_errors None ref": lambda: m.edge_errors(None, E3),
    "edge_errors unsorted fb": lambda: m.edge_errors(E3, [3.0, 1.0]),
    "counts one ref": lambda: m.counts_per_ref(E3, [1.0]),
    "counts empty out": lambda: m.counts_per_ref([], E3),
    "counts NaN ref": lambda: m.counts_per_ref(E3, [0, np.nan, 4]),
    "injected none after": lambda: m.injected_edges([0.5, 0.7], [1.0, 2.0]),
    "injected empty": lambda: m.injected_edges([], E3),
    "injected delay NaN": lambda: m.injected_edges(E3, [0.5], delay=float("nan")),
    "injected delay text": lambda: m.injected_edges(E3, [0.5], delay="30p"),
    "phase n zero": lambda: m.phase_error(E3, [0.0, 4.0], 0),
    "phase n float": lambda: m.phase_error(E3, [0.0, 4.0], 16.5),
    "phase n bool": lambda: m.phase_error(E3, [0.0, 4.0], True),
    "phase n None": lambda: m.phase_error(E3, [0.0, 4.0], None),
    "phase one ref": lambda: m.phase_error(E3, [0.0], 2),
    "spur too few": lambda: m.spur_dbc(np.arange(31.0), 16),
    "spur n one": lambda: m.spur_dbc(np.arange(32.0), 1),
    "spur None": lambda: m.spur_dbc(None, 16),
    "spur repeats": lambda: m.spur_dbc(np.r_[np.arange(32.0), 31.0], 16),
    "lock e short": lambda: m.lock_status(_ref, _e[:-1], _vc, _c, N),
    "lock vc short": lambda: m.lock_status(_ref, _e, _vc[:-1], _c, N),
    "lock counts long": lambda: m.lock_status(_ref, _e, _vc, np.r_[_c, N], N),
    "lock counts fraction": lambda: m.lock_status(_ref, _e, _vc, _c + 0.5, N),
    "lock counts negative": lambda: m.lock_status(_ref, _e, _vc, -_c, N),
    "lock vc NaN": lambda: m.lock_status(_ref, _e, np.r_[_vc[:-1], np.nan], _c, N),
    "lock e None": lambda: m.lock_status(_ref, None, _vc, _c, N),
    "lock window zero": lambda: m.lock_status(_ref, _e, _vc, _c, N, window=0),
    "lock window float": lambda: m.lock_status(_ref, _e, _vc, _c, N, window=16.0),
    "lock n negative": lambda: m.lock_status(_ref, _e, _vc, _c, -16),
    "settle empty": lambda: m.settle_index([], 1e-12),
    "settle tol zero": lambda: m.settle_index(E3, 0),
    "settle tol None": lambda: m.settle_index(E3, None),
    "settle NaN": lambda: m.settle_index([1.0, np.nan], 1.0),
}


@pytest.mark.parametrize("call", list(BAD.values()), ids=list(BAD))
def test_bad_input_raises_value_error(call):
    with pytest.raises(ValueError):
        call()


def test_inputs_left_unchanged():
    ref, out = mdll_edges(16, 2e-12)
    t, v, _, _ = clock([0.4] * 4)
    keep = [a.copy() for a in (ref, out, t, v)]
    m.crossings(t, v, VDD / 2, "both")
    m.duty(t, v, VDD / 2, t[0], t[-1])
    m.phase_error(out, ref, 16)
    m.spur_dbc(out, 16)
    m.counts_per_ref(out, ref)
    for a, b in zip(keep, (ref, out, t, v)):
        np.testing.assert_array_equal(a, b)
