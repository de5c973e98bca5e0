"""Tests of the spectrum measurement (model/spectrum.py), with the design review's DR3 check."""

import math

import numpy as np
import pytest
from scipy import integrate

from model.spectrum import analyse, hold, resample, tone_codes

T = 4e-9


# ---------------------------------------------------------------- test tone

@pytest.mark.parametrize("N,k", [(128, 51), (4096, 83), (4096, 613), (4096, 1229),
                                 (4096, 1637)])
def test_tone_codes(N, k):
    codes = tone_codes(N, k)
    assert codes.shape == (N,) and codes.min() == 0 and codes.max() == 255
    assert codes[0] == 128                       # 127.5 exactly, rounded half to even
    # No sample is near a rounding tie except the two documented ones (m = 0, m = N/2), so
    # the codes do not depend on the last bit of the sine.
    m = (k * np.arange(N)) % N
    x = 127.5 + 127.5 * np.sin(2 * np.pi * m / N)
    near = np.abs(x - np.floor(x) - 0.5) < 1e-6
    assert set(m[near].tolist()) == {0, N // 2}
    assert codes[m == N // 2][0] == 128


@pytest.mark.parametrize("N,k,exc", [(128, 50, ValueError), (128, 65, ValueError),
                                     (128, 51.0, TypeError), (128.0, 51, TypeError),
                                     (96, 3, ValueError), (128, 0, ValueError)])
def test_tone_codes_invalid(N, k, exc):
    with pytest.raises(exc):
        tone_codes(N, k)


# ---------------------------------------------------------------- measurement on known spectra

def synth(N, M, comps, dc=0.0):
    """Continuous sum of cosines sampled at M points per period: comps = [(bin, amp)]."""
    t = np.arange(N * M) / M                     # in periods
    y = np.full(N * M, dc)
    for b, a in comps:
        y += a * np.cos(2 * np.pi * b * t / N + 0.3 * b)
    return y


@pytest.mark.parametrize("M", [1, 8])
def test_analyse_known_tones(M):
    N, k = 256, 51                               # bins of 0.977 MHz; SNDR band 1..102
    comps = [(k, 100.0), (13, 0.1), (110, 0.3)]  # 110: above 100 MHz, below 125 MHz
    if M > 1:
        comps.append((140, 1.0))                 # above fs/2: in neither figure
    r = analyse(synth(N, M, comps, dc=3.0), N, M, k)
    assert r["sfdr_db"] == pytest.approx(20 * math.log10(100 / 0.3), abs=1e-9)
    assert r["worst_spur_bin"] == 110
    assert r["sndr_db"] == pytest.approx(20 * math.log10(100 / 0.1), abs=1e-9)
    assert r["offset"] == pytest.approx(3.0, abs=1e-12)
    assert r["carrier_amp"] == pytest.approx(100.0, rel=1e-12)
    assert r["carrier_hz"] == pytest.approx(51 / (256 * T))
    assert r["sndr_band_bins"] == 102


def test_analyse_fs2_bin_included():
    N, M, k = 256, 8, 51
    r = analyse(synth(N, M, [(k, 100.0), (N // 2, 0.5), (20, 0.2)]), N, M, k)
    assert r["worst_spur_bin"] == N // 2
    assert r["sfdr_db"] == pytest.approx(20 * math.log10(100 / 0.5), abs=1e-9)
    assert r["sndr_db"] == pytest.approx(20 * math.log10(100 / 0.2), abs=1e-9)


def test_hold_sinc():
    """A held tone's carrier is the sample amplitude times the hold's (discrete) sinc."""
    N, M, k = 128, 64, 51
    samples = 100.0 * np.sin(2 * np.pi * k * np.arange(N) / N)
    r = analyse(hold(samples, M), N, M, k)
    x = k / N
    assert r["carrier_amp"] == pytest.approx(100 * np.sin(np.pi * x) / (M * np.sin(np.pi * x / M)),
                                             rel=1e-9)
    assert r["carrier_amp"] == pytest.approx(100 * np.sinc(x), rel=1e-3)


def test_resample_nonuniform():
    rng = np.random.default_rng(1)
    N, M, t0 = 16, 4, 3e-9
    t = np.sort(np.concatenate([[0.0, t0, t0 + N * T], rng.uniform(0, t0 + N * T + 1e-9, 500)]))
    y = 2.0 + 1e8 * t                            # linear: interpolation is exact
    out = resample(t, y, t0, N, M)
    grid = t0 + np.arange(N * M) * T / M
    assert out == pytest.approx(2.0 + 1e8 * grid, rel=1e-12)
    with pytest.raises(ValueError):
        resample(t, y, t0 + 2e-9, N, M)          # record runs past the waveform's end
    with pytest.raises(ValueError):
        resample(t[::-1], y, t0, N, M)
    with pytest.raises(ValueError):
        resample(t, np.where(t > t0, np.nan, y), t0, N, M)


def test_resampled_sine_measures():
    """A finely sampled ngspice-like sine, resampled, measures its amplitude and a clean
    spectrum."""
    N, M, k = 128, 16, 51
    t = np.linspace(0, N * T, 20001)
    y = 0.5 * np.sin(2 * np.pi * k * t / (N * T))
    r = analyse(resample(t, y, 0.0, N, M), N, M, k)
    assert r["carrier_amp"] == pytest.approx(0.5, rel=1e-3)
    assert r["sfdr_db"] > 60


def test_analyse_rejects():
    y = np.zeros(128 * 4)
    with pytest.raises(ValueError):
        analyse(y[:-1], 128, 4, 51)
    with pytest.raises(ValueError):
        analyse(np.where(np.arange(512) == 3, np.nan, 0.0), 128, 4, 51)
    with pytest.raises(ValueError):
        analyse(y, 128, 4, 64)
    with pytest.raises(TypeError):
        analyse(y, 128, 4.0, 51)


# ---------------------------------------------------------------- DR3: the ideal 8-bit tone

def sndr_theory_db(N, k):
    """Quantisation-limited SNDR of the ideal 8-bit test tone, held, over 0..100 MHz.

    I_d(n) = 2 code(n) - 256 = 255 sin(2 pi k n / N) - 1 + e(n) in I_u, where e(n) is the
    rounding error times 2: uniform over one step of 2 I_u, so its power is 2^2 / 12 = 1/3.
    The carrier's power is 255^2 / 2. In the samples, over 0..fs/2:
        SNR = 10 log10(1.5 * 255^2) = 49.89 dB   (= 6.02 * 8 + 1.76 dB + 20 log10(255/256)).
    The error is white over 0..125 MHz; the band 0..100 MHz holds 100/125 of it:
        + 10 log10(125/100) = + 0.97 dB           -> 50.86 dB.
    The hold multiplies the continuous spectrum by sinc^2(f T): the carrier by
    sinc^2(f_in T), the noise by its mean over the band, (1/0.4) int_0^0.4 sinc^2(x) dx = 0.845
    (-0.73 dB):
        SNDR = 50.86 dB + 10 log10 sinc^2(f_in T) + 0.73 dB
             = 49.19 dB at 99.6 MHz, 51.59 dB at 5 MHz.
    The DC term -1 I_u is the offset, outside the figure.
    """
    x_in = k / N                                          # f_in T
    x_band = 100e6 * T                                    # 0.4
    mean_sinc2 = integrate.quad(lambda x: np.sinc(x) ** 2, 0, x_band)[0] / x_band
    return (10 * math.log10(1.5 * 255 ** 2) + 10 * math.log10(125 / 100)
            + 10 * math.log10(np.sinc(x_in) ** 2) - 10 * math.log10(mean_sinc2))


@pytest.mark.parametrize("N,k", [(128, 51), (4096, 83), (4096, 613), (4096, 1229),
                                 (4096, 1637)])
def test_dr3_ideal_tone(N, k):
    M = 16
    i_d = 2 * tone_codes(N, k) - 256                      # I_u
    r = analyse(hold(i_d, M), N, M, k)
    theory = sndr_theory_db(N, k)
    dc_dbc = 10 * math.log10((r["carrier_amp"] ** 2 / 2) / r["offset"] ** 2)
    msg = (f"N = {N}, k = {k} ({k / (N * T) / 1e6:.2f} MHz), M = {M}: "
           f"SFDR {r['sfdr_db']:.2f} dBc (worst bin {r['worst_spur_bin']}, "
           f"{r['worst_spur_hz'] / 1e6:.2f} MHz), SNDR {r['sndr_db']:.2f} dB against theory "
           f"{theory:.2f} dB, offset {r['offset']:.4f} I_u, carrier {r['carrier_amp']:.2f} I_u, "
           f"DC spur {dc_dbc:.2f} dBc if it were counted")
    assert abs(r["sndr_db"] - theory) <= 1.5, msg
    assert r["offset"] == pytest.approx(-1.0, abs=0.05), msg
    # The DC bin (mean I_d = -1 I_u, about -45 dBc, less with the hold at high f_in) would
    # set the SFDR if it were counted: it is not, and the quantisation spurs lie > 10 dB lower.
    assert dc_dbc < 45.2, msg
    assert r["worst_spur_bin"] >= 1, msg
    assert r["sfdr_db"] > dc_dbc + 10, msg
    # The ideal tone clears the 55 dBc row; with N = 128 at 99.6 MHz only by 0.9 dB (the
    # hold lowers the carrier by 2.40 dB, the worst spur at 60.5 MHz by 0.86 dB).
    assert r["sfdr_db"] >= 55.0, msg


def test_dr3_samples_without_hold():
    """The same tones as samples (M = 1): the theory without the hold, 50.86 dB."""
    for N, k in ((128, 51), (4096, 83), (4096, 1637)):
        r = analyse(2 * tone_codes(N, k) - 256, N, 1, k)
        theory = 10 * math.log10(1.5 * 255 ** 2) + 10 * math.log10(125 / 100)
        msg = f"N = {N}, k = {k}: SNDR {r['sndr_db']:.2f} dB, theory {theory:.2f} dB, " \
              f"SFDR {r['sfdr_db']:.2f} dBc"
        assert abs(r["sndr_db"] - theory) <= 1.5, msg
        assert r["sfdr_db"] >= 55.0, msg
