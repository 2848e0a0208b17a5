"""Trim search tests on synthetic half-wave outputs"""

import numpy as np
import pytest

from sansdiode.trim import TrimError, all_corrections, balance, code_bits, code_text, pick_code

LSB = 0.25e-6
R_OUT = 1e3
I_Q = 0.1e-6
VCMO = 0.9


def rectify(current, standing_positive, standing_negative):
    """Half-wave outputs of a class-AB cell with crossover rounding and pedestals."""
    conducting = np.sqrt(current ** 2 + 4 * I_Q ** 2)
    positive = 0.5 * (conducting + current)
    negative = 0.5 * (conducting - current)
    hwp = VCMO + R_OUT * (positive + standing_positive)
    hwn = VCMO - R_OUT * (negative - standing_negative)
    return hwp, hwn


def search(offset, standing_positive, standing_negative):
    """Run the search as the lobes bench does, on the synthetic cell."""
    test_current = 5e-6
    pedestal_positive = rectify(-test_current + offset, standing_positive, standing_negative)[0] - VCMO
    pedestal_negative = rectify(test_current + offset, standing_positive, standing_negative)[1] - VCMO
    balances = {}
    for correction in all_corrections():
        hwp, hwn = rectify(offset + correction * LSB, standing_positive, standing_negative)
        balances[correction] = balance(hwp, hwn, VCMO, pedestal_positive, pedestal_negative)
    return pick_code(balances)


def test_code_bits_are_sign_magnitude():
    assert code_text(0) == "00000"
    assert code_text(5) == "00101"
    assert code_text(-5) == "10101"
    assert code_bits(-15) == [1, 1, 1, 1, 1]
    assert len(all_corrections()) == 31


def test_out_of_range_code_fails():
    with pytest.raises(TrimError):
        code_bits(16)


def test_search_cancels_the_offset_in_both_signs():
    assert search(1.0e-6, 0.0, 0.0) == -4
    assert search(-1.0e-6, 0.0, 0.0) == 4


def test_search_ignores_the_pedestals():
    # Pedestals of 0.7 uA in the blocked halves must not be trimmed into D
    assert search(0.5e-6, 0.7e-6, 0.0) == -2
    assert search(0.5e-6, 0.0, -0.7e-6) == -2
    assert search(-0.5e-6, 0.7e-6, 0.7e-6) == 2


def test_raw_balance_would_trim_the_pedestal():
    # Without the correction the search would chase the pedestal
    balances = {}
    for correction in all_corrections():
        hwp, hwn = rectify(correction * LSB, 0.7e-6, 0.0)
        balances[correction] = balance(hwp, hwn, VCMO, 0.0, 0.0)
    assert pick_code(balances) == pytest.approx(-3, abs=0)


def test_missing_balances_fail():
    with pytest.raises(TrimError):
        pick_code({0: 0.0})
