#!/usr/bin/env python3
"""The model bench: block runs on the extracted core give the model's parameters, then the
model and the transistors are compared on f_H and f_low, and the model gives gain, noise, THD
and the output's move on a step of the coarse setting."""
import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "model"))
from ember_trim import Channel, Ngspice, TrimError, parse_table, parse_value  # noqa: E402
import fit  # noqa: E402

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "trim/bench.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)

BENCH_A = 50e-9
NOMINAL_CODE = 5
NOMINAL_COARSE = 1
SETTINGS = [(1, 0), (1, 5), (1, 10), (1, 15), (0, 5), (3, 5)]
DAC_CODES = (0, 1, 2, 4, 8)
PSEUDO_STEPS = (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
PSEUDO_VOLTS = sorted([-step for step in PSEUDO_STEPS] + [0.0] + list(PSEUDO_STEPS))
PSEUDO_SWEEP_STEP = 0.01
LARGE_VID = 0.1
# Capacitances are read near f_H: at ff_hot an open CL switch leaks enough that its unit
# counts more at 10 Hz than at the upper corner.
CAP_HZ = 150.0
NOISE_BAND = (0.5, 150.0)

# tone record for THD
TONE_HZ = 10.0
TONE_VPP = 4e-3
STEP_V = 50e-3
STEP_AT = 10e-3
SETTLE_FOR = 1e-3
TONE_AT = STEP_AT + 2e-3
MEAN_BLOCK = 10
MEAN_BOUND_V = 0.5e-3
MEAN_COUNT = 3
THD_CYCLES = 10
RECORD_START_S = 6.0
RECORD_TAUS = 6
RECORD_MAX_S = 40000.0
WINDOW_CYCLES = 5 * MEAN_BLOCK + 2 * THD_CYCLES
POINTS_PER_CYCLE = 200


class BenchError(Exception):
    pass


def ideal_dac(code):
    return 4 * BENCH_A * (16 + code) / 21.43


# Decks

def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    return Path(header).resolve(), Path(netlist).resolve()


def metered_top():
    """ember_chan with a 0 V meter between the DAC's output and the core's ib."""
    top = trim_bench.top_without_includes()
    pattern = re.compile(r"^(xdac\s+vdd\s+vss\s+ibias\s+t0\s+t1\s+t2\s+t3\s+)ib(\s+vbn\s+ember_dac)\s*$",
                         re.MULTILINE | re.IGNORECASE)
    top, count = pattern.subn(r"\1ib_dac\2\nvmeter_ib ib_dac ib dc 0", top)
    if count != 1:
        raise BenchError("cannot find the DAC instance in circuit/ember_chan.spice")
    return top


def channel_deck(workdir, header, netlist, start=None, name="model_chan.sp"):
    """The channel with its tester. With start (every node's level at the nominal setting),
    Newton starts each op from that point."""
    deck = workdir / name
    deck.write_text("\n".join([
        "EMBER-SCALP model bench, channel on the extracted core",
        f".include {header}",
        f".include {netlist}",
        metered_top(),
        f".include {ROOT / 'bench/chan_fixture.spice'}",
        trim_bench.SOURCES,
        "* current into vcm for the reference's output resistance",
        "iprobe 0 vcm dc 0 ac 0",
        *(["* Newton starts from the channel's own operating point at the nominal setting",
           nodeset_lines(start)] if start else []),
        ".end", ""]))
    return deck


def channel_point(deck, log, vdd, temp):
    """The channel's operating point at the nominal setting, every node, from its own process."""
    session = Ngspice(deck, log)
    try:
        channel = Channel(session, vdd, temp)
        channel.set_bench_current(BENCH_A)
        channel.write_coarse(NOMINAL_COARSE)
        channel.write_code(NOMINAL_CODE)
        channel.solve_operating_point()
        lines = session.command("print all")
    finally:
        session.close()
    return lines


def core_deck(workdir, header, netlist, vdd, start, name="model_core.sp", extra=()):
    """Every pin of the core held by a source, the OTA biased by an ideal current. The block
    runs use it as it is; the noise run adds the lines in extra. start holds a voltage for every
    free node, from the channel's own operating point (channel_start)."""
    vcm = 0.45 * vdd
    deck = workdir / name
    deck.write_text("\n".join([
        "EMBER-SCALP model bench, blocks of the extracted core",
        f".include {header}",
        f".include {netlist}",
        ".options abstol=1e-17 itl1=1000",
        "",
        f"vsupply vdd 0 dc {vdd}",
        f"vcmsrc vcm 0 dc {vcm}",
        f"vxp xp 0 dc {vcm} ac 0",
        f"vxn xn 0 dc {vcm} ac 0",
        f"vout out 0 dc {vcm} ac 0",
        f"vinp inp 0 dc {vcm} ac 0",
        f"vinn inn 0 dc {vcm} ac 0",
        f"iib ib 0 dc {ideal_dac(NOMINAL_CODE)}",
        "vsettle settle 0 dc 0",
        f"vc0 c0 0 dc {vdd}",
        "vc1 c1 0 dc 0",
        *extra,
        "xcore vdd 0 inp inn xp xn out vcm ib settle c0 c1 wellp welln ember_core",
        "xwells wellp welln 0 ember_wells",
        "",
        "* The pseudoresistors' middle wells, held at the channel's own levels. They hang on",
        "* attoampere currents at 0 C, where Newton failed at them even from the channel's point.",
        f"vwellp wellp 0 dc {well_level(start, 'wellp')} ac 0",
        f"vwelln welln 0 dc {well_level(start, 'welln')} ac 0",
        "",
        "* Newton starts from the channel's own operating point at the same corner",
        nodeset_lines({node: value for node, value in start.items() if node not in WELLS}),
        ".end", ""]))
    return deck


WELLS = ("wellp", "welln")


def well_level(start, well):
    if not start or well not in start:
        raise BenchError(f"no level for {well} from the channel's operating point")
    return f"{start[well]:.10g}"


def series_conductance(g_out_half, g_xn_half, g_well):
    """Conductance from out to xn of the two halves in series through their middle well, from
    each half's conductance to the well and the well's total conductance with out and xn held
    (both halves and the well's junction)."""
    if not (g_out_half > 0 and g_xn_half > 0 and g_well >= (g_out_half + g_xn_half) * (1 - 1e-6)):
        raise BenchError(f"the pseudoresistor's branch conductances do not add up: {g_out_half:.3g}, "
                         f"{g_xn_half:.3g} and {g_well:.3g} S at the well")
    return g_out_half * g_xn_half / g_well


def nodeset_lines(start):
    if not start:
        raise BenchError("no operating point to start the core deck from")
    items = [f"v({node})={value:.10g}" for node, value in start.items()]
    lines = [".nodeset " + " ".join(items[:4])]
    lines += ["+ " + " ".join(items[k:k + 4]) for k in range(4, len(items), 4)]
    return "\n".join(lines)


def noise_deck(workdir, header, netlist, vdd, start):
    """The core deck with out's current as a voltage, by a noiseless current-controlled source.
    It stays a deck of its own: the same source in the block runs' deck moved which of their
    points converge at ss_cold (design notes, model 7)."""
    return core_deck(workdir, header, netlist, vdd, start, "model_noise.sp", ["hsense sense 0 vout 1"])


def model_card(params):
    keys = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f".model ember_chan_model ember_chan_va {keys}"


def model_wrapper(params):
    lines = (ROOT / "model/ember_chan.spice").read_text().splitlines()
    cards = [k for k, line in enumerate(lines) if line.lower().startswith(".model ember_chan_model")]
    if len(cards) != 1:
        raise BenchError("model/ember_chan.spice has no single .model ember_chan_model line")
    lines[cards[0]] = model_card(params)
    return "\n".join(lines)


# The fixture places ember_wells on the well pins. The model drives those pins as probes and
# has no kit models, so its deck gets a cell without junctions.
MODEL_WELLS = """.subckt ember_wells wellp welln vss
.ends ember_wells"""


def model_deck(workdir, osdi, params, vdd, temp, name="model_ac.sp", sources=None):
    deck = workdir / name
    deck.write_text("\n".join([
        "EMBER-SCALP model bench, the channel's model",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".param vdd={vdd}",
        f".temp {temp}",
        model_wrapper(params),
        MODEL_WELLS,
        f".include {ROOT / 'bench/chan_fixture.spice'}",
        sources or trim_bench.SOURCES,
        ".end", ""]))
    return deck


def compile_model(workdir):
    osdi = workdir / "ember_chan.osdi"
    try:
        result = subprocess.run(["openvaf", str(ROOT / "model/ember_chan.va"), "-o", str(osdi)],
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run openvaf: {error}") from error
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


# Transistor runs

def real_imag(session, expression):
    """Real and imaginary part of a one-point AC result."""
    lines = session.command(f"print {expression}")
    return parse_value(lines, expression), session.value(f"imag({expression})")


def ac_point(session, hz):
    lines = session.command(f"ac lin 1 {hz} {hz}")
    if any("Transient op" in line for line in lines):
        raise BenchError("an AC point ran on a failed operating point")


def set_dc(session, source, value):
    session.command(f"alter {source} dc={value}")


def set_ac(session, source, magnitude):
    session.command(f"alter {source} acmag={magnitude}")


def set_option(session, text):
    session.command(f"option {text}")


def op(session):
    """A Newton operating point. When Newton, gmin stepping and source stepping all fail,
    ngspice falls back on its transient op, which is no DC solution: at ss_cold it left the
    cascode bias 0.7 V off its DC level. The decks start Newton from the channel's own point
    (channel_start), so a fallback is an error."""
    lines = session.command("op")
    if any("Transient op" in line for line in lines):
        raise BenchError("an operating point failed (ngspice fell back on its transient op)")


CORE_NODE = re.compile(r"^xchan\.(xcore\.[a-z0-9_]+|ib)$", re.IGNORECASE)


NODE_LEVEL = re.compile(r"^([a-z][a-z0-9_.]*) = (\S+)$", re.IGNORECASE)


def printed_levels(lines):
    """Every "name = value" line of `print all`; branch currents and device-internal nodes
    (names with #) are left out."""
    levels = {}
    for line in lines:
        match = NODE_LEVEL.match(line.strip())
        if match:
            try:
                levels[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"garbled node voltage: {line.strip()!r}") from error
    return levels


def node_levels(lines):
    """Every node's level from `print all` after an op."""
    levels = printed_levels(lines)
    for pin in ("xp", "xn", "out", "vcm"):
        if pin not in levels:
            raise BenchError(f"the channel's operating point lacks {pin}")
    return levels


def channel_start(lines):
    """The channel's node voltages as names of the core deck, from `print all` after its op:
    every node inside the core, the bias input ib, and the two wells."""
    start = {}
    for name, value in printed_levels(lines).items():
        match = CORE_NODE.match(name)
        if match:
            start[match.group(1)] = value
        elif name.lower() in WELLS:
            start[name.lower()] = value
    missing = {"ib", "wellp", "welln"} - set(start)
    if missing or not any(name.startswith("xcore.") for name in start):
        raise BenchError(f"the channel's operating point lacks {sorted(missing) or 'the core'}")
    if not all(math.isfinite(value) for value in start.values()):
        raise BenchError("the channel's operating point is not finite")
    return start


def channel_runs(deck, log, vdd, temp):
    """DAC weights, bench-current input, vcm, f_H at every setting, and f_low and noise at the
    nominal one."""
    session = Ngspice(deck, log)
    found = {"dac": {}, "fh": {}}
    try:
        channel = Channel(session, vdd, temp)
        channel.set_bench_current(BENCH_A)
        channel.write_coarse(NOMINAL_COARSE)
        for code in DAC_CODES:
            channel.write_code(code)
            channel.solve_operating_point()
            found["dac"][code] = -session.value("i(v.xchan.vmeter_ib)")
        channel.write_code(NOMINAL_CODE)
        point = channel.solve_operating_point()
        found["ib_nominal"] = -session.value("i(v.xchan.vmeter_ib)")
        found["vibias"] = session.value("v(ibias)")
        found["vcm"] = point["vcm"]
        found["out_shift"] = point["out"] - point["vcm"]
        channel.set_bench_current(1.2 * BENCH_A)
        channel.solve_operating_point()
        found["vibias_high"] = session.value("v(ibias)")
        channel.set_bench_current(BENCH_A)

        channel.solve_operating_point()
        set_ac(session, "ven", 0)
        set_ac(session, "iprobe", 1)
        ac_point(session, 1e-3)
        found["r_vcm"] = session.value("real(v(vcm))")
        set_ac(session, "iprobe", 0)
        set_ac(session, "ven", 1)

        for coarse, code in SETTINGS:
            channel.write_coarse(coarse)
            channel.write_code(code)
            found["fh"][(coarse, code)] = channel.sweep_fh()
        channel.write_coarse(NOMINAL_COARSE)
        channel.write_code(NOMINAL_CODE)
        found["f_low"] = band_low(session, channel)
        found["noise_uvrms"] = channel.noise_uvrms(*NOISE_BAND)
    finally:
        session.close()
    return found


def band_low(session, channel):
    """The lower -3 dB corner of a sweep from 1 uHz, as the channel's ac bench sweeps."""
    channel.solve_operating_point()
    channel.analyse("ac dec 20 1u 10k")
    rows = parse_table(session.command("print vdb(out)"), 2)
    return fit.band_corners([row[0] for row in rows], [row[1] for row in rows], 20.0)[1]


def switch_plates(netlist):
    """Bottom-plate nets of the switched CL units: drains of the nfets gated by c0 and c1."""
    plates = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and "nfet_01v8" in fields[5] \
                and fields[2] in ("c0", "c1"):
            plates.setdefault(fields[2], []).append(fields[1])
    if len(plates.get("c0", [])) != 1 or len(plates.get("c1", [])) != 2:
        raise BenchError(f"cannot find the three CL switches in the extracted core: {plates}")
    return plates["c0"] + plates["c1"]


def core_runs(deck, log, vdd, temp, plates, pins):
    vcm = 0.45 * vdd
    w = 2 * math.pi * CAP_HZ
    session = Ngspice(deck, log)
    found = {}
    try:
        set_option(session, f"temp={temp}")

        # The feedback pseudoresistor's conductance where it rests in the channel. Its well
        # leaks to the substrate through both halves, and xn has no other path, so in the
        # channel it rests tens of millivolts off 0 V (-75 mV at ss_cold), where it conducts
        # well below its slope at 0 V. The pins are held at the channel's own levels, where the
        # held well sits at its own DC level too, and each branch at the well is read from a
        # 1 uHz AC point, because a DC step's currents lie near abstol at the cold corners.
        for source, pin in (("vxp", "xp"), ("vxn", "xn"), ("vout", "out"), ("vcmsrc", "vcm")):
            set_dc(session, source, pins[pin])
        op(session)
        branches = []
        for source in ("vout", "vxn", "vwelln"):
            set_ac(session, source, 1)
            ac_point(session, 1e-6)
            branches.append(abs(session.value("real(i(vwelln))")))
            set_ac(session, source, 0)
        found["g_rest"] = series_conductance(*branches)
        found["rest"] = pins["xn"] - pins["out"]
        for source in ("vxp", "vxn", "vout", "vcmsrc"):
            set_dc(session, source, vcm)

        # Gm at the DAC's two ends and at the nominal code
        for label, current in (("i1", ideal_dac(0)), ("i2", ideal_dac(15)), ("nominal", ideal_dac(NOMINAL_CODE))):
            set_dc(session, "iib", current)
            op(session)
            set_ac(session, "vxp", 1)
            ac_point(session, 1.0)
            found[f"gm_{label}"] = session.value("real(i(vout))")
            found[f"current_{label}"] = current
            set_ac(session, "vxp", 0)

        # output conductance, A0 follows with the pseudoresistor's share taken off
        op(session)
        set_ac(session, "vout", 1)
        ac_point(session, 0.1)
        found["g_out"] = -session.value("real(i(vout))")

        # capacitances at out: Cf into xn, the total at each coarse setting, off plates at c = 0
        ac_point(session, CAP_HZ)
        found["cf"] = session.value("imag(i(vxn))") / w
        c_out = {}
        for coarse in range(4):
            set_dc(session, "vc0", vdd if coarse & 1 else 0)
            set_dc(session, "vc1", vdd if coarse & 2 else 0)
            op(session)
            ac_point(session, CAP_HZ)
            c_out[coarse] = -session.value("imag(i(vout))") / w
            # each plate's voltage over out's: open (c = 0) it is Cu over Cu, Cp and the open
            # switch's conductance; closed (c = 3) it is j w Cu R_on
            ratios = [(session.value(f"real(v(xcore.{plate}))"), session.value(f"imag(v(xcore.{plate}))"))
                      for plate in plates]
            if coarse == 0:
                found["plate_ratio"] = [math.hypot(*ratio) for ratio in ratios]
                found["plate_open"] = ratios
            if coarse == 3:
                found["plate_closed"] = [math.hypot(*ratio) for ratio in ratios]
        found["c_out"] = c_out
        set_dc(session, "vc0", vdd)
        set_dc(session, "vc1", 0.0)
        set_ac(session, "vout", 0)

        # capacitance at xn with the OTA biased, and Cin from inn
        op(session)
        set_ac(session, "vxn", 1)
        ac_point(session, CAP_HZ)
        found["c_xn"] = -session.value("imag(i(vxn))") / w
        found["cin"] = session.value("imag(i(vinn))") / w
        set_ac(session, "vxn", 0)

        # short-circuit current at a large vid, out at vcm
        set_dc(session, "vxp", vcm + LARGE_VID)
        op(session)
        found["isc_high"] = session.value("i(vout)")
        set_dc(session, "vxp", vcm - LARGE_VID)
        op(session)
        found["isc_low"] = session.value("i(vout)")

        # swing: the OTA's own output current along out, the pseudoresistor's current into xn added back
        swing = {}
        for side, vid, start, stop in (("hi", LARGE_VID, vcm, vdd), ("lo", -LARGE_VID, vcm, 0.0)):
            set_dc(session, "vxp", vcm + vid)
            direction = 1 if vid > 0 else -1
            coarse = [vcm + direction * 0.05 * k for k in range(int(abs(stop - start) / 0.05) + 1)]
            currents = {}
            for level in coarse:
                currents[level] = output_current(session, level)
            edge = vcm + direction * fit.swing_edge(list(currents), list(currents.values()), vcm)
            for level in (edge - 0.02, edge - 0.01, edge, edge + 0.01, edge + 0.02):
                if 0 <= level <= vdd:
                    currents[level] = output_current(session, level)
            swing[side] = (list(currents), list(currents.values()))
        found["swing"] = swing
        set_dc(session, "vxp", vcm)
        set_dc(session, "vout", vcm)

        # settle switch closed
        set_dc(session, "vsettle", vdd)
        settle = []
        for volt in (-0.01, 0.01):
            set_dc(session, "vout", vcm - volt)
            op(session)
            settle.append(-session.value("i(vxn)"))
        found["g_settle_total"] = (settle[1] - settle[0]) / 0.02
        set_dc(session, "vsettle", 0.0)
        set_dc(session, "vout", vcm)
    finally:
        session.close()
    return found


def output_current(session, level):
    """The OTA's own output current with out held at level: what vout takes, and what the
    pseudoresistor carries on into xn."""
    set_dc(session, "vout", level)
    op(session)
    return session.value("i(vout)+i(vxn)")


def pseudo_deck(workdir, header, netlist, vdd):
    """The feedback pseudoresistor: a held at vcm as xn is, b moved as out is, switch open.

    The extracted core is flat, so the pair is the drawn cell's schematic, whose devices are
    sized to what Magic extracts (DC alone is measured here), with its well's junction.
    """
    vcm = 0.45 * vdd
    deck = workdir / "model_pseudo.sp"
    deck.write_text("\n".join([
        "EMBER-SCALP model bench, pseudoresistor I-V",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuit/ember_pseudo.spice'}",
        ".options abstol=1e-18 sparse itl1=1000 gminsteps=100",
        f"vsupply vdd 0 dc {vdd}",
        f"voff off 0 dc {vdd}",
        f"vcmsrc c 0 dc {vcm}",
        f"va a 0 dc {vcm}",
        f"vb b 0 dc {vcm} ac 0",
        "xpseudo a b well off 0 ember_pseudo",
        "xwells well c 0 ember_wells",
        f".nodeset v(well)={vcm}",
        ".end", ""]))
    return deck


def pseudo_runs(deck, log, vdd, temp):
    """The I-V, swept out from 0 V to each side by a DC sweep in 10 mV steps, so that every
    point starts from its converged neighbour. Single ops far from 0 V start from nothing, and
    at -0.45 V at tt, 1.98 V, 0 C one found no point by Newton, gmin or source stepping."""
    vcm = 0.45 * vdd
    session = Ngspice(deck, log)
    found = {}
    try:
        set_option(session, f"temp={temp}")
        for sign in (1, -1):
            lines = session.command(f"dc vb {vcm} {vcm - sign * PSEUDO_STEPS[-1]:.6f} {-sign * PSEUDO_SWEEP_STEP}")
            if any("Transient op" in line for line in lines):
                raise BenchError("the pseudoresistor sweep ran on a failed operating point")
            for vb, current in parse_table(session.command("print i(va)"), 2):
                found[round(vcm - vb, 6)] = -current
    finally:
        session.close()
    missing = [volt for volt in PSEUDO_VOLTS if round(volt, 6) not in found]
    if missing:
        raise BenchError(f"the pseudoresistor sweep lacks {missing} V")
    return list(PSEUDO_VOLTS), [found[round(volt, 6)] for volt in PSEUDO_VOLTS]


def noise_runs(deck, log, temp):
    """The OTA's input-referred noise on the core deck, with every pin held: out's noise current
    over its Gm from xp. A first deck closed the OTA in unity feedback through an inductor, and at
    ss_cold its op had no Newton solution with any solver and its transient op latched out at
    15 mV; with out held the loop cannot latch."""
    session = Ngspice(deck, log)
    try:
        set_option(session, f"temp={temp}")
        set_ac(session, "vxp", 1)
        op(session)
        lines = session.command("noise v(sense) vxp dec 5 1 1000")
        if any("Transient op" in line for line in lines):
            raise BenchError("noise ran on a failed operating point")
        rows = parse_table(session.command("print noise1.inoise_spectrum"), 2)
    finally:
        session.close()
    return [row[0] for row in rows], [row[1] for row in rows]


# Parameters

def parameters(chan, core, noise, vdd, temp):
    ut = fit.thermal_voltage(temp)
    params = {}

    # bench-current input and DAC
    params["ib_ref"] = BENCH_A
    params["ib_vref"] = chan["vibias"]
    slope = (chan["vibias_high"] - chan["vibias"]) / math.log(1.2)
    if not slope > 0:
        raise BenchError(f"V(ibias) does not rise with the bench current ({slope:.3g} V)")
    params["ib_slope"] = slope
    dac = {code: current / BENCH_A for code, current in chan["dac"].items()}
    params["w0"] = dac[0]
    for bit in range(4):
        params[f"w{bit + 1}"] = dac[1 << bit] - dac[0]
    if min(params[f"w{k}"] for k in range(5)) <= 0:
        raise BenchError(f"a DAC weight is not positive: {dac}")

    # OTA
    for label, index in (("i1", 1), ("i2", 2)):
        params[f"gm_i{index}"] = core[f"current_{label}"]
        params[f"gm_per_i{index}"] = fit.gm_per_current(core[f"gm_{label}"], core[f"current_{label}"])
    gm_nominal = core["gm_nominal"]
    i_max = fit.short_circuit_current(core["isc_high"], core["isc_low"])
    params["imax_ratio"] = i_max / core["current_nominal"]

    # pseudoresistor: the shape of its I-V with the offset at 0 V (the well's leakage) taken
    # off, and its conductance at 0 V held to the one where it rests in the channel
    volts, amps = core["pseudo"]
    offset = amps[volts.index(0.0)]
    if not core["g_rest"] > 0:
        raise BenchError(f"the pseudoresistor's conductance at rest is not positive ({core['g_rest']:.3g} S)")
    pseudo = fit.fit_pseudo(volts, [a - offset for a in amps], temp, core["g_rest"])
    params["pr_if"], params["pr_nf"] = pseudo["i_f"], pseudo["n_f"]
    params["pr_ir"], params["pr_nr"] = pseudo["i_r"], pseudo["n_r"]
    g_pseudo = 1 / fit.pseudo_resistance(pseudo["i_f"], pseudo["n_f"], pseudo["i_r"], pseudo["n_r"], ut)
    g_ota = core["g_out"] - g_pseudo
    if not g_ota > 0:
        raise BenchError(f"output conductance {core['g_out']:.3g} S is not above the pseudoresistor's")
    params["a0"] = gm_nominal / g_ota

    vcm = 0.45 * vdd
    hi_volts, hi_amps = core["swing"]["hi"]
    lo_volts, lo_amps = core["swing"]["lo"]
    params["swing_hi"] = fit.swing_edge(hi_volts, hi_amps, vcm)
    params["swing_lo"] = fit.swing_edge(lo_volts, lo_amps, vcm)

    # capacitors
    cf = core["cf"]
    cin = core["cin"]
    cp = core["c_xn"] - cin - cf
    if not (cf > 0 and cin > 0 and cp > 0):
        raise BenchError(f"capacitances out of order: Cin {cin:.4g}, Cf {cf:.4g}, Cp {cp:.4g} F")
    params["cin"], params["cf"], params["cp"] = cin, cf, cp
    c_out = core["c_out"]
    step = (c_out[3] - c_out[0]) / 3
    ratios = core["plate_ratio"]
    if not all(0 < r < 1 for r in ratios):
        raise BenchError(f"off plates out of range: {ratios}")
    c_unit = 3 * step / sum(ratios)
    c_off = c_unit * (1 - sum(ratios) / 3)
    params["cl_unit"] = c_unit
    params["cl_plate"] = c_off * c_unit / (c_unit - c_off)
    params["cl_fixed"] = c_out[0] - cf - 3 * c_off
    for coarse in (1, 2):
        predicted = params["cl_fixed"] + coarse * c_unit + (3 - coarse) * c_off + cf
        if abs(predicted / c_out[coarse] - 1) > 0.005:
            raise BenchError(f"CL at c = {coarse} is off the straight line: {c_out}")
    params["r_switch"], params["g_open"] = fit.switch_conductances(core["plate_closed"], core["plate_open"],
                                                                  c_unit, 2 * math.pi * CAP_HZ)

    # settle switch, reference, noise
    g_on = core["g_settle_total"] - g_pseudo
    if not g_on > 0:
        raise BenchError("the settle switch does not close")
    params["r_settle"] = 1 / g_on
    params["vcm_ratio"] = chan["vcm"] / vdd
    if not chan["r_vcm"] > 0:
        raise BenchError("vcm's output resistance is not positive")
    params["r_vcm"] = chan["r_vcm"]
    noise_fit = fit.fit_noise(*noise)
    params["noise_white"] = noise_fit["white"]
    params["noise_gm"] = gm_nominal
    params["noise_flicker"] = noise_fit["flicker"]

    extra = {"pseudo_worst_rel": pseudo["worst_rel"], "pseudo_offset_a": offset, "pseudo_rest_v": core["rest"],
             "r_pseudo_ohm": 1 / g_pseudo, "noise_worst_rel": noise_fit["worst_rel"],
             "gm_nominal": gm_nominal, "i_max": i_max, "c_out": c_out, "plate_ratio": ratios}
    return params, extra


# Model runs

def model_ac_runs(deck, log, vdd, temp):
    session = Ngspice(deck, log)
    found = {"fh": {}}
    try:
        channel = Channel(session, vdd, temp)
        channel.set_bench_current(BENCH_A)
        for coarse, code in SETTINGS:
            channel.write_coarse(coarse)
            channel.write_code(code)
            found["fh"][(coarse, code)] = channel.sweep_fh()
        channel.write_coarse(NOMINAL_COARSE)
        channel.write_code(NOMINAL_CODE)
        point = channel.solve_operating_point()
        found["out_shift"] = point["out"] - point["vcm"]
        channel.analyse("ac dec 20 1u 10k")
        rows = parse_table(session.command("print vdb(out)"), 2)
        found["gain_db"], found["f_low"], found["f_high"] = fit.band_corners(
            [row[0] for row in rows], [row[1] for row in rows], 20.0)
        found["noise_uvrms"] = channel.noise_uvrms(*NOISE_BAND)
    finally:
        session.close()
    return found


def tran_sources(vpp=TONE_VPP):
    """Step on inp through its electrode, settle for 1 ms after it, then the tone."""
    settle_off = STEP_AT + SETTLE_FOR
    return "\n".join([
        "vsupply vdd 0 dc {vdd}",
        f"vsettle settled 0 dc 0 pwl(0 0 {STEP_AT:.9g} 0 {STEP_AT + 1e-6:.9g} {{vdd}} {settle_off:.9g} {{vdd}} "
        f"{settle_off + 1e-6:.9g} 0)",
        f"vstep ep ept dc 0 pwl(0 0 {STEP_AT:.9g} 0 {STEP_AT + 1e-6:.9g} {STEP_V:.9g})",
        f"vtone ept 0 dc {{0.45*vdd}} sin({{0.45*vdd}} {vpp / 2} {TONE_HZ} {TONE_AT})",
        "ven en 0 dc {0.45*vdd}", ""])


STEP_COARSE_AT = 5e-3
STEP_COARSE_FOR = 15e-3


def step_sources(vdd):
    """Code 5 with the coarse setting stepped from 1 to 0 (c0 falling) at STEP_COARSE_AT."""
    edge = STEP_COARSE_AT
    return "\n".join([
        "* supply, bench current and pins; c0 steps the coarse setting from 1 to 0",
        f"vsupply vdd 0 dc {vdd}",
        f"ibench vdd ibias dc {BENCH_A}",
        f"vt0 t0 0 dc {vdd}", "vt1 t1 0 dc 0", f"vt2 t2 0 dc {vdd}", "vt3 t3 0 dc 0",
        f"vc0 c0 0 dc {vdd} pwl(0 {vdd} {edge:.9g} {vdd} {edge + 1e-6:.9g} 0)",
        "vc1 c1 0 dc 0", "vsettle settle 0 dc 0",
        f"vep ep 0 dc {0.45 * vdd}", f"ven en 0 dc {0.45 * vdd}",
        "rep ep inp 10k", "ren en inn 10k",
        "xchan vdd 0 inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm xp xn wellp welln ember_chan",
        "cload out 0 1p",
        ".options abstol=1e-17 itl1=1000",
        f".nodeset v(xp)={0.45 * vdd} v(xn)={0.45 * vdd} v(out)={0.45 * vdd} v(vcm)={0.45 * vdd}", ""])


def step_deck(workdir, osdi, params, vdd, temp):
    deck = workdir / "model_step.sp"
    deck.write_text("\n".join([
        "EMBER-SCALP model bench, a step of the coarse setting",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".temp {temp}",
        model_wrapper(params),
        step_sources(vdd),
        ".end", ""]))
    return deck


def coarse_step(deck, log):
    """How far out moves on a step of the coarse setting: its largest excursion from the level
    before the step, in the 15 ms after it."""
    session = Ngspice(deck, log)
    try:
        op(session)
        before = session.value("v(out)")
        lines = session.command(f"tran 10u {STEP_COARSE_AT + STEP_COARSE_FOR:.9g} 0 10u")
        if any("Transient op" in line for line in lines):
            raise BenchError("the coarse step ran on a failed operating point")
        low = session.value("vecmin(v(out))")
        high = session.value("vecmax(v(out))")
    finally:
        session.close()
    return max(abs(low - before), abs(high - before))


def read_record(path):
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except (ValueError, IndexError) as error:
            raise BenchError(f"garbled record line in {path}: {line!r}") from error
    if len(times) < 2:
        raise BenchError(f"empty record {path}")
    return times, values


def record_time_constant(params, temp):
    """The slowest time constant of the output's mean: Cf against the pseudoresistor at rest."""
    ut = fit.thermal_voltage(temp)
    return fit.pseudo_resistance(params["pr_if"], params["pr_nf"], params["pr_ir"], params["pr_nr"], ut) \
        * params["cf"]


def tone_record(deck, log, workdir, tau):
    """THD of the tone once the output's mean has stopped moving, and the mean's shift.

    The record runs RECORD_TAUS time constants tau of the output's mean (at least
    RECORD_START_S), and triples until the mean has stopped moving (fit.settled_block) in the
    window kept at its end, up to RECORD_MAX_S. Only that window, WINDOW_CYCLES whole cycles,
    is saved: at ss_cold tau is near 1000 s, and a whole record at 200 points a cycle would be
    tens of millions of points. The shift is taken from the output's level at the operating
    point before the step.
    """
    period = 1 / TONE_HZ
    # at least the window and the cycle before it after the tone starts (ss_hot: tau 0.66 s)
    length = max(RECORD_START_S, RECORD_TAUS * tau, (WINDOW_CYCLES + 2) * period)
    session = Ngspice(deck, log)
    try:
        lines = session.command("op")
        if any("Transient op" in line for line in lines):
            raise BenchError("the tone record's operating point failed")
        before = session.value("v(out)")
        while True:
            cycles = int(round(min(length, RECORD_MAX_S) / period))
            stop = TONE_AT + cycles * period
            # ngspice keeps its first point just after tstart, so one cycle more is saved, and
            # the run goes two steps past the window, since wrdata's times carry 11 digits
            # (0.1 us at 10,000 s) and the window's end must lie inside the record
            step = period / POINTS_PER_CYCLE
            lines = session.command(f"tran {step} {stop + 2 * step:.9g} "
                                    f"{stop - (WINDOW_CYCLES + 1) * period:.9g} {step}")
            if any("Transient op" in line for line in lines):
                raise BenchError("the tone record ran on a failed operating point")
            record = workdir / "tone.txt"
            session.command(f"wrdata {record} v(out)")
            times, values = read_record(record)
            start = stop - WINDOW_CYCLES * period
            if times[0] > start:
                raise BenchError(f"the tone record starts at {times[0]:.6g} s, after its window")
            means = fit.cycle_means(times, values, start, period, 20)
            settled = fit.settled_block(means, MEAN_BLOCK, MEAN_BOUND_V, MEAN_COUNT)
            if settled is not None and settled + THD_CYCLES <= len(means):
                first = start + settled * period
                samples = fit.resample(times, values, first, period, 256, THD_CYCLES)
                return {"thd_pct": fit.thd_pct(samples, THD_CYCLES),
                        "shift_mv": 1e3 * (sum(samples) / len(samples) - before),
                        "settled_s": first, "record_s": stop}
            if length >= RECORD_MAX_S:
                raise BenchError(f"the output's mean still moves after {stop:.1f} s")
            session.command("destroy all")
            length *= 3
    finally:
        session.close()


# Bench

def corner_conditions():
    return float(os.environ.get("SIGNOFF_VDD", 1.8)), float(os.environ.get("SIGNOFF_TEMP", 27.0))


def transistor_side(workdir, vdd, temp):
    header, netlist = signoff_files()
    plates = switch_plates(netlist)
    lines = channel_point(channel_deck(workdir, header, netlist, name="model_start.sp"), workdir / "model_start.log",
                          vdd, temp)
    levels = node_levels(lines)
    nodes = channel_start(lines)
    pins = {pin: levels[pin] for pin in ("xp", "xn", "out", "vcm")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        chan_job = pool.submit(channel_runs, channel_deck(workdir, header, netlist, levels),
                               workdir / "model_chan.log", vdd, temp)

        def blocks():
            core = core_runs(core_deck(workdir, header, netlist, vdd, nodes), workdir / "model_core.log",
                             vdd, temp, plates, pins)
            core["pseudo"] = pseudo_runs(pseudo_deck(workdir, header, netlist, vdd), workdir / "model_pseudo.log",
                                         vdd, temp)
            noise = noise_runs(noise_deck(workdir, header, netlist, vdd, nodes), workdir / "model_noise.log", temp)
            return core, noise
        block_job = pool.submit(blocks)
        chan = chan_job.result()
        core, noise = block_job.result()
    return chan, core, noise


def print_parameters(params, extra):
    for name, value in params.items():
        print(f"model parameter {name}: {value:.6g}")
    print(f"pseudoresistor fit: worst {100 * extra['pseudo_worst_rel']:.1f} % off, offset at 0 V "
          f"{extra['pseudo_offset_a'] * 1e15:.2f} fA; in the channel it rests at {extra['pseudo_rest_v'] * 1e3:.1f} mV "
          f"with R {extra['r_pseudo_ohm'] / 1e12:.3g} Tohm")
    print(f"noise fit: worst {100 * extra['noise_worst_rel']:.1f} % off")


def run(workdir, thd=True):
    vdd, temp = corner_conditions()
    osdi = compile_model(workdir)
    chan, core, noise = transistor_side(workdir, vdd, temp)
    params, extra = parameters(chan, core, noise, vdd, temp)
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    print_parameters(params, extra)

    model = model_ac_runs(model_deck(workdir, osdi, params, vdd, temp), workdir / "model_ac.log", vdd, temp)
    for coarse, code in SETTINGS:
        print(f"fh_model_c{coarse}_code{code}_hz = {model['fh'][(coarse, code)]:.3f}")
        print(f"fh_chan_c{coarse}_code{code}_hz = {chan['fh'][(coarse, code)]:.3f}")
    error, (coarse, code) = fit.worst_difference_pct(model["fh"], chan["fh"])
    print(f"worst f_H difference at c {coarse} code {code}: {error:+.2f} %")
    print(f"fh_err_pct = {abs(error):.3f}")
    model_codes = {code: fh for (c, code), fh in model["fh"].items() if c == NOMINAL_COARSE}
    chan_codes = {code: fh for (c, code), fh in chan["fh"].items() if c == NOMINAL_COARSE}
    print(f"fh_span = {fit.span(model_codes):.4f}")
    print(f"chan_fh_span = {fit.span(chan_codes):.4f}")
    print(f"gain_db = {model['gain_db']:.3f}")
    print(f"f_low_hz = {model['f_low']:.5g}")
    print(f"chan_f_low_hz = {chan['f_low']:.5g}")
    f_low_error = fit.relative_pct(model["f_low"], chan["f_low"])
    print(f"model f_low against the transistors': {f_low_error:+.2f} %")
    print(f"f_low_err_pct = {abs(f_low_error):.3f}")
    print(f"f_high_hz = {model['f_high']:.3f}")
    print(f"noise_uvrms = {model['noise_uvrms']:.4f}")
    print(f"chan_noise_uvrms = {chan['noise_uvrms']:.4f}")
    step = coarse_step(step_deck(workdir, osdi, params, vdd, temp), workdir / "model_step.log")
    print(f"coarse_step_mv = {1e3 * step:.4f}")
    print(f"out_shift_mv = {1e3 * model['out_shift']:.3f}")
    print(f"chan_out_shift_mv = {1e3 * chan['out_shift']:.3f}")
    sys.stdout.flush()

    if thd:
        tran = model_deck(workdir, osdi, params, vdd, temp, "model_tran.sp", tran_sources())
        tau = record_time_constant(params, temp)
        tone = tone_record(tran, workdir / "model_tran.log", workdir, tau)
        print(f"tone record {tone['record_s']:.1f} s for a time constant of {tau:.1f} s, "
              f"mean settled by {tone['settled_s']:.2f} s")
        print(f"thd_pct = {tone['thd_pct']:.4f}")
        print(f"thd_dc_shift_mv = {tone['shift_mv']:.3f}")
    return params


DEFAULTS_HEADER = """\
// Generated by `make model-defaults` (model/bench.py --write-defaults) from the model_params.json
// of a model bench run at tt on the extracted core: {source}
// Do not edit: rerun the make target.
"""


def defaults_text(params, source):
    """The model's default parameters as the `define lines that model/ember_chan.va reads."""
    wanted = set(re.findall(r"`(EMBER_[A-Z0-9_]+)", (ROOT / "model/ember_chan.va").read_text()))
    given = {f"EMBER_{name.upper()}": value for name, value in params.items()}
    if set(given) != wanted:
        raise BenchError(f"parameters do not match the model: missing {sorted(wanted - set(given))}, "
                         f"extra {sorted(set(given) - wanted)}")
    lines = [DEFAULTS_HEADER.format(source=source).rstrip("\n")]
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"parameter {name} is not a finite number: {value!r}")
        lines.append(f"`define EMBER_{name.upper()} {value:.6g}")
    return "\n".join(lines) + "\n"


def write_defaults(params_json, out):
    path = Path(params_json)
    try:
        params = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not isinstance(params, dict):
        raise BenchError(f"{path} holds no parameter table")
    Path(out).write_text(defaults_text(params, "signoff sim signoff/ember.toml model --corner tt"))
    print(f"wrote {out} from {path}")


def main(argv=()):
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-thd", action="store_true")
    parser.add_argument("--write-defaults", metavar="OUT",
                        help="write the model's defaults from --params, and run nothing")
    parser.add_argument("--params", metavar="JSON", help="a model bench run's model_params.json")
    args = parser.parse_args(argv)
    if args.write_defaults:
        if not args.params:
            parser.error("--write-defaults needs --params")
        try:
            write_defaults(args.params, args.write_defaults)
        except BenchError as error:
            print(f"error: model: {error}")
            return 1
        return 0
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        run(workdir, thd=not args.no_thd)
    except (BenchError, TrimError, fit.FitError) as error:
        print(f"error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
