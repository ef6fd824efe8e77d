#!/usr/bin/env python3
"""Pomra's own check of the kit's LU.b and wide-line spacing rules on a built GDS."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, SG13G2 Layout Rules section 7.2.2
LATCHUP_REACH = 20.0
CIRCLE_POINTS = 256

# wide-line spacing, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
# (width and run must both be exceeded, lengths in um)
WideRule = namedtuple("WideRule", "name layer width run space")
WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
              WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
# The kit's deck runs TM2.bR only when recommended rules are asked for. We always run it.
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read as GDS: {error}") from None

    tops = layout.top_cells()
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {top_name}")
        return layout, cell
    if not tops:
        raise InputError(f"{path}: the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path}: several top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def latchup_violations(layout, top):
    """Returns (N+ area count, list of (N+ area box, uncovered box)) in um."""
    activ = flat_region(layout, top, ACTIV)
    nsd = flat_region(layout, top, NSD)
    psd = flat_region(layout, top, PSD)
    outside_pwell = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)

    # N+ and substrate ties, derived as the kit's deck does
    nplus = (activ & nsd) + (activ - psd - flat_region(layout, top, NSD_BLOCK))
    nplus = (nplus - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()
    if nplus.is_empty():
        return 0, []

    # quick cover
    # Ties grown along x alone and along y alone never reach past the true 20 um, and in a
    # normal layout they cover every N+ area, so the slow circle below is seldom needed.
    reach = to_dbu(layout, LATCHUP_REACH)
    rectilinear_ties = ties.rectilinear()
    quick = rectilinear_ties.sized(reach, 0) + rectilinear_ties.sized(0, reach)
    left = nplus - quick

    # exact cover of what is left
    # The circle is a 256-gon with its corners on the 20 um circle, so between corners it
    # falls short of 20 um by up to 1.5 nm and a point that close to the limit may be flagged.
    if not left.is_empty():
        circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
        nearby = ties.interacting(left.sized(reach))
        left -= nearby.minkowski_sum(circle).merged()

    # The kit's deck flags only N+ areas lying wholly beyond 20 um (not_interacting with
    # the grown ties). The rule says any portion, so we flag an area if any part of it is left.
    found = []
    for area in nplus.interacting(left).each():
        uncovered = left & db.Region(area)
        if not uncovered.is_empty():
            found.append((area.bbox().to_dtype(layout.dbu),
                          uncovered.bbox().to_dtype(layout.dbu)))
    return nplus.count(), found


def wide_spacing_violations(layout, top):
    """Returns a list of (rule, space, gap centre) with lengths in um."""
    inductor = flat_region(layout, top, IND)
    found = []
    for rule in WIDE_RULES:
        metal = flat_region(layout, top, METALS[rule.layer])
        if metal.is_empty():
            continue

        # wide parts: lines wider than the rule's width survive a shrink and regrow by half of it
        lines = metal - inductor if rule.name == "TM2.bR" else metal
        half = to_dbu(layout, rule.width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is turned off because every wide edge lies on a metal edge, which would
        # shield the wide line from its neighbours. Only M1.f has room for a line in between
        # (0.16 um with 0.18 um spaces), and that case can then be flagged through it.
        pairs = metal.separation_check(
            wide, to_dbu(layout, rule.space),
            min_projection=to_dbu(layout, rule.run) + 1, shielded=False)

        # one violation a gap
        # Two wide lines give each gap twice, once from each side, so the gaps are merged.
        gaps = db.Region([pair.polygon(1) for pair in pairs.each()]).merged()
        for gap in gaps.each():
            box = gap.bbox()
            space = min(pair.distance() for pair in pairs.each()
                        if pair.bbox().touches(box))
            found.append((rule, space * layout.dbu, box.center().to_dtype(layout.dbu)))
    return found


def main():
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-line spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    options = parser.parse_args()

    try:
        layout, top = read_layout(options.gds, options.top)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    nplus_areas, latchup = latchup_violations(layout, top)
    wide = wide_spacing_violations(layout, top)

    if nplus_areas == 0:
        print(f"LU.b: no N+ Activ outside NWell in {top.name}, nothing to check",
              file=sys.stderr)
    for area, uncovered in latchup:
        print(f"LU.b Activ {ACTIV[0]}/{ACTIV[1]}: N+ area ({area.left:.3f}, {area.bottom:.3f})"
              f"-({area.right:.3f}, {area.top:.3f}) um has a part in ({uncovered.left:.3f}, "
              f"{uncovered.bottom:.3f})-({uncovered.right:.3f}, {uncovered.top:.3f}) um "
              f"more than {LATCHUP_REACH:g} um from a substrate tie", file=sys.stderr)
    for rule, space, centre in wide:
        layer, datatype = METALS[rule.layer]
        print(f"{rule.name} {rule.layer} {layer}/{datatype}: space {space:.3f} um below "
              f"{rule.space:g} um beside a line wider than {rule.width:g} um "
              f"at ({centre.x:.3f}, {centre.y:.3f}) um", file=sys.stderr)

    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_spacing_violations = {len(wide)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
