"""Measurement tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# Put the project root on the path
sys.path.insert(0, str(ROOT))

from measure import MeasureError, count_edges, fit_sine, fit_sine_uniform, measure, select, summarize, whole_periods
from signals import FALL, RISE, SWING, square_wave, waveform, write_run_log, write_wrdata

def sigma_delta_train(amplitude, frequency, base_period, stop):
    # Place each period from the input at its rising edge
    rising, falling = [], []
    time = 0.0
    for _ in range(100_000):
        if time >= stop:
            break
        u = amplitude * np.sin(2 * np.pi * frequency * time)
        period = base_period / (1 - u * u)
        rising.append(time)
        falling.append(time + 0.5 * (1 + u) * period)
        time += period
    else:
        raise AssertionError("edge train did not reach its stop time")
    return np.array(rising), np.array(falling)


def test_square_wave_known_answer(tmp_path):
    print("\nsquare wave of duty 0.3 and 10 us through a wrdata file")
    rising, falling = square_wave(0.3, 10e-6, 20)
    time, value = waveform(rising, falling)
    path = tmp_path / "dout.txt"
    write_wrdata(path, time, value, SWING - value)

    summary, periods = measure(path, swing=SWING)
    print(
        f"  {summary.count} periods, duty {summary.duty:.6f}, period {summary.period * 1e6:.6f} us, "
        f"frequency {summary.frequency:.2f} Hz, u {summary.u:+.6f}"
    )
    assert summary.count == 20
    assert summary.duty == pytest.approx(0.3, rel=1e-4)
    assert summary.period == pytest.approx(10e-6, rel=1e-4)
    assert summary.frequency == pytest.approx(100e3, rel=1e-4)
    assert summary.u == pytest.approx(-0.4, rel=1e-4)
    assert periods.duty == pytest.approx(np.full(20, 0.3), rel=1e-4)
    assert periods.mid == pytest.approx(rising[:-1] + 5e-6, rel=1e-6)


def test_threshold_below_half_swing():
    print("\nthreshold at a quarter of the swing moves each edge along its own ramp")
    rising, falling = square_wave(0.3, 10e-6, 20)
    summary, _ = measure(waveform(rising, falling), threshold=0.25 * SWING)
    expected = 0.3 + (RISE + FALL) / 4 / 10e-6
    print(f"  duty {summary.duty:.6f}, expected {expected:.6f}")
    assert summary.duty == pytest.approx(expected, rel=1e-4)
    assert summary.period == pytest.approx(10e-6, rel=1e-4)


@pytest.mark.parametrize("duty, u", [(0.7, 0.4), (0.3, -0.4)])
def test_u_sign(duty, u):
    print(f"\nduty {duty} gives u {u:+}")
    rising, falling = square_wave(duty, 12e-6, 10)
    summary, _ = measure(waveform(rising, falling), swing=SWING)
    print(f"  u {summary.u:+.6f}")
    assert summary.u == pytest.approx(u, rel=1e-4)


@pytest.mark.parametrize("first", ["rising", "falling"])
def test_first_edge_either_way(first):
    print(f"\nrecord that begins with a {first} edge keeps only whole periods")
    rising, falling = square_wave(0.3, 10e-6, 8, start=20e-6)
    if first == "falling":
        falling = np.concatenate([[rising[0] - 4e-6], falling])
    summary, periods = measure(waveform(rising, falling), swing=SWING)
    print(f"  {summary.count} periods, duty {summary.duty:.6f}")
    assert summary.count == 8
    assert periods.start[0] == pytest.approx(20e-6, rel=1e-6)
    assert summary.duty == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mean_duty_weights_by_length(order):
    print(f"\nperiods of 10 us at 0.2 and 20 us at 0.6, in order {order}")
    lengths = np.array([10e-6, 20e-6])[list(order)]
    duties = np.array([0.2, 0.6])[list(order)]
    rising = np.concatenate([[0.0], np.cumsum(lengths)]) + 1e-6
    falling = rising[:-1] + duties * lengths
    summary, _ = measure(waveform(rising, falling), swing=SWING)
    print(f"  duty {summary.duty:.6f} (mean of ratios would be 0.4)")
    assert summary.duty == pytest.approx(14 / 30, rel=1e-4)
    assert summary.period == pytest.approx(15e-6, rel=1e-4)


def test_window_keeps_whole_periods():
    print("\nwindow edges inside periods drop those periods")
    rising, falling = square_wave(0.3, 10e-6, 10, start=0.0)
    periods = whole_periods(rising, falling)
    kept = select(periods, 15e-6, 75e-6)
    print(f"  kept periods start at {np.round(kept.start * 1e6, 3)} us")
    assert kept.start == pytest.approx([20e-6, 30e-6, 40e-6, 50e-6, 60e-6])
    with pytest.raises(MeasureError, match="empty window"):
        select(periods, 75e-6, 15e-6)


@pytest.mark.parametrize("phase", [0.0, np.pi / 2, 2.0])
def test_fit_amplitude_any_phase(phase):
    print(f"\nsine of amplitude 0.1 at phase {phase:.3f} on uneven times")
    times = np.sort(np.random.default_rng(3).uniform(0, 4e-3, 300))
    values = 0.5 + 0.1 * np.sin(2 * np.pi * 250 * times + phase)
    fit = fit_sine(times, values, 250)
    print(f"  amplitude {fit.amplitude:.9f}, phase {fit.phase:.6f}, offset {fit.offset:.9f}")
    assert fit.amplitude == pytest.approx(0.1, rel=1e-9)
    assert fit.offset == pytest.approx(0.5, rel=1e-9)
    assert np.cos(fit.phase - phase) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("second, third", [(0.01, 0.003), (0.003, 0.01)])
def test_fit_harmonics_and_sndr(second, third):
    print(f"\nharmonics 2nd {second} and 3rd {third} on a sine of 0.2")
    times = np.sort(np.random.default_rng(4).uniform(0, 4e-3, 400))
    angle = 2 * np.pi * 250 * times
    values = 0.5 + 0.2 * np.sin(angle) + second * np.cos(2 * angle) + third * np.sin(3 * angle + 1)
    fit = fit_sine(times, values, 250, harmonics=True)
    expected = 10 * np.log10(0.2**2 / (second**2 + third**2))
    print(f"  2nd {fit.second:.6f}, 3rd {fit.third:.6f}, SNDR {fit.sndr_db:.2f} dB, about {expected:.2f} dB")
    assert fit.second == pytest.approx(second, rel=1e-6)
    assert fit.third == pytest.approx(third, rel=1e-6)
    assert fit.sndr_db == pytest.approx(expected, abs=0.5)


def faulty_inputs(tmp_path, case):
    path = tmp_path / "dout.txt"
    rising, falling = square_wave(0.3, 10e-6, 5)
    time, value = waveform(rising, falling)
    if case == "missing":
        return path
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        write_wrdata(path, time, value)
        lines = path.read_text().splitlines()
        lines[7] = lines[7].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "flat":
        write_wrdata(path, time, np.full_like(value, 0.4))
    elif case == "backwards":
        time[9], time[10] = time[10], time[9]
        write_wrdata(path, time, value)
    return path


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing", "no such file"),
        ("empty", "empty file"),
        ("garbled", "not a row of numbers"),
        ("flat", "never crosses"),
        ("backwards", "runs backwards"),
    ],
)
def test_bad_input_raises(tmp_path, case, message):
    print(f"\n{case} input raises")
    path = faulty_inputs(tmp_path, case)
    with pytest.raises(MeasureError, match=message) as caught:
        measure(path, swing=SWING)
    print(f"  {caught.value}")


def test_repeated_times_are_merged(tmp_path):
    print("\nrepeated sample times, as ngspice writes at its shortest steps, give the same duty")
    rising, falling = square_wave(0.3, 10e-6, 5)
    time, value = waveform(rising, falling)
    repeat = np.repeat(np.arange(len(time)), np.where(np.arange(len(time)) % 7 == 3, 3, 1))
    write_wrdata(tmp_path / "dout.txt", time[repeat], value[repeat])
    summary, _ = measure(tmp_path / "dout.txt", swing=SWING)
    print(f"  duty {summary.duty:.6f} from {len(repeat)} rows")
    assert summary.duty == pytest.approx(0.3, rel=1e-4)


def test_too_few_periods_raises():
    print("\nfive periods where six are asked for raises")
    rising, falling = square_wave(0.3, 10e-6, 5)
    with pytest.raises(MeasureError, match="5 whole periods where at least 6") as caught:
        summarize(whole_periods(rising, falling), minimum=6)
    print(f"  {caught.value}")


def test_r8_mid_time_decode(tmp_path):
    print("\nR8: u = 0.17 sin(2 pi 250 t), T0 = 11 us, 4 ms of edges, uniform-time and mid-time decodes")
    rising, falling = sigma_delta_train(0.17, 250, 11e-6, 4e-3)
    path = tmp_path / "dout.txt"
    write_wrdata(path, *waveform(rising, falling))
    summary, periods = measure(path, swing=SWING, start=0.0, stop=4e-3, minimum=300)

    uniform = fit_sine_uniform(periods.duty, summary.period, 250, harmonics=True)
    mid = fit_sine(periods.mid, periods.duty, 250, harmonics=True)
    drift = np.max(np.abs(periods.mid - periods.mid[0] - summary.period * np.arange(summary.count)))
    print(f"  {summary.count} periods, largest drift from the uniform time base {drift * 1e6:.2f} us")
    for name, fit in [("uniform-time", uniform), ("mid-time", mid)]:
        print(f"  {name} decode: SNDR {fit.sndr_db:.2f} dB, 3rd {20 * np.log10(fit.third / fit.amplitude):.2f} dBc")
    assert uniform.sndr_db < 55
    assert mid.sndr_db > 70


def run_post(folder):
    if not (folder / "run.log").exists():
        write_run_log(folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sine_post.py")],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_sine_post_prints_figures(tmp_path):
    print("\nsine_post.py decodes a synthetic run folder")
    rising, falling = sigma_delta_train(0.17, 250, 11e-6, 6.5e-3)
    time, value = waveform(rising, falling)
    write_wrdata(tmp_path / "dout.txt", time, value)
    (tmp_path / "stimulus.txt").write_text("frequency = 250\nstart = 2e-3\nstop = 6e-3\nthreshold = 0.6\n")

    result = run_post(tmp_path)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    assert set(figures) == {"sndr_db", "periods", "duty_mean"}
    assert figures["sndr_db"] > 70
    assert 300 < figures["periods"] < 400
    assert figures["duty_mean"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize(
    "stimulus",
    [
        "frequency = 250\nstart = 2e-3\nstop = 6e-3\n",
        "frequency = 250\nstart = 2m\nstop = 6e-3\nthreshold = 0.6\n",
        "frequency = 250\nstart = 2e-3\nstop = 6e-3\nthreshold = 0.6\nthreshold = 0.5\n",
        "frequency = 250\nstart = 6e-3\nstop = 2e-3\nthreshold = 0.6\n",
        "frequency = 250\nbegin = 2e-3\nstop = 6e-3\nthreshold = 0.6\n",
        None,
    ],
)
def test_sine_post_fails_loudly(tmp_path, stimulus):
    print(f"\nsine_post.py exits non-zero on stimulus {stimulus!r}")
    rising, falling = square_wave(0.5, 11e-6, 600)
    write_wrdata(tmp_path / "dout.txt", *waveform(rising, falling))
    if stimulus is not None:
        (tmp_path / "stimulus.txt").write_text(stimulus)
    result = run_post(tmp_path)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_sine_post_refuses_transient_start(tmp_path):
    print("\nsine_post.py exits non-zero when ngspice started from a transient instead of an operating point")
    rising, falling = sigma_delta_train(0.17, 250, 11e-6, 6.5e-3)
    write_wrdata(tmp_path / "dout.txt", *waveform(rising, falling))
    (tmp_path / "stimulus.txt").write_text("frequency = 250\nstart = 2e-3\nstop = 6e-3\nthreshold = 0.6\n")
    write_run_log(tmp_path, fallback=True)
    result = run_post(tmp_path)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "operating point" in result.stderr
    assert result.stdout == ""


def test_count_edges_in_window():
    print("count_edges: four edges in the window, none in a flat stretch")
    time, value = waveform(*square_wave(0.5, 10e-6, 4))
    assert count_edges(time, value, 0.6, 2e-6, 2.05e-6 + 20e-6 - 1e-6) == 4
    assert count_edges(time, value, 0.6, time[0], 2e-6) == 0
    flat = np.linspace(0, 1e-4, 11)
    assert count_edges(flat, np.zeros(11), 0.6, 0, 1e-4) == 0


@pytest.mark.parametrize("start, stop", [(-1e-6, 1e-5), (0, 2e-4), (5e-5, 5e-5)])
def test_count_edges_refuses_a_window_off_the_record(start, stop):
    print(f"count_edges: window {start:g} to {stop:g} s on a 0 to 100 us record")
    flat = np.linspace(0, 1e-4, 11)
    with pytest.raises(MeasureError):
        count_edges(flat, np.zeros(11), 0.6, start, stop)
