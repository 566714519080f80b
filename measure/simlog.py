"""Simulator log checks"""

from .edges import MeasureError

# ngspice falls back on a short transient when no method finds the operating point
FALLBACK = "Transient op started"


def check_operating_point(path):
    # Refuse a run whose start is not a true operating point
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the simulator log ({error.strerror})") from error
    if "Initial Transient Solution" not in text:
        raise MeasureError(f"{path}: no transient solution in the simulator log")
    count = text.count(FALLBACK)
    if count:
        raise MeasureError(f"{path}: the operating point did not converge in {count} run(s), and ngspice "
                           "started from a transient instead")
