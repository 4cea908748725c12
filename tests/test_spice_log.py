# ==============================================================================
# test_spice_log.py     ngspice log lines that void a run
# ==============================================================================
import pytest

from luarin import spice

# log excerpts in the form ngspice 45 prints them
OP_HEAD = "Note: No compatibility mode selected!\n"


def test_clean_log_has_no_failure():
    assert spice.log_failures(OP_HEAD + "Note: Starting dynamic gmin stepping\n"
                              "Note: Dynamic gmin stepping completed\nvx = 2.98e-01\n") == []


def test_singular_matrix_during_stepping_that_completes_is_not_a_failure():
    log = (OP_HEAD + "Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.xcl0.ndn_2#di\n\n"
           "Note: Dynamic gmin stepping completed\n")
    assert spice.log_failures(log) == []


def test_singular_matrix_before_a_stepping_that_completes_is_not_a_failure():
    # the first Newton attempt of the ring bench's hold deck at ss devices, -40 C
    log = (OP_HEAD + "Warning: singular matrix:  check node xbias.pcp_x0\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    assert spice.log_failures(log) == []


def test_singular_matrix_before_steppings_that_all_fail_is_a_failure():
    log = (OP_HEAD + "Warning: singular matrix:  check node xbias.pcp_x0\n"
           "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\nWarning: source stepping failed\nError: Transient op failed\n")
    bad = spice.log_failures(log)
    assert any("singular matrix" in x for x in bad)


def test_singular_matrix_followed_by_failed_stepping_is_a_failure():
    log = (OP_HEAD + "Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.x1.a\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
    bad = spice.log_failures(log)
    assert len(bad) == 1 and "singular matrix" in bad[0]


def test_singular_matrix_outside_stepping_is_a_failure():
    log = OP_HEAD + "Warning: singular matrix:  check node n.x1.a\nvx = 1\n"
    assert len(spice.log_failures(log)) == 1


def test_aborted_transient_is_a_failure_and_benign_words_are_not():
    log = ("Error: Transient op failed, timestep too small\n"
           "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node ibcp\n"
           "run simulation(s) aborted\n")
    assert len(spice.log_failures(log)) == 3
    assert spice.log_failures("reltol = 0.001\nerrors = 0\n") == []


def test_singular_matrix_in_a_transient_is_a_failure_even_if_a_later_stepping_completes():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Warning: singular matrix:  check node n.x1.a\n"
           "No. of Data Rows : 1000\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert len(spice.log_failures(log)) == 1


def test_deck_params_replaces_each_named_value(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\n.option seed=1\n.param a=1 b=2\n.param c=3\n.end\n")
    text = spice.deck_params(deck, {"b": "5", "c": "7", "seed": 4})
    assert ".param a=1 b=5" in text and ".param c=7" in text and ".option seed=4" in text


def test_deck_params_refuses_a_name_the_deck_lacks(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\n.param a=1\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.deck_params(deck, {"z": "2"})
