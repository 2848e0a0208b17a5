"""Route comparison and figure table tests"""

import math

import pytest

import figure_table
import lobes_route


def test_route_moves_are_high_less_low():
    low = [-0.50, 1.20, 0.10]
    high = [-0.52, 1.23, 0.10]
    moves, ends, spread_moves = lobes_route.compare(low, high)
    assert moves == pytest.approx([-0.02, 0.03, 0.0])
    # Mean and sample sigma of each route by hand: squares 1.48667 and 1.5746 over 2
    low_mean, low_sigma = 0.8 / 3, math.sqrt(2.23 / 3)
    high_mean, high_sigma = 0.27, math.sqrt(0.7873)
    assert ends["low"] == pytest.approx((low_mean - 3 * low_sigma, low_mean + 3 * low_sigma))
    assert ends["high"] == pytest.approx((high_mean - 3 * high_sigma, high_mean + 3 * high_sigma))
    assert spread_moves[0] == pytest.approx(ends["high"][0] - ends["low"][0])
    assert spread_moves[0] < 0 < spread_moves[1]


def test_route_runs_of_other_lengths_fail():
    with pytest.raises(lobes_route.RouteError):
        lobes_route.compare([0.1, 0.2], [0.1])


def write_sample(folder, route, seed, asymmetry):
    folder.mkdir(parents=True)
    (folder / "lobes_deck.sp").write_text(f"* deck\n.param vcmo_route=1\n.param vcmo_route={route:g}\n.end\n")
    (folder / "header.spice").write_text(f"* tt\n.option seed={seed} \n.param vcmo_route={route:.1f}\n")
    (folder / "command.log").write_text(f"lobes: vcmo route {route:g} ohm\nasymmetry_pct = {asymmetry}\n")


def test_route_sample_reads_its_route_and_seed(tmp_path):
    folder = lobes_route.sample_folder(tmp_path, "tt", 10, 3)
    assert folder.name == "tt_vcmo_route_10.0_sample_3"
    write_sample(folder, 10, 3, -0.75)
    assert lobes_route.read_sample(folder, 10.0) == (-0.75, 3)


def test_route_sample_whose_deck_kept_the_default_fails(tmp_path):
    folder = tmp_path / "sample"
    write_sample(folder, 1, 3, -0.75)
    with pytest.raises(lobes_route.RouteError, match="not 10"):
        lobes_route.read_sample(folder, 10.0)


def test_route_sample_without_its_figure_fails(tmp_path):
    folder = tmp_path / "sample"
    write_sample(folder, 10, 3, -0.75)
    (folder / "command.log").write_text("lobes: vcmo route 10 ohm\n")
    with pytest.raises(lobes_route.RouteError, match="asymmetry_pct"):
        lobes_route.read_sample(folder, 10.0)


def test_post_log_figures_keep_their_order_and_sign(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("supply_dc: reading run\nidd_plus100_ma = 1.19\nvcm_plus100_ua = -100.2\n")
    assert list(figure_table.read_post_log(log).items()) == [("idd_plus100_ma", 1.19), ("vcm_plus100_ua", -100.2)]


@pytest.mark.parametrize("text", ["idd_zero_ma = 0.47x\n", "idd_zero_ma = nan\n", "note only\n",
                                  "idd_zero_ma = 0.47\nidd_zero_ma = 0.48\n"])
def test_garbled_post_log_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(figure_table.FigureError):
        figure_table.read_post_log(log)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(figure_table.FigureError, match="no such log"):
        figure_table.read_post_log(tmp_path / "post.log")
