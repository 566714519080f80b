"""Behavioural model tests"""

import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import asdm, bench, count, noise, spectrum  # noqa: E402
from model.parameters import ParameterError, Parameters, linear, load, save  # noqa: E402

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


def split_period(parameters, vin):
    """Period of an ideal modulator whose INV1 delays are a fixed time plus an overdrive over P's slope."""
    p = parameters
    up = (IREF + GM * vin) / CAPACITANCE
    down = (IREF - GM * vin) / CAPACITANCE
    overdrive_rise = (p.tau1_rise - p.tau1_rise_fixed) * p.slope_up
    overdrive_fall = (p.tau1_fall - p.tau1_fall_fixed) * p.slope_down
    past_rise = up * p.tau1_rise_fixed + overdrive_rise
    past_fall = down * p.tau1_fall_fixed + overdrive_fall
    return (p.step + past_fall) / up + past_rise / up + (p.step + past_rise) / down + past_fall / down


def test_split_inv1_delay_sets_the_period():
    parameters = ideal(tau1_rise=1.5e-6, tau1_fall=2.2e-6, tau1_rise_fixed=1.2e-6, tau1_fall_fixed=0.9e-6)
    for vin in (-0.075, 0.0, 0.075):
        _, frequency = asdm.dc_duty(parameters, vin)
        print(f"split delays at {vin * 1e3:+.0f} mV: {frequency / 1e3:.3f} kHz")
        assert abs(frequency * split_period(parameters, vin) - 1) < 1e-6

    # the fixed parts swapped between the edges move the period at +75 mV by more than 1 %
    swapped = replace(parameters, tau1_rise_fixed=0.9e-6, tau1_fall_fixed=1.2e-6)
    _, frequency = asdm.dc_duty(swapped, 0.075)
    assert abs(frequency * split_period(parameters, 0.075) - 1) > 0.01

    # a fixed part longer than the delay with a slow enough P makes the delay negative
    with pytest.raises(asdm.ModelError):
        asdm.dc_duty(ideal(tau1_rise=1e-6, tau1_rise_fixed=5e-6), -0.12)


def test_fixed_delay_from_the_core_bench():
    # core bench runs at three slopes, made with 1.1 us fixed and 4 mV over the slope on the rising edge
    # and 0.7 us and 9 mV on the falling edge
    def run(up, down):
        return {"slope_up": up / 1e3, "slope_down": down / 1e3,
                "tau1_rise_us": (1.1e-6 + 4e-3 / up) * 1e6, "tau1_fall_us": (0.7e-6 + 9e-3 / down) * 1e6}
    results = {"core_delay_plus": run(8000.0, 4000.0), "core_delay_minus": run(4000.0, 8000.0)}
    fixed, miss = bench.fixed_delay(results, "rise", 1.1e-6 + 4e-3 / 6000, 6000.0)
    print(f"fixed part of the rising delay {fixed * 1e6:.4f} us, miss {miss * 1e9:.3f} ns")
    assert abs(fixed - 1.1e-6) < 1e-12 and miss < 1e-12
    fixed, _ = bench.fixed_delay(results, "fall", 0.7e-6 + 9e-3 / 6000, 6000.0)
    assert abs(fixed - 0.7e-6) < 1e-12

    # the edges swapped give the other edge's answer, and a missing run fails
    fixed, _ = bench.fixed_delay(results, "fall", 1.1e-6 + 4e-3 / 6000, 6000.0)
    assert abs(fixed - 1.1e-6) > 1e-7
    del results["core_delay_minus"]
    with pytest.raises(KeyError):
        bench.fixed_delay(results, "rise", 1.1e-6 + 4e-3 / 6000, 6000.0)


def test_linear_ota_keeps_gm_and_drops_the_rest():
    compressed = ideal(gm_poly=[2e-11, GM, 4e-8, -2e-6], go=1e-9)
    straight = linear(compressed)
    for vin in (-0.075, 0.05):
        assert abs(straight.io(vin) - GM * vin) < 1e-18
    assert straight.go == compressed.go
    assert abs(compressed.io(0.075) - GM * 0.075) > 1e-10

    # its words are those of the ideal modulator, whose OTA is linear
    words = [bench.record(parameters, 0.025, None, frames=40, frequency=40.0)[1]
             for parameters in (straight, ideal(go=1e-9), compressed)]
    print(f"words differ from the ideal modulator's: linear {np.count_nonzero(words[0] != words[1])}, "
          f"compressed {np.count_nonzero(words[2] != words[1])}")
    assert np.array_equal(words[0], words[1])
    assert not np.array_equal(words[2], words[1])

    # no gm, or a negative one, is refused
    with pytest.raises(ParameterError):
        linear(ideal(gm_poly=[0.0]))
    with pytest.raises(ParameterError):
        linear(ideal(gm_poly=[0.0, -GM]))


def test_sndr_that_the_noise_alone_leaves():
    # 35.7 uV of white noise over 0.5 to 30 Hz against 25 mV of amplitude
    white = {"ota": {"flicker": 0.0, "alpha": 1.0, "white": 35.7e-6 ** 2 / 29.5}}
    value = noise.sndr(white, 0.025)
    print(f"SNDR left by 35.7 uV: {value:.3f} dB")
    assert abs(value - 53.90) < 0.01

    # flicker alone, 1/f: the power is its coefficient times ln(60)
    flicker = {"ipath": {"flicker": 1e-9, "alpha": 1.0, "white": 0.0}}
    expected = 20 * math.log10(0.025 / math.sqrt(2) / math.sqrt(1e-9 * math.log(60)))
    assert abs(noise.sndr(flicker, 0.025) - expected) < 0.01

    # twice the amplitude is 6 dB more, and a fit without its white floor or without noise fails
    assert abs(noise.sndr(white, 0.05) - value - 6.02) < 0.01
    with pytest.raises(ValueError):
        noise.sndr({"ota": {"flicker": 1e-9, "alpha": 1.0}}, 0.025)
    with pytest.raises(ValueError):
        noise.sndr({"ota": {"flicker": 0.0, "alpha": 1.0, "white": 0.0}}, 0.025)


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

    # a file written before INV1's fixed delays loads with none
    data = asdict(ideal())
    del data["tau1_rise_fixed"], data["tau1_fall_fixed"]
    older = tmp_path / "older.json"
    older.write_text(json.dumps(data))
    assert load(older) == ideal()

    data = asdict(ideal())
    data["tau1_fall_fixed"] = -1e-6
    negative = tmp_path / "negative.json"
    negative.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(negative)

    data = asdict(ideal())
    data["slope_up"] = "fast"
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(wrong)


def test_a_modulator_run_whose_ngspice_fails_is_run_again_with_the_other_first_guess(monkeypatch, tmp_path):
    calls = []

    def run(name, deck, folder, needs, parameters=None, extra=()):
        calls.append((name, list(extra)))
        if len(calls) == 1:
            raise bench.decks.DeckError(f"{name}: ngspice exited with 1")
        return {"threshold": 0.6}

    monkeypatch.setattr(bench.decks, "run", run)
    monkeypatch.setattr(bench, "check_operating_point", lambda log: None)
    values, folder = bench.modulator("pos", 0.075, tmp_path)
    assert values == {"threshold": 0.6}
    assert folder == tmp_path / "modulator_pos_again"
    assert calls == [("modulator_pos", []), ("modulator_pos_again", [".nodeset v(dout)=0"])]


def test_a_modulator_run_that_fails_twice_raises(monkeypatch, tmp_path):
    def run(name, deck, folder, needs, parameters=None, extra=()):
        raise bench.decks.DeckError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(bench.decks, "run", run)
    with pytest.raises(bench.decks.DeckError, match="modulator_pos_again"):
        bench.modulator("pos", 0.075, tmp_path)
