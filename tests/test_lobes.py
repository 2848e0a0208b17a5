"""Result parsing of the lobes bench"""

import pytest

from sansdiode.lobes import LobesError, parse_result

LINES = [
    "ngspice 12 -> op",
    "No. of Data Rows : 1",
    "result lobe_zero 277.51 -70.6 1054.2 900000",
    "result lobe_positive 99939.5 -1.2 100217 900000.2",
]


def test_result_reads_microvolts_against_vcmo():
    hwp, hwn, fw = parse_result(LINES, "lobe_positive")
    assert hwp == pytest.approx(0.0999395)
    assert hwn == pytest.approx(-1.2e-6)
    assert fw == pytest.approx(0.100217)


def test_result_keeps_the_sign():
    assert parse_result(LINES, "lobe_zero")[1] == pytest.approx(-70.6e-6)


def test_missing_result_fails():
    with pytest.raises(LobesError):
        parse_result(LINES, "lobe_negative")


@pytest.mark.parametrize("line", [
    "result lobe_zero 277.51 -70.6 1054.2",
    "result lobe_zero 277.51 -70.6 &v(fw) 900000",
    "result lobe_zero nan -70.6 1054.2 900000",
    "result lobe_zero",
])
def test_garbled_result_fails(line):
    with pytest.raises(LobesError):
        parse_result([line], "lobe_zero")


def test_repeated_result_fails():
    with pytest.raises(LobesError):
        parse_result(LINES + [LINES[2]], "lobe_zero")
