#!/usr/bin/env python3
"""The datasheet's curves, from the runs that bench/datasheet.py left in build/datasheet."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "datasheet"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
LABELS = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 70 C", "ss_cold": "ss, 1.62 V, 0 C",
          "ff_hot": "ff, 1.98 V, 70 C"}


def columns(path):
    if not path.is_file():
        sys.exit(f"datasheet plots: {path} is missing; run make datasheet")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit(f"datasheet plots: {path} is empty")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def run_file(bench, corner, name):
    return BUILD / "runs" / f"{bench}.{corner}" / "spec" / bench / corner / name


def figures():
    path = BUILD / "figures.csv"
    if not path.is_file():
        sys.exit(f"datasheet plots: {path} is missing; run make datasheet")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def curve_plot(file_name, ylabel, title, output, ylim=None):
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for corner in CORNERS:
        frequency, value = columns(run_file("ds_noise", corner, file_name))
        ax.semilogx(frequency, value, label=LABELS[corner])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    if ylim:
        ax.set_ylim(*ylim)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / output)
    plt.close(fig)


def fh_plot(rows):
    """f_H of the model and of the transistors against the fine code at c = 1, and at c = 0 and 3."""
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for index, corner in enumerate(CORNERS):
        values = {row["figure"]: float(row["value"]) for row in rows
                  if row["bench"] == "model" and row["corner"] == corner}
        color = f"C{index}"
        for side, marker, style in (("model", "o", "-"), ("chan", "x", "--")):
            points = sorted((int(name.split("_code")[1].split("_")[0]), value) for name, value in values.items()
                            if name.startswith(f"fh_{side}_c1_code"))
            if not points:
                sys.exit(f"datasheet plots: the model run at {corner} gave no fh_{side}_c1 figures")
            label = f"{LABELS[corner]}, {'model' if side == 'model' else 'transistors'}"
            ax.plot([p[0] for p in points], [p[1] for p in points], style, marker=marker, color=color,
                    label=label, markersize=4, linewidth=1)
            for coarse in (0, 3):
                name = f"fh_{side}_c{coarse}_code5_hz"
                if name in values:
                    ax.plot([5], [values[name]], marker="s" if coarse == 0 else "^", color=color,
                            fillstyle="none" if side == "chan" else "full", markersize=5, linestyle="none")
    ax.set_xlabel("fine code at c = 1 (squares: c = 0, triangles: c = 3, code 5)")
    ax.set_ylabel("upper corner (Hz)")
    ax.set_title("f_H against the trim code, 50 nA, model and extracted core", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / "ds_fh_code.png")
    plt.close(fig)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    curve_plot("ds_gain.txt", "gain from inn (dB)", "Gain, trimmed at 1.0 x, extracted core", "ds_gain.png",
               (0, 45))
    fig_name = "ds_noise.png"
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for corner in CORNERS:
        frequency, value = columns(run_file("ds_noise", corner, "ds_noise.txt"))
        ax.loglog(frequency, value, label=LABELS[corner])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title("Input-referred noise density, trimmed, extracted core", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / fig_name)
    plt.close(fig)
    fh_plot(figures())
    return 0


if __name__ == "__main__":
    sys.exit(main())
