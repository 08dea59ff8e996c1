"""Tests of the counter flow's violation count on route logs of known answer."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import flow_report as fr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_last_counts_are_taken():
    assert fr.route_violations(read("route_clean.log")) == (0, 0, 0)
    assert fr.route_violations(read("route_left.log")) == (4, 1, 2)


def test_missing_antenna_count_fails():
    with pytest.raises(ValueError):
        fr.route_violations(read("route_no_antenna.log"))
