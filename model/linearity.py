"""Static transfer figures from a set of DC conversions"""


def ideal_code(vin, vref, bits=10):
    """Ideal code as a real number: code k is centred at (k + 0.5) LSB."""
    return vin / (vref / 2**bits) - 0.5


def endpoint_fit(inputs, codes):
    """Slope and intercept of the line through the first and last points."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise ValueError("an endpoint fit needs two or more paired points")
    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    first, last = order[0], order[-1]
    if inputs[last] == inputs[first]:
        raise ValueError("an endpoint fit needs two distinct inputs")
    slope = (codes[last] - codes[first]) / (inputs[last] - inputs[first])
    return slope, codes[first] - slope * inputs[first]


def code_error(inputs, codes):
    """Largest |code - endpoint line| in LSB."""
    slope, intercept = endpoint_fit(inputs, codes)
    return max(abs(code - (slope * vin + intercept)) for vin, code in zip(inputs, codes))


def offset_and_gain(inputs, codes, vref, bits=10):
    """Offset (LSB, at zero input) and gain error (%) of the endpoint line."""
    slope, intercept = endpoint_fit(inputs, codes)
    ideal_slope = 2**bits / vref
    return intercept - ideal_code(0.0, vref, bits), 100.0 * (slope / ideal_slope - 1.0)
