"""Checks of the counter bench (benches/counter.py) on its sampled waveforms."""
import numpy as np

WINDOW_S = 100 * 40e-9
DIVIDE = 128
COLUMNS = ["time", "vtune", "fmon", "window", "valid", "div_clear"] + [f"count{bit}" for bit in range(10)]


def load(path):
    """The bench's table as a dict of arrays; a short or garbled table fails."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {len(COLUMNS)}")
    if table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: too few rows or values that are not numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def logic(data, name, t):
    """A digital column at time t as 0 or 1; a level between the rails fails."""
    level = float(np.interp(t, data["time"], data[name]))
    if 0.1 < level < 0.9:
        raise ValueError(f"{name} is {level:.3f} V at {t * 1e6:.3f} us, neither 0 nor 1")
    return int(level > 0.5)


def count_at(data, t):
    return sum(logic(data, f"count{bit}", t) << bit for bit in range(10))


def window_edges(data, t_from, t_to):
    """Rise and fall times of the one window that opens between t_from and t_to."""
    time, window = data["time"], data["window"]
    inside = (time >= t_from) & (time <= t_to)
    level = window[inside] > 0.5
    steps = np.flatnonzero(np.diff(level.astype(int)))
    if len(steps) != 2 or level[steps[0]] or not level[steps[0] + 1]:
        raise ValueError(f"expected one window between {t_from * 1e6:.2f} and {t_to * 1e6:.2f} us, "
                         f"found {len(steps)} edges")
    edge_times = time[inside]
    return edge_times[steps[0] + 1], edge_times[steps[1] + 1]


def mean_over(data, name, t_from, t_to):
    time = data["time"]
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples of {name} between {t_from} and {t_to}")
    return float(np.trapezoid(data[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def frequency_error(count, f_model_hz):
    """Reported frequency (count x 32 MHz) against the model's, in %."""
    return 100.0 * abs(count * DIVIDE / WINDOW_S - f_model_hz) / f_model_hz


def evaluate(data, phases):
    """Run each phase's checks. Returns (checks, errors): checks as (name, passed, detail),
    errors as the frequency error in % of every measured window."""
    checks, errors = [], []

    def check(name, passed, detail):
        checks.append((name, bool(passed), detail))

    for phase in phases:
        tag = phase["name"]
        if "before" in phase:
            before = count_at(data, phase["before"])
            check(f"{tag}: count held before start", before > 0, f"count {before}")
        if "cleared" in phase:
            t = phase["cleared"]
            valid, count = logic(data, "valid", t), count_at(data, t)
            check(f"{tag}: start clears valid and count", valid == 0 and count == 0,
                  f"valid {valid}, count {count}")
        if phase["kind"] == "measure":
            rise, fall = window_edges(data, phase["start"], phase["result"])
            f_model = mean_over(data, "fmon", rise, fall) * 1e9
            valid, count = logic(data, "valid", phase["result"]), count_at(data, phase["result"])
            expected = f_model / DIVIDE * WINDOW_S
            error = frequency_error(count, f_model)
            errors.append(error)
            check(f"{tag}: valid after the window", valid == 1, f"valid {valid}")
            check(f"{tag}: count within one of the model's", abs(count - expected) <= 1.0,
                  f"count {count}, model {expected:.2f} ({f_model / 1e9:.4f} GHz), "
                  f"window {(fall - rise) * 1e6:.4f} us, error {error:.3f} %")
        elif phase["kind"] == "timeout":
            valid, count = logic(data, "valid", phase["result"]), count_at(data, phase["result"])
            check(f"{tag}: time-out gives valid with count 0", valid == 1 and count == 0,
                  f"valid {valid}, count {count}")
        elif phase["kind"] == "reset":
            busy = logic(data, "div_clear", phase["stopped"])
            check(f"{tag}: div_clk side busy when div_clk stops", busy == 0, f"clear flag {busy}")
            t = phase["in_reset"]
            clear, valid, count = logic(data, "div_clear", t), logic(data, "valid", t), count_at(data, t)
            check(f"{tag}: reset clears the div_clk side with div_clk stopped",
                  clear == 1 and valid == 0 and count == 0,
                  f"clear flag {clear}, valid {valid}, count {count}")
        else:
            raise ValueError(f"unknown phase kind {phase['kind']}")
    return checks, errors


def summary(checks, errors):
    """(worst frequency error in %, number of failed checks); no measured window fails."""
    if not errors:
        raise ValueError("no window was measured")
    return max(errors), sum(not passed for _, passed, _ in checks)
