import math
import pathlib
import random

import pytest

from model.arran import largest_difference, ModelError
from model.spectrum import (SpectrumError, coherent_cycles, dynamic_figures, ideal_sndr,
                            linearity, read_codes, worst)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FS = 1e6
POINTS = 4096
CYCLES = 197
FIN = CYCLES * FS / POINTS


def sine(amplitude, centre=0.0, cycles=CYCLES, points=POINTS, harmonic=0.0):
    return [centre + amplitude * math.sin(2 * math.pi * cycles * index / points)
            + harmonic * math.sin(2 * math.pi * 3 * cycles * index / points)
            for index in range(points)]


def quantised(amplitude_dbfs, bits=10):
    full = 2**bits
    amplitude = 10 ** (amplitude_dbfs / 20) * full / 2
    return [min(full - 1, max(0, math.floor(value))) for value in sine(amplitude, full / 2)]


# ideal quantiser

@pytest.mark.parametrize("amplitude_dbfs", [-1.0, -6.0])
def test_ideal_quantised_sine(amplitude_dbfs):
    sndr, enob, sfdr = dynamic_figures(quantised(amplitude_dbfs), FS, FIN)
    expected = ideal_sndr(10, amplitude_dbfs)
    print(f"ideal 10-bit at {amplitude_dbfs} dBFS: {sndr:.2f} dB against {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.3)
    assert enob == pytest.approx((expected - 1.76) / 6.02, abs=0.05)
    assert sfdr > sndr


def test_one_bit_less_costs_six_db():
    ten = dynamic_figures(quantised(-1.0, 10), FS, FIN)[0]
    nine = dynamic_figures(quantised(-1.0, 9), FS, FIN)[0]
    assert ten - nine == pytest.approx(6.02, abs=0.4)


# known noise power

@pytest.mark.parametrize("sigma", [2.0, 4.0])
def test_sine_with_noise(sigma):
    draw = random.Random(7)
    amplitude = 400.0
    values = [value + draw.gauss(0.0, sigma) for value in sine(amplitude, 512.0)]
    expected = 10 * math.log10(amplitude**2 / 2 / sigma**2)
    sndr = dynamic_figures(values, FS, FIN)[0]
    print(f"sigma {sigma}: {sndr:.2f} dB against {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.3)


def test_spur_sets_sfdr():
    values = sine(400.0, 512.0, harmonic=400.0 * 10 ** (-70 / 20))
    assert dynamic_figures(values, FS, FIN)[2] == pytest.approx(70.0, abs=0.01)


# coherence

def test_coherent_record_accepted():
    assert coherent_cycles(POINTS, FS, FIN) == CYCLES


@pytest.mark.parametrize("cycles", [196.5, 196.0, 197.01])
def test_record_that_is_not_coherent_is_refused(cycles):
    values = sine(400.0, 512.0, cycles=cycles)
    with pytest.raises(SpectrumError):
        dynamic_figures(values, FS, cycles * FS / POINTS)


def test_point_count_not_a_power_of_two_is_refused():
    with pytest.raises(SpectrumError):
        coherent_cycles(4000, FS, 193 * FS / 4000)


def test_tone_beyond_nyquist_is_refused():
    with pytest.raises(SpectrumError):
        coherent_cycles(POINTS, FS, 2049 * FS / POINTS)


# worst picks

def test_worst_in_both_orders():
    assert worst([0.3, -0.5]) == 0.5
    assert worst([-0.5, 0.3]) == 0.5
    assert worst([0.7, -0.5]) == 0.7
    assert worst([-0.5, 0.7]) == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(SpectrumError):
        worst([])


def test_largest_difference_in_both_orders():
    model = [20, 86, 151, 217]
    transistors = [20, 88, 150, 217]
    assert largest_difference(model, transistors) == 2
    assert largest_difference(transistors, model) == 2
    assert largest_difference(list(reversed(model)), list(reversed(transistors))) == 2


def test_largest_difference_of_unequal_lists_fails():
    with pytest.raises(ModelError):
        largest_difference([1, 2], [1])


# linearity from transitions

def ideal_transitions(count=1023, lsb=1.0):
    return [lsb * code for code in range(1, count + 1)]


def test_ideal_transitions_are_linear():
    codes, dnl, inl = linearity(ideal_transitions(lsb=0.8 / 1024))
    assert codes[0] == 1 and codes[-1] == 1022
    assert worst(dnl) == pytest.approx(0.0, abs=1e-9)
    assert worst(inl) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_one_code_wider_or_narrower(shift):
    transitions = ideal_transitions()
    transitions[500] += shift
    codes, dnl, inl = linearity(transitions)
    index = codes.index(500)
    assert dnl[index] == pytest.approx(shift, abs=1e-3)
    assert dnl[index + 1] == pytest.approx(-shift, abs=1e-3)
    assert inl[index + 1] == pytest.approx(shift, abs=1e-3)
    assert worst(dnl) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bowed_transfer_gives_inl_of_either_sign(sign):
    count = 1023
    transitions = [code + sign * 2.0 * math.sin(math.pi * (code - 1) / (count - 1))
                   for code in range(1, count + 1)]
    _, _, inl = linearity(transitions)
    assert worst(inl) == pytest.approx(2.0, abs=0.01)
    assert inl[511] == pytest.approx(sign * 2.0, abs=0.01)


def test_falling_transitions_fail():
    transitions = ideal_transitions()
    transitions[10], transitions[11] = transitions[11], transitions[10]
    with pytest.raises(SpectrumError):
        linearity(transitions)


# code records

def test_good_record_reads():
    codes, fs, fin, amplitude = read_codes(CASES / "codes_good.txt")
    assert len(codes) == 16 and codes[4] == 1023
    assert (fs, fin, amplitude) == (1e6, 62500.0, 0.0)


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_short.txt", "codes_no_header.txt",
                                  "codes_too_wide.txt", "codes_missing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(SpectrumError):
        read_codes(CASES / name)
