"""Model bench: block simulations, the model, and the macro's fw_dc beside it"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .lobes import environment
from .measure import cycle_average, ideal_average
from .model import Conveyor, Loop, Mirrors, ModelError, Noise, Rectifier, Trim
from .rawfile import read_signals
from .trim import code_bits, code_text

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
AMPLITUDE = 0.1
FREQUENCY = 1e6
CYCLES = 4
LEVELS = (50e-6, 100e-6)
TAGS = {"10k": 1e4, "30k": 3e4, "100k": 1e5, "300k": 3e5, "1meg": 1e6, "2meg": 2e6, "3meg": 3e6, "4meg": 4e6,
        "5meg": 5e6, "6meg": 6e6, "7meg": 7e6, "8meg": 8e6, "9meg": 9e6, "10meg": 1e7}
D_CURRENTS = {"1u": 1e-6, "3u": 3e-6, "10u": 10e-6, "30u": 30e-6, "50u": 50e-6, "100u": 100e-6}
RUN_MINUTES = 10

# Parameters that each block deck must print once
EXPECTED = {
    "res_array": ["r_in", "r_o_fw", "r_o_hwp", "r_o_hwn"],
    "ccii": ["ix_zero", "iz_zero", "alpha_p_50", "alpha_p_100", "alpha_n_50", "alpha_n_100",
             "beta_dc", "rx_dc", "c_z", "noise_ix_pos", "noise_ix_neg", "noise_z_pos_a2", "noise_z_neg_a2"]
            + [f"{quantity}_{part}_{tag}" for quantity in ("beta", "rx", "alpha") for part in ("re", "im") for tag in TAGS],
    "trim_dac": ["lsb", "i_code", "i_zero", "c_out"],
    "mirror_bank": ["ped_fw", "ped_hwp", "ped_hwn", "leak_hwn_p_100", "leak_hwp_n_100",
                    "noise_fw_pos_v2", "noise_fw_neg_v2"]
                   + [f"gain_{path}_{level}" for path in ("fw_p", "fw_n", "hwp_p", "hwn_n") for level in (50, 100)]
                   + [f"pole_cm{number}_hz" for number in (1, 2, 3, 4)],
    "rect_cell": ["iq_md1", "iq_md3", "vd_zero", "charge_100u", "charge_10u"]
                 + [f"vd_{side}{tag}" for side in ("p", "n") for tag in D_CURRENTS],
}
PARAM_LINE = re.compile(r"^param\s+(\S+)\s+(\S+)\s*$")
C_EXT_LINE = re.compile(r"^\.param\s+c_ext\s*=.*$", re.MULTILINE)
SOURCE_LINE = re.compile(r"^Vsrc vsrc 0 sin\(\{vcm\} 0\.1 1meg\)$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran 1n 8u$", re.MULTILINE)


class BlockError(Exception):
    """A block run that can't give its parameters."""


def parse_parameters(text, block):
    """The parameters that a block's run printed, each once and finite, all that the model needs."""
    found = {}
    for line in text.splitlines():
        fields = line.strip()
        if not fields.startswith("param"):
            continue
        match = PARAM_LINE.match(fields)
        if not match:
            raise BlockError(f"{block}: garbled line {fields!r}")
        name, value = match.groups()
        if name in found:
            raise BlockError(f"{block}: {name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise BlockError(f"{block}: {name} is not a number ({value!r})") from error
        if not math.isfinite(number):
            raise BlockError(f"{block}: {name} is not finite ({value!r})")
        found[name] = number
    missing = [name for name in EXPECTED[block] if name not in found]
    if missing:
        raise BlockError(f"{block}: no {', '.join(missing)}")
    return found


INCLUDE_LINE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.MULTILINE)


def project_text(text):
    """Deck text with every project file that it includes written in, and $ROOT filled."""
    def inline(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise BlockError(f"no {path} to include")
        return project_text(path.read_text())
    return INCLUDE_LINE.sub(inline, text).replace("$ROOT", str(ROOT))


def deck_text(block, header, netlist, replacements=None, source=None):
    """A deck with the corner's header and cells after its title line."""
    source = source or DECKS / f"{block}.sp"
    if not source.is_file():
        raise BlockError(f"{block}: no deck {source}")
    title, _, body = source.read_text().partition("\n")
    body = project_text(body)
    for pattern, line in (replacements or {}).items():
        body, count = pattern.subn(line, body)
        if count != 1:
            raise BlockError(f"{block}: expected one line matching {pattern.pattern!r}, found {count}")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, text):
    """Run one deck in ngspice in the bench's folder and return what it printed."""
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    deck.write_text(text)
    print(f"model: simulating {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=60 * RUN_MINUTES)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if re.search(r"\berror\b", lowered) or "singular matrix" in lowered or "timestep too small" in lowered:
            raise BlockError(f"{name}: ngspice reported '{line.strip()}'; see {log}")
    return output


def run_block(folder, block, text):
    """Run one block deck and return its parameters."""
    return parse_parameters(run_deck(folder, block, text), block)


def typical_correction():
    """The committed typical trim code, as a correction in LSB."""
    text = (ROOT / "top" / "trim_code.sp").read_text()
    bits = []
    for bit in range(5):
        match = re.search(rf"\btrim_t{bit}=([01])\b", text)
        if not match:
            raise BlockError(f"no trim_t{bit} in top/trim_code.sp")
        bits.append(int(match.group(1)))
    magnitude = sum(bit << index for index, bit in enumerate(bits[:4]))
    correction = -magnitude if bits[4] else magnitude
    assert code_bits(correction) == bits
    return correction


def build_model(blocks):
    """The model's parameters from the block runs."""
    missing = [block for block in EXPECTED if block not in blocks]
    if missing:
        raise BlockError(f"no result of {', '.join(missing)}")
    resistors, ccii, dac = blocks["res_array"], blocks["ccii"], blocks["trim_dac"]
    bank, cell = blocks["mirror_bank"], blocks["rect_cell"]

    def table(quantity, low):
        values = {frequency: complex(ccii[f"{quantity}_re_{tag}"], ccii[f"{quantity}_im_{tag}"])
                  for tag, frequency in TAGS.items()}
        values[10.0] = low
        return values

    conveyor = Conveyor(
        r_in=resistors["r_in"],
        beta=table("beta", complex(ccii["beta_dc"], 0.0)),
        rx=table("rx", complex(ccii["rx_dc"], 0.0)),
        alpha_ac=table("alpha", complex(ccii["alpha_re_10k"], ccii["alpha_im_10k"])),
        alpha_p=tuple((level, ccii[f"alpha_p_{round(level * 1e6)}"]) for level in LEVELS),
        alpha_n=tuple((level, ccii[f"alpha_n_{round(level * 1e6)}"]) for level in LEVELS),
        iz_zero=ccii["iz_zero"],
    )
    levels = {0.0: cell["vd_zero"]}
    for tag, current in D_CURRENTS.items():
        levels[current] = cell[f"vd_p{tag}"]
        levels[-current] = cell[f"vd_n{tag}"]
    loop = Loop(iq_md1=cell["iq_md1"], iq_md3=cell["iq_md3"], d_levels=levels, charge_100u=cell["charge_100u"])

    def path(name):
        return tuple((level, bank[f"gain_{name}_{round(level * 1e6)}"]) for level in LEVELS)

    def ratio(numerator, denominator):
        return tuple((level, a / b) for (level, a), (_, b) in zip(numerator, denominator))

    cm1 = path("fw_n")
    cm2 = ratio(path("fw_p"), cm1)
    mirrors = Mirrors(
        cm1=cm1,
        cm2=cm2,
        cm3=ratio(path("hwn_n"), cm1),
        cm4=ratio(path("hwp_p"), cm2),
        pedestal_fw=bank["ped_fw"],
        pedestal_hwp=bank["ped_hwp"],
        pedestal_hwn=bank["ped_hwn"],
        leak_hwn_p=bank["leak_hwn_p_100"],
        leak_hwp_n=bank["leak_hwp_n_100"],
        poles={f"cm{number}": bank[f"pole_cm{number}_hz"] for number in (1, 2, 3, 4)},
    )
    trim = Trim(lsb=dac["lsb"], i_code=dac["i_code"])
    noise = Noise(z_positive=ccii["noise_z_pos_a2"], z_negative=ccii["noise_z_neg_a2"],
                  bank_positive=bank["noise_fw_pos_v2"], bank_negative=bank["noise_fw_neg_v2"])
    outputs = {"fw": resistors["r_o_fw"], "hwp": resistors["r_o_hwp"], "hwn": resistors["r_o_hwn"]}
    return Rectifier(conveyor=conveyor, loop=loop, mirrors=mirrors, trim=trim, resistors=outputs, noise=noise)


def simulate_blocks(folder, header, netlist):
    """Every block deck at the corner, in the order that their parameters feed each other."""
    blocks = {}
    for block in ("res_array", "ccii", "trim_dac", "mirror_bank"):
        blocks[block] = run_block(folder, block, deck_text(block, header, netlist))

    # Load D with the Z and DAC outputs; the deck adds the route's own estimate
    c_ext = blocks["ccii"]["c_z"] + blocks["trim_dac"]["c_out"]
    text = deck_text("rect_cell", header, netlist, {C_EXT_LINE: f".param c_ext={c_ext:.6e}"})
    blocks["rect_cell"] = run_block(folder, "rect_cell", text)
    blocks["rect_cell"]["c_ext"] = c_ext
    return blocks


def transistor_average(folder, header, netlist, amplitude=AMPLITUDE, frequency=FREQUENCY, tag="fw_dc"):
    """The macro's whole-cycle average of fw - vcmo for a sine input, from the fw_dc deck."""
    period = 1.0 / frequency
    text = deck_text(tag, header, netlist, source=ROOT / "benches" / "fw_dc.sp", replacements={
        SOURCE_LINE: f"Vsrc vsrc 0 sin({{vcm}} {amplitude:.6g} {frequency:.6g})",
        TRAN_LINE: f"tran {period / 1000:.6g} {2 * CYCLES * period:.6g}",
    })
    run_deck(folder, tag, text.replace("write fw_dc.raw", f"write {tag}.raw"))
    signals = read_signals(folder / f"{tag}.raw", ["time", "v(fw)", "v(vcmo)"])
    return cycle_average(signals["time"], signals["v(fw)"] - signals["v(vcmo)"], frequency, CYCLES)


def report(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def report_model(model, blocks):
    """The model's own figures at the corner."""
    conveyor, loop, mirrors = model.conveyor, model.loop, model.mirrors
    report("alpha_p", conveyor.alpha_p[-1][1])
    report("alpha_n", conveyor.alpha_n[-1][1])
    report("beta", conveyor.beta[10.0].real)
    report("rx_dc_ohm", conveyor.rx[10.0].real)
    report("rx_1mhz_ohm", abs(conveyor.rx[1e6]))
    for name in ("cm1", "cm2", "cm3", "cm4"):
        report(f"gain_{name}", getattr(mirrors, name)[-1][1])
        report(f"pole_{name}_mhz", mirrors.poles[name] / 1e6)
    report("iq_md1_ua", 1e6 * loop.iq_md1)
    report("iq_md3_ua", 1e6 * loop.iq_md3)
    report("c_ext_ff", 1e15 * blocks["rect_cell"]["c_ext"])
    report("c_d_effective_ff", 1e15 * loop.capacitance())
    report("d_swing_v", loop.swing(100e-6))
    report("charge_10u_model_fc", 1e15 * loop.charge(10e-6))
    report("charge_10u_block_fc", 1e15 * blocks["rect_cell"]["charge_10u"])
    offset = model.conveyor.iz_zero
    report("input_offset_ua", 1e6 * offset)
    report("trim_lsb_ua", 1e6 * model.trim.lsb)
    report("trim_residual_ua", 1e6 * model.input_offset())
    report("trim_best_correction_lsb", model.trim.best_code(offset))
    positive, negative, asymmetry = model.lobes(AMPLITUDE)
    report("model_lobe_positive_mv", 1e3 * positive)
    report("model_lobe_negative_mv", 1e3 * negative)
    report("model_lobe_asymmetry_pct", asymmetry)
    report("model_fw_offset_mv", 1e3 * model.offset())
    small = model.average(0.01, FREQUENCY) - model.average(0.0, FREQUENCY)
    report("model_fw_incremental_mv", 1e3 * small)


def main(arguments):
    if arguments:
        raise SystemExit("usage: python3 -m sansdiode.model_bench (run through signoff's command bench)")
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {temperature:g} C, "
          f"code {code_text(typical_correction())}", flush=True)

    try:
        blocks = simulate_blocks(folder, header, netlist)
        model = build_model(blocks)
        report_model(model, blocks)
        predicted = model.average(AMPLITUDE, FREQUENCY)
        noise, noise_positive, noise_negative = model.output_noise()
        transistors = transistor_average(folder, header, netlist)
    except (BlockError, ModelError) as error:
        raise SystemExit(f"error: {error}") from error

    # Model against the transistors on the full-wave DC output
    report("model_fw_average_mv", 1e3 * predicted)
    report("model_error_pct", 100.0 * (predicted - ideal_average(AMPLITUDE)) / ideal_average(AMPLITUDE))
    report("transistor_fw_average_mv", 1e3 * transistors)
    report("fw_dc_match_pct", 100.0 * (predicted - transistors) / transistors)

    # Noise estimate, each conducting polarity from .noise
    print("model: noise_uvrms is an estimate, the mean power of .noise runs at X sourcing and sinking 50 uA, "
          "10 Hz to 1 kHz at fw", flush=True)
    report("noise_positive_uvrms", 1e6 * noise_positive)
    report("noise_negative_uvrms", 1e6 * noise_negative)
    report("noise_uvrms", 1e6 * noise)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
