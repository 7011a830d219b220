"""Guard-ring closure on a built GDS, judged from the devices it holds.

Every NMOS diffusion outside an n-well must lie in the hole of a closed p+ tap loop, and
every n-well must hold a closed n+ tap loop with all its p diffusion in the loop's hole.
A poly resistor body lies in the hole of a p+ loop, or of an n+ loop where it sits in an
n-well, and a MIM capacitor's capm in the hole of a loop of either kind. A loop counts
only where it is one piece of tap with contacts along every side. The check reads
nothing but the GDS, and a GDS without any of these devices is an error.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from sunlay.tech import sky130

# the longest stretch of a ring side that may go without a contact, nm
CONTACT_GAP = 2000


class CheckError(Exception):
    """The GDS is unreadable, has no single top cell or holds no device."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, the check needs exactly one")
    return layout, tops[0]


def region(layout, top, name):
    number, datatype = sky130.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def side_gaps(ring, contacts):
    """For each side of a ring's outer box, the longest stretch without a contact."""
    box = ring.bbox()
    hole = kdb.Polygon([p for p in ring.each_point_hole(0)]).bbox()
    bands = {
        "bottom": (kdb.Box(box.left, box.bottom, box.right, hole.bottom), True),
        "top": (kdb.Box(box.left, hole.top, box.right, box.top), True),
        "left": (kdb.Box(box.left, box.bottom, hole.left, box.top), False),
        "right": (kdb.Box(hole.right, box.bottom, box.right, box.top), False),
    }
    gaps = {}
    for side, (band, along_x) in bands.items():
        cuts = sorted(
            (c.bbox().left, c.bbox().right) if along_x else (c.bbox().bottom, c.bbox().top)
            for c in (contacts & kdb.Region(band)).each())
        start, end = (band.left, band.right) if along_x else (band.bottom, band.top)
        worst, reached = 0, start
        for low, high in cuts:
            worst = max(worst, low - reached)
            reached = max(reached, high)
        gaps[side] = max(worst, end - reached)
    return gaps


def loops(taps, contacts):
    """Closed loops of one tap type, each as (polygon, hole region, problem or None)."""
    found = []
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        hole = kdb.Region(kdb.Polygon([p for p in polygon.each_point_hole(0)]))
        gaps = side_gaps(polygon, contacts)
        worst = max(gaps, key=lambda side: gaps[side])
        problem = None
        if gaps[worst] > CONTACT_GAP:
            problem = f"its {worst} side has {gaps[worst] / 1000:.3f} um without a contact"
        found.append((polygon, hole, problem))
    return found


def check(path):
    """Lines to print, and whether the GDS passed."""
    layout, top = load(path)
    dbu = layout.dbu
    nwell = region(layout, top, "nwell")
    diff = region(layout, top, "diff")
    tap = region(layout, top, "tap")
    licon = region(layout, top, "licon1")
    nsdm = region(layout, top, "nsdm")
    psdm = region(layout, top, "psdm")
    resistors = region(layout, top, "poly.res") & region(layout, top, "poly")
    plates = region(layout, top, "capm")
    if diff.is_empty() and resistors.is_empty() and plates.is_empty():
        raise CheckError(f"{path}: no device diffusion, poly resistor or MIM capacitor, "
                         f"nothing for the ring check to judge")
    lines, passed = [], True

    ptaps = tap & psdm
    ntaps = tap & nsdm
    p_loops = loops(ptaps, licon & ptaps)
    n_loops = loops(ntaps, licon & ntaps)
    for kind, found in (("p+", p_loops), ("n+", n_loops)):
        for polygon, _, problem in found:
            if problem:
                passed = False
                lines.append(f"FAIL {kind} ring at {place(polygon.bbox(), dbu)}: {problem}")
            else:
                lines.append(f"ok   {kind} ring at {place(polygon.bbox(), dbu)}: closed and contacted")

    def guarded(shape, found):
        for polygon, hole, problem in found:
            if problem is None and (kdb.Region(shape) - hole).is_empty():
                return polygon
        return None

    def open_near(shape, taps):
        near = [p for p in taps.each() if p.holes() == 0]
        if not near:
            return ""
        nearest = min(near, key=lambda p: p.bbox().center().distance(shape.bbox().center()))
        return f" (the tap at {place(nearest.bbox(), dbu)} is no closed loop)"

    def judge(what, shape, found, kind, taps):
        where = place(shape.bbox(), dbu)
        ring = guarded(shape, found)
        if ring is None:
            lines.append(f"FAIL {what} at {where}: not inside a closed {kind} ring"
                         f"{open_near(shape, taps)}")
            return False
        lines.append(f"ok   {what} at {where}: inside the {kind} ring at {place(ring.bbox(), dbu)}")
        return True

    for shape in ((diff & nsdm) - nwell).each():
        passed &= judge("nmos diffusion", shape, p_loops, "p+", ptaps)
    for shape in resistors.each():
        if (kdb.Region(shape) - nwell).is_empty():
            passed &= judge("poly resistor", shape, n_loops, "n+", ntaps)
        else:
            passed &= judge("poly resistor", shape, p_loops, "p+", ptaps)
    for shape in plates.each():
        passed &= judge("MIM capacitor", shape, p_loops + n_loops, "tap", tap)

    for well in nwell.each():
        inside = [entry for entry in n_loops
                  if (kdb.Region(entry[0]) - kdb.Region(well)).is_empty()]
        where = place(well.bbox(), dbu)
        if not inside:
            passed = False
            lines.append(f"FAIL n-well at {where}: holds no closed n+ ring"
                         f"{open_near(well, ntaps & kdb.Region(well))}")
            continue
        pdiff = (diff & psdm) & kdb.Region(well)
        stray = [shape for shape in pdiff.each() if guarded(shape, inside) is None]
        if stray:
            passed = False
            lines.append(f"FAIL n-well at {where}: p diffusion at "
                         f"{place(stray[0].bbox(), dbu)} is outside its n+ ring")
        else:
            lines.append(f"ok   n-well at {where}: inside its n+ ring")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.checks.rings")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            lines, passed = check(path)
        except CheckError as error:
            print(f"ERROR {error}")
            status = 2
            continue
        for line in lines:
            print(f"{path}: {line}")
        if not passed:
            status = max(status, 1)
    print("ring closure: " + ("pass" if status == 0 else "FAIL"))
    return status


if __name__ == "__main__":
    sys.exit(main())
