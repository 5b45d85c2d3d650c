# -----------------------------------------------------------------------------
# tests/test_report.py : number and table formats
# -----------------------------------------------------------------------------

import math

import pytest

from rolv import report
from rolv.report import ReportError


@pytest.mark.parametrize("value, text", [
    (1.39e-7, "139 nA"), (-1.44e-17, "-14.4 aA"), (4.5e-16, "450 aA"), (2.3e-20, "0.0230 aA"),
    (0.0, "0 A"), (9.996e-10, "1.00 nA"), (5.2, "5.20 A")])
def test_si(value, text):
    assert report.si(value, "A") == text


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1 nA", True])
def test_si_refuses(value):
    with pytest.raises(ReportError):
        report.si(value, "A")


@pytest.mark.parametrize("value, text", [(1.024, "1.02"), (0.000474, "0.000474"),
                                         (-2.5, "-2.50"), (318.0, "318")])
def test_significant(value, text):
    assert report.significant(value) == text


def test_table_alignment_must_match_the_header():
    with pytest.raises(ReportError):
        report.table(["Corner", "Value"], [["tt", "1"]], ["l"])


def test_table_rule_is_three_wide_under_a_narrow_column():
    text = report.table(["A", "B"], [["x", "1"]])
    assert text.splitlines()[1] == "| --- | --: |"
    assert text.splitlines()[0] == "| A   |   B |"
