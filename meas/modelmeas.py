"""Kemflux model tables: the tank's L_eq and Q and the capacitance on p/n at the resonance,
from .ac scans along the segmenter's trajectory, and the model's error figures."""
import math

import numpy as np

import kfmeas as km

TWO_PI = 2 * math.pi


def f_model(leq, cap, q):
    """The model's frequency: f_LC / sqrt(1 + 1/Q^2), f_LC = 1 / (2 pi sqrt(L_eq C))."""
    leq = np.asarray(leq, float)
    cap = np.asarray(cap, float)
    q = np.asarray(q, float)
    if np.any(leq <= 0) or np.any(cap <= 0) or np.any(q <= 0):
        raise km.MeasError("L_eq, C and Q must be positive")
    return 1 / (TWO_PI * np.sqrt(leq * cap)) / np.sqrt(1 + 1 / q**2)


def capacitance(f, y):
    """Capacitance of an admittance: Im(Y) / (2 pi f), at each frequency."""
    return np.imag(y) / (TWO_PI * np.asarray(f, float))


def rising_zero(f, g):
    """The first frequency where g(f) rises through zero, linearly interpolated."""
    f = np.asarray(f, float)
    g = np.asarray(g, float)
    idx = np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]
    if len(idx) == 0:
        raise km.MeasError(f"no rising zero in {f[0]:.6g}..{f[-1]:.6g} Hz")
    i = int(idx[0])
    return float(f[i] + g[i] / (g[i] - g[i + 1]) * (f[i + 1] - f[i]))


def at(f, values, f0):
    """values (real or complex) at f0, linearly interpolated on the scan f."""
    f = np.asarray(f, float)
    if not f[0] <= f0 <= f[-1]:
        raise km.MeasError(f"{f0:.6g} Hz outside the scan {f[0]:.6g}..{f[-1]:.6g} Hz")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(f0, f, values.real) + 1j * np.interp(f0, f, values.imag))
    return float(np.interp(f0, f, values))


def tank_point(f, y_tank, c_load, c_core, f_start=24e9):
    """One table point. y_tank: the tank's admittance across p/n (complex, on the scan f);
    c_load: the capacitance of what else hangs on p/n, from the same scan (F, per
    frequency); c_core: the core's capacitance at its working swing (F, constant).
    The resonance Im(Y_tank) + w C = 0 is found with C taken at f_start, C is taken again
    there and the resonance found once more. Returns dict(f0, leq, q, cap): L_eq and Q of
    the tank's series form at f0, Z = R + j w L_eq, Q = w L_eq / R, and the total C."""
    f = np.asarray(f, float)
    y_tank = np.asarray(y_tank, complex)
    w = TWO_PI * f
    cap = at(f, c_load, f_start) + c_core
    f1 = rising_zero(f, y_tank.imag + w * cap)
    cap = at(f, c_load, f1) + c_core
    f0 = rising_zero(f, y_tank.imag + w * cap)
    z = 1 / at(f, y_tank, f0)
    if z.imag <= 0 or z.real <= 0:
        raise km.MeasError(f"tank at {f0:.6g} Hz is not a lossy inductor: Z = {z:.4g}")
    leq = z.imag / (TWO_PI * f0)
    return dict(f0=f0, leq=leq, q=z.imag / z.real, cap=cap)


def along(vt, vt_cal, c_cal):
    """A calibration figure at each vtune: linear between calibration points, held beyond."""
    vt_cal = np.asarray(vt_cal, float)
    if len(vt_cal) < 2 or np.any(np.diff(vt_cal) <= 0):
        raise km.MeasError("at least two calibration points, rising in vtune")
    return np.interp(vt, vt_cal, c_cal)


def worst_error(vt, f_model_hz, f_ref_hz):
    """The largest |f_model / f_ref - 1| over the levels: returns (error, vtune, signed)."""
    vt = np.asarray(vt, float)
    fm = np.asarray(f_model_hz, float)
    fr = np.asarray(f_ref_hz, float)
    if not (vt.shape == fm.shape == fr.shape) or vt.ndim != 1 or len(vt) == 0:
        raise km.MeasError("levels, model and reference frequencies differ in length")
    if not (np.all(np.isfinite(fm)) and np.all(np.isfinite(fr))) or np.any(fr <= 0):
        raise km.MeasError("non-finite or non-positive frequency")
    err = fm / fr - 1
    j = int(np.argmax(np.abs(err)))
    return float(abs(err[j])), float(vt[j]), float(err[j])
