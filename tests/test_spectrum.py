import math

import numpy as np
import pytest

from murflash import spectrum

N = 64
BIN = 29          # 3 x 29 = 87 folds to bin 23


def tone(amplitude, k, phase=0.0, n=N):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


# FOLDING

def test_folded_bin():
    assert spectrum.folded_bin(87, 64) == 23
    assert spectrum.folded_bin(58, 64) == 6
    assert spectrum.folded_bin(30, 64) == 30
    assert spectrum.folded_bin(64, 64) == 0
    assert spectrum.folded_bin(32, 64) == 32


# AMPLITUDE AND HARMONICS

def test_tone_amplitude_is_peak_amplitude():
    x = 0.5 + tone(0.3, BIN, 0.4)
    assert spectrum.tone_amplitude(x, BIN) == pytest.approx(0.3, rel=1e-12)


def test_hd3_found_at_folded_bin():
    x = tone(0.3, BIN, 0.4) + tone(0.003, 23, 1.0)
    assert spectrum.harmonic_dbc(x, BIN, 3) == pytest.approx(-40.0, abs=1e-9)


def test_hd3_is_relative_to_fundamental_not_inverse():
    x = tone(0.3, BIN) + tone(0.03, 23)
    assert spectrum.harmonic_dbc(x, BIN, 3) == pytest.approx(-20.0, abs=1e-9)
    x = tone(0.03, BIN) + tone(0.3, 23)
    assert spectrum.harmonic_dbc(x, BIN, 3) == pytest.approx(+20.0, abs=1e-9)


def test_hd3_ignores_other_bins():
    x = tone(0.3, BIN) + tone(0.03, 6) + tone(0.003, 23)
    assert spectrum.harmonic_dbc(x, BIN, 3) == pytest.approx(-40.0, abs=1e-9)
    assert spectrum.harmonic_dbc(x, BIN, 2) == pytest.approx(-20.0, abs=1e-9)


def test_cubic_gives_textbook_hd3():
    # y = x - c x^3 with x = A sin: third harmonic c A^3 / 4, fundamental A - 3 c A^3 / 4
    a, c = 0.7, 0.1
    x = tone(a, BIN)
    y = x - c * x ** 3
    expected = 20 * math.log10((c * a ** 3 / 4) / (a - 3 * c * a ** 3 / 4))
    assert spectrum.harmonic_dbc(y, BIN, 3) == pytest.approx(expected, abs=1e-9)


# SNDR

def test_sndr_counts_every_other_bin():
    x = 1.0 + tone(1.0, BIN) + tone(0.01, 5) + tone(0.01, 11)
    assert spectrum.sndr_db(x, BIN) == pytest.approx(10 * math.log10(1 / 2e-4), abs=1e-9)


def test_sndr_includes_nyquist_bin_once():
    nyquist = 0.01 * np.cos(np.pi * np.arange(N))
    x = tone(1.0, BIN) + nyquist
    assert spectrum.sndr_db(x, BIN) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-9)


# BAD RECORDS

@pytest.mark.parametrize("samples", [[], [1.0] * 4, np.ones((8, 8))])
def test_short_or_shaped_record_fails(samples):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_amplitude(samples, 1)


def test_non_finite_sample_fails():
    x = tone(0.3, BIN)
    x[10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(x, BIN, 3)


@pytest.mark.parametrize("bad_bin", [0, 32, 40, 16, 2.5])
def test_bad_signal_bin_fails(bad_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(0.3, BIN), bad_bin)


@pytest.mark.parametrize("order", [7, 8])
def test_harmonic_on_fundamental_or_dc_fails(order):
    # with 8 samples, bin 3's seventh harmonic folds onto bin 3 and its eighth onto DC
    x = np.sin(2 * np.pi * 3 * np.arange(8) / 8)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(x, 3, order)


@pytest.mark.parametrize("x", [tone(0.1, 23), np.zeros(N)])
def test_missing_fundamental_fails(x):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(x, BIN, 3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(x, BIN)
