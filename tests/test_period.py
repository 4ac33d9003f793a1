# ============================================================================
# test_period.py: reset edges and mean trip period
# ============================================================================

import pytest

from balpfm.measure import falling_edges, mean_period, read_waveform


def test_falling_edge_interpolated():
    # 1.8 V falling to 0 over 2 ns from 10 ns crosses 0.9 V at 11 ns
    times = [0.0, 10e-9, 12e-9, 20e-9, 22e-9]
    values = [1.8, 1.8, 0.0, 0.0, 1.8]
    assert falling_edges(times, values, 0.9) == pytest.approx([11e-9])


def test_rising_edge_ignored():
    times = [0.0, 1.0, 2.0]
    assert falling_edges(times, [0.0, 1.8, 1.8], 0.9) == []


def test_mean_period_uses_edges_inside_window():
    edges = [1.0, 3.0, 6.0, 10.0, 15.0]
    # inside 2 to 12: 3, 6, 10, three edges, two periods of 3.5
    assert mean_period(edges, 2.0, 12.0) == pytest.approx(3.5)


def test_mean_period_unequal_spacing_either_order_of_window():
    edges = [0.0, 1.0, 4.0]
    assert mean_period(edges, 0.0, 1.0) == pytest.approx(1.0)
    assert mean_period(edges, 1.0, 4.0) == pytest.approx(3.0)


def test_mean_period_needs_two_edges():
    with pytest.raises(ValueError, match="a period needs two"):
        mean_period([1.0, 5.0], 2.0, 6.0)


def test_waveform_file(tmp_path):
    path = tmp_path / "resets.txt"
    path.write_text(" 0.0 1.8\n 1e-9 1.8\n 2e-9 0.0\n")
    times, values = read_waveform(path)
    assert falling_edges(times, values, 0.9) == pytest.approx([1.5e-9])


def test_waveform_garbled(tmp_path):
    path = tmp_path / "resets.txt"
    path.write_text("0.0 1.8\n1e-9 x\n")
    with pytest.raises(ValueError, match="resets.txt:2"):
        read_waveform(path)


def test_waveform_backwards(tmp_path):
    path = tmp_path / "resets.txt"
    path.write_text("0.0 1.8\n2e-9 1.8\n1e-9 0.0\n")
    with pytest.raises(ValueError, match="backwards"):
        read_waveform(path)


def test_waveform_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="waveform not found"):
        read_waveform(tmp_path / "none.txt")
