"""Sine fit on decoded duty"""

from dataclasses import dataclass

import numpy as np

from .edges import MeasureError


@dataclass
class SineFit:
    count: int
    offset: float
    amplitude: float
    phase: float
    residual_rms: float
    sndr_db: float
    second: float | None = None
    third: float | None = None


def _least_squares(times, values, frequency, orders):
    # Build DC plus a cosine and sine per order
    angle = 2.0 * np.pi * frequency * times
    columns = [np.ones_like(times)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    basis = np.column_stack(columns)

    if len(times) <= basis.shape[1]:
        raise MeasureError(f"{len(times)} samples cannot fit {basis.shape[1]} terms")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"the sample times cannot separate {orders} harmonic(s) at {frequency:g} Hz from DC")
    return coefficients, values - basis @ coefficients


def fit_sine(times, values, frequency, harmonics=False):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("times and values must be one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a time or value is not finite")
    if not frequency > 0:
        raise MeasureError(f"stimulus frequency {frequency!r} is not positive")

    # Fit DC and the fundamental
    coefficients, residual = _least_squares(times, values, frequency, 1)
    cosine, sine = coefficients[1], coefficients[2]
    amplitude = float(np.hypot(cosine, sine))
    residual_power = float(np.mean(residual**2))
    signal_power = 0.5 * amplitude**2
    sndr_db = np.inf if residual_power == 0 else 10.0 * np.log10(signal_power / residual_power)
    fit = SineFit(
        count=len(times),
        offset=float(coefficients[0]),
        amplitude=amplitude,
        phase=float(np.arctan2(cosine, sine)),
        residual_rms=float(np.sqrt(residual_power)),
        sndr_db=float(sndr_db),
    )

    # Refit with the 2nd and 3rd harmonics
    if harmonics:
        coefficients, _ = _least_squares(times, values, frequency, 3)
        fit.second = float(np.hypot(coefficients[3], coefficients[4]))
        fit.third = float(np.hypot(coefficients[5], coefficients[6]))
    return fit


def fit_sine_uniform(values, period, frequency, harmonics=False):
    # Stamp sample k at k times the mean period, ignoring how the period moves with u
    times = np.arange(len(values)) * float(period)
    return fit_sine(times, values, frequency, harmonics)
