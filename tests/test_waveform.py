import os

import numpy as np
import pytest

from pleta.waveform import MeasurementError, falling_edges, load_wrdata, rising_edges, sample


def test_edges_of_a_known_square_wave():
    time = np.linspace(0, 9.5e-6, 9501)
    signal = np.where((time % 2e-6) < 1e-6, 0.0, 1.2)
    rises = rising_edges(time, signal, 0.6)
    falls = falling_edges(time, signal, 0.6)
    assert np.allclose(rises, [1e-6, 3e-6, 5e-6, 7e-6, 9e-6], atol=2e-9)
    assert np.allclose(falls, [2e-6, 4e-6, 6e-6, 8e-6], atol=2e-9)


def test_edge_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert rising_edges(time, np.array([0.0, 0.0, 1.0]), 0.25)[0] == pytest.approx(1.25)


def test_sample_outside_the_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        sample(time, time, [2.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_wrdata(tmp_path / "none.dat")


def test_garbled_files_fail():
    for name in ("no_header.dat", "not_a_number.dat", "short_row.dat", "time_backwards.dat", "empty.dat"):
        with pytest.raises(MeasurementError):
            load_wrdata(os.path.join(os.path.dirname(__file__), "cases", name))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v(a)\n0 1\n1 2\n")
    assert load_wrdata(path, required=["v(a)"])["v(a)"].tolist() == [1.0, 2.0]
    with pytest.raises(MeasurementError):
        load_wrdata(path, required=["v(b)"])
