"""The model's side of the modulator bench: ratios from the corner's netlist,
leak from the run's own states, and the model's tone for the same record."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import run as model_run  # noqa: E402
from model.netlist import NetlistError, area, capacitors, subckt_lines  # noqa: E402

def bank(caps, plus, minus):
    total = sum(area(cap) for cap in caps if {cap[1], cap[2]} == {plus, minus})
    if total <= 0:
        raise NetlistError(f"no capacitor between {plus} and {minus}")
    return total


def netlist_ratios(text):
    """k1 of each res1 path from the extracted banks, c1 and a2 from res2_path."""
    res1 = capacitors(subckt_lines(text, "res1"))
    ratios = {}
    for path in ("a", "b"):
        sampling = (bank(res1, f"xp{path}_topp", f"xp{path}_botp")
                    + bank(res1, f"xp{path}_topn", f"xp{path}_botn"))
        integrating = (bank(res1, f"xp{path}_cipl", f"xp{path}_cipr")
                       + bank(res1, f"xp{path}_cinl", f"xp{path}_cinr"))
        ratios[f"k1_{path}"] = sampling / integrating
    res2 = capacitors(subckt_lines(text, "res2_path"))
    integrating = bank(res2, "cipl", "cipr") + bank(res2, "cinl", "cinr")
    ratios["c1"] = (bank(res2, "topp", "botp") + bank(res2, "topn", "botn")) / integrating
    ratios["a2"] = (bank(res2, "topp", "dbotp") + bank(res2, "topn", "dbotn")) / integrating
    return ratios


def fit_leak(state, regressors, path_period=2):
    """Kept fraction g from state[n] = -g state[n-2] + sum of c_p,i r_i[n].

    state and every regressor are end-of-phase records in time order, and each
    path (alternate phases) has its own coefficient for each regressor, so the
    fit holds with unequal paths. Returns g and the rms misfit."""
    state = np.asarray(state, float)
    columns = [np.asarray(r, float) for r in regressors]
    if any(len(c) != len(state) for c in columns) or len(state) < 32:
        raise ValueError("state and regressors must be equal records of at least 32 phases")
    n = np.arange(path_period, len(state))
    path = n % 2
    basis = [-state[n - path_period]]
    for c in columns:
        basis += [c[n] * (path == 0), c[n] * (path == 1)]
    basis = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(basis, state[n], rcond=None)
    misfit = float(np.sqrt(np.mean((basis @ coefficients - state[n]) ** 2)))
    return float(coefficients[0]), misfit


def model_tone(vvp, parameters, amplitude_v, phase_rad, frequency, first_phase, count, folder):
    """The model's decisions at the same phases after RST as the transistor record.

    first_phase counts phases from RST's release to the first decision kept."""
    values = dict(parameters, amp_v=amplitude_v, phase_rad=phase_rad, freq_hz=frequency)
    phases = model_run.RESET_PHASES + first_phase + count
    _, bits, _, _ = model_run.run(vvp, values, phases, Path(folder) / "agreement.txt")
    return bits[-count:]


def carrier_phase(instants, vin, frequency, model_edge_s):
    """The model carrier's phase so that its edge at model_edge_s sees the input
    that the transistors sampled at instants[0]."""
    t = np.asarray(instants) - instants[0]
    basis = np.column_stack([np.ones_like(t), np.cos(2 * np.pi * frequency * t),
                             np.sin(2 * np.pi * frequency * t)])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(vin, float), rcond=None)
    amplitude = math.hypot(coefficients[1], coefficients[2])
    # vin = amplitude * sin(2 pi f t + phi) with phi from the cos and sin weights
    phase = math.atan2(coefficients[1], coefficients[2])
    return amplitude, phase - 2 * np.pi * frequency * model_edge_s
