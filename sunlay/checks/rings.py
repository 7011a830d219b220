"""Guard-ring closure on a built GDS, judged from the devices it holds.

A ring is a closed loop of tap, one piece with contacts along every side, of the kind
that ties what it stands on: a p+ loop clear of every n-well ties the substrate, and an
n+ loop wholly inside an n-well ties that well. A loop of either kind that stands
elsewhere ties nothing and fails. Each device needs the ring of its kind around it:
NMOS diffusion outside an n-well a p+ ring, and every n-well an n+ ring with all its p
diffusion in the ring's hole. A poly resistor body or a MIM capacitor's capm needs a
p+ ring where it lies off any n-well and an n+ ring where it lies in one, and one that
lies partly over an n-well fails. The check reads nothing but the GDS, and a GDS
without any of these devices is an error.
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
    p_loops, n_loops = [], []
    for kind, taps, kept in (("p+", ptaps, p_loops), ("n+", ntaps, n_loops)):
        for polygon, hole, problem in loops(taps, licon & taps):
            where = place(polygon.bbox(), dbu)
            shape = kdb.Region(polygon)
            if problem is None and kind == "p+" and not (shape & nwell).is_empty():
                problem = "it stands on an n-well, so it ties no substrate and is no ring"
            if problem is None and kind == "n+" and not (shape - nwell).is_empty():
                problem = "it is not wholly inside an n-well, so it ties no well and is no ring"
            if problem:
                passed = False
                lines.append(f"FAIL {kind} ring at {where}: {problem}")
            else:
                kept.append((polygon, hole, problem))
                lines.append(f"ok   {kind} ring at {where}: closed and contacted")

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

    def by_well(what, shape):
        """A resistor or capacitor: an n+ ring in an n-well, a p+ ring off one."""
        alone = kdb.Region(shape)
        if (alone - nwell).is_empty():
            return judge(what, shape, n_loops, "n+", ntaps)
        if (alone & nwell).is_empty():
            return judge(what, shape, p_loops, "p+", ptaps)
        lines.append(f"FAIL {what} at {place(shape.bbox(), dbu)}: lies partly over an n-well, "
                     f"so no one ring kind ties what is under it")
        return False

    for shape in ((diff & nsdm) - nwell).each():
        passed &= judge("nmos diffusion", shape, p_loops, "p+", ptaps)
    for shape in resistors.each():
        passed &= by_well("poly resistor", shape)
    for shape in plates.each():
        passed &= by_well("MIM capacitor", shape)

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
