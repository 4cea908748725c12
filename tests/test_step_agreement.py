# ==============================================================================
# test_step_agreement.py  Model against transistors on a step
# ==============================================================================
import numpy as np
import pytest

from luarin import measure as m


def settle(g, n, step_at, size, offset=0.0):
    """e_k of e[k+1] = (1 - g) e[k] after a jump of size at edge step_at, on a static error."""
    e = np.full(n, offset)
    e[step_at] = offset + size
    for k in range(step_at + 1, n):
        e[k] = offset + (1 - g) * (e[k - 1] - offset)
    return e


def test_same_series_agree_exactly():
    e = settle(0.2, 20, 5, -4e-12)
    assert m.step_agreement(e, e, 5, 8) == 0.0


def test_static_errors_do_not_count():
    a = settle(0.2, 20, 5, -4e-12, offset=-0.9e-12)
    b = settle(0.2, 20, 5, -4e-12, offset=0.3e-12)
    assert m.step_agreement(a, b, 5, 8) == pytest.approx(0.0, abs=1e-9)


def test_half_response_is_fifty_percent():
    a = settle(0.2, 20, 5, -4e-12)
    b = a.copy()
    b[5:] = a[5:] / 2
    assert m.step_agreement(a, b, 5, 8) == pytest.approx(50.0)


def test_two_gains():
    # 0.2 against 0.3: the gap is 0.8^k - 0.7^k of the jump, largest at k = 4 (0.1695)
    a = settle(0.2, 20, 5, 4e-12)
    b = settle(0.3, 20, 5, 4e-12)
    assert m.step_agreement(a, b, 5, 8) == pytest.approx(100 * (0.8 ** 4 - 0.7 ** 4))


def test_window_past_the_end_is_refused():
    e = settle(0.2, 10, 5, 4e-12)
    with pytest.raises(ValueError):
        m.step_agreement(e, e, 5, 6)


def test_no_response_is_refused():
    with pytest.raises(ValueError):
        m.step_agreement(np.zeros(10), np.zeros(10), 3, 4)


def test_unequal_lengths_are_refused():
    with pytest.raises(ValueError):
        m.step_agreement(np.ones(10), np.ones(9), 3, 4)
