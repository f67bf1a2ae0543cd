import numpy as np
import pytest

from measure.waves import WaveformError, column, falling_edges, read_waves, rising_edges


def test_a_transient_record_reads_by_name(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time   v(a)   V(B)\n0 0.0 1.0\n1e-9 1.0 0.0\n2e-9 2.0 -1.0\n")
    waves = read_waves(path)
    assert list(column(waves, "v(a)")) == [0.0, 1.0, 2.0]
    assert list(column(waves, "v(b)")) == [1.0, 0.0, -1.0]


def test_a_dc_sweep_reads_with_its_own_scale(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" v-sweep  out\n-1 -0.5\n0 0\n1 0.5\n")
    assert list(column(read_waves(path, scale="v-sweep"), "out")) == [-0.5, 0.0, 0.5]
    with pytest.raises(WaveformError):
        read_waves(path)


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1e-9 x\n",
                                  "time v(a)\n0 1\n1e-9 2 3\n"])
def test_a_short_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_waves(path)


def test_a_missing_record_or_column_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_waves(tmp_path / "none.txt")
    with pytest.raises(WaveformError):
        column({"time": np.zeros(3)}, "v(a)")


def test_edges_are_interpolated_in_their_own_direction():
    time = np.arange(5) * 1.0
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(rising_edges(time, signal, 0.25)) == [0.25, 2.25]
    assert list(falling_edges(time, signal, 0.25)) == [1.75, 3.75]
