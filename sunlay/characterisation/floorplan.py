"""An estimate of gain_boosted_ota's area before its layout exists.

Each region of the block is drawn at the current sizing with the layout primitives, in a
cell of its own. Its devices stand in rows by body net, one ring to a row, the isolated
p-wells side by side in one deep n-well, and the rows are packed in shelves at the
spacings that their wells need. Each region is measured by its bounding box. Nothing is
wired, and no region is the layout.
"""

import argparse
import functools
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sunlay import sim
from sunlay.blocks.ota import bias, core
from sunlay.checks import pending
from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import isolated, mirror, mos, moscap, pair, resistor, rings, row, stack
from sunlay.primitives.guarded import bounds
from sunlay.primitives.strip import REGION, StripSpec
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

ROUTING = 0.30
# the plan's budget for the regions before routing, and the specification's area row
BUDGET_UM2 = 3600.0
AREA_ROW_UM2 = 5000.0

# Least gap between the outer boxes of two blocks, nm. An n-well reaches 0.2 um beyond
# its n+ ring, so two n-well rows need 1.27 um (nwell.2a) and 0.4 um more. A deep n-well
# lies 0.5 um inside its block's n-well and must keep 4.5 um from any other n-well
# (nwell.7), which reaches 0.2 um towards it, and 6.3 um from another deep n-well
# (dnwell.3).
WELL_BEYOND_RING = rule("difftap.10") + 20
RING_SPACE = 1700
DEEP_TO_NWELL = rule("nwell.7") - isolated.OUTSIDE + WELL_BEYOND_RING
DEEP_TO_DEEP = rule("dnwell.3") - 2 * isolated.OUTSIDE

# Figures drawn outside the project for sizing D, in the plan's section "Area" and the
# issue that asked for this estimate: devices with shared wells, the ladder apart.
OUTSIDE = {
    "main core": (920, 920),
    "replica and irep copy": (860, 860),
    "followers' wells": (480, 480),
    "trim tree": (340, 340),
    "servo amplifier": (225, 225),
    "capacitors": (2150, 2150),
    "ladder": (950, 1160),
}
# a row or a region takes the squarest outline within this much of its least area
NEAR_LEAST = 0.05
# leg lengths tried for the ladder's estimate, um
LEG_RANGE = (10, 60)


@dataclass
class Block:
    kind: str  # "substrate", "nwell", "deep" or "ladder"
    body: str
    strips: int
    outlines: list  # (width, height, draw) with draw(cell, x0, y0) -> outer box
    strip_um2: float = 0.0  # the strips' own bounding boxes, summed


@dataclass
class Region:
    name: str
    devices: int
    gate_um2: float
    box: tuple  # nm
    blocks: list  # (Block, outer box)

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1) / 1e6


def region_circuits(core_params=core.BLOCK_CORE, params=bias.BiasParams()):
    """The block's devices split into the regions, each as a Circuit, from the same
    generator functions that build the block."""
    block = bias.circuit(core_params, params)
    followers = {name.upper()[:2] + name[2:] for name in core.FOLLOWERS}
    regions = {name: Circuit(name, ports=[]) for name in OUTSIDE}
    pieces = {
        "replica and irep copy": lambda c: (
            bias.replica(c, core_params, params.replica, params.replica_area),
            bias.irep_copy(c, core_params, params.replica, params.irep_area)),
        "trim tree": lambda c: bias.trim(c, params),
        "servo amplifier": lambda c: bias.servo(c, params),
        "capacitors": lambda c: bias.capacitors(c, params),
        "ladder": lambda c: bias.ladder(c, params),
    }
    for name, add in pieces.items():
        add(regions[name])
    main = regions["main core"]
    for device in core.expanded(core_params).devices:
        main.devices.append(device)
    # the followers and their replica counterparts
    moved = [d for name in ("main core", "replica and irep copy") for d in regions[name].devices
             if d.name.split("_")[0].lstrip("R") in followers]
    for name in ("main core", "replica and irep copy"):
        regions[name].devices = [d for d in regions[name].devices if d not in moved]
    regions["followers' wells"].devices = moved
    names = sorted(d.name for c in regions.values() for d in c.devices)
    if names != sorted(d.name for d in block.devices):
        raise ValueError("floorplan: the regions do not hold exactly the block's devices")
    by_name = {d.name: d for d in block.devices}
    for c in regions.values():
        c.devices = [by_name[d.name] for d in c.devices]
    return regions


def device_strips(devices, combine=()):
    """(strip, body net) for the devices: series units as one stack, MOS capacitors as
    moscap strips, named pairs in pair or mirror form, devices that share a drain or a
    source two to a strip where combine holds "share", and the rest one to a strip."""
    result, left = [], list(devices)
    chains = {}
    for device in left:
        found = re.fullmatch(r"(.+)_(\d+)", device.name)
        if found and device.nf == 1:
            chains.setdefault(found.group(1), []).append(device)
    for units in chains.values():
        first = units[0]
        params = stack.StackParams(first.model, first.w, first.l, len(units))
        result.append((stack.spec(params), first.net("b")))
        left = [d for d in left if d not in units]
    for form, a, b in [c for c in combine if c != "share"]:
        first, second = (next(d for d in left if d.name == n) for n in (a, b))
        if form == "pair":
            params = pair.PairParams(first.model, first.w, first.l, 2)
            finger, length = params.validate()
            result.append((pair.strip_spec(params, "abba", finger, length), first.net("b")))
        else:
            params = mirror.MirrorParams(first.model, first.w, first.l, 1)
            result.append((mirror.spec(params, first.net("s")), first.net("b")))
        left = [d for d in left if d not in (first, second)]
    if "share" in combine:
        shared, left = _share(left)
        result += shared
    for device in left:
        if device.net("d") == device.net("s") == device.net("b"):
            params = moscap.MoscapParams(device.model, device.w * device.l, 1.0, device.l)
            finger, nf, length, _ = moscap.nearest(params)
            spec = moscap.strip_spec(params.kind, finger, length, nf)
        else:
            spec = mos.spec(mos.MosParams(device.model, device.w, device.l, device.nf))
        result.append((spec, device.net("b")))
    return result


def _share(devices):
    """Single-finger devices of one size and body two to a strip, first where they share
    a drain and then where they share a source."""
    result, left = [], list(devices)
    for common, ends in (("d", "s"), ("s", "d")):
        groups = {}
        for device in left:
            if device.nf == 1:
                key = (device.model, device.w, device.l, device.net("b"), device.net(common))
                groups.setdefault(key, []).append(device)
        for (model, w, l, body, net), members in groups.items():
            for first, second in zip(members[::2], members[1::2]):
                finger = sky130.check_fingers(w, 1)
                gates = (first.net("g"), second.net("g"))
                outer = (first.net(ends), second.net(ends))
                if len(set(gates)) < 2 or len(set(outer + (net,))) < 3:
                    continue
                ways = ("down", "over", "up") if common == "d" else ("up", "down", "over")
                routes = dict(zip((outer[0], net, outer[1]), ways))
                length = sky130.check_length(l)
                spec = StripSpec(kind=sky130.DEVICES[model]["type"], finger=finger,
                                 length=length, gates=gates, regions=(outer[0], net, outer[1]),
                                 rows=gates, routes=routes, region=shared_region(length))
                result.append((spec, body))
                left = [d for d in left if d not in (first, second)]
    return result, left


def shared_region(length):
    """Region length that lets the lower gate row widen a short gate to hold its contact
    and still keep poly.2 to the neighbouring gate of the upper row."""
    least = rule("licon.1") + 2 * rule("licon.8a")
    extra = max(0, least - length + 1) // 2
    extra += (-extra) % sky130.GRID
    return max(REGION, extra + rule("poly.2"))


def row_options(specs):
    """The strips ordered tallest first, for each line count the row's ring box size and
    the line width that gives it, and the strips' own boxes summed in um2."""
    boxes = [bounds(spec) for spec in specs]
    order = sorted(range(len(specs)), key=lambda i: boxes[i][1] - boxes[i][3])
    specs = [specs[i] for i in order]
    boxes = [boxes[i] for i in order]
    widths = [x2 - x1 for x1, _, x2, _ in boxes]
    total = sum(widths) + row.GAP * (len(widths) - 1)
    margin = 2 * (rings.CLEARANCE + rings.WIDTH)
    options = {}
    for lines in range(1, len(specs) + 1):
        width = max(max(widths), math.ceil(total / lines / sky130.GRID) * sky130.GRID)
        _, _, box = row.placement(specs, width, boxes)
        options.setdefault((box[2] + margin, box[3] + margin), width)
    own = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / 1e6
    return specs, [(w, h, width) for (w, h), width in options.items()], own


def squarest(candidates):
    """Of (width, height, choice) candidates, the choice nearest a square among those
    within NEAR_LEAST of the least area."""
    least = min(w * h for w, h, _ in candidates)
    near = [c for c in candidates if c[0] * c[1] <= least * (1 + NEAR_LEAST)]
    return min(near, key=lambda c: abs(math.log(c[0] / c[1])))[2]


def blocks(strips, deep_net="vdd"):
    """The blocks of one region: a row for each body net of each type, and every nfet row
    whose body is not vss in an isolated p-well of one deep n-well. Each block offers
    outlines as (width, height, draw), draw(cell, x0, y0) returning its outer box."""
    rows = {}
    for spec, body in strips:
        rows.setdefault((spec.kind, body), []).append(spec)
    result, wells = [], []
    for (kind, body), specs in rows.items():
        specs, options, own = row_options(specs)
        if kind == "n" and body != "vss":
            wells.append((body, specs, options, own))
            continue

        def draw(cell, x0, y0, width, specs=specs):
            return row.draw_row(cell, specs, (), width, x0, y0).outer
        outlines = [(w, h, functools.partial(draw, width=width)) for w, h, width in options]
        result.append(Block("substrate" if kind == "n" else "nwell", body, len(specs), outlines, own))
    if wells:
        # each p-well takes its least area, the deep n-well's frame is drawn to measure
        groups = [(specs, (), min(options, key=lambda o: o[0] * o[1])[2])
                  for _, specs, options, _ in wells]

        def draw(cell, x0, y0):
            return row.draw_pwells(cell, groups, deep_net, x0, y0)[1]
        x1, y1, x2, y2 = draw(Cell(new_layout(), "scratch"), 0, 0)
        names = "+".join(well[0] for well in wells)
        result.append(Block("deep", names, sum(len(g[0]) for g in groups),
                            [(x2 - x1, y2 - y1, draw)], sum(well[3] for well in wells)))
    return result


def gap(a, b):
    kinds = {a, b}
    if kinds == {"deep"}:
        return DEEP_TO_DEEP
    if kinds == {"deep", "nwell"}:
        return DEEP_TO_NWELL
    return RING_SPACE


def shelves(sizes, kinds, width):
    """Lower left corner of each block, packed left to right in shelves no wider than
    width, tallest first, and the box of them all."""
    order = sorted(range(len(sizes)), key=lambda i: -sizes[i][1])
    placed, shelf, x, y, height, right = {}, [], 0, 0, 0, 0
    below = []
    for index in order:
        w, h = sizes[index]
        if shelf and x + gap(kinds[shelf[-1]], kinds[index]) + w > width:
            below = [kinds[i] for i in shelf]
            y += height
            shelf, x, height = [], 0, 0
        if not shelf and placed:
            y += max(gap(a, kinds[index]) for a in below)
        if shelf:
            x += gap(kinds[shelf[-1]], kinds[index])
        placed[index] = (x, y)
        shelf.append(index)
        x += w
        right = max(right, x)
        height = max(height, h)
    return placed, (0, 0, right, y + height)


def pack(cell, region_blocks):
    """Draws the blocks in shelves, choosing each block's outline and the shelf width
    together for the squarest box near the least; returns each block with its outer box."""
    kinds = [block.kind for block in region_blocks]
    candidates = []
    for choice in itertools.product(*(range(len(b.outlines)) for b in region_blocks)):
        sizes = [b.outlines[k][:2] for b, k in zip(region_blocks, choice)]
        widest = max(w for w, _ in sizes)
        # with the widest gap between neighbours, so that one shelf can hold them all
        total = sum(w for w, _ in sizes) + DEEP_TO_DEEP * (len(sizes) - 1)
        for count in range(1, len(sizes) + 1):
            width = max(widest, math.ceil(total / count))
            placed, box = shelves(sizes, kinds, width)
            candidates.append((box[2], box[3], (choice, placed)))
    choice, placed = squarest(candidates)
    drawn = []
    for index, block in enumerate(region_blocks):
        draw = block.outlines[choice[index]][2]
        outer = draw(Cell(new_layout(), "scratch"), 0, 0)
        x, y = placed[index]
        drawn.append((block, draw(cell, x - outer[0], y - outer[1])))
    return drawn


def ladder_params(circuit):
    """Equal legs, long enough together for the block's ladder, at the leg length that
    gives the least box: the legs and a dummy at each end at their pitch, the heads, and
    the ring with its psdm around them."""
    total = sum(d.l for d in circuit.devices)
    pitch = round(sky130.RESISTORS[resistor.ResistorParams().model]["w"] * 1000) + rule("poly.2")
    margin = rule("poly.9") + rings.WIDTH + rule("nsd.5a")
    best = None
    for leg in range(LEG_RANGE[0], LEG_RANGE[1] + 1):
        legs = math.ceil(total / leg)
        width = (legs + 2) * pitch - rule("poly.2") + 2 * margin
        height = leg * 1000 - 2 * resistor.MARKER_INTO_HEAD + 2 * rule("xpc.extend") + 2 * margin
        if best is None or width * height < best[0]:
            best = (width * height, leg, legs)
    _, leg, legs = best
    return resistor.ResistorParams(float(leg), legs, (("lo", 0), ("hi", legs)), "vss")


def draw_region(name, circuit, combine=()):
    gate = sum(d.w * d.l for d in circuit.devices if d.kind == "mos")
    if name == "ladder":
        params = ladder_params(circuit)
        _, top = resistor.draw(params, "ladder")
        box = top.bbox()
        block = Block("ladder", f"{params.legs} legs of {params.l:g} um", 1, [])
        return Region(name, len(circuit.devices), gate, box, [(block, box)]), top
    top = Cell(new_layout(), re.sub(r"\W+", "_", name).strip("_"))
    drawn = pack(top, blocks(device_strips(circuit.devices, combine)))
    return Region(name, len(circuit.devices), gate, top.bbox(), drawn), top


def capacitors_with_dummies(circuit):
    """The capacitors' region drawn as plain MOS strips with their end dummies, as the
    block was drawable before the moscap primitive; returns its area in um2."""
    strips = [(mos.spec(mos.MosParams(d.model, d.w, d.l, d.nf)), d.net("b")) for d in circuit.devices]
    top = Cell(new_layout(), "capacitors_with_dummies")
    pack(top, blocks(strips))
    x1, y1, x2, y2 = top.bbox()
    return (x2 - x1) * (y2 - y1) / 1e6


COMBINE = {
    "trim tree": ("share",),
    "servo amplifier": (("pair", "Ms1", "Ms2"), ("mirror", "Ms3", "Ms4")),
}


def regions(out=None):
    """Each region drawn, and the capacitors' area in the form with end dummies."""
    result = []
    circuits = region_circuits()
    for name, circuit in circuits.items():
        region, top = draw_region(name, circuit, COMBINE.get(name, ()))
        if out:
            Path(out).mkdir(parents=True, exist_ok=True)
            top.layout.write(str(Path(out) / f"{top.name}.gds"))
        result.append(region)
    return result, capacitors_with_dummies(circuits["capacitors"])


def report(found, revision, dummies=None):
    lines = [f"Floorplan estimate of gain_boosted_ota at the current sizing (make floorplan at {revision})",
             "",
             "Each region is drawn with the layout primitives in a cell of its own, its devices in",
             "rows by body net, one ring to a row, and measured by its bounding box. Nothing is",
             "wired and no region is the layout. Outside: figures drawn outside the project for",
             "sizing D, as the plan gives them (Sunlay architecture, section Area).",
             "",
             "| Region | Devices | Gate area (um2) | Drawn (um) | Area (um2) | Outside (um2) | Drawn to outside |",
             "|---|---|---|---|---|---|---|"]
    for region in found:
        x1, y1, x2, y2 = region.box
        low, high = OUTSIDE[region.name]
        if low == high:
            outside, ratio = f"{low}", f"{region.area_um2 / low:.2f}"
        else:
            outside = f"{low} to {high}"
            ratio = f"{region.area_um2 / high:.2f} to {region.area_um2 / low:.2f}"
        gate = f"{region.gate_um2:.1f}" if region.gate_um2 else ""
        lines.append(f"| {region.name} | {region.devices} | {gate} | "
                     f"{(x2 - x1) / 1000:.2f} x {(y2 - y1) / 1000:.2f} | {region.area_um2:.1f} | "
                     f"{outside} | {ratio} |")
    devices = sum(r.area_um2 for r in found if r.name != "ladder")
    total = sum(r.area_um2 for r in found)
    routed = total * (1 + ROUTING)
    outside_devices = sum(OUTSIDE[name][0] for name in OUTSIDE if name != "ladder")
    lines += ["",
              f"Regions without the ladder: {devices:.1f} um2 (outside: about {outside_devices} um2)",
              f"Sum of regions: {total:.1f} um2",
              f"Sum with {ROUTING:.0%} for routing: {routed:.1f} um2",
              f"Budget of the regions before routing, {BUDGET_UM2:.0f} um2: "
              + ("met" if total <= BUDGET_UM2 else f"missed by {total - BUDGET_UM2:.1f} um2"),
              f"The specification's area row, {AREA_ROW_UM2:.0f} um2, against the sum with routing: "
              + ("met" if routed <= AREA_ROW_UM2 else f"missed by {routed - AREA_ROW_UM2:.1f} um2"),
              ""]
    if dummies is not None:
        lines += [f"The capacitors drawn as plain MOS strips with end dummies, the form before the "
                  f"moscap primitive: {dummies:.1f} um2", ""]
    lines += [
              "Blocks of each region: the outer box of a ring, or of the n-well around a deep",
              "n-well, and the share of that box that the strips' own boxes fill.",
              "",
              "| Region | Block | Body | Strips | Outer box (um) | Filled by strips |",
              "|---|---|---|---|---|---|"]
    for region in found:
        for block, (x1, y1, x2, y2) in region.blocks:
            fill = f"{block.strip_um2 / ((x2 - x1) * (y2 - y1) / 1e6):.0%}" if block.strip_um2 else ""
            lines.append(f"| {region.name} | {block.kind} | {block.body} | {block.strips} | "
                         f"{(x2 - x1) / 1000:.2f} x {(y2 - y1) / 1000:.2f} | {fill} |")
    return lines


def misses(total):
    """(key, what was seen) where the regions' sum, total in um2, is over the plan's budget
    before routing or, with routing, over the specification's area row."""
    found = []
    if total > BUDGET_UM2:
        found.append(("sunlay:area:floorplan", f"the regions come to {total:.1f} um2, over the "
                                               f"plan's {BUDGET_UM2:.0f} um2 before routing"))
    if total * (1 + ROUTING) > AREA_ROW_UM2:
        found.append(("sunlay:area:floorplan", f"with routing {total * (1 + ROUTING):.1f} um2, "
                                               f"over the specification's {AREA_ROW_UM2:.0f} um2"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.floorplan")
    parser.add_argument("--out", default="build/floorplan", help="folder for the regions' GDS")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    found, dummies = regions(args.out)
    sim.publish(report(found, sim.revision(), dummies), args.report)
    return pending.status(misses(sum(r.area_um2 for r in found)))


if __name__ == "__main__":
    sys.exit(main())
