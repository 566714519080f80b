"""Decimator reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/reset_tb.sv", "rtl/decimator.sv"]
TIMEOUT = 120


class BenchError(Exception):
    pass


def progress(text):
    print(f"reset_bench: {text}", file=sys.stderr, flush=True)


def run_step(command, log):
    started = time.time()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except FileNotFoundError as error:
            raise BenchError(f"cannot start {command[0]}: {error}")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran out of its {TIMEOUT} s, see {log}")
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("reset_tb:"):
            print(line, file=sys.stderr, flush=True)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    progress(f"{command[0]} took {time.time() - started:.1f} s")
    return text


def main():
    parser = argparse.ArgumentParser(description="Run the decimator's reset test in Icarus.")
    parser.add_argument("--out", help="build and run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args()

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give --out or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    progress(f"{shutil.which('iverilog')}, {version[0] if version else 'no version'}")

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
    try:
        main()
    except BenchError as error:
        progress(f"failed: {error}")
        sys.exit(1)
