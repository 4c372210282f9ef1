#!/usr/bin/env python3
# ============================================================================
# test_layout_check.py -- cases for the own layout check
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import layout_check as check  # noqa: E402

ROOT   = HERE.parent
SCRIPT = HERE / "layout_check.py"

PASS_LINE   = "layout check: pass"
FAIL_PREFIX = "layout check failed:"

# Layer numbers as in the kit's sky130A.lyp
LAYERS = {
    "diff.drawing":   (65, 20),
    "tap.drawing":    (65, 44),
    "poly.drawing":   (66, 20),
    "poly.res":       (66, 13),
    "nsdm.drawing":   (93, 44),
    "psdm.drawing":   (94, 20),
    "nwell.drawing":  (64, 20),
    "licon1.drawing": (66, 44),
    "li1.drawing":    (67, 20),
    "mcon.drawing":   (67, 44),
    "met1.drawing":   (68, 20),
    "via.drawing":    (68, 44),
    "met2.drawing":   (69, 20),
    "via2.drawing":   (69, 44),
    "met3.drawing":   (70, 20),
    "via3.drawing":   (70, 44),
    "capm.drawing":   (89, 44),
    "met4.drawing":   (71, 20),
    "li1.label":      (67, 5),
    "met1.label":     (68, 5),
    "met2.label":     (69, 5),
    "met3.label":     (70, 5),
    "met4.label":     (71, 5),
}

# Drawing in nm
W        = 1000   # finger width
L        = 500    # gate length
SD       = 500    # source or drain region
PITCH    = L + SD
CUT      = 170
GAP      = 300    # between islands, straps and ring
STRAP    = 300
STRAP_AT = 500    # strap pitch
RING     = 340
COLUMN   = 320
GUARD    = 240    # guard column from its wire
LINE     = 400
LINE_GAP = 300    # guard line from its wire


def um(value):
    return round(value * 1000)


# ----------------------------------------------------------------------------
# Builder
# ----------------------------------------------------------------------------

class Drawing:

    def __init__(self, name="int1"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*numbers) for key, numbers in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[f"{layer}.drawing"]).insert(db.Box(x0, y0, x1, y1))

    def region(self, layer, region):
        self.cell.shapes(self.layers[f"{layer}.drawing"]).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layers[f"{metal}.label"]).insert(db.Text(text, db.Trans(x, y)))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    def via(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def write(self, path):
        self.layout.write(str(path))
        return path

    # Rows of nfet fingers with met1 straps; None leaves a finger's gate or
    # a source or drain without contact
    def row(self, x, y, islands, labels=()):
        widths = [len(gates) * L + (len(gates) + 1) * SD for gates, _ in islands]
        x1 = x + sum(widths) + GAP * (len(islands) - 1)
        above, below = [], []
        for gates, regions in islands:
            for nets, names in ((above, regions), (below, gates)):
                nets.extend(n for n in dict.fromkeys(names) if n is not None and n not in nets)
        straps = {}
        for k, net in enumerate(above):
            y0 = y + W + GAP + k * STRAP_AT
            straps[net] = (x, y0, x1, y0 + STRAP)
        for k, net in enumerate(below):
            y1 = y - 2 * GAP - CUT - k * STRAP_AT
            straps[net] = (x, y1 - STRAP, x1, y1)
        for net, strap in straps.items():
            self.box("met1", *strap)
            if net in labels:
                self.label("met1", net, strap[0] + 100, (strap[1] + strap[3]) // 2)

        left = x
        for (gates, regions), width in zip(islands, widths):
            assert len(regions) == len(gates) + 1
            self.box("diff", left, y, left + width, y + W)
            for k, net in enumerate(regions):
                centre = left + k * PITCH + SD // 2
                if net is None:
                    continue
                strap = straps[net]
                self.cut("licon1", centre, y + W // 2)
                self.box("li1", centre - CUT // 2, y + W // 2 - CUT // 2, centre + CUT // 2, strap[3])
                self.cut("mcon", centre, (strap[1] + strap[3]) // 2)
            for k, net in enumerate(gates):
                gate = left + SD + k * PITCH
                centre = gate + L // 2
                if net is None:
                    self.box("poly", gate, y - 150, gate + L, y + W + 150)
                    continue
                strap = straps[net]
                contact = y - GAP - CUT // 2
                self.box("poly", gate, contact - CUT // 2 - 50, gate + L, y + W + 150)
                self.cut("licon1", centre, contact)
                self.box("li1", centre - CUT // 2, strap[1], centre + CUT // 2, contact + CUT // 2 + 80)
                self.cut("mcon", centre, (strap[1] + strap[3]) // 2)
            left += width + GAP
        self.box("nsdm", x - 125, y - 125, x1 + 125, y + W + 125)
        return straps

    # Closed p-tap ring round the hole; cut leaves a gap in its left side
    def ring(self, x0, y0, x1, y1, cut=False):
        sides = [
            (x0 - RING, y0 - RING, x1 + RING, y0),
            (x0 - RING, y1, x1 + RING, y1 + RING),
            (x0 - RING, y0, x0, y1),
            (x1, y0, x1 + RING, y1),
        ]
        tap = db.Region()
        for side in sides:
            tap.insert(db.Box(*side))
            self.box("li1", *side)
            self.box("met1", *side)
        if cut:
            middle = (y0 + y1) // 2
            tap -= db.Region(db.Box(x0 - RING, middle - 500, x0, middle + 500))
        self.region("tap", tap)
        self.region("psdm", tap.sized(125))
        middle = (x0 + x1) // 2
        self.cut("licon1", middle, y0 - RING // 2)
        self.cut("mcon", middle, y0 - RING // 2)

    # Met2 wire between two straps of one net
    def join(self, x, low, high):
        self.box("met2", x - COLUMN // 2, low[1], x + COLUMN // 2, high[3])
        for strap in (low, high):
            self.via("via", x, (strap[1] + strap[3]) // 2, 150)


# ----------------------------------------------------------------------------
# The small int1
# ----------------------------------------------------------------------------

PAIR_ROW   = ["vss", "inp", "inn", "inn", "inp", "vss"]
UNIT_ROW   = [("vss", "A", "A"), ("B", "B"), ("B", "B"), ("A", "A", "vss")]
PAIR_X, PAIR_Y = 2000, 5000
UNIT_X, UNIT_Y = 14000, 5200
SWITCH_Y       = -3000
OUTP_X, OUTN_X = 30000, 11500
SHIELD_Y       = 13000
LEFT, RIGHT    = -4000, 32000
LINE_Y         = {"outp": SHIELD_Y + LINE + LINE_GAP, "outn": SHIELD_Y + 3 * (LINE + LINE_GAP)}


# Fingers alternate drain and source; a dummy stands between two drains.
def unit_islands(row):
    islands = []
    for units in row:
        drain = "xa" if "A" in units else "xb"
        regions = [drain]
        for unit in units:
            regions.append(drain if unit == "vss" or regions[-1] == "ns" else "ns")
        islands.append((["vss" if unit == "vss" else "ngate" for unit in units], regions))
    return islands


def small_int1(pair=None, pair_rows=None, units=None, pair_ring=True, pair_cut=False, unit_ring=True,
               outer_ring=True, outer_cut=False, foreign=False, pair_margin=0, notch=None, short=False,
               bare_column=False, signal_guard=False):
    drawing = Drawing()

    # Input pair, one row or two stacked
    rows = pair_rows or [pair or PAIR_ROW]
    for k, gates in enumerate(rows):
        drawing.row(PAIR_X, PAIR_Y + k * 3000, [(gates, [None] * (len(gates) + 1))], labels=("vss", "inp", "inn"))
    top = PAIR_Y + (len(rows) - 1) * 3000 + W
    if foreign:
        drawing.row(PAIR_X, top + 500, [([None, None], [None, None, None])])
        top += 500 + W
    pair_x1 = PAIR_X + len(rows[0]) * L + (len(rows[0]) + 1) * SD
    if pair_ring:
        bottom = PAIR_Y - 2 * GAP - CUT - 3 * STRAP_AT - 200
        drawing.ring(PAIR_X - 500 - pair_margin, bottom, pair_x1 + 500, top + 650, cut=pair_cut)

    # DAC1 units in their own ring, steering switches below
    straps = drawing.row(UNIT_X, UNIT_Y, unit_islands(units or UNIT_ROW), labels=("vss",))
    if unit_ring:
        x1 = max(s[2] for s in straps.values())
        drawing.ring(UNIT_X - 500, min(s[1] for s in straps.values()) - 500, x1 + 500, max(s[3] for s in straps.values()) + 500)
    switches = drawing.row(UNIT_X, SWITCH_Y, [([None, None], ["outp", "xa", "outn"]), ([None, None], ["outp", "xb", "outn"])])
    for net, x in (("xa", UNIT_X + 1500), ("xb", UNIT_X + 2500)):
        if net in straps:
            drawing.join(x, switches[net], straps[net])

    # Block ring
    if outer_ring:
        drawing.ring(LEFT, SWITCH_Y - 1000, RIGHT, SHIELD_Y - 1000, cut=outer_cut)

    # Shield: vss met1 plane, three guard lines and the two lines between them
    top_edge = SHIELD_Y + 5 * (LINE + LINE_GAP) - LINE_GAP
    plane = db.Region(db.Box(LEFT - 300, SHIELD_Y - 300, RIGHT + 300, top_edge + 300))
    if notch is not None:
        y0 = LINE_Y["outp"]
        plane -= db.Region(db.Box(5000, y0 - 100, 5000 + um(notch), y0 + LINE + 100))
    drawing.region("met1", plane)
    drawing.label("met1", "vss", LEFT + 100, SHIELD_Y - 200)
    for net, y0 in LINE_Y.items():
        drawing.box("met2", LEFT, y0, RIGHT, y0 + LINE)
        drawing.label("met2", net, LEFT + 200, y0 + LINE // 2)
    for k in range(3):
        y0 = SHIELD_Y + 2 * k * (LINE + LINE_GAP)
        pieces = [(LEFT, RIGHT)] if k else [(LEFT, OUTP_X - COLUMN // 2 - GUARD), (OUTP_X + COLUMN // 2 + GUARD, RIGHT)]
        if k == 1 and signal_guard:
            pieces = [(LEFT, 20000), (20150, 24850), (25000, RIGHT)]
        for a, b in pieces:
            drawing.box("met2", a, y0, b, y0 + LINE)
        for x in (1000, 16000, 31000):
            drawing.via("via", x, y0 + LINE // 2, 150)

    # Columns over vss met1 between vss guard columns; outp rises through a
    # gap in the lowest guard line, outn hops over it on met3.
    for net, x in (("outp", OUTP_X), ("outn", OUTN_X)):
        strap = switches[net]
        drawing.box("met1", min(strap[0], x - COLUMN // 2), strap[1], max(strap[2], x + COLUMN // 2), strap[3])
        x0, x1 = x - COLUMN // 2, x + COLUMN // 2
        guards = (x0 - GUARD - COLUMN, x1 + GUARD)
        drawing.box("met1", guards[0] - 200, strap[3] + 140, guards[1] + COLUMN + 200, SHIELD_Y)
        guard_top = SHIELD_Y + LINE if net == "outp" else SHIELD_Y
        for guard in guards[1:] if bare_column and net == "outp" else guards:
            drawing.box("met2", guard, strap[1], guard + COLUMN, guard_top)
            drawing.via("via", guard + COLUMN // 2, strap[3] + 500, 150)
        drawing.via("via", x, (strap[1] + strap[3]) // 2, 150)
        if net == "outp":
            drawing.box("met2", x0, strap[1], x1, LINE_Y["outp"])
        else:
            column_top = SHIELD_Y - 500
            drawing.box("met2", x0, strap[1], x1, column_top)
            drawing.via("via2", x, column_top - 200, 200)
            drawing.box("met3", x - 200, column_top - 400, x + 200, LINE_Y["outn"] + LINE)
            drawing.via("via2", x, LINE_Y["outn"] + LINE // 2, 200)

    if short:
        drawing.box("met2", 20000, LINE_Y["outp"], 20400, LINE_Y["outn"] + LINE)
    return drawing


def layer_table_text(names=None, garbled=False):
    if garbled:
        return "<layer-properties><properties><name>met1.drawing - 68/20</name>"
    entries = [f" <properties>\n  <name>{name} - {a}/{b}</name>\n  <source>{a}/{b}@1</source>\n </properties>\n"
               for name, (a, b) in LAYERS.items() if names is None or name in names]
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n" + "".join(entries) + "</layer-properties>\n"


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class LayoutCase(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="layout_check_")
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.kit = self.folder / "pdk"
        self.write_table(layer_table_text())

    def write_table(self, text):
        path = self.kit / check.LAYER_TABLE
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
        return path

    def gds(self, drawing, name="int1.gds"):
        return drawing.write(self.folder / name)

    def run_script(self, *arguments, kit=True):
        environment = dict(os.environ)
        environment.pop("PDK_ROOT", None)
        if kit:
            environment["PDK_ROOT"] = str(self.kit)
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)

    def assert_passes(self, path):
        result = self.run_script(path)
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(lines[-1], PASS_LINE, result.stdout)
        self.assertNotIn("FAIL", result.stdout)
        return lines

    def assert_fails(self, path, *expected, items=None, kit=True):
        result = self.run_script(path, kit=kit)
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertNotIn("Traceback", result.stdout + result.stderr)
        self.assertNotIn("internal error", result.stdout)
        self.assertTrue(lines and lines[-1].startswith(FAIL_PREFIX), result.stdout)
        if items is not None:
            self.assertEqual(lines[-1], f"{FAIL_PREFIX} {check.counted(items, 'item')}", result.stdout)
        for text in expected:
            self.assertTrue(any(text in line for line in lines), f"{text!r} not in\n{result.stdout}")
        return lines


# ----------------------------------------------------------------------------
# Passing layout
# ----------------------------------------------------------------------------

class Passing(LayoutCase):

    def test_small_int1_passes(self):
        lines = self.assert_passes(self.gds(small_int1()))
        for start in ("ring of the input pair: pass", "ring of the DAC1 units: pass",
                      "centroid of the input pair: pass", "centroid of the DAC1 units: pass",
                      "end dummies of the input pair: pass (1 row, 2 dummies)",
                      "end dummies of the DAC1 units: pass (1 row, 2 dummies)",
                      "shield of outp: pass (", "shield of outn: pass ("):
            self.assertTrue(any(line.startswith(start) for line in lines), f"{start!r} not in {lines}")

    def test_pass_lines_give_the_figures(self):
        lines = self.assert_passes(self.gds(small_int1()))
        self.assertIn("ring of the input pair: pass (4 gates, 2 dummies", "\n".join(lines))
        self.assertIn("dx +0.000 um, dy +0.000 um", "\n".join(lines))

    def test_other_top_name_passes_with_top(self):
        drawing = small_int1()
        drawing.layout.create_cell("spare").insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans()))
        path = self.gds(drawing)
        result = self.run_script(path, "--top", "int1")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], PASS_LINE)


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

class Rings(LayoutCase):

    def test_cut_ring_falls_back_to_the_block_ring(self):
        self.assert_fails(self.gds(small_int1(pair_cut=True)),
                          "ring of the input pair: FAIL holds 14 foreign gates", items=1)

    def test_cut_ring_without_a_block_ring_fails(self):
        self.assert_fails(self.gds(small_int1(pair_cut=True, outer_ring=False)),
                          "ring of the input pair: FAIL no closed p-tap ring holds all 4 gates", items=1)

    def test_cut_block_ring_alone_passes(self):
        self.assert_passes(self.gds(small_int1(outer_cut=True)))

    def test_block_ring_alone_fails_for_both_groups(self):
        self.assert_fails(self.gds(small_int1(pair_ring=False, unit_ring=False)),
                          "ring of the input pair: FAIL holds 14 foreign gates",
                          "ring of the DAC1 units: FAIL holds 10 foreign gates", items=2)

    def test_foreign_device_in_the_ring_fails(self):
        self.assert_fails(self.gds(small_int1(foreign=True)),
                          "ring of the input pair: FAIL holds 2 foreign gates (gated by $", items=1)

    def test_distant_ring_fails(self):
        margin = um(check.RING_DISTANCE) - 500 + 5
        self.assert_fails(self.gds(small_int1(pair_margin=margin)),
                          f"hole stands {check.RING_DISTANCE + 0.005:.3f} um from the diffusion at the left", items=1)

    def test_ring_at_the_distance_passes(self):
        self.assert_passes(self.gds(small_int1(pair_margin=um(check.RING_DISTANCE) - 500)))


# ----------------------------------------------------------------------------
# Centroids and end dummies
# ----------------------------------------------------------------------------

class Centroids(LayoutCase):

    def test_aabb_row_fails(self):
        row = [("vss", "A", "A"), ("A", "A"), ("B", "B"), ("B", "B", "vss")]
        self.assert_fails(self.gds(small_int1(units=row)),
                          "centroid of the DAC1 units: FAIL centroids differ by 5.600 um in x",
                          "dx -5.600 um, dy +0.000 um", items=1)

    def test_unequal_pair_fails_in_both_orders(self):
        for gates, sign in ((["vss", "inp", "inp", "inn", "inn", "vss"], "-"),
                            (["vss", "inn", "inn", "inp", "inp", "vss"], "+")):
            with self.subTest(order=" ".join(gates)):
                self.assert_fails(self.gds(small_int1(pair=gates)),
                                  "centroid of the input pair: FAIL centroids differ by 2.000 um in x",
                                  f"dx {sign}2.000 um, dy +0.000 um", items=1)

    def test_rows_of_one_device_each_fail_in_y(self):
        for rows, sign in (([["vss", "inp", "inp", "vss"], ["vss", "inn", "inn", "vss"]], "-"),
                           ([["vss", "inn", "inn", "vss"], ["vss", "inp", "inp", "vss"]], "+")):
            with self.subTest(first=rows[0][1]):
                self.assert_fails(self.gds(small_int1(pair_rows=rows)),
                                  "centroid of the input pair: FAIL centroids differ by 3.000 um in y",
                                  f"dx +0.000 um, dy {sign}3.000 um", items=1)

    def test_row_without_end_dummies_fails(self):
        self.assert_fails(self.gds(small_int1(pair=["inp", "inn", "inn", "inp"])),
                          "end dummies of the input pair: FAIL 1 of 1 row",
                          "lacks a dummy at the left and right end", items=1)

    def test_row_with_one_end_dummy_fails(self):
        row = [("vss", "A", "A"), ("B", "B"), ("B", "B"), ("A", "A")]
        self.assert_fails(self.gds(small_int1(units=row)), "lacks a dummy at the right end", items=1)

    def test_one_unit_group_fails(self):
        row = [("vss", "A", "A"), ("A", "A", "vss")]
        self.assert_fails(self.gds(small_int1(units=row)),
                          "DAC1 units: FAIL 1 unit group by drain net", items=1)


# ----------------------------------------------------------------------------
# Shield
# ----------------------------------------------------------------------------

LINE_CENTRE = f"{(LINE_Y['outp'] + LINE / 2) / 1000:.3f} um"


class Shield(LayoutCase):

    def test_stretch_just_past_the_limit_fails(self):
        length = check.STRETCH_LIMIT + 0.005
        self.assert_fails(self.gds(small_int1(notch=length)),
                          f"shield of outp: FAIL {length:.3f} um unshielded, line at y {LINE_CENTRE}, x 5.000 to",
                          "(met1 under), over", items=2)

    def test_stretch_at_the_limit_passes(self):
        length = check.STRETCH_LIMIT
        lines = self.assert_passes(self.gds(small_int1(notch=length)))
        self.assertIn(f"shield of outp: pass {length:.3f} um unshielded, line at y {LINE_CENTRE}", "\n".join(lines))

    def test_stretch_just_inside_the_limit_passes(self):
        self.assert_passes(self.gds(small_int1(notch=check.STRETCH_LIMIT - 0.005)))

    def test_column_without_its_left_guard_fails(self):
        self.assert_fails(self.gds(small_int1(bare_column=True)),
                          "shield of outp: FAIL 14.700 um unshielded, column at x 30.000 um, y -1.700 to 13.000 um "
                          "(met1 under, left)", items=2)

    def test_signal_wire_in_a_guard_line_fails_both_lines(self):
        self.assert_fails(self.gds(small_int1(signal_guard=True)),
                          "shield of outp: FAIL 5.000 um unshielded, line at y 13.900 um, x 20.000 to 25.000 um (upper side)",
                          "shield of outn: FAIL 5.000 um unshielded, line at y 15.300 um, x 20.000 to 25.000 um (lower side)",
                          items=4)

    def test_shorted_outputs_fail(self):
        self.assert_fails(self.gds(small_int1(short=True)), "labels outp and outn name one net")


# ----------------------------------------------------------------------------
# Files and kit
# ----------------------------------------------------------------------------

class Files(LayoutCase):

    def test_missing_gds_fails(self):
        lines = self.assert_fails(self.folder / "absent.gds", "absent.gds: file not found")
        self.assertEqual(len(lines), 1)

    def test_folder_fails(self):
        self.assert_fails(self.folder, "is a folder")

    def test_text_file_fails(self):
        path = self.folder / "notes.gds"
        path.write_text("not a layout\n", encoding="ascii")
        self.assert_fails(path, "notes.gds: not a GDS file")

    def test_truncated_gds_fails(self):
        data = self.gds(small_int1()).read_bytes()
        path = self.folder / "cut.gds"
        path.write_bytes(data[: len(data) // 2])
        self.assert_fails(path, "cut.gds: unreadable GDS")

    def test_garbled_gds_fails(self):
        data = bytearray(self.gds(small_int1()).read_bytes())
        data[200:260] = bytes(range(60))
        path = self.folder / "garbled.gds"
        path.write_bytes(bytes(data))
        lines = self.assert_fails(path, "garbled.gds: unreadable GDS")
        self.assertEqual(len(lines), 1)

    def test_empty_top_cell_fails(self):
        self.assert_fails(self.gds(Drawing("int1")), "top cell int1 is empty")

    def test_two_top_cells_fail(self):
        drawing = small_int1()
        drawing.layout.create_cell("stray")
        self.assert_fails(self.gds(drawing), "2 top cells (int1, stray), name one with --top")

    def test_unknown_top_fails(self):
        path = self.gds(small_int1())
        result = self.run_script(path, "--top", "int2")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout.splitlines(), [f"{FAIL_PREFIX} {path}: no cell int2"])

    def test_missing_pdk_root_fails(self):
        lines = self.assert_fails(self.gds(small_int1()), "PDK_ROOT is not set", kit=False)
        self.assertEqual(len(lines), 1)

    def test_missing_layer_table_fails(self):
        (self.kit / check.LAYER_TABLE).unlink()
        self.assert_fails(self.gds(small_int1()), "sky130A.lyp: layer table not found")

    def test_garbled_layer_table_fails(self):
        self.write_table(layer_table_text(garbled=True))
        self.assert_fails(self.gds(small_int1()), "sky130A.lyp: not a KLayout layer table")

    def test_missing_layer_name_fails(self):
        self.write_table(layer_table_text(names=set(LAYERS) - {"met2.drawing"}))
        self.assert_fails(self.gds(small_int1()), "sky130A.lyp: no layer met2.drawing")

    def test_missing_label_layer_fails(self):
        self.write_table(layer_table_text(names=set(LAYERS) - {"met4.label"}))
        self.assert_fails(self.gds(small_int1()), "no layer met4.label")

    def test_wrong_arguments_fail(self):
        path = self.gds(small_int1())
        for arguments in ((), (path, path), (path, "--top"), ("--top", "int1")):
            with self.subTest(arguments=arguments):
                result = self.run_script(*arguments)
                lines = result.stdout.splitlines()
                self.assertEqual(result.returncode, 1)
                self.assertTrue(lines[0].startswith("usage: layout_check.py GDS [--top CELL]"), lines)
                self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines)


@unittest.skipUnless(os.environ.get("PDK_ROOT"), "PDK_ROOT not set, kit layer table not compared")
class KitTable(unittest.TestCase):

    def test_kit_numbers_match_the_test_layers(self):
        numbers = check.layer_table()
        for name, pair in LAYERS.items():
            self.assertEqual(numbers[name], pair, name)


if __name__ == "__main__":
    unittest.main()
