"""Layout of the bootstrapped NMOS switch: python cells/bootstrap.py OUT.gds"""

import sys

import gdstk

from north_shuffle.layout import GuardRing, IsolatedWell, Mim, Mos, rules
from north_shuffle.layout.guard import TAP_WIDTH
from north_shuffle.layout.shapes import (Box, Pin, around, between, extend, label, middle, path, place, rect,
                                         side_by_side, snap, up, via, via_stack, write_gds)

NFET, PFET, PFET_REGULAR = "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8"
CAP_ROW = 16
GAP = 0.8
TIGHT = 0.4
THIN = 0.14
WIRE = 0.2
# half sides of via()'s pads: met1 and met2 of a via, met3
PAD, PAD3 = 0.16, 0.245
RING = TAP_WIDTH + rules.DIFF_SPACE
# shortest met1 jog between two vias
JOG = 2 * PAD + rules.M1_SPACE
TRACKS = ("ON", "ONB", "OND")


class Parts:
    """One cell for each device size, so that equal devices share it."""

    def __init__(self):
        self.made = {}

    def __call__(self, kind, w, l, fingers, capacitor=False):
        key = (kind, w, l, fingers, capacitor)
        if key not in self.made:
            self.made[key] = Mos(kind, w, l, fingers, capacitor=capacitor)
        return self.made[key]


def boot_well(cell, parts):
    """The isolated p-well at BOT: boot capacitor, switch row and their wiring. Returns the well and,
    for each net that leaves it, a point (VDD: a list), a rail, or the gap where it comes down to a gate."""
    out = {}

    # boot capacitor: two rows with their gates face to face on one strap
    cap = parts(NFET, 4, 1, CAP_ROW, capacitor=True)
    strap = cap.pins["G"].box
    low = place(cell, cap, 0.18, 0)
    high = place(cell, cap, 0.18, strap.y0 + strap.y1, mirror=True)

    # the rows' implants would end 0.3 um apart, under nsdm.1 and lvtn.2
    implant = Box(low.bbox.x0, strap.y0 - 0.5, low.bbox.x1, strap.y1 + 0.5)
    rect(cell, "nsdm", implant)
    rect(cell, "lvtn", implant)
    bot_bus = high.pins["S"].box

    # switch row above it, its sources 0.3 um over the capacitor's; the wide gaps take OUT's stack and
    # the vias where ON and OND come down
    devices = [
        ("XSW", parts(NFET, 2, 0.15, 4), GAP), ("XSENSE", parts(NFET, 2, 0.15, 6), TIGHT),
        ("XTRACK", parts(NFET, 0.42, 0.5, 1), TIGHT), ("XPRE", parts(NFET, 2, 0.15, 2), TIGHT),
        ("XCASC", parts(NFET, 2, 0.15, 3), TIGHT), ("XRC", parts(NFET, 1, 0.15, 4), GAP),
        ("XREL", parts(NFET, 1, 0.15, 4), GAP), ("XLIFT", parts(NFET, 2, 0.15, 3), 0),
    ]
    sw = side_by_side(cell, devices, 0, up(bot_bus.y1 + 0.3 - min(part.pins["S"].box.y0 for _, part, _ in devices)))
    pin = {name: placed.pins for name, placed in sw.items()}
    # GATE and VDD go up to met2 in gaps of the row, their vias level with the drains' rails and
    # m1.2 clear of the gate rails below them
    leave = up(pin["XSW"]["D"].box.y0 + PAD)

    # GATE: XSW's gates on XSENSE's, on to XTRACK's, and up from between XSENSE and XTRACK
    g = pin["XSW"]["G"].box
    rect(cell, "met1", Box(g.x1, g.y0, pin["XSENSE"]["G"].box.x0, g.y1))
    x = between(sw["XSENSE"], sw["XTRACK"])
    extend(cell, pin["XSENSE"]["G"], x + THIN / 2)
    extend(cell, pin["XTRACK"]["G"], x - THIN / 2)
    path(cell, "met1", [(x, middle(pin["XTRACK"]["G"].box)[1]), (x, leave)], THIN)
    via(cell, (x, leave), "met1", "met2")
    out["GATE"] = (x, leave)

    # GATE down to the sources of XPRE and XCASC
    x = between(sw["XTRACK"], sw["XPRE"])
    extend(cell, pin["XTRACK"]["G"], x + THIN / 2)
    extend(cell, pin["XPRE"]["S"], x - THIN / 2)
    path(cell, "met1", [(x, middle(pin["XTRACK"]["G"].box)[1]), (x, middle(pin["XPRE"]["S"].box)[1])], THIN)
    s = pin["XPRE"]["S"].box
    rect(cell, "met1", Box(s.x1, s.y0, pin["XCASC"]["S"].box.x0, s.y1))

    # CASC: XCASC's drain over to XPRE's gate
    x = between(sw["XPRE"], sw["XCASC"])
    extend(cell, pin["XPRE"]["G"], x + PAD)
    extend(cell, pin["XCASC"]["D"], x)
    via(cell, (x, pin["XPRE"]["G"].box.y1 + PAD), "met1", "met2")
    out["CASC"] = pin["XCASC"]["D"].box

    # VDD on the gates of XCASC and XRC, up between them; XPRE's drain goes up on its own
    x = between(sw["XCASC"], sw["XRC"])
    extend(cell, pin["XCASC"]["G"], x + THIN / 2)
    extend(cell, pin["XRC"]["G"], x - THIN / 2)
    path(cell, "met1", [(x, middle(pin["XRC"]["G"].box)[1]), (x, leave)], THIN)
    via(cell, (x, leave), "met1", "met2")
    d = pin["XPRE"]["D"].box
    out["VDD"] = [(x, leave), (d.x0 + THIN / 2, middle(d)[1])]

    # XG leaves from the drains of XTRACK and XRC
    d = pin["XTRACK"]["D"].box
    out["XG"] = (d.x1 - THIN / 2, middle(d)[1])
    out["XG_RC"] = middle(pin["XRC"]["D"].box)

    # XRS, and the gaps where ON and OND come down to XREL's and XLIFT's gates
    s = pin["XRC"]["S"].box
    rect(cell, "met1", Box(s.x1, s.y0, pin["XREL"]["S"].box.x0, s.y1))
    out["ON"] = (sw["XRC"], sw["XREL"], pin["XREL"]["G"])
    out["OND"] = (sw["XREL"], sw["XLIFT"], pin["XLIFT"]["G"])

    # BOT: sources down to the capacitor's bus; XREL's drain leaves up
    for name in ("XSENSE", "XTRACK", "XLIFT"):
        s = pin[name]["S"].box
        rect(cell, "met1", Box(s.x0, bot_bus.y0, s.x0 + 0.3, s.y1))
    out["BOT"] = middle(pin["XREL"]["D"].box)

    # IN: drains of XSW, XSENSE and XLIFT on met3
    d = pin["XSW"]["D"].box
    out["IN"] = rect(cell, "met3", Box(d.x0, d.y0 - 0.1, pin["XLIFT"]["D"].box.x1, d.y1 + 0.1))
    for name in ("XSW", "XSENSE", "XLIFT"):
        d = pin[name]["D"].box
        via_stack(cell, Box(d.x0, d.y0 - 0.05, d.x1, d.y1 + 0.05), "met2", "met3")

    # OUT: XSW's sources on met3, from a stack between XSW and XSENSE
    s = pin["XSW"]["S"].box
    x = between(sw["XSW"], sw["XSENSE"])
    stack = Box(x - 0.25, s.y0 - 0.1, x + 0.25, s.y1 + 0.1)
    extend(cell, pin["XSW"]["S"], x)
    via_stack(cell, stack, "met1", "met3")
    out["OUT"] = stack

    # TOP: the capacitor's strap, up the left side
    x = -0.3
    extend(cell, low.pins["G"], x)
    out["TOP"] = (x, middle(low.pins["G"].box)[1])
    via(cell, out["TOP"], "met1", "met2")

    # the well, with the capacitor's lower sources and the upper ones' bus on its ring
    switches = around(placed.bbox for placed in sw.values())
    well = IsolatedWell(Box(x - 0.05, low.bbox.y0, max(low.bbox.x1, sw["XLIFT"].bbox.x1), switches.y1))
    place(cell, well, 0, 0)
    ring = well.body_sides["bottom"]
    s = low.pins["S"].box
    for x in (s.x0, s.x1 - 0.3):
        rect(cell, "met1", Box(x, ring.y1 - rules.GRID, x + 0.3, s.y1))
    rect(cell, "met1", Box(bot_bus.x1, bot_bus.y0, well.body_sides["right"].x0 + rules.GRID, bot_bus.y1))
    return well, out


def top_well(cell, parts, gate_x, floor):
    """The n-well at TOP: XPASS, XKEEP and XCHG mirrored, drains below, the gap between XKEEP and XCHG
    on gate_x; floor is the lowest their box may reach. Returns the ring, the pins and the point on
    gate_x where GATE arrives."""
    keep, charge = parts(PFET, 0.42, 1, 1), parts(PFET_REGULAR, 2, 0.15, 2)
    passing = parts(PFET, 2, 0.35, 8)
    y = floor + max(part.bbox.y1 for part in (keep, charge, passing))
    devices = {"XCHG": place(cell, charge, up(gate_x + TIGHT / 2 - charge.bbox.x0), y, mirror=True)}
    devices["XKEEP"] = place(cell, keep, up(gate_x - TIGHT / 2 - keep.bbox.x1), y, mirror=True)
    devices["XPASS"] = place(cell, passing, up(devices["XKEEP"].bbox.x0 - TIGHT - passing.bbox.x1), y, mirror=True)
    pin = {name: placed.pins for name, placed in devices.items()}

    # XG: XKEEP's drain down to XPASS's gate on met1
    x = between(devices["XPASS"], devices["XKEEP"])
    extend(cell, pin["XKEEP"]["D"], x)
    drain = middle(pin["XKEEP"]["D"].box)[1]
    via(cell, (x, drain), "met1", "met2")
    path(cell, "met1", [(x, drain), (x, middle(pin["XPASS"]["G"].box)[1])], THIN)
    extend(cell, pin["XPASS"]["G"], x)

    # GATE: XPASS's drain under XKEEP on met1, where XG comes up across it on met2, just below
    # XCHG's gate, and up to XKEEP's gate
    low = pin["XCHG"]["G"].box.y0 - PAD
    start = up(x + THIN / 2 + rules.M1_SPACE + PAD)
    extend(cell, pin["XPASS"]["D"], start)
    via(cell, (start, low), "met1", "met2")
    path(cell, "met1", [(start, low), (gate_x, low), (gate_x, middle(pin["XKEEP"]["G"].box)[1])], THIN)
    extend(cell, pin["XKEEP"]["G"], gate_x + THIN / 2)
    extend(cell, pin["XCHG"]["G"], gate_x - THIN / 2)
    via(cell, (gate_x, low), "met1", "met2")

    ring = GuardRing(around(placed.bbox for placed in devices.values()), "ntap", name="guard_top")
    place(cell, ring, 0, 0)
    for name in devices:
        s = pin[name]["S"].box
        rect(cell, "met1", Box(s.x0, s.y0, s.x0 + 0.3, ring.sides["top"].y0 + rules.GRID))
    return ring, pin, (gate_x, low)


def control(cell, parts, bottom, left, columns_left, floor):
    """The control logic: substrate NMOS in a p+ ring at VSS from bottom, a channel of met1 tracks,
    and PMOS mirrored above it in an n-well ring at VDD, no lower than floor, one column for each
    gate net from columns_left; XRESET alone at left. Returns the rings, the tracks and where nets
    leave."""
    columns = [
        ("XOFF", parts(NFET, 2, 0.15, 3), "XPARK", parts(PFET, 1, 0.35, 2)),
        ("XINN", parts(NFET, 1.5, 0.15, 6), "XINP", parts(PFET, 2, 0.35, 6)),
        ("XD1N", parts(NFET, 1, 0.15, 2), "XD1P", parts(PFET, 2, 0.35, 2)),
    ]
    # the net on each column's gate vertical, and on its drain vertical where that reaches a track
    gates = {"XRESET": "ONB", "XOFF": "ONB", "XINN": "ON", "XD1N": "ONB"}
    drains = {"XOFF": None, "XINN": "ONB", "XD1N": "OND"}

    # rows and tracks
    reset = parts(NFET, 2, 0.15, 1)
    nfets = [reset] + [column[1] for column in columns]
    pfets = [column[3] for column in columns]
    base = bottom - min(part.bbox.y0 for part in nfets)
    n_via = base + max(part.pins["D"].box.y1 for part in nfets) + rules.M2_SPACE + PAD
    n_top = n_via + PAD
    pitch = 2 * PAD + rules.M1_SPACE
    first = n_top + RING + rules.M1_SPACE + PAD
    track_y = {net: round(first + index * pitch, 3) for index, net in enumerate(TRACKS)}
    p_bottom = max(up(track_y[TRACKS[-1]] + PAD + rules.M1_SPACE + RING), floor)
    p_via = p_bottom + PAD
    p_line = p_via + PAD + rules.M2_SPACE + max(part.pins["D"].box.y1 for part in pfets)

    nmos = {"XRESET": place(cell, reset, up(left - reset.bbox.x0), base)}
    pmos, x = {}, max(nmos["XRESET"].bbox.x1 + TIGHT, columns_left)
    for name, nfet, _, pfet in columns:
        nmos[name] = place(cell, nfet, up(x - nfet.bbox.x0), base)
        pmos[name] = place(cell, pfet, up(x - pfet.bbox.x0), p_line, mirror=True)
        x = max(nmos[name].bbox.x1, pmos[name].bbox.x1) + TIGHT
    pin = {name: placed.pins for name, placed in nmos.items()}
    above = {name: placed.pins for name, placed in pmos.items()}
    reach = {net: [] for net in TRACKS}

    # gate and drain verticals through the channel
    for name in gates:
        gate, drain = pin[name]["G"].box, pin[name]["D"].box
        right = gate.x1 if name not in above else min(gate.x1, above[name]["G"].box.x1)
        gate_x, drain_x = right - PAD, gate.x0 + THIN / 2
        path(cell, "met1", [(gate_x, middle(gate)[1]), (gate_x, n_via)], THIN)
        via(cell, (gate_x, n_via), "met1", "met2")
        high = track_y[gates[name]]
        if name in above:
            gate = above[name]["G"].box
            path(cell, "met1", [(gate_x, middle(gate)[1]), (gate_x, p_via)], THIN)
            via(cell, (gate_x, p_via), "met1", "met2")
            high = p_via
        path(cell, "met2", [(gate_x, n_via), (gate_x, high)], THIN)
        reach[gates[name]].append(gate_x)
        if name in drains:
            path(cell, "met2", [(drain_x, middle(drain)[1]), (drain_x, middle(above[name]["D"].box)[1])], THIN)
            if drains[name]:
                reach[drains[name]].append(drain_x)

    # rings
    logic = around(placed.bbox for placed in nmos.values()).union(Box(left, bottom, left, n_top))
    n_ring = GuardRing(logic, "ptap", name="guard_vss")
    place(cell, n_ring, 0, 0)
    box = around(placed.bbox for placed in pmos.values())
    p_ring = GuardRing(Box(box.x0, p_bottom, box.x1, box.y1), "ntap", name="guard_vdd")
    place(cell, p_ring, 0, 0)

    # sources on the rings, VSS below and VDD above; XRESET's drain is VSS too
    for name in ("XOFF", "XINN", "XD1N"):
        s = pin[name]["S"].box
        rect(cell, "met1", Box(s.x0, n_ring.sides["bottom"].y1 - rules.GRID, s.x0 + 0.3, s.y1))
    for name in above:
        s = above[name]["S"].box
        rect(cell, "met1", Box(s.x0, s.y0, s.x0 + 0.3, p_ring.sides["top"].y0 + rules.GRID))
    ring_y = middle(n_ring.sides["top"])[1]
    d = pin["XRESET"]["D"].box
    x = d.x0 + THIN / 2
    path(cell, "met2", [(x, middle(d)[1]), (x, ring_y)], THIN)
    via(cell, (x, ring_y), "met1", "met2")

    # nets that leave downwards: BOT from XRESET's source, CASC, ON and OND
    ends = {}
    s = pin["XRESET"]["S"].box
    ends["BOT"] = (s.x0 + PAD, middle(s)[1])
    via(cell, ends["BOT"], "met1", "met2")
    x = between(nmos["XOFF"], nmos["XINN"])
    extend(cell, pin["XOFF"]["D"], x + THIN / 2)
    ends["CASC"] = (x, middle(pin["XOFF"]["D"].box)[1])
    ends["ON"] = (between(nmos["XINN"], nmos["XD1N"]), track_y["ON"])
    ends["OND"] = (up(nmos["XD1N"].bbox.x1 + rules.M2_SPACE), track_y["OND"])
    reach["ON"].append(ends["ON"][0])
    reach["OND"].append(ends["OND"][0])

    # the MIM's bottom plate reaches ONB on XINN's drain vertical, from just above the rail
    d = pin["XINN"]["D"].box
    ends["ONB"] = (d.x0 + THIN / 2, up(d.y1 + rules.M2_SPACE + PAD))
    return n_ring, p_ring, track_y, reach, ends


def drop(cell, start, band, span, bottom):
    """A met2 wire from start down to the height bottom, inside span = (low, high) there; where start's x
    is outside span it jogs on met1 at the height band, at least JOG long. Returns the x where it arrives."""
    (x, y), (low, high) = start, span
    end = min(max(x, low), high)
    if 0 < abs(end - x) < JOG:
        end = x + JOG if end > x else x - JOG
    if end == x:
        path(cell, "met2", [(x, y), (x, bottom)], THIN)
    else:
        path(cell, "met2", [(x, y), (x, band)], THIN)
        via(cell, (x, band), "met1", "met2")
        path(cell, "met1", [(x, band), (end, band)], THIN)
        via(cell, (end, band), "met1", "met2")
        path(cell, "met2", [(end, band), (end, bottom)], THIN)
    return end


def build():
    cell = gdstk.Cell("bootstrap")
    parts = Parts()
    well, inside = boot_well(cell, parts)

    # met1 jogs run between the well's n+ ring and the logic's p+ ring
    band = snap((well.well_sides["top"].y1 + well.bbox.y1 + rules.PTAP_TO_NWELL) / 2)

    # n-wells 4.5 um over the deep n-well; TOP's GATE branch over the switch's
    floor = up(well.dnwell.y1 + rules.DNWELL_TO_NWELL + rules.NWELL_ENCLOSE_NTAP + RING)
    gate_x = inside["GATE"][0]
    top_ring, top_pin, top_gate = top_well(cell, parts, gate_x, floor)

    # control logic beside it, its PMOS 1.27 um from that n-well
    left = up(top_ring.bbox.x1 + rules.PTAP_TO_NWELL + RING)
    columns_left = up(top_ring.bbox.x1 + rules.NWELL_SPACE + rules.NWELL_ENCLOSE_NTAP + RING)
    bottom = up(well.bbox.y1 + rules.PTAP_TO_NWELL + RING)
    n_ring, p_ring, track_y, reach, ends = control(cell, parts, bottom, left, columns_left, floor)

    # GATE: straight up into the TOP well
    path(cell, "met2", [inside["GATE"], top_gate], THIN)

    # XG: XTRACK's drain over to XKEEP's, both XG drains up to the MIM's top plate
    x, y = inside["XG"]
    target = middle(top_pin["XKEEP"]["D"].box)
    path(cell, "met2", [(x, y), (x, band)], THIN)
    via(cell, (x, band), "met1", "met2")
    path(cell, "met1", [(x, band), (target[0], band)], THIN)
    via(cell, (target[0], band), "met1", "met2")
    path(cell, "met2", [(target[0], band), target], THIN)
    stack_y = up(inside["IN"].y1 + rules.M3_SPACE + PAD3)
    rc_x, y = inside["XG_RC"]
    path(cell, "met2", [(rc_x, y), (rc_x, stack_y)], THIN)
    # the MIM over the logic's NMOS, centred on XRC's drain
    mim_x, mim_y = up(rc_x - 2), up(stack_y + PAD3 + rules.CAPM_TO_M3)
    mim = place(cell, Mim(4, 4), mim_x, mim_y)
    for stack_x in (x, rc_x):
        via(cell, (stack_x, stack_y), "met2", "met4")
    path(cell, "met4", [(x, stack_y), (rc_x, stack_y), (rc_x, mim_y + rules.M4_WIDTH)], rules.M4_WIDTH)

    # ONB: the MIM's bottom plate to XINN's drain vertical, above the plate
    plate = mim.pins["B"].box
    x, y = ends["ONB"]
    pad = via(cell, (x, max(y, up(mim.pins["T"].box.y1 + rules.CAPM_TO_VIA2 + rules.VIA2 / 2))), "met2", "met3")["met3"]
    rect(cell, "met3", Box(min(pad.x0, plate.x0), plate.y1 - 0.3, max(pad.x1, plate.x1), pad.y1))

    # VDD: the well's n+ ring, XCHG's drain and the logic's ring
    ring_y = middle(well.well_sides["top"])[1]
    for x, y in inside["VDD"]:
        path(cell, "met2", [(x, y), (x, ring_y)], THIN)
        via(cell, (x, ring_y), "met1", "met2")
    d = top_pin["XCHG"]["D"].box
    corner = (snap(p_ring.sides["left"].center[0]), middle(p_ring.sides["bottom"])[1])
    over = snap(top_ring.sides["right"].x1 + 0.4)
    path(cell, "met2", [(d.x1, middle(d)[1]), (over, middle(d)[1]), (over, corner[1]), corner], THIN)
    via(cell, corner, "met1", "met2")
    side = p_ring.sides["right"]
    x = snap(max(n_ring.bbox.x1, p_ring.bbox.x1) + 0.4)
    corner = (snap(side.center[0]), middle(p_ring.sides["bottom"])[1])
    path(cell, "met2", [corner, (x, corner[1]), (x, ring_y)], THIN)
    via(cell, corner, "met1", "met2")
    via(cell, (x, ring_y), "met1", "met2")

    # TOP: up the left side to the TOP ring
    x, y = inside["TOP"]
    ring_y = middle(top_ring.sides["bottom"])[1]
    path(cell, "met2", [(x, y), (x, ring_y)], THIN)
    via(cell, (x, ring_y), "met1", "met2")

    # BOT: XREL's drain and XRESET's source on the body ring
    ring_y = middle(well.body_sides["top"])[1]
    for x, y in (inside["BOT"], ends["BOT"]):
        path(cell, "met2", [(x, y), (x, ring_y)], THIN)
        via(cell, (x, ring_y), "met1", "met2")

    # CASC down onto XCASC's drain; ON and OND to their gates
    rail = inside["CASC"]
    drop(cell, ends["CASC"], band, (rail.x0 + THIN / 2, rail.x1 - THIN / 2), middle(rail)[1])
    for net in ("ON", "OND"):
        left_part, right_part, gate = inside[net]
        gate_y = middle(gate.box)[1]
        x = drop(cell, ends[net], band, (left_part.bbox.x1 + 0.3, right_part.bbox.x0 - 0.3), gate_y)
        extend(cell, gate, x)
        via(cell, (x, gate_y), "met1", "met2")

    # tracks
    edge = around([well.bbox, n_ring.bbox, p_ring.bbox, top_ring.bbox])
    for net, xs in reach.items():
        y = track_y[net]
        path(cell, "met1", [(min(xs), y), (edge.x1 if net == "ON" else max(xs), y)], WIRE)
        for x in xs:
            via(cell, (x, y), "met1", "met2")

    # ports
    in_bus = inside["IN"]
    label(cell, "IN", Pin("met3", rect(cell, "met3", Box(in_bus.x1, in_bus.y0, edge.x1, in_bus.y1))))
    out = inside["OUT"]
    label(cell, "OUT", Pin("met3", rect(cell, "met3", Box(edge.x0, out.y0, out.x1, out.y1))))
    y = track_y["ON"]
    label(cell, "ON", Pin("met1", Box(edge.x1 - 0.5, y - WIRE / 2, edge.x1, y + WIRE / 2)))
    side = n_ring.sides["right"]
    label(cell, "VSS", Pin("met1", rect(cell, "met1", Box(side.x0, side.y0, edge.x1, side.y0 + 0.3))))
    label(cell, "VDD", Pin("met1", p_ring.sides["top"]))
    x, y = inside["GATE"]
    label(cell, "GATE", Pin("met2", Box(x - THIN / 2, y, x + THIN / 2, snap(y + 0.5))))

    # well nets, named for the guard-ring check
    label(cell, "BOT", Pin("met1", well.body_sides["top"]))
    label(cell, "TOP", Pin("met1", top_ring.sides["bottom"]))
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python cells/bootstrap.py OUT.gds")
    write_gds(build(), sys.argv[1])


if __name__ == "__main__":
    main()
