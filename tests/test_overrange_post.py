import importlib.util
import pathlib

import pytest
from records import SUPPLY, converter_record

from model.waveform import WaveformError

VREF = 0.8
SPEC = importlib.util.spec_from_file_location(
    "overrange_post",
    pathlib.Path(__file__).resolve().parents[1] / "benches" / "overrange_post.py")
overrange_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(overrange_post)


def record(pairs):
    conversions = [(0.2e-6 + index * 0.5e-6, level, 0.4e-6 + index * 0.5e-6, code)
                   for index, (level, code) in enumerate(pairs)]
    return converter_record(conversions, 0.3e-6 + len(pairs) * 0.5e-6)


def test_clipped_codes():
    _, _, above, below = overrange_post.measure(record([(0.85, 1023), (-0.05, 0), (-0.05, 0)]),
                                                SUPPLY, VREF)
    assert (above, below) == (1023, 0)


def test_worst_codes_in_both_orders():
    pairs = [(0.85, 1021), (0.86, 1023), (-0.05, 0), (-0.04, 3)]
    for order in (pairs, pairs[::-1]):
        _, _, above, below = overrange_post.measure(record(order), SUPPLY, VREF)
        assert (above, below) == (1021, 3)


def test_inputs_in_range_are_not_counted():
    _, _, above, below = overrange_post.measure(
        record([(0.79, 1010), (0.85, 1023), (0.01, 12), (-0.05, 0)]), SUPPLY, VREF)
    assert (above, below) == (1023, 0)


def test_no_input_below_ground_fails():
    with pytest.raises(WaveformError):
        overrange_post.measure(record([(0.85, 1023), (0.4, 512)]), SUPPLY, VREF)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert overrange_post.main() == 1
