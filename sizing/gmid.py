#!/usr/bin/env python3
"""gm/ID tables for sg13_lv devices"""

import argparse
import sys

import numpy as np

import kit
from kit import CORNERS, run_deck, simulation_folder

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CURRENTS_NA = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
VGS_STEP = 1e-3
# Range of the kit's sg13_lv models, per device and per finger, in um
LENGTH_RANGE = (0.13, 10.0)
WIDTH_RANGE = (0.15, 10.0)


def parse_lengths(text):
    return [float(item) for item in text.split(",") if item.strip()]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print gm/ID, ID/(W/L) and VGS at a few currents.")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--vdd", type=float, default=0.4, help="supply in V; VDS is half of it")
    parser.add_argument("--w", type=parse_lengths, default=[1.0, 10.0], help="widths in um, comma separated")
    parser.add_argument("--l", type=parse_lengths, default=[1.0, 2.0, 5.0, 10.0], help="lengths in um")
    parser.add_argument("--ng", type=int, default=1, help="fingers per device")
    parser.add_argument("--stack", type=int, default=1,
                        help="devices in series with one gate, standing in for one device of stack times L")
    parser.add_argument("--device", choices=DEVICES + ("both",), default="both")
    parser.add_argument("--vbs", type=float, default=0.0,
                        help="bulk minus source in V for nMOS, source minus bulk for pMOS (forward bias > 0)")
    return parser.parse_args()


def check_range(arguments, width, length):
    finger = width / arguments.ng
    if not LENGTH_RANGE[0] <= length <= LENGTH_RANGE[1]:
        return f"L {length:g} um is outside the models' {LENGTH_RANGE[0]:g} to {LENGTH_RANGE[1]:g} um; use --stack"
    if not WIDTH_RANGE[0] <= finger <= WIDTH_RANGE[1]:
        return f"finger width {finger:g} um is outside the models' {WIDTH_RANGE[0]:g} to {WIDTH_RANGE[1]:g} um; use --ng"
    return None


def stack_lines(device, drain, gate, source, bulk, width, length, fingers, count):
    nodes = [drain] + [f"n{index}" for index in range(1, count)] + [source]
    return "".join(f"x{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {device} "
                   f"w={width}u l={length}u ng={fingers}\n" for index in range(count))


def deck_text(arguments, model_library, device, width, length, data_file):
    vds = arguments.vdd / 2
    # Sweep the gate from the source towards the far rail so both types read as VGS > 0
    if device == "sg13_lv_nmos":
        bias = (f"vd d 0 {vds}\n"
                f"vg g 0 0\n"
                f"vb b 0 {arguments.vbs}\n"
                + stack_lines(device, "d", "g", "0", "b", width, length, arguments.ng, arguments.stack))
        sweep = f"dc vg 0 {arguments.vdd} {VGS_STEP}"
        current = "-i(vd)"
    else:
        bias = (f"vs s 0 {arguments.vdd}\n"
                f"vd d 0 {arguments.vdd - vds}\n"
                f"vg g 0 {arguments.vdd}\n"
                f"vb b 0 {arguments.vdd - arguments.vbs}\n"
                + stack_lines(device, "d", "g", "s", "b", width, length, arguments.ng, arguments.stack))
        sweep = f"dc vg {arguments.vdd} 0 {-VGS_STEP}"
        current = "i(vd)"
    return (f"gm/ID sweep {device} {width}u/{length}u\n"
            f".lib {model_library} mos_{arguments.corner}\n"
            f".temp {arguments.temp}\n"
            f"{bias}"
            ".control\n"
            f"{sweep}\n"
            f"wrdata {data_file} {current}\n"
            ".endc\n"
            ".end\n")


def run_sweep(arguments, folder, model_library, device, width, length):
    data = run_deck(folder, deck_text(arguments, model_library, device, width, length, "sweep.dat"), "sweep")
    # Swept backwards for pMOS, so convert the gate voltage to VSG
    gate = data[:, 0] if device == "sg13_lv_nmos" else arguments.vdd - data[:, 0]
    return gate, data[:, 1]


def table_rows(gate, drain_current, width, length, stack):
    rows = []
    log_current = np.log(np.maximum(drain_current, 1e-30))
    gm_over_id = np.gradient(log_current, gate)
    for current_na in CURRENTS_NA:
        target = np.log(current_na * 1e-9)
        if not (log_current[0] < target < log_current[-1]):
            rows.append((current_na, None, None, None))
            continue
        vgs = float(np.interp(target, log_current, gate))
        ratio = float(np.interp(vgs, gate, gm_over_id))
        density = current_na / (width / (length * stack))
        rows.append((current_na, ratio, density, vgs))
    return rows


def main():
    arguments = parse_arguments()
    model_library, osdi_folder = kit.model_library()

    devices = DEVICES if arguments.device == "both" else (arguments.device,)
    failures = 0
    print(f"corner {arguments.corner}, {arguments.temp:g} C, VDD {arguments.vdd:g} V, "
          f"VDS {arguments.vdd / 2:g} V, ng {arguments.ng}, stack {arguments.stack}, forward VBS {arguments.vbs:g} V")

    with simulation_folder("gmid_", osdi_folder) as folder:
        # Sweep every device and size
        for device in devices:
            print(f"\n{device}")
            print(f"{'W um':>7} {'L um':>7} {'ID nA':>7} {'gm/ID 1/V':>10} {'ID/(W/L) nA':>12} {'VGS V':>7}")
            for width in arguments.w:
                for length in arguments.l:
                    problem = check_range(arguments, width, length)
                    if problem:
                        print(f"{width:7g} {length:7g}  refused: {problem}")
                        failures += 1
                        continue
                    try:
                        gate, drain_current = run_sweep(arguments, folder, model_library, device, width, length)
                    except RuntimeError as error:
                        print(f"{width:7g} {length:7g}  failed: {error}")
                        failures += 1
                        continue
                    for current_na, ratio, density, vgs in table_rows(gate, drain_current, width, length, arguments.stack):
                        if ratio is None:
                            print(f"{width:7g} {length:7g} {current_na:7g} {'out of sweep':>10}")
                            continue
                        print(f"{width:7g} {length:7g} {current_na:7g} {ratio:10.2f} {density:12.3g} {vgs:7.3f}")
                    sys.stdout.flush()

    if failures:
        sys.exit(f"{failures} sizes failed or were refused")


if __name__ == "__main__":
    main()
