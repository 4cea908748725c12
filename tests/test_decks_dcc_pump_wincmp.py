# ==============================================================================
# test_decks_dcc_pump_wincmp.py  Decks of the dcc, pump and wincmp benches
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402
import wincmp  # noqa: E402
from luarin import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("dcc_bench", ROOT / "benches" / "dcc.py")
dcc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dcc)


@pytest.mark.parametrize("deck, params", [
    (dcc.DECKS["cal"], {"tstop": "1e-08"}),
    (dcc.DECKS["release"], {"mc": 1}),
    (dcc.DECKS["loop"], {"seed": 3, "vc40": "0.38000", "tstop": "1e-08"}),
    (pump.DECKS["dc"], {"npoints": 1}),
    (pump.DECKS["tran"], {}),
    (pump.DECKS["mc"], {"seed": 2, "pb": "0.1", "dmp": "0.2", "nb": "0.3"}),
    (pump.DECKS["mc"], {"mc": 0, "pb": "0.1", "dmp": "0.2", "nb": "0.3"}),
    (pump.DECKS["op"], {"seed": 4, "mc": 1}),
    (wincmp.DECK, {"seed": 5, "mc": 1, "thold": "2e-07", "thalf": "1e-07", "tup": "1e-06", "tdn": "2e-06",
                   "tend": "4e-06"}),
])
def test_deck_takes_its_drivers_parameters(deck, params):
    text = spice.deck_params(deck, params)
    assert ".include corner.spice" in text and ".include cells.spice" in text
    for name, value in params.items():
        line = f".option seed={value}" if name == "seed" else f"{name}={value}"
        assert line in text


def test_deck_without_a_parameter_fails():
    with pytest.raises(spice.SimulationError):
        spice.deck_params(pump.DECKS["tran"], {"tstop": "1n"})


# ss devices, -40 C, 0.665 V (review U4): the plain Newton iterations left bias code 63 and the pump's
# transient without an operating point; these decks go straight to gmin stepping
@pytest.mark.parametrize("deck", [pump.DECKS["dc"], pump.DECKS["tran"], pump.DECKS["op"], pump.DECKS["bias"],
                                  ROOT / "benches" / "bias.sp"])
def test_operating_point_decks_skip_the_plain_newton_start(deck):
    opts = [ln for ln in deck.read_text().splitlines() if ln.lower().startswith(".options")]
    assert any("noopiter" in ln.lower().split() for ln in opts)


def test_bias_ramp_starts_from_zero_sources():
    # uic on the ramp is the zero-current state only while every source is 0 V at t = 0
    text = (ROOT / "benches" / "bias.sp").read_text()
    srcs = [ln for ln in text.splitlines() if ln.lower().startswith("v") and "pwl(" in ln.lower()]
    assert len(srcs) == 7
    assert all(ln.lower().split("pwl(")[1].startswith("0 0 ") for ln in srcs)
    assert "uic" in [ln for ln in text.splitlines() if ln.strip().startswith("tran ")][0]


def test_control_sets_replaces_each_line_once():
    text = dcc.control_sets(dcc.DECKS["release"].read_text(),
                            {"job": 2, "tstop": '"1.5e-08"', "seeds": "( 3 4 )", "uic": 1})
    for line in ("set job = 2", 'set tstop = "1.5e-08"', "set seeds = ( 3 4 )", "set uic = 1"):
        assert text.count(line + "\n") == 1


def test_control_sets_without_the_line_fails():
    with pytest.raises(spice.SimulationError):
        dcc.control_sets(dcc.DECKS["cal"].read_text(), {"job": 1})


def test_bias_block_is_the_release_decks():
    lines = dcc.bias_block().splitlines()
    assert lines[0].startswith("* bias block at trim code 32")
    assert lines[-1] == "Nlcm ibcmp ibcmp 0 0 nmos_lvt nfin=4"
    assert "vt5 t5 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})" in lines and "vt0 t0 0 0" in lines
    assert "\n".join(lines) in dcc.DECKS["loop"].read_text()


def test_release_deck_inputs(tmp_path):
    text, plan = dcc.release_deck(tmp_path, 3.5, [0.38, 0.30, 0.34], "h.spice", "c.spice", 2,
                                  ".nodeset v(a)=1\n", seeds=(1, 2), uic=False)
    assert len(plan) == 6
    assert "set seeds = ( 1 2 )" in text and "set uic = 0" in text and ".param mc=1" in text
    assert f'set tstop = "{plan[-1][4]:.12e}"' in text
    assert (tmp_path / "corner.spice").read_text() == ".include h.spice\n"
    assert (tmp_path / "state.inc").read_text() == ".nodeset v(a)=1\n"
    assert (tmp_path / "clock.inc").read_text().startswith("vsrc src 0 pwl(")
    presets = (tmp_path / "presets.inc").read_text().splitlines()
    assert presets[0].startswith("vpre vpre 0 pwl(") and presets[1].startswith("vsw swc 0 pwl(")


def test_start_up_deck_holds_the_clock(tmp_path):
    text, _ = dcc.release_deck(tmp_path, 4.5, [0.38, 0.30, 0.34], "h.spice", "c.spice", 1)
    assert "set job = 1" in text and ".param mc=0" in text
    assert (tmp_path / "clock.inc").read_text() == "vsrc src 0 0\n"
    assert (tmp_path / "presets.inc").read_text().splitlines()[1] == "vsw swc 0 1"


def test_held_state_deck_one_instance_a_share(tmp_path):
    text = pump.held_state_deck(tmp_path, "h.spice", "c.spice", (0.30, 0.45))
    assert ".param npoints=2" in text
    assert (tmp_path / "points.inc").read_text().splitlines() == [
        "Xp0 hi lo inj_en vmid vdd held share=0.30", "Xp1 hi lo inj_en vmid vdd held share=0.45"]
