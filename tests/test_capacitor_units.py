import re
from pathlib import Path

import pytest

from model.loop import CHOSEN, CI1_UNITS, CI2_UNITS

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"
BANK = re.compile(r"^C \{mimbank\.sym\} .*\{name=(\w+) W=([\d.]+) L=([\d.]+) units=(\d+) ")


def banks(cell, text=None):
    found = {}
    if text is None:
        text = (XSCHEM / f"{cell}.sch").read_text()
    for line in text.splitlines():
        match = BANK.match(line)
        if match:
            name, width, length, units = match.groups()
            found[name] = (float(width), float(length), int(units))
    return found


def check_k1(res1):
    k1, _, _ = CHOSEN
    assert res1["CIP"][2] == res1["CIN"][2] == CI1_UNITS
    assert res1["CSP"][2] == res1["CSN"][2]
    assert res1["CSP"][2] / res1["CIP"][2] == pytest.approx(k1)


def test_res1_path_units_give_k1():
    check_k1(banks("res1_path"))


def test_res2_path_units_give_c1_and_a2():
    res2 = banks("res2_path")
    _, c1, a2 = CHOSEN
    assert res2["CIP"][2] == res2["CIN"][2] == CI2_UNITS
    assert res2["CSP"][2] / res2["CIP"][2] == pytest.approx(c1)
    assert res2["CDP"][2] / res2["CIP"][2] == pytest.approx(a2)


def test_every_bank_uses_one_unit_size():
    sizes = {bank[:2] for cell in ("res1_path", "res2_path") for bank in banks(cell).values()}
    assert sizes == {(7.6, 7.6)}


def test_a_changed_unit_count_is_seen():
    text = (XSCHEM / "res1_path.sch").read_text().replace("name=CSP W=7.6 L=7.6 units=5",
                                                          "name=CSP W=7.6 L=7.6 units=4")
    with pytest.raises(AssertionError):
        check_k1(banks("res1_path", text))
