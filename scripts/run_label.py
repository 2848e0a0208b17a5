"""Netlist and commit of a simulation run"""

import re
import subprocess
from pathlib import Path

EXTRACTED_LINE = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$")
SUBCIRCUIT_LINE = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
LABELS = {"schematic", "layout"}
DESIGN_FOLDERS = ["xschem", "layout", "top", "benches", "sansdiode"]


class NetlistError(Exception):
    """A run whose netlist can't be named."""


def read_cells(path):
    """The extracted and the schematic cells of one run, in file order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cells.spice, so the run's netlist can't be named")
    extracted = []
    defined = []
    for line in path.read_text().splitlines():
        match = EXTRACTED_LINE.match(line.strip())
        if match:
            extracted.append(match.group(1))
            continue
        match = SUBCIRCUIT_LINE.match(line.strip())
        if match:
            defined.append(match.group(1))
    if not defined:
        raise NetlistError(f"{path}: defines no cell")
    missing = [cell for cell in extracted if cell not in defined]
    if missing:
        raise NetlistError(f"{path}: names {', '.join(missing)} as extracted but defines no such cell")
    schematic = [cell for cell in defined if cell not in extracted]
    return extracted, schematic


def joined(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def describe(extracted, schematic, label=None):
    """Published netlist text: the run's label first, then the cells that it extracted.

    A run with any schematic cell is published as schematic, as signoff labels it,
    and a run that extracted no cell never mentions extraction.
    """
    computed = "schematic" if schematic else "layout"
    if label is not None:
        if label not in LABELS:
            raise NetlistError(f"unknown netlist label {label!r}")
        if label != computed:
            raise NetlistError(f"the run is labelled {label}, but its cells.spice has "
                               f"{len(extracted)} extracted and {len(schematic)} schematic cells")
    if not extracted:
        return "schematic"
    if schematic:
        return f"schematic with {joined(extracted)} extracted"
    return f"extracted, {joined(extracted)}"


def run_netlist(cells_spice, label=None):
    """Netlist text of the run that left this cells.spice."""
    extracted, schematic = read_cells(cells_spice)
    return describe(extracted, schematic, label)


def runs_netlist(paths, label=None):
    """One netlist text for several runs of a bench, which must agree."""
    paths = list(paths)
    if not paths:
        raise NetlistError("no run folder to read the netlist from")
    texts = {run_netlist(path, label) for path in paths}
    if len(texts) != 1:
        raise NetlistError(f"the runs of {paths[0].parent.parent} differ in netlist: {'; '.join(sorted(texts))}")
    return texts.pop()


def commit_text(root):
    """The commit of the checkout, marked when its design or benches hold uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_FOLDERS], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise NetlistError(f"git can't name the commit of {root}: {error}") from error
    if not commit:
        raise NetlistError(f"git named no commit for {root}")
    return f"{commit} with uncommitted changes" if changes else commit


if __name__ == "__main__":
    try:
        print(commit_text(Path(__file__).resolve().parents[1]))
    except NetlistError as error:
        raise SystemExit(f"error: {error}") from error
