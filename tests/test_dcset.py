import importlib.util
import math
import pathlib
import re

import pytest
from records import SUPPLY, converter_record

from model.dcset import dc_codes, dc_inputs, dc_positions, measure_dc
from model.waveform import WaveformError

ROOT = pathlib.Path(__file__).resolve().parents[1]
VREF = 0.8
LSB = VREF / 1024
SPEC = importlib.util.spec_from_file_location("dc_post", ROOT / "benches" / "dc_post.py")
dc_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc_post)


def dc_record(codes, levels=None):
    levels = levels or dc_inputs(VREF)
    conversions = [(0.2e-6 + index * 0.5e-6, level, 0.4e-6 + index * 0.5e-6, code)
                   for index, (level, code) in enumerate(zip(levels, codes))]
    return converter_record(conversions, 8.3e-6)


def ideal_codes(offset=0.0):
    """Codes of an ideal converter whose transitions sit offset LSB low."""
    return [math.floor(position + offset) for position in dc_positions()]


def test_levels_alternate_a_quarter_lsb_about_the_centres():
    shifts = [level / LSB - (code + 0.5) for level, code in zip(dc_inputs(VREF), dc_codes())]
    assert shifts == pytest.approx([0.25, -0.25] * 8)


def test_dc_set_spans_two_to_ninety_eight_percent():
    codes = dc_codes()
    assert len(codes) == 16
    assert codes[0] == 20 and codes[-1] == 1003
    assert dc_inputs(VREF)[0] == pytest.approx(20.75 * LSB)
    assert dc_inputs(VREF)[-1] == pytest.approx(1003.25 * LSB)


def test_ideal_converter_reads_its_quantisation():
    result = measure_dc(dc_record(ideal_codes()), SUPPLY, VREF)
    assert result.codes == dc_codes()
    assert result.code_error == pytest.approx(7 / 15, abs=1e-6)
    assert result.offset == pytest.approx(-0.2606, abs=1e-4)
    assert result.gain_error == pytest.approx(0.0509, abs=1e-4)


@pytest.mark.parametrize("offset, expected", [(0.3, 0.7606), (-0.3, -0.2394)])
def test_offset_of_a_third_lsb_moves_half_the_codes(offset, expected):
    result = measure_dc(dc_record(ideal_codes(offset)), SUPPLY, VREF)
    assert result.codes != dc_codes()
    assert result.offset == pytest.approx(expected, abs=1e-4)
    assert result.code_error == pytest.approx(7 / 15, abs=1e-6)


@pytest.mark.parametrize("index, step", [(7, 1), (8, -1)])
def test_one_level_moved_a_quarter_lsb_shows(index, step):
    # a transition 0.3 LSB off at one level moves its code, above or below
    codes = dc_codes()
    codes[index] += step
    assert measure_dc(dc_record(codes), SUPPLY, VREF).code_error == pytest.approx(1.2667, abs=1e-4)


def test_one_code_off_by_two():
    codes = dc_codes()
    codes[7] -= 2
    assert measure_dc(dc_record(codes), SUPPLY, VREF).code_error == pytest.approx(1.7333, abs=1e-4)


def test_too_few_conversions_fail():
    with pytest.raises(WaveformError):
        measure_dc(dc_record(dc_codes()[:15], dc_inputs(VREF)[:15]), SUPPLY, VREF)


def test_code_centred_input_fails():
    levels = dc_inputs(VREF)
    levels[3] -= 0.25 * LSB
    with pytest.raises(WaveformError):
        measure_dc(dc_record(dc_codes(), levels), SUPPLY, VREF)


def test_committed_stimulus_holds_the_set():
    # every level the generated source holds, with vref put in
    text = (ROOT / "benches" / "dc_input.inc").read_text()
    held = [float(number) * VREF / 1024 for number in re.findall(r"\{([\d.]+)\*vref/1024\}", text)]
    levels = [held[0]] + held[2::2]
    assert levels == pytest.approx(dc_inputs(VREF), abs=1e-12)
    assert held[1::2] == pytest.approx(levels[:-1], abs=1e-12)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert dc_post.main() == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    assert dc_post.main() == 1


# top plate at the last decision

def decision_record(tops, strobes=10):
    """Two conversions; the top plate steps to a known level 20 ns before each last strobe."""
    conversions = [(0.2e-6, 0.1, 1.4e-6, 128), (1.6e-6, 0.3, 2.8e-6, 385)]
    record = converter_record(conversions, 3.0e-6)
    time = record["time"]
    strobe = [0.0] * len(time)
    top = [0.65] * len(time)
    for (hold, _, _, _), level in zip(conversions, tops):
        rises = [hold + 0.15e-6 + index * 0.1e-6 for index in range(strobes)]
        for index, instant in enumerate(time):
            if any(rise <= instant < rise + 30e-9 for rise in rises):
                strobe[index] = SUPPLY
            if rises[-1] - 20e-9 <= instant < rises[-1] + 40e-9:
                top[index] = level
    record["xdut.strobe"] = strobe
    record["xdut.top"] = top
    return record


def test_last_decision_reads_top_and_trial_word():
    from model.dcset import last_decisions
    found = last_decisions(decision_record([0.6504, 0.6491]), SUPPLY)
    assert [word for _, word in found] == [129, 385]
    assert [vtop for vtop, _ in found] == pytest.approx([0.6504, 0.6491])


def test_missing_strobe_fails():
    from model.dcset import last_decisions
    with pytest.raises(WaveformError):
        last_decisions(decision_record([0.65, 0.65], strobes=9), SUPPLY)


def test_top_error_against_the_ideal_array():
    from model.dcset import top_errors
    # word 129 ideally puts top 129 LSB - VIN above VCM
    level = 128.75 * LSB
    errors = top_errors([level, level], [(0.65 + 0.25 * LSB, 129), (0.65 + 0.5 * LSB, 129)],
                        VREF, 0.65)
    assert [error / LSB for error in errors] == pytest.approx([0.0, 0.25])
