"""SNDR of the decimator's words"""

import numpy as np

RATE = 16384000 / 128000


def periodogram(words, rate=RATE):
    """Power of the words with their mean removed, through a Hann window."""
    words = np.asarray(words, dtype=float)
    window = np.hanning(len(words))
    power = np.abs(np.fft.rfft((words - words.mean()) * window)) ** 2
    return power, np.fft.rfftfreq(len(words), 1 / rate)


def sndr_of(power, bins, frequency, band=(0.5, 30.0), lobe=2):
    """SNDR in dB of a sine at frequency, over the band."""
    signal_bin = int(round(frequency / (bins[1] - bins[0])))
    signal = np.zeros(len(power), dtype=bool)
    signal[max(signal_bin - lobe, 0):signal_bin + lobe + 1] = True
    in_band = (bins >= band[0]) & (bins <= band[1])
    noise = np.sum(power[in_band & ~signal])
    if noise <= 0:
        raise ValueError("no noise or distortion in the band")
    return float(10 * np.log10(np.sum(power[signal]) / noise))


def sndr(words, frequency, band=(0.5, 30.0), rate=RATE, lobe=2):
    """SNDR in dB of a sine in the words, over the band, with a Hann window."""
    power, bins = periodogram(words, rate)
    return sndr_of(power, bins, frequency, band, lobe), power, bins
