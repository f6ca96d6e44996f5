"""BIST testbench results"""

from pathlib import Path

import pytest

from sorlux import bist
from sorlux.bist import BistError

CASES = Path(__file__).parent / "cases"


def read(name, cases=bist.CASES, unknown=False):
    return bist.read_results((CASES / name).read_text(), cases, unknown)


def test_good_run():
    assert read("bist_good.txt") == ([], None)


def test_one_failure():
    assert read("bist_one_failure.txt") == (["stuck_at_0"], None)


@pytest.mark.parametrize("name, order", [("bist_two_failures.txt", ["stuck_at_0", "inverted"]),
                                         ("bist_two_failures_swapped.txt", ["inverted", "stuck_at_0"])])
def test_two_failures_in_either_order(name, order):
    assert read(name) == (order, None)


@pytest.mark.parametrize("name, words", [("bist_no_summary.txt", "no summary"),
                                         ("bist_missing_case.txt", "no result for three_errors"),
                                         ("bist_garbled.txt", "line 4 is not a case"),
                                         ("bist_timeout.txt", "clock limit")])
def test_bad_run_fails(name, words):
    with pytest.raises(BistError, match=words):
        read(name)


def test_empty_output_fails():
    with pytest.raises(BistError, match="no result"):
        bist.read_results("", bist.CASES)


def test_summary_disagreeing_fails():
    text = (CASES / "bist_one_failure.txt").read_text().replace("1 failed", "0 failed")
    with pytest.raises(BistError, match="summary gives"):
        bist.read_results(text, bist.CASES)


def test_repeated_case_fails():
    text = "case stuck_at_0: PASS\n" + (CASES / "bist_good.txt").read_text()
    with pytest.raises(BistError, match="twice"):
        bist.read_results(text, bist.CASES)


def test_line_after_summary_fails():
    text = (CASES / "bist_good.txt").read_text() + "case stuck_at_0: PASS\n"
    with pytest.raises(BistError, match="follows the summary"):
        bist.read_results(text, bist.CASES)


def test_fail_without_detail_fails():
    text = (CASES / "bist_good.txt").read_text().replace("case inverted: PASS", "case inverted: FAIL")
    with pytest.raises(BistError, match="not a case"):
        bist.read_results(text, bist.CASES)


def test_reset_good():
    assert read("reset_good.txt", bist.RESET_CASES, unknown=True) == ([], 0)


def test_reset_unknown_outputs():
    assert read("reset_unknown.txt", bist.RESET_CASES, unknown=True) == (["reset_known"], 3)


def test_reset_without_count_fails():
    with pytest.raises(BistError, match="no count of unknown outputs"):
        read("reset_no_count.txt", bist.RESET_CASES, unknown=True)


def test_count_where_none_is_due_fails():
    with pytest.raises(BistError, match="not a case"):
        read("reset_good.txt", bist.RESET_CASES)
