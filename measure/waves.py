"""ngspice waveform records (wrdata with wr_singlescale and wr_vecnames) and their edges."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waves(path, scale="time"):
    """Every column of a wrdata file by its vector name; the first must be the scale
    (time for a transient, the swept source's v-sweep for a DC sweep)."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path.name} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != scale:
            raise WaveformError(f"{path.name}: no header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path.name}: {error}") from None
    if len(data) < 2:
        raise WaveformError(f"{path.name} holds no waveform")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    """A column by its name, in whatever case ngspice wrote it."""
    if name in waves:
        return waves[name]
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise WaveformError(f"no column {name} in the waveform")


def crossings(time, signal, threshold, rising):
    """Interpolated times at which a signal crosses the threshold in one direction."""
    sign = 1.0 if rising else -1.0
    above = sign * (signal - threshold) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, signal, threshold):
    return crossings(time, signal, threshold, True)


def falling_edges(time, signal, threshold):
    return crossings(time, signal, threshold, False)
