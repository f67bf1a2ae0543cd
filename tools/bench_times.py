#!/usr/bin/env python3
"""Prints the CPU seconds of every bench run under a signoff output folder."""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def main(root):
    runs = sorted(Path(root).glob("*/spec/*/**/run.log"))
    if not runs:
        print(f"no bench runs under {root}")
        return 1
    total = 0.0
    print(f"{'run':60s} {'cpu_s':>8s}")
    for log in runs:
        found = PATTERN.findall(log.read_text(errors="replace"))
        name = str(log.parent.relative_to(root))
        if found:
            seconds = sum(float(value) for value in found)
            total += seconds
            print(f"{name:60s} {seconds:8.1f}")
        else:
            print(f"{name:60s} {'no line':>8s}")
    print(f"{'total':60s} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
