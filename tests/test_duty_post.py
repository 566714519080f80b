"""Duty bench decode tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from signals import SWING, waveform, write_run_log, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 11e-6


def segments(plan, start=2.05e-6):
    # Build rising and falling edges for runs of (duty, count) periods
    rising, falling, time = [], [], start
    for duty, count in plan:
        for _ in range(count):
            rising.append(time)
            falling.append(time + duty * PERIOD)
            time += PERIOD
    rising.append(time)
    return np.array(rising), np.array(falling)


def write_trace(folder, name, plan):
    time, value = waveform(*segments(plan))
    write_wrdata(folder / f"{name}.txt", time, value)


def write_runs(folder, names, plan):
    # Give each run of a bench the same trace; each window picks its own stretch of it
    for name in names:
        write_trace(folder, f"dout_{name}", plan)


def write_windows(folder, values):
    (folder / "windows.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def run_post(folder, bench):
    print(f"running duty_post.py {bench} in {folder}")
    if not (folder / "run.log").exists():
        write_run_log(folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "duty_post.py"), bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


def window(index, count):
    return 2.05e-6 + index * PERIOD + 0.5e-6, 2.05e-6 + (index + count) * PERIOD + 0.5e-6


def run_dc(folder, plan):
    # Decode a zero, +75 mV and -75 mV run of twelve periods each
    write_runs(folder, ("zero", "pos", "neg"), plan)
    values = {"threshold": 0.6, "minimum": 8}
    for index, name in enumerate(("zero", "pos", "neg")):
        values[f"{name}_start"], values[f"{name}_stop"] = window(12 * index + 1, 10)
    write_windows(folder, values)
    code, figures, errors = run_post(folder, "dc")
    assert code == 0, errors
    return figures


@pytest.mark.parametrize("negative, positive", [(0.25, 0.77), (0.77, 0.25)])
def test_dc_known_answer(tmp_path, negative, positive):
    print(f"dc: duty 0.52 at zero, then {positive} at +75 mV and {negative} at -75 mV")
    figures = run_dc(tmp_path, [(0.52, 12), (positive, 12), (negative, 12)])
    assert figures["f0_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-4)
    assert figures["u_pos"] == pytest.approx(2 * positive - 1, abs=1e-4)
    assert figures["u_neg"] == pytest.approx(1 - 2 * negative, abs=1e-4)
    assert figures["u_zero"] == pytest.approx(0.04, abs=1e-4)
    assert figures["drift"] == pytest.approx(0, abs=1e-4)


def test_dc_drift_seen(tmp_path):
    print("dc: duty moving from 0.50 to 0.54 inside the zero window")
    figures = run_dc(tmp_path, [(0.50, 6), (0.54, 6), (0.75, 12), (0.25, 12)])
    assert figures["drift"] == pytest.approx(0.04, abs=2e-3)


def run_supply(folder, plan):
    # Decode a 0.36 V, a 0.44 V and a stepped 0.44 V run, each window six of eight periods
    write_runs(folder, ("low_zero", "high_zero", "high_step"), plan)
    values = {"threshold": 0.6, "minimum": 5, "step": 25e-3}
    for index, name in enumerate(("low_zero", "high_zero", "high_step")):
        values[f"{name}_start"], values[f"{name}_stop"] = window(8 * index + 1, 6)
    write_windows(folder, values)
    code, figures, errors = run_post(folder, "supply")
    assert code == 0, errors
    return figures


@pytest.mark.parametrize("high_zero, sign", [(0.505, 1), (0.495, -1)])
def test_supply_shift_known_answer(tmp_path, high_zero, sign):
    print(f"supply: duty 0.500 at 0.36 V and {high_zero} at 0.44 V, gain from a 25 mV step at 0.44 V")
    figures = run_supply(tmp_path, [(0.50, 8), (high_zero, 8), (high_zero + 0.06, 8)])
    gain = 0.06 / 25e-3
    assert figures["gain_per_v"] == pytest.approx(gain, rel=1e-3)
    assert figures["shift_signed_mv"] == pytest.approx(sign * 0.005 / gain * 1e3, rel=1e-3)
    assert figures["shift_mv"] == pytest.approx(abs(figures["shift_signed_mv"]))
    assert figures["drift"] == pytest.approx(0, abs=1e-4)


def test_supply_drift_seen(tmp_path):
    print("supply: duty moving from 0.50 to 0.52 inside the 0.36 V window")
    figures = run_supply(tmp_path, [(0.50, 4), (0.52, 4), (0.50, 8), (0.56, 8)])
    assert figures["drift"] == pytest.approx(0.02, abs=2e-3)


@pytest.mark.parametrize("zero, expected", [(0.49, 5.0), (0.51, -5.0)])
def test_offset_known_answer(tmp_path, zero, expected):
    print(f"offset: duty {zero} at zero and {zero + 0.05} at 25 mV")
    write_runs(tmp_path, ("zero", "step"), [(zero, 10), (zero + 0.05, 10)])
    values = {"threshold": 0.6, "minimum": 5, "step": 25e-3}
    values["zero_start"], values["zero_stop"] = window(1, 8)
    values["step_start"], values["step_stop"] = window(11, 8)
    write_windows(tmp_path, values)
    code, figures, errors = run_post(tmp_path, "offset")
    assert code == 0, errors
    assert figures["offset_mv"] == pytest.approx(expected, rel=1e-3)


def test_startup_finds_two_settled_periods(tmp_path):
    print("startup: three wrong periods, then settled ones")
    write_trace(tmp_path, "dout", [(0.2, 1), (0.8, 1), (0.3, 1), (0.5, 20)])
    start, stop = window(15, 8)
    write_windows(tmp_path, {"threshold": 0.6, "settled_start": start, "settled_stop": stop, "minimum": 4})
    code, figures, errors = run_post(tmp_path, "startup")
    assert code == 0, errors
    assert figures["two_periods_us"] == pytest.approx((2.05e-6 + 5 * PERIOD) * 1e6, rel=1e-5)


@pytest.mark.parametrize("analog, core", [(20e-9, 3e-9), (3e-9, 20e-9)])
def test_power_known_answer(tmp_path, analog, core):
    print(f"power: {analog * 1e9:g} nA at 0.4 V and {core * 1e9:g} nA at 1.2 V")
    write_trace(tmp_path, "dout", [(0.5, 12)])
    time = np.linspace(0, 150e-6, 3001)
    ripple = 1 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    write_wrdata(tmp_path / "supply.txt", time, -analog * ripple, -core * ripple)
    start, stop = window(1, 10)
    write_windows(tmp_path, {"threshold": 0.6, "start": start, "stop": stop, "minimum": 8, "vdda": 0.4, "vddd": 1.2})
    code, figures, errors = run_post(tmp_path, "power")
    assert code == 0, errors
    assert figures["vdda_nw"] == pytest.approx(0.4 * analog * 1e9, rel=2e-3)
    assert figures["vddd_nw"] == pytest.approx(1.2 * core * 1e9, rel=2e-3)
    assert figures["total_nw"] == pytest.approx(figures["vdda_nw"] + figures["vddd_nw"])


@pytest.mark.parametrize("case", ["no windows", "garbled", "missing key", "no gain", "flat output", "transient start",
                                  "no log"])
def test_bad_input_fails(tmp_path, case):
    print(f"offset decode with {case}")
    write_runs(tmp_path, ("zero", "step"), [(0.5, 10), (0.5 if case == "no gain" else 0.55, 10)])
    values = {"threshold": 0.6, "minimum": 5, "step": 25e-3}
    values["zero_start"], values["zero_stop"] = window(1, 8)
    values["step_start"], values["step_stop"] = window(11, 8)
    if case == "missing key":
        del values["step"]
    if case == "flat output":
        for name in ("zero", "step"):
            write_wrdata(tmp_path / f"dout_{name}.txt", np.linspace(0, 3e-4, 50), np.full(50, 0.1))
    if case != "no windows":
        write_windows(tmp_path, values)
    if case == "transient start":
        write_run_log(tmp_path, fallback=True)
    if case == "no log":
        (tmp_path / "run.log").mkdir()
    if case == "garbled":
        with open(tmp_path / "windows.txt", "a") as file:
            file.write("step_stop = 2e-4 volts\n")
    code, figures, errors = run_post(tmp_path, "offset")
    print(errors.strip())
    assert code != 0
    assert not figures



@pytest.mark.parametrize("analog, core", [(0.05e-9, 0.6e-9), (0.6e-9, 0.05e-9)])
def test_powerdown_known_answer(tmp_path, analog, core):
    print(f"powerdown: {analog * 1e9:g} nA at 0.44 V and {core * 1e9:g} nA at 1.32 V, dout flat")
    time = np.linspace(0, 80e-6, 801)
    for name in ("off", "ramp"):
        write_wrdata(tmp_path / f"{name}.txt", time, np.full_like(time, -analog), np.full_like(time, -core))
        write_wrdata(tmp_path / f"{name}_dout.txt", time, np.full_like(time, 0.01))
    write_windows(tmp_path, {"threshold": 0.66, "vdda": 0.44, "vddd": 1.32, "off_start": 20e-6, "off_stop": 40e-6,
                             "ramp_start": 10e-6, "ramp_settled": 60e-6, "ramp_stop": 80e-6})
    code, figures, errors = run_post(tmp_path, "powerdown")
    assert code == 0, errors
    assert figures["off_vdda_nw"] == pytest.approx(0.44 * analog * 1e9, rel=1e-6)
    assert figures["off_vddd_nw"] == pytest.approx(1.32 * core * 1e9, rel=1e-6)
    assert figures["off_nw"] == pytest.approx(figures["off_vdda_nw"] + figures["off_vddd_nw"])
    assert figures["ramp_edges"] == 0
    assert figures["off_dout_edges"] == 0
    assert figures["ramp_peak_na"] == pytest.approx(analog * 1e9)


def test_powerdown_counts_an_edge(tmp_path):
    print("powerdown: one pulse on dout during the ramp")
    time = np.linspace(0, 80e-6, 801)
    write_wrdata(tmp_path / "off.txt", time, np.full_like(time, -1e-10), np.full_like(time, -1e-10))
    write_wrdata(tmp_path / "ramp.txt", time, np.full_like(time, -1e-10), np.full_like(time, -1e-10))
    write_wrdata(tmp_path / "off_dout.txt", time, np.zeros_like(time))
    pulse_time, pulse = waveform([30e-6], [31e-6])
    pulse_time = np.concatenate(([0.0], pulse_time, [80e-6]))
    write_wrdata(tmp_path / "ramp_dout.txt", pulse_time, np.concatenate(([0.0], pulse, [0.0])))
    write_windows(tmp_path, {"threshold": 0.66, "vdda": 0.44, "vddd": 1.32, "off_start": 20e-6, "off_stop": 40e-6,
                             "ramp_start": 10e-6, "ramp_settled": 60e-6, "ramp_stop": 80e-6})
    code, figures, errors = run_post(tmp_path, "powerdown")
    assert code == 0, errors
    assert figures["ramp_edges"] == 2


@pytest.mark.parametrize("fall_inside", [True, False])
def test_wake_known_answer(tmp_path, fall_inside):
    print(f"wake: low for 20 us, three wrong periods, settled ones, en falls {'inside' if fall_inside else 'outside'} a high phase")
    rise_at = 20e-6
    plan = [(0.2, 1), (0.8, 1), (0.3, 1), (0.5, 40)]
    rising, falling = segments(plan, start=rise_at + 5e-6)
    fall_at = rising[38] + (0.25 if fall_inside else 0.75) * PERIOD
    keep_rising = rising[rising < fall_at]
    keep_falling = falling[falling < fall_at]
    if fall_inside:
        keep_falling = np.append(keep_falling, fall_at + 30e-9)
    time, value = waveform(keep_rising, keep_falling)
    stop = fall_at + 40e-6
    time = np.concatenate(([0.0], time, [stop]))
    value = np.concatenate(([0.0], value, [0.0]))
    write_wrdata(tmp_path / "dout.txt", time, value)
    supply_time = np.linspace(0, stop, 2001)
    write_wrdata(tmp_path / "supply.txt", supply_time, np.full_like(supply_time, -1e-10), np.full_like(supply_time, -2e-10))
    settled_start, settled_stop = rising[25] - 0.1e-6, rising[35] + 0.1e-6
    write_windows(tmp_path, {"threshold": 0.6, "vdda": 0.4, "vddd": 1.2, "rise_at": rise_at, "settled_start": settled_start,
                             "settled_stop": settled_stop, "fall_at": fall_at, "stop": stop})
    code, figures, errors = run_post(tmp_path, "wake")
    assert code == 0, errors
    assert figures["two_periods_us"] == pytest.approx((rising[5] - rise_at) * 1e6, rel=1e-5)
    assert figures["off_edges"] == 0
    assert figures["fall_edges"] == (1 if fall_inside else 0)
    assert figures["fall_high"] == (1 if fall_inside else 0)
    assert figures["fall_off_nw"] == pytest.approx(0.4 * 0.1 + 1.2 * 0.2)


def test_wake_sees_an_edge_while_off(tmp_path):
    print("wake: a pulse on dout before en rises")
    rise_at = 20e-6
    rising, falling = segments([(0.5, 40)], start=rise_at + 5e-6)
    fall_at = rising[38] + 0.75 * PERIOD
    time, value = waveform(np.concatenate(([5e-6], rising[rising < fall_at])),
                           np.concatenate(([6e-6], falling[falling < fall_at])))
    stop = fall_at + 40e-6
    write_wrdata(tmp_path / "dout.txt", np.concatenate(([0.0], time, [stop])), np.concatenate(([0.0], value, [0.0])))
    supply_time = np.linspace(0, stop, 2001)
    write_wrdata(tmp_path / "supply.txt", supply_time, np.full_like(supply_time, -1e-10), np.full_like(supply_time, -1e-10))
    write_windows(tmp_path, {"threshold": 0.6, "vdda": 0.4, "vddd": 1.2, "rise_at": rise_at,
                             "settled_start": rising[25] - 0.1e-6, "settled_stop": rising[35] + 0.1e-6,
                             "fall_at": fall_at, "stop": stop})
    code, figures, errors = run_post(tmp_path, "wake")
    assert code == 0, errors
    assert figures["off_edges"] == 2


def test_wake_refuses_a_fall_outside_the_run(tmp_path):
    print("wake: en falls before the settled window ends")
    rising, falling = segments([(0.5, 30)], start=25e-6)
    write_trace(tmp_path, "dout", [(0.5, 30)])
    write_wrdata(tmp_path / "supply.txt", np.linspace(0, 4e-4, 11), np.zeros(11), np.zeros(11))
    write_windows(tmp_path, {"threshold": 0.6, "vdda": 0.4, "vddd": 1.2, "rise_at": 20e-6, "settled_start": 1e-4,
                             "settled_stop": 2e-4, "fall_at": 1.5e-4, "stop": 3e-4})
    code, figures, errors = run_post(tmp_path, "wake")
    assert code != 0
    assert not figures


def test_order_counts_from_the_ramp(tmp_path):
    print("order: two periods counted from the vdda ramp, not from zero")
    write_trace(tmp_path, "dout", [(0.2, 1), (0.8, 1), (0.3, 1), (0.5, 20)])
    start, stop = window(15, 8)
    write_windows(tmp_path, {"threshold": 0.6, "ramp_at": 1e-6, "settled_start": start, "settled_stop": stop, "minimum": 4})
    code, figures, errors = run_post(tmp_path, "order")
    assert code == 0, errors
    assert figures["two_periods_us"] == pytest.approx((2.05e-6 + 5 * PERIOD - 1e-6) * 1e6, rel=1e-5)


def wake_segments(offs, wrong=(0.2, 0.8, 0.3)):
    """dout and en for a long off, then each off in offs; every wake starts with a few wrong periods."""
    en_rising, en_falling, rising, falling = [20e-6], [], [], []
    for index in range(len(offs) + 1):
        start = en_rising[-1]
        plan = [(duty, 1) for duty in wrong] + [(0.5, 18)]
        up, down = segments(plan, start=start + 3e-6)
        rising += list(up[:-1])
        falling += list(down)
        if index < len(offs):
            en_falling.append(up[-1] + 2e-6)
            en_rising.append(en_falling[-1] + offs[index])
    stop = up[-1] + 2e-6
    return np.array(rising), np.array(falling), np.array(en_rising), np.array(en_falling), stop


def write_wake_any(folder, offs, wrong=(0.2, 0.8, 0.3)):
    rising, falling, en_rising, en_falling, stop = wake_segments(offs, wrong)
    time, value = waveform(rising, falling)
    write_wrdata(folder / "dout.txt", np.concatenate(([0.0], time, [stop])), np.concatenate(([0.0], value, [0.0])))
    time, value = waveform(en_rising, en_falling)
    write_wrdata(folder / "en.txt", np.concatenate(([0.0], time, [stop])), np.concatenate(([0.0], value, [value[-1]])))
    write_windows(folder, {"threshold": 0.6})
    return en_rising


def test_wake_any_known_answer(tmp_path):
    print("wake_any: a long off and offs of 1 and 5 us, each wake with three wrong periods")
    en_rising = write_wake_any(tmp_path, [1e-6, 5e-6])
    code, figures, errors = run_post(tmp_path, "wake_any")
    assert code == 0, errors
    expected = (3e-6 + 5 * PERIOD) * 1e6
    assert figures["wake_long_off_us"] == pytest.approx(expected, rel=1e-4)
    assert figures["wake_off_1_us"] == pytest.approx(expected, rel=1e-4)
    assert figures["wake_off_5_us"] == pytest.approx(expected, rel=1e-4)
    assert figures["wake_any_off_us"] == pytest.approx(expected, rel=1e-4)
    assert len(en_rising) == 3


def test_wake_any_refuses_a_wake_that_never_settles(tmp_path):
    print("wake_any: after the second off the duty stays wrong to the end of its segment")
    rising, falling, en_rising, en_falling, stop = wake_segments([2e-6])
    settled = rising < en_rising[1]
    late_rising = rising[~settled]
    late_falling = late_rising[:len(falling[~(falling < en_rising[1])])] + 0.2 * PERIOD
    time, value = waveform(np.concatenate((rising[settled], late_rising)),
                           np.concatenate((falling[falling < en_rising[1]], late_falling)))
    write_wrdata(tmp_path / "dout.txt", np.concatenate(([0.0], time, [stop])), np.concatenate(([0.0], value, [0.0])))
    time, value = waveform(en_rising, en_falling)
    write_wrdata(tmp_path / "en.txt", np.concatenate(([0.0], time, [stop])), np.concatenate(([0.0], value, [value[-1]])))
    write_windows(tmp_path, {"threshold": 0.6})
    code, figures, errors = run_post(tmp_path, "wake_any")
    assert code != 0
    assert "wake_any_off_us" not in figures
