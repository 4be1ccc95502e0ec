import pathlib

import pytest

from model.waveform import WaveformError, edges, read_wrdata, value_at

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_columns_by_node_name():
    record = read_wrdata(CASES / "wrdata_good.txt", required=["a", "v(b)"])
    assert record["time"] == [0.0, 1e-8, 2e-8]
    assert record["a"] == [0.0, 0.5, 1.0]
    assert record["b"] == [1.0, 1.0, 0.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_good.txt", required=["c"])


def test_value_at_interpolates():
    assert value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)
    with pytest.raises(WaveformError):
        value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_edges_keep_their_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert edges(time, values, 0.25, rising=True) == pytest.approx([0.25])
    assert edges(time, values, 0.25, rising=False) == pytest.approx([2.75])
