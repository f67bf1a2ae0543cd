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


def tone_fit(samples, frequency, rate):
    """Least-squares fit of offset + cos + sin at a known frequency.

    Returns (amplitude, phase, residual)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4:
        raise ValueError("need a one-dimensional record of at least 4 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite value")
    time = np.arange(len(samples)) / rate
    basis = np.column_stack([
        np.ones_like(time),
        np.cos(2 * np.pi * frequency * time),
        np.sin(2 * np.pi * frequency * time),
    ])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(coefficients[1], coefficients[2])
    phase = math.atan2(-coefficients[2], coefficients[1])
    residual = samples - basis @ coefficients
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

    The tone is removed by the least-squares fit before windowing, so the
    window's own leakage never reaches the band. The signal power comes from
    the fit and the noise from the windowed residual. The band stays on the
    carrier's nominal 5 MHz when the test tone sits a few bins off it."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) != NFFT:
        raise ValueError(f"need {NFFT} samples, got {len(bits)}")
    amplitude, _, residual = tone_fit(bits, frequency, rate)
    window = np.kaiser(NFFT, beta)
    spectrum = np.fft.rfft(residual * window)
    # one-sided power per bin, scaled so a white residual sums to its variance
    power = 2 * np.abs(spectrum) ** 2 / (NFFT * np.sum(window ** 2))
    power[0] /= 2
    freqs = np.fft.rfftfreq(NFFT, 1 / rate)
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


def image_dbc(bits, frequency, image_frequency, rate=FS, lobe_bins=4):
    """A spur at a known frequency against the fitted tone.

    The tone is fitted and removed, and the spur's power is summed over its
    main lobe in the Kaiser-windowed residual. A fit at the spur frequency on
    the raw residual would pick up the shaped noise far from the band through
    the rectangular window's sidelobes (about -60 dBc here)."""
    bits = np.asarray(bits, dtype=float)
    amplitude, _, residual = tone_fit(bits, frequency, rate)
    if amplitude <= 0:
        raise ValueError("no tone in the record")
    freqs, power = windowed_power(residual, rate)
    step = rate / NFFT
    lobe = np.abs(freqs - image_frequency) <= lobe_bins * step
    if abs(image_frequency - frequency) <= 2 * lobe_bins * step:
        raise ValueError("the spur's lobe overlaps the tone's")
    spur = float(np.sum(power[lobe]))
    if spur <= 0:
        raise ValueError("no power at the spur frequency")
    return 10 * math.log10(spur / (amplitude ** 2 / 2))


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
