#!/usr/bin/env python3
"""THD of the extracted channel once its mean has settled after a settle pulse, beside the model's (make thd-settled)."""
import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "model"))
import crossings  # noqa: E402
import fit  # noqa: E402
from ember_trim import Ngspice, TrimError  # noqa: E402

# The model's bench is loaded under a name of its own: trim/ holds a bench.py too, and a module
# registered as "bench" would stand in for it in every later import.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model/bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CORNERS = ("ss_hot", "ff_hot")
OUT = ROOT / "build/thd_settled"
DOC = ROOT / "doc/thd_settled.rst"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def corner_table():
    limits = tomllib.loads((ROOT / "signoff/ember.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def model_run(config, corner):
    """The model bench at the corner: the model's parameters and THD, and signoff's header and
    netlist for the corner, which the transistor record then uses."""
    out = OUT / corner / "model"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "model", "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec/model" / corner
    log = folder / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise bench.BenchError(f"the model bench at {corner} failed (exit {result.returncode}): "
                               + (result.stdout + result.stderr).strip()[-400:])
    figures, errors = crossings.parse_run(log.read_text(errors="replace"))
    if errors or "thd_pct" not in figures:
        raise bench.BenchError(f"the model bench at {corner} gave no THD: {errors}")
    params = bench.json.loads((folder / "model_params.json").read_text())
    schematic = crossings.NETLISTS.search(result.stdout)
    return (figures, params, folder / "header.spice", folder / "cells.spice", out / "spice",
            schematic.group(1).strip() if schematic else None)


def channel_deck(workdir, header, netlist):
    deck = workdir / "chan_tone.sp"
    deck.write_text("\n".join([
        "EMBER-SCALP settled THD, the channel on the extracted core",
        f".include {header}",
        f".include {netlist}",
        bench.trim_bench.top_without_includes(),
        f".include {ROOT / 'bench/chan_fixture.spice'}",
        bench.tran_sources(),
        ".end", ""]))
    return deck


def linear_point(session, vdd):
    xn, xp, out, vcm = (session.value(f"v({node})") for node in ("xn", "xp", "out", "vcm"))
    if abs(vcm - 0.45 * vdd) > 20e-3 or abs(xn - xp) > 10e-3 or abs(out - vcm) > 0.1 or abs(xp - vcm) > 0.1:
        raise bench.BenchError(f"loop off its linear point: xn {xn:.4f} xp {xp:.4f} out {out:.4f} vcm {vcm:.4f} V")
    return out


def channel_record(deck, workdir, vdd, tau):
    """The model bench's tone record on the transistors: one run of at least RECORD_TAUS time
    constants, saving its last WINDOW_CYCLES cycles, with THD over THD_CYCLES once settled."""
    period = 1 / bench.TONE_HZ
    length = max(bench.RECORD_START_S, bench.RECORD_TAUS * tau, (bench.WINDOW_CYCLES + 2) * period)
    cycles = int(round(length / period)) + bench.WINDOW_CYCLES
    stop = bench.TONE_AT + cycles * period
    step = period / bench.POINTS_PER_CYCLE
    points = int(stop / step)
    print(f"channel record {stop:.2f} s for a time constant of {tau:.3f} s: {points} points of {step * 1e6:g} us",
          flush=True)
    session = Ngspice(deck, workdir / "chan_tone.log")
    try:
        lines = session.command("op")
        if any("Transient op" in line for line in lines):
            raise bench.BenchError("the channel's operating point failed")
        before = linear_point(session, vdd)
        lines = session.command(f"tran {step} {stop + 2 * step:.9g} {stop - (bench.WINDOW_CYCLES + 1) * period:.9g} "
                                f"{step}")
        if any("Transient op" in line for line in lines):
            raise bench.BenchError("the channel's record ran on a failed operating point")
        record = workdir / "chan_tone.txt"
        session.command(f"wrdata {record} v(out)")
    finally:
        session.close()
    return settled_figures(*bench.read_record(record), stop, period, before, points)


def settled_figures(times, values, stop, period, before, points):
    """THD and DC shift over THD_CYCLES whole cycles once the mean has stopped moving, with the
    mean's drift over the last two blocks. A mean that has not stopped still gives the figures
    over the last THD_CYCLES cycles, marked unsettled, so that the table shows how far off it is."""
    start = stop - bench.WINDOW_CYCLES * period
    means = fit.cycle_means(times, values, start, period, 20)
    block = bench.MEAN_BLOCK
    if len(means) < 2 * block:
        raise bench.BenchError(f"the record holds {len(means)} cycles, under two blocks of {block}")
    drift = (sum(means[-block:]) - sum(means[-2 * block:-block])) / block / (block * period)
    settled = fit.settled_block(means, block, bench.MEAN_BOUND_V, bench.MEAN_COUNT)
    is_settled = settled is not None and settled + bench.THD_CYCLES <= len(means)
    first = start + (settled if is_settled else len(means) - bench.THD_CYCLES) * period
    samples = fit.resample(times, values, first, period, 256, bench.THD_CYCLES)
    return {"thd_pct": fit.thd_pct(samples, bench.THD_CYCLES), "shift_mv": 1e3 * (sum(samples) / len(samples) - before),
            "settled": is_settled, "drift_mv_s": 1e3 * drift, "from_s": first, "record_s": stop, "points": points}


def write_doc(rows, schematic):
    lines = [
        "Settled THD of the channel",
        "==========================",
        "",
        "Generated by ``python3 bench/thd_settled.py`` (``make thd-settled``), outside CI; do not edit.",
        "",
        "The whole channel (the drawn leaves extracted from their layouts, "
        f"{schematic or 'ember_wells'} from its schematic) records the same stimulus as the",
        "model bench's THD record: a 50 mV DC step on the electrode of ``inp``, ``settle`` high for 1 ms",
        "after it, then 4 mVpp at 10 Hz, at code 5 and c = 1. The record runs at least six time",
        "constants Cf R(0), with R(0) from the model bench's fit at the same corner, and THD is taken",
        "over 10 whole cycles once the mean of each cycle has stopped moving, by the model bench's",
        "own test. Where the mean is still moving at the end of the record, the figures are taken",
        "over the last 10 cycles and the row says so, with the mean's drift over the last two",
        "blocks of 10 cycles. The DC shift is the mean less the output's level at the operating",
        "point before the step. The model's figures come from the model bench run at the same corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - time constant (s)",
        "     - record (s), points",
        "     - mean at the end of the record",
        "     - transistors: THD (%)",
        "     - transistors: DC shift (mV)",
        "     - model: THD (%)",
        "     - model: DC shift (mV)"]
    for corner, tau, chan, model in rows:
        if "error" in chan:
            chan_cells = [f"failed: {chan['error']}", "-", "-", "-"]
        else:
            state = "settled" if chan["settled"] else "not settled"
            chan_cells = [f"{chan['record_s']:.2f}, {chan['points']}",
                          f"{state}, {chan['drift_mv_s']:.3f} mV/s from {chan['from_s']:.2f} s",
                          f"{chan['thd_pct']:.4f}", f"{chan['shift_mv']:.2f}"]
        lines += [f"   * - {corner}", f"     - {tau:.3f}" if tau else "     - -"] + [f"     - {cell}" for cell in chan_cells]
        lines += [f"     - {model.get('thd_pct', '-')}", f"     - {model.get('thd_dc_shift_mv', '-')}"]
    DOC.write_text("\n".join(lines) + "\n")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    table = corner_table()
    config = crossings.write_config(OUT / "thd_settled.toml", [table[name] for name in CORNERS],
                                    "settled THD at two corners")
    rows, failed, schematic = [], False, None
    for corner in CORNERS:
        vdd, temp = float(table[corner]["vdd"]), float(table[corner]["temp"])
        try:
            figures, params, header, netlist, spice, schematic = model_run(config, corner)
            tau = bench.record_time_constant(params, temp)
            os.environ["SPICE_USERINIT_DIR"] = str(spice)
            workdir = OUT / corner
            chan = channel_record(channel_deck(workdir, header, netlist), workdir, vdd, tau)
        except (bench.BenchError, TrimError, fit.FitError, OSError, ValueError) as error:
            print(f"error: {corner}: {error}", flush=True)
            rows.append((corner, None, {"error": str(error)}, {}))
            failed = True
            continue
        print(f"{corner}: transistors {chan}, model thd_pct {figures['thd_pct']}, "
              f"thd_dc_shift_mv {figures.get('thd_dc_shift_mv')}", flush=True)
        rows.append((corner, tau, chan, figures))
        failed = failed or not chan["settled"]
    write_doc(rows, schematic)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
