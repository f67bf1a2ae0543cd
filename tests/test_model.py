import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import FS, sndr_db
from model import loop
from model import run as model_run
from tests import model_reference

NOISE_V = 2.5e-4   # -87 dBFS in band


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("icarus"))


def nominal(**changes):
    values = dict(model_run.NOMINAL)
    values.update(noise_v=NOISE_V, phase_rad=0.8)
    values.update(changes)
    return values


def test_model_sndr_matches_the_loop_equations(vvp, tmp_path):
    value, _, _ = model_run.sndr_at(vvp, nominal(), -6, tmp_path)
    count = len(np.arange(512 + 8192))
    x = 10 ** (-6 / 20) * np.sin(2 * np.pi * model_run.F_TEST * np.arange(count) / FS + 0.8)
    v, _, _ = loop.simulate(loop.schedule(0.25, 0.6, 0.4), x, thermal_dbfs=-87)
    reference = sndr_db(v[512:], frequency=model_run.F_TEST)
    assert value == pytest.approx(reference, abs=3.0)
    assert value > 70


def test_matched_paths_give_no_image(vvp, tmp_path):
    assert model_run.image_dbc(vvp, nominal(), tmp_path) < -76


def test_image_follows_the_path_difference(vvp, tmp_path):
    small = model_run.image_dbc(vvp, model_run.with_mismatch(nominal(), 0.02, 0.0), tmp_path)
    large = model_run.image_dbc(vvp, model_run.with_mismatch(nominal(), 0.04, 0.0), tmp_path)
    assert large - small == pytest.approx(6.0, abs=1.5)


def test_image_of_a_sampling_skew(vvp, tmp_path):
    skew = 64e-12
    expected = 20 * math.log10(math.pi * model_run.F_TEST * skew)
    value = model_run.image_dbc(vvp, model_run.with_mismatch(nominal(), 0.0, skew), tmp_path)
    assert value == pytest.approx(expected, abs=1.5)


def test_skew_of_either_sign_gives_the_same_image(vvp, tmp_path):
    late = model_run.image_dbc(vvp, model_run.with_mismatch(nominal(), 0.0, 64e-12), tmp_path)
    early = model_run.image_dbc(vvp, model_run.with_mismatch(nominal(), 0.0, -64e-12), tmp_path)
    assert late == pytest.approx(early, abs=1.0)


def test_a_leaky_resonator_costs_sndr(vvp, tmp_path):
    ideal, _, _ = model_run.sndr_at(vvp, nominal(noise_v=0.0), -6, tmp_path)
    leaky, _, _ = model_run.sndr_at(vvp, nominal(noise_v=0.0, leak1=0.95, leak2=0.95), -6,
                                    tmp_path)
    assert leaky < ideal - 6


def test_reset_holds_the_states(vvp, tmp_path):
    times, bits, peak_u1, _ = model_run.run(vvp, nominal(amp_v=0.0, noise_v=0.0), 20,
                                            tmp_path / "reset.txt")
    assert len(bits) == 20
    assert peak_u1 < 1.0


def test_a_record_cut_short_fails(vvp, tmp_path):
    path = tmp_path / "short.txt"
    model_run.run(vvp, nominal(), 30, path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_record(path, 30)


# res1's coupling terms

def test_default_terms_reproduce_the_model_before_them(vvp):
    reference = json.loads(model_reference.REFERENCE.read_text())
    bits, peaks = model_reference.record(vvp, reference["parameters"])
    assert bits == reference["decisions"]
    # the reference's peaks line was printed to 1e-5 V
    numbers = [float(word) for word in peaks.split()[2::2]]
    expected = [float(word) for word in reference["peaks"].split()[2::2]]
    assert numbers == pytest.approx(expected, abs=5e-6)
    zeros = {name: value for name, value in model_run.NOMINAL.items() if name not in reference["parameters"]}
    assert model_reference.record(vvp, dict(reference["parameters"], **zeros)) == (bits, peaks)


def split(values, name, difference):
    """A path difference in one of res1's terms, given in DAC steps."""
    step = difference / 2 * values["k1_a"]
    return dict(values, **{f"{name}_a": values[f"{name}_a"] + step, f"{name}_b": values[f"{name}_b"] - step})


@pytest.mark.parametrize("name", ["other1", "behind1", "prior1"])
def test_image_follows_a_coupling_difference(vvp, tmp_path, name):
    small = model_run.image_dbc(vvp, split(nominal(), name, 0.002), tmp_path)
    large = model_run.image_dbc(vvp, split(nominal(), name, 0.004), tmp_path)
    assert large - small == pytest.approx(6.0, abs=1.5)
    # half the difference, as a fraction of the tone
    assert small == pytest.approx(20 * math.log10(0.001), abs=2.0)


def test_in_band_the_other_decision_cancels_the_other_input(vvp, tmp_path):
    both = split(split(nominal(), "other1", 0.004), "behind1", -0.004)
    assert model_run.image_dbc(vvp, both, tmp_path) < -70


def test_matched_removes_a_coupling_difference(vvp, tmp_path):
    values = split(split(nominal(), "other1", 0.004), "ahead1", 0.003)
    assert model_run.image_dbc(vvp, model_run.matched(values), tmp_path) < -76


def test_matched_averages_every_pair_and_zeroes_the_skew():
    values = dict(model_run.NOMINAL, skew_s=5e-12)
    for index, name in enumerate(model_run.PAIRED):
        values[f"{name}_a"] = 1.0 + index
        values[f"{name}_b"] = 3.0 + index
    matched = model_run.matched(values)
    for index, name in enumerate(model_run.PAIRED):
        assert matched[f"{name}_a"] == matched[f"{name}_b"] == 2.0 + index
    assert matched["skew_s"] == 0.0


def test_coupling_only_keeps_the_fitted_terms_on_matched_capacitors():
    values = dict(model_run.NOMINAL, k1_a=0.249, k1_b=0.251, other1_a=0.003, other1_b=0.002, skew_s=5e-12)
    kept = model_run.coupling_only(values)
    assert kept["k1_a"] == kept["k1_b"] == pytest.approx(0.25)
    assert (kept["other1_a"], kept["other1_b"]) == (0.003, 0.002)
    assert kept["skew_s"] == 0.0



def test_fit_noise_image_grows_with_the_fit_covariance(vvp, tmp_path):
    from model import bench, blocks
    terms = list(blocks.TERMS)

    def image(sigma):
        covariance = np.diag(np.full(len(terms), 1e-16))
        covariance[terms.index("other"), terms.index("other")] = sigma ** 2
        record = tmp_path / f"fit_{sigma}.json"
        record.write_text(json.dumps({path: {"terms": terms, "values": {"k1": 0.25},
                                             "covariance": covariance.tolist()} for path in "ab"}))
        return bench.fit_noise_image(vvp, nominal(), record, tmp_path, draws=5)

    quiet, loud = image(1e-7), image(3e-3)
    assert loud[0] > quiet[0] + 15
    assert loud[1] >= loud[0]

def test_with_mismatch_adds_to_the_paths_difference():
    values = model_run.with_mismatch(dict(model_run.NOMINAL, k1_a=0.249, k1_b=0.251), 0.002, 3e-12)
    assert values["k1_a"] == pytest.approx(0.249 * 1.001)
    assert values["k1_b"] == pytest.approx(0.251 * 0.999)
    assert values["skew_s"] == 3e-12


def test_plusargs_take_numpy_numbers(vvp, tmp_path):
    plain = model_run.run(vvp, nominal(other1_a=0.003), 200, tmp_path / "plain.txt")
    scalar = model_run.run(vvp, nominal(other1_a=np.float64(0.003)), 200, tmp_path / "scalar.txt")
    zero = model_run.run(vvp, nominal(), 200, tmp_path / "zero.txt")
    assert np.array_equal(plain[1], scalar[1])
    assert not np.array_equal(plain[1], zero[1])


def test_sensitivity_moves_res1_coupling_as_one_group(tmp_path, monkeypatch):
    from model import sensitivity

    values = dict(model_run.NOMINAL, noise_v=1e-4, other1_a=0.003, other1_b=0.002, drift_pole1=0.9)
    for corner in sensitivity.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model_plusargs.json").write_text(json.dumps(values))
    # the tone moves by 1 dB for each 0.1% of a DAC step in the other path's decision
    def tone_db(vvp, parameters, folder):
        return 1e3 * (parameters["other1_a"] + parameters["other1_b"]) / 2 / parameters["k1_a"]

    monkeypatch.setattr(sensitivity, "tone_db", tone_db)
    monkeypatch.setattr(model_run, "compile_model", lambda folder: "model.vvp")
    out = tmp_path / "sensitivity.md"
    assert sensitivity.main([str(tmp_path), str(out)]) == 1
    table = out.read_text()
    assert "| res1 coupling (dB) |" in table
    assert "| tt | 0.0000 | +0.0000 | +0.0000 | +0.0000 | +10.0000 | +10.0000 |" in table
    assert "Over the limit: coupling." in table

    del values["turn1_b"]
    (tmp_path / "tt" / "model_plusargs.json").write_text(json.dumps(values))
    with pytest.raises(SystemExit, match="turn1_b"):
        sensitivity.main([str(tmp_path), str(out)])


@pytest.mark.parametrize("worse_when_a_larger", [True, False])
def test_image_either_sign_takes_the_worse(monkeypatch, worse_when_a_larger):
    def image(vvp, values, folder):
        a_larger = values["k1_a"] > values["k1_b"]
        return -60.0 if a_larger == worse_when_a_larger else -70.0

    monkeypatch.setattr(model_run, "image_dbc", image)
    values = dict(model_run.NOMINAL, k1_a=0.2499, k1_b=0.2501)
    assert model_run.image_either_sign("model.vvp", values, 0.002, 0.0, ".") == -60.0

# OTA ranges

def test_each_clip_limits_its_own_resonator(vvp, tmp_path):
    free = model_run.sndr_at(vvp, nominal(), -3, tmp_path)
    assert free[1] > 0.5 and free[2] > 0.5
    _, u1, w2 = model_run.sndr_at(vvp, nominal(clip1_v=0.3), -3, tmp_path)
    assert u1 == pytest.approx(0.3, abs=1e-6)
    assert w2 > 0.3 + 1e-3
    _, u1, w2 = model_run.sndr_at(vvp, nominal(clip2_v=0.3), -3, tmp_path)
    assert w2 == pytest.approx(0.3, abs=1e-6)
    assert u1 > 0.3 + 1e-3


def test_clip_v_caps_both(vvp, tmp_path):
    _, u1, w2 = model_run.sndr_at(vvp, nominal(clip_v=0.3, clip1_v=0.6), -3, tmp_path)
    assert u1 == pytest.approx(0.3, abs=1e-6)
    assert w2 == pytest.approx(0.3, abs=1e-6)
    assert model_run.limits(nominal(clip_v=0.3, clip1_v=0.6)) == (0.3, 0.3)
    assert model_run.limits(nominal(clip1_v=0.6, clip2_v=0.7)) == (0.6, 0.7)


def test_peak_only_where_the_states_stay_inside(vvp, tmp_path):
    values = nominal(clip1_v=0.55, clip2_v=0.55)
    best, points, top = model_run.sndr_peak(vvp, values, tmp_path, amplitudes=(-8, -6, -4, -2, -1))
    clipped = [point for point in points if not model_run.inside(point, values)]
    assert clipped and all(point[0] > top for point in clipped)
    assert best[0] <= top and best[2] < 0.55 and best[3] < 0.55
    assert best[1] == max(point[1] for point in points if model_run.inside(point, values))


def test_peak_search_extends_downwards(vvp, tmp_path):
    # |u1| reaches 0.59 V at -4 dBFS and 0.54 V at -5 dBFS
    values = nominal(clip1_v=0.58)
    best, points, top = model_run.sndr_peak(vvp, values, tmp_path, amplitudes=(-4, -3, -2, -1))
    assert min(point[0] for point in points) < -4
    assert best[0] > min(point[0] for point in points)
    assert top == best[0] == -5
    assert best[2] < 0.58


def test_peak_search_stops_at_its_floor(vvp, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.sndr_peak(vvp, nominal(clip1_v=0.01), tmp_path, amplitudes=(-2, -1), floor=-4)


# states at -3 dBFS

def record(path, peaks, phases=4):
    lines = [f"{50 * (n + 1):.3f} {n % 2}" for n in range(phases)]
    path.write_text("\n".join(lines + [f"# peak_u1_v {peaks[0]:.7f} peak_w2_v {peaks[1]:.7f}"]) + "\n")
    return path


def test_largest_states_over_records(tmp_path):
    peaks = [(0.61, 0.52), (0.74, 0.49), (0.58, 0.66), (0.70, 0.60)]
    paths = [record(tmp_path / f"r{index}.txt", value) for index, value in enumerate(peaks)]
    assert model_run.largest_states(paths, 4) == (0.74, 0.66)
    assert model_run.largest_states(paths[::-1], 4) == (0.74, 0.66)
    with pytest.raises(model_run.ModelError):
        model_run.largest_states([], 4)
    with pytest.raises(OSError):
        model_run.largest_states(paths + [tmp_path / "missing.txt"], 4)
    (tmp_path / "garbled.txt").write_text("50.000 1\n100.000 0\n150.000 1\n200.000 0\n# peak_u1_v x peak_w2_v 0.5\n")
    with pytest.raises(model_run.ModelError):
        model_run.largest_states(paths + [tmp_path / "garbled.txt"], 4)


def test_state_peaks_runs_sixteen_start_phases_unclipped(monkeypatch, tmp_path):
    seen = []

    def fake(vvp, values, amplitude, frequency, folder, tag):
        seen.append((values["phase_rad"], values["clip1_v"], values["clip2_v"], values.get("clip_v"),
                     values["k1_a"] == values["k1_b"], values["skew_s"], amplitude))
        index = len(seen) - 1
        record(Path(folder) / f"{tag}.txt", (0.5 + 0.01 * index, 0.7 - 0.01 * index),
               model_run.RESET_PHASES + model_run.SETTLE_PHASES + model_run.NFFT)

    monkeypatch.setattr(model_run, "settled_record", fake)
    values = nominal(k1_a=0.25, k1_b=0.24, skew_s=5e-12, clip_v=0.9, clip1_v=0.9, clip2_v=0.9)
    assert model_run.state_peaks(None, values, tmp_path) == pytest.approx((0.65, 0.7))
    assert [item[0] for item in seen] == pytest.approx([index * math.pi / 8 for index in range(16)])
    assert all(item[1] >= 1e6 and item[2] >= 1e6 and item[3] is None for item in seen)
    assert all(item[4] and item[5] == 0.0 and item[6] == -3.0 for item in seen)


def test_states_at_minus_3_dbfs_on_the_model(vvp, tmp_path):
    u1, w2 = model_run.state_peaks(vvp, nominal(), tmp_path, starts=4)
    single = [model_run.sndr_at(vvp, nominal(phase_rad=index * math.pi / 2), -3, tmp_path)
              for index in range(4)]
    assert u1 == pytest.approx(max(point[1] for point in single), abs=1e-6)
    assert w2 == pytest.approx(max(point[2] for point in single), abs=1e-6)



def test_sndr_over_start_phases_starts_at_the_plain_record(vvp, tmp_path):
    values = nominal(phase_rad=0.0)
    spread = model_run.sndr_over_phases(vvp, values, -6, tmp_path, starts=4)
    assert len(spread) == 4
    assert spread[0] == pytest.approx(model_run.sndr_at(vvp, model_run.matched(values), -6,
                                                        tmp_path)[0], abs=1e-9)
    assert len(set(round(value, 6) for value in spread)) == 4
