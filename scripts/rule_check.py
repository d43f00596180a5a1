#!/usr/bin/env python3

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# kit layer numbers (drawing purpose)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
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

LU_B_UM = 20.0

# spaces this far beyond a rule's own value still give a margin
SEARCH_UM = 2.0

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float


# M1.e, Mn.e (Metal2 to Metal5), M1.f with Mn.f, and TM2.bR
WIDE_RULES = (
    WideRule("m1_wide", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("mx_wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("wide10", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("tm2_wide", ("TopMetal2",), 5.0, 50.0, 5.0),
)


def kit_layers():
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set, so the kit's layer table can't be read")
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not table.is_file():
        raise CheckError(f"{table}: kit layer table not found")
    layers = {tuple(map(int, found)) for found in re.findall(r"<source>\s*(\d+)/(\d+)", table.read_text())}
    if not layers:
        raise CheckError(f"{table}: no layers found in the kit layer table")
    return layers


def load(path, known):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: more than one top cell ({names})")
    top = tops[0]

    used = [layout.get_info(index) for index in layout.layer_indexes() if not top.bbox(index).empty()]
    strange = sorted(f"{info.layer}/{info.datatype}" for info in used if (info.layer, info.datatype) not in known)
    if strange:
        raise CheckError(f"{path}: layers not in the IHP SG13G2 layer table: {' '.join(strange)}")

    checked = [ACTIV] + list(METALS.values())
    if not any((info.layer, info.datatype) in checked for info in used):
        raise CheckError(f"{path}: top cell {top.name} has no Activ and no metal")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.b

def nplus_and_ties(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    no_pwell = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) - no_pwell

    # a pSD tie counts only where it holds a contact, which is stricter than the kit's deck
    ties = ((activ & psd) - no_pwell).overlapping(shapes(layout, top, CONT))
    return nplus.merged(), ties.merged()


def disk(radius):
    # inscribed polygon whose chords stay within half a database unit of the circle
    sides = 16 if radius < 2 else math.ceil(math.pi / math.acos(1 - 0.5 / radius))
    sides += -sides % 8
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)])


def grown(region, radius):
    result = region.dup()
    result.insert(region.edges().extended(0, 0, radius, radius, False))
    circle = disk(radius)
    corners = []
    for polygon in region.each_merged():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for contour in contours:
            corners.extend(circle.moved(point.x, point.y) for point in contour)
    result.insert(corners)
    return result


def farther_than(nplus, ties, radius):
    # prune with a cheap octagon sizing first, because round growth of every tie is slow
    inner = max(0, math.floor((radius - 1) / math.sqrt(2)))
    candidates = nplus - ties.sized(inner, inner, 1)
    if candidates.is_empty():
        return candidates
    local = ties & candidates.sized(radius + 2)
    return candidates - grown(local, radius)


def largest_distance(nplus, ties):
    # octagon sizing brackets the distance within a factor of sqrt(2)
    low, high = 0, 1024
    while not (nplus - ties.sized(high, high, 1)).is_empty():
        low, high = high, high * 2
    while high - low > max(2, low // 64):
        middle = (low + high) // 2
        if (nplus - ties.sized(middle, middle, 1)).is_empty():
            high = middle
        else:
            low = middle

    # bisection on round growth, which leaves the result within 3 database units of the true distance
    high = math.ceil(high * math.sqrt(2)) + 2
    while not farther_than(nplus, ties, high).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if farther_than(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top, prefix):
    nplus, ties = nplus_and_ties(layout, top)
    dbu = layout.dbu
    lines = [f"{prefix}_lu_tie_nplus_areas = {nplus.count()}"]
    if nplus.is_empty():
        lines.append(f"{prefix}_lu_tie_violations = 0")
        lines.append(f"{prefix}: no N+ Activ outside NWell, so LU.b has nothing to measure")
        return lines
    if ties.is_empty():
        lines.append(f"{prefix}_lu_tie_violations = {nplus.count()}")
        lines.append(f"{prefix}: no contacted pSD substrate tie outside NWell, so the LU.b distance is unbounded")
        return lines

    far = farther_than(nplus, ties, round(LU_B_UM / dbu))
    lines.append(f"{prefix}_lu_tie_um = {number(largest_distance(nplus, ties) * dbu)}")
    lines.append(f"{prefix}_lu_tie_violations = {nplus.interacting(far).count()}")
    return lines


# wide-line spacing

def span(edge):
    if edge.dy() == 0:
        return ("y", edge.y1), min(edge.x1, edge.x2), max(edge.x1, edge.x2)
    return ("x", edge.x1), min(edge.y1, edge.y2), max(edge.y1, edge.y2)


def intervals(edges):
    lines = {}
    for edge in edges.each():
        key, start, end = span(edge)
        lines.setdefault(key, []).append((start, end))
    return lines


def run_beside(edge, other, boundary):
    key, start, end = span(edge)
    _, other_start, other_end = span(other)
    run = 0
    for low, high in boundary.get(key, ()):
        low, high = max(low, start, other_start), min(high, end, other_end)
        run += max(0, high - low)
    return run


def wide_spaces(metal, rule, dbu, layer_name):
    for polygon in metal.each():
        if not polygon.is_rectilinear():
            raise CheckError(f"{layer_name} has non-manhattan shapes, which the {rule.name} check does not measure")

    half = round(rule.width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, []

    # only the outer edges of the wide part face a space
    boundary = intervals(wide.edges() & metal.edges())
    run = round(rule.run_um / dbu)
    window = round((rule.space_um + SEARCH_UM) / dbu)
    pairs = metal.space_check(window, False, db.Region.Projection, None, run, None, True)

    spaces = []
    for pair in pairs.each():
        beside = max(run_beside(pair.first, pair.second, boundary), run_beside(pair.second, pair.first, boundary))
        if beside > run:
            spaces.append(pair.distance())
    return wide.count(), spaces


def wide_rule(layout, top, prefix, rule):
    dbu = layout.dbu
    required = round(rule.space_um / dbu)
    lines, count, spaces = [], 0, []
    for name in rule.layers:
        found, measured = wide_spaces(shapes(layout, top, METALS[name]), rule, dbu, name)
        count += found
        spaces += measured

    lines.append(f"{prefix}_{rule.name}_wide_lines = {count}")
    lines.append(f"{prefix}_{rule.name}_violations = {sum(1 for space in spaces if space < required)}")
    layers = " and ".join(rule.layers) if len(rule.layers) < 3 else f"{rule.layers[0]} to {rule.layers[-1]}"
    if count == 0:
        lines.append(f"{prefix}: no {layers} line wider than {rule.width_um:g} um, so {rule.name} has no margin")
    elif not spaces:
        lines.append(f"{prefix}: no space under {rule.space_um + SEARCH_UM:g} um along more than "
                     f"{rule.run_um:g} um of a wide {layers} line, so {rule.name} has no margin")
    else:
        lines.append(f"{prefix}_{rule.name}_margin_um = {number((min(spaces) - required) * dbu)}")
    return lines


def number(value):
    return f"{value:.3f}"


def check(path, known, seen, cells=None):
    layout, top = load(path, known)
    if cells is not None and top.name.lower() not in cells:
        raise CheckError(f"{path}: top cell {top.name} is no subcircuit of the simulated netlist")
    prefix = re.sub(r"\W", "_", top.name)
    if prefix in seen:
        raise CheckError(f"{path}: top cell {top.name} is also the top cell of {seen[prefix]}")
    seen[prefix] = path

    lines = latchup(layout, top, prefix)
    for rule in WIDE_RULES:
        lines += wide_rule(layout, top, prefix, rule)
    return lines


# the cells of the netlist that the run simulates, so a drawing of another cell is refused
def netlist_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read netlist {path}: {error.strerror}") from None
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line spacing on drawn GDS")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose subcircuits must include every top cell (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()

    try:
        known = kit_layers()
        cells = netlist_cells(arguments.netlist) if arguments.netlist else None
        seen = {}
        for path in arguments.gds:
            for line in check(path, known, seen, cells):
                print(line, flush=True)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
