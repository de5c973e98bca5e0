"""Spectrum measurement of Rolid (the specification, Terms: Test tone, SFDR, SNDR).

The record is the continuous output over exactly N clock periods T, sampled uniformly with an
integer number M of points per period: either a simulated waveform resampled onto that grid
(`resample`) or ideal held samples (`hold`, a zero-order hold of M points a sample). With
M = 1 the record is the sample sequence itself, without the hold's sinc.

The FFT of the record (no window: the tone is coherent) has bins 0..M N / 2 at f = bin / (N T).
The DC bin is the offset, reported apart and left out of both figures:

    SFDR = carrier bin k over the largest other bin in 1 .. N/2 (up to fs/2 = 125 MHz,
           inclusive), in dBc;
    SNDR = carrier over the sum of all other bins in 1 .. floor(100 MHz N T), in dB.

Both are taken on the continuous spectrum, so the hold's sinc shapes carrier, spurs and noise.
"""

import math

import numpy as np

T_CLOCK = 4e-9        # 250 MS/s
F_SNDR = 100e6        # SNDR band edge


def _posint(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer, got {type(value).__name__} {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be >= 1, got {value}")
    return int(value)


def tone_codes(N, k):
    """Codes of the test tone: code(n) = round(127.5 + 127.5 sin(2 pi k n / N)), n = 0..N-1.

    k must be odd and coprime with N (coherent, every phase distinct) and below N/2.
    The phase is reduced exactly first, m = (k n) mod N, so sin(2 pi m / N) is evaluated on
    0 <= 2 pi m / N < 2 pi in float64 (numpy.sin). Rounding is numpy.round: half to even.
    The only exact tie is m = 0 (127.5, rounded to 128); at m = N/2 the float sin(pi) =
    1.2e-16 puts the value just above 127.5, which also gives 128. No other sample lies
    within 1e-6 of a tie for the tones used (tests/test_spectrum.py checks it), so any
    correct float64 sine gives the same codes. The RTL bench reads these codes from the
    vector files rather than computing them again.
    """
    N = _posint("N", N)
    k = _posint("k", k)
    if k % 2 == 0 or math.gcd(k, N) != 1 or 2 * k >= N:
        raise ValueError(f"k must be odd, coprime with N and below N/2; got N = {N}, k = {k}")
    m = (k * np.arange(N)) % N
    x = 127.5 + 127.5 * np.sin(2 * np.pi * m / N)
    return np.round(x).astype(np.int64)


def hold(samples, M):
    """Ideal zero-order hold: each sample repeated M times (M points per period)."""
    M = _posint("M", M)
    return np.repeat(np.asarray(samples, dtype=float), M)


def resample(t, y, t0, N, M, T=T_CLOCK):
    """Linear interpolation of a nonuniform waveform (t, y), e.g. from ngspice, onto N M
    uniform points t0 + j T / M, j = 0..N M - 1, covering [t0, t0 + N T)."""
    N = _posint("N", N)
    M = _posint("M", M)
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError("t and y must be 1-D arrays of the same length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("t or y holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not nondecreasing")
    grid = t0 + np.arange(N * M) * (T / M)
    tol = 1e-6 * T / M
    if t[0] > grid[0] + tol or t[-1] < grid[-1] - tol:
        raise ValueError(f"waveform spans {t[0]:.4g}..{t[-1]:.4g} s, record needs "
                         f"{grid[0]:.4g}..{grid[-1]:.4g} s")
    return np.interp(grid, t, y)


def analyse(y, N, M, k, T=T_CLOCK):
    """SFDR, SNDR, offset, carrier amplitude and worst spur of a coherent record y of N M
    points (M per period T, N periods) holding a tone in bin k."""
    N = _posint("N", N)
    M = _posint("M", M)
    k = _posint("k", k)
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) != N * M:
        raise ValueError(f"record must have N M = {N * M} points, has {y.size}")
    if not np.all(np.isfinite(y)):
        raise ValueError("record holds a non-finite value")
    if 2 * k >= N:
        raise ValueError(f"carrier bin k = {k} must lie below N/2 = {N / 2}")
    Y = np.fft.rfft(y) / (N * M)
    power = 2.0 * np.abs(Y) ** 2            # one-sided power of a real tone in each bin
    power[0] = abs(Y[0]) ** 2
    if (N * M) % 2 == 0:
        power[-1] = abs(Y[-1]) ** 2         # the record's own Nyquist bin is not doubled
    sfdr_bins = np.arange(1, N // 2 + 1)
    sfdr_bins = sfdr_bins[sfdr_bins != k]
    worst = int(sfdr_bins[np.argmax(power[sfdr_bins])])
    n_band = int(math.floor(F_SNDR * N * T * (1 + 1e-12)))
    sndr_bins = np.arange(1, n_band + 1)
    sndr_bins = sndr_bins[sndr_bins != k]
    with np.errstate(divide="ignore"):
        sfdr_db = float(10 * np.log10(power[k] / power[worst]))
        sndr_db = float(10 * np.log10(power[k] / np.sum(power[sndr_bins])))
    return {
        "sfdr_db": sfdr_db,
        "sndr_db": sndr_db,
        "offset": float(Y[0].real),
        "carrier_amp": float(2 * abs(Y[k])),
        "carrier_hz": k / (N * T),
        "worst_spur_bin": worst,
        "worst_spur_hz": worst / (N * T),
        "sndr_band_bins": n_band,
    }


def dbc(y, N, M, k, T=T_CLOCK):
    """Frequencies and levels in dBc (against the carrier bin k) of bins 1 .. N/2 of a coherent
    record, as `analyse` weighs them; for plots."""
    N = _posint("N", N)
    M = _posint("M", M)
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) != N * M:
        raise ValueError(f"record must have N M = {N * M} points, has {y.size}")
    power = 2.0 * np.abs(np.fft.rfft(y) / (N * M)) ** 2
    bins = np.arange(1, N // 2 + 1)
    with np.errstate(divide="ignore"):
        return bins / (N * T), 10 * np.log10(power[bins] / power[k])
