"""Datasheet plots from the model bench's runs"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import asdm, decks  # noqa: E402
from .parameters import load  # noqa: E402
from .spectrum import RATE  # noqa: E402

CORNERS = ("slow", "tt", "fast")
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
INPUTS = {"neg": -75.0, "zero": 0.0, "pos": 75.0}


def printed(folder):
    return decks.values(folder / "command.log")


def transfer(runs, target):
    figure, (depth, frequency) = plt.subplots(1, 2, figsize=(8, 3.2))
    inputs = np.linspace(-0.08, 0.08, 33)
    for corner, folder in runs.items():
        parameters = load(folder / "parameters.json")
        values = printed(folder)
        model = np.array([asdm.dc_duty(parameters, vin) for vin in inputs])
        colour = COLOURS[corner]
        depth.plot(inputs * 1e3, 2 * model[:, 0] - 1, color=colour, label=f"{corner}, model")
        frequency.plot(inputs * 1e3, model[:, 1] / 1e3, color=colour, label=f"{corner}, model")
        points = list(INPUTS.values())
        depth.plot(points, [2 * values[f"duty_{name}_transistors"] - 1 for name in INPUTS], "o", color=colour,
                   label=f"{corner}, transistors")
        frequency.plot(points, [values[f"frequency_{name}_transistors_khz"] for name in INPUTS], "o",
                       color=colour, label=f"{corner}, transistors")
    depth.set_xlabel("DC input (mV)")
    depth.set_ylabel("u = 2 duty - 1")
    frequency.set_xlabel("DC input (mV)")
    frequency.set_ylabel("output frequency (kHz)")
    for axes in (depth, frequency):
        axes.grid(True, alpha=0.3)
    depth.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def output_spectrum(folder, target):
    bins, power = np.loadtxt(folder / "spectrum.txt", unpack=True)
    values = printed(folder)
    reference = power.max()
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.axvspan(0.5, 30, color="0.9", label="0.5 to 30 Hz")
    axes.plot(bins[1:], 10 * np.log10(power[1:] / reference), color="tab:green", lw=0.8)
    axes.set_xlim(0, RATE / 2)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB relative to the sine")
    axes.set_title(f"model at {folder.name}, 50 mVpp at 10 Hz, mean of 8 records: "
                   f"SNDR {values['sndr_db']:.1f} dB (noise estimated)", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ligasdm/spec/model")
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    runs = {corner: source / corner for corner in CORNERS if (source / corner / "parameters.json").is_file()}
    if set(runs) != set(CORNERS):
        print(f"plot: {source} lacks the model's runs at {', '.join(sorted(set(CORNERS) - set(runs)))}",
              file=sys.stderr)
        return 1
    transfer(runs, target / "transfer.png")
    output_spectrum(runs["tt"], target / "spectrum.png")
    print(f"plot: wrote {target / 'transfer.png'} and {target / 'spectrum.png'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
