"""Decimator logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import count

# Release the reset 20 ns after clock edge 10, so the logic starts at clock edge 13.
RELEASE_PS = 10 * count.CLOCK_PS + 20000
FIRST_EDGE = RELEASE_PS // count.CLOCK_PS + 3
WORDS = 256
DIRECTED_CASES = 6
SOURCES = ["benches/decimator_tb.sv", "rtl/decimator.sv"]
TIMEOUT = 600

# The model's parameters at tt, written by its own bench
PARAMETERS = "tests/cases/model_tt.json"


class BenchError(Exception):
    pass


def progress(text):
    print(f"decimator_bench: {text}", file=sys.stderr, flush=True)


def run_step(command, log, timeout=TIMEOUT):
    """Run one tool with its output in log, and relay the lines that the testbench prints."""
    started = time.time()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError as error:
            raise BenchError(f"cannot start {command[0]}: {error}")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{Path(command[0]).name} ran out of its {timeout} s, see {log}")
    usage = os.times()
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(("decimator_tb:", "model:")):
            print(line, file=sys.stderr, flush=True)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n{tail}")
    progress(f"{Path(command[0]).name} took {time.time() - started:.1f} s "
             f"({usage.children_user + usage.children_system:.1f} s CPU in tools so far)")
    return text


def tool_version(tool):
    flag = "--version" if tool == "verilator" else "-V"
    result = subprocess.run([tool, flag], capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    return lines[0] if lines else "no version"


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

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give --out or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tools, build = SIMULATORS[options.simulator]
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    progress(f"{shutil.which(tools[0])}, {tool_version(tools[0])}")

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
    try:
        main()
    except BenchError as error:
        progress(f"failed: {error}")
        sys.exit(1)
