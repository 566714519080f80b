"""Sine bench decode"""

import math
import os
import sys
from pathlib import Path

# Put the project root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, check_operating_point, fit_sine, measure, read_values

STIMULUS_KEYS = ("frequency", "start", "stop", "threshold")

LONGEST_PERIOD = 17e-6


def progress(text):
    print(f"sine_post: {text}", file=sys.stderr, flush=True)


def dbc(part, whole):
    return -math.inf if part == 0 else 20 * math.log10(part / whole)


def read_stimulus(path):
    values = read_values(path, STIMULUS_KEYS)

    # Check the set and its ranges
    missing = [name for name in STIMULUS_KEYS if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if values["frequency"] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    if not 0 <= values["start"] < values["stop"]:
        raise MeasureError(f"{path}: need 0 <= start < stop")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    check_operating_point(folder / "run.log")

    stimulus = read_stimulus(folder / "stimulus.txt")
    progress(
        f"{stimulus['frequency']:g} Hz stimulus, window {stimulus['start']:g} s to {stimulus['stop']:g} s, "
        f"threshold {stimulus['threshold']:g} V"
    )

    # Decode whole periods in the window
    # Ask for half the periods that the longest specified period fits in, so a stalled loop fails.
    minimum = int(0.5 * (stimulus["stop"] - stimulus["start"]) / LONGEST_PERIOD)
    summary, periods = measure(
        folder / "dout.txt",
        threshold=stimulus["threshold"],
        start=stimulus["start"],
        stop=stimulus["stop"],
        minimum=minimum,
    )
    progress(f"{summary.count} whole periods, mean period {summary.period * 1e6:.3f} us")

    # Fit each duty at its own mid-time
    fit = fit_sine(periods.mid, periods.duty, stimulus["frequency"], harmonics=True)
    if fit.amplitude == 0 or fit.residual_rms == 0:
        raise MeasureError("the duty has no sine or no residual, so SNDR is undefined")
    progress(
        f"amplitude {fit.amplitude:.5f} in duty, 2nd {dbc(fit.second, fit.amplitude):.1f} dBc, "
        f"3rd {dbc(fit.third, fit.amplitude):.1f} dBc"
    )

    print(f"sndr_db = {fit.sndr_db:.3f}")
    print(f"periods = {summary.count}")
    print(f"duty_mean = {summary.duty:.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        progress(f"failed: {error}")
        sys.exit(1)
