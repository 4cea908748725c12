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
