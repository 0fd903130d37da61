# Waveform table tests

import numpy as np
import pytest

from analysis.waveform import (MeasurementError, column, crossings, interpolate, mean_over,
                               read_table)

GOOD = """ time            vin             v(clk)
 0.00000000e+00  1.00000000e-01  0.00000000e+00
 1.00000000e-09  2.00000000e-01  1.80000000e+00
 1.50000000e-09 -3.00000000e-01  0.00000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_names_and_numbers(tmp_path):
    table = read_table(write(tmp_path, GOOD))
    assert list(table) == ["time", "vin", "v(clk)"]
    np.testing.assert_array_equal(table["time"], [0, 1e-9, 1.5e-9])
    np.testing.assert_array_equal(table["vin"], [0.1, 0.2, -0.3])


def test_column_accepts_ngspice_spelling(tmp_path):
    path = write(tmp_path, GOOD)
    table = read_table(path)
    np.testing.assert_array_equal(column(table, "clk", path), [0, 1.8, 0])
    with pytest.raises(MeasurementError, match="no column 'outp'"):
        column(table, "outp", path)


def test_column_refuses_two_spellings():
    table = {"time": np.zeros(2), "clk": np.zeros(2), "v(clk)": np.ones(2)}
    with pytest.raises(MeasurementError, match="both"):
        column(table, "clk")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time vin\n", "0 data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "first line must name"),
    (GOOD.replace("2.00000000e-01", "nan"), "not finite"),
    (GOOD.replace("2.00000000e-01", "-nan"), "not finite"),
    (GOOD.replace("2.00000000e-01", "inf"), "not finite"),
    (GOOD.replace("2.00000000e-01", "2.0e-0x"), "not a number"),
    (GOOD.replace("  1.80000000e+00", ""), "truncated"),
    (GOOD[:-30], "truncated"),
    (GOOD.replace("1.50000000e-09", "0.50000000e-09"), "backwards"),
    (" time vin vin\n 0 1 1\n 1 2 2\n", "repeat"),
    (" time vin\n 1 1\n 1 2\n", "does not advance"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text))


def test_other_scale(tmp_path):
    path = write(tmp_path, " frequency onoise_spectrum\n 1e3 1e-8\n 1e4 2e-8\n")
    assert list(read_table(path, scale="frequency")) == ["frequency", "onoise_spectrum"]
    with pytest.raises(MeasurementError, match="starting with 'time'"):
        read_table(path)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    np.testing.assert_allclose(crossings(time, values, 0.25, "rising"), [0.25, 3.5])
    np.testing.assert_allclose(crossings(time, values, 0.25, "falling"), [2.75])


def test_crossing_through_a_point_on_the_level_counts_once():
    time = np.arange(5.0)
    values = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(crossings(time, values, 0.5, "rising"), [1.0])
    np.testing.assert_allclose(crossings(time, values, 0.5, "falling"), [3.0])


def test_crossings_need_a_direction():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1, "both")


def test_interpolation_stays_inside_the_data():
    time = np.array([0.0, 2.0, 3.0])
    values = np.array([0.0, 4.0, 1.0])
    np.testing.assert_allclose(interpolate(time, values, [0.5, 2.5]), [1.0, 2.5])
    with pytest.raises(MeasurementError, match="outside"):
        interpolate(time, values, [3.1])


def test_mean_weighs_by_time():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 0.0, 3.0, 3.0])
    assert mean_over(time, values, 1.1, 4.0) == pytest.approx(3.0)
    assert mean_over(time, values, 0.0, 4.0) == pytest.approx((0.15 + 8.7) / 4)
    with pytest.raises(MeasurementError, match="empty"):
        mean_over(time, values, 2.0, 2.0)
