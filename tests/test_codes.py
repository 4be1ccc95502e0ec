import pytest
from records import SUPPLY, converter_record

from model.codes import logic_level, read_codes, sampled_inputs
from model.waveform import WaveformError


def test_codes_read_msb_first():
    # 768 read with its bits reversed would be 3, and halved would be 384
    record = converter_record([(100e-9, 0.6, 400e-9, 768), (600e-9, 0.1, 900e-9, 129)], 1.2e-6)
    conversions = read_codes(record, SUPPLY)
    assert [code for _, code in conversions] == [768, 129]
    assert conversions[0][0] == pytest.approx(400e-9, abs=1e-9)


def test_input_is_taken_at_the_last_hold_before_ready():
    record = converter_record([(100e-9, 0.2, 400e-9, 256), (600e-9, 0.7, 900e-9, 896)], 1.2e-6)
    conversions = read_codes(record, SUPPLY)
    assert sampled_inputs(record, conversions, SUPPLY) == pytest.approx([0.2, 0.7])


def test_unfinished_pulse_is_not_a_code():
    record = converter_record([(100e-9, 0.2, 400e-9, 256)], 430e-9)
    assert read_codes(record, SUPPLY) == []


def test_levels_between_thresholds_fail():
    assert logic_level(0.9, 1.2) == 1
    assert logic_level(0.3, 1.2) == 0
    with pytest.raises(WaveformError):
        logic_level(0.6, 1.2)


def test_half_level_bit_fails():
    record = converter_record([(100e-9, 0.2, 400e-9, 256)], 600e-9)
    record["d3"] = [0.5 * SUPPLY] * len(record["time"])
    with pytest.raises(WaveformError):
        read_codes(record, SUPPLY)


def test_ready_without_hold_fails():
    record = converter_record([(100e-9, 0.2, 400e-9, 256)], 600e-9)
    record["hold"] = [0.0] * len(record["time"])
    with pytest.raises(WaveformError):
        sampled_inputs(record, read_codes(record, SUPPLY), SUPPLY)
