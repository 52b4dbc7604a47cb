"""Worst figures of the model bench"""

import pytest

from elk_loom import model_bench


def results(low_centre, low, high):
    """Every channel centre at high SNDR but one at low."""
    table = {}
    for centre in model_bench.plan.CENTRES_MHZ:
        sndr = low if centre == low_centre else high + centre / 1000
        table[centre] = {"centre_mhz": centre, "sndr_db": sndr, "interleave_dbc": -50 - centre / 100,
                         "interleave_clearance_mhz": centre / 10}
    return table


@pytest.mark.parametrize("low_centre", [474.0, 850.0])
def test_lowest_sndr_in_both_orders(low_centre):
    print(f"53.1 dB at {low_centre:g} MHz, 55 dB and up elsewhere")
    worst, figures = model_bench.worst_figures(results(low_centre, 53.1, 55.0))
    assert worst == low_centre
    assert figures["sndr_min_db"] == pytest.approx(53.1)


def test_named_channels_keep_their_own_figures():
    _, figures = model_bench.worst_figures(results(530.0, 53.1, 55.0))
    assert figures["interleave_666_dbc"] == pytest.approx(-56.66)
    assert figures["interleave_474_dbc"] == pytest.approx(-54.74)
    assert figures["interleave_666_clearance_mhz"] == pytest.approx(66.6)
    assert figures["interleave_474_clearance_mhz"] == pytest.approx(47.4)
