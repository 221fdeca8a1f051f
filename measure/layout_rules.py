"""Latch-up tie distance (LU.b) and wide-line spacing of one cell of an IHP SG13G2 GDS.

Layer numbers are those of the kit's KLayout layer properties. The N+, tie and
pwell derivations and the rule values follow the kit's KLayout DRC deck
(sections 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2 and 7.2 Latch-up).
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# name, layer, search reach (um), rules as (kit name, width above, run above, space)
# spaces beyond the reach are not reported
METALS = [
    ("metal1", (8, 0), 2.0, [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), 2.0, [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), 2.0, [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), 2.0, [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), 2.0, [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), 20.0, [("TM2.bR", 5.0, 50.0, 5.0)]),
]

LATCHUP_REACH_UM = 20.0  # LU.b

CIRCLE_POINTS = 64
DISTANCE_STEP_UM = 0.005
GDS_HEADER = b"\x00\x06\x00\x02"


class MeasureError(ValueError):
    pass


def load(path, cell_name):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    # klayout also reads CIF, DXF and others, so anything that is not GDS is refused here
    if header != GDS_HEADER:
        raise MeasureError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{path} has no cell {cell_name}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def farthest_distance(area, ties, step):
    """Largest distance from any point of area to the nearest tie, by bisection on grown ties."""
    box = (area + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > step:
        radius = (low + high) // 2
        # the inscribed polygon grows the ties slightly less than a circle would, so the
        # figure can come out up to 0.12 % high
        circle = db.Polygon([
            db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
            for angle in (2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS))
        ])
        if (area - ties.minkowski_sum(circle)).is_empty():
            high = radius
        else:
            low = radius
    return high


def latchup(layout, cell):
    """Return the N+ and tie regions and the distance (um), or None without N+."""
    activ, psd, digisub = (shapes(layout, cell, layer) for layer in (ACTIV, PSD, DIGISUB))

    # pwell as in the deck: no NWell, no PWell block, no 1 nm ring inside DigiSub
    no_pwell = (shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
                + (digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))))
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - no_pwell).merged()
    # a tie must hold a contact, which the deck's ptap does not ask for
    ties = ((activ & psd) - no_pwell).merged().overlapping(shapes(layout, cell, CONT))

    if n_plus.is_empty():
        return n_plus, ties, None
    if ties.is_empty():
        raise MeasureError("N+ outside NWell but no substrate tie, so LU.b is undefined")

    # the deck flags only an N+ area that no grown tie reaches at all, so the farthest
    # part of every area is measured here instead
    step = max(1, round(DISTANCE_STEP_UM / layout.dbu))
    return n_plus, ties, farthest_distance(n_plus, ties, step) * layout.dbu


def line_span(edge):
    """Line key and span of an axis-parallel edge, or None for a slanted one."""
    if edge.dx() == 0:
        return ("x", edge.x1), (min(edge.y1, edge.y2), max(edge.y1, edge.y2))
    if edge.dy() == 0:
        return ("y", edge.y1), (min(edge.x1, edge.x2), max(edge.x1, edge.x2))
    return None


def run_on(edge, spans, edges):
    """Length of edge that lies on the given edges, indexed by line in spans."""
    found = line_span(edge)
    if found is None:
        return (db.Edges([edge]) & edges).length()
    key, (low, high) = found
    return sum(max(0, min(high, top) - max(low, bottom)) for bottom, top in spans.get(key, []))


def wide_spacing(layout, cell, name, layer, reach, rules):
    """Return the wide line count, the violations and the smallest space (um) on one layer."""
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)
    # inductors are not wide lines under TM2.bR
    source = metal - shapes(layout, cell, IND) if name == "topmetal2" else metal
    shortest_run = min(round(run / dbu) for _, _, run, _ in rules)
    gaps = list(metal.space_check(round(reach / dbu), False, db.Metrics.Projection,
                                  None, shortest_run + 1, None).each())

    # The deck checks the layer against its own wide part with sep, which KLayout 0.30
    # shields and reports nothing where both lines are wide. A shielded space check of
    # the layer is taken instead, and a gap counts when more than the run of one of its
    # sides lies on a wide line.
    wide_counts, found, violations = [], [], []
    for rule, width, run, space in rules:
        half = round(width / dbu / 2)
        wide = source.sized(-half).sized(half)
        wide_edges = wide.edges()
        spans = {}
        for edge in wide_edges.each():
            if found_span := line_span(edge):
                key, span = found_span
                spans.setdefault(key, []).append(span)
        beside = [
            gap for gap in gaps
            if max(run_on(edge, spans, wide_edges) for edge in (gap.first, gap.second))
            > round(run / dbu)
        ]
        wide_counts.append(wide.count())
        found.append(beside)
        violations += [(rule, gap) for gap in beside if gap.distance() < round(space / dbu)]

    smallest = min((gap.distance() * dbu for gap in found[0]), default=None)
    return wide_counts[0], violations, smallest


def measure(path, cell_name="core"):
    """Return the figures as (name, value) pairs and notes for the operator."""
    layout, cell = load(path, cell_name)
    measured = [ACTIV] + [layer for _, layer, _, _ in METALS]
    if all(shapes(layout, cell, layer).is_empty() for layer in measured):
        raise MeasureError(f"cell {cell_name} has no Activ and no metal")
    figures, notes = [], []

    n_plus, ties, distance = latchup(layout, cell)
    figures += [("n_plus_areas", n_plus.count()), ("substrate_ties", ties.count())]
    if distance is None:
        notes.append("no N+ outside NWell, so latchup_distance_um is not given")
    else:
        figures.append(("latchup_distance_um", round(distance, 3)))

    wide_lines, violations, smallest = 0, [], []
    for name, layer, reach, rules in METALS:
        count, found, space = wide_spacing(layout, cell, name, layer, reach, rules)
        wide_lines += count
        violations += found
        if space is not None:
            smallest.append((f"{name}_wide_space_um", round(space, 3)))
    figures += [("wide_lines", wide_lines), ("wide_space_violations", len(violations))]
    figures += smallest

    for rule, gap in violations:
        center = gap.bbox().center()
        notes.append(f"{rule} space {gap.distance() * layout.dbu:.3f} um "
                     f"at ({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 where LU.b or a wide-line rule is broken")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args.gds, args.cell)
    except MeasureError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"layout_rules: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value}")
    if args.check:
        found = dict(figures)
        broken = []
        if found.get("latchup_distance_um", 0.0) > LATCHUP_REACH_UM:
            broken.append(f"LU.b: N+ lies {found['latchup_distance_um']} um from a tie")
        if found["wide_space_violations"] > 0:
            broken.append(f"{found['wide_space_violations']} wide-line spaces below the rule")
        for message in broken:
            print(f"layout_rules: {message}", file=sys.stderr)
        if broken:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
