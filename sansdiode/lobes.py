"""Trim search and lobe asymmetry of one sample, in one ngspice session

Run as `python3 -m sansdiode.lobes` in the project root, as the sign-off's
command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD. It leaves the chosen code as a .param include, trim_code.sp, in
the run folder, from which make trim-code takes the typical code.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import lobe_asymmetry
from .trim import all_corrections, balance, code_bits, code_text, pick_code

ROOT = Path(__file__).resolve().parents[1]
PEDESTAL_INPUT = 0.005
LOBE_INPUT = 0.1
R_OUT_NOMINAL = 1e3
RESULT = re.compile(r"^result (\S+) (\S+) (\S+) (\S+) (\S+)$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"error: {name} is not set; run this through signoff's command bench")
    return value


def fixture_text():
    """The macro fixture with the project root filled in."""
    text = (ROOT / "benches" / "macro_fixture.sp").read_text()
    return text.replace("$ROOT", str(ROOT))


def operating_point(label, vin, bits, vdd):
    lines = [f"alter vsrc dc = {vin:.6f}"]
    for bit, level in enumerate(bits):
        lines.append(f"alter vtrim{bit} dc = {level * vdd:.4f}")
    lines += [
        "op",
        "let hp = v(hwp)",
        "let hn = v(hwn)",
        "let fwv = v(fw)",
        "let cmo = v(vcmo)",
        f'echo "result {label} $&hp $&hn $&fwv $&cmo"',
    ]
    return lines


def write_deck(folder, header, netlist, vdd, vcm, plan):
    control = []
    for label, vin, bits in plan:
        control += operating_point(label, vin, bits, vdd)
    deck = [
        "* trim search and lobes of one sample",
        f".include {header}",
        f".include {netlist}",
        fixture_text(),
        ".param pd_start=0 pd_end=0 pd_time=1u",
        ".param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0",
        f"Vsrc vsrc 0 {vcm}",
        "Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    path = folder / "lobes_deck.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_deck(folder, deck):
    """Run ngspice and return its result lines by label."""
    completed = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True
    )
    (folder / "lobes_ngspice.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise SystemExit(f"error: ngspice exited {completed.returncode}; see {folder / 'lobes_ngspice.log'}")
    for line in (completed.stdout + completed.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "singular matrix" in line.lower():
            raise SystemExit(f"error: ngspice reported '{line.strip()}'")
    results = {}
    for line in completed.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            label = match.group(1)
            try:
                results[label] = tuple(float(value) for value in match.groups()[1:])
            except ValueError as error:
                raise SystemExit(f"error: unparsed result line '{line.strip()}'") from error
    return results


def simulate(folder, header, netlist, vdd, vcm, plan):
    print(f"lobes: {len(plan)} operating points in one ngspice session", flush=True)
    results = run_deck(folder, write_deck(folder, header, netlist, vdd, vcm, plan))
    missing = [label for label, _, _ in plan if label not in results]
    if missing:
        raise SystemExit(f"error: no result for {', '.join(missing)}")
    return results


def main(arguments):
    if arguments:
        raise SystemExit("usage: python3 -m sansdiode.lobes (no arguments; run through signoff)")
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))

    # Pedestals in the blocked halves, then the balance of every code at zero input
    zero_code = code_bits(0)
    plan = [
        ("pedestal_positive", vcm - PEDESTAL_INPUT, zero_code),
        ("pedestal_negative", vcm + PEDESTAL_INPUT, zero_code),
    ]
    plan += [(f"code_{correction}", vcm, code_bits(correction)) for correction in all_corrections()]
    results = simulate(folder, header, netlist, vdd, vcm, plan)

    pedestal_positive = results["pedestal_positive"][0] - results["pedestal_positive"][3]
    pedestal_negative = results["pedestal_negative"][1] - results["pedestal_negative"][3]
    balances = {}
    for correction in all_corrections():
        hwp, hwn, _, vcmo = results[f"code_{correction}"]
        balances[correction] = balance(hwp, hwn, vcmo, pedestal_positive, pedestal_negative)
    chosen = pick_code(balances)
    print(f"lobes: chosen code {code_text(chosen)} ({chosen:+d} LSB)", flush=True)

    # Lobes at +/-100 mV with the chosen code
    bits = code_bits(chosen)
    plan = [
        ("lobe_zero", vcm, bits),
        ("lobe_positive", vcm + LOBE_INPUT, bits),
        ("lobe_negative", vcm - LOBE_INPUT, bits),
    ]
    lobes = simulate(folder, header, netlist, vdd, vcm, plan)

    def full_wave(label):
        return lobes[label][2] - lobes[label][3]

    asymmetry = lobe_asymmetry(full_wave("lobe_positive"), full_wave("lobe_negative"), full_wave("lobe_zero"))
    print(f"trim_correction_lsb = {chosen}")
    print(f"pedestal_positive_mv = {1e3 * pedestal_positive:.6g}")
    print(f"pedestal_negative_mv = {1e3 * pedestal_negative:.6g}")
    print(f"residual_current_ua = {1e6 * balances[chosen] / R_OUT_NOMINAL:.6g}")
    print(f"fw_offset_trimmed_mv = {1e3 * full_wave('lobe_zero'):.6g}")
    print(f"lobe_positive_mv = {1e3 * (full_wave('lobe_positive') - full_wave('lobe_zero')):.6g}")
    print(f"lobe_negative_mv = {1e3 * (full_wave('lobe_negative') - full_wave('lobe_zero')):.6g}")
    print(f"asymmetry_pct = {asymmetry:.6g}", flush=True)

    # Leave the code for make trim-code
    lines = [
        "* Typical trim code, written by make trim-code (python3 -m sansdiode.lobes at tt, no mismatch)",
        f"* code {code_text(chosen)}, {chosen:+d} LSB",
        ".param " + " ".join(f"trim_t{bit}={level}" for bit, level in enumerate(bits)),
    ]
    (folder / "trim_code.sp").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
