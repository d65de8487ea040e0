import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import flow_figures  # noqa: E402
from flow_figures import ReportError, check_design, read_file, read_route, read_timing  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# TIMING

@pytest.mark.parametrize("name", ["flow_timing_worst_last.txt", "flow_timing_worst_first.txt"])
def test_worst_slack_of_each_check_in_either_order(name):
    figures = read_timing(case(name))
    assert figures["setup_slack"] == pytest.approx(42.4050)
    assert figures["hold_slack"] == pytest.approx(0.6053)


def test_design_figures_of_a_known_report():
    figures = read_timing(case("flow_timing_worst_last.txt"))
    assert figures["cells"] == 81
    assert figures["area_um2"] == pytest.approx(1030.99)
    assert figures["hl_driver"] == "sky130_fd_sc_hd__buf_2"
    assert figures["en_driver"] == "sky130_fd_sc_hd__buf_2"


def test_violated_slack_keeps_its_sign():
    text = case("flow_timing_worst_last.txt").replace("0.6053   slack (MET)", "-0.6053   slack (VIOLATED)")
    assert read_timing(text)["hold_slack"] == pytest.approx(-0.6053)


@pytest.mark.parametrize("section", ["setup", "hold", "design"])
def test_missing_section_fails(section):
    text = case("flow_timing_worst_last.txt").replace(f"== {section}\n", "")
    with pytest.raises(ReportError):
        read_timing(text)


def test_section_without_paths_fails():
    text = case("flow_timing_worst_last.txt")
    setup, rest = text.split("== hold\n")
    with pytest.raises(ReportError):
        read_timing("== setup\nNo paths found.\n\n== hold\n" + rest)


@pytest.mark.parametrize("old, new", [
    ("42.4050   slack (MET)", "42.4O50   slack (MET)"),
    ("0.6053   slack (MET)", "inf   slack (MET)"),
    ("cells 81", "cells 8l"),
    ("area_um2 1030.99", "area_um2 1030.99.1"),
    ("hl_driver sky130_fd_sc_hd__buf_2", "hl_driver"),
    ("en_driver sky130_fd_sc_hd__buf_2", "en_driver"),
])
def test_garbled_figure_fails(old, new):
    text = case("flow_timing_worst_last.txt")
    assert old in text
    with pytest.raises(ReportError):
        read_timing(text.replace(old, new))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_file(str(tmp_path / "timing_slow.txt"))


# CELLS ON HL AND EN

def both_corners(slow_text, fast_text=None):
    slow = read_timing(slow_text)
    fast = read_timing(fast_text if fast_text is not None else slow_text)
    return {"slow": slow, "fast": fast}


def test_buf_2_on_hl_and_en_passes():
    check_design(both_corners(case("flow_timing_worst_last.txt")))


@pytest.mark.parametrize("port", ["hl", "en"])
def test_other_cell_on_an_output_fails(port):
    old = f"{port}_driver sky130_fd_sc_hd__buf_2"
    text = case("flow_timing_worst_last.txt").replace(old, f"{port}_driver sky130_fd_sc_hd__buf_4")
    with pytest.raises(ReportError):
        check_design(both_corners(text))


@pytest.mark.parametrize("port", ["hl", "en"])
def test_missing_driver_fails(port):
    text = case("flow_timing_worst_last.txt").replace(f"{port}_driver sky130_fd_sc_hd__buf_2\n", "")
    with pytest.raises(ReportError):
        read_timing(text)


def test_other_cell_on_en_at_one_corner_fails():
    text = case("flow_timing_worst_last.txt")
    other = text.replace("en_driver sky130_fd_sc_hd__buf_2", "en_driver sky130_fd_sc_hd__buf_4")
    with pytest.raises(ReportError):
        check_design(both_corners(text, other))


def test_corners_of_different_netlists_fail():
    text = case("flow_timing_worst_last.txt")
    with pytest.raises(ReportError):
        check_design(both_corners(text, text.replace("cells 81", "cells 82")))


# ROUTING

def test_clean_route_counts_the_last_iteration():
    assert read_route(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0


def test_route_with_violations():
    assert read_route(case("flow_route_two.log"), case("flow_route_two.rpt")) == 2


def test_route_count_must_match_the_drc_report():
    with pytest.raises(ReportError):
        read_route(case("flow_route_two.log"), case("flow_route_clean.rpt"))
    with pytest.raises(ReportError):
        read_route(case("flow_route_clean.log"), case("flow_route_two.rpt"))


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        read_route(log, "")


def test_unfinished_route_fails():
    log = case("flow_route_clean.log").replace(flow_figures.COMPLETE, "")
    with pytest.raises(ReportError):
        read_route(log, "")


def test_garbled_route_count_fails():
    log = case("flow_route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(ReportError):
        read_route(log, "")
