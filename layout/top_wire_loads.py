#!/usr/bin/env python3
"""Wire loads of the macro's own nets, from Magic's extraction of the macro and of its leaves.

A net's load is its total capacitance in the extracted macro less what the leaves' own
extractions already hold on the pins that it joins, so the decks that simulate the extracted
leaves under the schematic top add only the top's wiring and the coupling between leaves.
Run from the project's root after make layout (make wire-loads); it prints the cw lines of
circuit/ember_chan.spice and the coupling of the bias wiring onto xp and xn.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"

# net of the top, and the leaves with their pin on it
TOP_NETS = {
    "ib": [("ember_core", "ib"), ("ember_dac", "ib")],
    "vbn": [("ember_dac", "vbn"), ("ember_cmref", "vbn")],
    "vcm": [("ember_core", "vcm"), ("ember_cmref", "vcm")],
}
CONFIGS = {
    "ember_chan": "signoff/ember_chan.toml",
    "ember_core": "signoff/ember_core.toml",
    "ember_dac": "signoff/ember_dac.toml",
    "ember_cmref": "signoff/ember_cmref.toml",
}
BIAS_NETS = ["ib", "vbn", "t0", "t1", "t2", "t3"]
PROBED_NETS = ["xp", "xn"]
COUPLING_BUDGET_FF = 1.0

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


class LoadError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise LoadError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def capacitors(path):
    """Every capacitor of an extracted netlist as (net, net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"missing {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise LoadError(f"{path}:{number}: capacitor line without two nets and a value")
        found.append((fields[1], fields[2], farads(fields[3])))
    if not found:
        raise LoadError(f"{path} holds no capacitor")
    return found


def total(caps, net):
    return sum(value for a, b, value in caps if net in (a, b) and a != b)


def coupling(caps, first, second):
    return sum(value for a, b, value in caps if {a, b} == {first, second})


def loads(macro, leaves):
    """Top wire load of each net in farads, from the macro's capacitors and each leaf's."""
    result = {}
    for net, pins in TOP_NETS.items():
        inside = sum(total(leaves[cell], pin) for cell, pin in pins)
        load = total(macro, net) - inside
        if load < 0:
            raise LoadError(f"{net}: the macro holds {total(macro, net) * 1e15:.2f} fF, less than its "
                            f"leaves' {inside * 1e15:.2f} fF")
        result[net] = load
    return result


def bias_coupling(macro):
    return {(bias, probe): coupling(macro, bias, probe) for bias in BIAS_NETS for probe in PROBED_NETS}


def extract(cell):
    result = subprocess.run(["signoff", "extract", CONFIGS[cell], cell], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = EXTRACTED / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise LoadError(f"signoff extract of {cell} failed:\n{result.stdout}{result.stderr}")
    return netlist


def main():
    try:
        macro = capacitors(extract("ember_chan"))
        leaves = {cell: capacitors(extract(cell)) for cell in ("ember_core", "ember_dac", "ember_cmref")}
        top = loads(macro, leaves)
    except LoadError as error:
        print(f"error: {error}")
        return 1

    print("* wire loads of the top's own nets, from make wire-loads")
    for net, value in top.items():
        print(f"cw{net} {net} vss {value * 1e15:.2f}f")

    worst = 0.0
    for (bias, probe), value in bias_coupling(macro).items():
        print(f"coupling {bias} to {probe}: {value * 1e15:.3f} fF")
        worst = max(worst, value * 1e15)
    print(f"worst_bias_coupling_ff = {worst:.3f}")
    if worst > COUPLING_BUDGET_FF:
        print(f"error: bias wiring couples {worst:.3f} fF onto xp or xn, over {COUPLING_BUDGET_FF} fF")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
