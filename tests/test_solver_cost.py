import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).parents[1] / "studies"))

from solver_cost import CostError, check_log, main, solver_deck  # noqa: E402

LOG = (Path(__file__).parent / "cases" / "solver_cost_klu.txt").read_text()


def test_option_follows_the_title():
    deck = solver_deck("title\n.include cells.spice\n.end\n", "sparse")
    assert deck.splitlines()[:2] == ["title", ".options sparse"]


def test_unknown_solver_and_empty_deck_refused():
    with pytest.raises(CostError, match="unknown solver"):
        solver_deck("title\n", "gmres")
    with pytest.raises(CostError, match="title"):
        solver_deck("", "klu")


def test_log_counts_analyses():
    assert check_log(LOG, "klu") == 2


def test_log_with_the_other_solver_fails():
    with pytest.raises(CostError, match="not SPARSE"):
        check_log(LOG, "sparse")
    mixed = LOG.replace("Using KLU as Direct Linear Solver\nkick_minus", "Using SPARSE 1.3 as Direct Linear Solver\nkick_minus")
    with pytest.raises(CostError, match="not KLU"):
        check_log(mixed, "klu")


def test_log_without_an_analysis_fails():
    with pytest.raises(CostError, match="no analysis"):
        check_log("Note: nothing ran\n", "klu")


def test_log_with_an_error_fails():
    with pytest.raises(CostError, match="error"):
        check_log(LOG + "Error: no such vector one\n", "klu")


def test_repeat_below_one_refused():
    with pytest.raises(SystemExit):
        main(["signoff/ctl_adc5.toml", "kickback", "tt", "--repeat", "0"])
