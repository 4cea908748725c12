# ==============================================================================
# test_wrdata.py        Waveform reader: repeated and backward time points
# ==============================================================================
import numpy as np
import pytest

from luarin import spice

HEAD = "time v(a) v(b)\n"


def write(tmp_path, rows):
    p = tmp_path / "w.txt"
    p.write_text(HEAD + "".join(" ".join(f"{x:.15e}" for x in r) + "\n" for r in rows))
    return p


def test_point_written_twice_at_a_breakpoint_is_read_once(tmp_path):
    # ngspice writes a source's breakpoint twice: same time, same values
    rows = [(0.0, 0.0, 0.7), (1e-12, 0.1, 0.6), (1e-12, 0.1, 0.6), (2e-12, 0.2, 0.5)]
    w = spice.read_wrdata(write(tmp_path, rows), ["a", "b"])
    assert np.array_equal(w["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(w["a"], [0.0, 0.1, 0.2])
    assert np.array_equal(w["b"], [0.7, 0.6, 0.5])
    assert np.all(np.diff(w["time"]) > 0)


def test_time_running_backwards_is_refused(tmp_path):
    rows = [(0.0, 0.0, 0.7), (2e-12, 0.1, 0.6), (1e-12, 0.2, 0.5)]
    with pytest.raises(spice.SimulationError, match="backwards"):
        spice.read_wrdata(write(tmp_path, rows), ["a", "b"])


def test_time_written_twice_with_another_value_is_refused(tmp_path):
    rows = [(0.0, 0.0, 0.7), (1e-12, 0.1, 0.6), (1e-12, 0.3, 0.6), (2e-12, 0.2, 0.5)]
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.read_wrdata(write(tmp_path, rows), ["a", "b"])


def test_increasing_time_is_read_as_written(tmp_path):
    rows = [(0.0, 0.0, 0.7), (1e-12, 0.1, 0.6), (2e-12, 0.2, 0.5)]
    w = spice.read_wrdata(write(tmp_path, rows), ["a", "b"])
    assert w["time"].size == 3
