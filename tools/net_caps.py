#!/usr/bin/env python3
"""Extracted wiring capacitance of res1's virtual grounds and outputs against the plan."""
import argparse
import collections
import sys

ESTIMATE_FF = {"virtual ground": 30.0, "output": 60.0}


def groups():
    # (name, kind, nets joined, nets whose coupling is in parallel with a capacitor)
    rows = [
        ("VGP", "virtual ground", ["vgp"], []),
        ("VGN", "virtual ground", ["vgn"], []),
        ("OUTP", "output", ["outp"], ["xota_zp", "cmc"]),
        ("OUTN", "output", ["outn"], ["xota_zn", "cmc"]),
    ]
    # in delivery a virtual ground carries its Cs1 top plate and one Ci plate,
    # straight or crossed; each plate's coupling to its own bottom plate adds
    # to that capacitor, so it is listed apart
    for path in ("xpa", "xpb"):
        for vg, cs, ci_straight, ci_crossed in (("vgp", "topn", "cinl", "cipl"), ("vgn", "topp", "cipl", "cinl")):
            for ci in (ci_straight, ci_crossed):
                bottom_cs = "bot" + cs[-1]
                bottom_ci = ci[:-1] + "r"
                rows.append((f"{vg.upper()} + {path} {cs.upper()} + {ci.upper()}", "virtual ground",
                             [vg, f"{path}_{cs}", f"{path}_{ci}"],
                             [f"{path}_{bottom_cs}", f"{path}_{bottom_ci}"]))
    return rows


def read_caps(path):
    caps = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "Cc":
                a, b = fields[1].lower(), fields[2].lower()
                caps[a, b] += float(fields[3])
    return caps


def totals(caps, nets, parallel):
    # coupling inside the group is shorted in delivery, so it is no load
    members = set(nets)
    load = plate = 0.0
    for (a, b), value in caps.items():
        if (a in members) == (b in members):
            continue
        other = b if a in members else a
        if other in parallel:
            plate += value
        else:
            load += value
    return load * 1e15, plate * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/res1.spice")
    args = parser.parse_args()
    caps = read_caps(args.netlist)
    if not caps:
        sys.exit(f"no wiring capacitors in {args.netlist}")
    known = {net for pair in caps for net in pair}
    print(f"{'nets':28} {'load fF':>8} {'estimate fF':>12} {'to own plates fF':>17}")
    for name, kind, nets, parallel in groups():
        missing = [net for net in nets if net not in known]
        if missing:
            sys.exit(f"{' '.join(missing)} not in {args.netlist}")
        load, plate = totals(caps, nets, parallel)
        print(f"{name:28} {load:8.1f} {ESTIMATE_FF[kind]:12.0f} {plate:17.1f}")


if __name__ == "__main__":
    main()
