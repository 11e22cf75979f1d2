import numpy as np


def with_waves(text, vectors, name="waves.txt"):
    """The deck with its waveforms written out after its own measurements."""
    return text.replace(".endc", f"wrdata {name} {' '.join(vectors)}\n.endc")


def read_waves(path, count):
    data = np.loadtxt(path)
    # wrdata repeats the time column before each vector
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossing(time, values, level, direction, number=1):
    """Time of the number-th crossing of level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = [k for k in edges if (values[k + 1] > values[k]) == (direction > 0)]
    if len(found) < number:
        raise AssertionError(f"only {len(found)} crossings of {level}")
    k = found[number - 1]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])
