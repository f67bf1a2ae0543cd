#!/usr/bin/env python3
"""How far the parameters that the modulator's agreement run leaves nominal move its tone.

    python3 model/sensitivity.py RUNS OUT.md

The agreement run gives the model the capacitor ratios, reference levels and
sampling skew of the transistor run, and leaves the resonators' leak, the
noise, the comparator's offset and hysteresis and res1's coupling terms from
its transfer run nominal. This runs the -6 dBFS
5 MHz carrier on the model with each of those at every corner's block figure
(RUNS/CORNER/model_plusargs.json from the model bench) and prints the change of
the 5 MHz component. Long records (8192 decisions, eight carrier phases) are
used, because a 256-decision fit moves in steps of about 0.2 dB."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.spectrum import F_CARRIER, FS, tone_fit  # noqa: E402
from model import run as model_run  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PHASES = tuple(np.linspace(0, math.pi, 8, endpoint=False))
AMPLITUDE_DBFS = -6.0
LIMIT_DB = 0.05
NOMINAL_NAMES = {
    "leak": ("leak1", "leak2"),
    "noise": ("noise_v",),
    "comparator": ("offset_v", "hysteresis_v"),
    "coupling": tuple(f"{name}_{path}" for name in model_run.COUPLING for path in "ab") + ("drift_pole1",),
}


def tone_db(vvp, parameters, folder):
    """Mean 5 MHz component over the carrier phases, in dB of the input."""
    values = []
    for index, phase in enumerate(PHASES):
        run_values = dict(parameters, phase_rad=float(phase))
        _, bits, _, _ = model_run.settled_record(vvp, run_values, AMPLITUDE_DBFS, F_CARRIER,
                                                folder, f"sens_{index}")
        amplitude, _, _ = tone_fit(bits, F_CARRIER, FS)
        values.append(20 * math.log10(amplitude / 10 ** (AMPLITUDE_DBFS / 20)))
    return float(np.mean(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    work = Path(args.runs) / "sensitivity"
    vvp = model_run.compile_model(work / "icarus")

    rows = []
    worst = 0.0
    for corner in CORNERS:
        path = Path(args.runs) / corner / "model_plusargs.json"
        if not path.exists():
            raise SystemExit(f"sensitivity: no {path}")
        measured = json.loads(path.read_text())
        missing = [name for names in NOMINAL_NAMES.values() for name in names if name not in measured]
        if missing:
            raise SystemExit(f"sensitivity: {path} has no {missing[0]}; rerun the model bench")
        base = model_run.matched(dict(model_run.NOMINAL, k1_a=measured["k1_a"],
                                      k1_b=measured["k1_b"]))
        reference = tone_db(vvp, base, work)
        changes = {}
        for group, names in NOMINAL_NAMES.items():
            changed = dict(base, **{name: measured[name] for name in names})
            changes[group] = tone_db(vvp, changed, work) - reference
        together = dict(base, **{n: measured[n] for names in NOMINAL_NAMES.values()
                                 for n in names})
        changes["all"] = tone_db(vvp, together, work) - reference
        worst = max(worst, max(abs(v) for v in changes.values()))
        rows.append((corner, reference, changes))
        print(corner, f"{reference:.4f}", {k: round(v, 4) for k, v in changes.items()})

    lines = ["# Tone sensitivity to the parameters left nominal in the agreement run", "",
             "Made by `make model-sensitivity`: the -6 dBFS 5 MHz carrier on the real-number "
             "model, 8192 decisions a run, mean over eight carrier phases, with the corner's "
             "k1 and each group of parameters taken from that corner's model bench run.", "",
             "| corner | tone, nominal (dB) | leak (dB) | noise (dB) | comparator (dB) | "
             "res1 coupling (dB) | all four (dB) |", "|---|---|---|---|---|---|---|"]
    for corner, reference, changes in rows:
        lines.append(f"| {corner} | {reference:.4f} | {changes['leak']:+.4f} | "
                     f"{changes['noise']:+.4f} | {changes['comparator']:+.4f} | "
                     f"{changes['coupling']:+.4f} | {changes['all']:+.4f} |")
    verdict = "within" if worst < LIMIT_DB else "NOT within"
    over = sorted({group for _, _, changes in rows for group, value in changes.items()
                   if group != "all" and abs(value) >= LIMIT_DB})
    lines += ["", f"The largest change is {worst:.4f} dB, {verdict} the {LIMIT_DB} dB that "
              "the agreement run allows for parameters left nominal."]
    if over:
        lines.append("Over the limit: " + ", ".join(over) + ". These can't be left nominal in "
                     "the agreement run.")
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0 if worst < LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
