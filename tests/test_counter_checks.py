"""Tests of the counter bench's checks on made-up waveforms of known answer."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import counter_checks as cc  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6


def table(count, f_ghz=24.0, window=(1 * US, 5 * US), valid_at=5.2 * US):
    """One measurement: window open over `window`, then valid with `count`."""
    time = np.arange(0, 6 * US, 1e-9)
    data = {"time": time, "vtune": np.full_like(time, 0.5), "fmon": np.full_like(time, f_ghz)}
    data["window"] = ((time >= window[0]) & (time < window[1])).astype(float)
    data["valid"] = (time >= valid_at).astype(float)
    data["div_clear"] = np.zeros_like(time)
    for bit in range(10):
        data[f"count{bit}"] = np.where(time >= valid_at, (count >> bit) & 1, 0).astype(float)
    return data


PHASE = {"name": "m", "kind": "measure", "start": 0.5 * US, "cleared": 0.8 * US, "result": 5.5 * US}


def test_frequency_error_known_answers():
    assert cc.frequency_error(750, 24e9) == pytest.approx(0.0)
    assert cc.frequency_error(703, 22.5e9) == pytest.approx(100 * 0.004e9 / 22.5e9)
    # a count of half the frequency is 50 % off, whichever side it lies
    assert cc.frequency_error(375, 24e9) == pytest.approx(50.0)
    assert cc.frequency_error(1125, 24e9) == pytest.approx(50.0)


def test_measurement_within_one_count_passes():
    checks, errors = cc.evaluate(table(750), [PHASE])
    assert all(passed for _, passed, _ in checks)
    assert errors == [pytest.approx(0.0)]


def test_count_off_by_a_few_fails():
    checks, errors = cc.evaluate(table(742), [PHASE])
    failed = [name for name, passed, _ in checks if not passed]
    assert failed == ["m: count within one of the model's"]
    assert errors[0] == pytest.approx(100 * 8 / 750)


def test_worst_error_in_both_orders():
    low, high = table(751), table(745)
    _, first = cc.evaluate(low, [PHASE])
    _, second = cc.evaluate(high, [PHASE])
    assert cc.summary([], first + second)[0] == pytest.approx(cc.summary([], second + first)[0])
    assert cc.summary([], first + second)[0] == pytest.approx(100 * 5 / 750)


def test_summary_counts_failures_and_needs_a_measurement():
    checks = [("a", True, ""), ("b", False, ""), ("c", False, "")]
    assert cc.summary(checks, [0.1])[1] == 2
    with pytest.raises(ValueError):
        cc.summary(checks, [])


def test_missing_window_fails():
    data = table(750)
    data["window"][:] = 0.0
    with pytest.raises(ValueError):
        cc.evaluate(data, [PHASE])


def test_level_between_rails_fails():
    data = table(750)
    data["valid"][:] = 0.5
    with pytest.raises(ValueError):
        cc.evaluate(data, [PHASE])


@pytest.mark.parametrize("name", ["counter_table_garbled.dat", "counter_table_short_row.dat"])
def test_garbled_table_fails(name):
    with pytest.raises(ValueError):
        cc.load(os.path.join(CASES, name))
