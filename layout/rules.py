# LU.b and wide-metal spacing
import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_UM = 20.0

# Wide-line rules: layer, least space, width above, parallel run above (um)
WIDE_RULES = [("metal1", 0.22, 0.3, 1.0), ("metal1", 0.6, 10.0, 10.0)]
for name in ("metal2", "metal3", "metal4", "metal5"):
    WIDE_RULES += [(name, 0.24, 0.39, 1.0), (name, 0.6, 10.0, 10.0)]
WIDE_RULES.append(("topmetal2", 5.0, 5.0, 50.0))

# The smallest space beside a wide line is searched up to this many times the rule
SEARCH_FACTOR = 4.0


class RuleError(Exception):
    pass


def say(text):
    print(f"rules: {text}", flush=True)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if not layout.has_cell(top_name):
        raise RuleError(f"{path} has no cell named {top_name}")
    return layout, layout.cell(top_name)


def check_netlist(path, top_name):
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}") from error
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top_name:
            return
    raise RuleError(f"the netlist {path} has no .subckt {top_name}, so the layout is not the circuit under test")


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # Keep the vertices on the circle and use enough of them that the chords sag by under
    # one database unit, so a distance read from the covered area is high by at most that.
    count = math.ceil(math.pi / math.acos(1.0 - 1.0 / radius)) if radius > 2 else 8
    count = min(max(count, 8), 8192)
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / count)),
                                round(radius * math.sin(2 * math.pi * step / count))) for step in range(count)])


def reach(ties, radius):
    return (ties.minkowski_sum(circle(radius)) + ties).merged()


def farthest(nplus, ties, start):
    # Grow the radius until every N+ point is reached, then bisect to one database unit.
    # Only the N+ parts not yet reached, and the ties near them, take part in each step.
    low, high = 0, start
    remaining = nplus
    while not (remaining - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        window = db.Region([polygon.bbox().enlarged(high, high) for polygon in remaining.each()])
        missed = remaining - reach(ties.interacting(window), middle)
        if missed.is_empty():
            high = middle
        else:
            low = middle
            remaining = missed
    return high


def measure_lu_b(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    if activ.is_empty():
        say("LU.b: the layout has no active area, so there is no N+ area to judge")
        return 0.0, 0

    # Derive N+ and ties as the kit's deck does. N+ is Activ not covered by pSD or the nSD
    # block, a tie is Activ under pSD, and both count only outside NWell and the PWell block
    # because that is where they sit in the P substrate.
    substrate = activ - flat_region(layout, top, NWELL) - flat_region(layout, top, PWELL_BLOCK)
    psd = flat_region(layout, top, PSD)
    nplus = substrate - psd - flat_region(layout, top, NSD_BLOCK)
    ties = substrate & psd
    say(f"LU.b: {nplus.count()} N+ areas and {ties.count()} substrate ties outside NWell")
    if nplus.is_empty():
        raise RuleError("the layout has active area but no N+ area outside NWell; check the layer map")

    if ties.is_empty():
        say("LU.b: no substrate tie in the layout, so every N+ area is too far")
        return math.inf, nplus.count()

    limit = round(LU_B_UM / dbu)
    far = nplus - reach(ties, limit)
    violations = nplus.interacting(far).count()
    say(f"LU.b: {violations} N+ areas reach past {LU_B_UM:g} um, bisecting the largest distance to a tie")
    return farthest(nplus, ties, limit) * dbu, violations


def measure_wide(layout, top):
    dbu = layout.dbu
    places = {}
    least = {}
    for name, space, width, run in WIDE_RULES:
        metal = flat_region(layout, top, METALS[name])
        if metal.is_empty():
            places.setdefault(name, db.Region())
            continue

        # Keep the parts wider than the rule, as an opening by half the width does
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        space_dbu = round(space / dbu)
        run_dbu = round(run / dbu) + 1

        # Check without shielding, because the wide part's edges lie on the line's own edges
        # and would shield every gap between two wide lines
        errors = metal.separation_check(wide, space_dbu, min_projection=run_dbu, shielded=False)
        nearby = metal.separation_check(wide, round(SEARCH_FACTOR * space / dbu), min_projection=run_dbu,
                                        shielded=False)
        say(f"{name}: {wide.count()} lines wider than {width:g} um, "
            f"{errors.count()} edge pairs under {space:g} um over runs above {run:g} um")

        # Merge the markers, so a gap seen from both of its wide sides counts once
        places[name] = places.get(name, db.Region()) + errors.polygons()
        for pair in nearby.each():
            least[name] = min(least.get(name, math.inf), pair.distance() * dbu)

    counts = {name: region.merged().count() for name, region in places.items()}
    return counts, least


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="a SPICE netlist that must hold the top cell as a subcircuit")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            check_netlist(args.netlist, args.top)
            say(f"{args.netlist} holds .subckt {args.top}")
        say(f"reading {args.gds}")
        layout, top = load(args.gds, args.top)
        expected = [ACTIV] + list(METALS.values())
        if all(flat_region(layout, top, layer).is_empty() for layer in expected):
            raise RuleError(f"{args.top} has none of Activ, Metal1 to Metal5 or TopMetal2")

        say(f"measuring LU.b on {args.top}")
        distance, far_count = measure_lu_b(layout, top)

        say(f"measuring wide-metal spacing on {args.top}")
        counts, least = measure_wide(layout, top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_max_um = {distance:.3f}" if math.isfinite(distance) else "lu_b_max_um = inf")
    print(f"lu_b_violations = {far_count}")
    for name in METALS:
        print(f"{name}_wide_spacing_violations = {counts[name]}")
        if name in least:
            print(f"{name}_wide_space_min_um = {least[name]:.3f}")
        else:
            say(f"{name}: no wide line has a neighbour within {SEARCH_FACTOR:g} times its rule")
    print(f"wide_spacing_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
