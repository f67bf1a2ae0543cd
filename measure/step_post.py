#!/usr/bin/env python3
"""Settling of res1's output in each phase, from the resonator_step bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waves import WaveformError, column, falling_edges, read_waves, rising_edges  # noqa: E402
from measure.spectrum import worst  # noqa: E402

ACCURACY = 1e-3
STEP_WINDOW_S = (900e-9, 1150e-9)
JUMP_WINDOW_S = (1300e-9, 1.8e-6)
EXCHANGE_WINDOW_S = (1.95e-6, 2.45e-6)
HELD_PHASE_S = 120e-9


def phases(waves):
    """(start, end) of every phase: a main phase rising to its advanced phase falling."""
    time = column(waves, "time")
    supply = float(np.max(column(waves, "v(p1)")))
    spans = []
    for main, advanced in (("v(p1)", "v(p1a)"), ("v(p2)", "v(p2a)")):
        starts = rising_edges(time, column(waves, main), supply / 2)
        ends = falling_edges(time, column(waves, advanced), supply / 2)
        for start in starts:
            later = ends[ends > start]
            if len(later):
                spans.append((start, later[0]))
    if not spans:
        raise WaveformError("no phases found")
    return sorted(spans)


def settling(waves, accuracy=ACCURACY):
    """(start, step, settle time) of each phase; the step is from the previous phase's end."""
    time = column(waves, "time")
    output = column(waves, "v(u1p)") - column(waves, "v(u1n)")
    results = []
    spans = phases(waves)
    for (_, previous_end), (start, end) in zip(spans, spans[1:]):
        final = np.interp(end, time, output)
        step = final - np.interp(previous_end, time, output)
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise WaveformError(f"phase at {start:.3e} s has too few points")
        outside = np.abs(output[inside] - final) > accuracy * max(abs(step), 1e-3)
        last = time[inside][outside][-1] if np.any(outside) else start
        results.append((start, step, last - start))
    return results


def exchange_error(waves, window=STEP_WINDOW_S, before_edge=2e-9):
    """How far each phase's end value is from -u1[n-2] + q over the step window.

    The input and decisions are constant there, so every delivery adds the same
    charge q, and the first phase after reset gives it. A path reconnected
    without its sides exchanged would integrate instead and miss by 2q."""
    time = column(waves, "time")
    output = column(waves, "v(u1p)") - column(waves, "v(u1n)")
    ends = [end for start, end in phases(waves) if window[0] <= start <= window[1]]
    if len(ends) < 4:
        raise WaveformError(f"{len(ends)} phases in the step window, at least 4 needed")
    values = np.interp(np.array(ends) - before_edge, time, output)
    first_start = min(start for start, _ in phases(waves) if start >= window[0])
    reset_value = np.interp(first_start - 5e-9, time, output)
    charge = reset_value
    errors = [abs(values[k] + values[k - 2] - charge) for k in range(2, len(values))]
    return worst(errors, "max")


def exchange_settling(waves, window=EXCHANGE_WINDOW_S, accuracy=ACCURACY, before_edge=2e-9):
    """(jump, settle time) of the held exchange phase, judged against its own final value.

    The bench holds one phase for three half periods, so the value 2 ns before its end is
    the final value and not a snapshot of a phase that is still settling."""
    time = column(waves, "time")
    output = column(waves, "v(u1p)") - column(waves, "v(u1n)")
    spans = phases(waves)
    held = [k for k, (start, end) in enumerate(spans)
            if window[0] <= start <= window[1] and end - start >= HELD_PHASE_S]
    if len(held) != 1 or held[0] == 0:
        raise WaveformError(f"{len(held)} held phases in the exchange window, 1 expected")
    start, end = spans[held[0]]
    final = np.interp(end - before_edge, time, output)
    jump = final - np.interp(spans[held[0] - 1][1] - before_edge, time, output)

    inside = (time >= start) & (time <= end - before_edge)
    if np.count_nonzero(inside) < 10:
        raise WaveformError(f"held phase at {start:.3e} s has too few points")
    outside = np.abs(output[inside] - final) > accuracy * abs(jump)
    last = time[inside][outside][-1] if np.any(outside) else start
    return abs(jump), last - start


def figures(waves):
    results = settling(waves)

    steps = [r for r in results if STEP_WINDOW_S[0] <= r[0] <= STEP_WINDOW_S[1] and abs(r[1]) > 0.3]
    if len(steps) < 2:
        raise WaveformError(f"{len(steps)} steps of 0.4 V found, at least 2 expected")
    jumps = [r for r in results if JUMP_WINDOW_S[0] <= r[0] <= JUMP_WINDOW_S[1]]
    if not jumps:
        raise WaveformError("no phase in the jump window")
    largest = max(jumps, key=lambda r: abs(r[1]))
    exchange_v, exchange_s = exchange_settling(waves)
    return {
        "steps": len(steps),
        "step_v": worst([abs(r[1]) for r in steps], "max"),
        "settle_ns": worst([r[2] for r in steps], "max") * 1e9,
        "jump_v": abs(largest[1]),
        "settle_jump_ns": largest[2] * 1e9,
        "exchange_err_v": exchange_error(waves),
        "exchange_jump_v": exchange_v,
        "exchange_settle_ns": exchange_s * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_waves(folder / "step_wave.txt")).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
