"""Short tests of the readers for the trim register's flow reports."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from flow_reports import (ReportError, antenna_count, corner_slack, design_size, read_text,  # noqa: E402
                          route_drc_count, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return read_text(CASES / name)


# Corner timing

def test_setup_and_hold_are_read():
    assert corner_slack(case("flow_corner_setup_first.txt")) == (pytest.approx(10.7352), pytest.approx(0.9975))


def test_worst_is_hold_when_hold_is_smaller():
    assert worst_slack(case("flow_corner_setup_first.txt")) == pytest.approx(0.9975)


def test_worst_is_setup_when_setup_is_smaller():
    assert corner_slack(case("flow_corner_hold_first.txt")) == (pytest.approx(0.42), pytest.approx(2.5))
    assert worst_slack(case("flow_corner_hold_first.txt")) == pytest.approx(0.42)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(case("flow_corner_negative.txt")) == pytest.approx(-0.125)


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        corner_slack(case("flow_corner_garbled.txt"))


def test_unconstrained_port_fails():
    with pytest.raises(ReportError, match="sdi"):
        corner_slack(case("flow_corner_unconstrained.txt"))


def test_no_constrained_path_fails():
    with pytest.raises(ReportError, match="no constrained path"):
        corner_slack(case("flow_corner_no_paths.txt"))


def test_missing_slack_line_fails():
    text = case("flow_corner_setup_first.txt").replace("hold_slack_ns 0.9975\n", "")
    with pytest.raises(ReportError, match="hold_slack_ns"):
        corner_slack(text)


def test_missing_check_setup_section_fails():
    with pytest.raises(ReportError, match="check_setup"):
        corner_slack("setup_slack_ns 10.7352\nhold_slack_ns 0.9975\n")


# Routed violations

def test_final_drc_count_is_the_last_iteration():
    assert route_drc_count(case("flow_route_3.log"), case("flow_route_3.rpt")) == 3


def test_clean_route_with_empty_report():
    assert route_drc_count(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError, match="route log"):
        route_drc_count(case("flow_route_clean.log"), case("flow_route_3.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        route_drc_count(case("flow_route_3.log"), case("flow_route_garbled.rpt"))
    with pytest.raises(ReportError):
        route_drc_count(case("flow_route_clean.log"), "Segmentation fault\n")


def test_route_log_without_final_count_fails():
    with pytest.raises(ReportError, match="DRT-0199"):
        route_drc_count(case("flow_route_no_count.log"), case("flow_route_clean.rpt"))


def test_antenna_count_is_the_last_check():
    assert antenna_count(case("flow_route_3.log")) == 1
    assert antenna_count(case("flow_route_clean.log")) == 0


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ReportError, match="antenna"):
        antenna_count(case("flow_route_no_count.log"))


def test_missing_report_fails():
    with pytest.raises(ReportError, match="missing"):
        read_text(CASES / "flow_route_absent.rpt")


# Size

def test_design_size():
    assert design_size(case("flow_metrics.json")) == {"cells": 57, "die_area_um2": 2500.0,
                                                      "core_area_um2": pytest.approx(1506.44)}


def test_garbled_metrics_fail():
    with pytest.raises(ReportError):
        design_size(case("flow_metrics_garbled.json"))
    with pytest.raises(ReportError):
        design_size('{"finish__design__die__area": 2500}')
