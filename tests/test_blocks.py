import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402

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
    with pytest.raises(BlockError):
        blocks.read_waves(path)
    with pytest.raises(BlockError):
        blocks.read_waves(tmp_path / "missing.txt")


def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 10e-9, 101)
    signal = np.sin(2 * np.pi * time / 4e-9)
    rising = blocks.crossings(time, signal, 0.5, True)
    falling = blocks.crossings(time, signal, 0.5, False)
    assert rising[0] == pytest.approx(4e-9 / 12, abs=5e-12)
    assert falling[0] == pytest.approx(4e-9 * 5 / 12, abs=5e-12)


# res1 transfer

def synthetic_transfer(k1=(0.25, 0.248), leak=(0.997, 0.995), crosstalk=(0.004, -0.002),
                       offset_reset=(-1e-3, 0.5e-3), offset_free=(-2e-3, 1e-3), x=0.4,
                       decisions=(-1, -1, -1, 1, 1, 1, 1, 1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1),
                       reset_until=500e-9, tau=1.5e-9):
    """Phases as clkgen gives them (P1 from 28 ns, P2 from 78 ns, 48 ns long), u1 settling to
    each path's state as the fitted equations predict."""
    count = len(decisions)
    time = np.arange(0, 25e-9 + 50e-9 * count + 10e-9, STEP)
    waves = {name: np.zeros_like(time) for name in
             ("v(p1)", "v(p2)", "v(p1a)", "v(p2a)", "v(rsta)", "v(rstb)",
              "v(r1a_p)", "v(r1a_n)", "v(r1b_p)", "v(r1b_n)")}
    output = np.zeros_like(time)
    held = {0: 0.0, 1: 0.0}
    previous = 0.0
    for n in range(count):
        path = n % 2
        start = 28e-9 + 50e-9 * n
        end = start + 47.8e-9
        suffix = "1" if path == 0 else "2"
        letter = "a" if path == 0 else "b"
        waves[f"v(p{suffix})"][(time >= start) & (time < end + 0.5e-9)] = VDD
        waves[f"v(p{suffix}a)"][(time >= start) & (time < end)] = VDD
        waves[f"v(r1{letter}_{'p' if decisions[n] > 0 else 'n'})"][(time >= start) & (time < end)] = VDD
        # this path's reset runs in the other path's phases while RST is high
        idle = (time >= start + 50e-9) & (time < start + 50e-9 + 47.8e-9) & (time < reset_until)
        waves[f"v(rst{letter})"][idle] = VDD
        cleared = n < 2 or start - 50e-9 + 47.8e-9 <= reset_until
        drive = x - decisions[n] * blocks.FULL_SCALE_V
        other = decisions[n - 1] if n else decisions[n]
        if cleared:
            state = leak[path] * (k1[path] * drive + crosstalk[path] * (other - decisions[n])
                                  + offset_reset[path])
        else:
            state = leak[path] * (-held[path] + k1[path] * drive
                                  + crosstalk[path] * (other - decisions[n]) + offset_free[path])
        held[path] = state
        inside = (time >= start) & (time < start + 50e-9)
        output[inside] = state + (previous - state) * np.exp(-(time[inside] - start) / tau)
        previous = state
        output[time >= start + 50e-9] = state
    waves["time"] = time
    waves["v(u1p)"] = 0.9 + output / 2
    waves["v(u1n)"] = 0.9 - output / 2
    waves["v(inp)"] = np.full_like(time, 0.9 + x / 2)
    waves["v(inn)"] = np.full_like(time, 0.9 - x / 2)
    return waves


def test_path_uses_classify_resets_and_decisions():
    uses = blocks.path_uses(synthetic_transfer(), "a")
    assert [use.decision for use in uses[:5]] == [-1, -1, 1, 1, -1]
    kinds = [use.reset for use in uses]
    assert kinds[0] == "partial"
    assert kinds[1] == "full"
    assert kinds[-1] == "free"
    assert uses[2].sampled == pytest.approx(0.4)


def test_fit_recovers_known_path_parameters():
    waves = synthetic_transfer()
    figures = blocks.transfer_figures(waves)
    assert figures["k1_a"] == pytest.approx(0.25, rel=1e-4)
    assert figures["k1_b"] == pytest.approx(0.248, rel=1e-4)
    assert figures["k1_path_diff"] == pytest.approx(0.25 / 0.248 - 1, abs=1e-5)
    assert figures["leak1_a"] == pytest.approx(0.997, abs=1e-4)
    assert figures["leak1_b"] == pytest.approx(0.995, abs=1e-4)
    assert figures["crosstalk1_a"] == pytest.approx(0.004 / (0.25 * 0.8), rel=1e-3)
    assert figures["crosstalk1_b"] == pytest.approx(-0.002 / (0.248 * 0.8), rel=1e-3)
    assert figures["offset1_a_mv"] == pytest.approx(-2 / 0.25, rel=1e-3)
    assert figures["fit1_rms_mv"] < 1e-3


def test_fit_needs_both_levels_after_reset():
    waves = synthetic_transfer(decisions=(-1,) * 18)
    with pytest.raises(BlockError):
        blocks.transfer_figures(waves)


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
    with pytest.raises(BlockError):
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
