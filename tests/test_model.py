import json
import math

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
    assert peaks == reference["peaks"]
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
