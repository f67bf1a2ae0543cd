#!/usr/bin/env python3
"""Writes tests/cases/model_reference.json, a record of the real-number model:
python3 tests/model_reference.py [VVP].

The committed record was written from the model as it stood at commit 2d05f60, before
res1's coupling terms, compiled to VVP. With those terms at their defaults the model must
reproduce it decision for decision."""

import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import run as model_run  # noqa: E402

REFERENCE = ROOT / "tests" / "cases" / "model_reference.json"
PHASES = 3000
# every plusarg that the model had before res1's coupling terms, none at its default
PARAMETERS = {
    "vfs_v": 0.8, "k1_a": 0.2475, "k1_b": 0.2485, "c1_a": 0.601, "c1_b": 0.598, "a2_a": 0.401,
    "a2_b": 0.399, "leak1": 0.9966, "leak2": 0.994, "settle1": 3e-4, "settle2": 2e-4, "noise_v": 8e-4,
    "seed": 5, "offset_v": 5.6e-3, "hysteresis_v": 1e-4, "skew_s": 12e-12, "clip_v": 0.9,
    "amp_v": 0.45, "freq_hz": model_run.F_TEST, "phase_rad": 0.3,
}


def record(vvp, parameters=PARAMETERS):
    """The decisions as a string of 0 and 1, and the peaks line."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "reference.txt"
        model_run.run(vvp, parameters, PHASES, out)
        lines = out.read_text().splitlines()
    return "".join(line.split()[1] for line in lines[:-1]), lines[-1]


def main(argv):
    with tempfile.TemporaryDirectory() as folder:
        vvp = argv[1] if len(argv) > 1 else model_run.compile_model(folder)
        bits, peaks = record(vvp)
    REFERENCE.write_text(json.dumps({"made_by": "tests/model_reference.py", "phases": PHASES,
                                     "parameters": PARAMETERS, "decisions": bits, "peaks": peaks},
                                    indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
