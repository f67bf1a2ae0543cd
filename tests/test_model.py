import math
from pathlib import Path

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

