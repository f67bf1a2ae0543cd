import math

import numpy as np
import pytest

from model import agree

NETLIST = """
.subckt res1 INP INN OUTP OUTN
X1 xpa_topp xpa_botp sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X2 xpa_topn xpa_botn sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X3 xpa_cipl xpa_cipr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X4 xpa_cinl xpa_cinr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X5 xpa_cipl xpa_cipr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X6 xpa_cinl xpa_cinr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X7 xpb_topp xpb_botp sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X8 xpb_topn xpb_botn sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X9 xpb_cipl xpb_cipr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X10 xpb_cinl xpb_cinr sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
.ends
.subckt res2_path INP INN
XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=3 m=3
XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=3 m=3
XCDP TOPP DBOTP sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=2 m=2
XCDN TOPN DBOTN sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=2 m=2
XCIP CIPL CIPR sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=5 m=5
XCIN CINL CINR
+ sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=5 m=5
.ends
"""


def test_ratios_per_path_from_the_banks():
    ratios = agree.netlist_ratios(NETLIST)
    assert ratios["k1_a"] == pytest.approx(0.5)
    assert ratios["k1_b"] == pytest.approx(1.0)
    assert ratios["c1"] == pytest.approx(0.6)
    assert ratios["a2"] == pytest.approx(0.4)


def test_a_missing_bank_fails():
    with pytest.raises(agree.NetlistError):
        agree.netlist_ratios(NETLIST.replace("xpb_topp", "xpb_other"))


def test_a_missing_subcircuit_fails():
    with pytest.raises(agree.NetlistError):
        agree.netlist_ratios(NETLIST.replace("res2_path", "res3_path"))


@pytest.mark.parametrize("kept", [0.99, 0.9966, 1.0])
def test_leak_fit_recovers_the_kept_charge(kept):
    rng = np.random.default_rng(4)
    count = 400
    drive = rng.choice([-1.0, 1.0], count)
    signal = np.sin(2 * np.pi * 0.26 * np.arange(count))
    state = np.zeros(count)
    for n in range(2, count):
        gain = 0.2 if n % 2 == 0 else 0.21
        state[n] = -kept * state[n - 2] + gain * drive[n] + 0.1 * signal[n]
    value, misfit = agree.fit_leak(state, [drive, signal])
    assert value == pytest.approx(kept, abs=1e-6)
    assert misfit < 1e-9


def test_leak_fit_refuses_a_short_record():
    with pytest.raises(ValueError):
        agree.fit_leak(np.zeros(10), [np.zeros(10)])


def test_carrier_phase_lines_up_the_model_edge():
    frequency = 5e6
    instants = 3.5257e-6 + np.arange(64) * 50e-9
    vin = 0.4 * np.sin(2 * np.pi * frequency * instants + 0.7)
    amplitude, phase = agree.carrier_phase(instants, vin, frequency, 3.65e-6)
    assert amplitude == pytest.approx(0.4, rel=1e-9)
    at_model_edge = 0.4 * math.sin(2 * math.pi * frequency * 3.65e-6 + phase)
    assert at_model_edge == pytest.approx(vin[0], abs=1e-9)
