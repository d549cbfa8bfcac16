"""The chopped mode's noise in a conversion, an estimate from .noise.

ngspice has no periodic noise analysis, and its devices are silent in a transient.
"""

import numpy as np

from .figures import MeasureError

N = 2000  # samples a conversion, 1000 pairs: CHOP flips between samples
T = 1e-6  # sampling period, 1 MS/s
RESOLVED = 16  # kernels resolved up to RESOLVED/T
STEPS_A_LOBE = 32  # fine grid steps per 1/(NT)
TAIL = 0.01  # largest f S(f) at the sweep's end, as a share of the power within
FLAT = 0.1  # the white part's largest rise from 1 kHz down to the first point


def kernel(f, chopped, n=N, t=T):
    """|W_alt(f)|^2 (chopped) or |W_sum(f)|^2, on a grid of f in Hz.

    W_sum(f) = (1/N) sum_k exp(-j 2 pi f k T), the mean of the samples:
    |W_sum|^2 = [sin(pi f N T) / (N sin(pi f T))]^2. W_alt has (-1)^k in the
    sum, so |W_alt(f)|^2 = |W_sum(f - 1/(2T))|^2.
    """
    x = np.mod(np.asarray(f, dtype=float) * t - (0.5 if chopped else 0.0), 1.0)
    den = n * np.sin(np.pi * x)
    num = np.sin(np.pi * n * x)
    out = np.ones_like(x)
    lobe = np.abs(den) > 1e-9 * n
    out[lobe] = (num[lobe] / den[lobe]) ** 2
    return out


def _to_points(logf, fine, w):
    """Weights on the sweep's points of the integrals sum(w * S(fine)), S taken
    linear in log f between the points."""
    x = np.log(fine)
    j = np.clip(np.searchsorted(logf, x, side="right") - 1, 0, logf.size - 2)
    a = (x - logf[j]) / (logf[j + 1] - logf[j])
    size = logf.size
    return np.bincount(j, w * (1 - a), size) + np.bincount(j + 1, w * a, size)


def _trapezoid(x):
    d = np.diff(x)
    w = np.zeros_like(x)
    w[:-1] += d / 2
    w[1:] += d / 2
    return w


def weights(freq, chopped, n=N, t=T):
    """w such that w @ S is the integral of S |W|^2 df over the sweep.

    S is taken linear in log f between the sweep's points (within 0.2 % of a
    power law at 20 points a decade). The kernels' lobes are 1/(NT) wide with
    period 1/T: they are resolved on a fine grid up to RESOLVED/T, where the
    spectra still bend within a period, and above it replaced by their mean
    1/N, exact between multiples of 1/(2T) since they are even and periodic.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must be positive and strictly increasing")
    edge = RESOLVED / t
    if freq[-1] <= edge:
        raise MeasureError(f"the sweep ends at {freq[-1]:.4g} Hz, not beyond {edge:.4g} Hz")
    logf = np.log(freq)
    step = 1 / (n * t) / STEPS_A_LOBE
    near = np.union1d(np.geomspace(freq[0], edge, 4000), np.arange(step, edge, step))
    near = near[(near >= freq[0]) & (near <= edge)]
    w = _to_points(logf, near, _trapezoid(near) * kernel(near, chopped, n, t))
    far = np.geomspace(edge, freq[-1], 20000)
    return w + _to_points(logf, far, _trapezoid(far) / n)


def integral(freq, power):
    """The integral of a power density over the sweep, linear in log f between points."""
    freq = np.asarray(freq, dtype=float)
    fine = np.geomspace(freq[0], freq[-1], 100 * freq.size)
    return float(_to_points(np.log(freq), fine, _trapezoid(fine)) @ power)


def rolled_off(freq, power):
    """The output noise power per unit of ln f at the sweep's end, f S(f), as
    a share of the power within the sweep (the power beyond, were S to fall as
    1/f^2 there); raises unless it is under TAIL."""
    freq, power = np.asarray(freq, dtype=float), np.asarray(power, dtype=float)
    share = freq[-1] * power[-1] / integral(freq, power)
    if not share <= TAIL:
        raise MeasureError(f"the output noise has not rolled off at {freq[-1]:.3g} Hz: f S(f) there is "
                           f"{100 * share:.2g} % of the power within the sweep, more than {100 * TAIL:g} %")
    return share


def white(total, flicker):
    """A device's power density without its 1/f part (densities in V/rtHz)."""
    total, flicker = np.asarray(total, dtype=float), np.asarray(flicker, dtype=float)
    if np.any(flicker ** 2 > total ** 2 * (1 + 1e-9)):
        raise MeasureError("a flicker part exceeds its device's total")
    return np.maximum(total ** 2 - flicker ** 2, 0.0)


def share(straight, crossed):
    """The chopped share of a device's output noise power, from OUT's change
    for its threshold shift in each phase.

    The change is c + a straight and c - a crossed, so sample k of a chopped
    conversion carries c + (-1)^k a: its noise power splits into a^2 under
    the alternating pattern and c^2 under the sum. The two do not mix, since
    for an even N the patterns' cross term vanishes.
    """
    a, c = (straight - crossed) / 2, (straight + crossed) / 2
    return a * a / (a * a + c * c) if a * a + c * c > 0 else 0.0


def conversion(freq, spectrum, devices, shares, n=N, t=T):
    """The conversion's rms noise from each device's output noise.

    The conversion is the mean of N samples of OUT. Chopped, a device's
    output noise power is integrated against |W_alt|^2 for its chopped share
    and against |W_sum|^2 for the rest; unchopped, every device's against
    |W_sum|^2. The white figures take each device's 1/f part out:
    total^2 - flicker^2.

    freq: the sweep (Hz), from 1 Hz; spectrum: the total output noise
    (V/rtHz); devices: {name: (total, flicker)} in V/rtHz at OUT, from a
    .noise run with one point per summary, flicker None for a device with no
    1/f part; shares: {name: chopped share}, 0 for a name not in it. Returns
    the figures in uV, their ratios and the 1/f variance as a percentage of
    the white, and f S(f) at the sweep's end as a share of the power within.
    Raises if the output has not rolled off, if the devices do not add up to
    the output noise, or if the white part rises below 1 kHz.
    """
    freq = np.asarray(freq, dtype=float)
    if not set(shares) <= set(devices):
        raise MeasureError(f"a share for {', '.join(sorted(set(shares) - set(devices)))}, not among the devices")
    if any(not 0 <= value <= 1 for value in shares.values()):
        raise MeasureError("a chopped share outside 0 to 1")
    power = np.asarray(spectrum, dtype=float) ** 2
    total = sum(np.asarray(s, dtype=float) ** 2 for s, _ in devices.values())
    if np.max(np.abs(total - power) / power) > 1e-6:
        raise MeasureError("the devices' noise does not add up to the output noise: a device is missing")
    tail = rolled_off(freq, power)
    kept = {name: white(s, fl) if fl is not None else np.asarray(s, dtype=float) ** 2
            for name, (s, fl) in devices.items()}
    kept_sum = sum(kept.values())
    low = int(np.searchsorted(freq, 1e3))
    if low >= freq.size or kept_sum[0] > (1 + FLAT) * kept_sum[low]:
        raise MeasureError("the white part rises below 1 kHz: a 1/f part was not taken out")
    alt, add = weights(freq, True, n, t), weights(freq, False, n, t)

    def variance(psd, chopped):
        return sum(psd[name] @ (shares.get(name, 0.0) * alt + (1 - shares.get(name, 0.0)) * add if chopped
                                else add) for name in devices)

    full = {name: np.asarray(s, dtype=float) ** 2 for name, (s, _) in devices.items()}
    rms = {key: 1e6 * np.sqrt(variance(psd, chopped))
           for key, psd, chopped in (("chopped_uv", full, True), ("chopped_white_uv", kept, True),
                                     ("unchopped_uv", full, False), ("unchopped_white_uv", kept, False))}
    for mode in ("chop", "unchop"):
        whole, part = rms[f"{mode}ped_uv"], rms[f"{mode}ped_white_uv"]
        rms[f"{mode}_ratio"] = whole / part
        rms[f"{mode}_flicker_pct"] = 100 * (whole ** 2 - part ** 2) / part ** 2
    return rms, tail
