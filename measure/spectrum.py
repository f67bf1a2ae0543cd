"""Tone fit, SNDR and bitstream reading for the modulator's output."""

import math

import numpy as np

FS = 20e6
F_CARRIER = 5e6
BANDWIDTH = 100e3
NFFT = 8192
KAISER_BETA = 7.0


class BitstreamError(ValueError):
    pass


def read_bitstream(path, count):
    """Read one decision a line (0/1 or -1/+1) and return them as +-1."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text in ("1", "+1"):
                values.append(1.0)
            elif text in ("0", "-1"):
                values.append(-1.0)
            else:
                raise BitstreamError(f"{path}:{number}: not a decision: {text!r}")
    if len(values) != count:
        raise BitstreamError(f"{path}: {len(values)} decisions, expected {count}")
    return np.array(values)


def fit_tones(samples, frequencies, rate, beta=KAISER_BETA):
    """Least-squares fit of an offset and a sine at each known frequency, weighted
    by a Kaiser window of the record's length (beta None leaves it unweighted).

    The window multiplies both the basis and the samples, so the loop's large
    out-of-band noise can't leak into the fit through the record's two ends.
    Returns one (amplitude, phase) a frequency and the unweighted residual."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4:
        raise ValueError("need a one-dimensional record of at least 4 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite value")
    count = len(samples)
    frequencies = [float(f) for f in frequencies]
    if not frequencies:
        raise ValueError("no frequency to fit")
    # two sines closer than one bin can't be told apart in one record
    for index, first in enumerate(frequencies):
        if not 0 < first < rate / 2:
            raise ValueError(f"{first:g} Hz is not between 0 and half the rate")
        for second in frequencies[index + 1:]:
            if abs(first - second) * count / rate < 1.0:
                raise ValueError("two fitted frequencies lie within one bin of each other")
    time = np.arange(count) / rate
    columns = [np.ones(count)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    basis = np.column_stack(columns)
    weight = np.ones(count) if beta is None else np.kaiser(count, beta)
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], samples * weight, rcond=None)
    tones = []
    for index in range(len(frequencies)):
        cosine, sine = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        tones.append((math.hypot(cosine, sine), math.atan2(-sine, cosine)))
    return tones, samples - basis @ coefficients


def tone_fit(samples, frequency, rate, beta=KAISER_BETA):
    """Weighted fit of offset + cos + sin at one known frequency.

    Returns (amplitude, phase, residual)."""
    tones, residual = fit_tones(samples, [frequency], rate, beta)
    amplitude, phase = tones[0]
    return amplitude, phase, residual


def tone_error_db(bits, input_amplitude_fs, frequency=F_CARRIER, rate=FS):
    """Fitted carrier of a +-1 bitstream against the input, both in full-scale units."""
    if input_amplitude_fs <= 0:
        raise ValueError("input amplitude must be positive")
    amplitude, _, _ = tone_fit(bits, frequency, rate)
    if amplitude <= 0:
        raise ValueError("no carrier in the bitstream")
    return 20 * math.log10(amplitude / input_amplitude_fs)


def sndr_db(bits, frequency=F_CARRIER, rate=FS, bandwidth=BANDWIDTH, beta=KAISER_BETA,
            centre=F_CARRIER):
    """SNDR of a known tone in the band centre +- bandwidth/2.

    The tone is removed by the weighted fit before windowing, so the window's
    own leakage never reaches the band. The signal power comes from the fit and
    the noise from the windowed residual. The band stays on the carrier's
    nominal 5 MHz when the test tone sits a few bins off it."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) != NFFT:
        raise ValueError(f"need {NFFT} samples, got {len(bits)}")
    amplitude, _, residual = tone_fit(bits, frequency, rate, beta)
    freqs, power = windowed_power(residual, rate, beta)
    in_band = np.abs(freqs - centre) <= bandwidth / 2
    noise = float(np.sum(power[in_band]))
    signal = amplitude ** 2 / 2
    if noise <= 0:
        raise ValueError("no noise in band")
    return 10 * math.log10(signal / noise)


def windowed_power(residual, rate=FS, beta=KAISER_BETA):
    """One-sided power per bin of a Kaiser-windowed record, scaled so that a
    white record sums to its variance and a tone's main lobe to its power."""
    residual = np.asarray(residual, dtype=float)
    if len(residual) != NFFT:
        raise ValueError(f"need {NFFT} samples, got {len(residual)}")
    window = np.kaiser(NFFT, beta)
    spectrum = np.fft.rfft(residual * window)
    power = 2 * np.abs(spectrum) ** 2 / (NFFT * np.sum(window ** 2))
    power[0] /= 2
    return np.fft.rfftfreq(NFFT, 1 / rate), power


def image_dbc(bits, frequency, image_frequency, rate=FS, count=NFFT):
    """A spur at a known frequency against the tone, both from one weighted fit
    of the offset, the tone and the spur. The record must be count long."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) != count:
        raise ValueError(f"need {count} samples, got {len(bits)}")
    tones, _ = fit_tones(bits, [frequency, image_frequency], rate)
    (amplitude, _), (spur, _) = tones
    if amplitude <= 0:
        raise ValueError("no tone in the record")
    if spur <= 0:
        raise ValueError("no power at the spur frequency")
    return 20 * math.log10(spur / amplitude)


def worst(values, sense):
    """The worst of several figures: 'min' where larger is better, 'max' where smaller is."""
    values = list(values)
    if not values:
        raise ValueError("no figures to choose from")
    if any(not math.isfinite(v) for v in values):
        raise ValueError("a figure is not finite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ValueError(f"unknown sense {sense!r}")
