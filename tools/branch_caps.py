#!/usr/bin/env python3
"""Extracted capacitance of the two branches of each phase line that both res1 paths use.

    python3 tools/branch_caps.py [--layout build/layout] [--keep DIR]
"""
import argparse
import collections
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = os.path.join(PDK_ROOT, PDK, "libs.tech", "magic", f"{PDK}.magicrc")


def read_axis(path):
    axis, tracks = None, []
    with open(path) as f:
        for line in f:
            name, value = line.split()
            if name == "axis":
                axis = float(value)
            else:
                tracks.append((name, float(value)))
    return axis, tracks


def magic_script(axis, tracks):
    lines = ["drc off", "load res1", "select top cell", "units microns"]
    for net, y in tracks:
        # cut the met2 track over 0.4 um at the axis and drop the axis label
        lines.append(f"box values {axis-0.2:.3f}um {y-0.2:.3f}um {axis+0.2:.3f}um {y+0.2:.3f}um")
        lines.append("erase m2")
        lines.append("erase labels")
        for side, x in (("A", axis - 1.0), ("B", axis + 1.0)):
            lines.append(f"box values {x-0.1:.3f}um {y-0.1:.3f}um {x+0.1:.3f}um {y+0.1:.3f}um")
            lines.append(f"label {net}_{side} center metal2")
    # a flat copy, so that every capacitor lands on the top cell's nets
    lines += ["flatten res1_cut", "load res1_cut", "extract all", "ext2spice lvs",
              "ext2spice cthresh 0", "ext2spice -o res1_cut.spice", "quit -noprompt"]
    return "\n".join(lines) + "\n"


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def to_farad(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)F?", text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(netlist):
    caps = collections.defaultdict(float)
    gates = collections.defaultdict(float)
    text = open(netlist).read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            value = to_farad(fields[3])
            if value is None:
                continue
            for net in fields[1:3]:
                caps[net] += value
        elif fields[0][0] in "Xx" and len(fields) > 5:
            model = next((f for f in fields if f.startswith("sky130_fd_pr__") and "fet" in f), None)
            if model is None:
                continue
            gate = fields[2]
            w = next((f for f in fields if f.lower().startswith("w=")), None)
            if w:
                gates[gate] += float(re.sub(r"[^0-9.e+-]", "", w.split("=")[1]))
    return caps, gates


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--layout", default="build/layout")
    parser.add_argument("--keep", help="folder to keep the cut copy and its extraction in")
    args = parser.parse_args()
    axis_file = os.path.join(args.layout, "res1_axis.txt")
    if not os.path.isfile(axis_file):
        sys.exit(f"no {axis_file}: run make build/layout/res1.gds")
    axis, tracks = read_axis(axis_file)
    work = args.keep or tempfile.mkdtemp(prefix="branch_caps_")
    os.makedirs(work, exist_ok=True)
    for mag in glob.glob(os.path.join(args.layout, "*.mag")):
        shutil.copy(mag, work)
    with open(os.path.join(work, "cut.tcl"), "w") as f:
        f.write(magic_script(axis, tracks))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "cut.tcl"],
                         cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    netlist = os.path.join(work, "res1_cut.spice")
    if run.returncode != 0 or not os.path.isfile(netlist):
        sys.exit(f"magic failed in {work}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    caps, gates = parse(netlist)
    print(f"axis at x = {axis:.3f} um; wiring capacitance of each half (path A left, B right)")
    print(f"{'line':6} {'A fF':>7} {'B fF':>7} {'B-A %':>7} {'A gate um':>10} {'B gate um':>10}")
    failed = False
    for net, _ in tracks:
        a, b = caps.get(f"{net}_A"), caps.get(f"{net}_B")
        if a is None or b is None:
            print(f"{net:6} not cut into two nets (check {work})")
            failed = True
            continue
        diff = 100.0 * (b - a) / a if a else float("inf")
        print(f"{net:6} {a*1e15:7.1f} {b*1e15:7.1f} {diff:7.1f} {gates.get(f'{net}_A', 0.0):10.1f}"
              f" {gates.get(f'{net}_B', 0.0):10.1f}")
    # the mirror image of a line's branch in one path's half is its partner's
    # branch in the other half: P1's part in B against P2's part in A
    print(f"\n{'pair':10} {'X in B fF':>9} {'Y in A fF':>9} {'diff %':>7} {'X total':>8} {'Y total':>8} {'diff %':>7}")
    for x, y in (("P1A", "P2A"), ("P1", "P2"), ("P1B", "P2B")):
        if all(f"{n}_{h}" in caps for n in (x, y) for h in "AB"):
            xb, ya = caps[f"{x}_B"], caps[f"{y}_A"]
            xt, yt = caps[f"{x}_A"] + xb, caps[f"{y}_A"] + caps[f"{y}_B"]
            print(f"{x + '/' + y:10} {xb*1e15:9.1f} {ya*1e15:9.1f} {100*(xb-ya)/ya:7.1f}"
                  f" {xt*1e15:8.1f} {yt*1e15:8.1f} {100*(xt-yt)/yt:7.1f}")
    if not args.keep:
        shutil.rmtree(work)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
