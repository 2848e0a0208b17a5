"""Bench copies of drawn devices against their schematics"""

import re

import pytest

from conftest import ROOT

SCHEMATICS = ["rect_cell", "mirror_bank"]
SIZE = re.compile(r"\b(L|W|nf)=([0-9.]+)")


def schematic_devices():
    devices = {}
    for cell in SCHEMATICS:
        text = (ROOT / "xschem" / f"{cell}.sch").read_text()
        for match in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{(name=[^}]*)\}", text, re.M):
            if "fet" not in match.group(1):
                continue
            fields = match.group(2)
            name = re.match(r"name=(\S+)", fields).group(1).lower()
            sizes = dict(SIZE.findall(fields))
            devices[name] = ("sky130_fd_pr__" + match.group(1), sizes["L"], sizes["W"], sizes["nf"])
    return devices


def bench_copies(path, prefix):
    copies = {}
    for line in (ROOT / path).read_text().splitlines():
        if not line.lower().startswith(prefix):
            continue
        fields = line.split()
        if len(fields) < 6 or "fet" not in fields[5]:
            continue
        sizes = dict(SIZE.findall(line))
        copies[fields[0][len(prefix):].lower()] = (fields[5], sizes["L"], sizes["W"], sizes["nf"])
    return copies


def same_size(copy, device):
    model, length, width, fingers = copy
    return (model, float(length), float(width), int(fingers)) == (
        device[0], float(device[1]), float(device[2]), int(device[3]))


def test_schematics_and_shadows_are_read():
    print("bench copies: reading the drawn cells' schematics and the headroom shadows")
    devices = schematic_devices()
    assert {"md1", "md3", "m2in", "m1in", "m1g"} <= devices.keys()
    assert {"md1", "md3", "m2in", "m1in", "m1g"} <= bench_copies("benches/headroom.sp", "xshadow_").keys()


@pytest.mark.parametrize("name", sorted(bench_copies("benches/headroom.sp", "xshadow_")))
def test_headroom_shadow_matches_its_device(name):
    print(f"bench copies: headroom shadow of {name}")
    devices = schematic_devices()
    assert name in devices, f"no schematic device {name} for its shadow"
    assert same_size(bench_copies("benches/headroom.sp", "xshadow_")[name], devices[name])


def test_rect_cell_bench_loads_n3_with_the_cm2_input():
    print("bench copies: CM2 input diode on the rect_cell testbench")
    load = bench_copies("benches/blocks/rect_cell.sp", "x")["m2in"]
    assert same_size(load, schematic_devices()["m2in"])
