import math

import numpy as np
import pytest

from measure import startup_post, step_post
from measure.modulator_post import WaveformError

STEP = 0.05e-9
VDD = 1.8


HELD_START = 2.276e-6
HELD_END = 2.424e-6


def phase_signals(time, hold=True):
    # P1 in the first half of each 100 ns cycle, P2 in the second, 1 ns gaps,
    # advanced phases falling 0.5 ns early; the P2 phase at 2.276 us held for
    # three half periods as the bench's clock holds it
    within = (time - 25e-9) % 100e-9
    p1 = (within > 1e-9) & (within < 49e-9)
    p1a = (within > 1e-9) & (within < 48.5e-9)
    p2 = (within > 51e-9) & (within < 99e-9)
    p2a = (within > 51e-9) & (within < 98.5e-9)
    if hold:
        held = (time > HELD_START) & (time < HELD_END)
        p1 = p1 & ~held
        p1a = p1a & ~held
        p2 = p2 | held
        p2a = p2a | (held & (time < HELD_END - 0.5e-9))
    return {name: np.where(value, VDD, 0.0) for name, value in
            (("v(p1)", p1), ("v(p2)", p2), ("v(p1a)", p1a), ("v(p2a)", p2a))}


def settling_output(time, targets, taus):
    """First-order settling to each phase's target from the previous one."""
    output = np.zeros_like(time)
    starts = 26e-9 + 50e-9 * np.arange(len(targets))
    previous = 0.0
    for start, target, tau in zip(starts, targets, taus):
        inside = time >= start
        output[inside] = target + (previous - target) * np.exp(-(time[inside] - start) / tau)
        previous = target
    return output


def step_waves(taus_in_window, exchange_tau=3e-9, tail=0.0, hold=True):
    time = np.arange(0, 2.44e-6, STEP)
    count = 46
    targets = np.zeros(count)
    taus = np.full(count, 1e-9)
    # phases 18 to 22 start inside the step window (900 to 1150 ns): 0.4 V steps
    for k, tau in zip(range(18, 23), taus_in_window):
        targets[k] = 0.4 if k % 2 else 0.0
        taus[k] = tau
    # a 1.0 V jump at phase 29 (about 1.45 us)
    targets[28], targets[29] = -0.5, 0.5
    taus[29] = 2e-9
    # a 1.4 V exchange into the held phase 45, with a slow tail of a share of the jump
    targets[44], targets[45] = 0.6, -0.8
    taus[45] = exchange_tau
    waves = {"time": time, **phase_signals(time, hold)}
    output = settling_output(time, targets, taus)
    inside = time >= 26e-9 + 50e-9 * 45
    output[inside] += 1.4 * tail * np.exp(-(time[inside] - 26e-9 - 50e-9 * 45) / 40e-9)
    waves["v(u1p)"] = 0.9 + output / 2
    waves["v(u1n)"] = 0.9 - output / 2
    return waves


@pytest.mark.parametrize("taus", [(2e-9, 3e-9, 2e-9, 2e-9, 2e-9), (2e-9, 2e-9, 2e-9, 3e-9, 2e-9)])
def test_settle_time_is_the_slowest_step(taus):
    figures = step_post.figures(step_waves(taus))
    assert figures["step_v"] == pytest.approx(0.4, abs=0.01)
    # first order: 0.1% of the step after tau ln(1000)
    assert figures["settle_ns"] == pytest.approx(3 * math.log(1000), abs=0.2)


def test_jump_case_is_found():
    figures = step_post.figures(step_waves((2e-9,) * 5))
    assert figures["jump_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_jump_ns"] == pytest.approx(2 * math.log(1000), abs=0.2)


def test_exchange_settles_against_its_final_value():
    figures = step_post.figures(step_waves((2e-9,) * 5, exchange_tau=3e-9))
    assert figures["exchange_jump_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["exchange_settle_ns"] == pytest.approx(3 * math.log(1000), abs=0.2)


def test_a_slow_tail_past_the_phase_end_is_caught():
    # 7 mV creeping away with 40 ns: within 1.4 mV of the final value (read 145.5 ns into
    # the phase) only after about 60 ns, while it would pass at 28 ns against a 48 ns snapshot
    figures = step_post.figures(step_waves((2e-9,) * 5, exchange_tau=2e-9, tail=0.005))
    final = 7e-3 * math.exp(-145.5 / 40)
    assert figures["exchange_settle_ns"] == pytest.approx(40 * math.log(7e-3 / (1.4e-3 + final)), abs=0.5)


def test_exchange_without_a_held_phase_fails():
    with pytest.raises(WaveformError):
        step_post.figures(step_waves((2e-9,) * 5, hold=False))


def test_step_bench_without_phases_fails():
    waves = step_waves((2e-9,) * 5)
    del waves["v(p2a)"]
    with pytest.raises(WaveformError):
        step_post.figures(waves)


def startup_waves(errors, toggling=True, end=6e-6, release=1.5e-6):
    time = np.arange(0, end, 0.5e-9)
    strobe = np.where(((time - 2e-9) % 50e-9) < 20e-9, VDD, 0.0)
    index = np.floor(time / 50e-9).astype(int)
    if toggling:
        dout = np.where((index // 2) % 2 == 1, VDD, 0.0)
    else:
        dout = np.zeros_like(time)
    # output common modes settle at 1 us
    cm = np.where(time < 1e-6, 0.5, 0.9)
    rst = np.where(time < release, np.minimum(time / 1e-6, 1) * VDD, 0.0)
    waves = {"time": time, "v(xdut.strobe)": strobe, "v(dout)": dout, "v(rst)": rst,
             "v(xdut.u1p)": cm + 0.1, "v(xdut.u1n)": cm - 0.1,
             "v(xdut.w2p)": cm + 0.05, "v(xdut.w2n)": cm - 0.05}
    for stage, error in zip(("xres1", "xres2"), errors):
        waves[f"v(xdut.{stage}.vgp)"] = np.full_like(time, 0.35 + error)
        waves[f"v(xdut.{stage}.vgn)"] = np.full_like(time, 0.35 + error)
    return waves


@pytest.mark.parametrize("errors", [(0.010, 0.020), (0.020, 0.010)])
def test_input_common_mode_error_is_the_larger(errors):
    figures = startup_post.figures(startup_waves(errors))
    assert figures["in_cm_err_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["cm_settle_us"] == pytest.approx(1.0, abs=0.06)
    assert figures["settle_us"] == pytest.approx(figures["first_toggle_us"], abs=1e-9)
    assert 1.5 < figures["first_toggle_us"] < 1.7


def test_release_comes_from_rst():
    figures = startup_post.figures(startup_waves((0.0, 0.0), release=2.5e-6))
    assert figures["release_us"] == pytest.approx(2.5, abs=0.001)
    assert 2.5 < figures["first_toggle_us"] < 2.7


def test_rst_that_never_falls_fails():
    with pytest.raises(WaveformError, match="RST"):
        startup_post.figures(startup_waves((0.0, 0.0), release=7e-6))


def test_a_silent_bitstream_fails():
    with pytest.raises(WaveformError):
        startup_post.figures(startup_waves((0.0, 0.0), toggling=False))


def test_startup_without_a_virtual_ground_fails():
    waves = startup_waves((0.0, 0.0))
    del waves["v(xdut.xres2.vgn)"]
    with pytest.raises(WaveformError):
        startup_post.figures(waves)


def resonator_waves(integrate=False, charge=0.4):
    # reset holds every path at q; afterwards each path keeps its old value
    # with the sign exchanged (or not) and adds q
    time = np.arange(0, 1.3e-6, STEP)
    count = 26
    targets = np.zeros(count)
    for k in range(count):
        start = 26e-9 + 50e-9 * k
        if start < 900e-9:
            targets[k] = charge
        else:
            sign = 1 if integrate else -1
            targets[k] = sign * targets[k - 2] + charge
    waves = {"time": time, **phase_signals(time)}
    output = settling_output(time, targets, np.full(count, 1e-9))
    waves["v(u1p)"] = 0.9 + output / 2
    waves["v(u1n)"] = 0.9 - output / 2
    return waves


def test_exchanged_paths_resonate():
    assert step_post.exchange_error(resonator_waves()) < 1e-3


def test_paths_without_exchange_are_caught():
    assert step_post.exchange_error(resonator_waves(integrate=True)) > 0.5
