"""Runs the real-number model (model/tulbpsd.sv) in Icarus and measures its spectra."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.spectrum import FS, F_CARRIER, NFFT, sndr_db  # noqa: E402
from measure.spectrum import image_dbc as spur_dbc  # noqa: E402

SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "tulbpsd.sv"]
FULL_SCALE_V = 0.8
RESET_PHASES = 8
SETTLE_PHASES = 512
# the image test tone sits 11 bins above 5 MHz, so its image at fs/2 - f
# falls 11 bins below, inside the band and 22 bins from the tone
OFFSET_BINS = 11
F_TEST = (NFFT // 4 + OFFSET_BINS) * FS / NFFT
F_IMAGE = FS / 2 - F_TEST
PEAK_SEARCH_DBFS = tuple(range(-12, 0))
PEAK_FLOOR_DBFS = -30
STATE_DBFS = -3.0
STATE_PHASES = 16
UNCLIPPED_V = 1.0e6
IMAGE_DBFS = -6.0
RUN_TIMEOUT_S = 120
# plusargs given once a path, as NAME_a and NAME_b
PAIRED = ("k1", "dac1", "ahead1", "behind1", "other1", "prior1", "turn1", "offset1", "carry1", "drift1",
          "c1", "a2")
# res1's terms beyond k1 that the transfer run fits
COUPLING = ("dac1", "ahead1", "behind1", "other1", "prior1", "turn1", "offset1", "carry1", "drift1")

# plusargs of the model and their nominal values
NOMINAL = {
    "vfs_v": 0.8,
    "k1_a": 0.25, "k1_b": 0.25,
    # res1's coupling terms are off by default, which leaves the plain loop equations
    **{f"{name}_{path}": 0.0 for name in COUPLING for path in "ab"},
    "drift_pole1": 0.9,
    "c1_a": 0.6, "c1_b": 0.6,
    "a2_a": 0.4, "a2_b": 0.4,
    "leak1": 1.0, "leak2": 1.0,
    "settle1": 0.0, "settle2": 0.0,
    "noise_v": 0.0, "seed": 1,
    "offset_v": 0.0, "hysteresis_v": 0.0,
    "skew_s": 0.0,
    "clip1_v": UNCLIPPED_V, "clip2_v": UNCLIPPED_V,
}


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tulbpsd_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if result.returncode != 0 or not target.exists():
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return target


def run(vvp, parameters, phases, out_path):
    """One run; returns (edge times in s, decisions as +-1, peak |u1|, peak |w2|)."""
    # numpy scalars are written as plain numbers: repr(np.float64(x)) reads "np.float64(x)",
    # which the model's %f would take as zero
    arguments = [f"+{name}={float(value)!r}" if isinstance(value, (float, np.floating))
                 else f"+{name}={value}" for name, value in parameters.items()]
    command = ["vvp", "-n", str(vvp), f"+out={out_path}", f"+phases={phases}",
               f"+reset_phases={RESET_PHASES}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if result.returncode != 0:
        raise ModelError("vvp failed:\n" + result.stdout + result.stderr)
    return read_record(out_path, phases)


def read_record(out_path, phases):
    """The model bench's record: edge time in ns and decision, then a peaks line."""
    times, bits, peaks = [], [], None
    with open(out_path) as handle:
        for line in handle:
            if line.startswith("#"):
                fields = line.split()
                try:
                    peaks = (float(fields[2]), float(fields[4]))
                except (IndexError, ValueError):
                    raise ModelError(f"{out_path}: unreadable peaks line {line!r}") from None
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ModelError(f"{out_path}: unreadable line {line!r}")
            edge_ns, bit = fields
            if bit not in ("0", "1"):
                raise ModelError(f"{out_path}: decision {bit!r} is not a logic level")
            times.append(float(edge_ns) * 1e-9)
            bits.append(1.0 if bit == "1" else -1.0)
    if len(bits) != phases or peaks is None:
        raise ModelError(f"{out_path}: {len(bits)} decisions of {phases}, or no peaks line")
    return np.array(times), np.array(bits), peaks[0], peaks[1]


def settled_record(vvp, parameters, amplitude_dbfs, frequency, folder, tag, count=NFFT):
    """Decisions after reset and settling, with the input that the model saw."""
    values = dict(parameters)
    values["amp_v"] = 10 ** (amplitude_dbfs / 20) * values["vfs_v"]
    values["freq_hz"] = frequency
    phases = RESET_PHASES + SETTLE_PHASES + count
    times, bits, peak_u1, peak_w2 = run(vvp, values, phases, Path(folder) / f"{tag}.txt")
    return times[-count:], bits[-count:], peak_u1, peak_w2


def sndr_at(vvp, parameters, amplitude_dbfs, folder, frequency=F_TEST):
    _, bits, peak_u1, peak_w2 = settled_record(
        vvp, parameters, amplitude_dbfs, frequency, folder, f"sndr_{amplitude_dbfs:+.1f}")
    return sndr_db(bits, frequency=frequency), peak_u1, peak_w2


def sndr_over_phases(vvp, parameters, amplitude_dbfs, folder, starts=STATE_PHASES):
    """SNDR with matched paths at carrier start phases 0, 2 pi/starts, ..."""
    values = matched(parameters)
    found = []
    for index in range(starts):
        values["phase_rad"] = 2 * math.pi * index / starts
        _, bits, _, _ = settled_record(vvp, values, amplitude_dbfs, F_TEST, folder,
                                       f"sndr_{amplitude_dbfs:+.1f}_phase{index:02d}")
        found.append(sndr_db(bits, frequency=F_TEST))
    return found


def matched(parameters):
    """Both paths with the mean of every per-path term and no sampling skew."""
    values = dict(parameters)
    for name in PAIRED:
        if f"{name}_a" in values and f"{name}_b" in values:
            mean = (values[f"{name}_a"] + values[f"{name}_b"]) / 2
            values[f"{name}_a"] = values[f"{name}_b"] = mean
    values["skew_s"] = 0.0
    return values


def coupling_only(parameters):
    """Matched paths with res1's fitted terms of each path put back."""
    values = matched(parameters)
    for name in COUPLING:
        for path in "ab":
            key = f"{name}_{path}"
            if key in parameters:
                values[key] = parameters[key]
    return values


def limits(parameters):
    """Each resonator's clip level, as the model takes it: its own, capped by clip_v."""
    both = parameters.get("clip_v", UNCLIPPED_V)
    return (min(both, parameters.get("clip1_v", UNCLIPPED_V)),
            min(both, parameters.get("clip2_v", UNCLIPPED_V)))


def inside(point, parameters):
    """Whether both states of an (amplitude, sndr, peak u1, peak w2) point stayed below their
    clip levels. A clipped state reads its limit to the record's 1e-7 V."""
    clip1, clip2 = limits(parameters)
    return point[2] < clip1 - 1e-6 and point[3] < clip2 - 1e-6


def sndr_peak(vvp, parameters, folder, amplitudes=PEAK_SEARCH_DBFS, floor=PEAK_FLOOR_DBFS):
    """Peak SNDR of an amplitude sweep with matched paths, over the amplitudes whose states
    stay inside their OTA's range. The sweep is extended downwards, one dB at a time, while
    the best such amplitude is its lowest. Returns the best point, every point, and the
    largest amplitude inside the range."""
    values = matched(parameters)
    points = {a: (a,) + sndr_at(vvp, values, a, folder) for a in amplitudes}
    while True:
        kept = [point for point in points.values() if inside(point, parameters)]
        lowest = min(points)
        if kept and max(kept, key=lambda point: point[1])[0] > lowest:
            break
        if lowest - 1 < floor:
            raise ModelError(f"no SNDR peak inside the OTA ranges above {floor} dBFS")
        points[lowest - 1] = (lowest - 1,) + sndr_at(vvp, values, lowest - 1, folder)
    best = max(kept, key=lambda point: point[1])
    top = max(point[0] for point in kept)
    return best, [points[a] for a in sorted(points)], top


def largest_states(paths, phases):
    """The largest peak |u1| and |w2| over a set of model records."""
    peaks = [read_record(path, phases)[2:] for path in paths]
    if not peaks:
        raise ModelError("no record to read the states from")
    return max(peak[0] for peak in peaks), max(peak[1] for peak in peaks)


def state_peaks(vvp, parameters, folder, amplitude_dbfs=STATE_DBFS, starts=STATE_PHASES):
    """Largest |u1| and |w2| over carrier start phases 0, 2 pi/starts, ..., matched paths and
    no clip, so that the figures are what the loop asks of the OTAs."""
    values = matched(parameters)
    values.pop("clip_v", None)
    values["clip1_v"] = values["clip2_v"] = UNCLIPPED_V
    paths = []
    for index in range(starts):
        values["phase_rad"] = 2 * math.pi * index / starts
        tag = f"states_{amplitude_dbfs:+.1f}_phase{index:02d}"
        settled_record(vvp, values, amplitude_dbfs, F_TEST, folder, tag)
        paths.append(Path(folder) / f"{tag}.txt")
    return largest_states(paths, RESET_PHASES + SETTLE_PHASES + NFFT)


def image_dbc(vvp, parameters, folder, amplitude_dbfs=IMAGE_DBFS):
    """Image at fs/2 - f against the tone, both fitted on the same record."""
    _, bits, _, _ = settled_record(vvp, parameters, amplitude_dbfs, F_TEST, folder, "image")
    return spur_dbc(bits, F_TEST, F_IMAGE)


def with_mismatch(parameters, k1_difference, skew_s):
    """A relative k1 difference (a over b minus 1) added to what the paths hold, and a
    sampling skew."""
    values = dict(parameters)
    values["k1_a"] = values["k1_a"] * (1 + k1_difference / 2)
    values["k1_b"] = values["k1_b"] * (1 - k1_difference / 2)
    values["skew_s"] = skew_s
    return values


def skew_from_spacing(spacing_s):
    """The model's skew_s for a P1A to P2A spacing error.

    Path A samples at P2A's falling edge and path B at P1A's, so a spacing longer than
    half a period by s puts B's sample s early on A's grid, and skew_s delays B's sample."""
    return -spacing_s


def image_either_sign(vvp, parameters, k1_difference, skew_s, folder):
    """The larger image of the k1 difference added in either sign, with the skew."""
    return max(image_dbc(vvp, with_mismatch(parameters, sign * k1_difference, skew_s), folder)
               for sign in (1, -1))


def leak_factor(gain_db, beta):
    """Charge kept per use: the virtual ground sits at -vout/A."""
    return 1.0 / (1.0 + 1.0 / (10 ** (gain_db / 20) * beta))


__all__ = ["compile_model", "run", "settled_record", "sndr_at", "sndr_peak", "state_peaks",
           "largest_states", "sndr_over_phases", "image_dbc", "with_mismatch", "image_either_sign", "skew_from_spacing",
           "leak_factor", "matched",
           "coupling_only", "NOMINAL", "PAIRED", "COUPLING", "F_TEST", "F_IMAGE", "F_CARRIER",
           "ModelError"]
