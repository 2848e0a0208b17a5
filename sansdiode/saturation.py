"""Saturation margins of the ccii and bias_dist"""

import re
import subprocess
import sys
from pathlib import Path

from .lobes import environment, fixture_text
from .post import saturation_margin
from .rawfile import RawFileError, read_raw

INSTANCES = {"ccii": "xmacro.xcore.xccii", "bias_dist": "xmacro.xcore.xbias"}
INPUTS = {"zero": 0.0, "positive": 0.1, "negative": -0.1}
QUANTITIES = ("vds", "vdsat", "id")

# Devices below this drain current carry no current of the circuit (switches
# held off, clamps): their margin is not a figure of merit
CURRENT_FLOOR = 10e-9

# Devices that work in triode by construction, with the reason
TRIODE = {
    "ccii": {
        "xman2": "source half of the NMOS class-AB series pair, a degeneration in triode",
        "xmap1": "source half of the PMOS class-AB series pair, a degeneration in triode",
        "xman4": "source half of the NMOS replica's series pair, as XMAN2",
        "xmap3": "source half of the PMOS replica's series pair, as XMAP1",
        "xms15": "power-down switch at the foot of the cascode divider, on in operation",
    },
    "bias_dist": {
        "xmip": "power-down inverter, an on switch",
        "xmin": "power-down inverter, an on switch",
    },
}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
MOSFET = re.compile(r"^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_\S+)", re.IGNORECASE)


class SaturationError(Exception):
    """A run that can't give every device's margin."""


def mosfets(netlist_text, cell):
    """Instance and model of every MOSFET in one subcircuit of the netlist, continuation lines joined."""
    lines = netlist_text.replace("\n+", " ").splitlines()
    inside = False
    found = {}
    for line in lines:
        stripped = line.strip()
        match = SUBCKT.match(stripped)
        if match:
            inside = match.group(1).lower() == cell
            continue
        if ENDS.match(stripped):
            inside = False
            continue
        if inside:
            device = MOSFET.match(stripped)
            if device:
                found[device.group(1).lower()] = device.group(2).lower()
    if not found:
        raise SaturationError(f"no MOSFET in subcircuit {cell}: is it still a schematic?")
    return found


def probe(cell, instance, model, quantity):
    return f"@m.{INSTANCES[cell]}.{instance}.m{model}[{quantity}]"


def deck_text(header, netlist, devices):
    saves = [f".save {probe(cell, instance, model, quantity)}"
             for cell, table in devices.items() for instance, model in table.items() for quantity in QUANTITIES]
    lines = [
        "* saturation margins of the ccii and bias_dist",
        f".include {header}",
        f".include {netlist}",
        fixture_text(),
        ".param pd_start=0 pd_end=0 pd_time=1u",
        ".param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}",
        ".param offset=0",
        "Vsrc vsrc 0 {vcm+offset}",
        "Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier",
        *saves,
        ".control",
    ]
    for case, offset in INPUTS.items():
        lines += [f"alterparam offset={offset}", "reset", "op", f"write saturation_{case}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(plot, devices):
    """Vds, Vdsat and drain current of each device in one operating point."""
    # ngspice writes a saved device quantity as v(...) or i(...)
    plot = {re.sub(r"^[vi]\((.*)\)$", r"\1", name): vector for name, vector in plot.items()}
    result = {}
    for cell, table in devices.items():
        for instance, model in table.items():
            values = {}
            for quantity in QUANTITIES:
                name = probe(cell, instance, model, quantity).lower()
                if name not in plot:
                    raise SaturationError(f"no {name} in the operating point")
                values[quantity] = float(plot[name][0])
            result[(cell, instance)] = values
    return result


def least_margins(points):
    """The least margin of each cell over every case, skipping devices in triode by construction."""
    least = {}
    for case, table in points.items():
        for (cell, instance), point in table.items():
            if instance in TRIODE[cell] or abs(point["id"]) < CURRENT_FLOOR:
                continue
            try:
                margin = saturation_margin(f"{cell} {instance}", case, point)
            except ValueError as error:
                raise SaturationError(str(error)) from error
            if cell not in least or margin < least[cell][0]:
                least[cell] = (margin, instance, case)
    for cell in INSTANCES:
        if cell not in least:
            raise SaturationError(f"no current-carrying device of {cell} to judge")
    return least


def main(arguments):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # List every MOSFET of both cells
    text = Path(netlist).read_text()
    devices = {cell: mosfets(text, cell) for cell in INSTANCES}
    for cell, named in TRIODE.items():
        stale = [instance for instance in named if instance not in devices[cell]]
        if stale:
            raise SaturationError(f"{cell} has no {', '.join(stale)}, named as in triode by construction")
    print(f"saturation: {sum(len(table) for table in devices.values())} devices in "
          f"{', '.join(INSTANCES)}", flush=True)

    # Simulate the three inputs
    deck = folder / "saturation.sp"
    deck.write_text(deck_text(header, netlist, devices))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "saturation.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SaturationError(f"ngspice exited with {result.returncode}; see {folder / 'saturation.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if re.search(r"\berror\b", lowered) or "singular matrix" in lowered or "timestep too small" in lowered:
            raise SaturationError(f"ngspice reported '{line.strip()}'; see {folder / 'saturation.log'}")

    # Least margin of each cell
    try:
        points = {case: operating_point(read_raw(folder / f"saturation_{case}.raw")[-1], devices) for case in INPUTS}
    except RawFileError as error:
        raise SaturationError(str(error)) from error
    least = least_margins(points)
    for cell, (margin, instance, case) in least.items():
        print(f"saturation: least margin of {cell} on {instance.upper()} at {case} input", flush=True)
        print(f"{cell}_margin_v = {margin:.6g}", flush=True)
    print(f"margin_v = {min(margin for margin, _, _ in least.values()):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SaturationError as error:
        sys.exit(f"saturation: error: {error}")
