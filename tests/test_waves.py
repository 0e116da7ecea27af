"""Waveform file tests"""

import pathlib

import numpy as np
import pytest

from kerfrac import measure, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ["time", "v(fb)", "i(vdd)"]


def write_table(path, names, rows):
    """Write rows in the column layout of ngspice's wrdata."""
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows():
    t = np.arange(8) * 1e-10
    return [[time, 0.7 * (k % 2), -1e-3] for k, time in enumerate(t)]


# Normal files

def test_reads_vectors_by_name(tmp_path):
    path = write_table(tmp_path / "good.txt", NAMES, good_rows())
    data = waves.read(path, vectors=["v(fb)", "i(vdd)"], min_rows=8)
    assert sorted(data) == sorted(NAMES)
    np.testing.assert_allclose(data["time"], np.arange(8) * 1e-10, rtol=1e-8)
    np.testing.assert_array_equal(data["v(fb)"], [0.0, 0.7] * 4)
    np.testing.assert_array_equal(data["i(vdd)"], np.full(8, -1e-3))


def test_columns_keep_their_names(tmp_path):
    rows = [[k * 1e-9, 10.0 + k, -20.0 - k] for k in range(4)]
    path = write_table(tmp_path / "columns.txt", ["time", "v(a)", "v(b)"], rows)
    data = waves.read(path, vectors=["v(a)", "v(b)"])
    np.testing.assert_allclose(data["time"], [0.0, 1e-9, 2e-9, 3e-9], rtol=1e-8)
    np.testing.assert_array_equal(data["v(a)"], [10.0, 11.0, 12.0, 13.0])
    np.testing.assert_array_equal(data["v(b)"], [-20.0, -21.0, -22.0, -23.0])


def test_two_rows_are_enough_by_default(tmp_path):
    path = write_table(tmp_path / "two.txt", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    assert waves.read(path)["v(a)"].size == 2
    path = write_table(tmp_path / "exact.txt", NAMES, good_rows())
    assert waves.read(path, min_rows=8)["time"].size == 8


def test_vector_names_ignore_case(tmp_path):
    path = write_table(tmp_path / "upper.txt", ["time", "V(FB)"], [[0.0, 1.0], [1e-9, 2.0]])
    assert "v(fb)" in waves.read(path, vectors=["V(fb)"])


def test_reads_ngspice_file():
    # Written by tests/cases/wrdata_rc.sp: a 0.7 V pulse with 1 ns period into 1 kOhm and 0.1 pF
    data = waves.read(CASES / "wrdata_rc.txt", vectors=["v(in)", "v(out)", "i(vin)"], min_rows=100)
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(2e-9, rel=1e-9)
    rise = measure.crossings(data["time"], data["v(in)"], 0.35)
    np.testing.assert_allclose(rise, [0.105e-9, 1.105e-9], rtol=1e-6)

    # The source delivers charge while the input is high, so its current reads negative
    charging = (data["time"] > 0.2e-9) & (data["time"] < 0.6e-9)
    assert np.all(data["i(vin)"][charging] < 0)
    assert np.all(data["v(out)"] <= 0.7 + 1e-9)


# Bad files

def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        waves.read(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        waves.read(path)


def test_missing_vector_raises(tmp_path):
    path = write_table(tmp_path / "good.txt", NAMES, good_rows())
    with pytest.raises(ValueError, match="v\\(ref\\)"):
        waves.read(path, vectors=["v(fb)", "v(ref)"])


def test_header_missing_raises(tmp_path):
    path = write_table(tmp_path / "bare.txt", NAMES, good_rows())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        waves.read(path)


def test_garbled_line_raises(tmp_path):
    path = write_table(tmp_path / "garbled.txt", NAMES, good_rows())
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-10", "e-1O")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":5:"):
        waves.read(path)


def test_truncated_file_raises(tmp_path):
    path = write_table(tmp_path / "cut.txt", NAMES, good_rows())
    text = path.read_text()
    path.write_text(text[: len(text) - 20])
    with pytest.raises(ValueError, match="truncated|fields"):
        waves.read(path)


@pytest.mark.parametrize("cut", [1, 3, 5])
def test_file_cut_inside_a_number_raises(tmp_path, cut):
    # Cut short inside the last exponent, the row still has three numbers that parse
    path = write_table(tmp_path / "cut.txt", NAMES, good_rows())
    text = path.read_text()
    path.write_text(text[: len(text) - cut])
    with pytest.raises(ValueError, match="truncated"):
        waves.read(path)


def test_missing_row_end_refused_even_when_complete(tmp_path):
    path = write_table(tmp_path / "noend.txt", NAMES, good_rows())
    path.write_text(path.read_text().rstrip("\n"))
    with pytest.raises(ValueError, match="truncated"):
        waves.read(path)


def test_row_with_extra_field_raises(tmp_path):
    path = write_table(tmp_path / "extra.txt", NAMES, good_rows())
    lines = path.read_text().splitlines()
    lines[3] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":4: 4 fields"):
        waves.read(path)


def test_repeated_vector_names_raise(tmp_path):
    path = write_table(tmp_path / "twice.txt", ["time", "v(a)", "V(A)"], [[0.0, 1.0, 2.0], [1e-9, 1.0, 2.0]])
    with pytest.raises(ValueError, match="repeated"):
        waves.read(path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_value_raises(tmp_path, value):
    rows = good_rows()
    rows[3][1] = value
    path = write_table(tmp_path / "nan.txt", NAMES, rows)
    with pytest.raises(ValueError, match="not finite"):
        waves.read(path)


@pytest.mark.parametrize("shift", [0.0, -0.5e-10])
def test_time_not_increasing_raises(tmp_path, shift):
    rows = good_rows()
    rows[5][0] = rows[4][0] + shift
    path = write_table(tmp_path / "stall.txt", NAMES, rows)
    with pytest.raises(ValueError, match="does not increase"):
        waves.read(path)


def test_too_few_rows_raises(tmp_path):
    path = write_table(tmp_path / "short.txt", NAMES, good_rows())
    with pytest.raises(ValueError, match="8 rows"):
        waves.read(path, min_rows=9)
    path = write_table(tmp_path / "one.txt", NAMES, good_rows()[:1])
    with pytest.raises(ValueError, match="1 rows"):
        waves.read(path)


def test_header_only_raises(tmp_path):
    path = write_table(tmp_path / "header.txt", NAMES, [])
    with pytest.raises(ValueError, match="0 rows"):
        waves.read(path)


# Binary raw files

def raw_bytes(names, types, rows, points=None):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    body = np.array(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


RAW_NAMES = ["time", "v(xvco.ring1p)", "v(fb)", "i(vdd)"]
RAW_TYPES = ["time", "voltage", "voltage", "current"]
RAW_ROWS = [[0.0, 0.1, 0.0, -1e-3], [1e-12, 0.2, 0.7, -2e-3], [2e-12, 0.3, 0.35, -3e-3]]


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, RAW_ROWS))
    names, types, table = waves.read_raw(path)
    assert names == RAW_NAMES
    assert types == RAW_TYPES
    assert table.shape == (3, 4)
    assert table[1, 2] == 0.7
    assert table[2, 1] == 0.3
    assert list(table[:, 0]) == [0.0, 1e-12, 2e-12]


def test_read_raw_refuses_cut_or_garbled_files(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, RAW_ROWS)[:-8])
    with pytest.raises(ValueError, match="bytes"):
        waves.read_raw(path)
    path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, RAW_ROWS, points=4))
    with pytest.raises(ValueError):
        waves.read_raw(path)
    path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, RAW_ROWS).replace(b"Binary:", b"Values:"))
    with pytest.raises(ValueError, match="binary"):
        waves.read_raw(path)
    path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, [RAW_ROWS[1], RAW_ROWS[0], RAW_ROWS[2]]))
    with pytest.raises(ValueError, match="decreases"):
        waves.read_raw(path)
    path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, [RAW_ROWS[0], [1e-12, float("nan"), 0.0, 0.0], RAW_ROWS[2]]))
    with pytest.raises(ValueError, match="finite"):
        waves.read_raw(path)
    with pytest.raises(ValueError):
        waves.read_raw(tmp_path / "missing.raw")


def test_read_raw_lowers_names_and_refuses_infinity(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["TIME", "V(XVCO.RING1P)", "V(FB)", "I(VDD)"], RAW_TYPES, RAW_ROWS))
    names, _, _ = waves.read_raw(path)
    assert names == RAW_NAMES
    for bad in (float("inf"), float("-inf")):
        path.write_bytes(raw_bytes(RAW_NAMES, RAW_TYPES, [RAW_ROWS[0], [1e-12, bad, 0.0, 0.0], RAW_ROWS[2]]))
        with pytest.raises(ValueError, match="finite"):
            waves.read_raw(path)


# Logs written by model runs

def write_log(path, rows, end="\n"):
    path.write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + end)
    return path


def test_read_log_known_answer(tmp_path):
    rows = [[k * 4e-9, 2048 + k] for k in range(10)]
    table = waves.read_log(write_log(tmp_path / "gain", rows), 2, 10, 36e-9, 8e-9)
    assert table.shape == (10, 2)
    assert table[3, 1] == 2051
    assert table[-1, 0] == pytest.approx(36e-9)


def test_read_log_refuses_bad_logs(tmp_path):
    rows = [[k * 4e-9, 2048 + k] for k in range(10)]
    cases = {
        "truncated": write_log(tmp_path / "a", rows, end=""),
        "too few rows": write_log(tmp_path / "b", rows[:9]),
        "wrong columns": write_log(tmp_path / "c", [row + [0.0] for row in rows]),
        "not finite": write_log(tmp_path / "d", rows[:5] + [[20e-9, float("nan")]] + rows[6:]),
        "ends early": write_log(tmp_path / "e", [[k * 2e-9, 1.0] for k in range(10)]),
        "missing": tmp_path / "none",
    }
    for name, path in cases.items():
        print("bad log:", name)
        with pytest.raises(ValueError):
            waves.read_log(path, 2, 10, 36e-9, 8e-9)


def test_read_log_takes_the_slack_at_its_edge(tmp_path):
    rows = [[k * 4e-9, 1.0] for k in range(10)]
    path = write_log(tmp_path / "edge", rows)
    waves.read_log(path, 2, 10, 44e-9, 8e-9)
    with pytest.raises(ValueError):
        waves.read_log(path, 2, 10, 44.1e-9, 8e-9)
