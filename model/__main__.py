"""Model commands"""

import argparse
import sys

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
    arguments = parser.parse_args()

    try:
        if arguments.command == "bench":
            from .bench import main as bench
            return bench()
        return edges(arguments)
    except (ParameterError, asdm.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


sys.exit(main())
