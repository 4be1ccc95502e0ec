"""Arran behavioural SAR converter"""

import bisect
import math
import random
import re
from dataclasses import dataclass, field, replace

BITS = 10
BOLTZMANN = 1.380649e-23

# The kit's mismatch statement for cap_cmim, in capacitors_mod_mismatch.lib of its ngspice
# models: ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'" with the capacitor's
# "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'". Each instance draws a relative error of
# 0.01 (1%) over the square root of its area in um^2.
CMIM_MISMATCH = 0.01

UNIT_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim((?:\s+\w+=\S+)*)\s*$", re.I)
COUPLING_LINE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ModelError(ValueError):
    pass


def spice_number(text):
    """A SPICE value such as 1.14u or 25f as a float."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """The lines of one .subckt in a netlist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ModelError(f"the netlist defines {name} {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise ModelError(f"{name} has no .ends")


@dataclass(frozen=True)
class ArrayNetlist:
    """arran_cdac by net: units on each plate, plate-to-top coupling and the loads, in F."""
    counts: dict
    width: float
    length: float
    top_coupling: dict
    plate_loads: dict
    top_load: float


def plate_names():
    return [f"p{k}" for k in range(BITS)] + ["pt"]


def read_array(text):
    """arran_cdac of a schematic or an extracted netlist, read net by net.

    A unit is a cap_cmim from top (its first terminal) to a plate, and a dummy one with both
    terminals on avss, which is skipped. Every other capacitor couples two nets: to top it adds
    to that plate's weight, and anywhere else it loads the plates and the top node it touches.
    """
    plates = plate_names()
    counts = {}
    sizes = set()
    coupling = dict.fromkeys(plates, 0.0)
    loads = dict.fromkeys(plates, 0.0)
    top_load = 0.0
    lines = subcircuit(text, "arran_cdac")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    for line in joined:
        unit = UNIT_LINE.match(line)
        if unit:
            first, second = unit.group(1).lower(), unit.group(2).lower()
            settings = dict(item.lower().split("=", 1) for item in unit.group(3).split())
            copies = int(spice_number(settings.get("m", "1")))
            if first == second == "avss":
                continue
            if first != "top" or second not in plates:
                raise ModelError(f"arran_cdac unit is neither top to a plate nor a dummy: {line}")
            if "w" not in settings or "l" not in settings:
                raise ModelError(f"arran_cdac unit has no w or l: {line}")
            counts[second] = counts.get(second, 0) + copies
            sizes.add((spice_number(settings["w"]), spice_number(settings["l"])))
            continue
        capacitor = COUPLING_LINE.match(line)
        if not capacitor:
            raise ModelError(f"arran_cdac line is neither a unit nor a capacitor: {line}")
        first, second = capacitor.group(1).lower(), capacitor.group(2).lower()
        value = spice_number(capacitor.group(3))
        if first == second:
            continue
        if "top" in (first, second):
            other = second if first == "top" else first
            if other in plates:
                coupling[other] += value
            else:
                top_load += value
            continue
        for net in (first, second):
            if net in plates:
                loads[net] += value
    if len(sizes) != 1:
        raise ModelError(f"arran_cdac has {len(sizes)} unit sizes, the model needs exactly one")
    if sorted(counts) != sorted(plates):
        raise ModelError(f"arran_cdac plates are {sorted(counts)}, expected {sorted(plates)}")
    width, length = sizes.pop()
    return ArrayNetlist(counts, width, length, coupling, loads, top_load)


def unit_sigma(width, length):
    """Relative standard deviation of one cap_cmim unit, from the kit's statement."""
    return CMIM_MISMATCH / math.sqrt(width * length * 1e12)


def plate_capacitances(array, unit, sigma, seed=1):
    """Capacitance to top of each bit plate (index k) and of the terminating plate.

    Each unit is drawn with the kit's mismatch, and the plate's coupling to top is added.
    """
    draw = random.Random(seed)

    def plate(name):
        units = sum(unit * (1.0 + draw.gauss(0.0, sigma)) for _ in range(array.counts[name]))
        return units + array.top_coupling.get(name, 0.0)

    bits = tuple(plate(f"p{k}") for k in range(BITS))
    return bits, plate("pt")


@dataclass(frozen=True)
class Parameters:
    vref: float
    vcm: float
    bit_capacitance: tuple
    terminating_capacitance: float
    parasitic_capacitance: float = 0.0
    injection_charge: float = 0.0
    offset: float = 0.0
    noise: float = 0.0
    temperature: float = 0.0
    tracking: tuple = field(default=())
    sample_time: float = 250e-9

    @property
    def array_capacitance(self):
        return sum(self.bit_capacitance) + self.terminating_capacitance

    @property
    def top_capacitance(self):
        return self.array_capacitance + self.parasitic_capacitance

    @property
    def attenuation(self):
        return self.array_capacitance / self.top_capacitance

    @property
    def ktc_noise(self):
        """Input-referred rms of the top switch's kT/C, sampled on the whole top node."""
        return math.sqrt(BOLTZMANN * self.temperature * self.top_capacitance) / self.array_capacitance

    def quiet(self):
        """The same converter without comparator noise and kT/C."""
        return replace(self, noise=0.0, temperature=0.0)


def ideal_parameters(vref=0.8, vcm=0.65):
    unit = 1.0
    return Parameters(vref=vref, vcm=vcm, bit_capacitance=tuple(unit * 2**k for k in range(BITS)),
                      terminating_capacitance=unit)


def tracking_curve(resistances, source_resistance, sampled_capacitance, plate_capacitance):
    """Time constants (vin, tau) of the sampled plates through the source and one VIN gate.

    resistances holds (vin, R_TG) of the MSB gate. The gates are sized with their plates, so
    every plate lags as the MSB does, behind the source that charges the whole array.
    """
    return tuple((vin, source_resistance * sampled_capacitance + resistance * plate_capacitance)
                 for vin, resistance in sorted(resistances))


class Converter:
    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.noise = random.Random(seed)

    def top_plate(self, vin, bits):
        """Top-plate voltage in hold for a held input and a trial word."""
        p = self.parameters

        # charge held on the top node since the top switch opened
        charge = p.array_capacitance * (p.vcm - vin) + p.parasitic_capacitance * p.vcm
        charge += p.injection_charge

        # plates of the set bits at VREF, every other plate at ground
        driven = sum(capacitance for k, capacitance in enumerate(p.bit_capacitance) if bits >> k & 1)
        return (charge + driven * p.vref) / p.top_capacitance

    def decide(self, vtop):
        """1 when vtop is below VCM, so the bit is kept."""
        p = self.parameters
        trip = p.vcm + p.offset
        if p.noise:
            trip += self.noise.gauss(0.0, p.noise)
        return 1 if vtop < trip else 0

    def convert(self, vin):
        """Code of a held input, MSB first."""
        if self.parameters.temperature:
            vin += self.noise.gauss(0.0, self.parameters.ktc_noise)
        code = 0
        for k in reversed(range(BITS)):
            trial = code | 1 << k
            if self.decide(self.top_plate(vin, trial)):
                code = trial
        return code

    def delay(self, vin):
        """Time constant of the sampled plates at vin, interpolated in the tracking curve."""
        curve = self.parameters.tracking
        if not curve:
            return 0.0
        levels = [level for level, _ in curve]
        index = bisect.bisect_left(levels, vin)
        if index == 0:
            return curve[0][1]
        if index == len(curve):
            return curve[-1][1]
        (low, tau_low), (high, tau_high) = curve[index - 1], curve[index]
        return tau_low + (vin - low) / (high - low) * (tau_high - tau_low)

    def plate_level(self, code):
        """The plates' weighted level at the end of a conversion, where the next sample starts."""
        p = self.parameters
        driven = sum(capacitance for k, capacitance in enumerate(p.bit_capacitance) if code >> k & 1)
        return driven * p.vref / p.array_capacitance

    def held(self, signal, instant, start_level):
        """Input held when the top switch opens at instant, for a moving signal(t).

        The plates lag the input by their time constant at the input's level, and keep what
        is left of the step from start_level after the sample time.
        """
        p = self.parameters
        tau = self.delay(signal(instant))
        if tau <= 0.0:
            return signal(instant)
        level = signal(instant - tau)
        residue = (start_level - signal(instant - p.sample_time - tau)) * math.exp(-p.sample_time / tau)
        return level + residue

    def convert_signal(self, signal, instants):
        """Codes of a moving signal(t), one conversion for each sampling instant."""
        codes = []
        level = 0.0
        for instant in instants:
            code = self.convert(self.held(signal, instant, level))
            codes.append(code)
            level = self.plate_level(code)
        return codes


def transitions(parameters, steps=40):
    """Input at which each code 1 to 1023 first appears, found by bisection without noise."""
    converter = Converter(parameters.quiet())
    low_limit = -0.25 * parameters.vref
    high_limit = 1.25 * parameters.vref
    if converter.convert(low_limit) != 0 or converter.convert(high_limit) != 2**BITS - 1:
        raise ModelError("the converter does not reach both end codes within the search range")
    found = []
    for code in range(1, 2**BITS):
        low, high = low_limit, high_limit
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if converter.convert(middle) >= code:
                high = middle
            else:
                low = middle
        found.append(high)
    return found


def largest_difference(first, second):
    """Largest |a - b| over two code lists of equal length."""
    if len(first) != len(second) or not first:
        raise ModelError(f"code lists of {len(first)} and {len(second)} cannot be compared")
    return max(abs(a - b) for a, b in zip(first, second))
