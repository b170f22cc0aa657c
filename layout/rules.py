# Latch-up reach and wide-line space

import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

PASS = 0
VIOLATION = 1
CANNOT_RUN = 2

# GDS layer and datatype of each drawing, from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LATCHUP_REACH = 20.0

# Wide-line tiers as (wider than, parallel run above, minimum space) in um,
# rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the IHP SG13G2 Open Source
# Layout Rules, sections 5.16, 5.17 and 5.25
METAL1_TIERS = ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6))
METALN_TIERS = ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
METAL_RULES = (
    ("Metal1", (8, 0), METAL1_TIERS, None),
    ("Metal2", (10, 0), METALN_TIERS, None),
    ("Metal3", (30, 0), METALN_TIERS, None),
    ("Metal4", (50, 0), METALN_TIERS, None),
    ("Metal5", (67, 0), METALN_TIERS, None),
    ("TopMetal2", (134, 0), ((5.0, 50.0, 5.0),), IND),
)

# Vertices of the polygon that stands in for a circle in the tie reach
DISK_VERTICES = 1024

# Smallest reported space is searched out to this multiple of the limit
SEARCH_FACTOR = 2

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    pass


def say(text):
    print(text, flush=True)


def micron(value):
    return f"{value:.3f}"


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def limit_text(value):
    return f"{value:g}"


class Flat:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(db.LayerInfo(*layer))
        if index is None or index < 0:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def to_dbu(self, value):
        steps = value / self.dbu
        if abs(steps - round(steps)) > 1e-6:
            raise CannotRun(f"{value} um is not on the database grid of {self.dbu} um")
        return int(round(steps))

    def point(self, box):
        centre = box.center()
        return f"({micron(centre.x * self.dbu)}, {micron(centre.y * self.dbu)})"


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no such file: {path}")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != GDS_HEADER:
        raise CannotRun(f"{path} is not a GDSII stream (bad header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}") from None

    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise CannotRun(f"{path} has no top cell")
    if top_name is None:
        if len(tops) > 1:
            raise CannotRun(f"{path} has {len(tops)} top cells ({', '.join(sorted(tops))}), name one")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise CannotRun(f"{path} has no cell {top_name} (top cells: {', '.join(sorted(tops))})")
    return Flat(layout, cell)


def disk(radius):
    # Round every vertex towards the centre so that the polygon lies inside
    # the circle. A reach measured with it can only err long, by under 1.5 nm
    # at the 20 um limit.
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


# Every part of N+ must lie in reach, as section 7.2.2 of the layout rules
# words LU.b. The kit's deck flags only N+ shapes with no part in reach.
def beyond_reach(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def measure_latchup(flat):
    say("measuring LU.b")
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nsd_block = flat.region(NSD_BLOCK)
    nwell = flat.region(NWELL)
    pwell_block = flat.region(PWELL_BLOCK)
    digisub = flat.region(DIGISUB)

    # Derive the kit's layers
    # These follow the derivations of the kit's KLayout DRC deck (IHP SG13G2
    # Open Source Layout Rules, section 4.2, adds PWell:drawing and nSD:drawing,
    # which the deck leaves out). The deck also cuts a 1 nm ring along every
    # DigiSub edge out of PWell, so a diffusion across that edge splits there.
    digisub_ring = digisub - digisub.sized(-1)
    outside_well = activ - nwell - pwell_block - digisub_ring
    nplus = (outside_well - psd - nsd_block).merged()
    ties = (outside_well & psd).merged()
    say(f"  {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")

    limit = limit_text(LATCHUP_REACH)
    if nplus.is_empty():
        return "empty", "LU.b: no N+ outside a well, nothing to measure"
    if psd.is_empty():
        raise CannotRun("LU.b needs pSD (14/0) to find substrate ties, and the layout has none")
    if ties.is_empty():
        return "fail", f"LU.b: FAIL, N+ outside a well but no substrate tie (limit {limit} um)"

    # Search the largest distance
    reach = flat.to_dbu(LATCHUP_REACH)
    corners = (nplus + ties).bbox()
    low = 0
    high = int(math.hypot(corners.width(), corners.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = flat.point((beyond_reach(nplus, ties, low) if low else nplus).bbox())
    distance = micron(high * flat.dbu)
    say(f"  farthest N+ near {farthest} um")

    outside = beyond_reach(nplus, ties, reach).merged()
    if outside.is_empty():
        return "pass", (f"LU.b: pass, largest distance from N+ outside a well to a substrate tie "
                        f"{distance} um (limit {limit} um)")
    first = flat.point(next(outside.each()).bbox())
    return "fail", (f"LU.b: FAIL, largest distance from N+ outside a well to a substrate tie "
                    f"{distance} um (limit {limit} um), {plural(outside.count(), 'area')} beyond reach, "
                    f"first near {first} um")


def facing_pairs(metal, wide, distance, run):
    return metal.separation_check(wide, distance, metrics=db.Metrics.Euclidian,
                                  min_projection=run + 1)


def measure_metal(flat, name, layer, tiers, exclusion):
    say(f"measuring wide-line space on {name}")
    metal = flat.region(layer).merged()
    if metal.is_empty():
        return "empty", f"{name}: no shapes, nothing to measure"
    candidates = metal - flat.region(exclusion) if exclusion else metal

    markers = db.Region()
    parts = []
    any_wide = False
    for width, run, space in tiers:
        half = flat.to_dbu(width / 2)
        run_dbu = flat.to_dbu(run)
        space_dbu = flat.to_dbu(space)
        label = f"wider than {limit_text(width)} um"

        # Open by the width to keep the wide lines
        # A line is wide where it survives a shrink and regrowth by half the
        # width, and the run is the projection of one facing edge on the other,
        # as in the kit's KLayout DRC deck.
        wide = (candidates.sized(-half).sized(half) & candidates).merged()
        if wide.is_empty():
            parts.append(f"{label}: no line")
            continue
        any_wide = True

        markers += facing_pairs(metal, wide, space_dbu, run_dbu).polygons()
        near = facing_pairs(metal, wide, SEARCH_FACTOR * space_dbu, run_dbu)
        spaces = [pair.distance() for pair in near.each()]
        lines = plural(wide.count(), "line")
        if spaces:
            parts.append(f"{label}: {lines}, smallest space {micron(min(spaces) * flat.dbu)} um "
                         f"(limit {limit_text(space)} um, run above {limit_text(run)} um)")
        else:
            parts.append(f"{label}: {lines}, no neighbour within "
                         f"{micron(SEARCH_FACTOR * space)} um over a run above {limit_text(run)} um")
        say(f"  {label}: {wide.count()} wide, {len(spaces)} facing edges")

    if not any_wide:
        return "empty", f"{name}: no line wider than {limit_text(tiers[0][0])} um, nothing to measure"

    markers.merge()
    count = markers.count()
    verdict = "FAIL" if count else "pass"
    text = f"{name}: {verdict}, {plural(count, 'violation')}, " + ", ".join(parts)
    if count:
        text += ", first near " + flat.point(next(markers.each()).bbox()) + " um"
    return ("fail" if count else "pass"), text


def run(path, top_name):
    if db is None:
        raise CannotRun(f"the klayout module is not available to {sys.executable}")
    say(f"reading {path}")
    flat = read_layout(path, top_name)
    say(f"top cell {flat.cell.name}, database unit {flat.dbu} um, flattened")

    results = [("LU.b",) + measure_latchup(flat)]
    for name, layer, tiers, exclusion in METAL_RULES:
        results.append((name,) + measure_metal(flat, name, layer, tiers, exclusion))

    for _, _, text in results:
        say(text)
    failed = [name for name, state, _ in results if state == "fail"]
    empty = [name for name, state, _ in results if state == "empty"]
    if failed:
        say("RULES FAIL: " + ", ".join(failed))
        return VIOLATION
    if empty:
        say("RULES PASS, nothing to measure on " + ", ".join(empty))
    else:
        say("RULES PASS")
    return PASS


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line space rules on a GDS file.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.gds, arguments.top)
    except CannotRun as error:
        say(f"RULES CANNOT RUN: {error}")
    except Exception as error:  # a crash must never read as a pass or a violation
        say(f"RULES CANNOT RUN: {type(error).__name__}: {error}")
    return CANNOT_RUN


if __name__ == "__main__":
    sys.exit(main())
