# ==============================================================================
# test_pump_paths.py    Path delays on synthetic edges
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from luarin import spice  # noqa: E402

VDD = 0.7
TSTART, TREF2 = 0.3e-9, 1.3e-9
T_RING = 260e-12


def square(t, rises, width=60e-12, edge=4e-12):
    """0 to VDD pulses of the given width starting at each rise, with linear edges."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / edge, 0, 1) * np.clip((r + width - t) / edge + 1, 0, 1))
    return v * VDD


def waves(n_rises=14, rm=24e-12, fm=23e-12, rd=27e-12, fd=26e-12):
    t = np.arange(0, 5e-9, 0.5e-12)
    r0, r1 = TSTART + 20e-12, TREF2 + 20e-12
    fb = r0 + 150e-12 + T_RING * np.arange(16)
    mx = np.concatenate([[r0 + rm], fb + fm])
    # crossings at vdd/2 sit half an edge after each start: shift the pulses back by it
    h = 2e-12
    return {"time": t, "refc": square(t, [r0 - h, r1 - h], 200e-12), "refg": square(t, [r0 + 28e-12 - h, r1 + rd - h]),
            "fb": square(t, fb - h, 120e-12), "fbg": square(t, [fb[n_rises - 1] + fd - h]),
            "mx": square(t, mx - h, 100e-12)}


def test_path_delays_read_the_set_delays():
    d = pump.path_delays(waves(), VDD, TSTART, TREF2)
    assert d["rm"] == pytest.approx(24e-12, abs=0.05e-12)
    assert d["fm"] == pytest.approx(23e-12, abs=0.05e-12)
    assert d["rd"] == pytest.approx(27e-12, abs=0.05e-12)
    assert d["rd0"] == pytest.approx(28e-12, abs=0.05e-12)
    assert d["fd"] == pytest.approx(26e-12, abs=0.05e-12)
    assert d["t_ring"] == pytest.approx(T_RING, abs=0.05e-12)


def test_fbg_after_the_wrong_count_is_refused():
    with pytest.raises(spice.SimulationError, match="13 fb rises"):
        pump.path_delays(waves(n_rises=13), VDD, TSTART, TREF2)


def test_missing_fbg_is_refused():
    w = waves()
    w["fbg"] = np.zeros_like(w["time"])
    with pytest.raises(spice.SimulationError, match="fbg never rose"):
        pump.path_delays(w, VDD, TSTART, TREF2)


def test_cycle_lengths_and_times():
    assert pump.cycle_lengths((0, 0, 20, -20), (2000, 2000, 1000, 1000)) == [2000.0, 2000.0, 1000.0, 1000.0]
    assert pump.cycle_lengths((0, 0), 4000) == [4000.0, 4000.0]
    with pytest.raises(ValueError):
        pump.cycle_lengths((0, 0, 20), (2000, 1000))
    assert pump.spice_time("1.3n") == pytest.approx(1.3e-9)
    assert pump.spice_time("300p") == pytest.approx(3e-10)
    assert pump.spice_time("2e-9") == pytest.approx(2e-9)
