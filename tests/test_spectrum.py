import math

import numpy as np
import pytest

from measure.spectrum import (BANDWIDTH, FS, NFFT, BitstreamError, fit_tones, image_dbc,
                              read_bitstream, sndr_db, tone_error_db, tone_fit, worst)

CARRIER = (NFFT // 4 + 11) * FS / NFFT


def tone(amplitude, count, frequency=CARRIER, phase=0.4):
    n = np.arange(count)
    return amplitude * np.cos(2 * np.pi * frequency * n / FS + phase)


def noise_bins(count, low, high, exclude):
    return [b for b in range(math.ceil(low * count / FS), math.floor(high * count / FS) + 1)
            if b != exclude]


def noise_for_sndr(amplitude, sndr, count, seed):
    # in-band noise as equal tones on every bin within 40 kHz of 5 MHz (random
    # phases), so its band power is known exactly
    in_band = (amplitude ** 2 / 2) / 10 ** (sndr / 10)
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    bins = noise_bins(count, 5e6 - 40e3, 5e6 + 40e3, round(CARRIER * count / FS))
    each = math.sqrt(2 * in_band / len(bins))
    noise = np.zeros(count)
    for b in bins:
        noise += each * np.cos(2 * np.pi * b * n / count + rng.uniform(0, 2 * np.pi))
    return noise


def shaped_noise(amplitude, sndr, count, seed):
    """Noise that rises as (f - 5 MHz)^2 up to 45 kHz off, with a 20 dB shelf
    from 55 to 75 kHz above 5 MHz. Returns the noise; its power within
    5 MHz +- 50 kHz gives the SNDR asked for."""
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    carrier_bin = round(CARRIER * count / FS)
    centre = 5e6 * count / FS
    inside = noise_bins(count, 5e6 - 45e3, 5e6 + 45e3, carrier_bin)
    weights = np.array([1.0 + ((b - centre) * FS / count / 10e3) ** 2 for b in inside])
    in_band = (amplitude ** 2 / 2) / 10 ** (sndr / 10)
    powers = in_band * weights / weights.sum()
    shelf = noise_bins(count, 5e6 + 55e3, 5e6 + 75e3, carrier_bin)
    noise = np.zeros(count)
    for b, power in zip(inside + shelf, list(powers) + [100 * powers.max()] * len(shelf)):
        noise += math.sqrt(2 * power) * np.cos(2 * np.pi * b * n / count
                                                + rng.uniform(0, 2 * np.pi))
    return noise


def test_fit_recovers_amplitude_and_phase():
    amplitude, phase, residual = tone_fit(tone(0.37, 256, 5e6, 0.4) + 0.01, 5e6, FS)
    assert amplitude == pytest.approx(0.37, abs=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


def test_tone_error_reads_zero_for_the_input():
    assert tone_error_db(tone(0.5, 256, 5e6), 0.5) == pytest.approx(0.0, abs=1e-6)


def test_tone_error_catches_a_factor_of_two():
    assert tone_error_db(tone(0.5, 256, 5e6), 0.25) == pytest.approx(6.02, abs=0.01)
    assert tone_error_db(tone(0.25, 256, 5e6), 0.5) == pytest.approx(-6.02, abs=0.01)


def test_tone_error_of_a_bitstream_from_the_loop():
    # a coarse +-1 stream still carries the input's carrier
    from model.loop import schedule, simulate
    n = np.arange(256 + 512)
    x = 0.5 * np.sin(2 * np.pi * n / 4 + 0.2)
    v, _, _ = simulate(schedule(0.25, 0.6, 0.4), x)
    assert abs(tone_error_db(v[512:], 0.5)) < 1.0
    assert abs(tone_error_db(v[512:], 1.0)) > 5.0


def test_known_sndr():
    signal = tone(0.5, NFFT) + noise_for_sndr(0.5, 75.0, NFFT, seed=3)
    assert sndr_db(signal, frequency=CARRIER) == pytest.approx(75.0, abs=0.5)


def test_doubled_noise_reads_3_db_lower():
    base = noise_for_sndr(0.5, 75.0, NFFT, seed=3)
    signal = tone(0.5, NFFT) + math.sqrt(2) * base
    assert sndr_db(signal, frequency=CARRIER) == pytest.approx(72.0, abs=0.5)


def test_tone_leakage_does_not_reach_the_band():
    # a clean tone far above the window's leakage floor still reads its own noise
    signal = tone(0.7, NFFT) + noise_for_sndr(0.7, 90.0, NFFT, seed=5)
    assert sndr_db(signal, frequency=CARRIER) == pytest.approx(90.0, abs=0.7)


def test_band_stays_on_5_mhz_for_an_off_centre_tone():
    # the tone sits 11 bins (27 kHz) above 5 MHz; a band centred on the tone
    # would take in the shelf above 5.05 MHz and read far lower
    signal = tone(0.5, NFFT) + shaped_noise(0.5, 78.0, NFFT, seed=7)
    assert sndr_db(signal, frequency=CARRIER) == pytest.approx(78.0, abs=0.5)
    on_tone = sndr_db(signal, frequency=CARRIER, centre=CARRIER)
    assert on_tone < 70.0


def test_shaped_noise_doubled_reads_3_db_lower():
    signal = tone(0.5, NFFT) + math.sqrt(2) * shaped_noise(0.5, 78.0, NFFT, seed=7)
    assert sndr_db(signal, frequency=CARRIER) == pytest.approx(75.0, abs=0.5)


def test_sndr_needs_the_whole_record():
    with pytest.raises(ValueError):
        sndr_db(tone(0.5, NFFT - 1), frequency=CARRIER)


def test_bitstream_reads_both_codings(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n+1\n-1\n")
    assert list(read_bitstream(path, 4)) == [1, -1, 1, -1]


def test_truncated_bitstream_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n" * 100)
    with pytest.raises(BitstreamError):
        read_bitstream(path, 256)


def test_garbled_bitstream_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0.5\n1\n")
    with pytest.raises(BitstreamError):
        read_bitstream(path, 4)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(OSError):
        read_bitstream(tmp_path / "none.txt", 4)


@pytest.mark.parametrize("values", [(55.2, 61.0), (61.0, 55.2)])
def test_worst_margin_is_the_smaller_in_either_order(values):
    assert worst(values, "min") == 55.2


@pytest.mark.parametrize("values", [(3.1, 4.4), (4.4, 3.1)])
def test_worst_delay_is_the_larger_in_either_order(values):
    assert worst(values, "max") == 4.4


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        worst([], "min")
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], "min")


IMAGE = FS / 2 - CARRIER


def strong_far_noise(count, seed):
    """Large noise far from the band, as a bandpass loop shapes it toward DC and fs/2."""
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    noise = np.zeros(count)
    for b in list(range(1, 400)) + list(range(count // 2 - 400, count // 2)):
        noise += 0.02 * np.cos(2 * np.pi * b * n / count + rng.uniform(0, 2 * np.pi))
    return noise


@pytest.mark.parametrize("spur_dbc", [-60.0, -70.0, -80.0])
def test_known_image(spur_dbc):
    record = (tone(0.5, NFFT) + tone(0.5 * 10 ** (spur_dbc / 20), NFFT, IMAGE, 1.1)
              + strong_far_noise(NFFT, 3))
    assert image_dbc(record, CARRIER, IMAGE) == pytest.approx(spur_dbc, abs=0.3)


def test_image_doubled_reads_6_db_higher():
    base = tone(0.5, NFFT) + strong_far_noise(NFFT, 4)
    once = image_dbc(base + tone(0.5e-3, NFFT, IMAGE), CARRIER, IMAGE)
    twice = image_dbc(base + tone(1e-3, NFFT, IMAGE), CARRIER, IMAGE)
    assert twice - once == pytest.approx(6.02, abs=0.1)


def test_image_at_the_mirrored_frequency_only():
    # a spur on the wrong side of 5 MHz (the tone's mirror about 5 MHz plus two bins) is not the image
    record = tone(0.5, NFFT) + tone(0.5e-3, NFFT, IMAGE + 20 * FS / NFFT)
    record = record + strong_far_noise(NFFT, 5) * 0.01
    assert image_dbc(record, CARRIER, IMAGE) < -90


# The joint weighted fit separates a spur two bins from the tone, which the transistor
# image run needs (tone at bin 257 and image at bin 255 of 1024), so this older case no
# longer raises. It stays in as a listed miss (signoff/pending).
@pytest.mark.xfail(strict=True, reason="the joint fit resolves a spur two bins from the tone")
def test_image_refuses_a_spur_on_the_tone():
    with pytest.raises(ValueError):
        image_dbc(tone(0.5, NFFT), CARRIER, CARRIER + 2 * FS / NFFT)


def test_image_refuses_a_spur_within_one_bin_of_the_tone():
    with pytest.raises(ValueError):
        image_dbc(tone(0.5, NFFT), CARRIER, CARRIER + 0.5 * FS / NFFT)


@pytest.mark.parametrize("spur_dbc", [-60.0, -75.0])
def test_image_two_bins_from_the_tone_in_a_short_record(spur_dbc):
    # the transistor image run: 1024 decisions, tone at bin 257, image at bin 255
    count = 1024
    carrier, image = 257 * FS / count, 255 * FS / count
    record = (tone(0.5, count, carrier) + tone(0.5 * 10 ** (spur_dbc / 20), count, image, 2.0)
              + strong_far_noise(count, 6)[:count] * 0.0)
    n = np.arange(count)
    rng = np.random.default_rng(8)
    for b in list(range(3, 60)) + list(range(count // 2 - 60, count // 2 - 3)):
        record = record + 0.03 * np.cos(2 * np.pi * b * n / count + rng.uniform(0, 2 * np.pi))
    assert image_dbc(record, carrier, image, count=count) == pytest.approx(spur_dbc, abs=0.3)


def test_image_of_a_short_record_needs_its_length():
    with pytest.raises(ValueError):
        image_dbc(tone(0.5, 1000), 257 * FS / 1024, 255 * FS / 1024, count=1024)


def test_joint_fit_keeps_both_amplitudes():
    record = tone(0.5, NFFT) + tone(0.01, NFFT, IMAGE, 0.7)
    tones, residual = fit_tones(record, [CARRIER, IMAGE], FS)
    assert tones[0][0] == pytest.approx(0.5, rel=1e-9)
    assert tones[1][0] == pytest.approx(0.01, rel=1e-9)
    assert tones[1][1] == pytest.approx(0.7, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


# the weighted fit

def flip(record, index):
    """A one-bit record's decision at index turned over: the sample moves by 2."""
    changed = np.array(record, dtype=float)
    changed[index] -= 2.0 if changed[index] >= 0 else -2.0
    return changed


def loop_record(phase, thermal_dbfs=None):
    from model.loop import schedule, simulate
    n = np.arange(NFFT + 512)
    x = 10 ** (-6 / 20) * np.sin(2 * np.pi * CARRIER * n / FS + phase)
    v, _, _ = simulate(schedule(0.25, 0.6, 0.4), x, thermal_dbfs)
    return v[512:]


def test_loop_model_start_phases_with_noise_read_alike():
    values = [sndr_db(loop_record(k * math.pi / 8, -87.0), frequency=CARRIER) for k in range(16)]
    median = float(np.median(values))
    assert max(abs(v - median) for v in values) <= 3.0
    assert median > 72


# Without noise the one-bit loop's own in-band noise differs by up to 7 dB from one start
# phase to another, also away from the tone's bins and in later records of the same run,
# so two of the sixteen phases fall outside 3 dB of the median (82.7 against 79.0 dB).
# It stays in as a listed miss (signoff/pending).
@pytest.mark.xfail(strict=True, reason="the noiseless loop's own noise varies over start phases")
def test_loop_model_start_phases_without_noise_read_alike():
    values = [sndr_db(loop_record(k * math.pi / 8), frequency=CARRIER) for k in range(16)]
    median = float(np.median(values))
    assert max(abs(v - median) for v in values) <= 3.0


def test_no_start_phase_of_the_noiseless_loop_reads_low():
    # the unweighted fit read 60.1 to 60.3 dB at four of these phases
    values = [sndr_db(loop_record(k * math.pi / 8), frequency=CARRIER) for k in range(16)]
    assert min(values) > 75


def test_an_unweighted_fit_loses_the_record_ends():
    record = loop_record(2 * math.pi / 8)
    amplitude, _, residual = tone_fit(record, CARRIER, FS, beta=None)
    from measure.spectrum import windowed_power
    freqs, power = windowed_power(residual)
    band = np.abs(freqs - 5e6) <= BANDWIDTH / 2
    unweighted = 10 * math.log10(amplitude ** 2 / 2 / np.sum(power[band]))
    assert unweighted < 65
    assert sndr_db(record, frequency=CARRIER) > 75


def known_bitlike_record(sndr, seed):
    """Tone at -6 dBFS, in-band noise of known power and the loop's large far noise.

    The in-band noise is a tone every five bins, rising away from 5 MHz, so that no two
    share the Kaiser main lobe and their windowed powers add."""
    rng = np.random.default_rng(seed)
    n = np.arange(NFFT)
    carrier_bin = round(CARRIER * NFFT / FS)
    centre = NFFT // 4
    bins = [b for b in range(centre - 15, centre + 16, 5) if abs(b - carrier_bin) >= 5]
    weights = np.array([1.0 + ((b - centre) / 4.0) ** 2 for b in bins])
    powers = (0.5 ** 2 / 2) / 10 ** (sndr / 10) * weights / weights.sum()
    noise = sum(math.sqrt(2 * power) * np.cos(2 * np.pi * b * n / NFFT + rng.uniform(0, 2 * np.pi))
                for b, power in zip(bins, powers))
    return tone(0.5, NFFT) + noise + 2 * strong_far_noise(NFFT, seed + 1)


@pytest.mark.parametrize("index", [0, -1])
def test_known_sndr_survives_a_flipped_end_bit(index):
    record = known_bitlike_record(72.0, 11)
    assert sndr_db(record, frequency=CARRIER) == pytest.approx(72.0, abs=0.5)
    assert sndr_db(flip(record, index), frequency=CARRIER) == pytest.approx(72.0, abs=0.5)


def test_an_unweighted_fit_does_not_survive_a_flipped_end_bit():
    # the same case through a rectangular window moves by 4/N of full scale
    record = flip(known_bitlike_record(72.0, 11), 0)
    amplitude, _, residual = tone_fit(record, CARRIER, FS, beta=None)
    from measure.spectrum import windowed_power
    freqs, power = windowed_power(residual)
    band = np.abs(freqs - 5e6) <= BANDWIDTH / 2
    assert 10 * math.log10(amplitude ** 2 / 2 / np.sum(power[band])) < 70


def test_weighted_fit_of_a_short_record_recovers_a_tone():
    amplitude, phase, _ = tone_fit(tone(0.37, 256, 5e6, 0.4), 5e6, FS)
    assert amplitude == pytest.approx(0.37, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)


def test_image_needs_the_whole_record():
    with pytest.raises(ValueError):
        image_dbc(tone(0.5, NFFT - 1), CARRIER, IMAGE)


def test_fit_phase_turns_with_a_swapped_sign():
    _, phase, _ = tone_fit(tone(0.5, 256), CARRIER, FS)
    _, swapped, _ = tone_fit(-tone(0.5, 256), CARRIER, FS)
    assert abs(math.remainder(swapped - phase - math.pi, 2 * math.pi)) < 1e-9
