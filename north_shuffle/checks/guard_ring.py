"""Guard-ring check: every MOS device of a cell lies in a closed tap ring on its supply net

An nfet (n+ diffusion outside n-well) needs a p+ tap ring on the ground net, or on a --well
net where the ring sits over deep n-well; a pfet (p+ diffusion in n-well) needs an n+ tap
ring on the supply or on a --well net. Limit: the check does not know which well belongs to
which device, so an n+ ring on any listed well net is accepted around any pfet.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from north_shuffle.layout.rules import LABELS, LAYERS

PASSED = "guard rings: {cell}, {count} devices, all in closed rings on their supply nets"
FAILED = "guard-ring check failed: {count} of {devices} devices in {cell} are not in a closed ring on their supply net"
CANNOT_RUN = "guard-ring check failed: cannot check {path}"

# problems with the input
NO_GDS = "no GDS file at {path}"
UNREADABLE = "unreadable GDS {path}: {reason}"
NO_TOP = "no top cell in {path}"
SEVERAL_TOPS = "several top cells in {path} ({names}): name one with --cell"
NO_CELL = "no cell {cell} in {path}"
NO_DEVICES = "no MOS device in cell {cell}"

# problems with a device
UNKNOWN_DEVICE = "gate at ({x}, {y}) is neither an nfet (nsdm, outside n-well) nor a pfet (psdm, in n-well)"
NO_RING = "no {ring} ring around {device} at ({x}, {y})"
GAP = "gap in the {ring} ring around {device} at ({x}, {y})"
WRONG_TAP = "wrong tap type around {device} at ({x}, {y}): its only ring is {other}, it needs {ring}"
WRONG_NET = "{ring} ring around {device} at ({x}, {y}) is on {found}, expected {expected}"
NAMED_NET = "net {name}"
UNLABELLED_NET = "an unlabelled net"
WELL_NETS = "a --well net ({names})"
NO_WELL_NETS = "a --well net (none given)"

GDS_HEADER = b"\x00\x06\x00\x02"
RING = {"nfet": "p+", "pfet": "n+"}
OTHER = {"p+": "n+", "n+": "p+"}
# A device in no closed ring has a gap in its ring, rather than no ring, where its tap closes once
# gaps of up to twice GAP_REACH (um) are bridged, or where one tap shape spans it (a ring open on a side).
GAP_REACH = 1.0

CONDUCTORS = ("tap", "diffusion", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
              "met4", "capm", "capm_via3")
CONNECTIONS = (("tap", "licon"), ("diffusion", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
               ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
               ("met3", "via3"), ("via3", "met4"), ("capm", "capm_via3"), ("capm_via3", "met4"))


class CheckError(Exception):
    """An input the check cannot run on."""


@dataclass
class Report:
    cell: str
    devices: int
    problems: list = field(default_factory=list)


@dataclass
class Device:
    kind: str
    shape: db.Polygon


def read(path, name):
    """The layout of the GDS at path and its cell name (default: the single top cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(NO_GDS.format(path=path))
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(UNREADABLE.format(path=path, reason="no GDS header record"))
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(UNREADABLE.format(path=path, reason=str(error).splitlines()[0])) from error
    if name is None:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(NO_TOP.format(path=path))
        if len(tops) > 1:
            raise CheckError(SEVERAL_TOPS.format(path=path, names=", ".join(sorted(top.name for top in tops))))
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(NO_CELL.format(cell=name, path=path))
    return layout, cell


def flat(layout, cell, number, datatype):
    return db.RecursiveShapeIterator(layout, cell, layout.layer(number, datatype))


def layers(layout, cell):
    """Every drawing layer of the cell, flattened into a Region."""
    return {name: db.Region(flat(layout, cell, *LAYERS[name])) for name in LAYERS}


def trace(cell, dbu, drawn, labels):
    """Nets of the tap and everything above it, named by the labels; returns the extractor and its tap layer."""
    extractor = db.LayoutToNetlist(cell.name, dbu)

    # conductors
    # Source and drain are split at the gates, and via3 on capm joins the MIM's top plate, not met3.
    found = {name: drawn[name] for name in CONDUCTORS if name in drawn}
    found["diffusion"] = drawn["diff"] - drawn["poly"]
    found["via3"] = drawn["via3"] - drawn["capm"]
    found["capm_via3"] = drawn["via3"] & drawn["capm"]
    for name in CONDUCTORS:
        extractor.register(found[name], name)
        extractor.connect(found[name])
    for lower, upper in CONNECTIONS:
        extractor.connect(found[lower], found[upper])

    # net names
    for layer, texts in labels.items():
        extractor.register(texts, f"{layer}_label")
        extractor.connect(found[layer], texts)

    extractor.extract_netlist()
    extractor.check_extraction_errors()
    return extractor, found["tap"]


def devices(drawn):
    """Every diffusion under poly, as an nfet, a pfet or None where it is neither."""
    gates = drawn["diff"] & drawn["poly"]
    found = []
    for shape in drawn["diff"].merged().interacting(gates).each():
        region = db.Region(shape)
        n_implant = not (region & drawn["nsdm"]).is_empty()
        p_implant = not (region & drawn["psdm"]).is_empty()
        in_well = (region - drawn["nwell"]).is_empty()
        out_of_well = (region & drawn["nwell"]).is_empty()
        kind = None
        if n_implant and not p_implant and out_of_well:
            kind = "nfet"
        elif p_implant and not n_implant and in_well:
            kind = "pfet"
        found.append(Device(kind, shape))
    return sorted(found, key=lambda device: (device.shape.bbox().left, device.shape.bbox().bottom))


def holes(taps):
    """Each hole of the merged taps with the tap shape around it, smallest hole first."""
    found = []
    for shape in taps.merged().each():
        for index in range(shape.holes()):
            found.append((db.Polygon(list(shape.each_point_hole(index))), shape))
    return sorted(found, key=lambda pair: pair[0].area())


def inside(device, hole):
    return device.bbox().inside(hole.bbox()) and (db.Region(device) - db.Region(hole)).is_empty()


def ring_around(device, rings):
    """The tap shape of the innermost closed ring around device, or None."""
    for hole, shape in rings:
        if inside(device, hole):
            return shape
    return None


def somewhere_in(shape):
    """A point inside shape: the middle of one convex piece of it."""
    piece = shape.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def expected(ring, deep, ground, supply, wells):
    """The net names a ring may be on, and how a message names them."""
    named = WELL_NETS.format(names=", ".join(wells)) if wells else NO_WELL_NETS
    if ring == "p+" and deep:
        return set(wells), named
    if ring == "p+":
        return {ground}, ground
    return {supply, *wells}, f"{supply} or {named}" if wells else supply


def kinds(drawn, dbu):
    """For p+ and n+ taps: the closed rings, the rings that close once gaps of 2 GAP_REACH are
    bridged, and the tap shapes themselves."""
    tap = drawn["tap"]
    taps = {"p+": ((tap & drawn["psdm"]) - drawn["nwell"]).merged(),
            "n+": (tap & drawn["nsdm"] & drawn["nwell"]).merged()}
    reach = round(GAP_REACH / dbu)
    return {ring: (holes(region), holes(region.sized(reach).sized(-reach)), list(region.each()))
            for ring, region in taps.items()}


def check_device(device, place, rings, net_of, deep_well, options):
    """The problem with one device, or None."""
    x, y = place
    if device.kind is None:
        return UNKNOWN_DEVICE.format(x=x, y=y)
    ring = RING[device.kind]
    where = {"ring": ring, "device": device.kind, "x": x, "y": y}
    closed, bridged, shapes = rings[ring]

    # the innermost closed ring and its net
    shape = ring_around(device.shape, closed)
    if shape is not None:
        allowed, named = expected(ring, deep_well(shape), *options)
        name = net_of(shape)
        if name in allowed:
            return None
        found = NAMED_NET.format(name=name) if name else UNLABELLED_NET
        return WRONG_NET.format(**where, found=found, expected=named)

    # no closed ring: a broken one, one of the other kind, or none
    box = device.shape.bbox()
    if ring_around(device.shape, bridged) is not None or any(box.inside(tap.bbox()) for tap in shapes):
        return GAP.format(**where)
    if ring_around(device.shape, rings[OTHER[ring]][0]) is not None:
        return WRONG_TAP.format(**where, other=OTHER[ring])
    return NO_RING.format(**where)


def check(path, cell=None, ground="VSS", supply="VDD", wells=()):
    """The guard-ring check of cell in the GDS at path; raises CheckError where it cannot run."""
    layout, top = read(path, cell)
    dbu = layout.dbu
    drawn = layers(layout, top)
    found = devices(drawn)
    if not found:
        raise CheckError(NO_DEVICES.format(cell=top.name))

    # nets
    labels = {layer: db.Texts(flat(layout, top, *LABELS[layer])) for layer in LABELS}
    extractor, tap = trace(top, dbu, drawn, labels)

    def net_of(shape):
        net = extractor.probe_net(tap, somewhere_in(shape))
        return net.name if net is not None and net.name else None

    def deep_well(shape):
        return not (db.Region(shape) & drawn["dnwell"]).is_empty()

    def um(value):
        return f"{value * dbu:.3f}".rstrip("0").rstrip(".")

    # devices
    rings = kinds(drawn, dbu)
    options = (ground, supply, tuple(wells))
    report = Report(top.name, len(found))
    for device in found:
        middle = device.shape.bbox().center()
        problem = check_device(device, (um(middle.x), um(middle.y)), rings, net_of, deep_well, options)
        if problem:
            report.problems.append(problem)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m north_shuffle.checks.guard_ring",
                                     description="Every MOS device of a cell in a closed guard ring on its supply net")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("--cell", help="the cell to check (default: the single top cell)")
    parser.add_argument("--ground", default="VSS", help="net of the p+ rings (default VSS)")
    parser.add_argument("--supply", default="VDD", help="net of the n+ rings (default VDD)")
    parser.add_argument("--well", action="append", default=[], metavar="NET",
                        help="net of an isolated or boosted well's ring; repeatable")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.cell, args.ground, args.supply, args.well)
    except CheckError as error:
        print(error)
        print(CANNOT_RUN.format(path=args.gds))
        return 1
    for problem in report.problems:
        print(problem)
    if report.problems:
        print(FAILED.format(count=len(report.problems), devices=report.devices, cell=report.cell))
        return 1
    print(PASSED.format(cell=report.cell, count=report.devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
