"""Kit models for the sizing scripts"""

import contextlib
import os
import subprocess
import sys
import tempfile

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    ngspice_folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    library = os.path.join(ngspice_folder, "models", "cornerMOSlv.lib")
    osdi_folder = os.path.join(ngspice_folder, "osdi")
    for path in [library] + [os.path.join(osdi_folder, name) for name in OSDI_FILES]:
        if not os.path.exists(path):
            sys.exit(f"missing {path}")
    return library, osdi_folder


@contextlib.contextmanager
def simulation_folder(prefix, osdi_folder):
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        # Load the kit's compiled models
        with open(os.path.join(folder, ".spiceinit"), "w") as spiceinit:
            spiceinit.write("set num_threads=1\n")
            for name in OSDI_FILES:
                spiceinit.write(f"osdi '{os.path.join(osdi_folder, name)}'\n")
        yield folder


def run_deck(folder, text, name):
    """Run one deck that writes NAME.dat with wrdata, and return its table."""
    deck_path = os.path.join(folder, f"{name}.sp")
    data_path = os.path.join(folder, f"{name}.dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(deck_path, "w") as deck:
        deck.write(text)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data_path):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed")
    data = np.atleast_2d(np.loadtxt(data_path))
    if data.shape[0] < 10:
        raise RuntimeError("no simulation data")
    return data
