"""Decimator logic bench"""

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import logic_run  # noqa: E402
from logic_run import BenchError, run_folder  # noqa: E402
from model import count  # noqa: E402

# Release the reset 20 ns after clock edge 10, so the logic starts at clock edge 13.
RELEASE_PS = 10 * count.CLOCK_PS + 20000
FIRST_EDGE = RELEASE_PS // count.CLOCK_PS + 3
WORDS = 256
DIRECTED_CASES = 6
SOURCES = ["benches/decimator_tb.sv", "rtl/decimator.sv"]
TIMEOUT = 600

# The model's parameters at tt, written by its own bench
PARAMETERS = "tests/cases/model_tt.json"


def progress(text):
    logic_run.progress("decimator_bench", text)


def run_step(command, log):
    return logic_run.run_step("decimator_bench", command, log, ("decimator_tb:", "model:"), TIMEOUT)


def build_verilator(folder):
    objects = folder / "obj"
    run_step(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-O3", "-Wno-WIDTH", "-j", "2",
              "--Mdir", str(objects), "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2",
              "--top-module", "decimator_tb", "-o", "decimator_tb", *SOURCES], folder / "build.log")
    return [str(objects / "decimator_tb")]


def build_icarus(folder):
    image = folder / "decimator_tb.vvp"
    run_step(["iverilog", "-g2012", "-o", str(image), *SOURCES], folder / "build.log")
    return ["vvp", "-n", str(image)]


SIMULATORS = {"verilator": (("verilator", "make"), build_verilator), "icarus": (("iverilog", "vvp"), build_icarus)}


def main():
    parser = argparse.ArgumentParser(description="Compare the decimator's words with the model's count.")
    parser.add_argument("--out", help="build and run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--words", type=int, default=WORDS, help="words in the model's record")
    parser.add_argument("--simulator", choices=sorted(SIMULATORS), default="verilator")
    options = parser.parse_args()

    tools, build = SIMULATORS[options.simulator]
    folder = run_folder(options.out, tools)
    progress(logic_run.tool_version(tools[0]))

    # Make the edge times and the expected words
    seconds = (FIRST_EDGE + (options.words + 1) * count.FRAME + 1) * count.CLOCK_PS * 1e-12
    progress(f"record of {seconds:.4f} s for {options.words} words, logic starting at clock edge {FIRST_EDGE}")
    started = time.time()
    run_step([sys.executable, "-m", "model", "edges", "--parameters", PARAMETERS, "--seconds", repr(seconds),
              "--first-edge", str(FIRST_EDGE), "--out", str(folder)], folder / "model.log")
    record = len((folder / "words.txt").read_text().split())
    progress(f"{record} expected words in {time.time() - started:.1f} s")
    if record == 0:
        raise BenchError("the record holds no whole frame")

    # Build and run the testbench
    progress(f"building with {options.simulator} in {folder}")
    command = build(folder)
    text = run_step(command + [f"+edges={folder / 'edges.txt'}", f"+words={folder / 'words.txt'}",
                               f"+release={RELEASE_PS}", f"+first_edge={FIRST_EDGE}", f"+frame={count.FRAME}"],
                    folder / "sim.log")

    # Read the testbench's result line
    results = re.findall(r"^decimator_tb: result failures (\d+) words (\d+)$", text, re.MULTILINE)
    if len(results) != 1:
        raise BenchError(f"no single result line in {folder / 'sim.log'}")
    failures, words = (int(value) for value in results[0])
    if words != record + DIRECTED_CASES:
        raise BenchError(f"the testbench compared {words} words, not the {record} of the record and "
                         f"{DIRECTED_CASES} directed cases")
    print(f"failures = {failures}")
    print(f"words = {words}")


if __name__ == "__main__":
    logic_run.run(main, "decimator_bench")
