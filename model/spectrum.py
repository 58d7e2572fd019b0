"""Spectra of the modulator's bitstream: in-band SNDR, HD3 and dynamic range."""
import numpy as np

FS = 5.12e6
BAND = 20e3
SIGNAL_BINS = 4     # half-width of a tone under the Blackman-Harris window
DC_BINS = 4


def blackman_harris(n):
    k = np.arange(n) / n
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * k) + 0.14128 * np.cos(4 * np.pi * k)
            - 0.01168 * np.cos(6 * np.pi * k))


def coherent_bin(frequency, n, fs=FS):
    """The odd bin nearest to a frequency, so that the tone fits the record exactly and meets
    every phase once."""
    return 2 * int(round((frequency * n / fs - 1) / 2)) + 1


def power_spectrum(samples):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2/2."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 1024 or not np.all(np.isfinite(x)):
        raise ValueError("need a finite record of at least 1024 samples")
    w = blackman_harris(len(x))
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    return 2 * spectrum / (len(x) * np.sum(w ** 2))


def tone_power(power, k):
    return power[max(k - SIGNAL_BINS, 0):k + SIGNAL_BINS + 1].sum()


def figures(samples, k, fs=FS, band=BAND):
    """SNDR (dB) and HD3 (dBc) of a tone at bin k, in the band from DC to `band`."""
    power = power_spectrum(samples)
    n = len(samples)
    top = int(np.floor(band * n / fs))
    if not DC_BINS + SIGNAL_BINS < k < top - SIGNAL_BINS:
        raise ValueError("tone bin outside the band")
    signal = tone_power(power, k)
    inband = power[DC_BINS + 1:top + 1].sum()
    rest = inband - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no noise in the band")
    k3 = 3 * k
    hd3 = tone_power(power, k3) if k3 + SIGNAL_BINS <= top else np.nan
    return {"sndr_db": 10 * np.log10(signal / rest),
            "hd3_dbc": 10 * np.log10(hd3 / signal) if np.isfinite(hd3) else np.nan,
            "signal": signal, "noise": rest}
