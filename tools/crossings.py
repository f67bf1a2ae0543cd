#!/usr/bin/env python3
"""Runs the block benches at the corner crossings and writes doc/crossings.md."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
CORNERS = ["ss_lv_cold", "ff_lv_hot", "ff_hv_cold", "ss_low_rc", "ff_high_rc"]
BENCHES = ["ota_loop", "supply_ripple", "comparator", "switch", "clkgen"]
ROW = re.compile(r"^row (\w+), (.*)$")
RESULTS = ROOT / "build" / "crossings"


def run_bench(bench):
    """One bench at every crossing, one corner after another (a bench's run
    folder is emptied by each run)."""
    results = {}
    for corner in CORNERS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        rows = [ROW.match(line) for line in done.stdout.splitlines()]
        rows = [(match.group(1), match.group(2)) for match in rows if match]
        # signoff sim exits 1 on a missed row; only a run with no missed row to show for it
        # is a failure of the run itself
        if not rows or (done.returncode != 0 and not any("missed" in text for _, text in rows)):
            tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
            rows.append(("run", f"failed (exit {done.returncode}): " + " / ".join(tail)))
        results[corner] = rows
    return bench, results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES,
                        help="rerun only these; the others keep their last results")
    args = parser.parse_args()
    unknown = set(args.benches) - set(BENCHES)
    if unknown:
        parser.error(f"unknown bench {sorted(unknown)}")

    RESULTS.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(args.benches)) as pool:
        for bench, results in pool.map(run_bench, args.benches):
            (RESULTS / f"{bench}.json").write_text(json.dumps(results))
    outcome = {}
    for bench in BENCHES:
        path = RESULTS / f"{bench}.json"
        if not path.exists():
            print(f"no results for {bench}: run it first", file=sys.stderr)
            return 1
        outcome[bench] = json.loads(path.read_text())

    lines = [
        "# Corner crossings",
        "",
        "Each block's shortest bench at the crossings of the specification's supply and",
        "temperature ranges that the three signed-off corners leave out, and with the",
        "passives against the transistors. The table was written by `make crossings`",
        f"(`python3 tools/crossings.py`, configuration `{CONFIG}`). res1 and the comparator",
        "are simulated from their extracted layouts, every other cell from its schematic, so",
        "signoff's words 'on the schematic' below mean that some cell of the bench is not drawn.",
        "A missed row is kept here as it was seen.",
        "",
        "| corner | process | VDDA | temp | R, C |",
        "|---|---|---|---|---|",
        "| ss_lv_cold | ss | 1.62 V | -40 C | nominal |",
        "| ff_lv_hot | ff | 1.62 V | 85 C | nominal |",
        "| ff_hv_cold | ff | 1.98 V | -40 C | nominal |",
        "| ss_low_rc | ss | 1.62 V | -40 C | low |",
        "| ff_high_rc | ff | 1.98 V | 85 C | high |",
        "",
        "| bench | corner | row | result |",
        "|---|---|---|---|",
    ]
    missed = 0
    for bench in BENCHES:
        for corner in CORNERS:
            for row, text in outcome[bench][corner]:
                if "missed" in text or row == "run":
                    missed += 1
                lines.append(f"| {bench} | {corner} | {row} | {text} |")
    lines += ["", f"Rows missed or runs failed: {missed}.", ""]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    print(f"doc/crossings.md written, {missed} missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
