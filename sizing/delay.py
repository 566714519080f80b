#!/usr/bin/env python3
"""Inverter delay tables for sg13_lv devices"""

import argparse
import sys

import numpy as np

import kit
from kit import CORNERS, run_deck, simulation_folder

INPUT_EDGE = 1e-9
SLOW_RAMP = 10e-3 / 1e-6


def parse_size(text):
    width, length = text.split("/")
    return float(width), float(length)


def parse_pair(text):
    pmos, nmos = text.split(":")
    return parse_size(pmos), parse_size(nmos)


def parse_list(text):
    return [float(item) for item in text.split(",") if item.strip()]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print sg13_lv inverter delays, trip points and "
                                                 "current-starved delays.")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--vdd", type=float, default=0.4, help="supply in V")
    parser.add_argument("--inverters", type=lambda text: [parse_pair(item) for item in text.split(",")],
                        default=[parse_pair(item) for item in
                                 ("2/0.3:0.3/0.5", "1/0.5:0.3/2", "4/0.3:0.5/0.5", "2/0.13:0.5/0.13")],
                        help="pMOS W/L:nMOS W/L in um, comma separated")
    parser.add_argument("--loads", type=parse_list, default=[5.0, 10.0, 20.0, 50.0], help="loads in fF")
    parser.add_argument("--starved", type=parse_pair, default=parse_pair("4/1:0.3/4"),
                        help="current-starved inverter, pMOS W/L:nMOS W/L in um")
    parser.add_argument("--starved-load", type=float, default=10.0, help="its load in fF")
    parser.add_argument("--currents", type=parse_list, default=[1.0, 2.0, 5.0, 10.0, 20.0],
                        help="starving currents in nA, mirrored by the bias units (pMOS 10/2 ng=2, nMOS four 1/10 in series)")
    return parser.parse_args()


def header(arguments, model_library, title):
    return (f"{title}\n"
            f".lib {model_library} mos_{arguments.corner}\n"
            f".temp {arguments.temp}\n"
            ".options method=gear reltol=1e-4\n"
            f"vdd vdd 0 {arguments.vdd}\n")


def inverter_lines(name, output, input_node, pmos, nmos, pmos_source="vdd", nmos_source="0"):
    return (f"xp{name} {output} {input_node} {pmos_source} vdd sg13_lv_pmos w={pmos[0]}u l={pmos[1]}u\n"
            f"xn{name} {output} {input_node} {nmos_source} 0 sg13_lv_nmos w={nmos[0]}u l={nmos[1]}u\n")


def starving_lines(current):
    # Mirror the current from diodes of the bias units, since two ideal sources leave the DC output undefined
    return (f"ipbias pbias 0 {current}\n"
            "xpdiode pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=2\n"
            "xpstarve sp pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=2\n"
            f"inbias vdd nbias {current}\n"
            + nmos_unit("ndiode", "nbias", "nbias")
            + nmos_unit("nstarve", "sn", "nbias"))


def nmos_unit(name, drain, gate):
    # Stack four 1/10 um devices, because the models hold only up to L = 10 um
    nodes = [drain] + [f"{name}_{index}" for index in range(1, 4)] + ["0"]
    return "".join(f"x{name}{index} {nodes[index]} {gate} {nodes[index + 1]} 0 sg13_lv_nmos w=1u l=10u\n"
                   for index in range(4))


def run_vectors(folder, text, vectors):
    data = run_deck(folder, text, "deck")
    # wrdata writes each vector as a time and value pair
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(vectors))]


def crossing(time, signal, level, rising, after=0.0):
    above = signal >= level
    for index in range(1, len(signal)):
        if time[index] <= after:
            continue
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def trip_point(arguments, folder, model_library, pmos, nmos, starving=None):
    text = header(arguments, model_library, "trip point")
    text += "vin in 0 0\n"
    if starving is None:
        text += inverter_lines("0", "out", "in", pmos, nmos)
    else:
        text += starving_lines(starving)
        text += inverter_lines("0", "out", "in", pmos, nmos, "sp", "sn")
    text += (".control\n"
             f"dc vin 0 {arguments.vdd} 1m\n"
             "wrdata deck.dat v(out)\n"
             ".endc\n.end\n")
    gate, (output,) = run_vectors(folder, text, ["v(out)"])
    level = crossing(gate, output - gate, 0.0, rising=False)
    if level is None:
        raise RuntimeError("no trip point")
    return level


def loaded_delays(arguments, folder, model_library, pmos, nmos):
    # Give every load its own copy of the inverter, all driven by one input
    half_period = 20e-6 if arguments.vdd < 0.6 else 1e-6
    text = header(arguments, model_library, "inverter delays")
    text += f"vin in 0 pulse(0 {arguments.vdd} 10n {INPUT_EDGE} {INPUT_EDGE} {half_period} {2 * half_period})\n"
    vectors = ["v(in)"]
    for index, load in enumerate(arguments.loads):
        text += inverter_lines(str(index), f"out{index}", "in", pmos, nmos)
        text += f"cload{index} out{index} 0 {load}f\n"
        vectors.append(f"v(out{index})")
    text += (".control\n"
             f"tran 0.1n {2 * half_period + 20e-9} 0 {half_period / 200}\n"
             f"wrdata deck.dat {' '.join(vectors)}\n"
             ".endc\n.end\n")
    time, signals = run_vectors(folder, text, vectors)
    half = arguments.vdd / 2
    input_rise = crossing(time, signals[0], half, rising=True)
    input_fall = crossing(time, signals[0], half, rising=False, after=half_period)
    rows = []
    for index, load in enumerate(arguments.loads):
        output_fall = crossing(time, signals[index + 1], half, rising=False)
        output_rise = crossing(time, signals[index + 1], half, rising=True, after=input_fall)
        fall = None if output_fall is None or output_fall > input_fall else output_fall - input_rise
        rise = None if output_rise is None else output_rise - input_fall
        rows.append((load, rise, fall))
    return rows


def starved_delays(arguments, folder, model_library, current_na):
    pmos, nmos = arguments.starved
    starving = f"{current_na}n"
    trip = trip_point(arguments, folder, model_library, pmos, nmos, starving)
    ramp_time = arguments.vdd / SLOW_RAMP
    text = header(arguments, model_library, "starved inverter")
    text += (f"vin in 0 pwl(0 0 1u 0 {1e-6 + ramp_time} {arguments.vdd} {2e-6 + ramp_time} {arguments.vdd} "
             f"{2e-6 + 2 * ramp_time} 0)\n")
    text += starving_lines(starving)
    text += inverter_lines("0", "out", "in", pmos, nmos, "sp", "sn")
    text += f"cload out 0 {arguments.starved_load}f\n"
    text += (".control\n"
             f"tran 10n {3e-6 + 2 * ramp_time} 0 {ramp_time / 2000}\n"
             "wrdata deck.dat v(in) v(out)\n"
             ".endc\n.end\n")
    time, (gate, output) = run_vectors(folder, text, ["v(in)", "v(out)"])
    half = arguments.vdd / 2
    top = 1e-6 + ramp_time
    input_rise = crossing(time, gate, trip, rising=True)
    input_fall = crossing(time, gate, trip, rising=False, after=top)
    output_fall = crossing(time, output, half, rising=False)
    output_rise = crossing(time, output, half, rising=True, after=top)
    fall = None if None in (input_rise, output_fall) else output_fall - input_rise
    rise = None if None in (input_fall, output_rise) else output_rise - input_fall
    return trip, rise, fall


def show(value, scale, width=11):
    return f"{'failed':>{width}}" if value is None else f"{value * scale:{width}.2f}"


def main():
    arguments = parse_arguments()
    model_library, osdi_folder = kit.model_library()

    failures = 0
    print(f"corner {arguments.corner}, {arguments.temp:g} C, VDD {arguments.vdd:g} V, "
          f"input edge {INPUT_EDGE * 1e9:g} ns")

    with simulation_folder("delay_", osdi_folder) as folder:
        # Tabulate loaded inverters
        print(f"\n{'pMOS W/L':>10} {'nMOS W/L':>10} {'trip V':>7} {'load fF':>8} {'out rise ns':>11} {'out fall ns':>11}")
        for pmos, nmos in arguments.inverters:
            pmos_text = f"{pmos[0]:g}/{pmos[1]:g}"
            nmos_text = f"{nmos[0]:g}/{nmos[1]:g}"
            try:
                trip = trip_point(arguments, folder, model_library, pmos, nmos)
                rows = loaded_delays(arguments, folder, model_library, pmos, nmos)
            except RuntimeError as error:
                print(f"{pmos_text:>10} {nmos_text:>10}  failed: {error}")
                failures += 1
                continue
            for load, rise, fall in rows:
                failures += (rise is None) + (fall is None)
                print(f"{pmos_text:>10} {nmos_text:>10} {trip:7.3f} {load:8g} {show(rise, 1e9)} {show(fall, 1e9)}")
            sys.stdout.flush()

        # Tabulate the starved inverter on a slow ramp
        pmos, nmos = arguments.starved
        print(f"\nstarved pMOS {pmos[0]:g}/{pmos[1]:g}, nMOS {nmos[0]:g}/{nmos[1]:g}, "
              f"{arguments.starved_load:g} fF, input ramp {SLOW_RAMP * 1e-3:g} mV/us, "
              "delay from the trip point to VDD/2")
        print(f"{'I nA':>6} {'trip V':>7} {'out rise ns':>11} {'out fall ns':>11}")
        for current_na in arguments.currents:
            try:
                trip, rise, fall = starved_delays(arguments, folder, model_library, current_na)
            except RuntimeError as error:
                print(f"{current_na:6g}  failed: {error}")
                failures += 1
                continue
            failures += (rise is None) + (fall is None)
            print(f"{current_na:6g} {trip:7.3f} {show(rise, 1e9)} {show(fall, 1e9)}")
            sys.stdout.flush()

    if failures:
        sys.exit(f"{failures} measurements failed")


if __name__ == "__main__":
    main()
