import math

import numpy as np
import pytest

from measure.spectrum import FS, sndr_db
from model import loop
from model import run as model_run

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
