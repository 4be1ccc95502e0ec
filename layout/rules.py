# Latch-up and wide-metal rules on the drawn core
import math
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0)}

# LU.b and the wide-line spacing rules: width above, parallel run above, space (um)
TIE_DISTANCE = 20.0
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
}
SEARCH = 10.0


def stop(message, status=2):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(status)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


# largest distance from any point of the N+ area to the nearest substrate tie
def tie_distance(nplus, ties, dbu):
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # Grow the ties by a 64-sided polygon, so the distance is Euclidean to 0.1%.
    def covered(distance):
        radius = distance / dbu
        points = [pya.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                            round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
        grown = ties.minkowski_sum(pya.Polygon(points)) + ties
        return (nplus - grown).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 10000:
            return math.inf
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# smallest space beside lines wider than width over a run above run, and the violations
# Spaces are taken from the whole layer and kept where one side is the edge of a wide part,
# because a separation check between the layer and its own wide parts misses two wide lines
# that face each other.
def wide_spacing(metal, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0, 0
    wide_edges = wide.edges()
    pairs = metal.space_check(round(SEARCH / dbu), min_projection=round(run / dbu) + 1)
    distances = []
    for pair in pairs.each():
        sides = pya.Edges(pair.first) + pya.Edges(pair.second)
        if not (sides & wide_edges).is_empty():
            distances.append(pair.distance() * dbu)
    smallest = min(distances) if distances else None
    violations = sum(1 for d in distances if d < space - dbu / 2)
    return smallest, violations, wide.count()


gds = os.environ.get("ARRAN_GDS", "build/layout/arran_comparator.gds")
passive = os.environ.get("ARRAN_PASSIVE") == "1"
print(f"rules: reading {gds}{' (passive cell)' if passive else ''}")
if not os.path.isfile(gds):
    stop(f"{gds} is missing")
layout = pya.Layout()
try:
    layout.read(gds)
except Exception as error:
    stop(f"cannot read {gds}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    stop(f"{gds} has {len(tops)} top cells, not one")
top = tops[0]
dbu = layout.dbu
# A passive cell (the capacitor array) may hold substrate ties but no N+ area, so LU.b has
# nothing to measure there; every other cell must hold devices and their ties.
if passive:
    if not (region(layout, top, ACTIV) - region(layout, top, PSD)).is_empty():
        stop(f"{gds} is passive but has N+ Activ ({ACTIV[0]}/{ACTIV[1]} outside pSD)")
    if all(region(layout, top, layer).is_empty() for layer in METALS.values()):
        stop(f"{gds} has no metal")
else:
    for name, layer in [("Activ", ACTIV), ("pSD", PSD), ("Metal1", METALS["Metal1"])]:
        if layout.find_layer(*layer) is None or region(layout, top, layer).is_empty():
            stop(f"{gds} has no {name} ({layer[0]}/{layer[1]})")
failed = False

# LU.b
if passive:
    print("rules: LU.b not measured, the cell has no N+ area")
else:
    active = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = active - psd - nwell
    ties = (active & psd) - nwell
    distance = tie_distance(nplus, ties, dbu)
    print(f"rules: LU.b, N+ outside NWell {nplus.area() * dbu * dbu:.1f} um^2, "
          f"{ties.count()} substrate ties")
    print(f"lu_b_max_um = {distance:.2f}")
    if distance > TIE_DISTANCE:
        print(f"rules: LU.b violated, {distance:.2f} um against {TIE_DISTANCE} um")
        failed = True

# spacing beside wide lines
for name, layer in METALS.items():
    metal = region(layout, top, layer)
    if metal.is_empty():
        print(f"rules: {name} has no shapes")
        continue
    for width, run, space in WIDE_RULES[name]:
        smallest, violations, count = wide_spacing(metal, width, run, space, dbu)
        key = f"{name.lower()}_w{width:g}".replace(".", "p")
        if count == 0:
            print(f"rules: {name}, no line wider than {width:g} um")
            continue
        shown = "none within 10 um" if smallest is None else f"{smallest:.3f}"
        print(f"rules: {name}, {count} lines wider than {width:g} um, runs above {run:g} um, "
              f"space {space} um")
        print(f"{key}_space_um = {shown}")
        print(f"{key}_violations = {violations}")
        failed = failed or violations > 0

print("rules: FAIL" if failed else "rules: pass")
sys.exit(1 if failed else 0)
