"""Synthetic output signals for tests"""

import numpy as np

SWING = 1.2
RISE = 30e-9
FALL = 15e-9


def waveform(rising, falling, seed=1):
    # Merge the edges in time order
    edges = sorted([(time, True) for time in rising] + [(time, False) for time in falling])
    for (earlier, _), (later, _) in zip(edges, edges[1:]):
        assert later - earlier > 2 * RISE, "edges too close for the ramps"
    rng = np.random.default_rng(seed)
    level = 0.0 if edges[0][1] else SWING
    times, values = [edges[0][0] - 1e-6], [level]

    # Ramp through each edge with extra samples at random times
    for time, up in edges:
        width = RISE if up else FALL
        begin = time - width / 2
        for extra in np.sort(rng.uniform(times[-1], begin, rng.integers(0, 4))):
            times.append(extra)
            values.append(level)
        target = SWING if up else 0.0
        fraction = rng.uniform(0.1, 0.9)
        times += [begin, begin + fraction * width, begin + width]
        values += [level, level + fraction * (target - level), target]
        level = target

    times.append(edges[-1][0] + 1e-6)
    values.append(level)
    return np.array(times), np.array(values)


def write_wrdata(path, time, *columns):
    # Repeat the time column before each vector, as ngspice does
    with open(path, "w") as file:
        for index, moment in enumerate(time):
            file.write("".join(f" {moment:.8e}  {column[index]:.8e} " for column in columns) + "\n")


def square_wave(duty, period, count, start=2.05e-6):
    rising = start + period * np.arange(count + 1)
    return rising, rising[:-1] + duty * period


def write_run_log(folder, fallback=False):
    # Write the lines of an ngspice log that the posts look for
    lines = ["Note: Starting dynamic gmin stepping"]
    if fallback:
        lines += ["Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"]
    lines += ["Initial Transient Solution", "No. of Data Rows : 100"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
