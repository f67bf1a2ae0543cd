import json
import math

import numpy as np
import pytest

from measure import image_post
from measure.modulator_post import WaveformError
from model import agree, image_compare
from model import run as model_run

STEP = 0.25e-9
HALF = 200                    # grid steps in one phase of 50 ns
CLOCK_START = 24.6e-9
FIRST_VALID = 37
RELEASE_S = 430e-9
SKEW_S = 1.25e-9
FULL_SCALE = 0.7995


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("icarus"))


def tone_and_image(count, ratio, phase=0.3):
    n = np.arange(count)
    return (0.5 * np.cos(2 * np.pi * image_post.F_TONE * n / 20e6 + phase)
            + 0.5 * ratio * np.cos(2 * np.pi * image_post.F_IMAGE * n / 20e6 + 2 * phase))


def shaped_bits(x):
    """One-bit error feedback with its noise zeros at fs/4, (1 + z^-2)^2."""
    error = np.zeros(len(x) + 4)
    bits = np.zeros(len(x))
    for n, value in enumerate(x):
        wanted = value + 2 * error[n + 2] + error[n]
        bits[n] = 1.0 if wanted >= 0 else -1.0
        error[n + 4] = bits[n] - wanted
    return bits


def waves_for(bits, vin, release_s=RELEASE_S, end_s=None):
    """Bench waveforms around a decision sequence: strobes one phase apart, each crossing
    half the supply exactly on a grid point, CLK 0.4 ns before every second strobe,
    the controller's pairs and dvalid as in the modulator bench, and vin(t) at the input."""
    count = len(bits)
    end_s = end_s or CLOCK_START + (count // 2 + 4) * 100e-9
    index = np.arange(int(round(end_s / STEP)))
    time = index * STEP
    first = int(round((CLOCK_START + 0.4e-9) / STEP))

    # strobe j rises at grid point first + j * HALF
    phase = (index - first) % HALF
    strobe = np.where(phase == 0, 0.9, np.where(phase < 80, 1.8, 0.0))
    decision = np.clip((index - first - 16) // HALF, 0, count - 1)
    dout = np.where(bits[decision] > 0, 1.8, 0.0)

    clk = np.where((time - CLOCK_START) % 100e-9 < 50e-9, 1.8, 0.0)
    cycle = np.floor((time - CLOCK_START - 1e-9) / 100e-9).astype(int)
    pairs = np.column_stack([bits[0:-1:2], bits[1::2]])
    pair = pairs[np.clip(cycle - 1, 0, len(pairs) - 1)]
    dvalid = np.where(cycle >= FIRST_VALID, 1.8, 0.0)
    rst = np.where(time < release_s, 1.8, 0.0)

    # P1A falls with the odd strobes (path A delivered), P2A SKEW_S after the even ones,
    # both half a grid step late so that no edge sits on a grid point
    p1a = np.where((time - CLOCK_START - 50.525e-9) % 100e-9 >= 52.6e-9, 1.8, 0.0)
    p2a = np.where((time - CLOCK_START - 0.525e-9 - SKEW_S) % 100e-9 >= 52.6e-9, 1.8, 0.0)
    signal = vin(time)
    return {
        "time": time, "v(xdut.strobe)": strobe, "v(dout)": dout,
        "v(inp)": 0.9 + signal / 2, "v(inn)": 0.9 - signal / 2,
        "v(clk)": clk, "v(rst)": rst,
        "v(dout1)": np.where(pair[:, 0] > 0, 1.8, 0.0),
        "v(dout0)": np.where(pair[:, 1] > 0, 1.8, 0.0),
        "v(dvalid)": dvalid,
        "v(vrefp)": np.full_like(time, 0.5 + FULL_SCALE), "v(vrefn)": np.full_like(time, 0.5),
        "v(xdut.p1a)": p1a, "v(xdut.p2a)": p2a,
    }


def first_kept_s():
    return CLOCK_START + 0.4e-9 + 2 * (FIRST_VALID - 1) * 50e-9


def shaped_record(ratio):
    """2048 kept decisions with a known image, and waveforms that carry them."""
    settle = 2 * (FIRST_VALID - 1)
    x = tone_and_image(settle + image_post.COUNT, ratio)
    bits = shaped_bits(x)
    return bits, waves_for(bits, lambda t: 0.4 * np.sin(2 * np.pi * image_post.F_TONE * t))


def test_images_read_a_known_image():
    for ratio in (1e-2, 1e-3):
        whole, half = image_post.images(tone_and_image(2048, ratio))
        assert whole == pytest.approx(20 * math.log10(ratio), abs=1e-6)
        assert half == pytest.approx(20 * math.log10(ratio), abs=1e-6)


def test_record_reads_the_image_of_a_known_bitstream():
    bits, waves = shaped_record(1e-3)
    record = image_post.measure(waves)
    assert record["decisions"] == [int(b) for b in bits[2 * (FIRST_VALID - 1):]]
    assert record["image_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert record["image_half_dbc"] == pytest.approx(-60.0, abs=0.6)
    assert record["input_pk_v"] == pytest.approx(0.4, rel=1e-4)
    assert record["full_scale_v"] == pytest.approx(FULL_SCALE, abs=1e-9)
    assert record["spacing_s"] == pytest.approx(SKEW_S, abs=1e-13)
    # strobes 9 to 71 lie between the release at 430 ns and the first kept one, strobe 72,
    # which ends a P2 phase
    assert record["first_phase"] == 63
    assert record["first_path"] == "b"


def test_a_weaker_image_reads_20_db_lower():
    _, strong = shaped_record(1e-2)
    _, weak = shaped_record(1e-3)
    difference = image_post.measure(strong)["image_dbc"] - image_post.measure(weak)["image_dbc"]
    assert difference == pytest.approx(20.0, abs=0.2)


def test_truncated_waveforms_fail():
    bits, _ = shaped_record(1e-3)
    waves = waves_for(bits, lambda t: 0.4 * np.sin(2 * np.pi * image_post.F_TONE * t),
                      end_s=first_kept_s() + 2000 * 50e-9)
    with pytest.raises(WaveformError):
        image_post.measure(waves)


def model_record(vvp, folder, first_phase, release_s):
    """The model's own decisions, laid out as a transistor run whose first kept strobe
    comes first_phase strobes after RST's release."""
    amplitude, phase = 0.39, 1.1
    count = image_post.COUNT
    parameters = dict(model_run.NOMINAL, k1_a=0.2515, k1_b=0.2485)
    bits = agree.model_tone(vvp, parameters, amplitude, phase, image_post.F_TONE, first_phase,
                            count, folder)
    edge = (model_run.RESET_PHASES + first_phase + 1) * 25e-9 * 2
    settle = 2 * (FIRST_VALID - 1)
    laid_out = np.concatenate([np.ones(settle), bits])
    waves = waves_for(laid_out, lambda t: amplitude * np.sin(
        2 * np.pi * image_post.F_TONE * (t - first_kept_s() + edge) + phase), release_s=release_s)
    return bits, parameters, image_post.measure(waves)


@pytest.mark.parametrize("release_s, first_phase", [(RELEASE_S, 63), (RELEASE_S + 50e-9, 62)])
def test_model_lines_up_with_the_record(vvp, tmp_path, release_s, first_phase):
    for name in ("again", "shifted", "turned"):
        (tmp_path / name).mkdir()
    bits, parameters, record = model_record(vvp, tmp_path, first_phase, release_s)
    assert record["first_phase"] == first_phase
    again = agree.model_tone(vvp, parameters, record["carrier_amplitude_v"],
                             record["carrier_phase_rad"], record["tone_hz"],
                             record["first_phase"], record["count"], tmp_path / "again")
    assert np.array_equal(again, bits)
    # one phase off, or half a carrier period off, shows
    shifted = agree.model_tone(vvp, parameters, record["carrier_amplitude_v"],
                               record["carrier_phase_rad"], record["tone_hz"],
                               record["first_phase"] + 1, record["count"], tmp_path / "shifted")
    assert not np.array_equal(shifted, bits)
    turned = agree.model_tone(vvp, parameters, record["carrier_amplitude_v"],
                              record["carrier_phase_rad"] + math.pi, record["tone_hz"],
                              record["first_phase"], record["count"], tmp_path / "turned")
    assert not np.array_equal(turned, bits)


FIGURES = {"k1_path_diff": -0.006, "comparator_offset_nominal_mv": 1.0,
           "comparator_hysteresis_mv": 0.4}


def plusargs():
    return dict(model_run.NOMINAL, leak1=0.9989, leak2=0.998, noise_v=8e-4, offset_v=2.9e-3,
                hysteresis_v=4e-4, coupling_ab=0.01)


def test_corner_parameters_take_the_run_and_the_paths_as_fitted():
    # P2A 2.5 ps early: path B samples 2.5 ps late on path A's grid
    record = {"full_scale_v": FULL_SCALE, "spacing_s": -2.5e-12}
    values = image_compare.corner_parameters(plusargs(), FIGURES, record)
    # the model bench's parameters hold each path's fitted k1, which is kept as it is
    assert values["k1_a"] == values["k1_b"] == 0.25
    assert values["skew_s"] == 2.5e-12
    assert values["vfs_v"] == FULL_SCALE
    assert values["noise_v"] == 0.0
    assert values["leak1"] == 0.9989
    assert values["coupling_ab"] == 0.01
    # trip points 1.0 mV after a negative decision and 0.6 mV after a positive one
    assert values["offset_v"] == pytest.approx(-0.8e-3)

    split = dict(plusargs(), k1_a=0.251, k1_b=0.249)
    values = image_compare.corner_parameters(split, FIGURES, record)
    assert (values["k1_a"], values["k1_b"]) == (0.251, 0.249)

    floor = image_compare.floor_parameters(values)
    assert floor["k1_a"] == floor["k1_b"] == pytest.approx(0.25)
    assert floor["skew_s"] == 0.0 and floor["noise_v"] == 0.0
    assert "coupling_ab" not in floor
    assert floor["leak1"] == 0.9989


def test_nominal_offset_matches_the_model_trip_points():
    offset = image_compare.nominal_offset_v(FIGURES)
    hysteresis = FIGURES["comparator_hysteresis_mv"] * 1e-3
    # the model trips at 0.5 hysteresis - offset after a negative decision
    assert 0.5 * hysteresis - offset == pytest.approx(1.0e-3)
    assert -0.5 * hysteresis - offset == pytest.approx(0.6e-3)


def test_verdicts():
    assert image_compare.verdict(-65.0, -80.0, -67.0).startswith("agree")
    assert image_compare.verdict(-65.0, -80.0, -69.0) == "differ by -4.0 dB"
    assert image_compare.verdict(-65.0, -80.0, -61.0) == "differ by +4.0 dB"
    assert image_compare.verdict(-65.0, -74.0, -65.0).startswith("not judged")


def write_run(runs, corner, record):
    folder = runs / corner / "spec" / image_compare.BENCH / corner
    folder.mkdir(parents=True)
    path = folder / image_post.RECORD
    path.write_text(json.dumps(record))
    return path


def write_sweep(sweep, corner):
    (sweep / corner).mkdir(parents=True)
    (sweep / corner / "model_plusargs.json").write_text(json.dumps(plusargs()))
    (sweep / corner / "block_figures.json").write_text(json.dumps(FIGURES))


@pytest.fixture(scope="module")
def good_record(vvp, tmp_path_factory):
    _, _, record = model_record(vvp, tmp_path_factory.mktemp("record"), 63, RELEASE_S)
    return dict(record, cpu_s=1990.0, iterations=2160000, corner="tt", date="2026-12-21")


def test_compare_writes_every_corner_and_fails_a_missing_one(good_record, tmp_path):
    runs, sweep, doc = tmp_path / "image", tmp_path / "sweep", tmp_path / "doc.md"
    write_run(runs, "tt", good_record)
    write_sweep(sweep, "tt")
    write_sweep(sweep, "ss_cold")
    code = image_compare.main(["--runs", str(runs), "--sweep", str(sweep), "--corners",
                               "tt ss_cold", "--doc", str(doc), "--command", "make image-compare"])
    assert code == 1
    text = doc.read_text()
    assert "| tt | 2048 |" in text and "| tt | 1024 |" in text
    assert "Corners without a result: ss_cold" in text
    assert "2,160,000" in text

    code = image_compare.main(["--runs", str(runs), "--sweep", str(sweep), "--corners", "tt",
                               "--doc", str(doc)])
    assert code == 0


def test_compare_model_matches_its_own_record(good_record, vvp, tmp_path):
    # the record is the model's own, with k1 split 1.2%, so the model with that split,
    # no offset and no skew reads the same image exactly
    figures = dict(FIGURES, comparator_offset_nominal_mv=0.2, comparator_hysteresis_mv=0.4)
    record = dict(good_record, full_scale_v=0.8, spacing_s=0.0)
    split = dict(model_run.NOMINAL, k1_a=0.2515, k1_b=0.2485)
    rows, _ = image_compare.compare_corner(vvp, record, split, figures, tmp_path)
    whole = rows[0]
    assert whole["model"] == pytest.approx(whole["transistors"], abs=1e-9)
    assert whole["floor"] < whole["transistors"] - 10


@pytest.mark.parametrize("damage", ["missing", "truncated", "short", "garbled_bit", "no_phase",
                                    "other_path"])
def test_a_damaged_run_folder_fails(good_record, tmp_path, damage):
    runs = tmp_path / "image"
    record = dict(good_record)
    if damage == "missing":
        (runs / "tt").mkdir(parents=True)
    else:
        if damage == "short":
            record["decisions"] = record["decisions"][:2000]
        if damage == "garbled_bit":
            record["decisions"] = record["decisions"][:-1] + [0]
        if damage == "no_phase":
            del record["first_phase"]
        if damage == "other_path":
            record["first_path"] = "a"
        path = write_run(runs, "tt", record)
        if damage == "truncated":
            path.write_text(path.read_text()[:5000])
    with pytest.raises(image_compare.CompareError):
        image_compare.load_record(runs, "tt")
