"""Figures of merit from simulated vectors: loop gain, settling, spread, spot noise.

Data a function cannot measure raises MeasureError, never a wrong number.
"""

import numpy as np


class MeasureError(ValueError):
    """Data from which the figure cannot be measured."""


def _vectors(*arrays, dtype=float):
    out = [np.asarray(a, dtype=dtype) for a in arrays]
    n = out[0].shape
    if len(n) != 1 or n[0] == 0:
        raise MeasureError("expected non-empty one-dimensional arrays")
    for a in out:
        if a.shape != n:
            raise MeasureError(f"arrays of different shapes: {[b.shape for b in out]}")
        if not np.all(np.isfinite(a)):
            raise MeasureError("NaN or infinite value in the data")
    return out


def _increasing(x, what):
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} must have two or more strictly increasing points")


def return_ratio(tv, ti):
    """Loop gain T from Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2).

    tv = -v(pa)/v(pb) of the voltage-injection run, ti = -i(vm1)/i(vm2) of
    the current-injection run (complex, one value a frequency). The result is
    exact for any source and load impedance at the break.
    """
    tv, ti = _vectors(tv, ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossing(freq, T):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the loop gain T.

    T is the return ratio: positive real at low frequency for negative
    feedback (its phase at the first point must lie within +-90 degrees).
    f_c is the first point where |T| falls through 1, interpolated linearly
    in log f against log |T|; the phase of T (numpy.unwrap of its angle from
    the lowest frequency, in degrees) is interpolated there the same way, and
    PM = 180 + phase. Raises MeasureError if |T| < 1 at the first point, if
    |T| never falls below 1, or on empty, mismatched or non-finite arrays.
    """
    freq, = _vectors(freq)
    T, = _vectors(T, dtype=complex)
    if freq.shape != T.shape:
        raise MeasureError(f"freq and T differ in shape: {freq.shape}, {T.shape}")
    _increasing(freq, "freq")
    if freq[0] <= 0 or np.any(T == 0):
        raise MeasureError("freq must be positive and T non-zero")
    mag = np.log(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    if mag[0] < 0:
        raise MeasureError(f"|T| = {np.exp(mag[0]):.3g} < 1 at the first point")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T is not positive at low frequency (phase {phase[0]:.1f} deg)")
    below = np.flatnonzero(mag < 0)
    if below.size == 0:
        raise MeasureError("|T| never falls below 1")
    k = below[0] - 1
    frac = mag[k] / (mag[k] - mag[k + 1])
    logf = np.log(freq)
    f_c = np.exp(logf[k] + frac * (logf[k + 1] - logf[k]))
    return float(f_c), float(180.0 + phase[k] + frac * (phase[k + 1] - phase[k]))


def final_value(t, v, t1):
    """The waveform v(t) at t1, interpolated linearly between samples."""
    t, v = _vectors(t, v)
    _increasing(t, "t")
    if not t[0] <= t1 <= t[-1]:
        raise MeasureError(f"t1 = {t1:g} outside the waveform [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(t1, t, v))


def settling(t, v, t0, t1, band, min_samples=10):
    """Settling time of one edge: from t0 to the last exit of the band in [t0, t1].

    t0 is the midpoint of the source edge, t1 the end of the window (just
    before the next edge), band the half-width of the band in the units of v.
    The final value is v(t1). The waveform is taken as linear between
    samples, with points added at t0 and t1; the result is the last instant
    in [t0, t1] at which |v - final| leaves the band, minus t0, or 0.0 if v is
    inside the band from t0 on. Raises MeasureError if that last exit is in
    the last 10 % of the window (not settled well inside it, so v(t1) is not
    trusted as the final value), if the window holds fewer than min_samples
    samples, or if t0 and t1 are not an increasing pair inside the waveform.
    """
    t, v = _vectors(t, v)
    _increasing(t, "t")
    if not (np.isfinite(band) and band > 0):
        raise MeasureError(f"band must be positive, got {band!r}")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < min_samples:
        raise MeasureError(f"fewer than {min_samples} samples in [{t0:g}, {t1:g}]")
    tw = np.concatenate(([t0], t[inside], [t1]))
    dev = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    dev -= dev[-1]
    out = np.flatnonzero(np.abs(dev) > band)
    if out.size == 0:
        return 0.0
    k = out[-1]
    edge = np.copysign(band, dev[k])
    t_exit = tw[k] + (tw[k + 1] - tw[k]) * (dev[k] - edge) / (dev[k] - dev[k + 1])
    if t_exit > t0 + 0.9 * (t1 - t0):
        raise MeasureError(
            f"last exit of the band at {t_exit:g}, in the last 10 % of [{t0:g}, {t1:g}]"
        )
    return float(t_exit - t0)


def spread_pct(values):
    """(max - min) / min * 100 over two or more positive, finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("spread needs two or more values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"spread needs positive finite values, got {values.tolist()}")
    return float((values.max() - values.min()) / values.min() * 100.0)


def spot(freq, density, f0):
    """Spectral density at f0, interpolated linearly in log f against log density.

    freq strictly increasing and positive, density positive; f0 inside
    [freq[0], freq[-1]], else MeasureError.
    """
    freq, density = _vectors(freq, density)
    _increasing(freq, "freq")
    if freq[0] <= 0 or np.any(density <= 0):
        raise MeasureError("freq and density must be positive")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"f0 = {f0:g} outside the sweep [{freq[0]:g}, {freq[-1]:g}]")
    return float(np.exp(np.interp(np.log(f0), np.log(freq), np.log(density))))


def noise_shares(freq, total, sources, f0):
    """Each source's share of the output noise power at f0.

    total and each of sources (a dict of name to spectrum) are noise
    densities in V/rtHz on the same freq, as ngspice's .noise gives them with
    one point per summary; a share is (source/total)^2 at f0, interpolated as
    spot() does. Raises MeasureError where spot() would, when a source is
    larger than the total, or when the shares add up to more than the whole.
    """
    whole = spot(freq, total, f0)
    shares = {name: (spot(freq, spectrum, f0) / whole) ** 2 for name, spectrum in sources.items()}
    if sum(shares.values()) > 1 + 1e-6:
        raise MeasureError(f"the sources' shares add up to {sum(shares.values()):.4g} of the total")
    return shares
