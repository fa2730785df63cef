"""Noise budget of the locked loop: the ring's phase noise from its impulse sensitivity, the MASH's
divider error and its fold by pump mismatch, each source's transfer to the output, and jitter."""

import math

import numpy as np
from scipy import optimize, signal

from model.linear import ModelError

F_REF = 50e6
F_OUT = 790e6
BAND_HZ = (10e3, 25e6)
SOURCES = ("ring", "mash", "fold", "ota", "bias", "r", "pump", "pfd")

# Welch segment of the MASH's divider error, in divisions
MASH_SEGMENT = 32768


def sensitivity(shifts, period, charge):
    """Impulse sensitivity in radians per coulomb; an earlier edge is a phase advance."""
    return -2 * np.pi * np.asarray(shifts, float) / period / charge


def on_grid(phases, values, grid):
    """Periodic linear interpolation of samples over one cycle onto other phases."""
    order = np.argsort(phases)
    x = np.asarray(phases, float)[order]
    y = np.asarray(values, float)[order]
    return np.interp(np.asarray(grid, float) % 1.0, np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def ring_phase_noise(h, white, flicker, f):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) of one node, white and flicker parts.

    h holds the node's sensitivity at each phase of a uniform grid, white the node's
    white current noise there (A^2/Hz) and flicker each device's flicker density there
    (phases by frequencies). White noise adds power over the cycle; a device's flicker
    is slow, so it adds its amplitude weighted by h before squaring.
    """
    h = np.asarray(h, float)
    f = np.asarray(f, float)
    omega2 = (2 * np.pi * f) ** 2
    white_part = np.mean(h ** 2 * np.asarray(white, float)) / omega2
    flicker_part = np.zeros_like(f)
    for density in flicker.values():
        density = np.asarray(density, float)
        if density.shape != (len(h), len(f)):
            raise ModelError("a device's flicker density does not match the grid")
        flicker_part += (h @ np.sqrt(density) / len(h)) ** 2
    return white_part * np.ones_like(f), flicker_part / omega2


def divider_error(ratios):
    """The divider edge's lag behind an ideal N.frac divider, in VCO cycles, once a division."""
    ratios = np.asarray(ratios, float)
    error = np.cumsum(ratios - ratios.mean())
    return error - error.mean()


def sequence_psd(values, rate=F_REF, segment=MASH_SEGMENT):
    """One-sided density of a sequence taken once a reference cycle (units^2/Hz)."""
    return signal.welch(np.asarray(values, float), fs=rate, window="hann", nperseg=segment, detrend="linear",
                        scaling="density")


def folded_error(lag_s, mismatch, reset_s):
    """The part of each cycle's pump charge that mismatch adds, as seconds of phase error.

    With up = I (1 + m/2), down = I (1 - m/2) and both on for the reset pulse, a
    cycle with error dt delivers I (dt + m reset + m |dt| / 2). The loop settles where
    the mean charge is zero, so the errors carry an offset, and the rest of
    m |dt| / 2 is noise that the |.| folds down from the MASH's high band.
    """
    lag = np.asarray(lag_s, float)

    def mean_charge(offset):
        return np.mean(lag + offset) + mismatch * reset_s + 0.5 * mismatch * np.mean(np.abs(lag + offset))

    span = 10 * (np.max(np.abs(lag)) + reset_s)
    offset = optimize.brentq(mean_charge, -span, span, xtol=1e-18)
    folded = 0.5 * mismatch * np.abs(lag + offset)
    return offset, folded - folded.mean()


def transfers(model, f, kvco, dc_gain):
    """Each entry point's transfer to the output phase, on frequencies f.

    ref: radians at the phase detector; pump: amps into vctrl; vctrl and vreg: volts;
    vco: radians of the free-running ring. kvco is the gain from vctrl through the
    regulator, so the ring's gain from its own supply is kvco over the regulator's DC gain.
    """
    f = np.asarray(f, float)
    gain = np.asarray(model.open_loop(f), complex)
    rejection = 1 / (1 + gain)
    return {
        "ref": model.n * gain * rejection,
        "pump": model.n * gain * rejection * 2 * np.pi / model.icp,
        "vctrl": kvco * model.regulator(f) / (1j * f) * rejection,
        "vreg": kvco / dc_gain / (1j * f) * rejection,
        "vco": rejection,
    }


def log_interp(f_from, density, f_to):
    density = np.maximum(np.asarray(density, float), 1e-300)
    return 10 ** np.interp(np.log10(f_to), np.log10(f_from), np.log10(density))


def jitter_s(f, phase_density, band=BAND_HZ, carrier=F_OUT):
    """rms jitter from a one-sided phase noise density S_phi (rad^2/Hz) over a band of offsets."""
    f = np.asarray(f, float)
    density = np.asarray(phase_density, float)
    if len(f) != len(density) or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("the phase noise is not a density on rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the phase noise holds a negative or non-finite value")
    if f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999:
        raise ModelError(f"the phase noise covers {f[0]:.3g} to {f[-1]:.3g} Hz, not the whole band")
    inside = (f >= band[0]) & (f <= band[1])
    grid = np.concatenate([[band[0]], f[inside], [band[1]]])
    values = np.interp(grid, f, density)
    return math.sqrt(np.trapezoid(values, grid)) / (2 * math.pi * carrier)


def dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density, float) / 2)


def binned(f, density, centres):
    """Mean density in a log bin around each centre, so line spectra keep their power."""
    edges = np.sqrt(centres[1:] * centres[:-1])
    edges = np.concatenate([[centres[0] ** 2 / edges[0]], edges, [centres[-1] ** 2 / edges[-1]]])
    values = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (f >= low) & (f < high)
        values.append(np.mean(density[inside]) if np.any(inside) else np.interp(np.sqrt(low * high), f, density))
    return np.array(values)

