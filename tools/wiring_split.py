#!/usr/bin/env python3
"""res1's per-net loads split into drawn wiring and the kit cells' own parasitics.

    python3 tools/wiring_split.py [--layout build/layout]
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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from net_caps import groups  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = os.path.join(PDK_ROOT, PDK, "libs.tech", "magic", f"{PDK}.magicrc")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def to_farad(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)F?", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0) if match else None


def read(netlist):
    text = open(netlist).read().replace("\n+", " ")
    cells, cell = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0].lower()
        if key == ".subckt":
            cell = fields[1]
            cells[cell] = {"ports": fields[2:], "caps": [], "inst": []}
        elif key == ".ends":
            cell = None
        elif cell and fields[0][0] in "Cc" and len(fields) >= 4:
            value = to_farad(fields[3])
            if value:
                cells[cell]["caps"].append((fields[1], fields[2], value))
        elif cell and fields[0][0] in "Xx":
            tokens = [t for t in fields[1:] if "=" not in t]
            cells[cell]["inst"].append((tokens[-1], tokens[:-1]))
    return cells


def inner(cells, cell, mapping, out):
    for a, b, value in cells[cell]["caps"]:
        out[mapping.get(a, f"{a}@{cell}"), mapping.get(b, f"{b}@{cell}")] += value
    for sub, ports in cells[cell]["inst"]:
        if sub in cells:
            inner(cells, sub, {p: mapping.get(q, q) for p, q in zip(cells[sub]["ports"], ports)}, out)


def load(caps, nets, parallel):
    members = set(nets)
    total = 0.0
    for (a, b), value in caps.items():
        a, b = (n.lower().replace("vsubs", "vss") for n in (a, b))
        if (a in members) == (b in members):
            continue
        if (b if a in members else a) in parallel:
            continue
        total += value
    return total * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--layout", default="build/layout")
    args = parser.parse_args()
    work = tempfile.mkdtemp(prefix="wiring_split_")
    for mag in glob.glob(os.path.join(args.layout, "*.mag")):
        shutil.copy(mag, work)
    with open(os.path.join(work, "x.tcl"), "w") as f:
        f.write("load res1\nextract all\next2spice lvs\next2spice cthresh 0\n"
                "ext2spice -o res1_h.spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "x.tcl"], cwd=work,
                   stdin=subprocess.DEVNULL, capture_output=True)
    netlist = os.path.join(work, "res1_h.spice")
    if not os.path.isfile(netlist):
        sys.exit(f"magic wrote no netlist in {work}")
    cells = read(netlist)
    drawn = collections.defaultdict(float)
    for a, b, value in cells["res1"]["caps"]:
        drawn[a, b] += value
    kit = collections.defaultdict(float)
    for sub, ports in cells["res1"]["inst"]:
        if sub in cells:
            inner(cells, sub, dict(zip(cells[sub]["ports"], ports)), kit)
    print(f"{'nets':28} {'drawn fF':>9} {'in kit cells fF':>16} {'sum fF':>7}")
    for name, _, nets, parallel in groups():
        w, k = load(drawn, nets, parallel), load(kit, nets, parallel)
        print(f"{name:28} {w:9.1f} {k:16.1f} {w + k:7.1f}")
    shutil.rmtree(work)


if __name__ == "__main__":
    main()
