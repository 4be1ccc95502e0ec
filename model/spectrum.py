"""SNDR, ENOB and SFDR of a coherent record, and DNL and INL from code transitions"""

import cmath
import math
import re

HEADER = re.compile(r"^#\s*fs_hz=(\S+)\s+fin_hz=(\S+)\s+amplitude_dbfs=(\S+)\s+points=(\d+)\s*$")

# a record's cycle count must be an integer to this share of a cycle
COHERENCE_TOLERANCE = 1e-6


class SpectrumError(ValueError):
    pass


def fft(values):
    """Radix-2 discrete Fourier transform of a list whose length is a power of two."""
    count = len(values)
    if count == 1:
        return [complex(values[0])]
    even = fft(values[0::2])
    odd = fft(values[1::2])
    result = [0j] * count
    for index in range(count // 2):
        twiddle = cmath.exp(-2j * math.pi * index / count) * odd[index]
        result[index] = even[index] + twiddle
        result[index + count // 2] = even[index] - twiddle
    return result


def coherent_cycles(points, fs_hz, fin_hz):
    """Whole input cycles in the record; a record that is not coherent is refused.

    The cycle count must be an integer prime to the point count, so that every sample falls on
    its own phase of the input, and the point count a power of two.
    """
    if points < 16 or points & (points - 1):
        raise SpectrumError(f"{points} points: the record must hold a power of two, 16 or more")
    cycles = fin_hz * points / fs_hz
    whole = round(cycles)
    if abs(cycles - whole) > COHERENCE_TOLERANCE:
        raise SpectrumError(f"the record holds {cycles:.6f} input cycles, not a whole number")
    if not 0 < whole < points // 2:
        raise SpectrumError(f"{whole} cycles in {points} points lies outside the first Nyquist zone")
    if math.gcd(whole, points) != 1:
        raise SpectrumError(f"{whole} cycles share a factor with {points} points")
    return whole


def bin_powers(values):
    """One-sided power of each bin from DC to Nyquist."""
    count = len(values)
    spectrum = fft([float(value) for value in values])
    powers = [abs(spectrum[0]) ** 2]
    for index in range(1, count // 2):
        powers.append(2.0 * abs(spectrum[index]) ** 2)
    powers.append(abs(spectrum[count // 2]) ** 2)
    return [power / count**2 for power in powers]


def dynamic_figures(codes, fs_hz, fin_hz):
    """(SNDR dB, ENOB bits, SFDR dBc) of a coherent record of codes or voltages.

    Everything but DC and the input's own bin is noise and distortion. ENOB is
    (SNDR - 1.76)/6.02 at the record's own amplitude, with no correction to full scale.
    """
    cycles = coherent_cycles(len(codes), fs_hz, fin_hz)
    powers = bin_powers(codes)
    signal = powers[cycles]
    rest = [power for index, power in enumerate(powers) if index not in (0, cycles)]
    noise = sum(rest)
    if signal <= 0.0 or noise <= 0.0:
        raise SpectrumError("the record has no input tone or no noise at all")
    sndr = 10.0 * math.log10(signal / noise)
    sfdr = 10.0 * math.log10(signal / max(rest))
    return sndr, (sndr - 1.76) / 6.02, sfdr


def ideal_sndr(bits, amplitude_dbfs):
    """SNDR of an ideal quantiser for a sine amplitude_dbfs below full scale."""
    return 6.02 * bits + 1.76 + amplitude_dbfs


def worst(values):
    """The value of largest magnitude, as its magnitude."""
    if not values:
        raise SpectrumError("no values to pick a worst from")
    return max(abs(value) for value in values)


def linearity(transitions):
    """DNL and INL in LSB for codes 1 to 2^N - 2, from the transitions of codes 1 to 2^N - 1.

    transitions[i] is the input at which code i + 1 first appears. The LSB and the line are
    taken through the first and last transition (an endpoint fit).
    """
    if len(transitions) < 3:
        raise SpectrumError("a linearity run needs three or more transitions")
    if any(b < a for a, b in zip(transitions, transitions[1:])):
        raise SpectrumError("the transitions do not rise with the code")
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if lsb <= 0.0:
        raise SpectrumError("the first and last transitions coincide")
    codes = list(range(1, len(transitions)))
    dnl = [(transitions[index + 1] - transitions[index]) / lsb - 1.0 for index in range(len(codes))]
    inl = [(transitions[index] - transitions[0]) / lsb - index for index in range(len(codes))]
    return codes, dnl, inl


def write_codes(path, codes, fs_hz, fin_hz, amplitude_dbfs):
    lines = [f"# fs_hz={fs_hz:.6f} fin_hz={fin_hz:.6f} amplitude_dbfs={amplitude_dbfs:g} "
             f"points={len(codes)}"]
    lines.extend(str(code) for code in codes)
    path.write_text("\n".join(lines) + "\n")


def read_codes(path, bits=10):
    """(codes, fs_hz, fin_hz, amplitude_dbfs) of a record written by write_codes."""
    try:
        lines = [line.strip() for line in open(path) if line.strip()]
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    if not lines:
        raise SpectrumError(f"{path}: empty")
    match = HEADER.match(lines[0])
    if not match:
        raise SpectrumError(f"{path}: first line is not a record header: {lines[0]!r}")
    try:
        fs_hz, fin_hz, amplitude = (float(match.group(index)) for index in (1, 2, 3))
    except ValueError as error:
        raise SpectrumError(f"{path}: header value is not a number") from error
    points = int(match.group(4))
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        if not re.fullmatch(r"\d+", line):
            raise SpectrumError(f"{path}:{number}: not a code: {line!r}")
        code = int(line)
        if code >= 2**bits:
            raise SpectrumError(f"{path}:{number}: code {code} exceeds {bits} bits")
        codes.append(code)
    if len(codes) != points:
        raise SpectrumError(f"{path}: {len(codes)} codes, the header says {points}")
    return codes, fs_hz, fin_hz, amplitude


def write_linearity(path, codes, dnl, inl):
    lines = ["code,dnl_lsb,inl_lsb"]
    lines.extend(f"{code},{d:.5f},{i:.5f}" for code, d, i in zip(codes, dnl, inl))
    path.write_text("\n".join(lines) + "\n")
