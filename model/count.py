"""Decimator count of dout's edge times."""

import numpy as np

CLOCK_PS = 61035
FRAME = 128000
LATENCY = 2


def to_half_ps(times_s):
    """Place edge times on odd half picoseconds, so that none meets a clock edge."""
    picoseconds = np.floor(np.asarray(times_s, dtype=float) * 1e12).astype(np.int64)
    return 2 * picoseconds + 1


def high_samples(rises, falls, last_index):
    """High clock samples with index 1 to last_index, for each last_index.

    rises and falls are in half picoseconds, rises[i] < falls[i] < rises[i + 1], and din is low before
    the first rise. Sample j is din at the clock edge j * CLOCK_PS.
    """
    period = 2 * CLOCK_PS
    first = rises // period
    last = falls // period
    covered = np.concatenate(([0], np.cumsum(last - first)))
    last_index = np.asarray(last_index, dtype=np.int64)

    # intervals that end before each sample index count whole
    whole = np.searchsorted(last, last_index, side="right")
    count = covered[whole]

    # the interval that holds the sample index counts up to it
    open_interval = np.minimum(whole, len(first) - 1)
    inside = (whole < len(first)) & (first[open_interval] < last_index)
    count = count + np.where(inside, last_index - first[open_interval], 0)
    return count


def words(edges_half_ps, first_edge, frames, frame=FRAME):
    """Words of the decimator for din starting low and toggling at each edge.

    first_edge is the index of the first clock edge after the reset is released. At edge n the counter
    adds din as sampled at edge n - LATENCY, and the flip-flops of the synchroniser hold zero at the
    first LATENCY edges. Word k covers edges first_edge + k * frame to first_edge + (k + 1) * frame - 1
    and is the count halved.
    """
    edges = np.asarray(edges_half_ps, dtype=np.int64)
    if np.any(edges % 2 == 0):
        raise ValueError("an edge lies on the picosecond grid")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not increase")
    rises = edges[0::2]
    falls = edges[1::2]
    if len(falls) < len(rises):
        falls = np.append(falls, np.int64(2**62 + 1))

    starts = first_edge + np.arange(frames, dtype=np.int64) * frame
    low = np.maximum(starts - LATENCY, first_edge) - 1
    high = starts + frame - 1 - LATENCY
    counts = high_samples(rises, falls, high) - high_samples(rises, falls, low)
    return counts // 2


def read_edges(path):
    """Edge times in half picoseconds from a file of picosecond times that end in .5."""
    values = []
    with open(path) as handle:
        for line in handle:
            text = line.split("#")[0].strip()
            if not text:
                continue
            whole, dot, fraction = text.partition(".")
            if dot != "." or fraction != "5" or not whole.isdigit():
                raise ValueError(f"{path}: edge time '{text}' is not a picosecond time ending in .5")
            values.append(2 * int(whole) + 1)
    return np.array(values, dtype=np.int64)


def write_edges(path, edges_half_ps):
    """Write edge times as picoseconds ending in .5, one a line."""
    with open(path, "w") as handle:
        for edge in edges_half_ps:
            handle.write(f"{int(edge) // 2}.5\n")
