# ==============================================================================
# test_bench_decks.py   Decks of the ring, bias and divider benches
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
from luarin import spice  # noqa: E402

BENCHES = ROOT / "benches"


# every parameter a driver passes is a .param of its deck
@pytest.mark.parametrize("deck, params", [
    ("ring.sp", {"tstop": "1.23457e-08", "tmax": "2p", "uic": 1, "rshunt": "1e+12"}),
    ("ring_hold.sp", {"tstop": "9.6e-08", "tmax": "20p"}),
    ("ring_leak.sp", {"vmid": "0.315", "vh": "0.42", "dvw": "0.105", "band": 0, "code": 32, "rshunt": "1e+11"}),
    ("div.sp", {"ndiv": 17, "tstop": "12345.6p"}),
])
def test_deck_params(deck, params):
    text = spice.deck_params(BENCHES / deck, params)
    for name, value in params.items():
        assert re.search(rf"^\.param\b.*\b{name}={re.escape(str(value))}(\s|$)", text, re.M)


def test_deck_params_unknown():
    with pytest.raises(spice.SimulationError):
        spice.deck_params(BENCHES / "div.sp", {"n": 14})


# each deck includes only the run folder's files and its own generated sources
@pytest.mark.parametrize("deck, stim", [("ring.sp", "ring_stim.inc"), ("ring_hold.sp", "ring_hold_stim.inc"),
                                        ("ring_leak.sp", None), ("div.sp", "div_stim.inc"), ("bias.sp", None)])
def test_deck_includes(deck, stim):
    inc = re.findall(r"^\.include\s+(\S+)", (BENCHES / deck).read_text(), re.M)
    assert inc == ["corner.spice", "cells.spice"] + ([stim] if stim else [])


# the divider deck's default sources are the bench's first run (N = 14, 3.5 GHz, race release)
def test_div_default_stim():
    st = div.stimulus(14, 3.5, "race")
    text = (BENCHES / "div_stim.inc").read_text()
    lines = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert "\n".join(lines) + "\n" == div.stim_text(st)
    assert re.search(rf"^\.param tstop={st['t_end']:.1f}p$", (BENCHES / "div.sp").read_text(), re.M)


# one PWL source per input, each edge TEDGE_PS long around its time
def test_div_stim_edges():
    st = {"fb_edges": [(1000.0, 0)], "ref_edges": [(500.0, 1)], "t_rel": 700.0, "t_pll": 900.0}
    lines = div.stim_text(st).splitlines()
    assert lines[0] == "Vfb fbs 0 PWL(0.000p {1*vdd} 992.500p {1*vdd} 1007.500p {0*vdd})"
    assert lines[1] == "Vref refs 0 PWL(0.000p {0*vdd} 492.500p {0*vdd} 507.500p {1*vdd})"
    assert lines[2].startswith("Vrstb rstbs 0 PWL(") and lines[3].startswith("Vinj injs 0 PWL(")
