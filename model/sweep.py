#!/usr/bin/env python3
"""Long sweeps on the real-number model, with each corner's block parameters.

    python3 model/sweep.py sndr  RUNS OUT   SNDR against amplitude, -80 to 0 dBFS
    python3 model/sweep.py image RUNS OUT   image against mismatch, skew and CLK duty

RUNS holds one model bench folder a corner (RUNS/CORNER/model_plusargs.json and
block_figures.json, as `make sweep-sndr` leaves them); OUT is where the table
(Markdown) and the plot (PNG) go."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.spectrum import FS, windowed_power  # noqa: E402
from model import run as model_run  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SNDR_DBFS = tuple(range(-80, -15, 5)) + tuple(range(-15, 1))
SIGMAS = (0, 1, 2, 3, 4, 6, 8)
SKEWS_PS = (0, 5, 10, 20, 30, 40, 64, 100)
DUTY_ERRORS_PCT = (0.0, 0.01, 0.02, 0.03, 0.05, 0.1)
CLK_PERIOD_S = 100e-9


def load(runs):
    corners = {}
    for corner in CORNERS:
        folder = Path(runs) / corner
        plusargs = folder / "model_plusargs.json"
        figures = folder / "block_figures.json"
        if not plusargs.exists() or not figures.exists():
            raise SystemExit(f"sweep: {folder} has no model bench results")
        corners[corner] = (json.loads(plusargs.read_text()), json.loads(figures.read_text()))
    return corners


def sweep_sndr(corners, work, out, command):
    vvp = model_run.compile_model(work / "icarus")
    table = {}
    for corner, (parameters, _) in corners.items():
        matched = model_run.matched(parameters)
        table[corner] = [model_run.sndr_at(vvp, matched, a, work)[0] for a in SNDR_DBFS]
    peaks = {corner: max(zip(values, SNDR_DBFS)) for corner, values in table.items()}

    lines = ["# SNDR against amplitude, real-number model", "",
             f"Made by `{command}` with each corner's block parameters from the model bench. "
             "Band 5 MHz +- 50 kHz, 8192 coherent points, Kaiser beta 7, tone 11 bins above "
             "5 MHz, matched paths, in-band noise from the .noise estimate.", "",
             "| amplitude (dBFS) | " + " | ".join(f"{c} (dB)" for c in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for index, amplitude in enumerate(SNDR_DBFS):
        lines.append(f"| {amplitude} | "
                     + " | ".join(f"{table[c][index]:.1f}" for c in corners) + " |")
    lines += ["", "| corner | peak SNDR (dB) | at (dBFS) |", "|---|---|---|"]
    for corner, (value, amplitude) in peaks.items():
        lines.append(f"| {corner} | {value:.1f} | {amplitude} |")
    (out / "sndr_sweep.md").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, values in table.items():
        axis.plot(SNDR_DBFS, values, marker=".", label=corner)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 100 kHz (dB)")
    axis.grid(True, alpha=0.4)
    axis.legend()
    axis.set_title("SNDR against amplitude, model")
    figure.tight_layout()
    figure.savefig(out / "sndr_sweep.png")

    # spectrum at the typical corner's peak
    parameters, _ = corners["tt"]
    matched = model_run.matched(parameters)
    amplitude = peaks["tt"][1]
    _, bits, _, _ = model_run.settled_record(vvp, matched, amplitude, model_run.F_TEST, work,
                                            "spectrum")
    freqs, power = windowed_power(bits - np.mean(bits))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(freqs / 1e6, 10 * np.log10(power / 0.5 + 1e-30), linewidth=0.5)
    axis.set_xlim(0, FS / 2e6)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(True, alpha=0.4)
    axis.set_title(f"model spectrum at {amplitude} dBFS, tt, {peaks['tt'][0]:.1f} dB SNDR")
    inset = axis.inset_axes([0.62, 0.55, 0.35, 0.4])
    inset.plot((freqs - 5e6) / 1e3, 10 * np.log10(power / 0.5 + 1e-30), linewidth=0.6)
    inset.set_xlim(-100, 100)
    inset.set_ylim(-150, 0)
    inset.axvspan(-50, 50, alpha=0.15)
    inset.set_xlabel("kHz from 5 MHz", fontsize=7)
    inset.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out / "spectrum_peak.png")
    return 0


def sweep_image(corners, work, out, command):
    vvp = model_run.compile_model(work / "icarus")
    lines = ["# Image against path mismatch, skew and CLK duty, real-number model", "",
             f"Made by `{command}` with each corner's block parameters from the model bench. "
             "Carrier at -6 dBFS, 11 bins above 5 MHz, image 11 bins below it, both from one "
             "Kaiser-weighted fit. A skew or duty error is taken in whichever sign is worse.", ""]
    curves = {}
    for corner, (parameters, figures) in corners.items():
        # the parameters hold each path's fitted terms; mismatch is added in the worse sign
        sigma = figures["k1_mismatch_sigma"]
        systematic = figures["k1_path_diff"]
        by_sigma = [model_run.image_either_sign(vvp, parameters, s * sigma, 0.0, work) for s in SIGMAS]
        # a spacing error of either sign against the paths' fitted terms
        by_skew = [max(model_run.image_either_sign(
            vvp, parameters, 3 * sigma, model_run.skew_from_spacing(sign * ps * 1e-12), work)
            for sign in (1, -1)) for ps in SKEWS_PS]
        # duty error passes straight to the P1A to P2A spacing, in either sign
        by_duty = [max(model_run.image_either_sign(
            vvp, parameters, 3 * sigma,
            model_run.skew_from_spacing(figures["clock_skew_ps"] * 1e-12 + sign * pct / 100 * CLK_PERIOD_S),
            work) for sign in (1, -1)) for pct in DUTY_ERRORS_PCT]
        curves[corner] = (by_sigma, by_skew, by_duty)
        lines += [f"## {corner}", "",
                  f"Fitted k1 path difference {100 * systematic:.4f}%, res1 coupling at 5 MHz "
                  f"{figures['coupling_image_pct']:.4f}% of a DAC step, mismatch sigma "
                  f"{100 * sigma:.4f}% in k1, clock skew {figures['clock_skew_ps']:.1f} ps.", "",
                  "| k1 mismatch added (sigmas), fitted terms | image (dBc) |", "|---|---|"]
        lines += [f"| {s} | {v:.1f} |" for s, v in zip(SIGMAS, by_sigma)]
        lines += ["", "| skew (ps), three-sigma mismatch | image (dBc) |", "|---|---|"]
        lines += [f"| {p} | {v:.1f} |" for p, v in zip(SKEWS_PS, by_skew)]
        lines += ["", "| CLK duty error (%), three-sigma mismatch | image (dBc) |", "|---|---|"]
        lines += [f"| {p} | {v:.1f} |" for p, v in zip(DUTY_ERRORS_PCT, by_duty)]
        lines.append("")
    (out / "image_sweep.md").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, (_, by_skew, by_duty) in curves.items():
        left.plot(SKEWS_PS, by_skew, marker=".", label=corner)
        right.plot(DUTY_ERRORS_PCT, by_duty, marker=".", label=corner)
    expected = [20 * math.log10(math.pi * model_run.F_TEST * max(p, 1e-3) * 1e-12)
                for p in SKEWS_PS]
    left.plot(SKEWS_PS, expected, "k:", label="pi f dt")
    left.set_xlabel("P1A to P2A skew (ps)")
    right.set_xlabel("CLK duty error (%)")
    for axis in (left, right):
        axis.axhline(-60, color="r", linewidth=0.8)
        axis.set_ylabel("image (dBc)")
        axis.set_ylim(-100, -30)
        axis.grid(True, alpha=0.4)
    left.legend(fontsize=7)
    figure.suptitle("image at three-sigma path mismatch, model")
    figure.tight_layout()
    figure.savefig(out / "image_sweep.png")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("sndr", "image"))
    parser.add_argument("runs")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    corners = load(args.runs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = Path(args.runs) / f"sweep_{args.what}"
    work.mkdir(parents=True, exist_ok=True)
    command = f"make sweep-{args.what}"
    if args.what == "sndr":
        return sweep_sndr(corners, work, out, command)
    return sweep_image(corners, work, out, command)


if __name__ == "__main__":
    sys.exit(main())
