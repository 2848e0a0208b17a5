"""Tests of the saturation bench's netlist reader and margins"""

import numpy as np
import pytest

from sansdiode import saturation
from sansdiode.saturation import SaturationError, least_margins, mosfets, operating_point

NETLIST = """\
.subckt ccii vdd vss y xs x z ib_ccii pd
XMN7 bot_l mir vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
+ ad=1 as=1
XMAN2 abn_mid vbn_ab ngate vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4
XRB fold_ref vdd vss sky130_fd_pr__res_high_po W=0.35 L=43
.ends
.subckt bias_dist vdd vss ibias pd ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac vrect
XMP0 master_top pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
.ends
"""


def point(vds, vdsat, current):
    return {"vds": vds, "vdsat": vdsat, "id": current}


def test_reads_only_the_mosfets_of_each_cell():
    print("saturation: reading MOSFETs of two subcircuits")
    assert mosfets(NETLIST, "ccii") == {"xmn7": "sky130_fd_pr__nfet_01v8", "xman2": "sky130_fd_pr__nfet_01v8_lvt"}
    assert mosfets(NETLIST, "bias_dist") == {"xmp0": "sky130_fd_pr__pfet_01v8"}


def test_a_cell_without_mosfets_fails():
    with pytest.raises(SaturationError, match="no MOSFET in subcircuit trim_dac"):
        mosfets(NETLIST, "trim_dac")


def test_least_margin_in_either_case_order(monkeypatch):
    print("saturation: picking the least margin over cases in both orders")
    monkeypatch.setattr(saturation, "TRIODE", {"ccii": {}, "bias_dist": {}})
    low = {("ccii", "xmn7"): point(0.30, 0.20, 1e-6), ("bias_dist", "xmp0"): point(0.50, 0.10, 1e-6)}
    high = {("ccii", "xmn7"): point(0.40, 0.10, 1e-6), ("bias_dist", "xmp0"): point(0.35, 0.30, 1e-6)}
    for order in (("zero", "positive"), ("positive", "zero")):
        cases = dict(zip(order, (low, high)))
        least = least_margins(cases)
        assert least["ccii"][0] == pytest.approx(0.10)
        assert least["ccii"][2] == order[0]
        assert least["bias_dist"][0] == pytest.approx(0.05)
        assert least["bias_dist"][2] == order[1]


def test_named_triode_device_and_off_device_are_left_out(monkeypatch):
    monkeypatch.setattr(saturation, "TRIODE", {"ccii": {"xman2": "series pair"}, "bias_dist": {}})
    table = {
        ("ccii", "xman2"): point(0.02, 0.15, 5e-6),
        ("ccii", "xmn7"): point(0.25, 0.15, 5e-6),
        ("bias_dist", "xmp0"): point(0.01, 0.20, 1e-12),
        ("bias_dist", "xmp1"): point(0.40, 0.20, 2e-6),
    }
    least = least_margins({"zero": table})
    assert least["ccii"][1] == "xmn7"
    assert least["bias_dist"][1] == "xmp1"
    assert least["bias_dist"][0] == pytest.approx(0.20)


def test_a_backward_device_fails_instead_of_being_read_as_a_margin(monkeypatch):
    monkeypatch.setattr(saturation, "TRIODE", {"ccii": {}, "bias_dist": {}})
    table = {("ccii", "xmn7"): point(-0.30, 0.10, 1e-6), ("bias_dist", "xmp0"): point(0.5, 0.1, 1e-6)}
    with pytest.raises(SaturationError, match="backwards"):
        least_margins({"zero": table})


def test_missing_probe_fails():
    devices = {"ccii": {"xmn7": "sky130_fd_pr__nfet_01v8"}}
    plot = {"v(@m.xmacro.xcore.xccii.xmn7.msky130_fd_pr__nfet_01v8[vds])": np.array([0.3])}
    with pytest.raises(SaturationError, match=r"vdsat"):
        operating_point(plot, devices)
