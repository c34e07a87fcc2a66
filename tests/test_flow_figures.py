"""Tests of flow/figures.py on report texts in tests/cases/flow_figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow_figures"


def text(name):
    return figures.read_text(CASES / name)


def run(capsys, checks, corners):
    args = [str(CASES / checks)]
    for corner, log in corners:
        args += [corner, str(CASES / log)]
    code = figures.main(["figures.py", *args])
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines())
    return code, {name: float(value) for name, value in values.items()}


# route checks

def test_clean_layout_has_no_violations():
    assert figures.violations(text("clean_checks.rpt")) == 0


def test_violations_are_summed():
    assert figures.violations(text("violations_checks.rpt")) == 27 + 0 + 1 + 6


def test_one_violation_counts_once():
    assert figures.violations(text("one_antenna_checks.rpt")) == 1


@pytest.mark.parametrize("name", ["no_open_line_checks.rpt", "garbled_checks.rpt", "twice_checks.rpt"])
def test_incomplete_or_garbled_checks_fail(name):
    with pytest.raises(figures.ReportError):
        figures.violations(text(name))


def test_missing_report_fails():
    with pytest.raises(figures.ReportError):
        figures.read_text(CASES / "no_such_checks.rpt")


# slack

def test_slack_known_answer():
    assert figures.worst_slacks(text("slack_slow.log")) == (18.7843, 0.382)


def test_negative_slack_keeps_its_sign():
    assert figures.worst_slacks(text("slack_negative.log")) == (-1.25, -0.042)


@pytest.mark.parametrize(
    "name", ["slack_unconstrained.log", "slack_no_hold.log", "slack_garbled.log", "slack_empty.log"]
)
def test_unusable_slack_log_fails(name):
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(text(name))


# figures over corners

def test_worst_corner_in_both_orders(capsys):
    corners = [("slow", "slack_slow.log"), ("fast", "slack_fast.log")]
    for order in (corners, corners[::-1]):
        code, values = run(capsys, "clean_checks.rpt", order)
        assert code == 0
        assert values["setup_slack_ns"] == 18.7843
        assert values["hold_slack_ns"] == 0.1593
        assert values["violations"] == 0


def test_negative_corner_sets_the_figures(capsys):
    code, values = run(capsys, "violations_checks.rpt", [("slow", "slack_slow.log"), ("fast", "slack_negative.log")])
    assert code == 0
    assert values["setup_slack_ns"] == -1.25
    assert values["hold_slack_ns"] == -0.042
    assert values["hold_slack_slow_ns"] == 0.382
    assert values["violations"] == 34


def test_missing_or_garbled_input_exits_non_zero(capsys):
    assert figures.main(["figures.py", str(CASES / "clean_checks.rpt"), "slow", str(CASES / "nothing.log")]) == 1
    assert figures.main(["figures.py", str(CASES / "garbled_checks.rpt"), "slow", str(CASES / "slack_slow.log")]) == 1
    assert figures.main(["figures.py", str(CASES / "clean_checks.rpt"), "slow", str(CASES / "slack_garbled.log")]) == 1
    assert figures.main(["figures.py", str(CASES / "clean_checks.rpt"), "slow"]) == 2
    assert capsys.readouterr().out == ""
