#!/usr/bin/env python3
"""Extracted wiring capacitance of res1's virtual grounds and outputs against the plan,
and the difference between the P and N side of each differential pair."""
import argparse
import collections
import sys

ESTIMATE_FF = {"virtual ground": 30.0, "output": 60.0}
BUDGET_FF = {"virtual ground": 80.0, "output": 120.0}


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


# P/N partners.  VREFP and VREFN are no pair: each has both PMOS or both NMOS switches
PAIRS = [("outp", "outn"), ("vgp", "vgn"), ("inp", "inn")]
PAIRS += [(f"xota_{n}p", f"xota_{n}n") for n in ("d1", "g7", "z", "ta", "ba", "tb", "bb")]
PAIRS += [(f"{path}_{p}", f"{path}_{n}") for path in ("xpa", "xpb")
          for p, n in (("topp", "topn"), ("cipl", "cinl"), ("cipr", "cinr"), ("botp", "botn"))]


def partner(net):
    for p, n in PAIRS:
        if net == p:
            return n
        if net == n:
            return p
    return net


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


def pair_table(caps):
    # each pair's total, and the other net whose coupling differs most between
    # the P side and the mirrored N side
    coupling = collections.defaultdict(float)
    for (a, b), value in caps.items():
        coupling[a, b] += value
        coupling[b, a] += value
    nets = {a for a, _ in coupling}
    print(f"\n{'P net':14} {'N net':14} {'P fF':>7} {'N fF':>7} {'P-N fF':>7}  largest difference")
    for p, n in PAIRS:
        if p not in nets or n not in nets:
            continue
        total_p = sum(v for (a, _), v in coupling.items() if a == p)
        total_n = sum(v for (a, _), v in coupling.items() if a == n)
        worst = max((abs(coupling.get((p, o), 0.0) - coupling.get((n, partner(o)), 0.0)), o)
                    for o in nets if o not in (p, n))
        print(f"{p:14} {n:14} {total_p*1e15:7.1f} {total_n*1e15:7.1f} {(total_p-total_n)*1e15:7.1f}"
              f"  {worst[1]}: {worst[0]*1e15:.2f} fF")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/res1.spice")
    args = parser.parse_args()
    caps = read_caps(args.netlist)
    if not caps:
        sys.exit(f"no wiring capacitors in {args.netlist}")
    known = {net for pair in caps for net in pair}
    print(f"{'nets':28} {'load fF':>8} {'estimate fF':>12} {'budget fF':>10} {'to own plates fF':>17}")
    for name, kind, nets, parallel in groups():
        missing = [net for net in nets if net not in known]
        if missing:
            sys.exit(f"{' '.join(missing)} not in {args.netlist}")
        load, plate = totals(caps, nets, parallel)
        over = "  over budget" if load > BUDGET_FF[kind] else ""
        print(f"{name:28} {load:8.1f} {ESTIMATE_FF[kind]:12.0f} {BUDGET_FF[kind]:10.0f} {plate:17.1f}{over}")
    pair_table(caps)


if __name__ == "__main__":
    main()
