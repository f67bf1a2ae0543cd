#!/usr/bin/env python3
"""Prints the CPU seconds and Newton iterations of every bench run under a signoff output folder."""

import re
import sys
from pathlib import Path

SECONDS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)", re.MULTILINE)


def main(root):
    runs = sorted(Path(root).glob("*/spec/*/**/run.log"))
    if not runs:
        print(f"no bench runs under {root}")
        return 1
    total = 0.0
    print(f"{'run':60s} {'cpu_s':>8s} {'iterations':>11s}")
    for log in runs:
        text = log.read_text(errors="replace")
        found = SECONDS.findall(text)
        counts = ITERATIONS.findall(text)
        name = str(log.parent.relative_to(root))
        iterations = f"{sum(int(value) for value in counts):11d}" if counts else f"{'-':>11s}"
        if found:
            seconds = sum(float(value) for value in found)
            total += seconds
            print(f"{name:60s} {seconds:8.1f} {iterations}")
        else:
            print(f"{name:60s} {'no line':>8s} {iterations}")
    print(f"{'total':60s} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
