#!/usr/bin/env python3
# ============================================================================
# gmid_plot.py -- gm/ID against ID/W plots across process corners
# ============================================================================

import math
import os
import re
import sys
from xml.sax.saxutils import escape

SCRIPT         = "doc/plots/gmid_plot.py"
DEFAULT_TABLES = "tables/sky130A"
DEFAULT_OUT    = "doc"

BATCH     = "1v80_27c"
PROCESSES = (
    # name  colour     dash pattern
    ("tt",  "#1f4e9c", ""),
    ("ss",  "#c0392b", "9,5"),
    ("ff",  "#2e8b3a", "3,4"),
)

DC_COLUMNS = ("gm_id", "vgs", "id_w", "gds_w", "gmb_w", "vth", "vdsat", "cgg_w")
KEYS       = ("kit", "batch", "sweep")

# The pfet tables hold magnitudes, so its bias is named VSD and VBS and its current |ID|.
PLOTS = (
    # output         device       w    l    vds  vsb  bias names      current
    ("gmid_nfet.svg", "nfet_01v8", 5.0, 2.0, 0.5, 0.0, ("VDS", "VSB"), "ID/W"),
    ("gmid_pfet.svg", "pfet_01v8", 4.0, 4.0, 0.5, 0.0, ("VSD", "VBS"), "|ID|/W"),
)

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")


class PlotFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

def number(text, path, line, name):
    # Python's float() also takes "nan", "inf" and "1_0", so the form is checked first.
    if not NUMBER.fullmatch(text):
        raise PlotFailed(f"{path}:{line}: {name} is not a number ({text!r})")
    value = float(text)
    if not math.isfinite(value):
        raise PlotFailed(f"{path}:{line}: {name} is not finite ({text!r})")
    return value


def block_header(fields, path, line):
    if len(fields) != 6:
        raise PlotFailed(f"{path}:{line}: {fields[0]} header needs DEVICE w= l= vds= vsb=")
    bias = []
    for field, key in zip(fields[2:], ("w", "l", "vds", "vsb")):
        name, sep, text = field.partition("=")
        if name != key or not sep:
            raise PlotFailed(f"{path}:{line}: expected {key}=VALUE, found {field!r}")
        bias.append(number(text, path, line, key))
    return (fields[1], *bias)


def block_rows(lines, index, path, columns):
    rows = []
    while index < len(lines) and lines[index].strip():
        line  = index + 1
        cells = lines[index].split()
        if cells[0] in ("dc", "noise", *KEYS):
            raise PlotFailed(f"{path}:{line}: previous block not closed by a blank line")
        if len(cells) != len(columns):
            raise PlotFailed(f"{path}:{line}: {len(cells)} values, expected {len(columns)}")
        rows.append([number(cell, path, line, name) for cell, name in zip(cells, columns)] + [line])
        index += 1
    return rows, index


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().split("\n")
    except FileNotFoundError:
        raise PlotFailed(f"{path}: table not found")
    except UnicodeDecodeError:
        raise PlotFailed(f"{path}: not UTF-8 text")
    except OSError as error:
        raise PlotFailed(f"{path}: cannot read ({error.strerror})")

    keys   = {}
    blocks = {}
    index  = 0
    while index < len(lines):
        line   = index + 1
        text   = lines[index].strip()
        fields = text.split()
        index += 1

        if not text or text.startswith("#"):
            continue

        if fields[0] in KEYS:
            if fields[0] in keys:
                raise PlotFailed(f"{path}:{line}: key {fields[0]} given twice")
            if len(fields) < 2:
                raise PlotFailed(f"{path}:{line}: key {fields[0]} has no value")
            keys[fields[0]] = (fields[1:], line)
            continue

        if fields[0] not in ("dc", "noise"):
            raise PlotFailed(f"{path}:{line}: unparsed line ({text[:40]!r})")

        header  = block_header(fields, path, line)
        columns = lines[index].split() if index < len(lines) else []
        if fields[0] == "dc" and tuple(columns) != DC_COLUMNS:
            raise PlotFailed(f"{path}:{line + 1}: expected columns {' '.join(DC_COLUMNS)}")
        if not columns or NUMBER.fullmatch(columns[0]):
            raise PlotFailed(f"{path}:{line + 1}: expected column names")
        rows, index = block_rows(lines, index + 1, path, columns)

        # noise blocks are checked but not plotted
        if fields[0] == "noise":
            continue
        if header in blocks:
            raise PlotFailed(f"{path}:{line}: dc block given twice")
        blocks[header] = (rows, line)

    for key in KEYS:
        if key not in keys:
            raise PlotFailed(f"{path}: missing key line {key}")
    return keys, blocks


def batch_fields(keys, path, process):
    values, line = keys["batch"]
    if len(values) != 3:
        raise PlotFailed(f"{path}:{line}: batch needs PROCESS SUPPLY TEMP")
    if values[0] != process:
        raise PlotFailed(f"{path}:{line}: batch names process {values[0]}, expected {process}")
    number(values[1], path, line, "supply")
    number(values[2], path, line, "temperature")
    return values[1], values[2]


def curve(blocks, path, device, w, l, vds, vsb):
    header = (device, w, l, vds, vsb)
    if header not in blocks:
        raise PlotFailed(f"{path}: no dc block {device} w={w:g} l={l:g} vds={vds:g} vsb={vsb:g}")
    rows, line = blocks[header]
    if len(rows) < 2:
        raise PlotFailed(f"{path}:{line}: dc block {device} has fewer than two rows")

    gm_id = DC_COLUMNS.index("gm_id")
    id_w  = DC_COLUMNS.index("id_w")
    points = []
    for row in rows:
        if row[id_w] <= 0.0:
            raise PlotFailed(f"{path}:{row[-1]}: id_w is not positive, cannot go on a log axis")
        if row[gm_id] <= 0.0:
            raise PlotFailed(f"{path}:{row[-1]}: gm_id is not positive")
        points.append((row[id_w], row[gm_id]))
    return points


def load(tables):
    loaded = []
    for process, _, _ in PROCESSES:
        path         = os.path.join(tables, f"{process}_{BATCH}.txt")
        keys, blocks = read_table(path)
        loaded.append((process, path, keys, blocks, batch_fields(keys, path, process)))

    first = loaded[0]
    for _, path, keys, _, conditions in loaded[1:]:
        if conditions != first[4]:
            raise PlotFailed(f"{path}: supply and temperature differ from {first[1]}")
        if keys["kit"][0] != first[2]["kit"][0]:
            raise PlotFailed(f"{path}: kit differs from {first[1]}")
    return loaded


# ----------------------------------------------------------------------------
# Axis scales
# ----------------------------------------------------------------------------

def linear_ticks(largest):
    # smallest 1-2-5 step that needs at most eight intervals
    magnitude = 10.0 ** math.floor(math.log10(largest))
    for step in (0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0):
        step *= magnitude
        count = math.ceil(largest / step - 1e-9)
        if count <= 8:
            return step, count
    raise AssertionError("no tick step found")


def decades(smallest, largest):
    low  = math.floor(math.log10(smallest) + 1e-9)
    high = math.ceil(math.log10(largest) - 1e-9)
    return low, max(high, low + 1)


# ----------------------------------------------------------------------------
# SVG drawing
# ----------------------------------------------------------------------------

WIDTH, HEIGHT = 780, 500
LEFT, RIGHT   = 82, 752
TOP, BOTTOM   = 56, 428
FONT          = "DejaVu Sans, Arial, Helvetica, sans-serif"
GRID          = "#d9d9d9"


def comment_text(text):
    # An XML comment may not hold "--" nor end in "-".
    while "--" in text:
        text = text.replace("--", "- -")
    return text.rstrip("-")


def text_element(x, y, content, size=12, anchor="middle", extra=""):
    return (f'<text x="{x:.1f}" y="{y:.1f}" font-size="{size}" text-anchor="{anchor}"{extra}>'
            f"{content}</text>")


def power_label(exponent):
    sign = "\u2212" if exponent < 0 else ""
    return f'10<tspan dy="-6" font-size="9">{sign}{abs(exponent)}</tspan>'


def render(name, device, w, l, vds, vsb, bias_names, current, loaded, command, sources):
    curves = [(process, curve(blocks, path, device, w, l, vds, vsb))
              for process, path, _, blocks, _ in loaded]
    supply, temperature = loaded[0][4]
    kit                 = " ".join(loaded[0][2]["kit"][0])

    all_points      = [point for _, points in curves for point in points]
    low, high       = decades(min(x for x, _ in all_points), max(x for x, _ in all_points))
    step, intervals = linear_ticks(max(y for _, y in all_points))
    top_value       = step * intervals

    def px(value):
        return LEFT + (math.log10(value) - low) / (high - low) * (RIGHT - LEFT)

    def py(value):
        return BOTTOM - value / top_value * (BOTTOM - TOP)

    temperature_text = temperature.replace("-", "\u2212")
    title = (f"{kit} {device}, W = {w:g} \u00b5m, L = {l:g} \u00b5m, "
             f"{bias_names[0]} = {vds:g} V, {bias_names[1]} = {vsb:g} V, "
             f"supply {supply} V, {temperature_text} \u00b0C")

    out = ['<?xml version="1.0" encoding="UTF-8"?>',
           "<!-- " + comment_text(f"{name} generated by {SCRIPT} from {', '.join(sources)}. "
                                  f"Regenerate with: {command}") + " -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
           f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="{FONT}">',
           f"<title>{escape(title)}</title>",
           f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="#ffffff"/>']

    # grid
    out.append(f'<g stroke="{GRID}" stroke-width="1">')
    for exponent in range(low + 1, high):
        x = px(10.0 ** exponent)
        out.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{BOTTOM}"/>')
    for tick in range(1, intervals):
        y = py(tick * step)
        out.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{RIGHT}" y2="{y:.1f}"/>')
    out.append("</g>")

    # ticks
    out.append('<g stroke="#000000" stroke-width="1">')
    for exponent in range(low, high + 1):
        x = px(10.0 ** exponent)
        out.append(f'<line x1="{x:.1f}" y1="{BOTTOM}" x2="{x:.1f}" y2="{BOTTOM + 6}"/>')
        if exponent < high:
            for multiple in range(2, 10):
                x = px(multiple * 10.0 ** exponent)
                out.append(f'<line x1="{x:.1f}" y1="{BOTTOM}" x2="{x:.1f}" y2="{BOTTOM + 3}"/>')
    for tick in range(intervals + 1):
        y = py(tick * step)
        out.append(f'<line x1="{LEFT - 6}" y1="{y:.1f}" x2="{LEFT}" y2="{y:.1f}"/>')
    out.append("</g>")

    # tick labels
    out.append('<g fill="#000000">')
    for exponent in range(low, high + 1):
        out.append(text_element(px(10.0 ** exponent), BOTTOM + 22, power_label(exponent), 11))
    for tick in range(intervals + 1):
        out.append(text_element(LEFT - 10, py(tick * step) + 4, f"{tick * step:g}", 11, "end"))
    out.append("</g>")

    # curves
    for (process, colour, dash), (_, points) in zip(PROCESSES, curves):
        dash_attribute = f' stroke-dasharray="{dash}"' if dash else ""
        coordinates    = " ".join(f"{px(x):.2f},{py(y):.2f}" for x, y in points)
        out.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.8"'
                   f'{dash_attribute} points="{coordinates}"/>')

    # frame and axis titles
    out.append(f'<rect x="{LEFT}" y="{TOP}" width="{RIGHT - LEFT}" height="{BOTTOM - TOP}" '
               f'fill="none" stroke="#000000" stroke-width="1"/>')
    out.append(text_element(WIDTH / 2, 30, escape(title), 14, extra=' font-weight="bold"'))
    out.append(text_element((LEFT + RIGHT) / 2, BOTTOM + 52, f"{escape(current)} (A/\u00b5m)", 13))
    middle = (TOP + BOTTOM) / 2
    out.append(text_element(26, middle, "gm/ID (1/V)", 13,
                            extra=f' transform="rotate(-90 26 {middle:.1f})"'))

    # legend
    legend_x, legend_y = RIGHT - 112, TOP + 12
    out.append(f'<rect x="{legend_x}" y="{legend_y}" width="100" height="{12 + 20 * len(PROCESSES)}" '
               f'fill="#ffffff" stroke="#808080" stroke-width="1"/>')
    for row, (process, colour, dash) in enumerate(PROCESSES):
        y              = legend_y + 18 + 20 * row
        dash_attribute = f' stroke-dasharray="{dash}"' if dash else ""
        out.append(f'<line x1="{legend_x + 10}" y1="{y}" x2="{legend_x + 50}" y2="{y}" '
                   f'stroke="{colour}" stroke-width="1.8"{dash_attribute}/>')
        out.append(text_element(legend_x + 60, y + 4, process, 12, "start"))

    out.append("</svg>")
    ranges = {process: (min(x for x, _ in points), max(x for x, _ in points),
                        min(y for _, y in points), max(y for _, y in points))
              for process, points in curves}
    return "\n".join(out) + "\n", ranges


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_all(out_folder, documents):
    if not os.path.isdir(out_folder):
        raise PlotFailed(f"{out_folder}: output folder not found")
    for name, text in documents:
        path      = os.path.join(out_folder, name)
        temporary = os.path.join(out_folder, f".{name}.partial")
        try:
            with open(temporary, "w", encoding="utf-8") as handle:
                handle.write(text)
            os.replace(temporary, path)
        except OSError as error:
            if os.path.exists(temporary):
                os.remove(temporary)
            raise PlotFailed(f"{path}: cannot write ({error.strerror})")


def main(arguments):
    if len(arguments) > 2:
        raise PlotFailed(f"usage: python3 {SCRIPT} [TABLES_FOLDER] [OUT_FOLDER]")
    tables     = arguments[0] if len(arguments) > 0 else DEFAULT_TABLES
    out_folder = arguments[1] if len(arguments) > 1 else DEFAULT_OUT
    command    = f"python3 {SCRIPT} {tables} {out_folder}"

    loaded  = load(tables)
    sources = [path for _, path, _, _, _ in loaded]

    # every plot is built before any file is written
    documents = []
    for name, device, w, l, vds, vsb, bias_names, current in PLOTS:
        text, ranges = render(name, device, w, l, vds, vsb, bias_names, current,
                              loaded, command, sources)
        documents.append((name, text))
        for process, (x_low, x_high, y_low, y_high) in ranges.items():
            print(f"{name} {process}: id_w {x_low:.4g} .. {x_high:.4g} A/um, "
                  f"gm_id {y_low:.4g} .. {y_high:.4g} 1/V")

    write_all(out_folder, documents)
    for name, _ in documents:
        print(f"wrote {os.path.join(out_folder, name)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotFailed as error:
        print(f"gmid_plot.py: error: {error}", file=sys.stderr)
        sys.exit(1)
