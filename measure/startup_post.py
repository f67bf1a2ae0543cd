#!/usr/bin/env python3
"""Start-up figures from the startup bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waves import WaveformError, column, falling_edges, read_waves, rising_edges  # noqa: E402
from measure.spectrum import worst  # noqa: E402

VCM = 0.9
VCMI = 0.35
WINDOW_V = 0.05
TOGGLE_WINDOW_S = 0.5e-6
# States are read just before the advanced edge: the virtual grounds float and
# take the switches' charge at that edge.
BEFORE_EDGE_S = 2e-9


def figures(waves):
    time = column(waves, "time")
    strobe = column(waves, "v(xdut.strobe)")
    edges = rising_edges(time, strobe, 0.5 * float(np.max(strobe)))
    if len(edges) < 20:
        raise WaveformError(f"{len(edges)} strobes in the run")

    # the controller releases RST once
    releases = falling_edges(time, column(waves, "v(rst)"), 0.5 * float(np.max(strobe)))
    if len(releases) != 1:
        raise WaveformError(f"RST falls {len(releases)} times")
    release = releases[0]

    def at(name):
        return np.interp(edges - BEFORE_EDGE_S, time, column(waves, name))

    # output common modes at the end of each phase
    u1_cm = (at("v(xdut.u1p)") + at("v(xdut.u1n)")) / 2
    w2_cm = (at("v(xdut.w2p)") + at("v(xdut.w2n)")) / 2
    outside = (np.abs(u1_cm - VCM) > WINDOW_V) | (np.abs(w2_cm - VCM) > WINDOW_V)
    cm_settled = edges[np.nonzero(outside)[0][-1] + 1] if np.any(outside) else edges[0]
    if np.all(outside[-5:]):
        raise WaveformError("output common mode never settles")

    # decisions toggle in every window after release
    decisions = np.interp(edges + 15e-9, time, column(waves, "v(dout)")) > 0.5 * float(np.max(strobe))
    toggles = edges[1:][decisions[1:] != decisions[:-1]]
    toggles = toggles[toggles > release]
    if len(toggles) == 0:
        raise WaveformError("the bitstream never toggles after release")
    first_toggle = toggles[0]
    windows = np.arange(first_toggle, time[-1] - TOGGLE_WINDOW_S, TOGGLE_WINDOW_S)
    idle = [w for w in windows if not np.any((toggles >= w) & (toggles < w + TOGGLE_WINDOW_S))]
    if idle:
        raise WaveformError(f"no toggle in the window from {idle[0] * 1e6:.2f} us")

    # input common mode of both OTAs from the first cycle after release
    after = edges > release + 100e-9
    errors = []
    for stage in ("xres1", "xres2"):
        cm = (at(f"v(xdut.{stage}.vgp)") + at(f"v(xdut.{stage}.vgn)")) / 2
        errors.append(float(np.max(np.abs(cm[after] - VCMI))))
    input_error = worst(errors, "max")

    return {
        "release_us": release * 1e6,
        "cm_settle_us": cm_settled * 1e6,
        "first_toggle_us": first_toggle * 1e6,
        "settle_us": max(cm_settled, first_toggle) * 1e6,
        "in_cm_err_mv": input_error * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_waves(folder / "startup_wave.txt")).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
