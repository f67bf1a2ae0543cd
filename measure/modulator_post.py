#!/usr/bin/env python3
"""Reads the modulator bench's waveforms and prints its figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spectrum import FS, F_CARRIER, tone_error_db, tone_fit  # noqa: E402

FULL_SCALE_V = 0.8
SETTLED_FROM_S = 3.6e-6      # reset (0.4 us) plus 32 cycles
SAMPLES = 256
DECISION_DELAY_S = 15e-9     # strobe edge to a settled SR-latch output
BEFORE_EDGE_S = 2e-9         # states are read before the advanced edge disturbs them


class WaveformError(ValueError):
    pass


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise WaveformError(f"{path}: no header line")
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape} does not match {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise WaveformError(f"no column {name}")


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    # linear interpolation of each crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decisions(waves, settled_from=SETTLED_FROM_S, count=SAMPLES):
    time = column(waves, "time")
    strobe = column(waves, "v(xdut.strobe)")
    dout = column(waves, "v(dout)")
    supply = float(np.max(strobe))
    edges = rising_edges(time, strobe, supply / 2)
    edges = edges[edges >= settled_from]
    if len(edges) < count:
        raise WaveformError(f"{len(edges)} settled strobes, {count} needed")
    edges = edges[:count]
    if edges[-1] + DECISION_DELAY_S > time[-1]:
        raise WaveformError("record ends before the last decision")
    spacing = np.diff(edges)
    if np.max(np.abs(spacing - 1 / FS)) > 2e-9:
        raise WaveformError("strobes are not one sample apart")
    level = np.interp(edges + DECISION_DELAY_S, time, dout)
    if np.any((level > 0.2 * supply) & (level < 0.8 * supply)):
        raise WaveformError("a decision is not at a logic level")
    return edges, np.where(level > supply / 2, 1.0, -1.0)


def differential(waves, positive, negative, instants):
    time = column(waves, "time")
    return (np.interp(instants, time, column(waves, positive))
            - np.interp(instants, time, column(waves, negative)))


def cpu_seconds(log_text):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    return float(found[-1]) if found else None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_waves(folder / "modulator_wave.txt")
    instants, bits = decisions(waves)

    vin = differential(waves, "v(inp)", "v(inn)", instants)
    input_amplitude, _, _ = tone_fit(vin, F_CARRIER, FS)
    error = tone_error_db(bits, input_amplitude / FULL_SCALE_V)
    print(f"samples = {len(bits)}")
    print(f"input_pk_v = {input_amplitude:.5f}")
    print(f"tone_err_db = {error:.4f}")

    # states at the end of each phase, over the settled record
    u1 = differential(waves, "v(xdut.u1p)", "v(xdut.u1n)", instants - BEFORE_EDGE_S)
    w2 = differential(waves, "v(xdut.w2p)", "v(xdut.w2n)", instants - BEFORE_EDGE_S)
    print(f"peak_u1_v = {np.max(np.abs(u1)):.4f}")
    print(f"peak_w2_v = {np.max(np.abs(w2)):.4f}")

    log = folder / "run.log"
    seconds = cpu_seconds(log.read_text(errors="replace")) if log.exists() else None
    if seconds is not None:
        print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
