"""Trim search tests on synthetic half-wave outputs"""

import numpy as np
import pytest

import math

from sansdiode.trim import TrimError, all_corrections, balance, code_bits, code_text, pick_code, search_code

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


def pedestals(offset, standing_positive, standing_negative):
    test_current = 5e-6
    pedestal_positive = rectify(-test_current + offset, standing_positive, standing_negative)[0] - VCMO
    pedestal_negative = rectify(test_current + offset, standing_positive, standing_negative)[1] - VCMO
    return pedestal_positive, pedestal_negative


def synthetic_balance(offset, standing_positive=0.0, standing_negative=0.0):
    """The corrected balance of the synthetic cell as a function of the correction."""
    pedestal_positive, pedestal_negative = pedestals(offset, standing_positive, standing_negative)

    def measure(correction):
        hwp, hwn = rectify(offset + correction * LSB, standing_positive, standing_negative)
        return balance(hwp, hwn, VCMO, pedestal_positive, pedestal_negative)

    return measure


def search(offset, standing_positive, standing_negative):
    """Sweep every code, as a reference for the bisection."""
    measure = synthetic_balance(offset, standing_positive, standing_negative)
    return pick_code({correction: measure(correction) for correction in all_corrections()})


def bisect(offset, standing_positive=0.0, standing_negative=0.0):
    """Run the bisection as the lobes bench does, counting the balances it asks for."""
    measure = synthetic_balance(offset, standing_positive, standing_negative)
    asked = []

    def counted(correction):
        asked.append(correction)
        return measure(correction)

    chosen, balances = search_code(counted)
    assert sorted(asked) == sorted(balances)
    return chosen, asked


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


def test_bisection_finds_the_known_code_in_five_balances():
    # 1 uA into D needs -4 LSB of 0.25 uA
    chosen, asked = bisect(1.0e-6)
    assert chosen == -4
    assert len(asked) == 5


def test_bisection_cancels_the_offset_in_both_signs():
    assert bisect(1.3e-6)[0] == -5
    assert bisect(-1.3e-6)[0] == 5
    assert bisect(-0.6e-6)[0] == 2


def test_bisection_agrees_with_the_sweep():
    for offset in np.linspace(-3.9e-6, 3.9e-6, 53):
        assert bisect(offset, 0.3e-6, -0.2e-6)[0] == search(offset, 0.3e-6, -0.2e-6)


def test_bisection_ignores_the_pedestals():
    assert bisect(0.5e-6, 0.7e-6, 0.0)[0] == -2
    assert bisect(-0.5e-6, 0.7e-6, 0.7e-6)[0] == 2


def test_bisection_ends_on_the_range_end_in_both_signs():
    # The last code exactly cancels, or the offset lies beyond the full scale
    assert bisect(15 * LSB)[0] == -15
    assert bisect(-15 * LSB)[0] == 15
    assert bisect(8e-6)[0] == -15
    assert bisect(-8e-6)[0] == 15


def test_bisection_picks_the_closer_neighbour():
    # 0.3 LSB above a code must round down, 0.7 LSB up
    assert bisect(-2.3 * LSB)[0] == 2
    assert bisect(-2.7 * LSB)[0] == 3


@pytest.mark.parametrize("bad", [None, math.nan, "0.1", math.inf])
def test_missing_or_garbled_balance_fails(bad):
    with pytest.raises(TrimError):
        search_code(lambda correction: bad)


def test_closer_neighbour_wins_in_both_orders():
    # Insertion order must not decide between two unequal balances
    assert pick_code({2: 0.3e-3, 3: -0.1e-3}, required=[2, 3]) == 3
    assert pick_code({3: -0.1e-3, 2: 0.3e-3}, required=[2, 3]) == 3
    assert pick_code({-3: 0.1e-3, -2: -0.3e-3}, required=[-3, -2]) == -3
    assert pick_code({-2: -0.3e-3, -3: 0.1e-3}, required=[-3, -2]) == -3


def test_tie_goes_to_the_smaller_correction():
    assert pick_code({4: 0.2e-3, 5: -0.2e-3}, required=[4, 5]) == 4
    assert pick_code({5: -0.2e-3, 4: 0.2e-3}, required=[4, 5]) == 4


def test_bisection_reads_the_untrimmed_balance_first():
    # The lobes bench reports the code-00000 balance as the untrimmed offset
    chosen, asked = bisect(2.2e-6)
    assert asked[0] == 0
    assert chosen == -9
