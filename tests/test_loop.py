import numpy as np
import pytest

from model.loop import (THERMAL_DBFS, equations, holes, loop_filter_poles, run_point,
                        schedule, simulate, simulate_equations, stable)

PLAN = schedule(0.25, 0.6, 0.4)


def test_schedule_gives_the_loop_equations():
    assert equations(PLAN) == [
        "u1[n] = -u1[n-2] + 0.25 (x[n-1] - v[n-3])",
        "w2[n] = -w2[n-2] + 0.6 u1[n-1] + 0.4 v[n-2]",
        "v[n] = sign(w2[n])",
    ]


def test_path_simulation_matches_the_equations():
    n = np.arange(600)
    x = 0.5 * np.sin(2 * np.pi * 0.2513 * n)
    by_path = simulate(PLAN, x)
    by_equation = simulate_equations(PLAN, x)
    for left, right in zip(by_path, by_equation):
        assert np.allclose(left, right)


def test_every_pole_inside_the_unit_circle():
    assert np.max(np.abs(loop_filter_poles(PLAN))) < 1
    assert stable(PLAN)


def test_single_delay_dacs_are_caught_unstable():
    # every DAC one phase after its decision makes the denominator palindromic
    bad = schedule(0.25, 0.6, 0.4)
    bad = tuple(type(r)(r.name, r.sample_from, r.sample_ratio, r.dac_ratio, 1, r.dac_sign)
                for r in bad)
    assert not stable(bad)


def test_resonator_alternates_sign_every_two_samples():
    # an impulse into res1 alone rings at fs/4: +, 0, -, 0, +
    x = np.zeros(12)
    x[0] = 1.0
    first = schedule(0.25, 0.6, 0.4)
    # open the loop by a DAC that never fires
    open_loop = tuple(type(r)(r.name, r.sample_from, r.sample_ratio, 0.0, r.dac_delay,
                              r.dac_sign) for r in first)
    _, u1, _ = simulate(open_loop, x)
    assert np.allclose(u1[1:8] / (0.25 * 0.8), [1, 0, -1, 0, 1, 0, -1])


def test_behavioural_sqnr_and_state_peaks_at_minus_3_dbfs():
    sqnr, u1, w2 = run_point(PLAN, -3)
    assert sqnr >= 75
    assert u1 <= 0.7 and w2 <= 0.7


def test_thermal_noise_lowers_sndr():
    clean, _, _ = run_point(PLAN, -3)
    noisy, _, _ = run_point(PLAN, -3, THERMAL_DBFS)
    assert noisy < clean


def test_holes_finds_a_collapse():
    points = [(-20, 55.0), (-10, 66.0), (-6, 40.0), (-3, 75.0)]
    assert holes(points) == [-6]
    assert holes([(-20, 55.0), (-6, 70.0), (-3, 74.0)]) == []


# With the weighted tone fit the search ranks k1 0.25, c1 0.4, a2 0.2 first at this start
# phase (77.7 against 77.0 dB), and over sixteen start phases the four best sets lie within
# 0.2 dB of each other with the built set fourth. It stays in as a listed miss
# (signoff/pending).
@pytest.mark.xfail(strict=True, reason="the weighted fit ranks another set first by 0.2 to 0.7 dB")
def test_search_ranks_the_built_ratios_first():
    from model.loop import CHOSEN, choose
    ranked = choose()
    assert ranked[0][2] == CHOSEN



def test_leak_factor_of_a_finite_gain():
    from model.loop import leak_factors
    kept = leak_factors(60.0, (0.5, 0.25))
    assert kept[0] == pytest.approx(1 / (1 + 1 / 500), rel=1e-9)
    assert kept[1] == pytest.approx(1 / (1 + 1 / 250), rel=1e-9)


def test_a_low_gain_raises_the_in_band_noise():
    from model.loop import leak_factors
    ideal, _, _ = run_point(PLAN, -6)
    leaky, _, _ = run_point(PLAN, -6, leak=leak_factors(20.0, (0.75, 0.5)))
    assert leaky < ideal - 10
