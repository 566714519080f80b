"""Decimator bench tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import count  # noqa: E402

PLUSARGS = ["+release=630350", "+first_edge=13", "+frame=128000"]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    image = tmp_path_factory.mktemp("decimator_tb") / "decimator_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "benches/decimator_tb.sv", "rtl/decimator.sv"],
                   cwd=ROOT, check=True)
    return image


def test_edge_files_round_trip(tmp_path):
    edges = count.to_half_ps(np.array([1e-6, 7.3e-6, 12.000000000001e-6, 3.9]))
    count.write_edges(tmp_path / "edges.txt", edges)
    assert np.array_equal(count.read_edges(tmp_path / "edges.txt"), edges)


@pytest.mark.parametrize("line", ["200.4", "200", "200.50", "-200.5", "2e3.5", "200.5 300.5"])
def test_edge_reader_refuses_garbled_lines(tmp_path, line):
    path = tmp_path / "edges.txt"
    path.write_text(f"100.5\n{line}\n")
    with pytest.raises(ValueError):
        count.read_edges(path)


@pytest.mark.parametrize("edges, words, plusargs, message", [
    ("100.5\n200.4\n", "30000\n", PLUSARGS, "not a picosecond time"),
    ("100.5\n200\n", "30000\n", PLUSARGS, "not a picosecond time"),
    ("100.5\n90.5\n", "30000\n", PLUSARGS, "do not increase"),
    ("100.5\n", "30000\n70000\n", PLUSARGS, "not a 16-bit word"),
    ("100.5\n", "30000\nx\n", PLUSARGS, "not a 16-bit word"),
    ("100.5\n", "\n", PLUSARGS, "no expected words"),
    ("100.5\n", "30000\n", ["+release=630350", "+first_edge=12", "+frame=128000"], "does not follow"),
    ("100.5\n", "30000\n", ["+release=610350", "+first_edge=13", "+frame=128000"], "off the clock edges"),
])
def test_testbench_refuses_bad_input(testbench, tmp_path, edges, words, plusargs, message):
    (tmp_path / "edges.txt").write_text(edges)
    (tmp_path / "words.txt").write_text(words)
    result = subprocess.run(["vvp", "-n", str(testbench), f"+edges={tmp_path / 'edges.txt'}",
                             f"+words={tmp_path / 'words.txt'}", *plusargs],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout
    assert "result" not in result.stdout


def test_planted_fault_applies():
    result = subprocess.run(["git", "apply", "--check", "tests/faults/one_flop_synchroniser.patch"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
