"""Model tests"""

import dataclasses
import math

import numpy as np
import pytest

from sansdiode import model_bench
from sansdiode.model import Conveyor, Loop, Mirrors, Noise, Rectifier, Trim
from sansdiode.model_bench import EXPECTED, BlockError, build_model, parse_parameters

LEVELS = (50e-6, 100e-6)
FREQUENCIES = (10.0, 1e4, 1e6, 1e7)


def flat(value):
    return tuple((level, value) for level in LEVELS)


def table(value):
    return {frequency: complex(value, 0.0) for frequency in FREQUENCIES}


def ideal(**changes):
    """Unit copies, beta 1, Rx 0, R_o = R_in, no idle current, pedestal, charge or offset."""
    conveyor = Conveyor(r_in=1e3, beta=table(1.0), rx=table(0.0), alpha_ac=table(1.0),
                        alpha_p=flat(1.0), alpha_n=flat(1.0))
    loop = Loop(iq_md1=0.0, iq_md3=0.0, d_levels={0.0: 0.9, 1e-4: 1.2, -1e-4: 0.5}, charge_100u=0.0)
    mirrors = Mirrors(cm1=flat(1.0), cm2=flat(1.0), cm3=flat(1.0), cm4=flat(1.0),
                      pedestal_fw=0.0, pedestal_hwp=0.0, pedestal_hwn=0.0, leak_hwn_p=0.0, leak_hwp_n=0.0,
                      poles={"cm1": 1e9, "cm2": 1e9, "cm3": 1e9, "cm4": 1e9})
    trim = Trim(lsb=1e-6 / 3, i_code=0.0)
    parts = {"conveyor": conveyor, "loop": loop, "mirrors": mirrors, "trim": trim,
             "resistors": {"fw": 1e3, "hwp": 1e3, "hwn": 1e3}}
    for name, value in changes.items():
        part, _, field = name.partition("__")
        if field:
            parts[part] = dataclasses.replace(parts[part], **{field: value})
        else:
            parts[part] = value
    return Rectifier(**parts)


def test_ideal_parts_give_two_a_over_pi():
    print("model: ideal copies and mirrors, Rx = 0, at 100 mV and 1 MHz")
    for amplitude in (0.001, 0.01, 0.1):
        assert ideal().average(amplitude, 1e6) == pytest.approx(2 * amplitude / math.pi, rel=1e-12)


def test_ideal_half_waves_give_a_over_pi():
    rectifier = ideal()
    assert rectifier.average(0.1, 1e6, "hwp") == pytest.approx(0.1 / math.pi, rel=1e-12)
    assert rectifier.average(0.1, 1e6, "hwn") == pytest.approx(-0.1 / math.pi, rel=1e-12)


def test_ideal_lobes_are_equal():
    positive, negative, asymmetry = ideal().lobes(0.1)
    assert positive == pytest.approx(0.1, rel=1e-12)
    assert negative == pytest.approx(0.1, rel=1e-12)
    assert asymmetry == pytest.approx(0.0, abs=1e-12)


def test_positive_path_mirror_high_moves_positive_lobe_only():
    print("model: CM2, on the positive lobe's own path, 2 % high")
    rectifier = ideal(mirrors__cm2=flat(1.02))
    positive, negative, asymmetry = rectifier.lobes(0.1)
    assert positive == pytest.approx(0.102, rel=1e-12)
    assert negative == pytest.approx(0.1, rel=1e-12)
    assert asymmetry == pytest.approx(100 * 0.002 / 0.101, rel=1e-9)


def test_negative_path_copy_high_moves_negative_lobe_only():
    print("model: the Z copy of the negative lobe 2 % high")
    rectifier = ideal(conveyor__alpha_n=flat(1.02))
    positive, negative, asymmetry = rectifier.lobes(0.1)
    assert positive == pytest.approx(0.1, rel=1e-12)
    assert negative == pytest.approx(0.102, rel=1e-12)
    assert asymmetry == pytest.approx(-100 * 0.002 / 0.101, rel=1e-9)


def test_mirror_high_moves_its_lobe_of_the_average():
    base = ideal().average(0.1, 1e6)
    high = ideal(mirrors__cm2=flat(1.02)).average(0.1, 1e6)
    assert high - base == pytest.approx(0.02 * 0.1 / math.pi, rel=1e-9)


def test_shared_mirror_moves_both_lobes():
    positive, negative, asymmetry = ideal(mirrors__cm1=flat(1.02)).lobes(0.1)
    assert positive == pytest.approx(0.102, rel=1e-12)
    assert negative == pytest.approx(0.102, rel=1e-12)
    assert asymmetry == pytest.approx(0.0, abs=1e-9)


IQ_MD1 = 0.05e-6
IQ_MD3 = 0.2e-6


@pytest.mark.parametrize("current, md3, md1", [
    # i_md3 - i_md1 = i + Iq3 - Iq1 and i_md1 i_md3 = Iq1 Iq3, solved by hand
    (0.0, 0.2e-6, 0.05e-6),
    (1e-6, 0.5 * (math.sqrt(1.3625) + 1.15) * 1e-6, 0.5 * (math.sqrt(1.3625) - 1.15) * 1e-6),
    (-1e-6, 0.5 * (math.sqrt(0.7625) - 0.85) * 1e-6, 0.5 * (math.sqrt(0.7625) + 0.85) * 1e-6),
])
def test_split_with_unequal_idle_currents(current, md3, md1):
    loop = Loop(iq_md1=IQ_MD1, iq_md3=IQ_MD3, d_levels={0.0: 0.9}, charge_100u=0.0)
    got_md3, got_md1 = loop.split(current)
    assert got_md3 == pytest.approx(md3, rel=1e-12)
    assert got_md1 == pytest.approx(md1, rel=1e-12)
    assert got_md3 * got_md1 == pytest.approx(IQ_MD1 * IQ_MD3, rel=1e-9)


def test_idle_currents_give_floor_and_rounding():
    print("model: MD1 idles at 0.05 uA and MD3 at 0.2 uA")
    rectifier = ideal(loop__iq_md1=IQ_MD1, loop__iq_md3=IQ_MD3)
    assert rectifier.offset() == pytest.approx((IQ_MD1 + IQ_MD3) * 1e3, rel=1e-12)

    # fw carries i_md3 + i_md1 = sqrt((i + Iq3 - Iq1)^2 + 4 Iq1 Iq3), averaged here on a fine grid
    phase = (np.arange(200000) + 0.5) * 2 * math.pi / 200000
    current = 1e-4 * np.sin(phase)
    expected = 1e3 * np.mean(np.sqrt((current + IQ_MD3 - IQ_MD1) ** 2 + 4 * IQ_MD1 * IQ_MD3))
    assert rectifier.average(0.1, 1e6) == pytest.approx(expected, rel=1e-7)


@pytest.mark.parametrize("iq_md1, iq_md3, sign", [(IQ_MD1, IQ_MD3, 1), (IQ_MD3, IQ_MD1, -1)])
def test_unequal_idle_currents_tilt_the_lobes(iq_md1, iq_md3, sign):
    # Each lobe is sqrt((+/-100 uA + Iq3 - Iq1)^2 + 4 Iq1 Iq3) less the zero-input Iq1 + Iq3
    rectifier = ideal(loop__iq_md1=iq_md1, loop__iq_md3=iq_md3)
    net = iq_md3 - iq_md1
    positive = 1e3 * (math.sqrt((1e-4 + net) ** 2 + 4 * iq_md1 * iq_md3) - iq_md1 - iq_md3)
    negative = 1e3 * (math.sqrt((1e-4 - net) ** 2 + 4 * iq_md1 * iq_md3) - iq_md1 - iq_md3)
    got_positive, got_negative, asymmetry = rectifier.lobes(0.1)
    assert got_positive == pytest.approx(positive, rel=1e-12)
    assert got_negative == pytest.approx(negative, rel=1e-12)
    assert asymmetry == pytest.approx(100 * (positive - negative) / (0.5 * (positive + negative)), rel=1e-9)
    assert asymmetry == pytest.approx(sign * 0.3, rel=0.01)


def test_rx_and_r_o_set_the_gain():
    rectifier = ideal(conveyor__rx=table(10.0), resistors={"fw": 990.0, "hwp": 990.0, "hwn": 990.0})
    assert rectifier.average(0.1, 1e6) == pytest.approx(2 * 0.1 / math.pi * 990 / 1010, rel=1e-12)


def test_charge_at_d_lowers_each_lobe():
    rectifier = ideal(loop__charge_100u=50e-15)
    assert rectifier.average(0.1, 1e6) == pytest.approx(2 * 0.1 / math.pi - 2 * 1e6 * 50e-15 * 1e3, rel=1e-9)


def test_poles_leave_the_average():
    rectifier = ideal(mirrors__poles={"cm1": 5e6, "cm2": 5e6, "cm3": 5e6, "cm4": 5e6})
    time, fw = rectifier.waveform(0.1, 1e6, points=4096)
    # Sampling a rectified sine on a uniform grid is good to about 1e-7
    assert sum(fw) / len(fw) == pytest.approx(2 * 0.1 / math.pi, rel=1e-6)
    assert max(fw) < 0.1


def test_trim_residual_and_best_code():
    lsb = 1e-6 / 3
    trim = Trim(lsb=lsb, i_code=-2 * lsb)
    assert trim.residual(0.7e-6) == pytest.approx(0.7e-6 - 2 * lsb)
    assert trim.best_code(0.7e-6) == -2
    assert trim.best_code(20e-6) == -15


def test_noise_is_mean_of_polarities():
    print("model: noise of each conducting polarity and their mean")
    noise = Noise(z_positive=4e-20, z_negative=1e-20, bank_positive=1e-14, bank_negative=0.0)
    total, positive, negative = ideal(noise=noise).output_noise()
    assert positive == pytest.approx(math.sqrt(1e6 * 4e-20 + 1e-14))
    assert negative == pytest.approx(math.sqrt(1e6 * 1e-20))
    assert total == pytest.approx(math.sqrt(0.5 * (5e-14 + 1e-14)))


def test_block_result_is_read():
    print("model bench: a complete block result")
    found = parse_parameters("ngspice noise\nparam r_in 1000\nparam r_o_fw 1001\nparam r_o_hwp 999\n"
                             "param r_o_hwn 1000.5\n", "res_array")
    assert found["r_o_fw"] == 1001.0


def test_missing_block_result_fails():
    print("model bench: a block result with one parameter missing")
    with pytest.raises(BlockError, match="no r_o_hwn"):
        parse_parameters("param r_in 1000\nparam r_o_fw 1001\nparam r_o_hwp 999\n", "res_array")


def test_empty_block_result_fails():
    with pytest.raises(BlockError, match="no "):
        parse_parameters("", "ccii")


@pytest.mark.parametrize("line", [
    "param r_o_hwn nan",
    "param r_o_hwn 1.2.3",
    "param r_o_hwn",
    "param r_o_hwn 1000 ohm",
    "param r_o_hwn inf",
])
def test_garbled_block_result_fails(line):
    print(f"model bench: garbled line {line!r}")
    text = "param r_in 1000\nparam r_o_fw 1001\nparam r_o_hwp 999\n" + line + "\n"
    with pytest.raises(BlockError):
        parse_parameters(text, "res_array")


def test_repeated_block_result_fails():
    text = "param r_in 1000\nparam r_in 1000\nparam r_o_fw 1001\nparam r_o_hwp 999\nparam r_o_hwn 1000\n"
    with pytest.raises(BlockError, match="twice"):
        parse_parameters(text, "res_array")


def synthetic_blocks():
    """Block results of an ideal macro, as the decks would print them."""
    blocks = {block: {name: 0.0 for name in names} for block, names in EXPECTED.items()}
    blocks["res_array"].update(r_in=1e3, r_o_fw=1e3, r_o_hwp=1e3, r_o_hwn=1e3)
    ccii = blocks["ccii"]
    ccii.update(alpha_p_50=1.0, alpha_p_100=1.0, alpha_n_50=1.0, alpha_n_100=1.0, beta_dc=1.0)
    for tag in model_bench.TAGS:
        ccii[f"beta_re_{tag}"] = 1.0
        ccii[f"alpha_re_{tag}"] = 1.0
    bank = blocks["mirror_bank"]
    for path in ("fw_p", "fw_n", "hwp_p", "hwn_n"):
        for level in (50, 100):
            bank[f"gain_{path}_{level}"] = 1.0
    for number in (1, 2, 3, 4):
        bank[f"pole_cm{number}_hz"] = 1e9
    cell = blocks["rect_cell"]
    cell["vd_zero"] = 0.9
    for index, tag in enumerate(model_bench.D_CURRENTS):
        cell[f"vd_p{tag}"] = 0.95 + 0.05 * index
        cell[f"vd_n{tag}"] = 0.85 - 0.05 * index
    cell["c_ext"] = 0.0
    blocks["trim_dac"]["lsb"] = 1e-6 / 3
    return blocks


def test_block_results_build_the_ideal_model():
    print("model bench: ideal block results through the model")
    rectifier = build_model(synthetic_blocks())
    assert rectifier.average(0.1, 1e6) == pytest.approx(2 * 0.1 / math.pi, rel=1e-12)


def test_block_results_keep_each_mirror_term():
    blocks = synthetic_blocks()
    for level in (50, 100):
        blocks["mirror_bank"][f"gain_fw_p_{level}"] = 1.02
    rectifier = build_model(blocks)
    assert rectifier.mirrors.cm2[-1][1] == pytest.approx(1.02)
    assert rectifier.mirrors.cm1[-1][1] == pytest.approx(1.0)
    positive, negative, _ = rectifier.lobes(0.1)
    assert positive == pytest.approx(0.102, rel=1e-12)
    assert negative == pytest.approx(0.1, rel=1e-12)


def test_block_results_without_a_block_fail():
    blocks = synthetic_blocks()
    del blocks["mirror_bank"]
    with pytest.raises(BlockError, match="mirror_bank"):
        build_model(blocks)
