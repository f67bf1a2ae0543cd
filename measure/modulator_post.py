#!/usr/bin/env python3
"""Reads the modulator bench's waveforms and prints its figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spectrum import FS, F_CARRIER, tone_error_db, tone_fit  # noqa: E402
from measure.waves import (WaveformError, column, falling_edges, read_waves,  # noqa: E402,F401
                          rising_edges)

FULL_SCALE_V = 0.8
SAMPLES = 256
CLOCK_PERIOD_S = 2 / FS
SETTLE_CYCLES = 32           # rising CLK edges from RST release to the first valid pair
DECISION_DELAY_S = 15e-9     # strobe edge to a settled SR-latch output
PAIR_DELAY_S = 25e-9         # rising CLK edge to the controller's pair and dvalid, read mid-phase
BEFORE_EDGE_S = 2e-9         # states are read before the advanced edge disturbs them


def logic_levels(time, signal, instants, supply, what):
    level = np.interp(instants, time, signal)
    if np.any((level > 0.2 * supply) & (level < 0.8 * supply)):
        raise WaveformError(f"{what} is not at a logic level")
    return level > supply / 2


def valid_pairs(waves, count, supply):
    """First rising CLK edges with dvalid high, and the pair read at each."""
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, "v(clk)"), supply / 2)
    edges = edges[edges + PAIR_DELAY_S <= time[-1]]
    valid = logic_levels(time, column(waves, "v(dvalid)"), edges + PAIR_DELAY_S, supply, "dvalid")
    edges = edges[valid]
    if len(edges) < count:
        raise WaveformError(f"{len(edges)} valid pairs, {count} needed")
    edges = edges[:count]
    if np.max(np.abs(np.diff(edges) - CLOCK_PERIOD_S)) > 2e-9:
        raise WaveformError("dvalid falls inside the record")

    # RST released at least SETTLE_CYCLES rising edges before the first pair
    releases = falling_edges(time, column(waves, "v(rst)"), supply / 2)
    releases = releases[releases < edges[0]]
    if len(releases) == 0:
        raise WaveformError("RST is not released before dvalid")
    clock = rising_edges(time, column(waves, "v(clk)"), supply / 2)
    settle = int(np.count_nonzero((clock > releases[-1]) & (clock <= edges[0])))
    if settle < SETTLE_CYCLES:
        raise WaveformError(f"dvalid {settle} cycles after RST release, {SETTLE_CYCLES} needed")

    instants = edges + PAIR_DELAY_S
    earlier = logic_levels(time, column(waves, "v(dout1)"), instants, supply, "dout[1]")
    later = logic_levels(time, column(waves, "v(dout0)"), instants, supply, "dout[0]")
    return edges, np.column_stack([earlier, later])


def decisions(waves, count=SAMPLES):
    """The controller's first count decisions after dvalid, in time order, checked
    one for one against DOUT at their strobes; returns the strobe instants too."""
    time = column(waves, "time")
    strobe = column(waves, "v(xdut.strobe)")
    dout = column(waves, "v(dout)")
    supply = float(np.max(strobe))
    edges, pairs = valid_pairs(waves, count // 2, supply)

    # the pair at a rising edge holds the decisions strobed in the cycle before it
    strobes = rising_edges(time, strobe, supply / 2)
    index = np.searchsorted(strobes, edges - CLOCK_PERIOD_S / 4)
    if np.any(index < 2):
        raise WaveformError("a valid pair has no strobes before it")
    instants = np.column_stack([strobes[index - 2], strobes[index - 1]])
    if np.any(instants[:, 0] < edges - 1.25 * CLOCK_PERIOD_S):
        raise WaveformError("a valid pair has no strobes in the cycle before it")
    instants = instants.ravel()
    if instants[-1] + DECISION_DELAY_S > time[-1]:
        raise WaveformError("record ends before the last decision")
    spacing = np.diff(instants)
    if np.max(np.abs(spacing - 1 / FS)) > 2e-9:
        raise WaveformError("strobes are not one sample apart")

    from_dout = logic_levels(time, dout, instants + DECISION_DELAY_S, supply, "a decision")
    from_pairs = pairs.ravel()
    differ = np.nonzero(from_pairs != from_dout)[0]
    if len(differ):
        raise WaveformError(f"{len(differ)} of {count} paired decisions differ from DOUT, "
                            f"the first strobed at {instants[differ[0]] * 1e6:.4f} us")
    return instants, np.where(from_pairs, 1.0, -1.0)


def differential(waves, positive, negative, instants):
    time = column(waves, "time")
    return (np.interp(instants, time, column(waves, positive))
            - np.interp(instants, time, column(waves, negative)))


def strobes_after_reset(waves, supply, settle_s=1e-6):
    """Every strobe from settle_s after RST's release to the end of the record."""
    time = column(waves, "time")
    releases = falling_edges(time, column(waves, "v(rst)"), supply / 2)
    if len(releases) == 0:
        raise WaveformError("RST is never released")
    strobes = rising_edges(time, column(waves, "v(xdut.strobe)"), supply / 2)
    strobes = strobes[(strobes > releases[-1] + settle_s)
                      & (strobes + DECISION_DELAY_S < time[-1])]
    return releases[-1], strobes


def sampling_skew(waves, supply, start, end):
    """P1A to P2A falling-edge spacing against half a clock period, mean over the record."""
    time = column(waves, "time")
    p1a = falling_edges(time, column(waves, "v(xdut.p1a)"), supply / 2)
    p2a = falling_edges(time, column(waves, "v(xdut.p2a)"), supply / 2)
    p1a = p1a[(p1a > start) & (p1a < end)]
    spacing = []
    for edge in p1a:
        later = p2a[p2a > edge]
        if len(later):
            spacing.append(later[0] - edge - CLOCK_PERIOD_S / 2)
    if len(spacing) < 16:
        raise WaveformError("too few P1A and P2A edges for the sampling spacing")
    spacing = np.array(spacing)
    if np.max(np.abs(spacing)) > 5e-9:
        raise WaveformError("P2A does not follow P1A by half a period")
    return float(np.mean(spacing))


def model_carrier(waves, instants, frequency):
    """Phases from RST's release to the first kept decision, and the carrier's
    amplitude and phase for the model, whose edge of that decision then sees the
    input that the transistors sampled."""
    from model import agree
    from model import run as model_run

    time = column(waves, "time")
    supply = float(np.max(column(waves, "v(xdut.strobe)")))
    release, _ = strobes_after_reset(waves, supply)
    strobes = rising_edges(time, column(waves, "v(xdut.strobe)"), supply / 2)
    first_phase = int(np.count_nonzero((strobes > release) & (strobes < instants[0])))
    vin = differential(waves, "v(inp)", "v(inn)", instants)
    model_edge = (model_run.RESET_PHASES + first_phase + 1) * CLOCK_PERIOD_S / 2
    amplitude, phase = agree.carrier_phase(instants, vin, frequency, model_edge)
    return first_phase, amplitude, phase


def agreement(folder, waves, instants, bits, input_amplitude):
    """The model's -6 dBFS tone for the same record, with what this run gives."""
    from model import agree
    from model import run as model_run

    time = column(waves, "time")
    supply = float(np.max(column(waves, "v(xdut.strobe)")))
    netlist = folder / "cells.spice"
    if not netlist.exists():
        raise WaveformError(f"no {netlist} to read the capacitor ratios from")
    ratios = agree.netlist_ratios(netlist.read_text())

    # references and sampling spacing over the kept record
    inside = (time >= instants[0]) & (time <= instants[-1])
    full_scale = float(np.mean(column(waves, "v(vrefp)")[inside]
                               - column(waves, "v(vrefn)")[inside]))
    skew = sampling_skew(waves, supply, instants[0], instants[-1])

    # each resonator's kept charge a use, fitted to this run's own end-of-phase states
    release, strobes = strobes_after_reset(waves, supply)
    v = np.where(np.interp(strobes + DECISION_DELAY_S, time, column(waves, "v(dout)"))
                 > supply / 2, 1.0, -1.0)
    x = differential(waves, "v(inp)", "v(inn)", strobes)
    u1 = differential(waves, "v(xdut.u1p)", "v(xdut.u1n)", strobes - BEFORE_EDGE_S)
    w2 = differential(waves, "v(xdut.w2p)", "v(xdut.w2n)", strobes - BEFORE_EDGE_S)
    lag = lambda record, k: np.concatenate([np.zeros(k), record[:-k]])  # noqa: E731
    leak1, misfit1 = agree.fit_leak(u1[3:], [lag(x, 1)[3:], lag(v, 3)[3:]])
    leak2, misfit2 = agree.fit_leak(w2[3:], [lag(u1, 1)[3:], lag(v, 2)[3:]])

    parameters = dict(model_run.NOMINAL, vfs_v=full_scale, k1_a=ratios["k1_a"],
                      k1_b=ratios["k1_b"], c1_a=ratios["c1"], c1_b=ratios["c1"],
                      a2_a=ratios["a2"], a2_b=ratios["a2"], leak1=leak1, leak2=leak2,
                      skew_s=model_run.skew_from_spacing(skew))

    first_phase, amplitude, phase = model_carrier(waves, instants, F_CARRIER)
    vvp = model_run.compile_model(folder / "icarus")
    model_bits = agree.model_tone(vvp, parameters, amplitude, phase, F_CARRIER, first_phase,
                                  len(bits), folder)
    model_error = tone_error_db(model_bits, input_amplitude / FULL_SCALE_V)
    return model_error, {
        "model_vfs_v": full_scale, "model_spacing_ps": skew * 1e12,
        "model_k1_a": ratios["k1_a"], "model_k1_b": ratios["k1_b"],
        "model_c1": ratios["c1"], "model_a2": ratios["a2"],
        "model_leak1": leak1, "model_leak2": leak2,
        "leak1_fit_rms_mv": misfit1 * 1e3, "leak2_fit_rms_mv": misfit2 * 1e3,
        "model_first_phase": first_phase,
    }


def cpu_seconds(log_text):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    return float(found[-1]) if found else None


def iterations(log_text):
    """Newton iterations of the run, which unlike its seconds are the same on every host."""
    found = re.findall(r"^Total iterations\s*=\s*(\d+)", log_text, flags=re.MULTILINE)
    return int(found[-1]) if found else None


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

    # the model with this run's ratios, references, spacing and leak
    model_error, used = agreement(folder, waves, instants, bits, input_amplitude)
    for name, value in used.items():
        print(f"{name} = {value:.6g}")
    print(f"model_tone_err_db = {model_error:.4f}")
    print(f"agree_db = {model_error - error:.4f}")

    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    seconds = cpu_seconds(text)
    if seconds is not None:
        print(f"cpu_s = {seconds:.1f}")
    count = iterations(text)
    if count is not None:
        print(f"iterations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
