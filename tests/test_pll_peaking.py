# ==============================================================================
# test_pll_peaking.py   PLL-mode peaking against settling
# ==============================================================================
import re
from pathlib import Path

import pytest

from luarin import loopdesign, modelfit, pll_peaking as pp

CASE = Path(__file__).parent / "cases" / "pll_corners_two.csv"


def test_read_corners_spreads():
    rows = pp.read_corners(CASE)
    assert [r["corner"] for r in rows] == ["tt_025c", "ss_105c"]
    assert rows[1]["r_spread"] == pytest.approx(1.15)
    assert rows[1]["c_spread"] == pytest.approx(1.15, rel=1e-3)
    assert rows[0]["icp"] == pytest.approx(8.43e-6)


def test_evaluate_matches_the_model_response():
    row = pp.read_corners(CASE)[:1]
    ch = pp.evaluate(row, pp.C2_NOM, pp.R_NOM, 1.0)
    h = lambda f: modelfit.pll_response(8.43e-6, 2.571e9, 14, 50e3, 777e-15, 63e-15, f)
    assert ch.peaking_db == pytest.approx(modelfit.peaking_db(h))
    assert ch.bw_min_hz == pytest.approx(modelfit.bw_hz(h))
    s = loopdesign.pll_settle(8.43e-6, 2.571e9, 14, 50e3, 777e-15, 63e-15, pp.RESIDUAL)
    assert ch.settle_cycles == s.cycles


def test_scan_sorts_and_filters():
    rows = pp.read_corners(CASE)
    out = pp.scan(rows, [63e-15, 27e-15], [50e3, 150e3], [0.5, 1.0], bw_max=40e6)
    assert out and all(a.peaking_db <= b.peaking_db for a, b in zip(out, out[1:]))
    assert not pp.scan(rows, [63e-15], [50e3], [1.0], bw_max=1e6)
    slow = pp.scan(rows, [63e-15, 27e-15], [50e3, 150e3], [0.5, 1.0], bw_max=40e6, settle_max=40)
    assert all(c.settle_cycles <= 40 for c in slow)


def test_budget_is_the_logic_ceiling():
    root = Path(__file__).resolve().parents[1]
    seq = (root / "rtl" / "seq.sv").read_text()
    ceiling = int(re.search(r"localparam int\s+PLL_MAX\s+=\s+(\d+);", seq).group(1))
    assert pp.PLL_BUDGET == loopdesign.PLL_MAX == ceiling
    for tb in ("logic_tb.sv",):
        text = (root / "tb" / tb).read_text()
        assert int(re.search(r"localparam int\s+PLL_MAX\s+=\s+(\d+);", text).group(1)) == ceiling
    # the architecture's worst sequence, 492 + 3 P cycles at 250 MHz, within the 4 us lock row
    assert (492 + 3 * ceiling) / 250e6 <= 4e-6
