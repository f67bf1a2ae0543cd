import numpy as np
import pytest

from measure.modulator_post import WaveformError, decisions, read_waves
from measure.spectrum import tone_error_db, tone_fit

NAMES = ["time", "v(xdut.strobe)", "v(dout)", "v(inp)", "v(inn)",
         "v(xdut.u1p)", "v(xdut.u1n)", "v(xdut.w2p)", "v(xdut.w2n)",
         "v(clk)", "v(rst)", "v(dout1)", "v(dout0)", "v(dvalid)"]
FIRST_VALID = 37


def write_waves(path, bits, end=17.5e-6, step=0.2e-9, first_strobe=1e-9,
                first_valid=FIRST_VALID, gap=(), pairs=None):
    time = np.arange(0, end, step)
    phase = (time - first_strobe) % 50e-9
    strobe = np.where(phase < 20e-9, 1.8, 0.0)
    index = np.floor((time - first_strobe - 4e-9) / 50e-9).astype(int)
    index = np.clip(index, 0, len(bits) - 1)
    dout = np.where(bits[index] > 0, 1.8, 0.0)
    vin = 0.2 * np.cos(2 * np.pi * 5e6 * time)

    # CLK rises 0.4 ns before each even strobe; the controller answers 1 ns after it
    clock_start = first_strobe - 0.4e-9
    clk = np.where((time - clock_start) % 100e-9 < 50e-9, 1.8, 0.0)
    cycle = np.floor((time - clock_start - 1e-9) / 100e-9).astype(int)
    if pairs is None:
        pairs = np.column_stack([bits[0:-1:2], bits[1::2]])
    pair = pairs[np.clip(cycle - 1, 0, len(pairs) - 1)]
    valid = (cycle >= first_valid) & ~np.isin(cycle, gap)
    rst = np.where(cycle < first_valid - 32, 1.8, 0.0)

    columns = [time, strobe, dout, 0.9 + vin, 0.9 - vin,
               np.full_like(time, 0.9), np.full_like(time, 0.9),
               np.full_like(time, 0.9), np.full_like(time, 0.9),
               clk, rst, np.where(pair[:, 0] > 0, 1.8, 0.0),
               np.where(pair[:, 1] > 0, 1.8, 0.0), np.where(valid, 1.8, 0.0)]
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


def test_short_valid_record_fails(tmp_path):
    write_waves(tmp_path / "w.txt", carrier_bits(400), first_valid=FIRST_VALID + 20)
    with pytest.raises(WaveformError, match="valid pairs"):
        decisions(read_waves(tmp_path / "w.txt"))


def test_dvalid_dropping_inside_the_record_fails(tmp_path):
    write_waves(tmp_path / "w.txt", carrier_bits(400), gap=[FIRST_VALID + 40])
    with pytest.raises(WaveformError, match="dvalid falls"):
        decisions(read_waves(tmp_path / "w.txt"))


def test_early_dvalid_fails(tmp_path):
    path = tmp_path / "w.txt"
    write_waves(path, carrier_bits(400))
    waves = read_waves(path)
    # RST released at 1.5 us, 23 rising edges before dvalid
    waves["v(rst)"][waves["time"] < 1.5e-6] = 1.8
    with pytest.raises(WaveformError, match="cycles after RST"):
        decisions(waves)


def test_pair_that_disagrees_with_dout_fails(tmp_path):
    bits = carrier_bits(400)
    pairs = np.column_stack([bits[0:-1:2], bits[1::2]])
    pairs[FIRST_VALID + 50, 1] *= -1
    write_waves(tmp_path / "w.txt", bits, pairs=pairs)
    with pytest.raises(WaveformError, match="1 of 256"):
        decisions(read_waves(tmp_path / "w.txt"))


def test_swapped_pair_order_is_caught(tmp_path):
    bits = carrier_bits(400)
    pairs = np.column_stack([bits[1::2], bits[0:-1:2]])
    write_waves(tmp_path / "w.txt", bits, pairs=pairs)
    with pytest.raises(WaveformError, match="differ from DOUT"):
        decisions(read_waves(tmp_path / "w.txt"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(dout)\n0 0\n1e-9 1.8\n")
    with pytest.raises(WaveformError):
        decisions(read_waves(path))


def test_iterations_read_from_the_run_log():
    from measure.modulator_post import iterations
    log = "Total elapsed time (seconds) = 0.017\nTotal iterations = 337299\nTransient iterations = 337101\n"
    assert iterations(log) == 337299
    assert iterations("Total analysis time (seconds) = 314\n") is None
