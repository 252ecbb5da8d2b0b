#!/usr/bin/env python3
"""The trim bench: production trim, the held upper corner over supply and temperature, and noise.

With --held-temps and --held-vdds the held sweep takes other points and prints one figure a
point (fh_held_t<temp>_v<mV>_hz); --currents picks the bench currents and --no-noise drops noise.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ember_trim import Channel, Ngspice, TrimError, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_BENCH_A = 50e-9
MULTIPLIERS = {"0p7": 0.7, "1p0": 1.0, "1p3": 1.3}
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
HELD_TEMPS = (0.0, 27.0, 70.0)
HELD_VDDS = (1.62, 1.8, 1.98)

SOURCES = """
* tester sources; bench/chan_fixture.spice holds the rest
vsupply vdd 0 dc {vdd}
vsettle settled 0 dc 0
vep ep 0 dc {0.45*vdd}
ven en 0 dc {0.45*vdd} ac 1
"""


def top_without_includes():
    """ember_chan alone: signoff's netlist already carries the leaves."""
    lines = (ROOT / "circuit/ember_chan.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def write_deck(workdir):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise TrimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TrimError(f"missing {path}")
    deck = workdir / "trim.sp"
    deck.write_text("\n".join([
        "EMBER-SCALP trim bench",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        top_without_includes(),
        f".include {ROOT / 'bench/chan_fixture.spice'}",
        SOURCES,
        ".end",
        "",
    ]))
    return deck


def run(workdir, currents=tuple(MULTIPLIERS), held_temps=HELD_TEMPS, held_vdds=HELD_VDDS,
        named_points=False, noise=True):
    corner_vdd = float(os.environ.get("SIGNOFF_VDD", TRIM_VDD))
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
    session = Ngspice(write_deck(workdir), workdir / "trim.log")
    try:
        channel = Channel(session, TRIM_VDD, TRIM_TEMP)
        codes = {}
        for label in currents:
            multiplier = MULTIPLIERS[label]
            channel.set_conditions(TRIM_VDD, TRIM_TEMP)
            coarse, code, fh = trim(channel, multiplier * NOMINAL_BENCH_A, log=print)
            codes[label] = (coarse, code)
            print(f"coarse_i{label} = {coarse}")
            print(f"code_i{label} = {code}")
            if code in (0, 15):
                print(f"warning: code {code} at the end of the range for {multiplier} x")
            print(f"fh_i{label}_hz = {fh:.3f}")
            sys.stdout.flush()

        nominal_coarse, nominal_code = codes["1p0"]
        channel.set_bench_current(NOMINAL_BENCH_A)
        channel.write_coarse(nominal_coarse)
        channel.write_code(nominal_code)
        for temp in held_temps:
            for vdd in held_vdds:
                channel.set_conditions(vdd, temp)
                fh = channel.sweep_fh()
                print(f"held at 1.0 x, c {nominal_coarse} code {nominal_code}, {temp:g} C, {vdd:g} V")
                if named_points:
                    print(f"fh_held_t{temp:g}_v{round(vdd * 1000)}_hz = {fh:.3f}")
                else:
                    print(f"fh_held_hz = {fh:.3f}")
                sys.stdout.flush()

        if not noise:
            return
        channel.set_conditions(corner_vdd, corner_temp)
        print(f"noise at {corner_temp:g} C, {corner_vdd:g} V, c {nominal_coarse} code {nominal_code}")
        print(f"noise_uvrms = {channel.noise_uvrms():.4f}")
    finally:
        session.close()


def numbers(text):
    return tuple(float(item) for item in text.split(","))


def main(argv=()):
    parser = argparse.ArgumentParser()
    parser.add_argument("--currents", default=",".join(MULTIPLIERS))
    parser.add_argument("--held-temps", type=numbers)
    parser.add_argument("--held-vdds", type=numbers)
    parser.add_argument("--no-noise", action="store_true")
    args = parser.parse_args(argv)
    currents = tuple(args.currents.split(","))
    if "1p0" not in currents or any(label not in MULTIPLIERS for label in currents):
        print(f"error: trim: --currents must name 1p0 and only {', '.join(MULTIPLIERS)}")
        return 1
    named = args.held_temps is not None or args.held_vdds is not None
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        run(workdir, currents, args.held_temps or HELD_TEMPS, args.held_vdds or HELD_VDDS, named,
            not args.no_noise)
    except TrimError as error:
        print(f"error: trim: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
