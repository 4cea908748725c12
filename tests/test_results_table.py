# ==============================================================================
# test_results_table.py Worst figure and margin for the datasheet
# ==============================================================================
from luarin.results_table import worst


def test_worst_max_row_takes_the_largest():
    assert worst({"max": 6}, [("tt", 2.0), ("ss", 3.0), ("ff", 1.0)]) == (3.0, 3.0, "ss")


def test_worst_min_row_takes_the_smallest():
    assert worst({"min": 5}, [("tt", 11.6), ("ss", 7.38)]) == (7.38 - 5, 7.38, "ss")


def test_worst_two_sided_row_takes_the_nearer_bound():
    m, v, where = worst({"min": -0.1, "max": 0.1}, [("a", 0.036), ("b", -0.09)])
    assert (round(m, 6), v, where) == (0.01, -0.09, "b")


def test_worst_past_the_limit_is_negative():
    assert worst({"max": -35}, [("ff", -34.0)])[0] == -1.0


def test_loop_table_one_line_a_corner_and_n(capsys):
    from luarin.results_table import loop_table
    rows = {"loop_gc_min": {"tt_025c": [("ndiv=18", 0.25, ""), ("ndiv=14", 0.29, "")],
                            "ss_105c": [("ndiv=14", 0.22, "")]},
            "spur": {"tt_025c": [("ndiv=14", -38.7, "dBc")]}}
    assert loop_table(rows) == 0
    lines = capsys.readouterr().out.splitlines()
    body = [ln for ln in lines[2:]]
    assert len(body) == 6                       # three corners, N = 14 then 18
    assert body[0].startswith("| tt_025c | 14 | 0.29 |") and "-38.7" in body[0]
    assert body[1].startswith("| tt_025c | 18 | 0.25 |") and "-38.7" not in body[1]
    assert body[2].startswith("| ss_105c | 14 | 0.22 |")
    assert body[4].startswith("| ff_m40c | 14 | – |")


def test_loop_table_without_loop_rows_fails(capsys):
    from luarin.results_table import loop_table
    assert loop_table({"jitter": {"tt_025c": [("", 2.0, "ps")]}}) == 1
