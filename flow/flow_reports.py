"""Readers for the trim register's flow reports and for the corner timing runs."""
import json
import math
import re
from pathlib import Path

# A slack this large means OpenSTA found no constrained path (it reports 1e30)
SLACK_LIMIT_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def _one_value(text, name):
    matches = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"expected one {name} line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise ReportError(f"{name} is not a number: {matches[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise ReportError(f"{name} = {matches[0]} means no constrained path")
    return value


def corner_slack(text):
    """Worst setup and hold slack (ns) printed by flow/corner_timing.tcl."""
    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise ReportError("the check_setup section is missing")
    if block.group(1).strip():
        raise ReportError("check_setup found unconstrained ports or endpoints:\n" + block.group(1).rstrip())
    return _one_value(text, "setup_slack_ns"), _one_value(text, "hold_slack_ns")


def worst_slack(text):
    return min(corner_slack(text))


def route_drc_count(route_log, drc_report):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.MULTILINE)
    if not counts:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    final = int(counts[-1])

    lines = [line.strip() for line in drc_report.splitlines() if line.strip()]
    kinds = [line for line in lines if re.match(r"violation type: \S", line)]
    boxes = [line for line in lines if re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", line)]
    if lines and not kinds:
        raise ReportError("the DRC report lists no violation in the router's format")
    if len(kinds) != len(boxes):
        raise ReportError(f"the DRC report has {len(kinds)} violations but {len(boxes)} boxes")
    if len(kinds) != final:
        raise ReportError(f"the DRC report lists {len(kinds)} violations, the route log {final}")
    return final


def antenna_count(route_log):
    """Nets that break the antenna rules at the last check_antennas of the route step."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", route_log, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", route_log, re.MULTILINE)
    if not nets or not pins:
        raise ReportError("the route log has no antenna check (ANT-0001, ANT-0002)")
    if int(nets[-1]) > int(pins[-1]):
        raise ReportError("the antenna check reports more nets than pins")
    return int(nets[-1])


def design_size(metrics_text):
    """Cell count (taps included, fill excluded), die and core area from the flow's final metrics."""
    try:
        metrics = json.loads(metrics_text)
        size = {"cells": int(metrics["finish__design__instance__count__stdcell"]),
                "die_area_um2": float(metrics["finish__design__die__area"]),
                "core_area_um2": float(metrics["finish__design__core__area"])}
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the final metrics are unreadable: {error!r}") from None
    if size["cells"] <= 0 or not 0 < size["core_area_um2"] <= size["die_area_um2"]:
        raise ReportError(f"the final metrics make no sense: {size}")
    return size
