#!/usr/bin/env python3
"""The model bench: block runs at the corner, then the real-number model in Icarus."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import agree, blocks  # noqa: E402
from model import run as model_run  # noqa: E402

FULL_SCALE_V = 0.8


def res1_terms(measured):
    """Each res1 path's fitted terms as the model's weights. The transfer run gives the
    coupling terms in percent of the path's DAC step, k1_dac VFS."""
    values = {"drift_pole1": measured["drift1_pole"]}
    for path in "ab":
        dac = measured[f"k1_dac_{path}"]
        values[f"k1_{path}"] = measured[f"k1_{path}"]
        values[f"dac1_{path}"] = dac - measured[f"k1_{path}"]
        for name in ("ahead1", "behind1", "other1", "prior1", "turn1"):
            values[f"{name}_{path}"] = measured[f"{name}_{path}_pct"] / 100 * dac
        values[f"offset1_{path}"] = measured[f"offset1_{path}_mv"] * 1e-3
        values[f"carry1_{path}"] = measured[f"carry1_{path}"]
        values[f"drift1_{path}"] = measured[f"drift1_{path}"]
    return values


def model_parameters(measured, ratios):
    """The model's plusargs from the block figures and the netlist's res2 ratios.

    res1 takes each path's terms from the transfer run (nominal devices, so the
    systematic part). res2's path mismatch is divided by res1's gain in band, so
    both of its paths take the ratios of the one res2_path cell."""
    return {
        "vfs_v": FULL_SCALE_V,
        **res1_terms(measured),
        "c1_a": ratios["c1"], "c1_b": ratios["c1"],
        "a2_a": ratios["a2"], "a2_b": ratios["a2"],
        "leak1": model_run.leak_factor(measured["ota1_gain_db"], measured["beta1"]),
        "leak2": model_run.leak_factor(measured["ota2_gain_db"], measured["beta2"]),
        # res1's carry terms hold what its phases leave unsettled
        "settle1": 0.0,
        "settle2": measured["settle2"],
        # the noise frozen on Ci1 at the end of each use, referred to the input,
        # with the sampling noise on Cs1 (an estimate from .noise)
        "noise_v": measured["noise_in_ci_v"],
        "seed": 1,
        "offset_v": measured["comparator_offset_mv"] * 1e-3,
        "hysteresis_v": measured["comparator_hysteresis_mv"] * 1e-3,
        "skew_s": model_run.skew_from_spacing(measured["clock_skew_ps"] * 1e-12),
        "clip1_v": measured["ota1_range_v"],
        "clip2_v": measured["ota2_range_v"],
    }


def worst_image(vvp, parameters, measured, folder):
    """Image with each path's fitted terms, three sigma of capacitor mismatch added
    in whichever sign is worse, and the clock's skew."""
    spread = measured["k1_mismatch_3sigma"]
    skew = model_run.skew_from_spacing(measured["clock_skew_ps"] * 1e-12)
    return model_run.image_either_sign(vvp, parameters, spread, skew, folder), spread


def coupling_figures(vvp, parameters, measured, ratios, folder):
    """The image of res1's fitted terms alone (matched capacitors, no skew) beside its
    first-order estimate, and each path's fitted k1 against its extracted banks."""
    alternating = measured["coupling_image_pct"] / 100
    figures = {
        "coupling_image_pct": measured["coupling_image_pct"],
        "coupling_se_pct": measured["coupling_se_pct"],
        "coupling_bound_pct": measured["coupling_bound_pct"],
        "image_coupling_dbc": model_run.image_dbc(vvp, model_run.coupling_only(parameters), folder),
        "image_coupling_first_order_dbc": 20 * math.log10(alternating * math.sqrt(2)),
    }
    for path in "ab":
        figures[f"k1_{path}_netlist"] = ratios[f"k1_{path}"]
        figures[f"k1_{path}_fit"] = measured[f"k1_{path}"]
        figures[f"k1_dac_{path}_fit"] = measured[f"k1_dac_{path}"]
        figures[f"k1_{path}_fit_vs_netlist_pct"] = 100 * (measured[f"k1_{path}"] / ratios[f"k1_{path}"] - 1)
    return figures


FIT_NOISE_DRAWS = 40
FIT_NOISE_SEED = 7


def fit_noise_image(vvp, parameters, record, folder, draws=FIT_NOISE_DRAWS, seed=FIT_NOISE_SEED):
    """The image of res1's fit noise alone: matched paths, each path's terms moved by a draw
    from its own fit's covariance about zero. Returns the median and the 90th percentile.

    A fitted path difference is taken as real by the image row, so a coupling image near
    these figures says that the transfer run cannot tell it from zero."""
    fits = json.loads(Path(record).read_text())
    generator = np.random.default_rng(seed)
    base = model_run.matched(parameters)
    found = []
    for draw in range(draws):
        values = dict(base)
        for path in "ab":
            fit = fits[path]
            index = {name: row for row, name in enumerate(fit["terms"])}
            delta = generator.multivariate_normal(np.zeros(len(index)), np.array(fit["covariance"]))
            values[f"k1_{path}"] += delta[index["k1"]]
            values[f"dac1_{path}"] += delta[index["dac"]] - delta[index["k1"]]
            for name in ("ahead", "behind", "other", "prior", "turn", "carry", "drift"):
                values[f"{name}1_{path}"] += delta[index[name]]
            values[f"offset1_{path}"] += delta[index["offset"]] / fit["values"]["k1"]
        found.append(model_run.image_dbc(vvp, values, folder))
    return float(np.median(found)), float(np.percentile(found, 90))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        measured = blocks.measure(folder, header, netlist)
    except (blocks.BlockError, blocks.WaveformError, blocks.NetlistError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in measured.items():
        label = name if name.startswith("block_") else f"block_{name}"
        print(f"{label} = {value:.6g}")
    ratios = agree.netlist_ratios(Path(netlist).read_text())
    parameters = model_parameters(measured, ratios)
    (folder / "model_plusargs.json").write_text(json.dumps(parameters, indent=1))
    (folder / "block_figures.json").write_text(json.dumps(measured, indent=1))

    vvp = model_run.compile_model(folder / "icarus")
    records = folder / "records"
    records.mkdir(exist_ok=True)

    best, points, top = model_run.sndr_peak(vvp, parameters, records)
    for amplitude, value, peak_u1, peak_w2 in points:
        print(f"sndr_at_{-amplitude:02d}dbfs_db = {value:.2f}")
    print(f"sndr_peak_db = {best[1]:.2f}")
    print(f"sndr_peak_at_dbfs = {best[0]}")
    print(f"sndr_inside_range_up_to_dbfs = {top}")
    print(f"model_peak_u1_v = {best[2]:.4f}")
    print(f"model_peak_w2_v = {best[3]:.4f}")
    # the peak's amplitude again over sixteen carrier start phases, printed only
    spread = model_run.sndr_over_phases(vvp, parameters, best[0], records)
    print(f"sndr_peak_median_db = {float(np.median(spread)):.2f}")
    print(f"sndr_peak_lowest_db = {min(spread):.2f}")

    # unclipped, so that the figures are what the loop asks of the OTAs
    state_u1, state_w2 = model_run.state_peaks(vvp, parameters, records)
    print(f"state_u1_3dbfs_v = {state_u1:.4f}")
    print(f"state_w2_3dbfs_v = {state_w2:.4f}")

    image, spread = worst_image(vvp, parameters, measured, records)
    print(f"image_dbc = {image:.2f}")
    print(f"image_k1_fitted_diff_pct = {100 * measured['k1_path_diff']:.4f}")
    print(f"image_k1_mismatch_pct = {100 * spread:.4f}")
    print(f"image_spacing_ps = {measured['clock_skew_ps']:.2f}")

    coupling = coupling_figures(vvp, parameters, measured, ratios, records)
    for name, value in coupling.items():
        print(f"{name} = {value:.4f}")
    median, high = fit_noise_image(vvp, parameters, folder / "res1_transfer_fit.json", records)
    print(f"image_fit_noise_median_dbc = {median:.2f}")
    print(f"image_fit_noise_p90_dbc = {high:.2f}")

    for name in ("leak1", "leak2", "settle1", "settle2", "noise_v", "offset_v", "hysteresis_v",
                 "clip1_v", "clip2_v"):
        print(f"param_{name} = {parameters[name]:.6g}")
    print(f"param_k1_a = {parameters['k1_a']:.6f}")
    print(f"param_k1_b = {parameters['k1_b']:.6f}")
    print(f"param_c1 = {parameters['c1_a']:.6f}")
    print(f"param_a2 = {parameters['a2_a']:.6f}")
    # ngspice has no periodic noise analysis: these are estimates from .noise
    print(f"noise_inband_estimate_dbfs = {measured['noise_inband_ci_dbfs']:.2f}")
    print(f"noise_inband_output_estimate_dbfs = {measured['noise_inband_dbfs']:.2f}")
    if not all(map(math.isfinite, (best[1], image, coupling["image_coupling_dbc"]))):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
