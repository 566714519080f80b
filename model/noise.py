"""Input-referred noise, fitted from .noise"""

import math

import numpy as np

BAND = (0.5, 30.0)


def fit(frequency, density, top=10.0):
    """Fit density^2 = flicker / f^alpha + white, in V^2/Hz.

    The white floor is the lowest density in the spectrum, as in the noise benches, and flicker and
    alpha come from a straight line in log-log below top.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 10 or not np.all(np.isfinite(power)) or np.any(frequency <= 0):
        raise ValueError("the noise spectrum is short or not finite")
    white = float(np.min(power))
    pick = (frequency <= top) & (power > 2 * white)
    if np.count_nonzero(pick) < 5:
        raise ValueError("too few points above the white floor to fit flicker noise")
    slope, intercept = np.polyfit(np.log(frequency[pick]), np.log(power[pick] - white), 1)
    return {"flicker": float(np.exp(intercept)), "alpha": float(-slope), "white": white}


def density(parts, frequency):
    """Sum of the fitted parts, V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for part in parts.values():
        total += part["flicker"] / frequency ** part["alpha"] + part["white"]
    return total


def rms(parts, band=BAND):
    frequency = np.linspace(band[0], band[1], 20001)
    power = density(parts, frequency)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def sndr(parts, amplitude, band=BAND):
    """SNDR in dB that the fitted noise alone leaves to a sine of the given amplitude."""
    for name, part in parts.items():
        if set(part) != {"flicker", "alpha", "white"} or not all(math.isfinite(value) for value in part.values()):
            raise ValueError(f"the noise fit of {name} lacks flicker, alpha or white, or is not finite")
    noise = rms(parts, band)
    if not amplitude > 0 or not noise > 0:
        raise ValueError("the sine's amplitude and the noise must be positive")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise)


def series(parts, duration, rate, seed):
    """Seeded series with the fitted density, held over each sample."""
    count = int(np.ceil(duration * rate)) + 2
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density(parts, frequency[1:]) * rate / 2)
    return np.fft.irfft(np.fft.rfft(white) * shape, count), rate
