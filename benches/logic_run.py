"""Tool runs for the logic benches"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def run_folder(given, tools):
    """The run folder, from --out or $SIGNOFF_DIR, once every tool is found."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give --out or set SIGNOFF_DIR")
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool_version(tool):
    """Where the tool lies and the first line of its version."""
    flag = "--version" if tool == "verilator" else "-V"
    result = subprocess.run([tool, flag], capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    return f"{shutil.which(tool)}, {lines[0] if lines else 'no version'}"


def run_step(bench, command, log, relay, timeout):
    """Run one tool with its output in log, and relay the lines that start with one of relay."""
    name = Path(command[0]).name
    started = time.time()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError as error:
            raise BenchError(f"cannot start {command[0]}: {error}")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name} ran out of its {timeout} s, see {log}")
    usage = os.times()
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(relay):
            print(line, file=sys.stderr, flush=True)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{name} exited with {result.returncode}, see {log}\n{tail}")
    progress(bench, f"{name} took {time.time() - started:.1f} s "
                    f"({usage.children_user + usage.children_system:.1f} s CPU in tools so far)")
    return text


def run(main, bench):
    try:
        main()
    except BenchError as error:
        progress(bench, f"failed: {error}")
        sys.exit(1)
