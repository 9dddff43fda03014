"""Output delay of the deserialiser's nibbles after the falling edge of ck2g."""

import numpy as np

from pufir.waveform import crossings

PORTS = [f"{register}{half}{bit}" for register in "qr" for half in "ab" for bit in range(4)]
COLUMNS = ["ck2g"] + PORTS
START = 1.5e-9


def nibble_delays(time, ck2g, outputs, vdd, start=START):
    """Delay of every output change from the last falling edge of ck2g before it, in seconds.

    A change later than half a ck2g period after its edge did not come from that edge, so it fails."""
    falls = crossings(time, ck2g, vdd / 2, rising=False)
    falls = falls[falls > start]
    if len(falls) < 2:
        raise ValueError("ck2g has fewer than two falling edges after the start")
    half_period = np.median(np.diff(falls)) / 2
    delays = []
    for name, wave in outputs.items():
        for change in crossings(time, wave, vdd / 2, rising=None):
            if change <= falls[0]:
                continue
            edge = falls[falls < change].max()
            if change - edge > half_period:
                raise ValueError(f"{name} changes {(change - edge) * 1e12:.1f} ps after a falling edge of ck2g")
            delays.append(change - edge)
    if not delays:
        raise ValueError("no output changes after the start")
    return np.array(delays)


def read_waves(path, columns=COLUMNS):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors, or non-finite points")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
