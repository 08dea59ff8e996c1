"""Short tests of the divider sensitivity search (meas/div_sens.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import div_sens as ds  # noqa: E402
import kfmeas as km  # noqa: E402

RUN_OK = "edges = 4\nr_12 = 127.996\nr_23 = 127.997\nr_34 = 127.998\nratio = 127.997\n"


def test_divides():
    assert ds.divides(ds.read_figures(RUN_OK))
    # free-running, a slipped cycle, too few edges
    assert not ds.divides(ds.read_figures(RUN_OK.replace("127.99", "78.6")))
    assert not ds.divides(ds.read_figures(RUN_OK.replace("r_23 = 127.997", "r_23 = 129.0")))
    assert not ds.divides(ds.read_figures("edges = 2\n"))


def test_divides_cannot_judge():
    with pytest.raises(km.MeasError):
        ds.divides(ds.read_figures("r_12 = 128\n"))
    with pytest.raises(km.MeasError):
        ds.divides(ds.read_figures("edges = 4\nratio = 128\n"))
    with pytest.raises(km.MeasError):
        ds.read_figures("edges = four\n")


@pytest.mark.parametrize("threshold, start", [(0.137, 0.3), (0.55, 0.3), (0.05, 0.04)])
def test_search_brackets_the_threshold(threshold, start):
    probed = []

    def probe(a):
        probed.append(a)
        return a >= threshold

    passing, failing = ds.search(probe, start)
    assert failing < threshold <= passing
    assert passing / failing <= ds.BRACKET
    assert len(probed) <= 8


def test_search_open_ends():
    assert ds.search(lambda a: True, 0.3) == (ds.FLOOR_V, None)
    assert ds.search(lambda a: False, 0.3) == (None, ds.CEIL_V)

