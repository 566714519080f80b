"""Model command bench: block benches, the modulator at three inputs, then the model"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import asdm, count, decks, noise, spectrum
from .parameters import Parameters, check, linear, save

sys.path.insert(0, str(decks.ROOT))
from measure import MeasureError, check_operating_point, measure, read_vectors  # noqa: E402

AMPLITUDE = 0.025
FULL_SCALE = 0.075
FREQUENCY = 10.0
WORDS = 512
SKIPPED_WORDS = 2
FIRST_EDGE = 3
INPUTS = {"neg": -0.075, "zero": 0.0, "pos": 0.075}
NOISE_RATE = 8192.0
CORE_CURRENTS = {"core_delay_plus": 1.5e-9, "core_delay_minus": -1.5e-9}
SEEDS = {"typical": range(1, 9), "full_scale": range(11, 19)}


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def block_jobs(folder):
    blocks = [
        ("core_delay", "benches/core_delay.sp",
         ["trip_mv", "tau1_rise_us", "tau1_fall_us", "tau2_rise_ns", "tau2_fall_ns", "slope_up", "slope_down",
          "y_high_us", "y_low_us", "h_mv", "f0_khz"]),
        ("ota_gm", "benches/ota_gm.sp", ["gm_ns", "go_ns", "trip_mv"]),
        ("ota_noise", "benches/ota_noise.sp", ["estimate_rms_uv"]),
        ("ipath_noise", "benches/ipath_noise.sp", ["source_na", "sink_na", "estimate_input_uv"]),
        ("levelshifter", "benches/levelshifter.sp", ["delay_rise_ns", "delay_fall_ns"]),
    ]
    # the core bench and the modulator take longest, so they start first
    jobs = [(name, decks.run, (name, deck, folder / name, needs)) for name, deck, needs in blocks]
    jobs[1:1] = [(f"modulator_{name}", modulator, (name, vin, folder)) for name, vin in INPUTS.items()]

    # The core bench again with an ideal current added to P, which moves P's slopes as the OTA does, for
    # INV1's delay against P's slope. At 1.5 nA the slowest corner still fits four periods after 150 us.
    deck = blocks[0][1]
    needs = ["tau1_rise_us", "tau1_fall_us", "slope_up", "slope_down"]
    jobs[4:4] = [(name, decks.run, (name, deck, folder / name, needs, None, [f"idrive 0 p dc {current!r}"]))
                 for name, current in CORE_CURRENTS.items()]
    return jobs


def modulator(name, vin, folder):
    """The whole modulator at one DC input, from a true operating point."""
    run = folder / f"modulator_{name}"
    try:
        values = decks.run(run.name, "benches/model_modulator.sp", run, ["threshold"], {"vin_dc": vin})
        check_operating_point(run / "run.log")
        return values, run
    except (decks.DeckError, MeasureError) as error:
        progress(f"{error}; running again with dout's low state as a further first guess")

    # Both first guesses agree with the held start. Which of them converges turned on the netlist's node
    # order in the planted faults, so a refused start is tried once more with the other. A start that
    # fails by every method, transient start included, ends ngspice with an error, and is retried too.
    run = folder / f"modulator_{name}_again"
    values = decks.run(run.name, "benches/model_modulator.sp", run, ["threshold"], {"vin_dc": vin},
                       [".nodeset v(dout)=0"])
    check_operating_point(run / "run.log")
    return values, run


def fit_parameters(corner, folder, results):
    core = results["core_delay"]
    tau1_rise = core["tau1_rise_us"] * 1e-6
    tau1_fall = core["tau1_fall_us"] * 1e-6
    tau2_rise = core["tau2_rise_ns"] * 1e-9
    tau2_fall = core["tau2_fall_ns"] * 1e-9
    slope_up = core["slope_up"] * 1e3
    slope_down = core["slope_down"] * 1e3
    y_low = core["y_low_us"] * 1e-6
    y_high = core["y_high_us"] * 1e-6

    # solve the core bench's y phases for P's step and the charge left at switching
    step = (y_low - tau1_rise - tau2_rise) * slope_up - slope_down * (tau1_fall + tau2_fall)
    charge_step = (y_high - tau1_fall - tau2_fall) * slope_down - step - slope_up * (tau1_rise + tau2_rise)

    # split INV1's delay into a fixed time and an overdrive over P's slope
    tau1_rise_fixed, rise_spread = fixed_delay(results, "rise", tau1_rise, slope_up)
    tau1_fall_fixed, fall_spread = fixed_delay(results, "fall", tau1_fall, slope_down)

    # fit the OTA's current against its input
    vin, io = read_vectors(folder / "ota_gm" / "ota_gm_curve.txt", count=1)
    io = io[0]
    gm_poly = np.polynomial.polynomial.polyfit(vin, io, 7)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(vin, gm_poly) - io))

    # fit both noise spectra
    parts = {}
    for part, bench, file in (("ota", "ota_noise", "ota_noise_density.txt"),
                              ("ipath", "ipath_noise", "ipath_noise_density.txt")):
        frequency, density = read_vectors(folder / bench / file, count=1)
        parts[part] = noise.fit(frequency, density[0])

    parameters = check(Parameters(
        corner=corner,
        trip=core["trip_mv"] * 1e-3,
        step=float(step),
        slope_up=slope_up,
        slope_down=slope_down,
        tau1_rise=tau1_rise,
        tau1_fall=tau1_fall,
        tau2_rise=tau2_rise,
        tau2_fall=tau2_fall,
        charge_step=float(charge_step),
        source=results["ipath_noise"]["source_na"] * 1e-9,
        sink=results["ipath_noise"]["sink_na"] * 1e-9,
        gm_poly=[float(value) for value in gm_poly],
        go=results["ota_gm"]["go_ns"] * 1e-9,
        shift_rise=results["levelshifter"]["delay_rise_ns"] * 1e-9,
        shift_fall=results["levelshifter"]["delay_fall_ns"] * 1e-9,
        noise=parts,
        tau1_rise_fixed=tau1_rise_fixed,
        tau1_fall_fixed=tau1_fall_fixed,
    ))
    progress(f"P's step {step * 1e3:.2f} mV (core bench's window reads {core['h_mv']:.2f} mV), charge left "
             f"{charge_step * parameters.capacitance * 1e15:.3f} fC a period, C {parameters.capacitance * 1e15:.0f} fF, "
             f"source over sink {parameters.source / parameters.sink:.4f}, Gm fit within {residual * 1e12:.1f} pA")
    plus, minus = (results[name] for name in CORE_CURRENTS)
    added = CORE_CURRENTS["core_delay_plus"] - CORE_CURRENTS["core_delay_minus"]
    progress(f"INV1 delay, rise {tau1_rise_fixed * 1e6:.3f} us + {(tau1_rise - tau1_rise_fixed) * slope_up * 1e3:.2f} mV "
             f"over P's slope, fall {tau1_fall_fixed * 1e6:.3f} us + {(tau1_fall - tau1_fall_fixed) * slope_down * 1e3:.2f} "
             f"mV, within {max(rise_spread, fall_spread) * 1e9:.0f} ns; C from the added current "
             f"{added / ((plus['slope_up'] - minus['slope_up']) * 1e3) * 1e15:.0f} fF rising and "
             f"{added / ((minus['slope_down'] - plus['slope_down']) * 1e3) * 1e15:.0f} fF falling")
    return parameters


def fixed_delay(results, edge, tau1, slope):
    """The part of INV1's delay that does not scale with P's slope, from the core bench at three currents.

    The model's delay is fixed + (tau1 - fixed) * slope / s at a slope s, which passes through the plain
    run's tau1; fixed is its least-squares fit to the runs with a current added. It returns fixed and the
    largest miss of the fit.
    """
    name = "slope_up" if edge == "rise" else "slope_down"
    slopes = np.array([results[run][name] * 1e3 for run in CORE_CURRENTS])
    delays = np.array([results[run][f"tau1_{edge}_us"] * 1e-6 for run in CORE_CURRENTS])
    share = 1 - slope / slopes
    rest = delays - tau1 * slope / slopes
    fixed = float(np.sum(share * rest) / np.sum(share ** 2))
    return fixed, float(np.max(np.abs(fixed * share - rest)))


def transistor_duties(results):
    duties = {}
    for name in INPUTS:
        values, run = results[f"modulator_{name}"]
        summary, _ = measure(run / "dout.txt", threshold=values["threshold"], start=70e-6, stop=150e-6, minimum=2)
        duties[name] = (summary.duty, summary.frequency)
        progress(f"transistors at {INPUTS[name] * 1e3:+.0f} mV: duty {summary.duty:.5f} over {summary.count} "
                 f"periods, {summary.frequency / 1e3:.2f} kHz")
    return duties


def record(parameters, amplitude, seed, frames=WORDS + SKIPPED_WORDS, first_edge=FIRST_EDGE, duration=None,
           frequency=FREQUENCY):
    """Edges and words of the model for a sine; no noise when seed is None.

    The run lasts duration, or just past the last frame when none is given.
    """
    if duration is None:
        duration = (first_edge + frames * count.FRAME + 2) * count.CLOCK_PS * 1e-12
    series = None if seed is None else noise.series(parameters.noise, duration, NOISE_RATE, seed)
    rises, falls = asdm.simulate(parameters, lambda time: amplitude * math.sin(2 * math.pi * frequency * time),
                                 duration, series)
    edges = count.to_half_ps(asdm.edge_list(rises, falls))
    words = count.words(edges, first_edge, frames)
    return edges, words


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        progress("SIGNOFF_CORNER and SIGNOFF_DIR are not set; run this through signoff")
        return 2
    folder = Path(folder)

    # Yield to the row benches, since the sine runs that end them run beside the model in CI
    os.nice(10)
    jobs = int(os.environ.get("MODEL_JOBS", "2"))

    # run the block benches and the modulator
    progress(f"running block benches and the modulator at {corner}, {jobs} at a time")
    results = decks.run_all(block_jobs(folder), jobs)
    parameters = fit_parameters(corner, folder, results)
    save(parameters, folder / "parameters.json")

    # compare the duty at three inputs
    transistors = transistor_duties(results)
    error = 0.0
    frequency_error = 0.0
    for name, vin in INPUTS.items():
        duty, frequency = asdm.dc_duty(parameters, vin)
        error = max(error, abs(duty - transistors[name][0]))
        frequency_error = max(frequency_error, abs(frequency / transistors[name][1] - 1))
        progress(f"model at {vin * 1e3:+.0f} mV: duty {duty:.5f}, {frequency / 1e3:.2f} kHz")
        print(f"duty_{name}_model = {duty:.5f}")
        print(f"duty_{name}_transistors = {transistors[name][0]:.5f}")
        print(f"frequency_{name}_model_khz = {frequency / 1e3:.3f}")
        print(f"frequency_{name}_transistors_khz = {transistors[name][1] / 1e3:.3f}")
    print(f"duty_error = {error:.5f}")
    print(f"frequency_error = {frequency_error:.4f}")

    # decimate a 50 mVpp sine, with and without the noise estimate
    progress("the model's noise is an estimate from .noise, since ngspice's devices are silent in transient")
    ota = noise.rms({"ota": parameters.noise["ota"]})
    ipath = noise.rms({"ipath": parameters.noise["ipath"]})
    print(f"noise_ota_estimate_uv = {ota * 1e6:.2f}")
    print(f"noise_ipath_estimate_uv = {ipath * 1e6:.2f}")
    print(f"noise_uv = {noise.rms(parameters.noise) * 1e6:.2f}")
    print(f"sndr_noise_db = {noise.sndr(parameters.noise, AMPLITUDE):.2f}")

    progress("decimating 50 mVpp at 10 Hz without noise")
    _, words = record(parameters, AMPLITUDE, None)
    counting, _, _ = spectrum.sndr(words[SKIPPED_WORDS:], FREQUENCY)
    print(f"sndr_counting_db = {counting:.2f}")

    progress("decimating 50 mVpp at 10 Hz without noise, through an OTA of the same gm without compression")
    _, words = record(linear(parameters), AMPLITUDE, None)
    counting, _, _ = spectrum.sndr(words[SKIPPED_WORDS:], FREQUENCY)
    print(f"sndr_linear_db = {counting:.2f}")

    progress(f"decimating 50 mVpp at 10 Hz with the noise estimate, seeds {SEEDS['typical'].start} to "
             f"{SEEDS['typical'].stop - 1}")
    typical, power, bins, spread = over_seeds(parameters, AMPLITUDE, SEEDS["typical"], folder)
    print(f"sndr_db = {typical:.2f}")
    print(f"sndr_seed_least_db = {min(spread):.2f}")
    print(f"sndr_seed_most_db = {max(spread):.2f}")
    np.savetxt(folder / "spectrum.txt", np.column_stack([bins, power]), fmt="%.6e")

    progress(f"decimating 150 mVpp at 10 Hz with the noise estimate, seeds {SEEDS['full_scale'].start} to "
             f"{SEEDS['full_scale'].stop - 1}")
    full_scale, _, _, _ = over_seeds(parameters, FULL_SCALE, SEEDS["full_scale"])
    print(f"sndr_full_scale_db = {full_scale:.2f}")
    return 0


def over_seeds(parameters, amplitude, seeds, folder=None):
    """SNDR of the mean spectrum of one record for each seed, and each record's own SNDR.

    The noise power in one record's band is itself random, and a record's SNDR moved by 2 dB from seed to seed.
    """
    powers = []
    spread = []
    for seed in seeds:
        edges, words = record(parameters, amplitude, seed)
        value, power, bins = spectrum.sndr(words[SKIPPED_WORDS:], FREQUENCY)
        powers.append(power)
        spread.append(value)

        # keep the first record's edges and words
        if folder is not None and seed == seeds[0]:
            count.write_edges(folder / "edges.txt", edges)
            np.savetxt(folder / "words.txt", words, fmt="%d")
    power = np.mean(powers, axis=0)
    return spectrum.sndr_of(power, bins, FREQUENCY), power, bins, spread
