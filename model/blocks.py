#!/usr/bin/env python3
"""Block parameters of the real-number model at one corner, from ngspice runs of the blocks."""

import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.waves import WaveformError, column, crossings, read_waves  # noqa: E402,F401
from model.netlist import (NetlistError, capacitors, instance_ports, net_load_ff, resistors,  # noqa: E402,F401
                           subckt_lines, subckts)

DECKS = ROOT / "benches" / "model"

FULL_SCALE_V = 0.8
SAMPLE_RATE_HZ = 20e6
BAND_HZ = 100e3
SINE_POWER_V2 = FULL_SCALE_V ** 2 / 2
BOLTZMANN = 1.380649e-23
CS1_UNITS = 5
CI1_UNITS = 20

CAP_SEEDS = tuple(range(1, 41))
COMPARATOR_SEEDS = tuple(range(1, 7))
COMPARATOR_SEARCH_MV = 30.0
COMPARATOR_STEPS_NOMINAL = 16
COMPARATOR_STEPS_SAMPLE = 10
# the clkgen bench's spacing: CLK edge times, and four cycles from 0.7 us
SKEW_EDGES = ("0.5n", "1n", "2n")
SPACING_START_S = 0.7e-6
SPACING_CYCLES = 4
HALF_PERIOD_S = 50e-9
# the outputs of clkgen and dacdrv that the skew run loads with what the macro puts on them,
# and the macro's instances of those two, which the run holds itself
CLOCK_OUTPUTS = ("P1", "P1B", "P2", "P2B", "P1A", "P2A", "P1S", "P1X", "P2S", "P2X",
                 "P1AS", "P1AX", "P2AS", "P2AX", "STROBE", "RSTA", "RSTB")
DAC_OUTPUTS = ("R1A_P", "R1A_N", "R1B_P", "R1B_N", "R2A_P", "R2A_N", "R2B_P", "R2B_N")
DRIVERS = ("xclk", "xdac")

# res2 in the whole macro: steps read after the output common mode has settled
SETTLE2_STOP = "2.4u"
SETTLE2_FROM_S = 1.4e-6
SETTLE2_READ_S = 2e-9
SETTLE2_FREQUENCY_HZ = 5.02686e6
SETTLE2_COMMON_MODE_V = 0.05
SETTLE2_MIN_STEPS = 8

# the kit's MiM local mismatch: 0.47 % / sqrt(wc lc mult) a bank, wc = W + 0.15 um
PLAN_MISMATCH = 0.0047
PLAN_DW_UM = 0.15
UNIT_UM = 7.6

# wall-clock limits of one run, at least three times its largest CPU in the clean-clone CI
# run of 2026-12-21 times 10.5, the ratio of the slowest host's modulator CPU (2,781 s) to
# that run's (264 s). The transfer run takes 407,823 iterations at ss_cold with 96 uses a path,
# about 180 s on that run's host, where 201,408 iterations took 89 s.
TIMEOUT_S = {
    "ota": 120,
    "transfer": 6000,
    "noise": 150,
    "caps": 30,
    "comparator_nominal": 240,
    "comparator_sample": 120,
    "clock": 400,
    "swing": 1500,
    "settle2": 1600,
}

# the kit's ngspice settings, as signoff's own init gives them
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
KIT_MODE = "Compatibility modes selected: hs a"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]#-]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|fail|out of interval|not available|no such vector|singular|too small|aborted", re.I)
# the operating point falls back from dynamic to true gmin stepping, or to source stepping;
# a final failure still ends in an error line
FALLBACK = re.compile(r"^Warning: (Dynamic gmin|gmin|source) stepping failed$")


class BlockError(RuntimeError):
    pass


@dataclass
class Run:
    log: str
    cpu_s: float


# decks and runs

def render(template, folder, name, header, netlist, **tokens):
    """Writes a copy of a deck template with the corner's files and the project root filled in."""
    text = (DECKS / template).read_text()
    tokens = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "ROOT": str(ROOT), **tokens}
    for key in sorted(tokens, key=len, reverse=True):
        text = text.replace("$" + key, str(tokens[key]))
    leftover = re.findall(r"\$(ROOT|SIGNOFF_\w+|[A-Z][A-Z_]+)\b", text)
    if leftover:
        raise BlockError(f"{template}: no value for ${leftover[0]}")
    deck = Path(folder) / name
    deck.write_text(text)
    return deck


def spice_environment(folder):
    """The kit's init for ngspice: signoff's own when it set one, else a copy in the folder."""
    environment = dict(os.environ)
    given = environment.get("SPICE_USERINIT_DIR")
    if given and "ngbehavior=hsa" in _read(Path(given) / ".spiceinit"):
        return environment
    init = Path(folder) / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(init)
    return environment


def _read(path):
    try:
        return path.read_text()
    except OSError:
        return ""


def check_log(name, text):
    """A run counts only in the kit's mode and with no error or failed measure in its log."""
    if KIT_MODE not in text:
        raise BlockError(f"{name}: ngspice did not run in the kit's hsa mode")
    for line in text.splitlines():
        if FIGURE.match(line) or FALLBACK.match(line.strip()):
            continue
        if TROUBLE.search(line):
            raise BlockError(f"{name}: {line.strip()}")


def run_ngspice(deck, timeout_s, environment):
    deck = Path(deck)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            raise BlockError(f"{deck.name}: no result within {timeout_s} s, stopped")
        time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exited with {process.returncode}, see {log_path}")
    check_log(deck.name, text)
    return Run(text, usage.ru_utime + usage.ru_stime)


def figures(text, names, source="log"):
    """The last value printed under each name as 'name = number'; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"{source}: no line '{name} = number'")
        try:
            value = float(found[name])
        except ValueError:
            raise BlockError(f"{source}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} = {found[name]}")
        values[name] = value
    return values


# netlist

def bank_nets():
    """Each bank by its plate nets in the extracted res1, as res1_path names them."""
    banks = {}
    for path in ("a", "b"):
        prefix = f"xp{path}_"
        banks[(path, "cs", "p")] = (prefix + "topp", prefix + "botp")
        banks[(path, "cs", "n")] = (prefix + "topn", prefix + "botn")
        banks[(path, "ci", "p")] = (prefix + "cipl", prefix + "cipr")
        banks[(path, "ci", "n")] = (prefix + "cinl", prefix + "cinr")
    return banks


def group_banks(caps):
    units = {"cs": CS1_UNITS, "ci": CI1_UNITS}
    banks = {}
    for key, nets in bank_nets().items():
        members = [cap for cap in caps if {cap[1], cap[2]} == set(nets)]
        if len(members) != units[key[1]]:
            raise BlockError(f"bank {bank_name(key)} ({nets[0]}, {nets[1]}): {len(members)} units, "
                             f"{units[key[1]]} expected; is res1 in the netlist the extracted one?")
        banks[key] = members
    return banks


def bank_name(key):
    path, kind, side = key
    return f"{kind}_{path}_{side}"


def cap_deck(banks, header):
    lines = ["model cap_banks: res1's Cs1 and Ci1 banks from the extracted netlist, mismatch on",
             f".include {header}", ".param MC_MM_SWITCH=1", ""]
    for key, members in banks.items():
        name = bank_name(key)
        lines.append(f"v{name} n{name} 0 dc 0 ac 1")
        for index, (_, _, _, model, parameters) in enumerate(members):
            values = " ".join(f"{k}={v}" for k, v in parameters.items())
            lines.append(f"x{name}_{index} n{name} 0 {model} {values}")
    lines += ["", ".control", "ac lin 1 1meg 1meg"]
    for key in banks:
        name = bank_name(key)
        lines.append(f"let c{name} = -1e15*imag(i(v{name}))/(2*pi*1meg)")
        lines.append(f'echo "cap_{name}_ff = $&c{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_header(text, seed):
    """The corner's header with its seed line replaced, since a second '.option seed' is ignored."""
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.options?\s+seed\s*=", line, re.I)]
    return "\n".join(lines + [f".option seed={seed}", ""])


def header_temperature(text):
    for line in text.splitlines():
        match = re.match(r"\s*\.temp\s+([-+0-9.eE]+)", line, re.I)
        if match:
            return float(match.group(1))
    raise BlockError("no .temp line in the header")


# path mismatch

def k1_samples(samples):
    """k1 per path (mean of its P and N sides' Cs1/Ci1) and per side, for each sample."""
    paths = []
    sides = []
    for caps in samples:
        k1 = {(path, side): caps[f"cs_{path}_{side}"] / caps[f"ci_{path}_{side}"]
              for path in "ab" for side in "pn"}
        paths.append((0.5 * (k1["a", "p"] + k1["a", "n"]), 0.5 * (k1["b", "p"] + k1["b", "n"])))
        sides.append((k1["a", "p"], k1["b", "p"]))
    return np.array(paths), np.array(sides)


def path_mismatch(samples):
    if len(samples) < 3:
        raise BlockError(f"{len(samples)} capacitor samples, at least 3 needed")
    paths, sides = k1_samples(samples)
    difference = paths[:, 0] / paths[:, 1] - 1
    side_difference = sides[:, 0] / sides[:, 1] - 1
    sigma = float(np.std(difference, ddof=1))
    if sigma == 0 or len(set(np.round(difference, 12))) < len(difference):
        raise BlockError("the capacitor samples repeat: mismatch is not on or the seed does not change")
    return {
        "k1_mismatch_sigma": sigma,
        "k1_mismatch_3sigma": 3 * sigma,
        "k1_mismatch_mean": float(np.mean(difference)),
        "k1_mismatch_3sigma_side": 3 * float(np.std(side_difference, ddof=1)),
        "k1_mismatch_samples": len(samples),
    }


def plan_mismatch_3sigma(averaged=True):
    unit = PLAN_MISMATCH / (UNIT_UM + PLAN_DW_UM)
    side = math.hypot(unit / math.sqrt(CS1_UNITS), unit / math.sqrt(CI1_UNITS))
    path = side / math.sqrt(2) if averaged else side
    return 3 * math.sqrt(2) * path


# res1 transfer

# Phase j of the transfer run starts at FIRST_PHASE_S + j PHASE_S, in P1 (path A) for even j,
# and every CLK edge ends one. A decision reaches res1 three phases after the edge that made it.
PHASE_S = 50e-9
FIRST_PHASE_S = 28e-9
CLOCK_EDGE_S = 25e-9
PIPELINE_PHASES = 3
# clkgen's strobe rises 0.35 ns after the CLK edge at tt, and the comparator's SR latch
# follows about 1 ns later
DECISION_DELAY_S = 1.5e-9
DECISION_EDGE_S = 0.2e-9
# five levels over the full scale, because the input-weighted terms' standard errors fall with the
# input's spread and the loop's input reaches 0.71 V at -1 dBFS
INPUT_LEVELS_V = (-0.8, -0.4, 0.0, 0.4, 0.8)
INPUT_COMMON_V = 0.9
INPUT_EDGE_S = 0.5e-9
RELEASE_S = 200e-9
RELEASE_EDGE_S = 0.5e-9
# the fit takes uses that end after this; the first few after RST fit worse, while the
# slow node that the drift term stands for recovers from the reset
FIT_FROM_S = 600e-9
TRANSFER_USES = 96
TRANSFER_SEED = 1
STATE_BOUND_V = 0.4


@dataclass
class Pattern:
    decisions: np.ndarray
    inputs: np.ndarray
    states: np.ndarray


def release_phase():
    return int((RELEASE_S - FIRST_PHASE_S) // PHASE_S)


def transfer_pattern(uses=TRANSFER_USES, seed=TRANSFER_SEED, k1=0.25, full_scale=FULL_SCALE_V,
                     bound=STATE_BOUND_V):
    """Decision and input level of every phase, drawn with a fixed seed, with `uses`
    free-running uses a path after FIT_FROM_S.

    With a constant input a path's state follows u[n] = -u[n-2] + k1 (x - v VFS), which
    random-walks under drawn decisions, so a decision that would take the ideal |u| past
    the bound is turned over. The phases before the first decision reaches res1 take the
    initial D level (v = -1)."""
    release = release_phase()
    phases = math.ceil((FIT_FROM_S - FIRST_PHASE_S) / PHASE_S) - 1 + 2 * uses
    rng = np.random.default_rng(seed)
    inputs = rng.choice(INPUT_LEVELS_V, size=phases)
    decisions = np.full(phases, -1)
    states = np.zeros(phases)
    for j in range(phases):
        kept = -states[j - 2] if j > release + 1 else 0.0
        options = {v: kept + k1 * (inputs[j] - full_scale * v) for v in (-1, 1)}
        drawn = int(rng.choice((-1, 1)))
        if j < PIPELINE_PHASES:
            drawn = -1
        elif abs(options[drawn]) > bound and abs(options[-drawn]) < abs(options[drawn]):
            drawn = -drawn
        decisions[j] = drawn
        states[j] = options[drawn]
    return Pattern(decisions, inputs, states)


def pwl_text(points):
    """PWL pairs as deck text, four pairs a continuation line."""
    pairs = [f"{time * 1e9:.3f}n {level}" for time, level in points]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "\n+ ".join(lines)


def transfer_tokens(pattern):
    """The deck tokens of one pattern: D and DB change 1.5 ns after the CLK edge three
    phases before the decision's phase, the input in the middle of the phase before its
    sampling edge."""
    high, low = "{vddd}", "0"
    decision_points = [(0.0, pattern.decisions[0])]
    for j in range(PIPELINE_PHASES, len(pattern.decisions)):
        if pattern.decisions[j] != pattern.decisions[j - 1]:
            edge = CLOCK_EDGE_S + (j - PIPELINE_PHASES + 1) * PHASE_S + DECISION_DELAY_S
            decision_points += [(edge, pattern.decisions[j - 1]),
                                (edge + DECISION_EDGE_S, pattern.decisions[j])]
    input_points = [(0.0, pattern.inputs[0])]
    for j in range(1, len(pattern.inputs)):
        if pattern.inputs[j] != pattern.inputs[j - 1]:
            edge = FIRST_PHASE_S + (j - 0.5) * PHASE_S
            input_points += [(edge, pattern.inputs[j - 1]), (edge + INPUT_EDGE_S, pattern.inputs[j])]
    return {
        "DECISION_D": pwl_text([(t, high if v > 0 else low) for t, v in decision_points]),
        "DECISION_DB": pwl_text([(t, low if v > 0 else high) for t, v in decision_points]),
        "INPUT_P": pwl_text([(t, f"{INPUT_COMMON_V + x / 2:.4f}") for t, x in input_points]),
        "INPUT_N": pwl_text([(t, f"{INPUT_COMMON_V - x / 2:.4f}") for t, x in input_points]),
        "RELEASE": f"{RELEASE_S * 1e9:.3f}n",
        "RELEASE_END": f"{(RELEASE_S + RELEASE_EDGE_S) * 1e9:.3f}n",
        "STOP": f"{(FIRST_PHASE_S + len(pattern.decisions) * PHASE_S) * 1e9:.3f}n",
    }


@dataclass
class Use:
    start: float
    end: float
    state: float
    before: float
    decision: int
    reset: str
    sampled: float
    opening: float = math.nan
    ending: float = math.nan
    other: int = 0
    other_state: float = math.nan
    earlier: tuple = ()


PATHS = {
    "a": {"main": "v(p1)", "advanced": "v(p1a)", "plus": "v(r1a_p)", "minus": "v(r1a_n)", "reset": "v(rsta)"},
    "b": {"main": "v(p2)", "advanced": "v(p2a)", "plus": "v(r1b_p)", "minus": "v(r1b_n)", "reset": "v(rstb)"},
}
READ_BEFORE_EDGE_S = 2e-9
READ_AFTER_EDGE_S = 5e-9
WARM_UP_S = 150e-9
FULL_RESET_S = 35e-9


def path_uses(waves, path):
    """Every delivery of one path: its end-of-phase state, its decision, whether its Ci was
    reset in the idle phase before ('full', 'partial' or 'free'), and the input as its
    sampling phase began, as it was sampled and at the end of the delivery."""
    names = PATHS[path]
    time = column(waves, "time")
    output = column(waves, "v(u1p)") - column(waves, "v(u1n)")
    source = column(waves, "v(inp)") - column(waves, "v(inn)")
    supply = float(np.max(column(waves, names["main"])))
    half = supply / 2
    starts = crossings(time, column(waves, names["main"]), half, True)
    ends = crossings(time, column(waves, names["advanced"]), half, False)
    reset = column(waves, names["reset"])
    uses = []
    previous_end = None
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            break
        end = later[0]
        middle = 0.5 * (start + end)
        plus = np.interp(middle, time, column(waves, names["plus"]))
        minus = np.interp(middle, time, column(waves, names["minus"]))
        if plus > half > minus:
            decision = 1
        elif minus > half > plus:
            decision = -1
        elif start < WARM_UP_S:
            decision = 0
        else:
            raise BlockError(f"path {path}: no DAC decision in the phase at {start * 1e9:.1f} ns")
        if previous_end is None:
            kind = "partial"
            opening = math.nan
        else:
            idle = (time > previous_end) & (time < start)
            high = reset[idle] > 0.9 * supply
            held = float(np.sum(np.diff(time[idle])[high[:-1]])) if np.count_nonzero(idle) > 1 else 0.0
            if not np.any(reset[idle] > 0.1 * supply):
                kind = "free"
            elif held >= FULL_RESET_S:
                kind = "full"
            else:
                kind = "partial"
            opening = float(np.interp(previous_end + READ_AFTER_EDGE_S, time, source))
        uses.append(Use(start, end, float(np.interp(end - READ_BEFORE_EDGE_S, time, output)),
                        float(np.interp(start - READ_AFTER_EDGE_S, time, output)), decision, kind,
                        float(np.interp(start - READ_AFTER_EDGE_S, time, source)), opening,
                        float(np.interp(end - READ_BEFORE_EDGE_S, time, source))))
        previous_end = end
    return uses


def mark_other(uses, others):
    """Gives each use the decision and the state of the other path's latest use before it."""
    for use in uses:
        earlier = [other for other in others if other.end < use.start]
        use.other = earlier[-1].decision if earlier else 0
        use.other_state = earlier[-1].state if earlier else math.nan


def mark_earlier(*paths):
    """Gives each use the end-of-phase states of every earlier use of either path, latest first."""
    ordered = sorted((use for uses in paths for use in uses), key=lambda use: use.start)
    for index, use in enumerate(ordered):
        use.earlier = tuple(other.state for other in reversed(ordered[:index]))


def check_pattern(uses, pattern, tolerance_v=5e-3):
    """The decisions on the DAC lines and the sampled inputs must be the pattern's."""
    for use in uses:
        j = int(round((use.start - FIRST_PHASE_S) / PHASE_S))
        if use.end < RELEASE_S or not 0 <= j < len(pattern.decisions):
            continue
        if use.decision != pattern.decisions[j] or abs(use.sampled - pattern.inputs[j]) > tolerance_v:
            raise BlockError(f"phase at {use.start * 1e9:.1f} ns: decision {use.decision} and input "
                             f"{use.sampled:.4f} V, the pattern has {pattern.decisions[j]} and "
                             f"{pattern.inputs[j]:.4f} V")


# terms of a path's state, in the order of the design matrix
TERMS = ("leak", "k1", "dac", "other", "prior", "turn", "offset", "ahead", "behind", "carry", "drift")
MIN_FIT_USES = 30
MIN_CASES = 5
CONDITION_LIMIT = 1e3
# outputs of the third and earlier phases before a use reach it through a slow node (about
# ten phases at tt), taken as a one-pole average whose pole the fit picks from this grid
DRIFT_POLES = tuple(np.round(np.arange(0.70, 0.985, 0.01), 2))
DRIFT_SKIP = 2


@dataclass
class PathFit:
    values: dict
    errors: dict
    covariance: np.ndarray
    rms_v: float
    rows: int
    condition: float
    pole: float


def drift_input(use, pole):
    """One-pole average of the outputs of the third and earlier phases before a use."""
    states = np.array(use.earlier[DRIFT_SKIP:])
    return float((1 - pole) * np.sum(states * pole ** np.arange(len(states))))


def design(uses, pole, full_scale=FULL_SCALE_V, warm_up=FIT_FROM_S):
    """Rows of every free-running use after warm-up, and their end-of-phase states."""
    rows = []
    states = []
    for previous, use in zip(uses, uses[1:]):
        if use.end < warm_up or use.reset != "free" or not (use.decision and previous.decision and use.other):
            continue
        if not all(map(math.isfinite, (use.opening, use.ending, use.other_state))):
            continue
        rows.append((-previous.state, use.sampled, -full_scale * use.decision, full_scale * use.other,
                     full_scale * previous.decision, full_scale * use.decision * previous.decision, 1.0,
                     use.ending, use.opening, use.other_state, drift_input(use, pole)))
        states.append(use.state)
    return np.array(rows).reshape(-1, len(TERMS)), np.array(states)


def fit_path(uses, pole, full_scale=FULL_SCALE_V, warm_up=FIT_FROM_S):
    """A path's end-of-phase state against what its charge was found to depend on, from its
    free-running uses:

        u[n] = (1 - carry) leak (-u[n-2] + charge) + carry u[n-1]
        charge = k1 x[n] - dac VFS v + VFS (other v_other + prior v_prior + turn v v_prior)
                 + ahead x[n+1] + behind x[n-1] + drift h + offset

    v is the path's decision, v_prior its decision in its previous use and v_other the
    decision of the other path's latest use. x[n] is the input the path sampled, x[n+1] the
    input at the end of the delivery and x[n-1] the input as the path's sampling began.
    u[n-1] is the other path's latest state and h the one-pole average of the outputs
    before it. {1, v, v_prior, v v_prior} spans every function of the path's two
    decisions, so the fit needs changes in both directions, and uses where v_other differs
    from v_prior to tell the other path from the path's own history. Standard errors come
    from the residual and the design matrix, propagated to the terms."""
    matrix, state = design(uses, pole, full_scale, warm_up)
    count = len(state)
    if count < MIN_FIT_USES:
        raise BlockError(f"{count} free-running uses to fit, at least {MIN_FIT_USES} needed")
    decision = -matrix[:, 2] / full_scale
    prior = matrix[:, 4] / full_scale
    other = matrix[:, 3] / full_scale
    up = np.count_nonzero((prior < 0) & (decision > 0))
    down = np.count_nonzero((prior > 0) & (decision < 0))
    if min(up, down) < MIN_CASES:
        raise BlockError(f"{up} changes up and {down} changes down among {count} uses, "
                         f"at least {MIN_CASES} of each needed")
    differ = np.count_nonzero(other != prior)
    if min(differ, count - differ) < MIN_CASES:
        raise BlockError(f"the other path's latest decision differs from the path's previous one "
                         f"in {differ} of {count} uses, and at least {MIN_CASES} of each kind are needed")
    scaled = matrix / np.linalg.norm(matrix, axis=0)
    rank = np.linalg.matrix_rank(scaled)
    condition = float(np.linalg.cond(scaled))
    if rank < len(TERMS) or condition > CONDITION_LIMIT:
        raise BlockError(f"design matrix of rank {rank} of {len(TERMS)}, condition {condition:.3g}: "
                         "the pattern does not tell the terms apart")

    solution, *_ = np.linalg.lstsq(matrix, state, rcond=None)
    residual = state - matrix @ solution
    variance = float(residual @ residual) / (count - len(TERMS))
    covariance = variance * np.linalg.inv(matrix.T @ matrix)

    # the charge terms are the coefficients over the leak's; the carry stands alone
    kept, carry = solution[0], solution[TERMS.index("carry")]
    values = solution / kept
    jacobian = np.diag(np.full(len(TERMS), 1 / kept))
    jacobian[:, 0] = -solution / kept ** 2
    values[0] = kept / (1 - carry)
    jacobian[0] = 0.0
    jacobian[0, 0] = 1 / (1 - carry)
    jacobian[0, TERMS.index("carry")] = kept / (1 - carry) ** 2
    values[TERMS.index("carry")] = carry
    jacobian[TERMS.index("carry")] = 0.0
    jacobian[TERMS.index("carry"), TERMS.index("carry")] = 1.0
    derived = jacobian @ covariance @ jacobian.T
    errors = np.sqrt(np.diag(derived))
    return PathFit(dict(zip(TERMS, map(float, values))), dict(zip(TERMS, map(float, errors))), derived,
                   float(np.sqrt(np.mean(residual ** 2))), count, condition, float(pole))


def fit_paths(uses, warm_up=FIT_FROM_S):
    """Both paths' fits at the drift pole that leaves the least residual in the two."""
    best = None
    for pole in DRIFT_POLES:
        fits = {path: fit_path(path_list, pole, warm_up=warm_up) for path, path_list in uses.items()}
        total = sum(fit.rms_v ** 2 * fit.rows for fit in fits.values())
        if best is None or total < best[0]:
            best = (total, fits)
    return best[1]


# terms that act like a DAC weight at one lag, each with its sign in the charge once the
# loop has made VFS v equal to x in band: the input at the end of the delivery (lag -1),
# the DAC weight beyond the input weight, since the part they share multiplies x - v
# (lag 0), the input as sampling began and the other path's decision (lag 1), and the
# path's previous decision (lag 2); the direction term, a product of two decisions, has no
# lag of its own
STEP_TERMS = (("ahead", -1, 1), ("dac", 0, -1), ("behind", 1, 1), ("other", 1, 1), ("prior", 2, 1),
              ("turn", None, 1))


def step_fractions(fit):
    """Each STEP_TERMS term in fractions of the path's DAC step (its DAC weight times VFS a
    unit of decision), with their covariance."""
    index = {name: TERMS.index(name) for name in TERMS}
    dac = fit.values["dac"]
    values = []
    gradient = np.zeros((len(STEP_TERMS), len(TERMS)))
    for row, (name, _, _) in enumerate(STEP_TERMS):
        if name == "dac":
            values.append(1 - fit.values["k1"] / dac)
            gradient[row, index["k1"]] = -1 / dac
            gradient[row, index["dac"]] = fit.values["k1"] / dac ** 2
        else:
            values.append(fit.values[name] / dac)
            gradient[row, index[name]] = 1 / dac
            gradient[row, index["dac"]] = -fit.values[name] / dac ** 2
    return np.array(values), gradient @ fit.covariance @ gradient.T


def alternating_step(a, b):
    """Magnitude of the path-alternating part of the DAC weight at 5 MHz, in fractions of a
    DAC step, and its standard error: the sum over lags k of half each lagged term's path
    difference times exp(-j k pi/2)."""
    (values_a, covariance_a), (values_b, covariance_b) = a, b
    lagged = [row for row, (_, lag, _) in enumerate(STEP_TERMS) if lag is not None]
    weights = np.array([0.5 * sign * np.exp(-1j * lag * np.pi / 2)
                        for _, lag, sign in (STEP_TERMS[row] for row in lagged)])
    difference = (values_a - values_b)[lagged]
    covariance = (covariance_a + covariance_b)[np.ix_(lagged, lagged)]
    total = complex(weights @ difference)
    parts = np.vstack([weights.real, weights.imag])
    part_covariance = parts @ covariance @ parts.T
    magnitude = abs(total)
    if magnitude > 0:
        direction = np.array([total.real, total.imag]) / magnitude
        error = math.sqrt(float(direction @ part_covariance @ direction))
    else:
        error = math.sqrt(float(np.trace(part_covariance)) / 2)
    return magnitude, error


def settling_fraction(time, output, start, end, before, tail=0.4, guard=1e-9):
    """Remaining fraction of a phase's step at its end, from an exponential and a constant
    fitted to the last part of the phase. Returns the fraction and the time constant.
    A time constant longer than that part cannot be told from a drift, so it is capped
    there, which reads such a drift as its slope times the window."""
    final = np.interp(end - guard, time, output)
    step = final - before
    if abs(step) < 1e-3:
        raise BlockError(f"step of {step * 1e3:.2f} mV in the phase at {start * 1e9:.1f} ns")
    begin = end - tail * (end - start)
    window = (time >= begin) & (time <= end - guard)
    t = time[window] - begin
    u = output[window]
    if len(t) < 8:
        raise BlockError(f"{len(t)} points in the settling window at {start * 1e9:.1f} ns")

    def misfit(tau):
        basis = np.column_stack([np.ones(len(t)), np.exp(-t / tau)])
        solution, *_ = np.linalg.lstsq(basis, u, rcond=None)
        return float(np.sum((u - basis @ solution) ** 2)), tau, solution

    longest = end - guard - begin
    best = min((misfit(tau) for tau in np.geomspace(0.05e-9, longest, 150)), key=lambda item: item[0])
    best = min((misfit(tau) for tau in np.clip(best[1] * np.linspace(0.94, 1.06, 61), None, longest)),
               key=lambda item: item[0])
    _, tau, (_, amplitude) = best
    remaining = amplitude * math.exp(-(end - guard - begin) / tau)
    return abs(remaining) / abs(step), tau


def transfer_figures(waves, pattern=None, warm_up=FIT_FROM_S, record=None):
    uses = {path: path_uses(waves, path) for path in ("a", "b")}
    mark_other(uses["a"], uses["b"])
    mark_other(uses["b"], uses["a"])
    mark_earlier(uses["a"], uses["b"])
    if pattern is not None:
        for path in ("a", "b"):
            check_pattern(uses[path], pattern)
    time = column(waves, "time")
    output = column(waves, "v(u1p)") - column(waves, "v(u1n)")

    # each path's terms
    fits = fit_paths(uses, warm_up)
    if record is not None:
        Path(record).write_text(json.dumps({path: {"terms": TERMS, "values": fit.values,
                                                   "covariance": fit.covariance.tolist()}
                                            for path, fit in fits.items()}, indent=1))
    results = {}
    steps = {}
    for path, fit in fits.items():
        values, errors = fit.values, fit.errors
        if not 0.1 < values["k1"] < 0.5 or not 0.1 < values["dac"] < 0.5 or not 0.9 < values["leak"] < 1.02 \
                or fit.rms_v > 2e-3:
            raise BlockError(f"path {path}: fit out of range (k1 {values['k1']:.4f}, DAC weight "
                             f"{values['dac']:.4f}, leak {values['leak']:.5f}, rms {fit.rms_v * 1e3:.3f} mV)")
        steps[path] = step_fractions(fit)
        step_values, step_covariance = steps[path]
        for name, label in (("leak", "leak1"), ("k1", "k1"), ("dac", "k1_dac"), ("carry", "carry1"),
                            ("drift", "drift1")):
            results[f"{label}_{path}"] = values[name]
            results[f"{label}_{path}_se"] = errors[name]
        for row, (name, _, _) in enumerate(STEP_TERMS):
            results[f"{name}1_{path}_pct"] = 100 * step_values[row]
            results[f"{name}1_{path}_se_pct"] = 100 * math.sqrt(step_covariance[row, row])
        # offset at the input, through the path's input weight
        gradient = np.zeros(len(TERMS))
        gradient[TERMS.index("offset")] = 1 / values["k1"]
        gradient[TERMS.index("k1")] = -values["offset"] / values["k1"] ** 2
        results[f"offset1_{path}_mv"] = 1e3 * values["offset"] / values["k1"]
        results[f"offset1_{path}_se_mv"] = 1e3 * math.sqrt(gradient @ fit.covariance @ gradient)
        results[f"fit1_rms_{path}_mv"] = 1e3 * fit.rms_v
        results[f"fit1_uses_{path}"] = fit.rows

    # path differences
    a, b = fits["a"], fits["b"]
    ratio = a.values["k1"] / b.values["k1"]
    results["k1_path_diff"] = ratio - 1
    results["k1_path_diff_se"] = ratio * math.hypot(a.errors["k1"] / a.values["k1"],
                                                    b.errors["k1"] / b.values["k1"])
    for row, (name, _, _) in enumerate(STEP_TERMS):
        results[f"{name}1_diff_pct"] = 100 * (steps["a"][0][row] - steps["b"][0][row])
        results[f"{name}1_diff_se_pct"] = 100 * math.sqrt(steps["a"][1][row, row] + steps["b"][1][row, row])
    magnitude, error = alternating_step(steps["a"], steps["b"])
    results["coupling_image_pct"] = 100 * magnitude
    results["coupling_se_pct"] = 100 * error
    results["coupling_bound_pct"] = 100 * (magnitude + 2 * error)
    results["leak1"] = 0.5 * (a.values["leak"] + b.values["leak"])
    results["drift1_pole"] = a.pole
    results["fit1_rms_mv"] = 1e3 * max(a.rms_v, b.rms_v)
    results["fit1_uses"] = min(a.rows, b.rows)
    results["fit1_condition"] = max(a.condition, b.condition)

    # settling of every large step with a steady input; where the input moves in the
    # middle of a phase its coupling drifts the output, which would read as a slow tail
    worst = (0.0, 0.0)
    steady = 0
    for path in ("a", "b"):
        for use in uses[path]:
            steady_input = abs(use.ending - use.sampled) < 1e-3
            if use.end > WARM_UP_S and abs(use.state - use.before) > 0.05 and steady_input:
                fraction, tau = settling_fraction(time, output, use.start, use.end, use.before)
                steady += 1
                if fraction >= worst[0]:
                    worst = (fraction, tau)
    if not steady:
        raise BlockError("no large step with a steady input to read the settling from")
    results["settle1"] = float(worst[0])
    results["settle1_tau_ns"] = 1e9 * float(worst[1])
    results["settle1_steps"] = steady
    return {name: float(value) for name, value in results.items()}


# comparator

def comparator_figures(nominal, samples, resolution_mv):
    """Offset as the trip point after a negative decision, as the comparator bench reads it;
    hysteresis as the nominal trip point after a negative decision less the one after a
    positive decision."""
    negative, positive = nominal
    for value in (negative, positive, *samples):
        if abs(value) > COMPARATOR_SEARCH_MV - 2 * resolution_mv:
            raise BlockError(f"comparator trip point {value:.3f} mV at the edge of the search")
    if max(samples) - min(samples) < resolution_mv:
        raise BlockError("the comparator samples give one offset: mismatch is not on")
    return {
        "comparator_offset_mv": float(max(abs(value) for value in samples)),
        "comparator_offset_nominal_mv": negative,
        "comparator_offset_sigma_mv": float(np.std(samples, ddof=1)),
        "comparator_hysteresis_mv": negative - positive,
        "comparator_samples": len(samples),
    }


# clock

def time_average(time, signal, begin, end):
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.concatenate(([np.interp(begin, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - begin))


def spacing_errors(waves, start=SPACING_START_S, cycles=SPACING_CYCLES):
    """P2A's falling edge less P1A's, less 50 ns, in each cycle, as the clkgen bench measures
    them: both edges are the first after the middle of the cycle, at half the mean VDDC."""
    time = column(waves, "time")
    period = 2 * HALF_PERIOD_S
    half = 0.5 * time_average(time, column(waves, "v(vddc)"), start, start + cycles * period)
    first = crossings(time, column(waves, "v(p1a)"), half, False)
    second = crossings(time, column(waves, "v(p2a)"), half, False)
    errors = []
    for cycle in range(cycles):
        middle = start + cycle * period + HALF_PERIOD_S
        p1a = first[first > middle]
        p2a = second[second > middle]
        if not len(p1a) or not len(p2a):
            raise BlockError(f"no P1A or P2A falling edge after {middle * 1e9:.0f} ns")
        errors.append(float(p2a[0] - p1a[0] - HALF_PERIOD_S))
    return errors


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BlockError("no value to take the worst of")
    return max(values, key=abs)


def clock_figures(errors):
    """Each edge time's worst spacing error with its sign, and the worst of them."""
    result = {}
    worst = []
    for edge, values in errors.items():
        value = worst_signed(values)
        worst.append(value)
        result[f"clock_skew_{edge.rstrip('n').replace('.', '')}_ps"] = 1e12 * value
    result["clock_skew_ps"] = 1e12 * worst_signed(worst)
    return result


def phase_loads(netlist_text, macro_text, res2_text):
    """Capacitance in fF on each output of clkgen and dacdrv in the macro, and res1's part of it.

    res1 comes from the netlist the bench is given (extracted once drawn), res2 from its
    SPICE level over the schematic cells, and the top level adds its wire estimates. A net
    that reaches res1 but meets nothing inside it is refused, because a renamed or lost
    port would otherwise leave that phase unloaded."""
    cells = subckts("\n".join((netlist_text, res2_text, macro_text)))
    res1_model, res1_ports = instance_ports(cells, "tulbpsd", "xres1")
    if res1_model != "res1":
        raise BlockError(f"xres1 in the macro is a {res1_model}")
    loads, res1_part = {}, {}
    for net in CLOCK_OUTPUTS + DAC_OUTPUTS:
        port = res1_ports.get(net.lower())
        if port is not None:
            res1_part[net] = net_load_ff(cells, "res1", port)
            if res1_part[net] <= 0:
                raise BlockError(f"res1 in the netlist has nothing on its port {port.upper()} ({net})")
        loads[net] = net_load_ff(cells, "tulbpsd", net, skip=DRIVERS)
        if loads[net] <= 0:
            raise BlockError(f"nothing loads {net} in the macro")
    missing = [net for net in CLOCK_OUTPUTS if net != "STROBE" and net not in res1_part]
    if missing:
        raise BlockError(f"the macro does not take {', '.join(missing)} to res1")
    return loads, res1_part


def load_lines(loads):
    return "\n".join(f"cload_{net.lower()} {net} 0 {value:.2f}f" for net, value in loads.items())


# noise

def noise_totals(path):
    """Integrated output noise (V rms) of each source from a 'print all' of a noise2 plot."""
    text = _read(Path(path))
    totals = {}
    for line in text.splitlines():
        match = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)", line)
        if match:
            totals[match.group(1).lstrip("._")] = float(match.group(2))
    if "" not in totals:
        raise BlockError(f"{Path(path).name}: no onoise_total")
    return totals


def source_total(totals, instance):
    """A device's integrated noise, summed in power over its parts (rbody, rhead...)."""
    keys = [key for key in totals if re.search(rf"(^|\.){re.escape(instance)}\.", key)
            and not re.search(r"_(thermal|1overf)$|\.(id|1overf|igs|igd|igb|rd|rs|rg|flicker)$", key)]
    return math.sqrt(sum(totals[key] ** 2 for key in keys)), len(keys)


def inband_dbfs(sigma):
    """In-band share of a white per-sample noise, against a full-scale sine."""
    return 10 * math.log10(sigma ** 2 * BAND_HZ / (SAMPLE_RATE_HZ / 2) / SINE_POWER_V2)


def noise_figures(u1_totals, sample_totals, state_totals, k1, cs_farad, temperature_c, poly):
    """Per-sample noise referred to the input: the output's (or Ci's) over k1, and the
    sampling capacitor's, added in power."""
    kelvin = temperature_c + 273.15
    u1 = u1_totals[""]
    sample = sample_totals[""]
    state = state_totals[""]
    keepers = [key for key in list(u1_totals) + list(sample_totals) if re.search(r"(^|\.)x[hg]\d", key)]
    if keepers:
        raise BlockError(f"keeper {keepers[0]} makes noise")
    poly_power = 0.0
    found = 0
    for instance in poly:
        value, parts = source_total(u1_totals, f"xres1.{instance}")
        if not parts:
            raise BlockError(f"poly resistor {instance} is missing from the noise summary")
        poly_power += value ** 2
        found += 1
    if poly and poly_power == 0:
        raise BlockError("the poly resistors make no noise")
    sigma = math.sqrt((u1 / k1) ** 2 + sample ** 2)
    sigma_state = math.sqrt((state / k1) ** 2 + sample ** 2)
    ktc = math.sqrt(2 * BOLTZMANN * kelvin / cs_farad)
    return {
        "noise_u1_uv": 1e6 * u1,
        "noise_ci1_uv": 1e6 * state,
        "noise_sampling_uv": 1e6 * sample,
        "noise_sampling_2ktc_uv": 1e6 * ktc,
        "noise_sampling_ratio": (sample / ktc) ** 2,
        "noise_poly_res_uv": 1e6 * math.sqrt(poly_power),
        "noise_poly_res_count": found,
        "noise_in_v": sigma,
        "noise_inband_dbfs": inband_dbfs(sigma),
        "noise_in_ci_v": sigma_state,
        "noise_inband_ci_dbfs": inband_dbfs(sigma_state),
    }


# OTA output range

def output_range(inputs, outputs):
    """Differential output at which the incremental gain has fallen to half its value at zero,
    the smaller of both polarities, from a swept DC transfer curve. Each slope is read
    between neighbouring points and placed at their mean output."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 5 or len(inputs) != len(outputs):
        raise BlockError(f"{len(inputs)} input and {len(outputs)} output points in the transfer curve")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)) or not np.all(np.diff(inputs) > 0):
        raise BlockError("the transfer curve's input does not rise monotonically")
    level = 0.5 * (outputs[1:] + outputs[:-1])
    slope = np.diff(outputs) / np.diff(inputs)
    if not level[0] < 0 < level[-1]:
        raise BlockError(f"the transfer curve runs from {level[0]:.3f} to {level[-1]:.3f} V, not through zero")
    zero = float(np.interp(0.0, level, slope))
    if zero <= 0:
        raise BlockError(f"gain {zero:.3g} at zero output")
    edges = []
    for side in (1, -1):
        order = np.argsort(side * level)
        distance = np.concatenate(([0.0], (side * level)[order]))
        gain = np.concatenate(([zero], slope[order]))
        keep = distance >= 0
        distance, gain = distance[keep], gain[keep]
        below = np.nonzero(gain < zero / 2)[0]
        if not len(below):
            raise BlockError(f"the gain does not fall to half within {side * distance[-1]:+.3f} V")
        index = below[0]
        fraction = (gain[index - 1] - zero / 2) / (gain[index - 1] - gain[index])
        edges.append(float(distance[index - 1] + fraction * (distance[index] - distance[index - 1])))
    return {"range_v": min(edges), "range_positive_v": edges[0], "range_negative_v": edges[1],
            "swing_gain_db": 20 * math.log10(zero)}


def check_operating_point(values, deck):
    if values["op_vg_err_mv"] > 20 or values["op_ocm_err_mv"] > 50 or values["op_boot_min_v"] < 0.5:
        raise BlockError(f"{deck}: operating point check failed {values}")


# res2 settling

def delivery_windows(time, main, advanced):
    """(start, end) of every delivery: the main phase's rise to the advanced phase's fall."""
    half = 0.5 * float(np.max(main))
    starts = crossings(time, main, half, True)
    ends = crossings(time, advanced, half, False)
    windows = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            windows.append((float(start), float(later[0])))
    return windows


def res2_settling(waves, begin=SETTLE2_FROM_S):
    """Worst remaining fraction of w2's step at the end of a delivery after begin, read as
    settling_fraction reads res1, over both paths' steps above 50 mV."""
    time = column(waves, "time")
    plus = column(waves, "v(xdut.w2p)")
    minus = column(waves, "v(xdut.w2n)")
    output = plus - minus
    common = 0.5 * (plus + minus) - column(waves, "v(vcm)")
    worst = (0.0, 0.0)
    steps = 0
    for main, advanced in (("v(xdut.p1)", "v(xdut.p1a)"), ("v(xdut.p2)", "v(xdut.p2a)")):
        for start, end in delivery_windows(time, column(waves, main), column(waves, advanced)):
            if start < begin:
                continue
            drift = float(np.interp(end - SETTLE2_READ_S, time, common))
            if abs(drift) > SETTLE2_COMMON_MODE_V:
                raise BlockError(f"w2's common mode {1e3 * drift:+.0f} mV from VCM at {end * 1e9:.1f} ns")
            before = float(np.interp(start - 5e-9, time, output))
            if abs(np.interp(end - SETTLE2_READ_S, time, output) - before) <= 0.05:
                continue
            fraction, tau = settling_fraction(time, output, start, end, before)
            steps += 1
            if fraction >= worst[0]:
                worst = (fraction, tau)
    if steps < SETTLE2_MIN_STEPS:
        raise BlockError(f"{steps} steps of w2 above 50 mV after {begin * 1e9:.0f} ns, "
                         f"at least {SETTLE2_MIN_STEPS} needed")
    return {"settle2": float(worst[0]), "settle2_tau_ns": 1e9 * float(worst[1]), "settle2_steps": steps}


def macro_body(path=ROOT / "spice" / "tulbpsd.spice"):
    """The macro's subcircuit as its netlist gives it."""
    match = re.search(r"^\.subckt tulbpsd\b.*?^\.ends\b[^\n]*", _read(Path(path)), re.S | re.M | re.I)
    if not match:
        raise BlockError(f"no .subckt tulbpsd in {path}")
    return match.group(0)


# blocks

class Corner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BlockError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = spice_environment(self.folder)
        self.res1 = subckt_lines(self.netlist.read_text(), "res1")
        self.banks = group_banks(capacitors(self.res1))
        self.cpu = {}

    def run(self, block, deck, timeout):
        result = run_ngspice(deck, timeout, self.environment)
        self.cpu[block] = self.cpu.get(block, 0.0) + result.cpu_s
        return result

    def deck(self, template, name, header=None, **tokens):
        return render(template, self.folder, name, header or self.header, self.netlist, **tokens)

    def seeded_header(self, seed):
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(self.header.read_text(), seed))
        return path

    def ota(self):
        log = self.run("ota", self.deck("ota_gain.sp", "ota_gain.sp"), TIMEOUT_S["ota"]).log
        values = figures(log, ["op_vg_err_mv", "op_ocm_err_mv", "op_boot_min_v", "ota1_gain_db",
                               "ota2_gain_db", "beta1", "beta2"], "ota_gain")
        check_operating_point(values, "ota_gain")
        return {name: values[name] for name in ("ota1_gain_db", "ota2_gain_db", "beta1", "beta2")}

    def transfer(self):
        pattern = transfer_pattern()
        deck = self.deck("res1_transfer.sp", "res1_transfer.sp", **transfer_tokens(pattern))
        log = self.run("transfer", deck, TIMEOUT_S["transfer"]).log
        iterations = re.search(r"^Transient iterations\s*=\s*(\d+)\s*$", log, re.M)
        if not iterations:
            raise BlockError("res1_transfer: no transient iteration count in the log")
        results = transfer_figures(read_waves(self.folder / "res1_transfer.txt"), pattern,
                                   record=self.folder / "res1_transfer_fit.json")
        results["transfer_iterations"] = float(iterations.group(1))
        return results

    def caps(self):
        samples = []
        names = [f"cap_{bank_name(key)}_ff" for key in self.banks]
        for seed in CAP_SEEDS:
            deck = self.folder / f"cap_banks_seed{seed}.sp"
            deck.write_text(cap_deck(self.banks, self.seeded_header(seed)))
            values = figures(self.run("caps", deck, TIMEOUT_S["caps"]).log, names, deck.name)
            samples.append({name[4:-3]: value * 1e-15 for name, value in values.items()})
        result = path_mismatch(samples)
        result["k1_mismatch_3sigma_plan"] = plan_mismatch_3sigma(averaged=False)
        result["k1_mismatch_3sigma_plan_averaged"] = plan_mismatch_3sigma(averaged=True)
        result["cs1_b_ff"] = 1e15 * float(np.mean([0.5 * (s["cs_b_p"] + s["cs_b_n"]) for s in samples]))
        return result

    def noise(self):
        topp, botp = bank_nets()[("b", "cs", "p")]
        topn, botn = bank_nets()[("b", "cs", "n")]
        cipl, cipr = bank_nets()[("a", "ci", "p")]
        cinl, cinr = bank_nets()[("a", "ci", "n")]
        deck = self.deck("res1_noise.sp", "res1_noise.sp", TOPP=f"xres1.{topp}", BOTP=f"xres1.{botp}",
                         TOPN=f"xres1.{topn}", BOTN=f"xres1.{botn}", CIPL=f"xres1.{cipl}",
                         CIPR=f"xres1.{cipr}", CINL=f"xres1.{cinl}", CINR=f"xres1.{cinr}")
        log = self.run("noise", deck, TIMEOUT_S["noise"]).log
        check = figures(log, ["op_ok", "op_vg_err_mv", "op_ocm_err_mv", "op_boot_min_v"], "res1_noise")
        if check["op_ok"] != 1:
            raise BlockError(f"res1_noise: operating point check failed {check}")
        return {"u1": noise_totals(self.folder / "res1_noise_u1.txt"),
                "sample": noise_totals(self.folder / "res1_noise_sample.txt"),
                "state": noise_totals(self.folder / "res1_noise_state.txt")}

    def comparator(self):
        def trips(deck, timeout, both):
            names = ["trip_after_neg_mv", "history_errors"] + (["trip_after_pos_mv"] if both else [])
            values = figures(self.run("comparator", deck, timeout).log, names, deck.name)
            if values["history_errors"]:
                raise BlockError(f"{deck.name}: the 50 mV decisions before the probes were wrong in "
                                 f"{values['history_errors']:.0f} runs")
            return values

        search = COMPARATOR_SEARCH_MV / 1e3
        nominal = trips(self.deck("comparator_trip.sp", "comparator_trip.sp", MISMATCH="", BOTH=1,
                                  STEPS=COMPARATOR_STEPS_NOMINAL, SEARCH=search, STOP="200n"),
                        TIMEOUT_S["comparator_nominal"], True)
        samples = []
        for seed in COMPARATOR_SEEDS:
            deck = self.deck("comparator_trip.sp", f"comparator_trip_seed{seed}.sp",
                             header=self.seeded_header(seed), MISMATCH=".param MC_MM_SWITCH=1", BOTH=0,
                             STEPS=COMPARATOR_STEPS_SAMPLE, SEARCH=search, STOP="110n")
            samples.append(trips(deck, TIMEOUT_S["comparator_sample"], False)["trip_after_neg_mv"])
        result = comparator_figures((nominal["trip_after_neg_mv"], nominal["trip_after_pos_mv"]), samples,
                                    2 * COMPARATOR_SEARCH_MV / 2 ** COMPARATOR_STEPS_SAMPLE)
        result["comparator_resolution_mv"] = 2 * COMPARATOR_SEARCH_MV / 2 ** COMPARATOR_STEPS_NOMINAL
        return result

    def swing(self):
        log = self.run("swing", self.deck("ota_swing.sp", "ota_swing.sp"), TIMEOUT_S["swing"]).log
        check_operating_point(figures(log, ["op_vg_err_mv", "op_ocm_err_mv", "op_boot_min_v"], "ota_swing"),
                              "ota_swing")
        result = {}
        for ota in (1, 2):
            waves = read_waves(self.folder / f"ota_swing_{ota}.txt", scale="v-sweep")
            found = output_range(column(waves, f"in{ota}"), column(waves, f"out{ota}"))
            for name, value in found.items():
                result[f"ota{ota}_{name}"] = value
        return result

    def clock(self):
        loads, res1_part = phase_loads(self.netlist.read_text(), macro_body(),
                                       _read(ROOT / "spice" / "res2.spice"))
        errors = {}
        for edge in SKEW_EDGES:
            folder = self.folder / f"clock_skew_{edge}"
            folder.mkdir(exist_ok=True)
            deck = render("clock_skew.sp", folder, "clock_skew.sp", self.header, self.netlist, EDGE=edge,
                          PHASE_LOADS=load_lines(loads))
            self.run("clock", deck, TIMEOUT_S["clock"])
            errors[edge] = spacing_errors(read_waves(folder / "clock_skew.txt"))
        result = clock_figures(errors)
        for net in ("P1A", "P2A"):
            result[f"clock_load_{net.lower()}_ff"] = loads[net]
            result[f"clock_load_{net.lower()}_res1_ff"] = res1_part[net]
        return result

    def settle2(self):
        deck = self.deck("res2_settling.sp", "res2_settling.sp", MACRO=macro_body(),
                         FREQ=SETTLE2_FREQUENCY_HZ, STOP=SETTLE2_STOP)
        self.run("settle2", deck, TIMEOUT_S["settle2"])
        return res2_settling(read_waves(self.folder / "res2_settling.txt"))


def measure(folder, header, netlist):
    """Every block parameter at the corner of header and netlist; runs in folder."""
    corner = Corner(folder, header, netlist)
    results = {}
    # the transient runs beside the short blocks, so never more than two ngspice at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        transfer = pool.submit(corner.transfer)

        def short_blocks():
            found = {}
            for block in (corner.ota, corner.caps, corner.comparator, corner.clock):
                found.update(block())
            return found, corner.noise()
        short = pool.submit(short_blocks)
        # queued behind the first of the two to finish
        later = [pool.submit(corner.settle2), pool.submit(corner.swing)]
        found, noise = short.result()
        results.update(found)
        results.update(transfer.result())
        for block in later:
            results.update(block.result())
    # the swept curve and the .ac run must see the same OTA in the same state
    for ota in (1, 2):
        if abs(results[f"ota{ota}_swing_gain_db"] - results[f"ota{ota}_gain_db"]) > 1.0:
            raise BlockError(f"OTA{ota}: gain {results[f'ota{ota}_swing_gain_db']:.2f} dB at zero in the swing "
                             f"run against {results[f'ota{ota}_gain_db']:.2f} dB at 1 kHz")
    k1 = 0.5 * (results["k1_a"] + results["k1_b"])
    results.update(noise_figures(noise["u1"], noise["sample"], noise["state"], k1, results["cs1_b_ff"] * 1e-15,
                                 header_temperature(corner.header.read_text()), resistors(corner.res1)))
    for block, seconds in corner.cpu.items():
        results[f"block_cpu_s_{block}"] = seconds
    return results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"blocks: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        results = measure(folder, header, netlist)
    except (BlockError, WaveformError, NetlistError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), **results}
    (folder / "model_params.json").write_text(json.dumps(record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
