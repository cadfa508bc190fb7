#!/usr/bin/env python3
# ============================================================================
# kit_rules.py  measures LU.b and wide-line spacing on a GDS
# ============================================================================
"""Measure two SG13G2 layout rules on a flattened GDS.

Usage: kit_rules.py GDS TOPCELL [--check]

The rules are those of the SG13G2 Layout Rules, sections 5.16, 5.17, 5.25
and 7.2, and the layers are read as the kit's own KLayout deck reads them.

LU.b. An N+ area outside a well is Activ (1/0) not covered by pSD (14/0) or
nSD.block (7/21), and lying outside NWell (31/0) and PWell.block (46/21).
A substrate tie is Activ under pSD outside the same two layers, and it
counts only where it holds a Cont (6/0). A p+ area inside an n-well is no
tie. The figure is the largest distance from any point of any N+ area to
the nearest tie, found by growing the ties by a disc drawn as an inscribed
512-gon (under 1 nm of error at 20 um) and bisecting to one database unit.

Wide-line spacing. A wide line is the part of a metal (drawing datatype
only) that survives an opening by half the width threshold, so it is
strictly wider than the threshold. Every facing edge of a wide line and
any metal on the same layer with a parallel run strictly above the run
threshold is measured, up to 1 um beyond the required space, and a space
strictly below the rule is a violation. Violations that touch are one
place.

The figures are printed as "name = number" lines. The exit status is 0
when both rules were measured, 1 with --check when either is violated,
and 2 when the input can't be judged (no file, no cell, no N+ area, no
tie, no metal). A rule that can't be judged prints no figure.
"""
import math
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# layer name, GDS layer, tiers of (width above, run above, space) in um
WIDE_RULES = [
    ("metal1",    (8, 0),   [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("metal2",    (10, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal3",    (30, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal4",    (50, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal5",    (67, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

LU_B_LIMIT_UM    = 20.0
NEIGHBOUR_WINDOW = 1.0
CIRCLE_POINTS    = 512
MAX_DOUBLINGS    = 30

EXIT_MEASURED   = 0
EXIT_VIOLATED   = 1
EXIT_UNJUDGED   = 2


class Unjudged(Exception):
    pass


# ----------------------------------------------------------------------------
# input
# ----------------------------------------------------------------------------
def load(gds, top_name):
    try:
        import klayout.db as db
    except ImportError as error:
        raise Unjudged(f"the klayout Python module is missing ({error})")

    path = Path(gds)
    if not path.is_file():
        raise Unjudged(f"no layout file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = (str(error).splitlines() or ["unknown format"])[0]
        raise Unjudged(f"can't read {gds}: {reason}")
    top = layout.cell(top_name)
    if top is None:
        raise Unjudged(f"{gds} has no cell {top_name}")
    return db, layout, top


def flat_region(db, layout, top, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def grown(db, pieces, distance):
    """Ties grown by a disc, as the union of rounded convex pieces."""
    # Round each convex piece before merging, because corner rounding of a
    # merged outline clips its radius at short steps and would cover too much.
    # The arc is drawn inside the true circle, so the figure errs high.
    radius = int(distance * math.cos(math.pi / CIRCLE_POINTS))
    cover = db.Region()
    for piece in pieces:
        cover.insert(piece.sized(radius, radius, 5).round_corners(0, radius, CIRCLE_POINTS))
    return cover.merged()


def measure_lu_b(db, layout, top):
    dbu = layout.dbu
    region = lambda gds_layer: flat_region(db, layout, top, gds_layer)

    activ = region(ACTIV)
    psd = region(PSD)
    no_pwell = region(NWELL) + region(PWELL_BLOCK)
    nplus = (activ - (psd + region(NSD_BLOCK))) - no_pwell
    ties = ((activ & psd) - no_pwell).interacting(region(CONT))

    if nplus.is_empty():
        raise Unjudged("LU.b failed: no N+ active outside an n-well")
    if ties.is_empty():
        raise Unjudged("LU.b failed: N+ active outside an n-well but no substrate tie")

    pieces = [db.Polygon(piece) for tie in ties.each() for piece in tie.decompose_convex()]

    def uncovered(distance):
        if distance == 0:
            return nplus - ties
        return nplus - grown(db, pieces, distance)

    # bisection in database units
    rest = uncovered(0)
    if rest.is_empty():
        return {"lu_b_max_um": 0.0, "nplus": nplus, "ties": ties, "worst": None}
    # Grow the bracket from 1 um, because large radii make the merge slow
    low = 0
    high = int(round(1.0 / dbu))
    for _ in range(MAX_DOUBLINGS):
        remainder = uncovered(high)
        if remainder.is_empty():
            break
        low, rest = high, remainder
        high *= 2
    else:
        raise Unjudged("LU.b failed: the ties never cover the N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        remainder = uncovered(middle)
        if remainder.is_empty():
            high = middle
        else:
            low, rest = middle, remainder

    worst = next(rest.each()).bbox().center()
    return {
        "lu_b_max_um": high * dbu,
        "nplus": nplus,
        "ties": ties,
        "worst": (worst.x * dbu, worst.y * dbu),
    }


# ----------------------------------------------------------------------------
# wide-line spacing
# ----------------------------------------------------------------------------
def measure_wide_space(db, layout, top):
    dbu = layout.dbu
    to_dbu = lambda um: int(round(um / dbu))
    layers = {}
    any_metal = False

    for name, gds_layer, tiers in WIDE_RULES:
        metal = flat_region(db, layout, top, gds_layer)
        any_metal |= not metal.is_empty()
        checked = db.Region()
        violated = db.Region()
        margins = []

        for width, run, space in tiers:
            half = to_dbu(width / 2)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # Shielding is off because the wide part's own edges, which lie
            # on the metal's edges, would otherwise hide every neighbour.
            pairs = wide.separation_check(
                metal, to_dbu(space + NEIGHBOUR_WINDOW),
                metrics=db.Metrics.Projection,
                min_projection=to_dbu(run) + 1,
                shielded=False,
            )
            for pair in pairs.each():
                marker = pair.polygon(1)
                checked.insert(marker)
                margins.append(pair.distance() * dbu - space)
                if pair.distance() < to_dbu(space):
                    violated.insert(marker)

        layers[name] = {
            "pairs": checked.merged().count(),
            "violations": violated.merged().count(),
            "min_margin": min(margins) if margins else None,
        }

    if not any_metal:
        raise Unjudged("wide-line spacing failed: no metal on Metal1 to Metal5 or TopMetal2")
    return layers


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
def main(argv):
    arguments = [argument for argument in argv if argument != "--check"]
    if len(arguments) != 2:
        print("usage: kit_rules.py GDS TOPCELL [--check]", file=sys.stderr)
        return EXIT_UNJUDGED
    gds, top_name = arguments

    try:
        db, layout, top = load(gds, top_name)
    except Unjudged as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return EXIT_UNJUDGED

    errors = []
    figures = []
    violated = False

    # LU.b
    try:
        lu_b = measure_lu_b(db, layout, top)
        figures.append(("lu_b_max_um", f"{lu_b['lu_b_max_um']:.3f}"))
        if lu_b["worst"] is not None:
            figures.append(("lu_b_worst_x_um", f"{lu_b['worst'][0]:.3f}"))
            figures.append(("lu_b_worst_y_um", f"{lu_b['worst'][1]:.3f}"))
        figures.append(("lu_b_nplus_areas", lu_b["nplus"].count()))
        figures.append(("lu_b_ties", lu_b["ties"].count()))
        violated |= lu_b["lu_b_max_um"] > LU_B_LIMIT_UM
    except Unjudged as error:
        errors.append(str(error))

    # wide-line spacing
    try:
        layers = measure_wide_space(db, layout, top)
        margins = [layer["min_margin"] for layer in layers.values() if layer["min_margin"] is not None]
        violations = sum(layer["violations"] for layer in layers.values())
        figures.append(("wide_space_violations", violations))
        figures.append(("wide_space_pairs", sum(layer["pairs"] for layer in layers.values())))
        if margins:
            figures.append(("wide_space_min_margin_um", f"{min(margins):.3f}"))
        for name, layer in layers.items():
            if layer["pairs"]:
                figures.append((f"wide_space_violations_{name}", layer["violations"]))
                figures.append((f"wide_space_min_margin_{name}_um", f"{layer['min_margin']:.3f}"))
        violated |= violations > 0
    except Unjudged as error:
        errors.append(str(error))

    for name, value in figures:
        print(f"{name} = {value}")
    for error in errors:
        print(f"kit_rules: error: {error}", file=sys.stderr)

    if errors:
        return EXIT_UNJUDGED
    if violated and "--check" in argv:
        return EXIT_VIOLATED
    return EXIT_MEASURED


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
