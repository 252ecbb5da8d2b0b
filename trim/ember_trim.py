"""Production trim of the EMBER-SCALP upper corner, driving ngspice as the tester does."""
import math
import re
import subprocess
import time
from pathlib import Path

TONE_LOW_HZ = 20.0
TONE_HIGH_HZ = 150.0
TARGET_DROP_DB = 3.0
TARGET_HZ = 150.0
WINDOW_HZ = (142.5, 157.5)
CODES = range(16)
COARSE = range(4)
NOMINAL_COARSE = 1
SYNC = "@@ember-sync@@"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


# Output parsing

def parse_value(lines, name):
    """The number printed as `name = number`; anything else is an error."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")(?:,\s*" + NUMBER + r")?\s*$")
    found = [pattern.match(line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise TrimError(f"expected one value of {name!r} in ngspice output, found {len(found)}")
    value = float(found[0].group(1))
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite")
    return value


def parse_table(lines, columns):
    """Rows of a `print` table with an index column and `columns` numbers."""
    row = re.compile(r"^\s*\d+\s+" + r"\s+".join([f"({NUMBER})"] * columns) + r"\s*$")
    rows = []
    for line in lines:
        match = row.match(line)
        if match:
            rows.append(tuple(float(group) for group in match.groups()))
    if not rows:
        raise TrimError("no table rows in ngspice output")
    return rows


# Measurements

def corner_frequency(frequencies, gains_db, reference_db=None):
    """Upper -3 dB corner: the first fall of 3 dB below the low-frequency reference."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise TrimError("sweep has too few points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise TrimError("sweep frequencies do not rise")
    if reference_db is None:
        reference_db = gains_db[0]
    level = reference_db - 3.0
    if gains_db[0] <= level:
        raise TrimError("sweep starts below the -3 dB level")
    for index in range(1, len(frequencies)):
        if gains_db[index] <= level:
            f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            g0, g1 = gains_db[index - 1], gains_db[index]
            return 10 ** (f0 + (level - g0) * (f1 - f0) / (g1 - g0))
    raise TrimError("no upper -3 dB crossing inside the sweep")


def search_code(drop_at):
    """Binary search on the 150 Hz drop, then the neighbour closest to 3 dB.

    The drop falls as the code rises, because every code step adds bias current.
    Returns the code and the drops measured on the way.
    """
    drops = {}

    def drop(code):
        if code not in drops:
            drops[code] = drop_at(code)
        return drops[code]

    low, high = CODES[0], CODES[-1]
    if drop(low) < drop(high):
        raise TrimError("the 150 Hz drop rises with the code: wrong law or swapped pins")
    if drop(high) > TARGET_DROP_DB:
        return high, drops
    if drop(low) <= TARGET_DROP_DB:
        return low, drops
    while high - low > 1:
        middle = (low + high) // 2
        if drop(middle) <= TARGET_DROP_DB:
            high = middle
        else:
            low = middle
    best = min((low, high), key=lambda code: abs(drop(code) - TARGET_DROP_DB))
    return best, drops


def search_coarse(trim_at):
    """Fine search at the nominal CL setting, stepping the coarse setting off a range end.

    trim_at(coarse) runs the fine search with that many switched CL units and returns
    (code, f_H). Fewer units raise f_H, so a search that ends at code 15 below 150 Hz steps
    down and one that ends at code 0 above 150 Hz steps up. The setting closest to 150 Hz is
    kept. Returns the coarse setting, its code and f_H, and every result on the way.
    """
    results = {}
    coarse = NOMINAL_COARSE
    while coarse in COARSE and coarse not in results:
        code, fh = trim_at(coarse)
        results[coarse] = (code, fh)
        if code == CODES[-1] and fh < TARGET_HZ:
            coarse -= 1
        elif code == CODES[0] and fh > TARGET_HZ:
            coarse += 1
        else:
            break
    best = min(results, key=lambda setting: abs(results[setting][1] - TARGET_HZ))
    code, fh = results[best]
    if not WINDOW_HZ[0] <= fh <= WINDOW_HZ[1]:
        tried = ", ".join(f"c {setting} code {c}: {f:.1f} Hz" for setting, (c, f) in sorted(results.items()))
        raise TrimError(f"no setting left: the best is {fh:.1f} Hz, outside "
                        f"{WINDOW_HZ[0]}-{WINDOW_HZ[1]} Hz ({tried})")
    return best, code, fh, results


# Serial word

WORD_BITS = 6


def serial_word(coarse, code):
    """One channel's full code as the bits clocked into sdi, MSB (c1) first."""
    for name, value, values in (("coarse setting", coarse, COARSE), ("code", code, CODES)):
        if isinstance(value, bool) or not isinstance(value, int) or value not in values:
            raise TrimError(f"{name} {value!r} is outside {values.start}..{values.stop - 1}")
    word = coarse << 4 | code
    return [word >> position & 1 for position in reversed(range(WORD_BITS))]


def serial_chain(full_codes):
    """Bits for a daisy chain, given (coarse, code) for each channel from the tester's side on.

    The word sent first ends up in the channel farthest from the tester, so the last
    channel's word goes first. One edge with le high follows the 6 N bits.
    """
    full_codes = list(full_codes)
    if not full_codes:
        raise TrimError("no channel to write")
    bits = []
    for coarse, code in reversed(full_codes):
        bits.extend(serial_word(coarse, code))
    return bits


# Tester session

class Ngspice:
    """One interactive ngspice process, so one mismatch draw holds for its whole life."""

    def __init__(self, deck, log_path):
        self.log = open(log_path, "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=Path(deck).parent)
        except OSError as error:
            raise TrimError(f"cannot start ngspice: {error}") from error
        self.command("set num_threads=1")

    def command(self, text):
        self.log.write(f"> {text}\n")
        started = time.monotonic()
        try:
            self.process.stdin.write(f"{text}\necho {SYNC}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise TrimError(f"ngspice stopped before {text!r}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError(f"ngspice stopped during {text!r}")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == SYNC:
                self.log.write(f"# {time.monotonic() - started:.2f} s\n")
                break
            lines.append(line)
        for line in lines:
            lowered = line.lower()
            if lowered.startswith("error") or "no such command" in lowered or "singular matrix" in lowered \
                    or "timestep too small" in lowered:
                raise TrimError(f"ngspice: {line.strip()} (during {text!r})")
        return lines

    def value(self, expression):
        return parse_value(self.command(f"print {expression}"), expression)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.process.stdout.close()
        self.process.wait()
        self.log.close()


class Channel:
    """The bench around one ember_chan instance: sources that the tester sets."""

    def __init__(self, session, vdd=1.8, temp=27.0):
        self.session = session
        self.vdd = vdd
        self.temp = temp
        self.bench_current = None
        self.code = 0
        self.coarse = NOMINAL_COARSE
        self.set_conditions(vdd, temp)

    def set_conditions(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp
        self.session.command(f"option temp={temp}")
        self.session.command(f"alter vsupply dc={vdd}")
        for name in ("vep", "ven"):
            self.session.command(f"alter {name} dc={0.45 * vdd}")
        self.write_code(self.code)
        self.write_coarse(self.coarse)

    def set_bench_current(self, amperes):
        self.bench_current = amperes
        self.session.command(f"alter ibench dc={amperes}")

    def write_code(self, code):
        if code not in CODES:
            raise TrimError(f"code {code} out of range")
        self.code = code
        for bit in range(4):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vt{bit} dc={level}")

    def write_coarse(self, coarse):
        if coarse not in COARSE:
            raise TrimError(f"coarse setting {coarse} out of range")
        self.coarse = coarse
        for bit in range(2):
            level = self.vdd if (coarse >> bit) & 1 else 0.0
            self.session.command(f"alter vc{bit} dc={level}")

    def solve_operating_point(self):
        """Find the op, trying the other solver from a reset circuit after a failure.

        The floating nodes xp and xn hang on femtoampere currents, so the matrix is badly
        conditioned: at a few supply and temperature points Sparse 1.3 or KLU falls back to
        the transient op, or converges from a poor start to a point far off the loop's linear
        one. Both solvers agree wherever both converge from a reset. A reset keeps the
        mismatch draw.
        """
        problems = []
        for setup in [(), ("reset", "option klu"), ("reset", "option sparse")]:
            for command in setup:
                self.session.command(command)
                if command == "reset":
                    self.restore()
            if any("Transient op" in line for line in self.session.command("op")):
                problems.append("transient op")
                continue
            try:
                return self.linear_point()
            except TrimError as error:
                problems.append(str(error))
        raise TrimError(f"no operating point at {self.temp} C, {self.vdd} V, code {self.code}: "
                        + "; ".join(problems))

    def linear_point(self):
        """Stop when the loop is off its linear point (a failed op looks like one)."""
        xn = self.session.value("v(xn)")
        xp = self.session.value("v(xp)")
        out = self.session.value("v(out)")
        vcm = self.session.value("v(vcm)")
        # the same window as bench/measure/linear_check.ctl, with vcm at 0.45 of the supply set
        if (abs(vcm - 0.45 * self.vdd) > 20e-3 or abs(xn - xp) > 10e-3 or abs(out - vcm) > 0.1
                or abs(xp - vcm) > 0.1):
            raise TrimError(f"loop off its linear point: xn {xn:.4f} xp {xp:.4f} out {out:.4f} vcm {vcm:.4f} V")
        return {"xn": xn, "xp": xp, "out": out, "vcm": vcm}

    def restore(self):
        self.set_conditions(self.vdd, self.temp)
        if self.bench_current is not None:
            self.set_bench_current(self.bench_current)

    def check_operating_point(self):
        return self.solve_operating_point()

    def analyse(self, command):
        """An analysis whose own op fell back to the transient op has no valid result."""
        lines = self.session.command(command)
        if any("Transient op" in line for line in lines):
            raise TrimError(f"{command!r} ran on a failed operating point")
        return lines

    def drop_db(self, code):
        """Both tones in one run: lin 3 gives 20, 85 and 150 Hz."""
        self.write_code(code)
        self.check_operating_point()
        self.analyse(f"ac lin 3 {TONE_LOW_HZ} {TONE_HIGH_HZ}")
        rows = parse_table(self.session.command("print vdb(out)"), 2)
        if len(rows) != 3 or abs(rows[0][0] - TONE_LOW_HZ) > 1e-6 or abs(rows[2][0] - TONE_HIGH_HZ) > 1e-6:
            raise TrimError("the two-tone run did not give 20 and 150 Hz")
        return rows[0][1] - rows[2][1]

    def sweep_fh(self):
        self.check_operating_point()
        self.analyse(f"ac dec 40 {TONE_LOW_HZ} 3k")
        rows = parse_table(self.session.command("print vdb(out)"), 2)
        frequencies = [row[0] for row in rows]
        gains = [row[1] for row in rows]
        if abs(frequencies[0] - TONE_LOW_HZ) > 1e-6:
            raise TrimError("the sweep does not start at the 20 Hz reference")
        return corner_frequency(frequencies, gains, gains[0])

    def noise_uvrms(self, low_hz=0.5, high_hz=150.0):
        self.check_operating_point()
        # KLU gives wrong .noise results, so the noise run uses Sparse 1.3 whatever op needed.
        self.session.command("option sparse")
        self.analyse(f"noise v(out) ven dec 20 {low_hz} {high_hz}")
        # The integrated plot is the last one that noise makes, so it is the current plot.
        return self.session.value("inoise_total") * 1e6


def trim(channel, bench_current, log=None):
    """Find the full code (coarse, then fine) at the present conditions and write it to the pins.

    Returns the coarse setting, the fine code and f_H.
    """
    channel.set_bench_current(bench_current)

    def trim_at(coarse):
        channel.write_coarse(coarse)
        code, drops = search_code(channel.drop_db)
        channel.write_code(code)
        fh = channel.sweep_fh()
        if log:
            searched = " ".join(f"{c}:{d:.2f}" for c, d in sorted(drops.items()))
            log(f"search at c {coarse}: code (150 Hz drop in dB) {searched}; code {code} gives {fh:.2f} Hz")
        return code, fh

    coarse, code, fh, _ = search_coarse(trim_at)
    channel.write_coarse(coarse)
    channel.write_code(code)
    return coarse, code, fh
