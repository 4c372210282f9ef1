#!/usr/bin/env python3
# ============================================================================
# layout_check.py -- guard rings, centroids and shield of int1's GDS
# ============================================================================

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

USAGE = "usage: layout_check.py GDS [--top CELL] (GDS of int1, flat; CELL defaults to the only top cell)"

# Limits in um
RING_DISTANCE  = 3.0     # ring hole beyond the group's diffusion, every side
CENTROID_LIMIT = 0.005   # one grid step, x and y apart
NEIGHBOUR_GAP  = 0.35    # reach of the side search from a shielded wire
STRETCH_LIMIT  = 4.0     # longest unshielded stretch of outp or outn
STRETCH_FLOOR  = 0.1     # shorter stretches are not listed

# Four met1 straps of 0.34 um above a pair row and the ring clearance put the
# drawn hole 2.4 um from the diffusion, so RING_DISTANCE leaves 0.6 um. A
# column's met2 reaches 0.085 um beyond its via2, so the floor keeps these
# ends out of the list. A column must cross the straps of other nets' rows
# on its way up, and no grounded met1 fits between straps at the least
# pitch: the deepest such stack, seven straps of 0.34 um at 0.48 um pitch in
# int1_gm's pfet rings with the met1 spacing at both ends, is 3.775 um, so
# STRETCH_LIMIT leaves 0.225 um.

LAYER_TABLE = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Names in the kit's layer table
LAYER_NAMES = {
    "diff":   "diff.drawing",
    "tap":    "tap.drawing",
    "poly":   "poly.drawing",
    "polyres": "poly.res",
    "nsdm":   "nsdm.drawing",
    "psdm":   "psdm.drawing",
    "nwell":  "nwell.drawing",
    "licon1": "licon1.drawing",
    "li1":    "li1.drawing",
    "mcon":   "mcon.drawing",
    "met1":   "met1.drawing",
    "via":    "via.drawing",
    "met2":   "met2.drawing",
    "via2":   "via2.drawing",
    "met3":   "met3.drawing",
    "via3":   "via3.drawing",
    "capm":   "capm.drawing",
    "met4":   "met4.drawing",
}
LABEL_NAMES = {
    "li1.label":  "li1",
    "met1.label": "met1",
    "met2.label": "met2",
    "met3.label": "met3",
    "met4.label": "met4",
}

ENTRY = re.compile(r"(\S+) - (\d+)/(\d+)")

GDS_HEADER = b"\x00\x06\x00\x02"

PASS_LINE   = "layout check: pass"
FAIL_PREFIX = "layout check failed:"


class CheckFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Layer table and GDS
# ----------------------------------------------------------------------------

def layer_table():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckFailed("PDK_ROOT is not set, the kit's layer table cannot be found")
    path = Path(root) / LAYER_TABLE
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise CheckFailed(f"{path}: layer table not found")
    except IsADirectoryError:
        raise CheckFailed(f"{path}: is a folder, not a layer table")
    except OSError as error:
        raise CheckFailed(f"{path}: cannot read ({error.strerror})")
    except ElementTree.ParseError as error:
        raise CheckFailed(f"{path}: not a KLayout layer table ({error})")

    numbers = {}
    for entry in tree.iter("name"):
        match = ENTRY.fullmatch((entry.text or "").strip())
        if match:
            numbers.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    for name in list(LAYER_NAMES.values()) + list(LABEL_NAMES):
        if name not in numbers:
            raise CheckFailed(f"{path}: no layer {name}")
    return numbers


def read_top(path, top_name):
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise CheckFailed(f"{path}: file not found")
    except IsADirectoryError:
        raise CheckFailed(f"{path}: is a folder, not a GDS file")
    except OSError as error:
        raise CheckFailed(f"{path}: cannot read ({error.strerror})")
    if header != GDS_HEADER:
        raise CheckFailed(f"{path}: not a GDS file (no HEADER record at the start)")

    # KLayout prints reader warnings on stdout; they are silenced to keep
    # the verdict on one line, and a reader error still names the cause.
    tl.Logger.set_verbosity(-1)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "reader error"
        raise CheckFailed(f"{path}: unreadable GDS ({reason})")

    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise CheckFailed(f"{path}: {len(tops)} top cells ({names}), name one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise CheckFailed(f"{path}: no cell {top_name}")

    # Nets of a hierarchy would come per circuit, so the top is made flat.
    layout.flatten(top.cell_index(), -1, True)
    if top.bbox().empty():
        raise CheckFailed(f"{path}: top cell {top.name} is empty")
    return layout, top


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

# Polygons bucketed on a grid for point and box look-ups
class Index:

    def __init__(self, cell=20000):
        self.cell = cell
        self.buckets = defaultdict(list)

    def add(self, polygon, tag):
        box = polygon.bbox()
        item = (polygon, box, tag)
        c = self.cell
        for i in range(box.left // c, box.right // c + 1):
            for j in range(box.bottom // c, box.top // c + 1):
                self.buckets[(i, j)].append(item)

    def at(self, x, y):
        point = db.Point(x, y)
        items = self.buckets.get((x // self.cell, y // self.cell), ())
        return [tag for polygon, box, tag in items if box.contains(point) and polygon.inside(point)]

    def near(self, box):
        c = self.cell
        seen = {}
        for i in range(box.left // c, box.right // c + 1):
            for j in range(box.bottom // c, box.top // c + 1):
                for item in self.buckets.get((i, j), ()):
                    if item[1].overlaps(box) or item[1].touches(box):
                        seen[id(item)] = item
        return list(seen.values())


def rectangles(region):
    boxes = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            boxes.append(piece.bbox())
    return boxes


def counted(number, word, plural=None):
    return f"{number} {word if number == 1 else plural or word + 's'}"


def merge_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(span) for span in merged]


def subtract_intervals(intervals, cuts):
    result = []
    for low, high in intervals:
        pieces = [(low, high)]
        for cut_low, cut_high in cuts:
            next_pieces = []
            for a, b in pieces:
                if cut_high <= a or cut_low >= b:
                    next_pieces.append((a, b))
                    continue
                if a < cut_low:
                    next_pieces.append((a, cut_low))
                if cut_high < b:
                    next_pieces.append((cut_high, b))
            pieces = next_pieces
        result.extend(pieces)
    return result


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

# Extracted nets of the top cell and their shapes by layer
class Nets:

    def __init__(self, layout, top, numbers):
        self.dbu = layout.dbu

        def index(name):
            return layout.layer(*numbers[name])

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        drawn = {key: l2n.make_polygon_layer(index(name), key) for key, name in LAYER_NAMES.items()}
        self.drawn = drawn

        # Derived conductors. A res_high_po body would join the resistor's two
        # ends, so poly under poly.res does not conduct.
        derived = {
            "sd":       drawn["diff"] - drawn["poly"],
            "gatepoly": drawn["poly"] - drawn["polyres"],
            # A via3 on capm is the top plate's contact, so it joins capm and
            # met4 and never the bottom plate's met3 below it.
            "via3top": drawn["via3"] & drawn["capm"],
            "via3bottom": drawn["via3"] - drawn["capm"],
        }
        for key, region in derived.items():
            l2n.register(region, key)
        self.sd = derived["sd"]
        self.poly = derived["gatepoly"]

        stack = [
            (self.sd, drawn["licon1"]),
            (self.poly, drawn["licon1"]),
            (drawn["tap"], drawn["licon1"]),
            (drawn["licon1"], drawn["li1"]),
            (drawn["li1"], drawn["mcon"]),
            (drawn["mcon"], drawn["met1"]),
            (drawn["met1"], drawn["via"]),
            (drawn["via"], drawn["met2"]),
            (drawn["met2"], drawn["via2"]),
            (drawn["via2"], drawn["met3"]),
            (drawn["met3"], derived["via3bottom"]),
            (derived["via3bottom"], drawn["met4"]),
            (drawn["capm"], derived["via3top"]),
            (derived["via3top"], drawn["met4"]),
        ]
        for region in {id(r): r for pair in stack for r in pair}.values():
            l2n.connect(region)
        for lower, upper in stack:
            l2n.connect(lower, upper)
        for name, metal in LABEL_NAMES.items():
            texts = l2n.make_text_layer(index(name), name)
            l2n.connect(drawn[metal], texts)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(top.name)
        self.nets = list(circuit.each_net()) if circuit else []
        self.names = [net.expanded_name() for net in self.nets]
        self.labels = defaultdict(set)
        for number, net in enumerate(self.nets):
            for name in (net.name or "").split(","):
                if name:
                    self.labels[name].add(number)

    # (net number, shapes) of every net with shapes on region
    def shapes(self, region):
        result = []
        for number, net in enumerate(self.nets):
            shapes = self.l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty():
                result.append((number, shapes))
        return result

    def index(self, region):
        found = Index()
        for number, shapes in self.shapes(region):
            for polygon in shapes.each_merged():
                found.add(polygon, number)
        return found

    def labelled(self, name):
        return self.labels.get(name, set())

    def name(self, number):
        return self.names[number]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Gate:
    def __init__(self, box, area, nfet):
        self.box = box
        self.area = area
        self.nfet = nfet
        self.net = None
        self.sd = ()
        self.island = None

    @property
    def centre(self):
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)


def find_gates(nets):
    drawn = nets.drawn
    channels = drawn["poly"] & drawn["diff"]
    nfet_channels = channels.not_overlapping(drawn["nwell"])
    nfet_boxes = {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in nfet_channels.each_merged()}

    polys = nets.index(nets.poly)
    sds = nets.index(nets.sd)
    islands = Index()
    island_polygons = list(drawn["diff"].each_merged())
    for number, polygon in enumerate(island_polygons):
        islands.add(polygon, number)

    gates = []
    for polygon in channels.each_merged():
        box = polygon.bbox()
        gate = Gate(box, polygon.area(), (box.left, box.bottom, box.right, box.top) in nfet_boxes)
        cx, cy = (box.left + box.right) // 2, (box.bottom + box.top) // 2
        found = polys.at(cx, cy)
        gate.net = found[0] if found else None
        found = islands.at(cx, cy)
        gate.island = found[0] if found else None

        # Source and drain on opposite sides of the channel
        sides = [
            (sds.at(box.left - 1, cy), sds.at(box.right + 1, cy)),
            (sds.at(cx, box.bottom - 1), sds.at(cx, box.top + 1)),
        ]
        for first, second in sides:
            if first and second:
                gate.sd = (first[0], second[0])
                break
        else:
            gate.sd = tuple(n for pair in sides for side in pair for n in side[:1])
        gates.append(gate)
    return gates, island_polygons


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, name, halves):
        self.name = name
        self.halves = halves          # [(name, [gates])], two halves
        self.gates = [g for _, members in halves for g in members]
        self.dummies = []
        self.ring = None


def pair_group(nets, gates):
    halves = []
    for device, label in (("M1", "inp"), ("M2", "inn")):
        numbers = nets.labelled(label)
        if not numbers:
            return None, f"no net labelled {label}"
        members = [g for g in gates if g.nfet and g.net in numbers]
        if not members:
            return None, f"no nfet gated by {label}"
        halves.append((device, members))
    return Group("input pair", halves), None


def dac_group(nets, gates):
    outp, outn = nets.labelled("outp"), nets.labelled("outn")
    if not outp:
        return None, "no net labelled outp"
    vss = nets.labelled("vss")
    pair = nets.labelled("inp") | nets.labelled("inn")
    outputs = outp | outn

    # Steering switches have a drain on outp; their sources are the units'
    # drains. The cascodes also reach the pair's drains from outp, so the
    # pair's own fingers are left out of the units.
    drains = set()
    for gate in gates:
        if gate.nfet and any(n in outp for n in gate.sd):
            drains.update(n for n in gate.sd if n not in outputs)

    units = defaultdict(list)
    for gate in gates:
        if not gate.nfet or gate.net in vss or gate.net in pair or any(n in outputs for n in gate.sd):
            continue
        own = [n for n in gate.sd if n in drains]
        if own:
            units[own[0]].append(gate)
    if len(units) != 2:
        shown = ", ".join(nets.name(n) for n in units) or "none"
        return None, f"{counted(len(units), 'unit group')} by drain net ({shown}), exactly 2 expected"

    # A is the group holding the leftmost gate
    ordered = sorted(units.items(), key=lambda item: min(g.box.left for g in item[1]))
    halves = [(f"{letter} on drain {nets.name(net)}", members) for letter, (net, members) in zip("AB", ordered)]
    return Group("DAC1 units", halves), None


def attach_dummies(nets, gates, group):
    vss = nets.labelled("vss")
    islands = {g.island for g in group.gates if g.island is not None}
    group.dummies = [g for g in gates if g.nfet and g.net in vss and g.island in islands]


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

class Hole:
    def __init__(self, polygon):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.area = polygon.area()

    def holds(self, gate):
        box = gate.box
        if not self.box.contains(box.p1) or not self.box.contains(box.p2):
            return False
        return all(self.polygon.inside(db.Point(x, y)) for x in (box.left, box.right) for y in (box.bottom, box.top))


def ring_holes(nets):
    drawn = nets.drawn
    ptap = drawn["tap"].merged().not_overlapping(drawn["nwell"]).overlapping(drawn["psdm"])
    holes = []
    for polygon in ptap.each_merged():
        for k in range(polygon.holes()):
            holes.append(Hole(db.Polygon(list(polygon.each_point_hole(k)))))
    return holes


def judge_ring(nets, gates, islands, holes, group):
    um = nets.dbu
    name = f"ring of the {group.name}"
    around = [h for h in holes if all(h.holds(g) for g in group.gates)]
    if not around:
        return False, f"{name}: FAIL no closed p-tap ring holds all {counted(len(group.gates), 'gate')}"
    ring = min(around, key=lambda h: h.area)
    group.ring = ring

    box = db.Box()
    for number in {g.island for g in group.gates if g.island is not None}:
        box += islands[number].bbox()
    gaps = {
        "left": box.left - ring.box.left,
        "right": ring.box.right - box.right,
        "bottom": box.bottom - ring.box.bottom,
        "top": ring.box.top - box.top,
    }
    side, widest = max(gaps.items(), key=lambda item: item[1])
    shown = (f"{counted(len(group.gates), 'gate')}, {counted(len(group.dummies), 'dummy', 'dummies')}, "
             f"ring {ring.box.width() * um:.3f} x {ring.box.height() * um:.3f} um, "
             f"widest gap {widest * um:.3f} um at the {side}")

    problems = []
    own = {id(g) for g in group.gates + group.dummies}
    foreign = [g for g in gates if id(g) not in own and ring.holds(g)]
    if foreign:
        gated = sorted({nets.name(g.net) if g.net is not None else "no net" for g in foreign})
        first = min(foreign, key=lambda g: (g.box.left, g.box.bottom))
        problems.append(f"holds {counted(len(foreign), 'foreign gate')} (gated by {', '.join(gated)}, "
                        f"the leftmost at x {first.centre[0] * um:.3f} um, y {first.centre[1] * um:.3f} um)")
    if widest * um > RING_DISTANCE + 1e-9:
        problems.append(f"hole stands {widest * um:.3f} um from the diffusion at the {side}, over {RING_DISTANCE:g} um")
    if problems:
        return False, f"{name}: FAIL {'; '.join(problems)} ({shown})"
    return True, f"{name}: pass ({shown})"


# ----------------------------------------------------------------------------
# Centroids and end dummies
# ----------------------------------------------------------------------------

def centroid(members):
    area = sum(g.area for g in members)
    x = sum(g.area * g.centre[0] for g in members) / area
    y = sum(g.area * g.centre[1] for g in members) / area
    return x, y


def judge_centroid(nets, group):
    um = nets.dbu
    (first, a), (second, b) = group.halves
    (ax, ay), (bx, by) = centroid(a), centroid(b)
    dx, dy = (ax - bx) * um, (ay - by) * um
    name = f"centroid of the {group.name}"
    shown = (f"{first} at {ax * um:.3f}, {ay * um:.3f} um, {second} at {bx * um:.3f}, {by * um:.3f} um, "
             f"dx {dx:+.3f} um, dy {dy:+.3f} um")
    axis, worst = max((("x", dx), ("y", dy)), key=lambda item: abs(item[1]))
    if abs(worst) > CENTROID_LIMIT + 1e-9:
        return False, f"{name}: FAIL centroids differ by {abs(worst):.3f} um in {axis}, over {CENTROID_LIMIT:g} um ({shown})"
    return True, f"{name}: pass ({shown})"


def judge_ends(nets, gates, islands, group):
    um = nets.dbu
    name = f"end dummies of the {group.name}"
    held = {g.island for g in group.gates if g.island is not None}
    if group.ring is not None:
        inside = {g.island for g in gates if g.island is not None and group.ring.holds(g)}
    else:
        inside = held
    rows = defaultdict(list)
    for number in inside:
        box = islands[number].bbox()
        rows[(box.bottom, box.top)].append(number)

    dummies = {id(g) for g in group.dummies}
    bare = []
    count = 0
    for (bottom, top), members in sorted(rows.items()):
        if not held & set(members):
            continue
        count += 1
        row = sorted((g for g in gates if g.island in members), key=lambda g: g.box.left)
        ends = [row[0], row[-1]]
        missing = [side for side, gate in zip(("left", "right"), ends) if id(gate) not in dummies]
        if missing:
            bare.append(f"row at y {bottom * um:.3f} um lacks a dummy at the {' and '.join(missing)} end")
    if bare:
        return False, f"{name}: FAIL {len(bare)} of {counted(count, 'row')} ({'; '.join(bare)})"
    return True, f"{name}: pass ({counted(count, 'row')}, {counted(len(group.dummies), 'dummy', 'dummies')})"


# ----------------------------------------------------------------------------
# Shield
# ----------------------------------------------------------------------------

# A point of a met2 run of outp or outn is shielded when the met1 under the
# whole wire width is vss or the wire's own net (its strap), and when the
# nearest met2 within NEIGHBOUR_GAP on either side is vss. The wire's own
# via1 and via2 count as shielded from below over their length, and its own
# met2 touching its edge (a junction) counts as shielded on that side. Runs
# are walked as exact intervals along their axis, not in sampled steps.

def transposed(box):
    return db.Box(box.bottom, box.left, box.top, box.right)


# Spans of a vertical run whose nearest met2 on one side is not vss;
# neighbours are (box, net) in the run's frame
def side_gaps(piece, neighbours, own, vss, gap, low_side):
    if low_side:
        band = db.Box(piece.left - gap, piece.bottom, piece.left, piece.top)
    else:
        band = db.Box(piece.right, piece.bottom, piece.right + gap, piece.top)
    found = []
    for box, net in neighbours:
        clip = box & band
        if clip.empty() or clip.height() == 0:
            continue
        distance = piece.left - clip.right if low_side else clip.left - piece.right
        found.append((clip.bottom, clip.top, distance, net))

    marks = sorted({piece.bottom, piece.top} | {b for f in found for b in f[:2] if piece.bottom < b < piece.top})
    bad = []
    for low, high in zip(marks, marks[1:]):
        covering = [f for f in found if f[0] <= low and f[1] >= high]
        if not covering:
            bad.append((low, high))
            continue
        distance, net = min((f[2], f[3]) for f in covering)
        nearest = {f[3] for f in covering if f[2] == distance}
        # Own metal touching the edge is a junction of the same wire.
        if nearest <= vss or (distance == 0 and nearest <= vss | {own}):
            continue
        bad.append((low, high))
    return merge_intervals(bad)


def judge_shield(nets):
    um = nets.dbu
    drawn = nets.drawn
    vss = nets.labelled("vss")
    lines = []
    if not vss:
        return [(False, "shield: FAIL no net labelled vss")]

    met1 = dict(nets.shapes(drawn["met1"]))
    met2 = dict(nets.shapes(drawn["met2"]))
    vias = defaultdict(db.Region)
    for layer in ("via", "via2"):
        for number, shapes in nets.shapes(drawn[layer]):
            vias[number] += shapes
    ground = db.Region()
    for number in vss:
        ground += met1.get(number, db.Region())
    ground.merge()

    all_met2 = []
    for number, shapes in met2.items():
        for box in rectangles(shapes):
            all_met2.append((box, number))
    neighbours = Index()
    for box, number in all_met2:
        neighbours.add(db.Polygon(box), (box, number))

    gap = round(NEIGHBOUR_GAP / um)
    floor = STRETCH_FLOOR / um
    for label in ("outp", "outn"):
        numbers = nets.labelled(label)
        if not numbers:
            lines.append((False, f"shield of {label}: FAIL no net labelled {label}"))
            continue
        if numbers & vss:
            lines.append((False, f"shield of {label}: FAIL {label} and vss are one net"))
            continue
        stretches = []
        walked = 0
        for number in sorted(numbers):
            shapes = met2.get(number)
            if shapes is None:
                continue
            under = ground + met1.get(number, db.Region())
            for piece in rectangles(shapes):
                vertical = piece.height() >= piece.width()
                frame = (lambda b: b) if vertical else transposed
                run = frame(piece)
                walked += run.height()

                # Under
                open_under = db.Region(piece) - under
                spans = [(frame(p.bbox()).bottom, frame(p.bbox()).top) for p in open_under.each_merged()]
                landings = [(frame(p.bbox()).bottom, frame(p.bbox()).top)
                            for p in (vias[number] & db.Region(piece)).each_merged()]
                bad_under = subtract_intervals(merge_intervals(spans), merge_intervals(landings))

                # Sides
                search = piece.enlarged(gap, gap)
                near = [(frame(item[2][0]), item[2][1]) for item in neighbours.near(search) if item[2][0] != piece]
                bad_low = side_gaps(run, near, number, vss, gap, True)
                bad_high = side_gaps(run, near, number, vss, gap, False)

                causes = [("met1 under", bad_under)]
                causes += [("left", bad_low), ("right", bad_high)] if vertical else [("lower side", bad_low), ("upper side", bad_high)]
                for low, high in merge_intervals(bad_under + bad_low + bad_high):
                    why = [cause for cause, spans in causes if any(a < high and b > low for a, b in spans)]
                    stretches.append((high - low, vertical, run, low, high, why))

        listed = [s for s in stretches if s[0] > floor]
        failed = [s for s in listed if s[0] * um > STRETCH_LIMIT + 1e-9]
        for length, vertical, run, low, high, why in sorted(listed, key=lambda s: -s[0]):
            across = (run.left + run.right) / 2 * um
            if vertical:
                where = f"column at x {across:.3f} um, y {low * um:.3f} to {high * um:.3f} um"
            else:
                where = f"line at y {across:.3f} um, x {low * um:.3f} to {high * um:.3f} um"
            text = f"{length * um:.3f} um unshielded, {where} ({', '.join(why)})"
            if length * um > STRETCH_LIMIT + 1e-9:
                lines.append((False, f"shield of {label}: FAIL {text}, over {STRETCH_LIMIT:g} um"))
            else:
                lines.append((True, f"shield of {label}: pass {text}"))
        longest = max((s[0] for s in stretches), default=0) * um
        summary = (f"{walked * um:.1f} um of met2 walked, {counted(len(listed), 'stretch', 'stretches')} "
                   f"over {STRETCH_FLOOR:g} um, {len(failed)} over {STRETCH_LIMIT:g} um, longest {longest:.3f} um")
        if walked == 0:
            lines.append((False, f"shield of {label}: FAIL no met2 on the net"))
        else:
            lines.append((not failed, f"shield of {label}: {'pass' if not failed else 'FAIL'} ({summary})"))
    return lines


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def run(path, top_name):
    numbers = layer_table()
    layout, top = read_top(path, top_name)
    nets = Nets(layout, top, numbers)
    for a, b in (("outp", "outn"), ("inp", "inn"), ("outp", "vss"), ("outn", "vss")):
        if nets.labelled(a) & nets.labelled(b):
            raise CheckFailed(f"{path}: labels {a} and {b} name one net")

    gates, islands = find_gates(nets)
    holes = ring_holes(nets)
    results = []
    groups = []
    for build in (pair_group, dac_group):
        group, problem = build(nets, gates)
        if group is None:
            name = "input pair" if build is pair_group else "DAC1 units"
            results.append((False, f"{name}: FAIL {problem}"))
            continue
        attach_dummies(nets, gates, group)
        groups.append(group)

    for group in groups:
        results.append(judge_ring(nets, gates, islands, holes, group))
    for group in groups:
        results.append(judge_centroid(nets, group))
    for group in groups:
        results.append(judge_ends(nets, gates, islands, group))
    results.extend(judge_shield(nets))
    return results


def main(argv):
    arguments = list(argv)
    top_name = None
    if "--top" in arguments:
        at = arguments.index("--top")
        if at + 1 >= len(arguments):
            print(USAGE)
            print(f"{FAIL_PREFIX} --top needs a cell name")
            return 1
        top_name = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) != 1 or arguments[0].startswith("-"):
        print(USAGE)
        print(f"{FAIL_PREFIX} expected a GDS file and at most --top CELL, found {' '.join(argv) or 'nothing'}")
        return 1

    try:
        results = run(Path(arguments[0]), top_name)
    except CheckFailed as failure:
        print(f"{FAIL_PREFIX} {failure}")
        return 1
    # Report any crash as a failure, never as a traceback or a pass.
    except Exception as error:
        print(f"{FAIL_PREFIX} internal error ({type(error).__name__}: {error})")
        return 1

    for _, line in results:
        print(line)
    failed = sum(1 for passed, _ in results if not passed)
    if failed:
        print(f"{FAIL_PREFIX} {counted(failed, 'item')}")
        return 1
    print(PASS_LINE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
