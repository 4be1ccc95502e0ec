"""The DC input set: 16 code centres from 2% to 98% of full scale"""

BITS = 10
POINTS = 16


def dc_codes(points=POINTS, low=0.02, high=0.98, bits=BITS):
    steps = points - 1
    return [round((low + (high - low) * index / steps) * 2**bits - 0.5) for index in range(points)]


def dc_inputs(vref, points=POINTS, bits=BITS):
    lsb = vref / 2**bits
    return [(code + 0.5) * lsb for code in dc_codes(points, bits=bits)]
