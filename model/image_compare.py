#!/usr/bin/env python3
"""The real-number model's image on the same records as the image_transistors runs."""

import argparse
import datetime
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import image_post  # noqa: E402
from model import agree  # noqa: E402
from model import run as model_run  # noqa: E402

BENCH = "image_transistors"
AGREE_DB = 3.0
FLOOR_MARGIN_DB = 10.0
RECORD_KEYS = ("count", "tone_hz", "image_hz", "decisions", "first_phase", "first_path",
               "carrier_amplitude_v", "carrier_phase_rad", "input_pk_v", "full_scale_v", "spacing_s", "image_dbc",
               "image_half_dbc", "cpu_s", "iterations", "date")


class CompareError(RuntimeError):
    pass


def record_path(runs, corner):
    return Path(runs) / corner / "spec" / BENCH / corner / image_post.RECORD


def load_record(runs, corner):
    """One corner's transistor record, checked whole."""
    path = record_path(runs, corner)
    if not path.exists():
        raise CompareError(f"{corner}: no {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{corner}: {path} is not readable: {error}")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise CompareError(f"{corner}: {path} lacks {', '.join(missing)}")
    if record["count"] != image_post.COUNT:
        raise CompareError(f"{corner}: {record['count']} decisions recorded, {image_post.COUNT} needed")
    bits = np.asarray(record["decisions"], dtype=float)
    if bits.shape != (record["count"],) or not np.all(np.abs(bits) == 1):
        raise CompareError(f"{corner}: the decisions are not {record['count']} values of +-1")
    if record["tone_hz"] != image_post.F_TONE or record["image_hz"] != image_post.F_IMAGE:
        raise CompareError(f"{corner}: tone or image frequency differs from the bench's")
    for key in ("carrier_amplitude_v", "carrier_phase_rad", "full_scale_v", "spacing_s"):
        if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
            raise CompareError(f"{corner}: {key} is not a number")
    if not 0 < record["carrier_amplitude_v"] < record["full_scale_v"]:
        raise CompareError(f"{corner}: carrier of {record['carrier_amplitude_v']} V is out of range")
    # the model's first active phase after RST is path A's, as the transistors' P1
    model_path = "ab"[(model_run.RESET_PHASES + record["first_phase"]) % 2]
    if record["first_path"] != model_path:
        raise CompareError(f"{corner}: path {record['first_path']} delivers before the first kept "
                           f"decision, path {model_path} in the model")
    record["bits"] = bits
    return record


def load_model_figures(sweep, corner):
    folder = Path(sweep) / corner
    found = []
    for name in ("model_plusargs.json", "block_figures.json"):
        path = folder / name
        if not path.exists():
            raise CompareError(f"{corner}: no {path} (make model-runs)")
        try:
            found.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise CompareError(f"{corner}: {path} is not readable: {error}")
    return found


def nominal_offset_v(figures):
    """The comparator's offset without mismatch, in the model's sign: the midpoint of the
    nominal trip points after a negative and after a positive decision, negated."""
    after_negative = figures["comparator_offset_nominal_mv"]
    after_positive = after_negative - figures["comparator_hysteresis_mv"]
    return -0.5e-3 * (after_negative + after_positive)


def corner_parameters(plusargs, figures, record):
    """Every parameter of the corner's model bench, with the transient's own conditions."""
    values = dict(plusargs)
    values["noise_v"] = 0.0
    values["vfs_v"] = record["full_scale_v"]
    values["offset_v"] = nominal_offset_v(figures)
    values["skew_s"] = model_run.skew_from_spacing(record["spacing_s"])
    return values


def floor_parameters(parameters):
    """The loop alone: matched paths (each pair of res1's terms at its mean), no skew and
    no noise."""
    values = {name: parameters[name] for name in model_run.NOMINAL if name in parameters}
    values = model_run.matched(values)
    values["noise_v"] = 0.0
    return values


def model_images(vvp, parameters, record, folder):
    """The model's image for the record's carrier, phases and length, whole and first half."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = agree.model_tone(vvp, parameters, record["carrier_amplitude_v"],
                            record["carrier_phase_rad"], record["tone_hz"], record["first_phase"],
                            record["count"], folder)
    return image_post.images(bits)


def verdict(transistors, floor, model):
    if transistors < floor + FLOOR_MARGIN_DB:
        return f"not judged, less than {FLOOR_MARGIN_DB:.0f} dB above the floor"
    difference = model - transistors
    if abs(difference) <= AGREE_DB:
        return f"agree within {AGREE_DB:.0f} dB"
    return f"differ by {difference:+.1f} dB"


def compare_corner(vvp, record, plusargs, figures, folder):
    parameters = corner_parameters(plusargs, figures, record)
    floor = model_images(vvp, floor_parameters(parameters), record, Path(folder) / "floor")
    model = model_images(vvp, parameters, record, Path(folder) / "model")
    transistors = (record["image_dbc"], record["image_half_dbc"])
    rows = []
    for index, count in enumerate((record["count"], record["count"] // 2)):
        rows.append({
            "count": count,
            "transistors": transistors[index],
            "floor": floor[index],
            "model": model[index],
            "difference": model[index] - transistors[index],
            "verdict": verdict(transistors[index], floor[index], model[index]),
        })
    return rows, parameters


def table(lines, header):
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))


def write_doc(path, results, failed, corners, command, today):
    lines = ["# Image on transistors against the model", ""]
    lines += [
        "The image of the double-sampled loop is measured on the whole macro on transistors, "
        "with res1 and the comparator from their extracted layouts, the controller as RTL and "
        "nominal devices. A -6 dBFS carrier at 5.01953125 MHz is bin 514 of the 2048 decisions "
        "after dvalid, so its image at 4.98046875 MHz falls in bin 510 (bins 257 and 255 of the "
        "first 1024 decisions). Both are 2 bins from 5 MHz in a 1024-point record, which keeps the "
        "loop's shaped noise out of the fit. The tone and the image come from one Kaiser-weighted "
        "least-squares fit of the offset, the tone and the image.",
        "",
        "The real-number model is run on the same records: the same carrier frequency, amplitude "
        "and phase, the same number of phases after RST and the same length. The floor is the "
        "model with matched paths, no skew and no noise, which leaves the loop's own quantization "
        "noise in the fitted bins. A transistor image is judged only where it stands at least "
        f"{FLOOR_MARGIN_DB:.0f} dB above the floor, and the model agrees when it lands within "
        f"{AGREE_DB:.0f} dB of it. The model takes every parameter of the corner's model bench with "
        "the noise off, as in the transient, VREFP - VREFN and the P1A to P2A spacing from the "
        "transistor run, and the comparator's nominal offset in place of its worst mismatch "
        "sample. The bench's parameters hold each res1 path's own terms from the transfer run "
        "(k1, the DAC weight and the coupling to the input and to the decisions around the "
        "use). It has no random mismatch, because the transistors are nominal.",
        "",
        "Path A samples the input when P2A falls and path B when P1A falls. A spacing from P1A to "
        "P2A that is longer than 50 ns by s therefore puts path B's sample s early against path "
        "A's, and the model, whose skew delays path B's sample, runs with a skew of -s. The sign "
        "matters here because the skew's image and the k1 difference's image add or cancel.",
        "",
        "## Results",
        "",
    ]
    table(lines, ["corner", "decisions", "transistors (dBc)", "floor (dBc)", "model (dBc)",
                  "model - transistors (dB)", "result"])
    for corner, (record, rows, _) in results.items():
        for row in rows:
            lines.append(f"| {corner} | {row['count']} | {row['transistors']:.1f} | "
                         f"{row['floor']:.1f} | {row['model']:.1f} | {row['difference']:+.1f} | "
                         f"{row['verdict']} |")
    lines.append("")

    judged = [(corner, row) for corner, (_, rows, _) in results.items() for row in rows
              if not row["verdict"].startswith("not judged")]
    agreeing = [item for item in judged if item[1]["verdict"].startswith("agree")]
    if judged:
        differences = [row["difference"] for _, row in judged]
        if not agreeing:
            summary = f"None of the {len(judged)} judged records agrees within {AGREE_DB:.0f} dB."
        else:
            summary = (f"{len(agreeing)} of the {len(judged)} judged records agree within "
                       f"{AGREE_DB:.0f} dB.")
        lines.append(f"{summary} The model's image less the transistors' ranges from "
                     f"{min(differences):+.1f} to {max(differences):+.1f} dB.")
        lines.append("")
    elif results:
        lines += ["No transistor image stands far enough above the floor to be judged.", ""]

    lines += ["## Runs", ""]
    table(lines, ["corner", "run date", "iterations", "CPU (s)", "input peak (V)",
                  "VREFP - VREFN (V)", "P1A to P2A spacing error (ps)", "model's k1 path difference (%)",
                  "first phase after RST"])
    for corner, (record, _, parameters) in results.items():
        iterations = f"{record['iterations']:,}" if record["iterations"] is not None else "not logged"
        cpu = f"{record['cpu_s']:.0f}" if record["cpu_s"] is not None else "not logged"
        difference = 100 * (parameters["k1_a"] / parameters["k1_b"] - 1)
        lines.append(f"| {corner} | {record['date']} | {iterations} | {cpu} | "
                     f"{record['input_pk_v']:.4f} | {record['full_scale_v']:.4f} | "
                     f"{record['spacing_s'] * 1e12:.2f} | {difference:.3f} | {record['first_phase']} |")
    lines.append("")
    ran = ", ".join(results) if results else "none"
    lines.append(f"Corners with a result: {ran}.")
    if failed:
        lines.append("Corners without a result: "
                     + "; ".join(f"{corner} ({reason})" for corner, reason in failed.items()) + ".")
    lines += ["", f"Written by `model/image_compare.py` through `{command}` on {today} for the "
              f"corners {', '.join(corners)}. The transistor runs are those of "
              "`make image-transistors` on the dates in the table."]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/image")
    parser.add_argument("--sweep", default="build/sweep")
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    parser.add_argument("--doc", default="doc/image_transistors.md")
    parser.add_argument("--command", default="make image-compare")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split()
    if not corners:
        print("image compare: no corners", file=sys.stderr)
        return 2

    runs = Path(arguments.runs)
    results, failed = {}, {}
    vvp = model_run.compile_model(runs / "icarus")
    for corner in corners:
        try:
            record = load_record(runs, corner)
            plusargs, figures = load_model_figures(arguments.sweep, corner)
            rows, parameters = compare_corner(vvp, record, plusargs, figures,
                                              runs / "compare" / corner)
        except (CompareError, KeyError, ValueError, model_run.ModelError) as error:
            failed[corner] = str(error)
            print(f"{corner}: no result: {error}")
            continue
        results[corner] = (record, rows, parameters)
        print(f"{corner}: iterations {record['iterations']}, cpu {record['cpu_s']} s, "
              f"vfs {record['full_scale_v']:.5f} V, spacing {record['spacing_s'] * 1e12:.2f} ps, "
              f"model skew {parameters['skew_s'] * 1e12:.2f} ps, "
              f"k1 a/b {parameters['k1_a']:.6f}/{parameters['k1_b']:.6f}, "
              f"offset {parameters['offset_v'] * 1e3:.3f} mV")
        for row in rows:
            print(f"{corner} {row['count']}: transistors {row['transistors']:.2f} dBc, "
                  f"floor {row['floor']:.2f} dBc, model {row['model']:.2f} dBc, "
                  f"model - transistors {row['difference']:+.2f} dB: {row['verdict']}")

    write_doc(arguments.doc, results, failed, corners, arguments.command,
              datetime.date.today().isoformat())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
