"""Trim and lobes of one mismatch sample"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import lobe_asymmetry
from .trim import MAGNITUDE_STEPS, TrimError, balance, code_bits, code_text, search_code

ROOT = Path(__file__).resolve().parents[1]
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
PEDESTAL_INPUT = 0.005
LOBE_INPUT = 0.1
R_OUT_NOMINAL = 1e3
RESULT_FIELDS = 4


class LobesError(Exception):
    """A sample whose simulation can't give its figures."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"error: {name} is not set; run this through signoff's command bench")
    return value


def fixture_text():
    """The macro fixture with the project root filled in."""
    text = (ROOT / "benches" / "macro_fixture.sp").read_text()
    return text.replace("$ROOT", str(ROOT))


def vcmo_route():
    """The vcmo route of signoff sim's --at vcmo_route=R, or None for the fixture's own 1 ohm."""
    text = os.environ.get("SIGNOFF_VCMO_ROUTE")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError as error:
        raise SystemExit(f"error: SIGNOFF_VCMO_ROUTE is {text!r}, not a resistance") from error
    if not math.isfinite(value) or value <= 0:
        raise SystemExit(f"error: SIGNOFF_VCMO_ROUTE is {text!r}, not a positive resistance")
    return value


def write_deck(folder, header, netlist, vcm, route=None):
    deck = [
        "* trim and lobes of one sample",
        f".include {header}",
        f".include {netlist}",
        fixture_text(),
    ]
    # Set the route after the fixture, whose default would otherwise win
    if route is not None:
        deck.append(f".param vcmo_route={route:.9g}")
    deck += [
        ".param pd_start=0 pd_end=0 pd_time=1u",
        ".param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0",
        f"Vsrc vsrc 0 {vcm}",
        "Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier",
        ".end",
    ]
    path = folder / "lobes_deck.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def parse_result(lines, label):
    """The outputs hwp, hwn and fw against vcmo, in volts, from a labelled result line."""
    found = None
    for line in lines:
        fields = line.split()
        if fields[:2] == ["result", label]:
            if found is not None:
                raise LobesError(f"two results for {label}")
            found = fields[2:]
    if found is None:
        raise LobesError(f"no result for {label}")
    if len(found) != RESULT_FIELDS:
        raise LobesError(f"garbled result for {label}: {' '.join(found)!r}")
    try:
        values = [float(value) for value in found]
    except ValueError as error:
        raise LobesError(f"garbled result for {label}: {' '.join(found)!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise LobesError(f"result for {label} is not finite: {' '.join(found)!r}")

    # Microvolts against vcmo; the last field is vcmo itself
    return tuple(1e-6 * value for value in values[:3])


class Session:
    """One ngspice process in pipe mode, so that the search can steer it."""

    def __init__(self, folder, deck):
        self.log = open(folder / "lobes_ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.batches = 0
        self.points = 0
        self.known = {}
        self.run([])

    def run(self, commands):
        """Send commands and return what ngspice printed for them."""
        self.batches += 1
        marker = f"batch_{self.batches}_done"
        try:
            for command in commands + [f"echo {marker}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise LobesError("ngspice stopped") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise LobesError(f"ngspice stopped; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        for line in lines:
            lowered = line.lower()
            if re.search(r"\berror\b", lowered) or "singular matrix" in lowered or "no such command" in lowered:
                raise LobesError(f"ngspice reported '{line.strip()}'")
        return lines

    def conditions(self, temperature, supply):
        """Set the temperature and supply for the analyses that follow."""
        self.temperature = temperature
        self.supply = supply
        self.run([f"option temp={temperature:g}", f"alter vdd dc = {supply:g}", f"alter vbench dc = {supply:g}"])

    def point(self, label, vin, correction):
        """Outputs against vcmo at one input and trim code."""
        # Reuse a point already solved, as at tt where the corner is the trim condition
        key = (self.temperature, self.supply, round(vin, 9), correction)
        if key in self.known:
            return self.known[key]
        self.points += 1
        commands = [f"alter vsrc dc = {vin:.6f}"]
        for bit, level in enumerate(code_bits(correction)):
            commands.append(f"alter vtrim{bit} dc = {level * self.supply:.4f}")
        # Drop the last plot first, so a failed op can't leave stale values
        commands += [
            "destroy all",
            "op",
            "let hp = 1e6 * (v(hwp) - v(vcmo))",
            "let hn = 1e6 * (v(hwn) - v(vcmo))",
            "let fo = 1e6 * (v(fw) - v(vcmo))",
            "let cmo = 1e6 * v(vcmo)",
            f'echo "result {label} $&hp $&hn $&fo $&cmo"',
        ]
        self.known[key] = parse_result(self.run(commands), label)
        return self.known[key]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def pedestals(session, vcm, tag):
    """Each half-wave output in its blocked half, code 00000."""
    positive = session.point(f"pedestal_positive_{tag}", vcm - PEDESTAL_INPUT, 0)[0]
    negative = session.point(f"pedestal_negative_{tag}", vcm + PEDESTAL_INPUT, 0)[1]
    return positive, negative


def trimmed_balance(session, vcm, correction, pedestal_positive, pedestal_negative, tag):
    hwp, hwn, _ = session.point(f"balance_{tag}_{correction:+d}", vcm, correction)
    return balance(hwp, hwn, 0.0, pedestal_positive, pedestal_negative)


def measure_sample(session, vcm, corner_temperature, corner_supply):
    """Trim at 27 C and 1.8 V, then hold the code at the corner."""
    figures = {}

    # Trim as at production test
    session.conditions(TRIM_TEMPERATURE, TRIM_SUPPLY)
    pedestal_positive, pedestal_negative = pedestals(session, vcm, "trim")

    def measure(correction):
        return trimmed_balance(session, vcm, correction, pedestal_positive, pedestal_negative, "trim")

    chosen, balances = search_code(measure)
    if 0 not in balances:
        balances[0] = measure(0)
    print(f"lobes: code {code_text(chosen)} ({chosen:+d} LSB) after {len(balances)} balances", flush=True)
    figures["trim_correction_lsb"] = chosen
    figures["trim_at_limit"] = int(abs(chosen) == MAGNITUDE_STEPS and chosen * balances[chosen] < 0)
    figures["pedestal_positive_mv"] = 1e3 * pedestal_positive
    figures["pedestal_negative_mv"] = 1e3 * pedestal_negative
    figures["untrimmed_current_ua"] = 1e6 * balances[0] / R_OUT_NOMINAL
    figures["residual_current_ua"] = 1e6 * balances[chosen] / R_OUT_NOMINAL

    # Hold the code at the corner's temperature and supply
    session.conditions(corner_temperature, corner_supply)
    held_positive, held_negative = pedestals(session, vcm, "corner")
    hwp, hwn, zero = session.point("lobe_zero", vcm, chosen)
    held = balance(hwp, hwn, 0.0, held_positive, held_negative)
    positive = session.point("lobe_positive", vcm + LOBE_INPUT, chosen)[2]
    negative = session.point("lobe_negative", vcm - LOBE_INPUT, chosen)[2]
    untrimmed = session.point("untrimmed_zero", vcm, 0)[2]
    figures["held_residual_current_ua"] = 1e6 * held / R_OUT_NOMINAL
    figures["fw_offset_trimmed_mv"] = 1e3 * zero
    figures["untrimmed_fw_offset_mv"] = 1e3 * untrimmed
    figures["lobe_positive_mv"] = 1e3 * (positive - zero)
    figures["lobe_negative_mv"] = 1e3 * (negative - zero)
    figures["asymmetry_pct"] = lobe_asymmetry(positive, negative, zero)
    return figures


SUMMARY_FIGURES = [
    ("asymmetry_pct", "Lobe asymmetry at the held code", "%"),
    ("fw_offset_trimmed_mv", "Full-wave offset at the held code", "mV"),
    ("untrimmed_fw_offset_mv", "Full-wave offset at code 00000", "mV"),
    ("untrimmed_current_ua", "Input current at D before trim, 27 C and 1.8 V", "uA"),
    ("held_residual_current_ua", "Input current at D left at the held code", "uA"),
]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """The figures that one sample's run printed, by name."""
    if not path.is_file():
        raise LobesError(f"no log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise LobesError(f"garbled figure in {path}: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise LobesError(f"figure in {path} is not finite: {line.strip()!r}")
        if match.group(1) in figures:
            raise LobesError(f"{match.group(1)} is printed twice in {path}")
        figures[match.group(1)] = value
    return figures


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise LobesError("at least two samples are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def code_histogram(codes):
    """Count of samples at each correction from the least to the greatest used."""
    counts = {}
    for code in codes:
        if code != int(code) or abs(code) > MAGNITUDE_STEPS:
            raise LobesError(f"trim correction {code} is not a code")
        counts[int(code)] = counts.get(int(code), 0) + 1
    return {code: counts.get(code, 0) for code in range(min(counts), max(counts) + 1)}


def summary_text(samples, corner):
    """A markdown summary of many samples' figures at one corner."""
    names = [name for name, _, _ in SUMMARY_FIGURES] + ["trim_correction_lsb", "trim_at_limit"]
    for number, figures in enumerate(samples, 1):
        missing = [name for name in names if name not in figures]
        if missing:
            raise LobesError(f"sample {number} has no {', '.join(missing)}")

    lines = [f"# Lobes at {corner}, {len(samples)} samples, code held from 27 C and 1.8 V", ""]
    lines += ["| Figure | Unit | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |", "|---|---|---|---|---|---|"]
    for name, title, unit in SUMMARY_FIGURES:
        mean, sigma = statistics([figures[name] for figures in samples])
        lines.append(f"| {title} | {unit} | {mean:.4g} | {sigma:.4g} | {mean - 3 * sigma:.4g} | {mean + 3 * sigma:.4g} |")

    at_limit = sum(int(figures["trim_at_limit"]) for figures in samples)
    lines += ["", f"Samples beyond the trim range: {at_limit}.", ""]
    lines += ["| Correction (LSB) | Code | Samples |", "|---|---|---|"]
    for code, count in code_histogram([figures["trim_correction_lsb"] for figures in samples]).items():
        lines.append(f"| {code:+d} | {code_text(code)} | {count} |")
    return "\n".join(lines) + "\n"


def summarize(arguments):
    """python3 -m sansdiode.lobes summary RUN_FOLDER CORNER SAMPLES OUTPUT"""
    if len(arguments) != 4:
        raise SystemExit("usage: python3 -m sansdiode.lobes summary RUN_FOLDER CORNER SAMPLES OUTPUT")
    folder, corner, count, output = Path(arguments[0]), arguments[1], arguments[2], Path(arguments[3])
    if not count.isdigit() or int(count) < 2:
        raise SystemExit(f"error: SAMPLES must be a whole number of 2 or more, not {count!r}")
    count = int(count)
    print(f"lobes summary: reading {count} samples at {corner} from {folder}", flush=True)
    try:
        samples = [read_figures(folder / f"{corner}_sample_{number}" / "command.log") for number in range(1, count + 1)]
        text = summary_text(samples, corner)
    except LobesError as error:
        raise SystemExit(f"error: {error}") from error
    output.write_text(text)
    print(text, end="")
    print(f"lobes summary: written to {output}", flush=True)
    return 0


def main(arguments):
    if arguments[:1] == ["summary"]:
        return summarize(arguments[1:])
    if arguments:
        raise SystemExit("usage: python3 -m sansdiode.lobes [summary RUN_FOLDER CORNER SAMPLES OUTPUT]")
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner_supply = float(environment("SIGNOFF_VDD"))
    corner_temperature = float(environment("SIGNOFF_TEMP"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    route = vcmo_route()

    # Trim and measure in one session, so the sample keeps its mismatch draw
    print(f"lobes: trim at {TRIM_TEMPERATURE:g} C and {TRIM_SUPPLY:g} V, "
          f"then {corner_temperature:g} C and {corner_supply:g} V", flush=True)
    if route is not None:
        print(f"lobes: vcmo route {route:g} ohm", flush=True)
    session = Session(folder, write_deck(folder, header, netlist, vcm, route))
    try:
        figures = measure_sample(session, vcm, corner_temperature, corner_supply)
    except (LobesError, TrimError) as error:
        raise SystemExit(f"error: {error}") from error
    finally:
        session.close()
    print(f"lobes: {session.points} operating points", flush=True)

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # Leave the code for make trim-code
    chosen = figures["trim_correction_lsb"]
    lines = [
        "* Typical trim code, written by make trim-code (python3 -m sansdiode.lobes at tt, no mismatch)",
        f"* code {code_text(chosen)}, {chosen:+d} LSB",
        ".param " + " ".join(f"trim_t{bit}={level}" for bit, level in enumerate(code_bits(chosen))),
    ]
    (folder / "trim_code.sp").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
