"""Result parsing of the lobes bench"""

import pytest

from sansdiode.lobes import (LobesError, code_histogram, parse_result, read_figures, statistics, summary_text,
                             vcmo_route, write_deck)
from sansdiode.trim import code_text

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


def sample_log(folder, corner, number, asymmetry, code, offset=1.0):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        "lobes: trim at 27 C and 1.8 V, then 125 C and 1.89 V\n"
        f"lobes: code {code_text(code)} ({code:+d} LSB) after 5 balances\n"
        f"trim_correction_lsb = {code}\n"
        "trim_at_limit = 0\n"
        f"untrimmed_current_ua = {-code * 0.34}\n"
        "held_residual_current_ua = 0.05\n"
        f"fw_offset_trimmed_mv = {offset}\n"
        "untrimmed_fw_offset_mv = 2.5\n"
        f"asymmetry_pct = {asymmetry}\n"
    )


def test_summary_gives_mean_sigma_and_histogram(tmp_path):
    for number, (asymmetry, code) in enumerate([(0.5, -2), (1.5, 3), (1.0, 3)], 1):
        sample_log(tmp_path, "ff_hot", number, asymmetry, code)
    samples = [read_figures(tmp_path / f"ff_hot_sample_{number}" / "command.log") for number in (1, 2, 3)]
    text = summary_text(samples, "ff_hot")
    assert "| Lobe asymmetry at the held code | % | 1 | 0.5 | -0.5 | 2.5 |" in text
    assert "| -2 | 10010 | 1 |" in text
    assert "| +0 | 00000 | 0 |" in text
    assert "| +3 | 00011 | 2 |" in text


def test_statistics_in_both_orders():
    assert statistics([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5))
    assert statistics([3.0, 1.0]) == pytest.approx((2.0, 2 ** 0.5))


def test_summary_of_a_missing_sample_fails(tmp_path):
    sample_log(tmp_path, "tt", 1, 0.5, 1)
    with pytest.raises(LobesError):
        read_figures(tmp_path / "tt_sample_2" / "command.log")


def test_summary_of_a_garbled_figure_fails(tmp_path):
    sample_log(tmp_path, "tt", 1, "nan", 1)
    with pytest.raises(LobesError):
        read_figures(tmp_path / "tt_sample_1" / "command.log")


def test_summary_without_a_figure_fails(tmp_path):
    sample_log(tmp_path, "tt", 1, 0.5, 1)
    log = tmp_path / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("asymmetry_pct = 0.5\n", ""))
    samples = [read_figures(log), read_figures(log)]
    with pytest.raises(LobesError):
        summary_text(samples, "tt")


def test_code_beyond_the_range_fails():
    with pytest.raises(LobesError):
        code_histogram([3, 16])


def test_route_is_written_after_the_fixture(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VCMO_ROUTE", "10.0")
    route = vcmo_route()
    assert route == 10.0
    deck = write_deck(tmp_path, "header.spice", "cells.spice", 0.9, route).read_text()
    assert deck.index(".param vcmo_route=1\n") < deck.index(".param vcmo_route=10\n")
    assert "Rvcmo ref vcmo {vcmo_route}" in deck


def test_route_defaults_to_the_fixture(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCMO_ROUTE", raising=False)
    assert vcmo_route() is None
    deck = write_deck(tmp_path, "header.spice", "cells.spice", 0.9).read_text()
    assert deck.count(".param vcmo_route=") == 1


@pytest.mark.parametrize("text", ["ten", "-1", "0", "nan"])
def test_garbled_route_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VCMO_ROUTE", text)
    with pytest.raises(SystemExit):
        vcmo_route()
