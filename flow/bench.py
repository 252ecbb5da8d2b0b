#!/usr/bin/env python3
"""The flow bench: the trim register through flow/run.sh, then slack at each corner and routed violations."""
import os
import subprocess
import sys
import time
from pathlib import Path

from flow_reports import ReportError, antenna_count, corner_slack, design_size, read_text, route_drc_count

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
LIBERTY = KIT / "libs.ref/sky130_fd_sc_hd/lib"
RC_RULES = KIT / "libs.tech/openlane"

# Liberty and extraction rules of each corner: slow with maximum RC, fast with minimum RC
CORNERS = {"slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
           "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre")}
SDC = ROOT / "flow/ember_trimreg.sdc"


def corner_timing(results, corner, work):
    liberty, rules = CORNERS[corner]
    for path in (LIBERTY / liberty, RC_RULES / rules):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
               CORNER_LIBERTY=str(LIBERTY / liberty), CORNER_RC_RULES=str(RC_RULES / rules),
               TIMING_REPORT=str(work / f"timing_{corner}.rpt"))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/corner_timing.tcl")],
                         env=env, capture_output=True, text=True, timeout=600)
    (work / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"openroad failed at the {corner} corner:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return corner_slack(run.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The flow's own output stays in a log, so that none of its lines reads as a figure
    start = time.monotonic()
    with open(work / "run.log", "w") as log:
        flow = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT,
                              timeout=3000)
    seconds = time.monotonic() - start
    if flow.returncode != 0:
        print("".join(read_text(work / "run.log").splitlines(keepends=True)[-30:]))
        print(f"error: flow/run.sh exited with {flow.returncode}; logs in {work}/logs")
        return 1

    design = "sky130hd/ember_trimreg/base"
    results = work / "results" / design
    try:
        slack = {corner: corner_timing(results, corner, work) for corner in CORNERS}
        route_log = read_text(work / "logs" / design / "5_2_route.log")
        drc = route_drc_count(route_log, read_text(work / "reports" / design / "5_route_drc.rpt"))
        antenna = antenna_count(route_log)
        size = design_size(read_text(work / "logs" / design / "6_report.json"))
    except ReportError as error:
        print(f"error: {error}")
        return 1

    for corner, (setup, hold) in slack.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for name, value in size.items():
        print(f"{name} = {value:g}")
    print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
