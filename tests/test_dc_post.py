import importlib.util
import pathlib

import pytest
from records import SUPPLY, converter_record

from model.dcset import dc_codes, dc_inputs
from model.waveform import WaveformError

VREF = 0.8
SPEC = importlib.util.spec_from_file_location(
    "dc_post", pathlib.Path(__file__).resolve().parents[1] / "benches" / "dc_post.py")
dc_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc_post)


def dc_record(codes, levels=None):
    levels = levels or dc_inputs(VREF)
    conversions = [(0.2e-6 + index * 0.5e-6, level, 0.4e-6 + index * 0.5e-6, code)
                   for index, (level, code) in enumerate(zip(levels, codes))]
    return converter_record(conversions, 8.3e-6)


def test_ideal_codes():
    codes, error, offset, gain = dc_post.measure(dc_record(dc_codes()), SUPPLY, VREF)
    assert codes == dc_codes()
    assert error == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_one_code_off_by_two():
    codes = dc_codes()
    codes[7] -= 2
    assert dc_post.measure(dc_record(codes), SUPPLY, VREF)[1] == pytest.approx(2.0)


def test_too_few_conversions_fail():
    with pytest.raises(WaveformError):
        dc_post.measure(dc_record(dc_codes()[:15], dc_inputs(VREF)[:15]), SUPPLY, VREF)


def test_wrong_input_level_fails():
    levels = dc_inputs(VREF)
    levels[3] += 0.01
    with pytest.raises(WaveformError):
        dc_post.measure(dc_record(dc_codes(), levels), SUPPLY, VREF)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert dc_post.main() == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    assert dc_post.main() == 1
