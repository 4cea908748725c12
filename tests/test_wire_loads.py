# ==============================================================================
# test_wire_loads.py    Wire-load report from two runs
# ==============================================================================
from luarin.results_table import margin
from luarin.wire_loads import report, strip_cwire, strip_cwire_folder


def test_strip_cwire():
    assert strip_cwire("tt_025c ndiv=14 cwire=3e-16") == "tt_025c ndiv=14"
    assert strip_cwire_folder("tt_025c_ndiv_14_cwire_3e-16") == "tt_025c_ndiv_14"


def test_margin_both_sides():
    assert margin({"max": 6}, 2.0) == 4.0
    assert margin({"min": 0.1, "max": 0.45}, 0.5) < 0


def test_report_rows_and_change():
    lim = {"phase_error": {"max": 6, "unit": "ps"}}
    base = {("phase_error", "tt_025c ndiv=14"): 2.0}
    doubled = {("phase_error", "tt_025c ndiv=14"): 7.0}
    lines = report(base, doubled, "run A", "run B", lim)
    row = [l for l in lines if l.startswith("| phase_error")][0]
    assert "| 2 | 7 | 4 | -1, unmet | 5 |" in row


def test_report_lists_a_row_missing_at_doubled_load():
    lim = {"spur": {"max": -35}}
    lines = report({("spur", "ff_m40c ndiv=18"): -36.0}, {}, "a", "b", lim)
    assert any("spur at ff_m40c ndiv=18" in l for l in lines)


def test_crossings_report_judges_rows(tmp_path):
    from luarin.crossings import report
    spec = tmp_path / "ss_m40c" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nduty,ss_105c temp=-40,2.5,%,schematic\n")
    lines = report(tmp_path, "run X", {"duty": {"max": 2, "unit": "%"}})
    assert any(l.startswith("| duty |") and l.endswith("-0.5, unmet |") for l in lines)
    assert any("Not run." in l for l in lines)


def test_crossings_report_lists_a_failed_run(tmp_path):
    from luarin.crossings import report
    run = tmp_path / "ss_m40c" / "spec" / "dcc" / "ss_105c_temp_-40.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("edge_ps = 3\ndcc bench failed: no duty at ck_out; see x.log\n")
    (tmp_path / "ss_m40c" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    lines = report(tmp_path, "run X", {})
    assert "| dcc | ss_105c_temp_-40.0 | dcc bench failed: no duty at ck_out |" in lines
