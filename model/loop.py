"""Behavioural loop of the double-sampled bandpass modulator.

The switch schedule below is the source of the loop: each resonator path
samples in one phase, delivers in the next into its own integrating pair,
and is reconnected with its sides exchanged at every use. The difference
equations are derived from that schedule, simulated path by path, and the
capacitor ratios are chosen from an amplitude sweep."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from measure.spectrum import FS, F_CARRIER, NFFT, sndr_db, tone_fit  # noqa: E402

FULL_SCALE_V = 0.8          # VREFP - VREFN, differential peak
STATE_LIMIT_V = 0.7         # design target for |u1|, |w2|
OTA_RANGE_V = 0.9           # the OTAs' planned output range; a peak beyond it is not counted
THERMAL_DBFS = -87.0        # in-band thermal noise estimate at 85 C, Cs1 = 0.6 pF
PLAN_K1 = 0.25
CHOSEN = (0.25, 0.6, 0.4)   # k1, c1, a2 as built; the search must rank them first
UNIT_FF = 120.0             # one cap_mim_m3_1 unit
CI1_UNITS = 20
CI2_UNITS = 5

# OTA DC gain and delivery-phase feedback factors (OTA1, OTA2) at each corner,
# from ota_loop with res1's extracted wiring
CORNER_OTA = {
    "tt": {"gain_db": 53.04, "beta": (0.647, 0.371)},
    "ss_cold": {"gain_db": 55.18, "beta": (0.667, 0.389)},
    "ff_hot": {"gain_db": 48.26, "beta": (0.626, 0.354)},
}


@dataclass(frozen=True)
class Resonator:
    name: str
    sample_from: str        # "x" or the previous resonator's output
    sample_ratio: float     # Cs / Ci
    dac_ratio: float        # Cd / Ci (the shared Cs1 carries the DAC in res1)
    dac_delay: int          # phases from decision to delivery, set by the pipeline
    dac_sign: int           # +1 adds v, -1 subtracts it


# Phases a path waits between two uses of the OTA, and the sign of its
# integrating pair when it is reconnected with its sides exchanged.
PATH_PERIOD = 2
EXCHANGE_SIGN = -1
SAMPLE_DELAY = 1            # sampled in one phase, delivered in the next


def schedule(k1, c1, a2):
    """The two resonators as the switch schedule builds them."""
    return (
        Resonator("u1", "x", k1, k1, 3, -1),
        Resonator("w2", "u1", c1, a2, 2, +1),
    )


def equations(resonators):
    """The difference equations that the schedule gives, as text."""
    lines = []
    for res in resonators:
        dac = "-" if res.dac_sign < 0 else "+"
        if res.sample_from == "x" and res.dac_ratio == res.sample_ratio:
            body = f"{res.sample_ratio:g} (x[n-{SAMPLE_DELAY}] {dac} v[n-{res.dac_delay}])"
        else:
            body = (f"{res.sample_ratio:g} {res.sample_from}[n-{SAMPLE_DELAY}] "
                    f"{dac} {res.dac_ratio:g} v[n-{res.dac_delay}]")
        self_sign = "-" if EXCHANGE_SIGN < 0 else "+"
        lines.append(f"{res.name}[n] = {self_sign}{res.name}[n-{PATH_PERIOD}] + {body}")
    lines.append("v[n] = sign(w2[n])")
    return lines


def loop_filter_poles(resonators, gain=1.0):
    """Poles of the noise transfer function for a linear quantizer gain."""
    size = 16
    # state vector: u1, w2 and v histories, built by one step of the equations
    def step_matrix():
        names = ["u1", "w2", "v"]
        index = {(name, lag): i for i, (name, lag) in
                 enumerate((n, l) for n in names for l in range(1, 6))}
        dim = len(index)
        matrix = np.zeros((dim, dim))
        new = {}
        for res in resonators:
            row = np.zeros(dim)
            row[index[(res.name, PATH_PERIOD)]] += EXCHANGE_SIGN
            if res.sample_from != "x":
                row[index[(res.sample_from, SAMPLE_DELAY)]] += res.sample_ratio
            row[index[("v", res.dac_delay)]] += res.dac_sign * res.dac_ratio
            new[res.name] = row
        new["v"] = gain * new["w2"]
        for name in names:
            matrix[index[(name, 1)]] = new[name]
            for lag in range(2, 6):
                matrix[index[(name, lag)], index[(name, lag - 1)]] = 1.0
        return matrix
    del size
    return np.linalg.eigvals(step_matrix())


def leak_factors(gain_db, betas):
    """Charge kept per use of a path when the OTA has finite gain A.

    The virtual ground sits at -vout/A, so the integrating pair keeps
    1/(1 + 1/(A beta)) of what an ideal OTA would leave on it."""
    gain = 10 ** (gain_db / 20)
    return tuple(1.0 / (1.0 + 1.0 / (gain * beta)) for beta in betas)


def simulate(resonators, x, thermal_dbfs=None, seed=1, clip_v=None, leak=None):
    """Path-level simulation of the schedule. Returns v, u1, w2 (u1, w2 in volts).

    leak holds one kept-charge factor a resonator (see leak_factors); None is
    an ideal OTA."""
    count = len(x)
    rng = np.random.default_rng(seed)
    if thermal_dbfs is not None:
        # white noise whose in-band share (100 kHz of fs/2) sits at thermal_dbfs
        sigma = 10 ** (thermal_dbfs / 20) / math.sqrt(2) * math.sqrt((FS / 2) / 100e3)
        x = x + rng.normal(0.0, sigma, count)
    # one entry a resonator: its source, ratios, DAC delay and sign, leak and clip, in
    # plain Python lists because this loop sets the cost of every sweep
    stages = []
    outputs = []
    for index, res in enumerate(resonators):
        source = None if res.sample_from == "x" else [r.name for r in resonators].index(res.sample_from)
        stages.append((source, res.sample_ratio, res.dac_sign * res.dac_ratio, res.dac_delay,
                       1.0 if leak is None else leak[index]))
        outputs.append([0.0] * count)
    limit = None if clip_v is None else clip_v / FULL_SCALE_V
    inputs = [float(value) for value in x]
    decisions = [0.0] * count
    # each path keeps its integrating pair's charge in its own frame
    held = [[0.0, 0.0] for _ in resonators]
    uses = [[0, 0] for _ in resonators]
    last = len(resonators) - 1
    for n in range(count):
        path = n % 2
        for index, (source, ratio, dac, delay, kept) in enumerate(stages):
            record = inputs if source is None else outputs[source]
            sampled = record[n - SAMPLE_DELAY] if n >= SAMPLE_DELAY else 0.0
            decision = decisions[n - delay] if n >= delay else 0.0
            charge = ratio * sampled + dac * decision
            # straight on even uses, crossed on odd ones
            frame = 1.0 if uses[index][path] % 2 == 0 else float(EXCHANGE_SIGN)
            state = (held[index][path] + frame * charge) * kept
            if limit is not None:
                state = max(-limit, min(limit, state))
            held[index][path] = state
            uses[index][path] += 1
            outputs[index][n] = frame * state
        decisions[n] = 1.0 if outputs[last][n] >= 0 else -1.0
    return (np.array(decisions), np.array(outputs[0]) * FULL_SCALE_V,
            np.array(outputs[1]) * FULL_SCALE_V)


def simulate_equations(resonators, x):
    """The derived difference equations, for cross-checking the path simulation."""
    count = len(x)
    state = {res.name: np.zeros(count) for res in resonators}
    v = np.zeros(count)
    for n in range(count):
        for res in resonators:
            source = x if res.sample_from == "x" else state[res.sample_from]
            previous = state[res.name][n - PATH_PERIOD] if n >= PATH_PERIOD else 0.0
            sampled = source[n - SAMPLE_DELAY] if n >= SAMPLE_DELAY else 0.0
            decision = v[n - res.dac_delay] if n >= res.dac_delay else 0.0
            state[res.name][n] = (EXCHANGE_SIGN * previous + res.sample_ratio * sampled
                                  + res.dac_sign * res.dac_ratio * decision)
        v[n] = 1.0 if state[resonators[-1].name][n] >= 0 else -1.0
    return v, state[resonators[0].name] * FULL_SCALE_V, state[resonators[1].name] * FULL_SCALE_V


def carrier(amplitude_dbfs, count, settle=512, phase=0.3):
    """A coherent carrier near 5 MHz, an odd number of cycles in the record."""
    cycles = NFFT // 4 + 11
    frequency = cycles * FS / NFFT
    n = np.arange(count + settle)
    return frequency, 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * frequency * n / FS + phase)


def run_point(resonators, amplitude_dbfs, thermal_dbfs=None, settle=512, leak=None, phase=0.3):
    frequency, x = carrier(amplitude_dbfs, NFFT, settle, phase)
    v, u1, w2 = simulate(resonators, x, thermal_dbfs, leak=leak)
    bits = v[settle:]
    return (sndr_db(bits, frequency=frequency),
            float(np.max(np.abs(u1))), float(np.max(np.abs(w2))))


SWEEP_DBFS = tuple(range(-60, -9, 5)) + tuple(range(-9, 0))
PEAK_DBFS = tuple(range(-9, 0))
# a figure is trusted only when it holds over the carrier's start phase
START_PHASES = tuple(k * math.pi / 8 for k in range(16))


def sweep(resonators, amplitudes=SWEEP_DBFS, thermal_dbfs=None, leak=None, phases=START_PHASES):
    """(amplitude, median SNDR, largest |u1|, largest |w2|, lowest SNDR) over the start phases."""
    points = []
    for amplitude in amplitudes:
        runs = [run_point(resonators, amplitude, thermal_dbfs, leak=leak, phase=phase)
                for phase in phases]
        values = [run[0] for run in runs]
        points.append((amplitude, float(np.median(values)), max(run[1] for run in runs),
                       max(run[2] for run in runs), min(values)))
    return points


def holes(points, tolerance_db=3.0):
    """Amplitudes up to -3 dBFS where SNDR falls below a lower amplitude's by more than the tolerance."""
    found = []
    best = -math.inf
    for amplitude, value, *_ in points:
        if amplitude <= -3 and value < best - tolerance_db:
            found.append(amplitude)
        best = max(best, value)
    return found


def stable(resonators, gains=(0.5, 1.0, 2.0)):
    return all(np.max(np.abs(loop_filter_poles(resonators, g))) < 1 for g in gains)


def thermal_for(k1):
    """kT/C noise scales with 1/Cs1, and Cs1 = k1 Ci1 with Ci1 fixed."""
    return THERMAL_DBFS + 10 * math.log10(PLAN_K1 / k1)


def choose(k1_units=(4, 5, 6), c1_units=(2, 3, 4), a2_units=(1, 2, 3), amplitudes=SWEEP_DBFS,
           phases=(0.3,)):
    """Search ratios of whole capacitor units. Stable sets with states within
    target are ranked by their holes (with thermal noise as dither), then by the
    worse SNDR of -6 and -3 dBFS, each the median over the start phases. `make
    model` with --search takes all sixteen start phases (about 27 x 20 x 16 runs)."""
    candidates = []
    for cs1, cs2, cd2 in itertools.product(k1_units, c1_units, a2_units):
        k1, c1, a2 = cs1 / CI1_UNITS, cs2 / CI2_UNITS, cd2 / CI2_UNITS
        resonators = schedule(k1, c1, a2)
        if not stable(resonators):
            continue
        points = sweep(resonators, amplitudes, thermal_for(k1), phases=phases)
        at = {p[0]: p for p in points}
        if at[-3][2] > STATE_LIMIT_V or at[-3][3] > STATE_LIMIT_V:
            continue
        score = min(at[-6][1], at[-3][1])
        candidates.append((len(holes(points)), -score, (k1, c1, a2), points))
    if not candidates:
        raise RuntimeError("no coefficient set keeps its states within target")
    candidates.sort(key=lambda item: item[:2])
    return [(count, -score, ratios, points) for count, score, ratios, points in candidates]


def short_record_tones(resonators, leak=None, amplitude_dbfs=-6.0, length=256, records=64):
    """The 5 MHz tone of consecutive short records of one run at -6 dBFS, in dB of the
    input, by the weighted fit and by an unweighted one, as the modulator's function
    row reads it. Returns both lists and the weighted tone of the first 8192 samples."""
    settle = 512
    count = max(NFFT, length * records)
    amplitude = 10 ** (amplitude_dbfs / 20)
    n = np.arange(settle + count)
    v, _, _ = simulate(resonators, amplitude * np.sin(2 * np.pi * F_CARRIER * n / FS + 0.3),
                       THERMAL_DBFS, leak=leak)
    record = v[settle:]

    def tone_db(samples, beta="kaiser"):
        value = tone_fit(samples, F_CARRIER, FS) if beta == "kaiser" else \
            tone_fit(samples, F_CARRIER, FS, beta=None)
        return 20 * math.log10(value[0] / amplitude)

    pieces = [record[k * length:(k + 1) * length] for k in range(records)]
    weighted = [tone_db(piece) for piece in pieces]
    plain = [tone_db(piece, None) for piece in pieces]
    return weighted, plain, tone_db(record[:NFFT])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--search", action="store_true", help="search the unit-ratio grid")
    parser.add_argument("--k1", type=float, default=CHOSEN[0])
    parser.add_argument("--c1", type=float, default=CHOSEN[1])
    parser.add_argument("--a2", type=float, default=CHOSEN[2])
    args = parser.parse_args(argv)

    if args.search:
        ranked = choose(phases=START_PHASES)
        print(f"coefficient search, medians over {len(START_PHASES)} start phases")
        for count, score, (k1, c1, a2), points in ranked[:6]:
            at = {p[0]: p for p in points}
            print(f"k1 {k1:.3f}  c1 {c1:.3f}  a2 {a2:.3f}  holes {count}  "
                  f"worse of -6/-3 dBFS SNDR {score:.1f} dB  "
                  f"-3 dBFS states {at[-3][2]:.3f} {at[-3][3]:.3f} V")
        print(f"search_best = {ranked[0][2][0]:g} {ranked[0][2][1]:g} {ranked[0][2][2]:g}")
        built = [item for item in ranked if item[2] == CHOSEN]
        print(f"search_built_rank = {ranked.index(built[0]) + 1 if built else 0}")
        print(f"search_built_behind_best_db = "
              f"{ranked[0][1] - built[0][1] if built else float('nan'):.2f}")
    k1, c1, a2 = args.k1, args.c1, args.a2

    resonators = schedule(k1, c1, a2)
    print("equations from the switch schedule:")
    for line in equations(resonators):
        print("  " + line)
    poles = loop_filter_poles(resonators)
    print(f"largest pole radius = {np.max(np.abs(poles)):.4f}")
    print(f"poles_inside = {int(stable(resonators))}")

    points = sweep(resonators)
    noisy = sweep(resonators, thermal_dbfs=THERMAL_DBFS)
    print(f"median and lowest over {len(START_PHASES)} carrier start phases; states the largest")
    print("amplitude_dbfs  sqnr_db  lowest  sndr_db  lowest  peak_u1_v  peak_w2_v")
    for (amplitude, value, u1, w2, low), (_, with_noise, _, _, low_noise) in zip(points, noisy):
        print(f"{amplitude:14d}  {value:7.1f}  {low:6.1f}  {with_noise:7.1f}  {low_noise:6.1f}  "
              f"{u1:9.3f}  {w2:9.3f}")
    at = {p[0]: p for p in points}
    found = holes(noisy)
    print("holes_dbfs = " + (" ".join(str(a) for a in found) if found else "none"))
    print(f"holes = {len(found)}")
    print(f"sqnr_3dbfs_db = {at[-3][1]:.2f}")
    print(f"peak_u1_v = {at[-3][2]:.3f}")
    print(f"peak_w2_v = {at[-3][3]:.3f}")
    print(f"sndr_3dbfs_thermal_db = {dict((p[0], p) for p in noisy)[-3][1]:.2f}")

    print(f"peak over the amplitudes whose states stay within {OTA_RANGE_V} V")
    print("corner   gain_db  leak_u1   leak_w2   sndr_peak_db  at_dbfs")
    for corner, ota in CORNER_OTA.items():
        leak = leak_factors(ota["gain_db"], ota["beta"])
        leaky = sweep(resonators, PEAK_DBFS, THERMAL_DBFS, leak)
        inside = [p for p in leaky if max(p[2], p[3]) <= OTA_RANGE_V]
        best = max(inside, key=lambda point: point[1])
        print(f"{corner:8s} {ota['gain_db']:7.1f}  {leak[0]:.5f}  {leak[1]:.5f}  "
              f"{best[1]:12.2f}  {best[0]:7d}")
        print(f"sndr_leak_{corner}_db = {best[1]:.2f}")

    leak = leak_factors(CORNER_OTA["tt"]["gain_db"], CORNER_OTA["tt"]["beta"])
    weighted, plain, reference = short_record_tones(resonators, leak)
    print(f"5 MHz tone of 64 consecutive 256-decision records at -6 dBFS, tt leak "
          f"(8192 decisions: {reference:+.4f} dB)")
    for name, values in (("weighted", weighted), ("unweighted", plain)):
        print(f"tone256_{name}_mean_db = {np.mean(values):+.4f}")
        print(f"tone256_{name}_rms_db = {np.std(values):.4f}")
        print(f"tone256_{name}_distinct = {len(set(np.round(values, 6)))}")

    units = {"Cs1": k1 * CI1_UNITS, "Ci1": CI1_UNITS, "Cs2": c1 * CI2_UNITS,
             "Cd2": a2 * CI2_UNITS, "Ci2": CI2_UNITS}
    print("capacitors (units of %.0f fF): " % UNIT_FF
          + "  ".join(f"{name} {count:g}" for name, count in units.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
