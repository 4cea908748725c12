# ==============================================================================
# test_pump_balance.py  Many-seed offset record from loop runs
# ==============================================================================
from luarin.pump_balance import report

FIGS = {"mc_seeds": 50, "mc_mean_ps": 0.4, "mc_sigma_ps": 0.9, "mc_shift_ps": 2.6, "pump_mc_shift_ps": 2.5,
        "paths_mc_shift_ps": 1.1, "spur_mc0_dbc": -47.0, "spur_dbc": -38.0, "spur_3sigma_dbc": -36.5,
        "phase_err_mc0_ps": 0.8}


def run_log(root, corner, figs, tail="wall_s = 1.0\n"):
    d = root / corner / "spec" / "loop" / f"{corner}_ndiv_18.0"
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()) + tail)


def test_row_per_corner(tmp_path):
    run_log(tmp_path, "ff_m40c", FIGS)
    lines, missing = report(tmp_path, "run X")
    assert not missing
    row = [l for l in lines if l.startswith("| ff_m40c")][0]
    assert row == "| ff_m40c | 50 | 0.4 | 0.9 | 2.6 | -47 | -38 | -36.5 |"


def test_a_run_without_figures_is_listed(tmp_path):
    run_log(tmp_path, "tt_025c", FIGS)
    run_log(tmp_path, "ss_105c", {"mc_seeds": 50}, tail="bench failed: ngspice exited 1; see x\n")
    lines, missing = report(tmp_path, "run X")
    assert [m[0] for m in missing] == ["ss_105c"]
    assert any(l.startswith("ss_105c: no figures") for l in lines)
