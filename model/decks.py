"""Block benches run inside the model's command bench"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class DeckError(Exception):
    pass


def _defined(path):
    return set(name.lower() for name in SUBCKT.findall(Path(path).read_text()))


def _inline(path, listed, seen):
    """Deck text with its includes inlined, less every file that defines a listed cell."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        child = (path.parent / match.group(1)).resolve()
        if not child.is_file():
            raise DeckError(f"{path}: included file {match.group(1)} is missing")
        if _defined(child) & listed:
            lines.append(f"* {match.group(1)} comes from the netlist")
            continue
        lines.extend(_inline(child, listed, seen))
    return lines


def compose(deck, folder, parameters=None, extra=()):
    """Write a runnable copy of a bench deck with signoff's header and netlist."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    kit = os.environ.get("PDK_ROOT")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    if not kit or not (Path(kit) / STANDARD_CELLS).is_file():
        raise DeckError("the kit's standard-cell netlist is not under $PDK_ROOT")
    listed = _defined(netlist)
    body = _inline(ROOT / deck, listed, set())

    # set the deck's own parameters
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"^\s*\.param\s+{name}\s*=", re.IGNORECASE)
        places = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(places) != 1:
            raise DeckError(f"{deck}: parameter {name} is not set exactly once")
        body[places[0]] = f".param {name}={value!r}"

    # add the extra lines ahead of .end
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"{deck}: no .end line")
    body[ends[-1]:ends[-1]] = list(extra)

    lines = [body[0], f".include {header}", f".include {netlist}", f".include {Path(kit) / STANDARD_CELLS}"]
    lines += body[1:]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder / "run.sp"


def values(log):
    """name = number lines of an ngspice log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(name, deck, folder, needs, parameters=None, extra=()):
    """Run one deck in its own folder and return its printed values."""
    folder = Path(folder)
    path = compose(deck, folder, parameters, extra)
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    found = values(log)
    missing = [item for item in needs if item not in found]
    if missing:
        raise DeckError(f"{name}: {', '.join(missing)} not printed (see {log})")
    return found


def run_all(jobs, count):
    """Run (name, function, arguments) jobs, count at a time."""
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {name: pool.submit(function, *arguments) for name, function, arguments in jobs}
        return {name: future.result() for name, future in futures.items()}
