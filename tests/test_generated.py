import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = {
    "gen_res_path.py": ["res1_path.sch", "res2_path.sch", "res1_path.sym", "res2_path.sym"],
    "gen_ota.py": ["ota.sch", "bias.sch", "ota.sym", "bias.sym"],
    "gen_clkgen.py": ["clkgen.sch", "dacdrv.sch"],
}


@pytest.mark.parametrize("generator", sorted(GENERATED))
def test_committed_schematics_match_their_generator(generator):
    paths = [ROOT / "xschem" / name for name in GENERATED[generator]]
    before = {path: path.read_text() for path in paths}
    try:
        subprocess.run([sys.executable, str(ROOT / "tools" / generator)], check=True,
                       cwd=ROOT, capture_output=True)
        stale = [path.name for path in paths if path.read_text() != before[path]]
    finally:
        for path, text in before.items():
            path.write_text(text)
    assert not stale, f"{generator} writes different {', '.join(stale)}"
