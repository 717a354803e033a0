import math

import numpy as np


class SpectrumError(ValueError):
    pass


def record(samples, signal_bin):
    """The samples as a float array, after the checks that coherent sampling needs."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise SpectrumError(f"need a one-dimensional record of at least 8 samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds non-finite samples")
    n = x.size
    if signal_bin != int(signal_bin) or not 0 < signal_bin < n / 2:
        raise SpectrumError(f"signal bin {signal_bin} is not between 0 and {n // 2} exclusive")
    if math.gcd(int(signal_bin), n) != 1:
        raise SpectrumError(f"signal bin {signal_bin} shares a factor with {n} samples, so the record repeats")
    return x


def folded_bin(k, n):
    """Bin in 0..n/2 where a tone of k cycles per record lands after sampling."""
    k = int(k) % n
    return min(k, n - k)


def amplitudes(x):
    """Peak amplitude of the tone in each bin 0..n/2: |X[k]| 2/n, without the 2 at DC and Nyquist."""
    n = x.size
    a = np.abs(np.fft.rfft(x)) / n
    a[1:(n + 1) // 2] *= 2
    return a


def check_fundamental(x, a, signal_bin):
    swing = np.max(np.abs(x - x.mean()))
    if swing == 0 or a[signal_bin] < 1e-9 * swing:
        raise SpectrumError(f"bin {signal_bin} holds no tone")


def tone_amplitude(samples, signal_bin):
    x = record(samples, signal_bin)
    return amplitudes(x)[signal_bin]


def harmonic_dbc(samples, signal_bin, order):
    """Harmonic `order` relative to the fundamental, in dBc, found at its folded bin."""
    x = record(samples, signal_bin)
    n = x.size
    k = folded_bin(order * signal_bin, n)
    if k in (0, signal_bin):
        raise SpectrumError(f"harmonic {order} of bin {signal_bin} folds onto bin {k} in {n} samples")
    a = amplitudes(x)
    check_fundamental(x, a, signal_bin)
    if a[k] == 0:
        return -math.inf
    return 20 * math.log10(a[k] / a[signal_bin])


def sndr_db(samples, signal_bin):
    """Fundamental power over all other power except DC (Parseval on the AC part)."""
    x = record(samples, signal_bin)
    a = amplitudes(x)
    check_fundamental(x, a, signal_bin)
    p_total = np.mean((x - x.mean()) ** 2)
    p_signal = a[signal_bin] ** 2 / 2
    p_rest = p_total - p_signal
    if p_rest <= 0:
        return math.inf
    return 10 * math.log10(p_signal / p_rest)
