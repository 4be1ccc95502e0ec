import math
import pathlib
from dataclasses import replace

import pytest

from model.arran import (BITS, ArrayNetlist, Converter, ModelError, ideal_parameters,
                         plate_capacitances, plate_names, read_array, transitions, unit_sigma)
from model import bench
from model.spectrum import dynamic_figures, linearity, worst

ROOT = pathlib.Path(__file__).resolve().parents[1]
VREF = 0.8
VCM = 0.65
LSB = VREF / 2**BITS
FS = 1e6
POINTS = 4096
CYCLES = 197
FIN = CYCLES * FS / POINTS


def sine_codes(parameters, seed=1):
    amplitude = 10 ** (-1 / 20) * parameters.vref / 2

    def signal(instant):
        return parameters.vref / 2 + amplitude * math.sin(2 * math.pi * FIN * instant)

    return Converter(parameters, seed).convert_signal(signal, [n / FS for n in range(POINTS)])


def array_of(counts):
    empty = dict.fromkeys(plate_names(), 0.0)
    return ArrayNetlist(counts, 1.14e-6, 1.14e-6, dict(empty), dict(empty), 0.0)


def with_counts(counts, unit=2.13e-15, sigma=0.0):
    bits, terminating = plate_capacitances(array_of(counts), unit, sigma)
    return replace(ideal_parameters(VREF, VCM), bit_capacitance=bits,
                   terminating_capacitance=terminating)


def binary_counts():
    counts = {f"p{k}": 2**k for k in range(BITS)}
    counts["pt"] = 1
    return counts


# unit counts of the committed netlist

def test_committed_array_has_binary_unit_counts():
    array = read_array((ROOT / "cells" / "arran_cdac.spice").read_text())
    counts, width, length = array.counts, array.width, array.length
    print(f"unit counts: {counts}")
    for k in range(BITS):
        assert counts[f"p{k}"] == 2**k, f"p{k}"
    assert counts["pt"] == 1
    assert sum(counts.values()) == 2**BITS
    assert (width, length) == (pytest.approx(1.14e-6), pytest.approx(1.15e-6))


def netlist(lines):
    return ".subckt arran_cdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt avss\n" + "\n".join(lines) + "\n.ends\n"


def unit_lines(counts, size="1.14u"):
    return [f"xc{plate}_{index} top {plate} cap_cmim w={size} l={size}"
            for plate, count in counts.items() for index in range(count)]


def test_halved_plate_is_counted():
    counts = binary_counts()
    counts["p7"] = 64
    found = read_array(netlist(unit_lines(counts))).counts
    assert found["p7"] == 64 and sum(found.values()) == 960


def test_mixed_unit_sizes_fail():
    lines = unit_lines(binary_counts())
    lines[0] = lines[0].replace("w=1.14u", "w=2.28u")
    with pytest.raises(ModelError):
        read_array(netlist(lines))


def test_missing_plate_fails():
    counts = binary_counts()
    del counts["pt"]
    with pytest.raises(ModelError):
        read_array(netlist(unit_lines(counts)))


def test_foreign_line_fails():
    with pytest.raises(ModelError):
        read_array(netlist(unit_lines(binary_counts()) + ["r1 top p9 1k"]))


def test_unit_not_on_top_fails():
    lines = unit_lines(binary_counts())
    lines[3] = "X3 p9 p8 cap_cmim w=1.14u l=1.14u"
    with pytest.raises(ModelError):
        read_array(netlist(lines))


def test_garbled_capacitor_fails():
    with pytest.raises(ModelError):
        read_array(netlist(unit_lines(binary_counts()) + ["C7 top p9"]))


def extracted_lines():
    """An extraction as Magic writes it: devices renumbered, dummies, coupling capacitors."""
    lines = [f"X{index} top {plate} cap_cmim w=1.14u l=1.14u"
             for index, plate in enumerate(plate for plate, count in reversed(binary_counts().items())
                                           for _ in range(count))]
    lines += [f"X{2000 + index} avss avss cap_cmim w=1.14u l=1.14u" for index in range(136)]
    lines += ["C0 top p9 2.5e-16", "C1 p9 top 1.0e-16", "C2 top p0 0.05f", "C3 top avss 30f",
              "C4 p9 p8 4.8e-16", "C5 p8 avss 1.2e-15", "C6 p0 pt 0.2f", "C7 avss top 5f"]
    return lines


def test_extracted_array_is_read_by_net():
    array = read_array(netlist(extracted_lines()))
    assert array.counts == binary_counts()
    assert array.top_coupling["p9"] == pytest.approx(3.5e-16)
    assert array.top_coupling["p0"] == pytest.approx(0.05e-15)
    assert array.top_coupling["p8"] == 0.0
    assert array.top_load == pytest.approx(35e-15)
    assert array.plate_loads["p9"] == pytest.approx(4.8e-16)
    assert array.plate_loads["p8"] == pytest.approx(4.8e-16 + 1.2e-15)
    assert array.plate_loads["pt"] == pytest.approx(0.2e-15)


def test_coupling_to_top_adds_to_the_weight():
    array = read_array(netlist(extracted_lines()))
    bits, terminating = plate_capacitances(array, 2e-15, 0.0)
    assert bits[9] == pytest.approx(512 * 2e-15 + 3.5e-16)
    assert bits[8] == pytest.approx(256 * 2e-15)
    assert terminating == pytest.approx(2e-15)


def test_continued_unit_line_and_copies():
    lines = unit_lines(binary_counts())
    lines = [line for line in lines if not line.startswith("xcp9_")]
    lines += ["X9 top p9 cap_cmim", "+ w=1.14u l=1.14u m=512"]
    assert read_array(netlist(lines)).counts["p9"] == 512


def test_missing_array_fails():
    with pytest.raises(ModelError):
        read_array(".subckt other a b\n.ends\n")


def test_kit_mismatch_of_one_unit():
    assert unit_sigma(1.14e-6, 1.14e-6) == pytest.approx(0.01 / 1.14)
    assert unit_sigma(2.28e-6, 2.28e-6) == pytest.approx(0.01 / 2.28)


# ideal converter

def test_ideal_parameters_give_ideal_codes():
    converter = Converter(ideal_parameters(VREF, VCM))
    assert [converter.convert((code + 0.5) * LSB) for code in range(2**BITS)] == list(range(2**BITS))


def test_ideal_transitions_fall_on_whole_lsb():
    found = transitions(ideal_parameters(VREF, VCM))
    assert found[0] == pytest.approx(LSB, abs=1e-9)
    assert found[511] == pytest.approx(512 * LSB, abs=1e-9)
    assert found[-1] == pytest.approx(1023 * LSB, abs=1e-9)


def test_inputs_beyond_the_range_give_end_codes():
    converter = Converter(ideal_parameters(VREF, VCM))
    assert converter.convert(VREF + 0.05) == 1023
    assert converter.convert(2.0) == 1023
    assert converter.convert(-0.05) == 0


def test_msb_trial_top_plate():
    converter = Converter(ideal_parameters(VREF, VCM))
    assert converter.top_plate(0.1, 1 << 9) == pytest.approx(VCM - 0.1 + VREF / 2)
    assert converter.top_plate(0.1, 0) == pytest.approx(VCM - 0.1)
    assert converter.top_plate(0.1, 2**BITS - 1) == pytest.approx(VCM - 0.1 + VREF * 1023 / 1024)


def test_decision_against_vcm_and_offset():
    converter = Converter(ideal_parameters(VREF, VCM))
    assert converter.decide(VCM - 1e-6) == 1
    assert converter.decide(VCM + 1e-6) == 0
    shifted = Converter(replace(ideal_parameters(VREF, VCM), offset=1e-3))
    assert shifted.decide(VCM + 0.5e-3) == 1
    assert shifted.decide(VCM + 1.5e-3) == 0


def test_parasitic_attenuates_top_plate_but_not_codes():
    plain = Converter(with_counts(binary_counts()))
    loaded_parameters = replace(with_counts(binary_counts()), parasitic_capacitance=0.2e-12)
    loaded = Converter(loaded_parameters)
    swing = plain.top_plate(0.1, 1 << 9) - VCM
    assert loaded.top_plate(0.1, 1 << 9) - VCM == pytest.approx(swing * loaded_parameters.attenuation)
    levels = [(code + 0.5) * LSB for code in range(0, 1024, 7)]
    assert [loaded.convert(level) for level in levels] == [plain.convert(level) for level in levels]


def test_offset_referred_through_attenuation():
    parameters = replace(with_counts(binary_counts()), parasitic_capacitance=0.2e-12)
    parameters = replace(parameters, offset=2 * LSB * parameters.attenuation)
    converter = Converter(parameters)
    assert converter.convert(500.5 * LSB) == 502


def test_injected_charge_is_an_offset():
    parameters = with_counts(binary_counts())
    parameters = replace(parameters, injection_charge=-3 * LSB * parameters.array_capacitance)
    converter = Converter(parameters)
    assert [converter.convert((code + 0.5) * LSB) for code in (10, 500, 1000)] == [13, 503, 1003]


def test_ktc_of_one_picofarad():
    parameters = replace(with_counts(binary_counts(), unit=1e-12 / 1024), temperature=300.0)
    assert parameters.ktc_noise == pytest.approx(math.sqrt(1.380649e-23 * 300 / 1e-12), rel=1e-6)


def test_noise_is_seeded():
    parameters = replace(ideal_parameters(VREF, VCM), noise=0.5 * LSB)
    first = [Converter(parameters, seed=3).convert(0.4 + n * 1e-5) for n in range(200)]
    again = [Converter(parameters, seed=3).convert(0.4 + n * 1e-5) for n in range(200)]
    assert first == again


def test_tracking_delays_a_moving_input():
    parameters = replace(ideal_parameters(VREF, VCM), tracking=((0.0, 5e-9), (VREF, 5e-9)))
    converter = Converter(parameters)

    def ramp(instant):
        return 0.1 + 1e6 * instant

    assert converter.held(ramp, 100e-9, 0.0) == pytest.approx(ramp(95e-9), abs=1e-12)
    assert converter.delay(0.4) == pytest.approx(5e-9)


# SNDR of the model

def test_ideal_model_sndr_is_the_quantiser_figure():
    sndr = dynamic_figures(sine_codes(ideal_parameters(VREF, VCM)), FS, FIN)[0]
    assert sndr == pytest.approx(60.96, abs=0.3)


def test_halved_bit_costs_many_db():
    good = dynamic_figures(sine_codes(with_counts(binary_counts())), FS, FIN)[0]
    counts = binary_counts()
    counts["p7"] = 64
    halved = dynamic_figures(sine_codes(with_counts(counts)), FS, FIN)[0]
    print(f"SNDR {good:.2f} dB with every unit, {halved:.2f} dB with p7 halved")
    assert good - halved > 20.0
    assert halved < 54.0


def test_halved_bit_shows_in_dnl():
    counts = binary_counts()
    counts["p7"] = 64
    _, dnl, _ = linearity(transitions(with_counts(counts)))
    assert worst(dnl) > 10.0


def test_kit_mismatch_keeps_dnl_small():
    parameters = with_counts(binary_counts(), sigma=unit_sigma(1.14e-6, 1.14e-6))
    _, dnl, inl = linearity(transitions(parameters))
    assert worst(dnl) < 1.0
    assert worst(inl) < 1.0


# block-deck plumbing of the command benches

def test_wire_loads_of_the_analog_top():
    loads = bench.wire_loads(ROOT / "cells" / "arran_analog.spice")
    assert loads["top"] == pytest.approx(25e-15)
    assert "p9" not in loads
    assert loads["vin"] == pytest.approx(40e-15)


def test_flatten_keeps_the_netlist_version(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt core a b\nr1 a b 1k\n.ends core\n")
    (tmp_path / "top.spice").write_text(".subckt top a\nxc a 0 core\n.ends top\n")
    (tmp_path / "deck.sp").write_text("* title\n.include core.spice\n.include top.spice\n"
                                      ".model lib d_cosim(simulation=\"$ROOT/lib.so\")\n.end\n")
    lines = bench.flatten(tmp_path / "deck.sp", {"core"}, pathlib.Path("/project"))
    assert "r1 a b 1k" not in lines
    assert ".subckt top a" in lines
    assert '.model lib d_cosim(simulation="/project/lib.so")' in lines
    assert "* title" not in lines


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include absent.spice\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.flatten(tmp_path / "deck.sp", set(), ROOT)


@pytest.mark.parametrize("command, text", [
    (["true"], "unit_ff = 2.13\n"),
    (["false"], "unit_ff = 2.13\ntop_ff = 2400\n"),
    (["true"], "unit_ff = 2.13\ntop_ff = nan\n"),
])
def test_deck_without_its_figures_fails(tmp_path, command, text):
    import subprocess
    deck = tmp_path / "array.sp"
    deck.with_suffix(".log").write_text(text)
    log = open(tmp_path / "unused.log", "w")
    with pytest.raises(bench.BenchError):
        bench.finish_deck(deck, subprocess.Popen(command), log, ["unit_ff", "top_ff"])


def test_deck_figures_are_read(tmp_path):
    import subprocess
    deck = tmp_path / "array.sp"
    deck.with_suffix(".log").write_text("noise\nunit_ff = 2.13\ntop_ff = 2409.25\n")
    log = open(tmp_path / "unused.log", "w")
    found = bench.finish_deck(deck, subprocess.Popen(["true"]), log, ["unit_ff", "top_ff"])
    assert found["top_ff"] == pytest.approx(2409.25)
