"""Duty-cycle bench decode"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (MeasureError, check_operating_point, count_edges, crossings, measure, read_values, read_vectors,
                     read_wrdata, select)


def progress(text):
    print(f"duty_post: {text}", file=sys.stderr, flush=True)


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"windows.txt lacks {', '.join(missing)}")
    return [values[name] for name in names]


def window_duty(folder, trace, threshold, start, stop, minimum):
    summary, _ = measure(folder / f"{trace}.txt", threshold=threshold, start=start, stop=stop, minimum=minimum)
    progress(f"{trace}: {summary.count} periods in {start * 1e6:.0f} to {stop * 1e6:.0f} us, "
             f"duty {summary.duty:.5f}, {summary.frequency / 1e3:.2f} kHz")
    return summary


def window_drift(folder, values, threshold, names):
    # Compare each window's halves to show the run had settled
    drift = 0.0
    for name in names:
        start, stop = need(values, f"{name}_start", f"{name}_stop")
        middle = 0.5 * (start + stop)
        first, _ = measure(folder / f"dout_{name}.txt", threshold=threshold, start=start, stop=middle, minimum=1)
        second, _ = measure(folder / f"dout_{name}.txt", threshold=threshold, start=middle, stop=stop, minimum=1)
        drift = max(drift, abs(second.duty - first.duty))
    return drift


def dc(folder, values):
    threshold, minimum = need(values, "threshold", "minimum")
    summaries = {}
    for name in ("zero", "pos", "neg"):
        start, stop = need(values, f"{name}_start", f"{name}_stop")
        summaries[name] = window_duty(folder, f"dout_{name}", threshold, start, stop, int(minimum))

    # At 75 mV at slow a half window holds as few as one whole period.
    drift = window_drift(folder, values, threshold, ("zero", "pos", "neg"))
    print(f"f0_khz = {summaries['zero'].frequency / 1e3:.4f}")
    print(f"u_pos = {2 * summaries['pos'].duty - 1:.5f}")
    print(f"u_neg = {1 - 2 * summaries['neg'].duty:.5f}")
    print(f"u_zero = {2 * summaries['zero'].duty - 1:.5f}")
    print(f"drift = {drift:.5f}")


def frequency(folder, values):
    threshold, start, stop, minimum = need(values, "threshold", "start", "stop", "minimum")
    summary = window_duty(folder, "dout", threshold, start, stop, int(minimum))
    print(f"f0_khz = {summary.frequency / 1e3:.4f}")
    print(f"u_zero = {2 * summary.duty - 1:.5f}")


def supply(folder, values):
    threshold, minimum, step = need(values, "threshold", "minimum", "step")
    duties = {}
    for name in ("low_zero", "high_zero", "high_step"):
        start, stop = need(values, f"{name}_start", f"{name}_stop")
        duties[name] = window_duty(folder, f"dout_{name}", threshold, start, stop, int(minimum)).duty

    # Take the gain at the high supply in the same run
    gain = (duties["high_step"] - duties["high_zero"]) / step
    if gain <= 0:
        raise MeasureError(f"duty gain {gain:g} per volt is not positive, so the input does not reach the output")
    shift = (duties["high_zero"] - duties["low_zero"]) / gain
    print(f"gain_per_v = {gain:.5f}")
    print(f"shift_mv = {abs(shift) * 1e3:.4f}")
    print(f"shift_signed_mv = {shift * 1e3:.4f}")
    print(f"drift = {window_drift(folder, values, threshold, duties):.5f}")


def offset(folder, values):
    threshold, minimum, step = need(values, "threshold", "minimum", "step")
    zero_start, zero_stop, step_start, step_stop = need(values, "zero_start", "zero_stop", "step_start", "step_stop")
    zero = window_duty(folder, "dout_zero", threshold, zero_start, zero_stop, int(minimum)).duty
    stepped = window_duty(folder, "dout_step", threshold, step_start, step_stop, int(minimum)).duty
    gain = (stepped - zero) / step
    if gain <= 0:
        raise MeasureError(f"duty gain {gain:g} per volt is not positive, so the input does not reach the output")

    # Input that brings the duty to one half
    print(f"offset_mv = {-(zero - 0.5) / gain * 1e3:.4f}")


def startup(folder, values):
    threshold, settled_start, settled_stop, minimum = need(values, "threshold", "settled_start", "settled_stop", "minimum")
    two_periods(folder, threshold, 0.0, settled_start, settled_stop, int(minimum))


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    inside = np.concatenate(([start], time[keep], [stop]))
    samples = np.interp(inside, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(inside)) / (stop - start))


def power(folder, values):
    threshold, start, stop, minimum, vdda, vddd = need(values, "threshold", "start", "stop", "minimum", "vdda", "vddd")
    summary, periods = measure(folder / "dout.txt", threshold=threshold, start=start, stop=stop, minimum=int(minimum))
    progress(f"{summary.count} whole periods, {summary.frequency / 1e3:.2f} kHz")

    # Average each supply current over the same whole periods
    analog_nw, core_nw = supply_nw(folder / "supply.txt", vdda, vddd, float(periods.start[0]), float(periods.stop[-1]))
    print(f"vdda_nw = {analog_nw:.4f}")
    print(f"vddd_nw = {core_nw:.4f}")
    print(f"total_nw = {analog_nw + core_nw:.4f}")


def order(folder, values):
    threshold, ramp_at, settled_start, settled_stop, minimum = need(
        values, "threshold", "ramp_at", "settled_start", "settled_stop", "minimum")
    two_periods(folder, threshold, ramp_at, settled_start, settled_stop, int(minimum))


def supply_nw(path, vdda, vddd, start, stop):
    time, (analog, core) = read_vectors(path, count=2)
    return -vdda * average(time, analog, start, stop) * 1e9, -vddd * average(time, core, start, stop) * 1e9


def edges_in(path, threshold, start, stop):
    time, value = read_wrdata(path)
    return count_edges(time, value, threshold, start, stop)


def powerdown(folder, values):
    threshold, vdda, vddd = need(values, "threshold", "vdda", "vddd")
    off_start, off_stop, ramp_start, ramp_settled, ramp_stop = need(
        values, "off_start", "off_stop", "ramp_start", "ramp_settled", "ramp_stop")

    # Average both supplies with en low, from the operating point
    analog, core = supply_nw(folder / "off.txt", vdda, vddd, off_start, off_stop)
    print(f"off_vdda_nw = {analog:.5f}")
    print(f"off_vddd_nw = {core:.5f}")
    print(f"off_nw = {analog + core:.5f}")
    print(f"off_dout_edges = {edges_in(folder / 'off_dout.txt', threshold, 0.0, off_stop)}")

    # Ramp vdda with en low: no edge, and the off current once it is up
    print(f"ramp_edges = {edges_in(folder / 'ramp_dout.txt', threshold, 0.0, ramp_stop)}")
    time, (analog_current, _) = read_vectors(folder / "ramp.txt", count=2)
    during = (time >= ramp_start) & (time <= ramp_settled)
    print(f"ramp_peak_na = {-analog_current[during].min() * 1e9:.5f}")
    analog, core = supply_nw(folder / "ramp.txt", vdda, vddd, ramp_settled, ramp_stop)
    print(f"ramp_off_nw = {analog + core:.5f}")


def two_periods(folder, threshold, begin, settled_start, settled_stop, minimum):
    """Print the time from begin to the end of the first two settled periods of dout."""
    settled, _ = measure(folder / "dout.txt", threshold=threshold, start=settled_start, stop=settled_stop,
                         minimum=minimum)
    _, periods = measure(folder / "dout.txt", threshold=threshold, start=begin, stop=settled_stop, minimum=2)
    progress(f"settled: period {settled.period * 1e6:.3f} us, duty {settled.duty:.4f}")
    print(f"two_periods_us = {first_settled_pair(periods, settled, begin) * 1e6:.3f}")


def first_settled_pair(periods, settled, begin):
    """Time from begin to the end of the first two consecutive periods within 10 % of the settled period
    and 0.05 of its duty."""
    good = (abs(periods.period / settled.period - 1) <= 0.1) & (abs(periods.duty - settled.duty) <= 0.05)
    for index in range(len(good) - 1):
        if good[index] and good[index + 1]:
            return periods.stop[index + 1] - begin
    raise MeasureError(f"no two consecutive settled periods after {begin * 1e6:.1f} us")


def wake(folder, values):
    threshold, vdda, vddd, rise_at, settled_start, settled_stop, fall_at, stop = need(
        values, "threshold", "vdda", "vddd", "rise_at", "settled_start", "settled_stop", "fall_at", "stop")
    if not settled_stop < fall_at < stop:
        raise MeasureError(f"en fell at {fall_at:g} s, outside the run's off window")

    # Two periods from the rise of en
    two_periods(folder, threshold, rise_at, settled_start, settled_stop, 4)

    # Edges while en is low: before the wake, and after the one fall that follows en
    quiet = 2e-6
    time, value = read_wrdata(folder / "dout.txt")
    off = count_edges(time, value, threshold, time[0], rise_at) + count_edges(time, value, threshold, fall_at + quiet, stop)
    print(f"off_edges = {off}")
    print(f"fall_edges = {count_edges(time, value, threshold, fall_at, fall_at + quiet)}")
    print(f"fall_high = {int(np.interp(fall_at, time, value) > threshold)}")
    analog, core = supply_nw(folder / "supply.txt", vdda, vddd, stop - 20e-6, stop)
    print(f"fall_off_nw = {analog + core:.5f}")


def wake_any(folder, values):
    (threshold,) = need(values, "threshold")
    time, level = read_wrdata(folder / "en.txt")
    rises, falls = crossings(time, level, threshold)
    if len(rises) != len(falls) + 1 or len(rises) < 2:
        raise MeasureError(f"en rose {len(rises)} and fell {len(falls)} times, where each off after the first needs both")

    # Settled period from the end of the wake after the long off
    stop = float(time[-1])
    settled, _ = measure(folder / "dout.txt", threshold=threshold, start=falls[0] - 60e-6, stop=falls[0], minimum=3)
    progress(f"settled: period {settled.period * 1e6:.3f} us, duty {settled.duty:.4f}")

    # Two periods after each wake, within that wake's segment
    _, periods = measure(folder / "dout.txt", threshold=threshold, minimum=2)
    longest = 0.0
    for index, rise in enumerate(rises):
        end = falls[index] if index < len(falls) else stop
        inside = select(periods, rise, end)
        wake_time = first_settled_pair(inside, settled, rise)
        off = rise - falls[index - 1] if index else rise
        name = f"off_{off * 1e6:.0f}" if index else "long_off"
        progress(f"wake after {'a long off' if not index else f'{off * 1e6:.2f} us off'}: {wake_time * 1e6:.2f} us")
        print(f"wake_{name}_us = {wake_time * 1e6:.3f}")
        longest = max(longest, wake_time)
    print(f"wake_any_off_us = {longest * 1e6:.3f}")


BENCHES = {"power": power, "dc": dc, "frequency": frequency, "supply": supply, "offset": offset, "startup": startup,
           "order": order, "powerdown": powerdown, "wake": wake, "wake_any": wake_any}

if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
            raise MeasureError(f"usage: duty_post.py {{{','.join(BENCHES)}}}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        check_operating_point(folder / "run.log")
        BENCHES[sys.argv[1]](folder, read_values(folder / "windows.txt"))
    except MeasureError as error:
        progress(f"failed: {error}")
        sys.exit(1)
