"""Model commands"""

import argparse
import sys
from dataclasses import replace

import numpy as np

from . import asdm, count
from .parameters import ParameterError, load


def edges(arguments):
    from .bench import record

    parameters = load(arguments.parameters)
    frames = int((arguments.seconds / (count.CLOCK_PS * 1e-12) - arguments.first_edge) // count.FRAME) - 1
    if frames < 1:
        raise ParameterError("the run is shorter than one frame")
    times, words = record(parameters, arguments.amplitude, arguments.seed, frames, arguments.first_edge,
                          arguments.seconds, arguments.frequency)
    count.write_edges(f"{arguments.out}/edges.txt", times)
    np.savetxt(f"{arguments.out}/words.txt", words, fmt="%d")
    print(f"model: {len(times)} edges and {frames} words in {arguments.out}", file=sys.stderr)
    return 0


def period(arguments):
    from .bench import AMPLITUDE, FREQUENCY, SEEDS, SKIPPED_WORDS, over_seeds, record
    from .spectrum import sndr

    parameters = load(arguments.parameters)
    print("scale  f0, kHz  sndr_counting_db" + ("  sndr_db" if arguments.noise else ""))
    for scale in np.arange(1 - arguments.span, 1 + arguments.span + 1e-9, arguments.step):
        # stretch every time and voltage that sets the period, and keep the slopes and so the duty
        stretched = replace(parameters, step=parameters.step * scale, charge_step=parameters.charge_step * scale,
                            tau1_rise=parameters.tau1_rise * scale, tau1_fall=parameters.tau1_fall * scale,
                            tau1_rise_fixed=parameters.tau1_rise_fixed * scale,
                            tau1_fall_fixed=parameters.tau1_fall_fixed * scale,
                            tau2_rise=parameters.tau2_rise * scale, tau2_fall=parameters.tau2_fall * scale,
                            shift_rise=parameters.shift_rise * scale, shift_fall=parameters.shift_fall * scale)
        _, frequency = asdm.dc_duty(stretched, 0.0)
        _, words = record(stretched, AMPLITUDE, None)
        counting, _, _ = sndr(words[SKIPPED_WORDS:], FREQUENCY)
        row = f"{scale:5.3f}  {frequency / 1e3:7.2f}  {counting:16.2f}"
        if arguments.noise:
            row += f"  {over_seeds(stretched, AMPLITUDE, SEEDS['typical'])[0]:7.2f}"
        print(row, flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the command bench that signoff runs at each corner")
    writer = commands.add_parser("edges", help="dout's edges and the decimator's words for a sine")
    writer.add_argument("--parameters", required=True)
    writer.add_argument("--seconds", type=float, required=True)
    writer.add_argument("--first-edge", type=int, required=True)
    writer.add_argument("--out", required=True)
    writer.add_argument("--amplitude", type=float, default=0.025)
    writer.add_argument("--frequency", type=float, default=10.0)
    writer.add_argument("--seed", type=int, default=1)
    scan = commands.add_parser("period", help="the counting residual with the carrier's period stretched")
    scan.add_argument("--parameters", required=True)
    scan.add_argument("--span", type=float, default=0.08)
    scan.add_argument("--step", type=float, default=0.01)
    scan.add_argument("--noise", action="store_true", help="also the SNDR with the noise estimate, seeds 1 to 8")
    arguments = parser.parse_args()

    try:
        if arguments.command == "bench":
            from .bench import main as bench
            return bench()
        if arguments.command == "period":
            return period(arguments)
        return edges(arguments)
    except (ParameterError, asdm.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


sys.exit(main())
