"""Decimator reset test"""

import argparse
import re

import logic_run
from logic_run import BenchError, run_folder

SOURCES = ["benches/reset_tb.sv", "rtl/decimator.sv"]
TIMEOUT = 120


def progress(text):
    logic_run.progress("reset_bench", text)


def run_step(command, log):
    return logic_run.run_step("reset_bench", command, log, ("reset_tb:",), TIMEOUT)


def main():
    parser = argparse.ArgumentParser(description="Run the decimator's reset test in Icarus.")
    parser.add_argument("--out", help="build and run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args()

    folder = run_folder(options.out, ("iverilog", "vvp"))
    progress(logic_run.tool_version("iverilog"))

    # Build and run the test
    image = folder / "reset_tb.vvp"
    progress(f"building in {folder}")
    run_step(["iverilog", "-g2012", "-o", str(image), *SOURCES], folder / "build.log")
    text = run_step(["vvp", "-n", str(image)], folder / "sim.log")

    # Read the test's result line
    results = re.findall(r"^reset_tb: result unknowns (\d+) failures (\d+)$", text, re.MULTILINE)
    if len(results) != 1:
        raise BenchError(f"no single result line in {folder / 'sim.log'}")
    unknowns, failures = (int(value) for value in results[0])
    print(f"unknowns = {unknowns}")
    print(f"failures = {failures}")

    # Fail the run on wrong outputs too, since the row counts only unknown ones
    if failures:
        raise BenchError(f"{failures} outputs were wrong after reset, see {folder / 'sim.log'}")


if __name__ == "__main__":
    logic_run.run(main, "reset_bench")
