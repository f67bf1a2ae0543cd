import numpy as np
import pytest

from measure.modulator_post import WaveformError, decisions, read_waves
from measure.spectrum import tone_error_db, tone_fit

NAMES = ["time", "v(xdut.strobe)", "v(dout)", "v(inp)", "v(inn)",
         "v(xdut.u1p)", "v(xdut.u1n)", "v(xdut.w2p)", "v(xdut.w2n)"]


def write_waves(path, bits, end=17.5e-6, step=0.2e-9, first_strobe=1e-9):
    time = np.arange(0, end, step)
    phase = (time - first_strobe) % 50e-9
    strobe = np.where(phase < 20e-9, 1.8, 0.0)
    index = np.floor((time - first_strobe - 4e-9) / 50e-9).astype(int)
    index = np.clip(index, 0, len(bits) - 1)
    dout = np.where(bits[index] > 0, 1.8, 0.0)
    vin = 0.2 * np.cos(2 * np.pi * 5e6 * time)
    columns = [time, strobe, dout, 0.9 + vin, 0.9 - vin,
               np.full_like(time, 0.9), np.full_like(time, 0.9),
               np.full_like(time, 0.9), np.full_like(time, 0.9)]
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")


def carrier_bits(count):
    # a square wave at fs/4
    n = np.arange(count)
    return np.where(np.cos(np.pi * n / 2 + 0.25) > 0, 1.0, -1.0)


def test_decisions_read_back_the_pattern(tmp_path):
    bits = carrier_bits(400)
    write_waves(tmp_path / "w.txt", bits)
    waves = read_waves(tmp_path / "w.txt")
    instants, read = decisions(waves)
    assert len(read) == 256
    expected = tone_fit(bits[72:72 + 256], 5e6, 20e6)[0]
    assert tone_fit(read, 5e6, 20e6)[0] == pytest.approx(expected, rel=1e-6)
    vin = np.interp(instants, waves["time"], waves["v(inp)"] - waves["v(inn)"])
    assert tone_fit(vin, 5e6, 20e6)[0] == pytest.approx(0.4, rel=1e-3)


def test_factor_of_two_in_the_input_shows(tmp_path):
    bits = carrier_bits(400)
    amplitude = tone_fit(bits[:256], 5e6, 20e6)[0]
    assert abs(tone_error_db(bits[:256], amplitude)) < 1e-6
    assert tone_error_db(bits[:256], amplitude * 2) == pytest.approx(-6.02, abs=0.01)


def test_truncated_record_fails(tmp_path):
    write_waves(tmp_path / "w.txt", carrier_bits(400), end=15e-6)
    with pytest.raises(WaveformError):
        decisions(read_waves(tmp_path / "w.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "w.txt"
    write_waves(path, carrier_bits(400))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_waves(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(dout)\n0 0\n1e-9 1.8\n")
    with pytest.raises(WaveformError):
        decisions(read_waves(path))
