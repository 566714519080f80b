"""Edge-by-edge modulator"""

import math

import numpy as np


class ModelError(Exception):
    pass


def _time_to(start, level, rate, leak):
    """Time for P to move from start to level under dP/dt = rate - leak * P."""
    if (level - start) * (rate - leak * start) <= 0:
        if level == start:
            return 0.0
        raise ModelError(f"P at {start:.4f} V never reaches {level:.4f} V")
    if leak == 0.0:
        return (level - start) / rate
    rest = rate / leak
    ratio = (start - rest) / (level - rest)
    if ratio <= 0:
        raise ModelError(f"P at {start:.4f} V settles at {rest:.4f} V before it reaches {level:.4f} V")
    return math.log(ratio) / leak


def _advance(start, rate, leak, duration):
    if leak == 0.0:
        return start + rate * duration
    rest = rate / leak
    return rest + (start - rest) * math.exp(-leak * duration)


def simulate(parameters, signal, duration, noise=None):
    """Rising and falling edge times of dout, in seconds.

    signal(t) is the differential input in volts; noise, when given, is an input-referred series held
    over each of its samples (values, rate). The input is taken at the start of each half period, and
    dout starts low.
    """
    p = parameters
    capacitance = p.capacitance
    leak = p.go / capacitance
    held = p.go * p.trip / capacitance
    rate_up = p.slope_up + held
    rate_down = -p.slope_down + held
    trip = p.trip
    step = p.step
    charge_step = p.charge_step
    tau1_rise, tau1_fall = p.tau1_rise, p.tau1_fall
    tau2_rise, tau2_fall = p.tau2_rise, p.tau2_fall
    shift_rise, shift_fall = p.shift_rise, p.shift_fall

    # INV1's delay is a fixed slewing time plus the time P takes to cross a fixed overdrive past the trip
    # point. The core bench gives tau1 at its own slope, and its runs with a current added to P split it:
    # the rising edge is nearly all slewing, and the falling edge has 7 to 8 mV of overdrive on top. An
    # overdrive alone put the period at -75 mV up to 8 % long at fast.
    fixed_rise, fixed_fall = p.tau1_rise_fixed, p.tau1_fall_fixed
    overdrive_rise = (tau1_rise - fixed_rise) * p.slope_up
    overdrive_fall = (tau1_fall - fixed_fall) * p.slope_down
    io = p.io

    if noise is None:
        values, rate = [0.0], 1.0
    else:
        values, rate = noise
        values = list(np.asarray(values, dtype=float))
        if len(values) < duration * rate:
            raise ModelError("the noise series is shorter than the run")
    last = len(values) - 1

    rises = []
    falls = []
    time = 0.0
    level = trip - step
    while time < duration:
        # y low: the source charges P
        vin = signal(time) + values[min(int(time * rate), last)]
        slope = rate_up + io(vin) / capacitance
        time += _time_to(level, trip, slope, leak)
        delay = fixed_rise + overdrive_rise / (slope - leak * trip)
        if delay < 0:
            raise ModelError(f"INV1's rising delay is negative at a slope of {slope:.4g} V/s")
        level = _advance(trip, slope, leak, delay) + step
        level = _advance(level, slope, leak, tau2_rise) + charge_step
        time += delay + tau2_rise
        rises.append(time + shift_rise)

        # y high: the sink discharges P
        vin = signal(time) + values[min(int(time * rate), last)]
        slope = rate_down + io(vin) / capacitance
        time += _time_to(level, trip, slope, leak)
        delay = fixed_fall + overdrive_fall / (leak * trip - slope)
        if delay < 0:
            raise ModelError(f"INV1's falling delay is negative at a slope of {-slope:.4g} V/s")
        level = _advance(trip, slope, leak, delay) - step
        level = _advance(level, slope, leak, tau2_fall)
        time += delay + tau2_fall
        falls.append(time + shift_fall)

    return np.array(rises), np.array(falls)


def dc_duty(parameters, vin, periods=40, settle=5):
    """dout's duty and frequency over whole periods at a constant input."""
    p = parameters
    delays = p.tau1_rise + p.tau1_fall + p.tau2_rise + p.tau2_fall
    slowest = min(p.slope_up + p.io(vin) / p.capacitance, p.slope_down - p.io(vin) / p.capacitance)
    if slowest <= 0:
        raise ModelError(f"the OTA's current at {vin * 1e3:g} mV stops P")
    duration = (2 * p.step / slowest + delays) * (periods + settle + 2)
    for _ in range(4):
        rises, falls = simulate(parameters, lambda time: vin, duration)
        if len(falls) > periods + settle:
            break
        duration *= 2
    else:
        raise ModelError("too few periods at a constant input")
    rises = rises[settle:settle + periods + 1]
    falls = falls[settle:settle + periods]
    high = np.sum(falls - rises[:-1])
    total = rises[-1] - rises[0]
    return high / total, periods / total


def edge_list(rises, falls):
    """Rising and falling edges merged in time order, starting with a rise."""
    count = min(len(rises), len(falls))
    edges = np.empty(2 * count)
    edges[0::2] = rises[:count]
    edges[1::2] = falls[:count]
    if np.any(np.diff(edges) <= 0):
        raise ModelError("dout's edges are out of order")
    return edges
