#!/usr/bin/env python3
"""Reads the image_transistors bench's waveforms, prints the tone and the image, and
keeps the record that the model comparison runs on."""

import datetime
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.modulator_post import (FULL_SCALE_V, WaveformError, column,  # noqa: E402
                                    cpu_seconds, decisions, differential, iterations,
                                    model_carrier, read_waves, sampling_skew)
from measure.spectrum import FS, image_dbc, tone_error_db, tone_fit  # noqa: E402

COUNT = 2048
TONE_BIN = 514
F_TONE = TONE_BIN * FS / COUNT
F_IMAGE = FS / 2 - F_TONE
WAVES = "image_wave.txt"
RECORD = "image_record.json"


def images(bits):
    """Image of the whole record and of its first half, in dBc."""
    half = len(bits) // 2
    return (image_dbc(bits, F_TONE, F_IMAGE, count=len(bits)),
            image_dbc(bits[:half], F_TONE, F_IMAGE, count=half))


def delivering_path(waves, instant, before_s=10e-9):
    """The path that delivered in the phase that ends at a strobe: A in P1, B in P2."""
    time = column(waves, "time")
    supply = float(np.max(column(waves, "v(xdut.strobe)")))
    p1a = np.interp(instant - before_s, time, column(waves, "v(xdut.p1a)")) > supply / 2
    p2a = np.interp(instant - before_s, time, column(waves, "v(xdut.p2a)")) > supply / 2
    if p1a == p2a:
        raise WaveformError("P1A and P2A are both high or both low before the first kept strobe")
    return "a" if p1a else "b"


def measure(waves, count=COUNT):
    """Everything the comparison needs from one run's waveforms."""
    instants, bits = decisions(waves, count)
    time = column(waves, "time")
    supply = float(np.max(column(waves, "v(xdut.strobe)")))

    vin = differential(waves, "v(inp)", "v(inn)", instants)
    input_amplitude, _, _ = tone_fit(vin, F_TONE, FS)
    inside = (time >= instants[0]) & (time <= instants[-1])
    full_scale = float(np.mean(column(waves, "v(vrefp)")[inside]
                               - column(waves, "v(vrefn)")[inside]))
    spacing = sampling_skew(waves, supply, instants[0], instants[-1])
    first_phase, amplitude, phase = model_carrier(waves, instants, F_TONE)

    image, image_half = images(bits)
    return {
        "count": count,
        "tone_hz": F_TONE,
        "image_hz": F_IMAGE,
        "decisions": [int(bit) for bit in bits],
        "first_strobe_s": float(instants[0]),
        "input_pk_v": float(input_amplitude),
        "tone_err_db": tone_error_db(bits, input_amplitude / FULL_SCALE_V, F_TONE),
        "full_scale_v": full_scale,
        "spacing_s": spacing,
        "first_phase": first_phase,
        "first_path": delivering_path(waves, instants[0]),
        "carrier_amplitude_v": float(amplitude),
        "carrier_phase_rad": float(phase),
        "image_dbc": image,
        "image_half_dbc": image_half,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure(read_waves(folder / WAVES))

    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    record["cpu_s"] = cpu_seconds(text)
    record["iterations"] = iterations(text)
    record["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    record["date"] = datetime.date.today().isoformat()

    half = record["count"] // 2
    print(f"samples = {record['count']}")
    print(f"input_pk_v = {record['input_pk_v']:.5f}")
    print(f"tone_err_db = {record['tone_err_db']:.4f}")
    print(f"image_dbc = {record['image_dbc']:.2f}")
    print(f"image_first_{half}_dbc = {record['image_half_dbc']:.2f}")
    print(f"vfs_v = {record['full_scale_v']:.5f}")
    print(f"spacing_err_ps = {record['spacing_s'] * 1e12:.2f}")
    print(f"first_phase = {record['first_phase']}")
    if record["cpu_s"] is not None:
        print(f"cpu_s = {record['cpu_s']:.1f}")
    if record["iterations"] is not None:
        print(f"iterations = {record['iterations']}")

    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
