"""Behavioural model tests"""

import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import asdm, count, noise, spectrum  # noqa: E402
from model.parameters import ParameterError, Parameters, load, save  # noqa: E402

IREF = 5e-9
CAPACITANCE = 0.5e-12
GM = 30e-9


def ideal(**changes):
    """A modulator with no delay, leak or switching charge, and a linear OTA."""
    values = dict(
        corner="ideal", trip=0.17, step=0.03, slope_up=IREF / CAPACITANCE, slope_down=IREF / CAPACITANCE,
        tau1_rise=0.0, tau1_fall=0.0, tau2_rise=0.0, tau2_fall=0.0, charge_step=0.0, source=2 * IREF,
        sink=IREF, gm_poly=[0.0, GM], go=0.0, shift_rise=0.0, shift_fall=0.0,
        noise={"ota": {"flicker": 0.0, "alpha": 1.0, "white": 0.0},
               "ipath": {"flicker": 0.0, "alpha": 1.0, "white": 0.0}})
    values.update(changes)
    return Parameters(**values)


def expect_duty(parameters, vin, duty, frequency=None):
    measured, measured_frequency = asdm.dc_duty(parameters, vin)
    assert abs(measured - duty) < 1e-6, f"duty {measured:.7f}, expected {duty:.7f}"
    if frequency is not None:
        assert abs(measured_frequency / frequency - 1) < 1e-6


def test_ideal_duty_and_period():
    parameters = ideal()
    for vin in (-0.075, 0.0, 0.05):
        u = GM * vin / IREF
        slope_up = (IREF + GM * vin) / CAPACITANCE
        slope_down = (IREF - GM * vin) / CAPACITANCE
        expect_duty(parameters, vin, (1 + u) / 2, 1 / (0.03 / slope_up + 0.03 / slope_down))


def test_equal_delays_keep_the_duty():
    # Charge balance on P: delays lengthen the period and leave the duty alone.
    parameters = ideal(tau1_rise=1e-6, tau1_fall=1e-6, tau2_rise=0.2e-6, tau2_fall=0.3e-6)
    u = GM * 0.05 / IREF
    expect_duty(parameters, 0.05, (1 + u) / 2)


def test_skew_moves_the_duty_by_its_share_of_the_period():
    skew = 50e-9
    _, frequency = asdm.dc_duty(ideal(), 0.05)
    u = GM * 0.05 / IREF
    expect_duty(ideal(shift_rise=skew), 0.05, (1 + u) / 2 - skew * frequency)


def test_a_factor_of_two_fails():
    with pytest.raises(AssertionError):
        expect_duty(ideal(gm_poly=[0.0, 2 * GM]), 0.05, (1 + GM * 0.05 / IREF) / 2)


def test_a_swapped_edge_fails():
    rises, falls = asdm.simulate(ideal(), lambda time: 0.0, 100e-6)
    rises[3], falls[3] = falls[3], rises[3]
    with pytest.raises(asdm.ModelError):
        asdm.edge_list(rises, falls)
    edges = count.to_half_ps(np.array([1e-6, 3e-6, 2e-6, 4e-6]))
    with pytest.raises(ValueError):
        count.words(edges, 3, 1, frame=100)


def test_words_match_a_brute_force_count():
    generator = np.random.default_rng(1)
    times = np.cumsum(generator.uniform(1, 30, 300)) * count.CLOCK_PS * 0.37e-12
    edges = count.to_half_ps(times)
    frame, first = 50, 5
    words = count.words(edges, first, 20, frame=frame)

    # din at clock edge j, and the count with two edges of latency
    def din(j):
        return np.searchsorted(edges, 2 * j * count.CLOCK_PS) % 2
    expected = [sum(din(n - 2) for n in range(first + k * frame, first + (k + 1) * frame) if n - 2 >= first) // 2
                for k in range(20)]
    assert list(words) == expected


def test_the_counting_residual_of_an_ideal_modulator():
    # A noiseless ideal modulator near 80 kHz leaves only the counting residual.
    parameters = ideal(step=0.031)
    frames = 130
    duration = (3 + frames * count.FRAME + 2) * count.CLOCK_PS * 1e-12
    rises, falls = asdm.simulate(parameters, lambda time: 0.025 * math.sin(2 * math.pi * 10 * time * 4), duration)
    words = count.words(count.to_half_ps(asdm.edge_list(rises, falls)), 3, frames)
    value, _, _ = spectrum.sndr(words[2:130], 40.0, band=(0.5, 60.0))
    assert 50 < value < 80


def test_noise_fit_and_series():
    frequency = np.logspace(-1, 4, 251)
    density = np.sqrt(1e-10 / frequency + 4e-12)
    fit = noise.fit(frequency, density)
    assert abs(fit["alpha"] - 1) < 0.05 and abs(fit["white"] / 4e-12 - 1) < 0.05
    values, rate = noise.series({"ota": fit}, 64.0, 256.0, 1)
    again, _ = noise.series({"ota": fit}, 64.0, 256.0, 1)
    assert np.array_equal(values, again)

    # compare the periodogram with the fit, averaged over 20 to 100 Hz
    frequencies = np.fft.rfftfreq(len(values), 1 / rate)
    periodogram = 2 * np.abs(np.fft.rfft(values)) ** 2 / (rate * len(values))
    pick = (frequencies > 20) & (frequencies < 100)
    ratio = np.mean(periodogram[pick]) / np.mean(noise.density({"ota": fit}, frequencies[pick]))
    assert abs(ratio - 1) < 0.1


def test_parameter_files(tmp_path):
    good = tmp_path / "good.json"
    save(ideal(), good)
    assert load(good) == ideal()

    with pytest.raises(ParameterError):
        load(tmp_path / "missing.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text(good.read_text()[:-20])
    with pytest.raises(ParameterError):
        load(garbled)

    data = asdict(ideal())
    del data["go"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(short)

    data = asdict(ideal())
    data["slope_up"] = "fast"
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(wrong)
