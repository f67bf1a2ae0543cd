import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks  # noqa: E402
from measure.waves import WaveformError  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

VDD = 1.62
STEP = 0.1e-9


# log parsing

def test_figures_reads_the_last_value_of_each_name():
    text = "a01                 =  6.4e+02\nbeta1 = 0.66\nbeta1 = 0.67\nnoise line\n"
    assert blocks.figures(text, ["a01", "beta1"]) == {"a01": 640.0, "beta1": 0.67}


@pytest.mark.parametrize("text", ["beta1 = 0.6\n", "beta2 = nan\nbeta1 = 0.6\n", "beta2 = 0.x\nbeta1 = 1\n"])
def test_figures_raise_on_a_missing_or_garbled_value(text):
    with pytest.raises(BlockError):
        blocks.figures(text, ["beta1", "beta2"])


def test_check_log_wants_the_kit_mode_and_no_failed_measure():
    good = f"Note: {blocks.KIT_MODE}\nhistory_errors = 0\n"
    blocks.check_log("deck", good)
    with pytest.raises(BlockError):
        blocks.check_log("deck", "history_errors = 0\n")
    with pytest.raises(BlockError):
        blocks.check_log("deck", good + " meas tran x when v(a)=5 rise=1 failed!\n")
    with pytest.raises(BlockError):
        blocks.check_log("deck", good + "Error: measure  y  find(AT) : out of interval\n")


def test_read_waves_rejects_a_short_row(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9\n")
    with pytest.raises(WaveformError):
        blocks.read_waves(path)
    with pytest.raises(WaveformError):
        blocks.read_waves(tmp_path / "missing.txt")


def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 10e-9, 101)
    signal = np.sin(2 * np.pi * time / 4e-9)
    rising = blocks.crossings(time, signal, 0.5, True)
    falling = blocks.crossings(time, signal, 0.5, False)
    assert rising[0] == pytest.approx(4e-9 / 12, abs=5e-12)
    assert falling[0] == pytest.approx(4e-9 * 5 / 12, abs=5e-12)


# res1 transfer

TERMS_A = {"leak": 0.9995, "k1": 0.2494, "dac": 0.2496, "other": 0.0023, "prior": 0.0001, "turn": 0.00005,
           "offset": 1e-4, "ahead": -0.0026, "behind": 0.0003, "carry": 0.0002, "drift": -0.006}
TERMS_B = {"leak": 0.9993, "k1": 0.2496, "dac": 0.2495, "other": 0.0030, "prior": -0.0001, "turn": 0.0,
           "offset": -1e-4, "ahead": -0.0024, "behind": -0.0005, "carry": 0.0003, "drift": -0.0065}
POLE = 0.9


def ideal_states(pattern, terms, noise_v=0.0, seed=3, pole=POLE, release_phase=None):
    """End-of-phase outputs of every phase from the fitted equations, with white noise."""
    rng = np.random.default_rng(seed)
    decisions, inputs = pattern.decisions, pattern.inputs
    release = blocks.release_phase() if release_phase is None else release_phase
    states = np.zeros(len(decisions))
    for j in range(len(decisions)):
        values = terms[j % 2]
        behind = inputs[j - 1] if j else inputs[0]
        ahead = inputs[j + 1] if j + 1 < len(inputs) else inputs[j]
        earlier = states[:max(j - 2, 0)][::-1]
        drift = (1 - pole) * float(np.sum(earlier * pole ** np.arange(len(earlier))))
        charge = (values["k1"] * inputs[j] - values["dac"] * 0.8 * decisions[j]
                  + 0.8 * (values["other"] * decisions[j - 1] + values["prior"] * decisions[j - 2]
                           + values["turn"] * decisions[j] * decisions[j - 2])
                  + values["ahead"] * ahead + values["behind"] * behind + values["drift"] * drift
                  + values["offset"])
        kept = -states[j - 2] if j > release + 1 else 0.0
        target = values["leak"] * (kept + charge)
        previous = states[j - 1] if j else 0.0
        states[j] = target + values["carry"] * (previous - target) + noise_v * rng.standard_normal()
    return states


def synthetic_uses(pattern, terms=(TERMS_A, TERMS_B), noise_v=20e-6, seed=3, pole=POLE):
    """Uses of both paths as path_uses, mark_other and mark_earlier would leave them."""
    states = ideal_states(pattern, terms, noise_v, seed, pole)
    release = blocks.release_phase()
    uses = {"a": [], "b": []}
    for j, state in enumerate(states):
        start = blocks.FIRST_PHASE_S + j * blocks.PHASE_S
        reset = "free" if j > release + 1 else "full"
        use = blocks.Use(start, start + 47.6e-9, float(state), float(states[j - 1]) if j else 0.0,
                         int(pattern.decisions[j]), reset, float(pattern.inputs[j]),
                         float(pattern.inputs[j - 1]) if j else math.nan,
                         float(pattern.inputs[j + 1]) if j + 1 < len(states) else float(pattern.inputs[j]))
        uses["ab"[j % 2]].append(use)
    blocks.mark_other(uses["a"], uses["b"])
    blocks.mark_other(uses["b"], uses["a"])
    blocks.mark_earlier(uses["a"], uses["b"])
    return uses


def synthetic_transfer(pattern, terms=(TERMS_A, TERMS_B), noise_v=20e-6, tau=1.5e-9):
    """Waveforms of the transfer run: phases as clkgen gives them (phase j from 28 + 50 j ns,
    47.6 ns long, P1 for even j), RST until RELEASE_S, the input stepping in the middle of
    each phase and u1 settling to each phase's state."""
    states = ideal_states(pattern, terms, noise_v)
    count = len(states)
    time = np.arange(0, blocks.FIRST_PHASE_S + blocks.PHASE_S * count + 5e-9, STEP)
    waves = {name: np.zeros_like(time) for name in
             ("v(p1)", "v(p2)", "v(p1a)", "v(p2a)", "v(rsta)", "v(rstb)",
              "v(r1a_p)", "v(r1a_n)", "v(r1b_p)", "v(r1b_n)")}
    output = np.zeros_like(time)
    source = np.full_like(time, pattern.inputs[0])
    previous = 0.0
    for j, state in enumerate(states):
        start = blocks.FIRST_PHASE_S + blocks.PHASE_S * j
        end = start + 47.6e-9
        suffix, letter = ("1", "a") if j % 2 == 0 else ("2", "b")
        waves[f"v(p{suffix})"][(time >= start) & (time < end + 0.4e-9)] = VDD
        waves[f"v(p{suffix}a)"][(time >= start) & (time < end)] = VDD
        side = "p" if pattern.decisions[j] > 0 else "n"
        waves[f"v(r1{letter}_{side})"][(time >= start) & (time < end)] = VDD
        # this path's reset runs in the other path's phases while RST is high
        idle = (time >= start + blocks.PHASE_S) & (time < end + blocks.PHASE_S) & (time < blocks.RELEASE_S)
        waves[f"v(rst{letter})"][idle] = VDD
        source[time >= start - blocks.PHASE_S / 2] = pattern.inputs[j]
        inside = (time >= start) & (time < start + blocks.PHASE_S)
        output[inside] = state + (previous - state) * np.exp(-(time[inside] - start) / tau)
        output[time >= start + blocks.PHASE_S] = state
        previous = state
    waves["time"] = time
    waves["v(u1p)"] = 0.9 + output / 2
    waves["v(u1n)"] = 0.9 - output / 2
    waves["v(inp)"] = 0.9 + source / 2
    waves["v(inn)"] = 0.9 - source / 2
    return waves


def paired_pattern(pattern):
    """The pattern with decisions in pairs, so the other path's latest decision always
    equals the path's own previous one."""
    decisions = pattern.decisions.copy()
    decisions[1::2] = decisions[0:-1:2]
    return blocks.Pattern(decisions, pattern.inputs, pattern.states)


def test_pattern_is_bounded_and_tells_the_terms_apart():
    pattern = blocks.transfer_pattern()
    assert np.max(np.abs(pattern.states)) <= blocks.STATE_BOUND_V + 1e-9
    assert np.array_equal(pattern.decisions, blocks.transfer_pattern().decisions)
    assert set(pattern.inputs) == set(blocks.INPUT_LEVELS_V)
    for path in (0, 1):
        matrix, _ = blocks.design(synthetic_uses(pattern)["ab"[path]], POLE)
        decision, prior, other = -matrix[:, 2] / 0.8, matrix[:, 4] / 0.8, matrix[:, 3] / 0.8
        assert len(matrix) >= blocks.MIN_FIT_USES
        assert np.count_nonzero((prior < 0) & (decision > 0)) >= len(matrix) // 6
        assert np.count_nonzero((prior > 0) & (decision < 0)) >= len(matrix) // 6
        assert np.count_nonzero(other != prior) >= len(matrix) // 3


def test_tokens_change_d_three_phases_ahead_and_the_input_mid_phase():
    pattern = blocks.transfer_pattern()
    tokens = blocks.transfer_tokens(pattern)
    j = next(j for j in range(3, len(pattern.decisions)) if pattern.decisions[j] != pattern.decisions[j - 1])
    pairs = tokens["DECISION_D"].replace("\n+", " ").split()
    edge = float(pairs[2].rstrip("n")) * 1e-9
    # the strobe that ends phase j - 3 falls on the CLK edge at 25 + 50 (j - 2) ns
    assert edge == pytest.approx(25e-9 + 50e-9 * (j - 2) + blocks.DECISION_DELAY_S)
    assert pairs[1] == ("{vddd}" if pattern.decisions[0] > 0 else "0")
    inputs = tokens["INPUT_P"].replace("\n+", " ").split()
    k = next(k for k in range(1, len(pattern.inputs)) if pattern.inputs[k] != pattern.inputs[k - 1])
    assert float(inputs[2].rstrip("n")) * 1e-9 == pytest.approx(28e-9 + 50e-9 * (k - 0.5))
    assert float(inputs[5]) == pytest.approx(0.9 + pattern.inputs[k] / 2)
    assert tokens["STOP"] == f"{(28e-9 + 50e-9 * len(pattern.decisions)) * 1e9:.3f}n"


def test_fit_recovers_every_term_within_its_standard_error():
    uses = synthetic_uses(blocks.transfer_pattern())
    misses = []
    for path, terms in (("a", TERMS_A), ("b", TERMS_B)):
        fit = blocks.fit_path(uses[path], POLE)
        assert fit.rms_v == pytest.approx(20e-6, rel=0.35)
        for name, value in terms.items():
            error = abs(fit.values[name] - value) / fit.errors[name]
            assert error < 3, (path, name, fit.values[name], value, fit.errors[name])
            misses.append(error > 1)
    # about a third of the terms miss by more than one standard error
    assert 0.1 < np.mean(misses) < 0.6


def test_standard_errors_follow_the_noise_and_the_count():
    pattern = blocks.transfer_pattern()
    base = blocks.fit_path(synthetic_uses(pattern, noise_v=20e-6)["a"], POLE)
    noisier = blocks.fit_path(synthetic_uses(pattern, noise_v=40e-6)["a"], POLE)
    longer = blocks.fit_path(synthetic_uses(blocks.transfer_pattern(uses=4 * blocks.TRANSFER_USES),
                                            noise_v=20e-6)["a"], POLE)
    for name in ("k1", "dac", "other", "prior", "turn", "ahead", "behind"):
        assert noisier.errors[name] / base.errors[name] == pytest.approx(2, rel=0.25)
        assert base.errors[name] / longer.errors[name] == pytest.approx(2, rel=0.35)


def test_the_drift_pole_is_found():
    pattern = blocks.transfer_pattern()
    for pole in (0.8, 0.93):
        fits = blocks.fit_paths(synthetic_uses(pattern, noise_v=5e-6, pole=pole))
        assert fits["a"].pole == pytest.approx(pole)
        assert fits["b"].values["drift"] == pytest.approx(TERMS_B["drift"], abs=3 * fits["b"].errors["drift"])


def test_a_path_difference_is_told_from_a_direction_difference():
    pattern = blocks.transfer_pattern()
    row = {name: index for index, (name, _, _) in enumerate(blocks.STEP_TERMS)}
    dac = TERMS_A["dac"]

    # the paths differ in the other path's decision only
    path_difference = (dict(TERMS_A, other=0.003, turn=0.0), dict(TERMS_A, other=0.002, turn=0.0))
    uses = synthetic_uses(pattern, path_difference)
    fits = {path: blocks.fit_path(uses[path], POLE) for path in "ab"}
    steps = {path: blocks.step_fractions(fit) for path, fit in fits.items()}
    other = steps["a"][0][row["other"]] - steps["b"][0][row["other"]]
    assert other == pytest.approx(0.001 / dac, abs=1e-4)
    for fit in fits.values():
        assert abs(fit.values["turn"]) < 3 * fit.errors["turn"]
    magnitude, error = blocks.alternating_step(steps["a"], steps["b"])
    assert magnitude == pytest.approx(0.0005 / dac, abs=3 * error)

    # both paths take the same direction term
    direction = (dict(TERMS_A, other=0.0025, turn=0.0005), dict(TERMS_A, other=0.0025, turn=0.0005))
    uses = synthetic_uses(pattern, direction)
    fits = {path: blocks.fit_path(uses[path], POLE) for path in "ab"}
    for fit in fits.values():
        assert fit.values["turn"] == pytest.approx(0.0005, abs=3 * fit.errors["turn"])
    steps = {path: blocks.step_fractions(fit) for path, fit in fits.items()}
    other = steps["a"][0][row["other"]] - steps["b"][0][row["other"]]
    assert abs(other) < 3 * math.sqrt(steps["a"][1][row["other"], row["other"]]
                                      + steps["b"][1][row["other"], row["other"]])
    magnitude, error = blocks.alternating_step(steps["a"], steps["b"])
    assert magnitude < 3 * error


def test_alternating_step_sums_the_lags_at_5_mhz():
    def steps(**values):
        vector = np.array([values.get(name, 0.0) for name, _, _ in blocks.STEP_TERMS])
        return vector, np.diag(np.full(len(vector), 1e-8))

    # a lone term: half its difference
    magnitude, error = blocks.alternating_step(steps(other=0.004), steps())
    assert magnitude == pytest.approx(0.002)
    # along the imaginary axis, where the three terms at lags 1 and -1 lie
    assert error == pytest.approx(0.5 * math.sqrt(3 * 2e-8))
    # opposite terms at lags 1 and -1 add; at 5 MHz lag 2 is minus lag 0, and the DAC
    # weight beyond the input weight takes away charge, so equal prior and DAC terms add
    assert blocks.alternating_step(steps(other=0.002, ahead=-0.002), steps())[0] == pytest.approx(0.002)
    assert blocks.alternating_step(steps(prior=0.002, dac=0.002), steps())[0] == pytest.approx(0.002)
    assert blocks.alternating_step(steps(prior=0.002, dac=-0.002), steps())[0] == pytest.approx(0.0)
    assert blocks.alternating_step(steps(other=0.003), steps(behind=0.003))[0] == pytest.approx(0.0)
    assert blocks.alternating_step(steps(turn=0.01), steps())[0] == 0.0


def test_fit_refuses_too_few_uses():
    uses = synthetic_uses(blocks.transfer_pattern(uses=20))
    with pytest.raises(BlockError, match="free-running uses"):
        blocks.fit_path(uses["a"], POLE)


def test_fit_refuses_a_pattern_without_changes_down():
    pattern = blocks.transfer_pattern()
    decisions = pattern.decisions.copy()
    # path A holds -1 for its first half, +1 after, so it changes up once and never down
    even = np.arange(0, len(decisions), 2)
    decisions[even] = np.where(even < len(decisions) // 2, -1, 1)
    uses = synthetic_uses(blocks.Pattern(decisions, pattern.inputs, pattern.states))
    with pytest.raises(BlockError, match="1 changes up and 0 changes down"):
        blocks.fit_path(uses["a"], POLE)


def test_fit_refuses_other_decisions_tied_to_previous_ones():
    uses = synthetic_uses(paired_pattern(blocks.transfer_pattern()))
    with pytest.raises(BlockError, match="differs from the path's previous one in 0 of"):
        blocks.fit_path(uses["a"], POLE)


def test_transfer_figures_from_waveforms():
    pattern = blocks.transfer_pattern()
    figures = blocks.transfer_figures(synthetic_transfer(pattern), pattern)
    assert figures["fit1_uses"] == blocks.TRANSFER_USES
    assert figures["drift1_pole"] == pytest.approx(POLE)
    assert figures["k1_a"] == pytest.approx(TERMS_A["k1"], abs=3 * figures["k1_a_se"])
    assert figures["k1_dac_b"] == pytest.approx(TERMS_B["dac"], abs=3 * figures["k1_dac_b_se"])
    other_a = TERMS_A["other"] / TERMS_A["dac"] * 100
    assert figures["other1_a_pct"] == pytest.approx(other_a, abs=3 * figures["other1_a_se_pct"])
    assert figures["other1_diff_pct"] == pytest.approx(other_a - TERMS_B["other"] / TERMS_B["dac"] * 100,
                                                       abs=3 * figures["other1_diff_se_pct"])
    assert figures["offset1_b_mv"] == pytest.approx(-0.1 / TERMS_B["k1"], abs=3 * figures["offset1_b_se_mv"])
    assert figures["coupling_bound_pct"] == pytest.approx(figures["coupling_image_pct"]
                                                          + 2 * figures["coupling_se_pct"])
    assert 0 < figures["settle1"] < 1e-3
    assert all(isinstance(value, float) for value in figures.values())


def test_transfer_record_holds_each_path_covariance(tmp_path):
    pattern = blocks.transfer_pattern()
    record = tmp_path / "fit.json"
    figures = blocks.transfer_figures(synthetic_transfer(pattern), pattern, record=record)
    fits = json.loads(record.read_text())
    for path in "ab":
        covariance = np.array(fits[path]["covariance"])
        assert covariance.shape == (len(blocks.TERMS), len(blocks.TERMS))
        k1 = blocks.TERMS.index("k1")
        assert math.sqrt(covariance[k1, k1]) == pytest.approx(figures[f"k1_{path}_se"])
        assert fits[path]["values"]["k1"] == pytest.approx(figures[f"k1_{path}"])


def test_path_uses_read_the_inputs_around_each_phase():
    pattern = blocks.transfer_pattern()
    uses = blocks.path_uses(synthetic_transfer(pattern), "a")
    assert [use.decision for use in uses] == list(pattern.decisions[::2])
    assert uses[0].reset == "partial"
    assert uses[1].reset == "full"
    assert uses[-1].reset == "free"
    for k, use in enumerate(uses[1:-1], start=1):
        assert use.sampled == pytest.approx(pattern.inputs[2 * k])
        assert use.ending == pytest.approx(pattern.inputs[2 * k + 1])
        assert use.opening == pytest.approx(pattern.inputs[2 * k - 1])


def test_settling_is_read_only_where_the_input_holds():
    pattern = blocks.transfer_pattern()
    states = ideal_states(pattern, (TERMS_A, TERMS_B), 20e-6)
    inputs = np.append(pattern.inputs, pattern.inputs[-1])
    expected = sum(1 for j in range(1, len(states))
                   if blocks.FIRST_PHASE_S + blocks.PHASE_S * j + 47.6e-9 > blocks.WARM_UP_S
                   and abs(states[j] - states[j - 1]) > 0.05 and inputs[j + 1] == inputs[j])
    figures = blocks.transfer_figures(synthetic_transfer(pattern), pattern)
    assert figures["settle1_steps"] == expected
    assert expected < len(states) / 2


def test_a_decision_off_the_pattern_fails():
    pattern = blocks.transfer_pattern()
    waves = synthetic_transfer(pattern)
    shifted = blocks.Pattern(np.roll(pattern.decisions, 1), pattern.inputs, pattern.states)
    with pytest.raises(BlockError, match="the pattern has"):
        blocks.transfer_figures(waves, shifted)


def test_settling_fraction_of_a_first_order_step():
    time = np.arange(0, 50e-9, 0.05e-9)
    tau = 4e-9
    output = 0.3 * (1 - np.exp(-time / tau))
    fraction, fitted = blocks.settling_fraction(time, output, 0.0, 48e-9, 0.0, guard=0.0)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert fraction == pytest.approx(math.exp(-48e-9 / tau), rel=0.1)
    slow, _ = blocks.settling_fraction(time, 0.3 * (1 - np.exp(-time / (2 * tau))), 0.0, 48e-9, 0.0, guard=0.0)
    assert slow == pytest.approx(math.exp(-48e-9 / (2 * tau)), rel=0.1)


# capacitor banks

NETLIST = """* cells
.subckt res1 INP INN
X0 xpa_cinl xpa_cinr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X2 xota_d1p xota_cms VSS sky130_fd_pr__res_high_po_0p35 l=720
X3 xpb_topp
+ xpb_botp sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
.ends res1
"""


def full_netlist(drop=None):
    lines = [".subckt res1 INP INN"]
    index = 0
    for key, (plus, minus) in blocks.bank_nets().items():
        units = blocks.CS1_UNITS if key[1] == "cs" else blocks.CI1_UNITS
        for _ in range(units):
            if key == drop:
                drop = None
                continue
            lines.append(f"X{index} {plus.upper()} {minus} sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6")
            index += 1
    lines.append("X999 xota_d1p xota_cms VSS sky130_fd_pr__res_high_po_0p35 l=720")
    return "\n".join(lines + [".ends res1", ""])


def test_netlist_reading_joins_continuations():
    lines = blocks.subckt_lines(NETLIST, "res1")
    caps = blocks.capacitors(lines)
    assert [cap[0] for cap in caps] == ["x0", "x1", "x3"]
    assert caps[2][1:3] == ("xpb_topp", "xpb_botp")
    assert blocks.resistors(lines) == ["x2"]
    with pytest.raises(NetlistError):
        blocks.subckt_lines(NETLIST, "res2")


def test_banks_are_grouped_and_counted():
    banks = blocks.group_banks(blocks.capacitors(blocks.subckt_lines(full_netlist(), "res1")))
    assert len(banks[("a", "cs", "p")]) == 5
    assert len(banks[("b", "ci", "n")]) == 20
    with pytest.raises(BlockError):
        blocks.group_banks(blocks.capacitors(blocks.subckt_lines(full_netlist(("b", "cs", "n")), "res1")))


def test_cap_deck_holds_every_unit_once():
    banks = blocks.group_banks(blocks.capacitors(blocks.subckt_lines(full_netlist(), "res1")))
    deck = blocks.cap_deck(banks, "/corner/header.spice")
    assert deck.count("sky130_fd_pr__cap_mim_m3_1") == 100
    assert ".param MC_MM_SWITCH=1" in deck.split(".include /corner/header.spice")[1]
    assert 'echo "cap_cs_a_p_ff' in deck


def test_mismatch_header_replaces_the_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = blocks.mismatch_header(header, 7)
    assert "seed=1" not in text
    assert text.strip().endswith(".option seed=7")
    assert blocks.header_temperature(text) == 27.0


def sample(cs_a, cs_b, ci=2.4e-12, cs=0.6e-12):
    return {"cs_a_p": cs * (1 + cs_a), "cs_a_n": cs * (1 + cs_a), "ci_a_p": ci, "ci_a_n": ci,
            "cs_b_p": cs * (1 + cs_b), "cs_b_n": cs * (1 + cs_b), "ci_b_p": ci, "ci_b_n": ci}


def test_path_mismatch_sigma():
    rng = np.random.default_rng(3)
    offsets = rng.normal(0, 1e-3, 40)
    samples = [sample(value, 0.0) for value in offsets]
    result = blocks.path_mismatch(samples)
    assert result["k1_mismatch_sigma"] == pytest.approx(np.std(offsets, ddof=1), rel=1e-6)
    assert result["k1_mismatch_3sigma"] == pytest.approx(3 * result["k1_mismatch_sigma"])
    assert result["k1_mismatch_samples"] == 40
    with pytest.raises(BlockError):
        blocks.path_mismatch([sample(0.0, 0.0)] * 5)


def test_plan_estimate():
    assert blocks.plan_mismatch_3sigma(averaged=False) == pytest.approx(0.00129, rel=0.02)
    assert blocks.plan_mismatch_3sigma(averaged=True) == pytest.approx(0.00129 / math.sqrt(2), rel=0.02)


# comparator

def test_comparator_offset_and_hysteresis():
    result = blocks.comparator_figures((0.3, 0.1), [1.2, -2.2, 0.5], 0.06)
    assert result["comparator_offset_nominal_mv"] == pytest.approx(0.3)
    assert result["comparator_hysteresis_mv"] == pytest.approx(0.2)
    assert result["comparator_offset_mv"] == pytest.approx(2.2)
    assert result["comparator_offset_sigma_mv"] == pytest.approx(np.std([1.2, -2.2, 0.5], ddof=1))
    with pytest.raises(BlockError):
        blocks.comparator_figures((0.0, 0.0), [29.99, 1.0], 0.06)
    with pytest.raises(BlockError):
        blocks.comparator_figures((0.0, 0.0), [1.0, 1.0], 0.06)


# clock

def pulses(time, edges, edge=0.5e-9):
    """High between each (rise, fall) pair, with linear edges."""
    signal = np.zeros_like(time)
    for rise, fall in edges:
        signal += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * signal


def clock_waves(skews, supply=VDD):
    """P1A high 28.6 to 75.9 ns and P2A 50 ns later in every 100 ns cycle, P2A's fall
    moved by the cycle's skew; the cycles from 0.7 us take the given skews."""
    time = np.arange(0, 1.15e-6, 0.1e-9)
    first, second = [], []
    for cycle in range(11):
        base = cycle * 100e-9
        skew = skews[cycle - 7] if 7 <= cycle < 7 + len(skews) else 0.0
        first.append((base + 28.6e-9, base + 75.9e-9))
        second.append((base + 78.6e-9, base + 125.9e-9 + skew))
    return {"time": time, "v(vddc)": np.full_like(time, supply),
            "v(p1a)": pulses(time, first) * supply / VDD, "v(p2a)": pulses(time, second) * supply / VDD}


def test_spacing_errors_are_signed_cycle_by_cycle():
    skews = [3e-12, -7e-12, 2e-12, 5e-12]
    errors = blocks.spacing_errors(clock_waves(skews))
    assert errors == pytest.approx(skews, abs=0.05e-12)


def test_spacing_reads_only_the_four_cycles_from_0p7_us():
    errors = blocks.spacing_errors(clock_waves([0.0, 0.0, 0.0, 0.0, 40e-12]))
    assert max(abs(value) for value in errors) < 0.05e-12


def test_spacing_without_an_edge_fails():
    waves = clock_waves([0.0] * 4)
    waves["v(p2a)"] = np.where(waves["time"] > 0.9e-6, 0.0, waves["v(p2a)"])
    with pytest.raises(BlockError):
        blocks.spacing_errors(waves)


@pytest.mark.parametrize("values, worst", [([5.6e-12, -9.0e-12], -9.0e-12), ([-9.0e-12, 5.6e-12], -9.0e-12),
                                           ([-2.5e-12, 6.0e-12], 6.0e-12), ([6.0e-12, -2.5e-12], 6.0e-12)])
def test_worst_signed_keeps_the_largest_magnitude_and_its_sign(values, worst):
    assert blocks.worst_signed(values) == worst


def test_worst_signed_of_nothing_fails():
    with pytest.raises(BlockError):
        blocks.worst_signed([])


def test_clock_figures_per_edge_and_worst():
    result = blocks.clock_figures({"0.5n": [1e-12, -1.5e-12], "1n": [0.9e-12, 0.4e-12], "2n": [5.6e-12, 4.2e-12]})
    assert result["clock_skew_05_ps"] == pytest.approx(-1.5)
    assert result["clock_skew_1_ps"] == pytest.approx(0.9)
    assert result["clock_skew_2_ps"] == pytest.approx(5.6)
    assert result["clock_skew_ps"] == pytest.approx(5.6)
    result = blocks.clock_figures({"0.5n": [-9e-12], "1n": [3e-12], "2n": [6e-12]})
    assert result["clock_skew_ps"] == pytest.approx(-9.0)


# phase loads

PHASE_PORTS = "P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX DAP DAN DBP DBN RSTA RSTB"
PHASE_NETS = ("P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX R1A_P R1A_N R1B_P R1B_N "
              "RSTA RSTB")


def phase_texts(ports=PHASE_PORTS, extra=""):
    """A flat res1 with one nfet W 4 gate and 2 fF of wire on every phase port, a res2 with
    one pfet W 2 gate on each through a switch cell, and a macro with 60 fF on P1A."""
    gates = "\n".join(f"Xg{k} a {port} b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15" for k, port in
                      enumerate(ports.split()))
    wires = "\n".join(f"Cw{k} {port} VSS 2e-15" for k, port in enumerate(ports.split()))
    netlist = (f".subckt res1 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS {ports} VDDA VSS\n"
               f"{gates}\n{wires}\n{extra}\n.ends\n"
               ".subckt sw EN VDDA\nXp y EN z VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 m=1\n.ends\n"
               ".subckt comparator INP INN STROBE D DB VDDD VSS\nXs q STROBE r VSS sky130_fd_pr__nfet_01v8 "
               "w=10 l=0.15\n.ends\n")
    res2 = (".subckt res2 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS\n+ " + PHASE_PORTS +
            " VDDA VSS\n" + "\n".join(f"xs{k} {port} VDDA sw" for k, port in enumerate(PHASE_PORTS.split())) +
            "\n.ends res2\n")
    macro = (".subckt tulbpsd VDDA VDDD VSS CLK INP INN VREFP VREFN VCM VCMI IBIAS RST DOUT\n"
             "xclk CLK RST P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX\n"
             "+ STROBE RSTA RSTB VDDD VSS clkgen\n"
             "xres1 INP INN U1P U1N VREFP VREFN VCM VCMI IB1\n"
             "+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX\n"
             "+ R1A_P R1A_N R1B_P R1B_N RSTA RSTB VDDA VSS res1\n"
             "xres2 U1P U1N W2P W2N VREFP VREFN VCM VCMI IB2\n"
             "+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX\n"
             "+ R2A_P R2A_N R2B_P R2B_N RSTA RSTB VDDA VSS res2\n"
             "xcmp W2P W2N STROBE DOUT DB VDDD VSS comparator\n"
             "xdac DOUT DB P1A P2A R1A_P R1A_N R1B_P R1B_N R2A_P R2A_N R2B_P R2B_N VDDD VSS dacdrv\n"
             "cwp1a P1A VSS 60f\n.ends tulbpsd\n")
    return netlist, macro, res2


def test_phase_loads_add_wire_gates_and_the_top_level():
    loads, res1 = blocks.phase_loads(*phase_texts())
    assert res1["P1A"] == pytest.approx(2 + 4 * 0.95)
    assert loads["P1A"] == pytest.approx(2 + 4 * 0.95 + 2 * 0.70 + 60)
    assert loads["P2A"] == pytest.approx(2 + 4 * 0.95 + 2 * 0.70)
    assert loads["R2A_P"] == pytest.approx(2 * 0.70)
    assert loads["STROBE"] == pytest.approx(10 * 0.95)
    assert "STROBE" not in res1
    lines = blocks.load_lines(loads)
    assert "cload_p1a P1A 0 67.20f" in lines.splitlines()


def test_a_longer_gate_adds_the_oxide_over_its_extra_length():
    netlist, macro, res2 = phase_texts(extra="Xl c P2A d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3")
    loads, res1 = blocks.phase_loads(netlist, macro, res2)
    assert res1["P2A"] == pytest.approx(2 + 4 * 0.95 + 2 * (0.95 + 8.3 * 0.15))


def test_a_phase_port_that_meets_nothing_in_res1_fails():
    netlist, macro, res2 = phase_texts()
    netlist = netlist.replace(" P2A b VSS", " P2Q b VSS").replace("Cw5 P2A", "Cw5 P2Q")
    with pytest.raises(BlockError, match="P2A"):
        blocks.phase_loads(netlist, macro, res2)


def test_a_res1_without_a_phase_port_fails():
    netlist, macro, res2 = phase_texts()
    netlist = netlist.replace(" P2AX DAP", " DAP", 1)
    with pytest.raises(NetlistError):
        blocks.phase_loads(netlist, macro, res2)


@pytest.mark.parametrize("extra", ["Xd P1A g s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                   "Xr P1A n VSS sky130_fd_pr__res_high_po_0p35 l=10",
                                   "Rr P1A n 1k",
                                   "Xq a P1A b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.1"])
def test_a_phase_on_something_without_an_estimate_fails(extra):
    netlist, macro, res2 = phase_texts(extra=extra)
    with pytest.raises(NetlistError):
        blocks.phase_loads(netlist, macro, res2)


def test_spice_values_with_scale_factors():
    from model.netlist import spice_value
    assert spice_value("80f") == pytest.approx(80e-15)
    assert spice_value("1.1871e-16") == pytest.approx(1.1871e-16)
    assert spice_value("2MEG") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        spice_value("f80")


# OTA output range

def transfer_curve(positive=1.3, negative=1.1, gain=450.0, span=2.0, step=0.05):
    """Output swept in steps, input chosen so that the incremental gain is
    gain / (1 + (out / edge)^2), which is half at out = edge, one edge a polarity."""
    output = np.arange(-span, span + step / 2, step)
    edge = np.where(output >= 0, positive, negative)
    inputs = (output + output ** 3 / (3 * edge ** 2)) / gain
    return inputs, output


def test_output_range_finds_the_half_gain_point():
    inputs, output = transfer_curve()
    result = blocks.output_range(inputs, output)
    assert result["range_positive_v"] == pytest.approx(1.3, abs=0.01)
    assert result["range_negative_v"] == pytest.approx(1.1, abs=0.01)
    assert result["range_v"] == pytest.approx(1.1, abs=0.01)
    assert result["swing_gain_db"] == pytest.approx(20 * math.log10(450), abs=0.05)
    swapped = blocks.output_range(*transfer_curve(positive=0.9, negative=1.4))
    assert swapped["range_v"] == pytest.approx(0.9, abs=0.01)
    assert swapped["range_negative_v"] == pytest.approx(1.4, abs=0.01)


def test_output_range_of_a_curve_that_never_halves_fails():
    output = np.arange(-2.0, 2.025, 0.05)
    inputs = (output + 0.1 * output ** 3 / 3) / 450
    with pytest.raises(BlockError):
        blocks.output_range(inputs, output)


def test_output_range_refuses_a_garbled_curve():
    inputs, output = transfer_curve()
    with pytest.raises(BlockError):
        blocks.output_range(inputs[::-1], output[::-1])
    bad = inputs.copy()
    bad[10] = np.nan
    with pytest.raises(BlockError):
        blocks.output_range(bad, output)
    with pytest.raises(BlockError):
        blocks.output_range(inputs[40:], output[40:])
    with pytest.raises(BlockError):
        blocks.output_range(inputs[:3], output[:3])


def test_operating_point_check():
    blocks.check_operating_point({"op_vg_err_mv": 1.0, "op_ocm_err_mv": 8.0, "op_boot_min_v": 0.9}, "deck")
    with pytest.raises(BlockError):
        blocks.check_operating_point({"op_vg_err_mv": 1.0, "op_ocm_err_mv": 80.0, "op_boot_min_v": 0.9}, "deck")
    with pytest.raises(BlockError):
        blocks.check_operating_point({"op_vg_err_mv": 1.0, "op_ocm_err_mv": 8.0, "op_boot_min_v": 0.3}, "deck")


# res2 settling

def res2_waves(tau=4e-9, states=(0.3, -0.2, 0.25, -0.35), drift=0.0, stop=2.4e-6):
    """The macro's phases (P1 from 28 ns, P2 from 78 ns, ends 47.6 ns later) with w2 settling
    exponentially from the last state to the phase's own."""
    time = np.arange(0, stop, 0.1e-9)
    waves = {name: np.zeros_like(time) for name in ("v(xdut.p1)", "v(xdut.p2)", "v(xdut.p1a)", "v(xdut.p2a)")}
    output = np.zeros_like(time)
    previous = 0.0
    for n in range(int(stop / 50e-9) - 1):
        start = 28e-9 + 50e-9 * n
        end = start + 47.6e-9
        suffix = "1" if n % 2 == 0 else "2"
        waves[f"v(xdut.p{suffix})"][(time >= start) & (time < end + 0.5e-9)] = VDD
        waves[f"v(xdut.p{suffix}a)"][(time >= start) & (time < end)] = VDD
        state = states[n % len(states)]
        inside = time >= start
        output[inside] = state + (previous - state) * np.exp(-(time[inside] - start) / tau)
        previous = state
    waves["time"] = time
    waves["v(vcm)"] = np.full_like(time, 0.9)
    waves["v(xdut.w2p)"] = 0.9 + drift + output / 2
    waves["v(xdut.w2n)"] = 0.9 + drift - output / 2
    return waves


def test_res2_settling_of_a_known_time_constant():
    result = blocks.res2_settling(res2_waves())
    expected = math.exp(-(47.6e-9 - 1e-9) / 4e-9)
    assert result["settle2"] == pytest.approx(expected, rel=0.1)
    assert result["settle2_tau_ns"] == pytest.approx(4.0, rel=0.02)
    assert result["settle2_steps"] == 19
    slow = blocks.res2_settling(res2_waves(tau=8e-9))
    assert slow["settle2"] == pytest.approx(math.exp(-(47.6e-9 - 1e-9) / 8e-9), rel=0.1)


def test_res2_settling_refuses_a_drifting_common_mode_or_too_few_steps():
    with pytest.raises(BlockError):
        blocks.res2_settling(res2_waves(drift=0.08))
    with pytest.raises(BlockError):
        blocks.res2_settling(res2_waves(states=(0.1, 0.12)))
    with pytest.raises(BlockError):
        blocks.res2_settling(res2_waves(stop=1.7e-6))


def test_macro_body_is_the_netlist_subcircuit(tmp_path):
    body = blocks.macro_body()
    assert body.lower().startswith(".subckt tulbpsd ")
    assert body.lower().rstrip().endswith(".ends tulbpsd")
    assert "res2" in body and "dacdrv" in body
    (tmp_path / "other.spice").write_text(".subckt res2 A B\n.ends res2\n")
    with pytest.raises(BlockError):
        blocks.macro_body(tmp_path / "other.spice")
    with pytest.raises(BlockError):
        blocks.macro_body(tmp_path / "missing.spice")


# noise

def noise_file(path, total, parts):
    lines = [f"onoise_total = {total:e}"]
    lines += [f"onoise_total_{name} = {value:e}" for name, value in parts.items()]
    path.write_text("\n".join(lines) + "\n")
    return blocks.noise_totals(path)


def test_noise_referred_to_the_input(tmp_path):
    u1 = noise_file(tmp_path / "u1.txt", 300e-6, {"r.xres1.x2.x0.rbody": 3e-6, "r.xres1.x2.x0.rhead": 4e-6,
                                                   "r.xres1.x2.x0.rbody_thermal": 3e-6})
    sample = noise_file(tmp_path / "s.txt", 80e-6, {})
    state = noise_file(tmp_path / "c.txt", 100e-6, {})
    kelvin = 27 + 273.15
    cs = 0.6e-12
    result = blocks.noise_figures(u1, sample, state, 0.25, cs, 27.0, ["x2"])
    sigma = math.sqrt((300e-6 / 0.25) ** 2 + 80e-6 ** 2)
    assert result["noise_in_v"] == pytest.approx(sigma)
    assert result["noise_inband_dbfs"] == pytest.approx(10 * math.log10(sigma ** 2 * 0.01 / 0.32))
    assert result["noise_sampling_2ktc_uv"] == pytest.approx(1e6 * math.sqrt(2 * 1.380649e-23 * kelvin / cs))
    assert result["noise_poly_res_uv"] == pytest.approx(5.0)
    assert result["noise_in_ci_v"] == pytest.approx(math.sqrt((100e-6 / 0.25) ** 2 + 80e-6 ** 2))


def test_noise_refuses_a_noisy_keeper_or_a_missing_resistor(tmp_path):
    sample = noise_file(tmp_path / "s.txt", 80e-6, {})
    keeper = noise_file(tmp_path / "k.txt", 300e-6, {"r.xh1vp.r1": 1e-6, "r.xres1.x2.x0.rbody": 1e-6})
    with pytest.raises(BlockError):
        blocks.noise_figures(keeper, sample, sample, 0.25, 0.6e-12, 27.0, ["x2"])
    missing = noise_file(tmp_path / "m.txt", 300e-6, {})
    with pytest.raises(BlockError):
        blocks.noise_figures(missing, sample, sample, 0.25, 0.6e-12, 27.0, ["x2"])
    quiet = noise_file(tmp_path / "q.txt", 300e-6, {"r.xres1.x2.x0.rbody": 0.0})
    with pytest.raises(BlockError):
        blocks.noise_figures(quiet, sample, sample, 0.25, 0.6e-12, 27.0, ["x2"])
    (tmp_path / "empty.txt").write_text("inoise_total = 1\n")
    with pytest.raises(BlockError):
        blocks.noise_totals(tmp_path / "empty.txt")
