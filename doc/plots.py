#!/usr/bin/env python3
"""Plots of the channel's main curves at tt, from the decks as signoff/ember.toml lists them (make plots)."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
OUT = ROOT / "doc" / "plots"

RUNS = {
    "ac": "ac dec 20 1u 10k\nwrdata {data} vdb(out)",
    "tran": "tran 50u 0.5 0 100u\nwrdata {data} v(out)",
}


def run_deck(bench):
    """Let signoff write the tt deck, then rerun it with the waveform written out."""
    folder = BUILD / bench
    subprocess.run(["signoff", "sim", "signoff/ember.toml", bench, "--corner", "tt", "--samples", "0",
                    "--out", str(folder)], cwd=ROOT, check=True, capture_output=True)
    run = folder / "spec" / bench / "tt"
    deck = (run / "run.sp").read_text()
    data = run / f"{bench}.data"
    control = "op\n" + RUNS[bench].format(data=data)
    deck = re.sub(r"\.control.*?\.endc", f".control\n{control}\n.endc", deck, flags=re.S)
    (run / "plot.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, check=True, capture_output=True)
    rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit(f"plots: no data from {bench}")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def netlist():
    """What the channel's configuration simulates for the core: its extracted layout or its schematic."""
    channel = tomllib.loads((ROOT / "signoff/ember.toml").read_text())
    return "extracted core" if any("layout" in cell for cell in channel.get("cell", [])) else "schematic"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    core = netlist()

    frequency, gain = run_deck("ac")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(frequency, gain)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from inn (dB)")
    axis.set_ylim(0, 45)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"ember_chan, tt, c = 1, code 5, {core} (ac bench)")
    figure.tight_layout()
    figure.savefig(OUT / "ac_tt.png")

    time, out = run_deck("tran")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e3 for t in time], [v * 1e3 for v in out])
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("out (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"ember_chan, tt, 10 Hz 1 mVpp, {core} (tran bench)")
    figure.tight_layout()
    figure.savefig(OUT / "tran_tt.png")


if __name__ == "__main__":
    main()
