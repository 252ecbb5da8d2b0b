#!/usr/bin/env python3
"""The logic bench: Verilator testbench, Icarus reset test and the write into the channel model."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import write_deck  # noqa: E402

REGISTER = ROOT / "rtl/ember_trimreg.sv"
TESTBENCH = HERE / "trimreg_tb.sv"
RESET_TEST = HERE / "trimreg_reset_tb.sv"
MODEL_SOURCE = ROOT / "model/ember_chan.va"
MODEL_WRAPPER = ROOT / "model/ember_chan.spice"

# Lines that void a run even when the wanted figures are printed
FATAL = re.compile(r"^\s*error\b|mismatched XSPICE/co-simulator|can not be reused|"
                   r"unknown model|could not find|%Error|Assertion", re.IGNORECASE)


class BenchError(Exception):
    pass


# Output parsing

def counts(text, names):
    """Each name printed exactly once as `name = integer`."""
    values = {}
    for name in names:
        found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one line `{name} = N`, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]!r}") from None
        if value != int(value) or value < 0:
            raise BenchError(f"{name} is not a count: {found[0]!r}")
        values[name] = int(value)
    return values


def check_fatal(text, what):
    for line in text.splitlines():
        if FATAL.search(line):
            raise BenchError(f"{what}: {line.strip()}")


def read_testbench(text):
    """Failed and total checks of the Verilator testbench."""
    check_fatal(text, "testbench")
    values = counts(text, ("checks", "failed"))
    if values["checks"] == 0:
        raise BenchError("testbench made no checks")
    if values["failed"] > values["checks"]:
        raise BenchError("testbench failed more checks than it made")
    return values["failed"], values["checks"]


def read_reset(text):
    """Unknown bits and known bits off the default code, from the reset test."""
    check_fatal(text, "reset test")
    values = counts(text, ("samples", "wrong", "unknowns"))
    if values["samples"] == 0:
        raise BenchError("reset test took no samples")
    return values["unknowns"], values["wrong"]


def read_write(text):
    """Failures and point count of the write deck."""
    check_fatal(text, "write deck")
    values = counts(text, ("write_failures", "write_points"))
    if values["write_points"] == 0:
        raise BenchError("write deck has no transient points")
    return values["write_failures"], values["write_points"]


# Runs

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, workdir, log_name):
    """Run one step with its output in log_name; a non-zero exit is an error."""
    log = workdir / log_name
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {log}\n{tail}")
    return text


def testbench(workdir):
    build = workdir / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run([tool("verilator"), "--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay",
         "-Wall", "-Wno-DECLFILENAME", "--build-jobs", "2", "--top-module", "trimreg_tb",
         "-Mdir", build, "-o", "trimreg_tb", REGISTER, TESTBENCH], workdir, "verilator_build.log")
    return read_testbench(run([build / "trimreg_tb"], workdir, "trimreg_tb.log"))


def reset_test(workdir):
    run([tool("iverilog"), "-g2012", "-Wall", "-o", "trimreg_reset_tb.vvp", REGISTER, RESET_TEST],
        workdir, "iverilog_reset.log")
    return read_reset(run([tool("vvp"), "-n", "trimreg_reset_tb.vvp"], workdir, "trimreg_reset_tb.log"))


def write_into_model(workdir):
    for path in (MODEL_SOURCE, MODEL_WRAPPER):
        if not path.is_file():
            raise BenchError(f"the channel model is missing: {path.relative_to(ROOT)}")
    run([tool("openvaf"), MODEL_SOURCE, "-o", "ember_chan.osdi"], workdir, "openvaf.log")
    run([tool("iverilog"), "-g2012", "-Wall", "-o", "trimreg.vvp", REGISTER], workdir, "iverilog_register.log")
    deck = workdir / "write_model.sp"
    deck.write_text(write_deck.deck(workdir / "trimreg.vvp", workdir / "ember_chan.osdi"))
    start = time.monotonic()
    text = run([tool("ngspice"), "-b", deck.name], workdir, "write_model.log")
    seconds = time.monotonic() - start
    failures, points = read_write(text)
    return failures, points, seconds


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if options.dir is None:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    workdir = options.dir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        failed, checks = testbench(workdir)
        print(f"testbench: {failed} of {checks} checks failed")
        unknowns, wrong = reset_test(workdir)
        print(f"reset test: {unknowns} unknown bits, {wrong} known bits off the default code")
        write_failures, points, seconds = write_into_model(workdir)
        print(f"write deck: {write_failures} failures, {points} points in {seconds:.1f} s")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Bits off the default code under reset are failed checks too.
    print(f"failures = {failed + wrong + write_failures}")
    print(f"unknowns = {unknowns}")
    print(f"write_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
