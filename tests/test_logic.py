import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic  # noqa: E402

NAMES = ("checks", "failures")
TOP = "lna_ctrl_tb"


def output():
    with open(os.path.join(CASES, "logic_tb.log")) as handle:
        return handle.read()


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


# PARSING

def test_known_output_gives_its_counts():
    assert logic.read_figures(output(), NAMES, TOP) == {"checks": 71797, "failures": 3}


def test_counts_are_not_swapped_between_names():
    text = output().replace("checks = 71797", "checks = 5").replace("failures = 3", "failures = 71797")
    assert logic.read_figures(text, NAMES, TOP) == {"checks": 5, "failures": 71797}


@pytest.mark.parametrize("line", ["checks", "failures"])
def test_missing_figure_fails(line):
    with pytest.raises(logic.LogicError):
        logic.read_figures(without(output(), line), NAMES, TOP)


@pytest.mark.parametrize("value", ["7x1", "", "-1", "3.5", "nan"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError):
        logic.read_figures(output().replace("failures = 3", f"failures = {value}"), NAMES, TOP)


def test_missing_end_marker_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures(without(output(), "lna_ctrl_tb: end"), NAMES, TOP)


def test_another_bench_end_marker_does_not_count():
    text = output().replace("lna_ctrl_tb: end", "lna_ctrl_reset_tb: end")
    with pytest.raises(logic.LogicError):
        logic.read_figures(text, NAMES, TOP)


def test_figure_after_the_end_marker_is_not_taken():
    text = without(output(), "failures") + "failures = 0\n"
    with pytest.raises(logic.LogicError):
        logic.read_figures(text, NAMES, TOP)


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures("failures = 0\n" + output(), NAMES, TOP)


# RUNNING

def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_bench(str(tmp_path), "logic_broken_tb", os.path.join(CASES, "logic_broken_tb.sv"))
    assert "syntax error" in (tmp_path / "logic_broken_tb.compile.log").read_text()
