# ---------------------------------------------------------------------------
# check_current.py  DC current density of listed layout elements
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from xml.etree import ElementTree

import klayout.db as db

# The kit's LEF gives no DCCURRENTDENSITY for Cont, so its figure in mA per
# contact comes from SG13G2 Process Specification, Section 2.15. A figure
# in the LEF wins over this table.
SPECIFICATION_CUT_LIMITS = {
    "Cont": 0.3,
}

# The process specification allows 0.36 mA on Metal1 up to 0.36 um and
# 0.6 mA on Metal2-5 up to 0.3 um. Width times the LEF figure is lower for
# such narrow lines, so it is used at every width and stays on the safe side.


class CheckError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{what} is not a number: {text}")
    if not math.isfinite(value):
        raise CheckError(f"{what} is not a finite number: {text}")
    return value


def read_text(path, what):
    try:
        with open(path, "r", encoding="utf-8") as channel:
            return channel.read()
    except OSError as error:
        raise CheckError(f"cannot read {what} {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise CheckError(f"{what} {path} is not text")


# ---------------------------------------------------------------------------
# Technology LEF
# ---------------------------------------------------------------------------
# Returns {layer: {"type", "density", "sheet"}} of every LAYER block.
def read_lef(path):
    text = read_text(path, "LEF")
    tokens = []
    for line in text.splitlines():
        for token in re.findall(r'"[^"]*"|#.*|\S+', line):
            if not token.startswith("#"):
                tokens.append(token)

    layers = {}
    finished = False
    index = 0
    count = len(tokens)
    while index < count:
        token = tokens[index]

        # Property definitions also start with LAYER but hold no layer.
        if token == "PROPERTYDEFINITIONS":
            while index < count and tokens[index:index + 2] != ["END", "PROPERTYDEFINITIONS"]:
                index += 1
            index += 2
            continue

        if token == "END" and index + 1 < count and tokens[index + 1] == "LIBRARY":
            finished = True
            break

        # A layer definition, unlike a layer reference, has no semicolon
        # after its name.
        if token == "LAYER" and index + 2 < count and tokens[index + 2] != ";":
            name = tokens[index + 1]
            layer, index = read_layer(tokens, index + 2, name)
            layers[name] = layer
            continue
        index += 1

    if not finished:
        raise CheckError(f"LEF {path} ends before END LIBRARY")
    if not any(layer["density"] is not None for layer in layers.values()):
        raise CheckError(f"no DCCURRENTDENSITY in LEF {path}")
    return layers


def read_layer(tokens, index, name):
    layer = {"type": None, "density": None, "sheet": None}
    count = len(tokens)
    while index < count:
        if tokens[index] == "END":
            if index + 1 >= count or tokens[index + 1] != name:
                raise CheckError(f"LEF layer {name} is not closed by END {name}")
            return layer, index + 2

        statement = []
        while index < count and tokens[index] != ";":
            statement.append(tokens[index])
            index += 1
        index += 1

        # type, sheet resistance, limit
        if statement[:1] == ["TYPE"] and len(statement) == 2:
            layer["type"] = statement[1]
        elif statement[:2] == ["RESISTANCE", "RPERSQ"] and len(statement) == 3:
            layer["sheet"] = number(statement[2], f"RESISTANCE RPERSQ of {name}")
        elif statement[:1] == ["DCCURRENTDENSITY"]:
            if statement[:2] != ["DCCURRENTDENSITY", "AVERAGE"] or len(statement) != 3:
                raise CheckError(f"DCCURRENTDENSITY of {name} is not a single AVERAGE figure")
            layer["density"] = number(statement[2], f"DCCURRENTDENSITY of {name}")
    raise CheckError(f"LEF ends inside LAYER {name}")


# ---------------------------------------------------------------------------
# Layer numbers
# ---------------------------------------------------------------------------
# The kit's layer properties name every drawing layer NAME.drawing with its
# GDS source. Its map file is not used, because it has no Cont line.
def read_layer_numbers(path):
    text = read_text(path, "layer properties")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise CheckError(f"layer properties {path} is not XML: {error}")

    numbers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if not name.endswith(".drawing"):
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match is None:
            raise CheckError(f"layer properties {path}: {name} has source {source!r}")
        numbers.setdefault(name[:-len(".drawing")], (int(match.group(1)), int(match.group(2))))
    if not numbers:
        raise CheckError(f"no drawing layer in layer properties {path}")
    return numbers


# ---------------------------------------------------------------------------
# Limits file
# ---------------------------------------------------------------------------
def read_half_current(path, name):
    try:
        with open(path, "rb") as channel:
            limits = tomllib.load(channel)
    except OSError as error:
        raise CheckError(f"cannot read limits {path}: {error.strerror or error}")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"limits {path} is not TOML: {error}")

    rows = limits.get("spec", [])
    if not isinstance(rows, list):
        raise CheckError(f"spec in {path} is not a list of tables")
    rows = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if not rows:
        raise CheckError(f"no spec {name} in {path}")
    if len(rows) > 1:
        raise CheckError(f"spec {name} appears {len(rows)} times in {path}")
    maximum = rows[0].get("max")
    if isinstance(maximum, bool) or not isinstance(maximum, (int, float)):
        raise CheckError(f"spec {name} in {path} has no numeric max")
    if not math.isfinite(maximum) or maximum < 0:
        raise CheckError(f"spec {name} in {path} has max {maximum}, not a current")

    # supply current split between the two halves
    return maximum / 2.0


# ---------------------------------------------------------------------------
# Element list
# ---------------------------------------------------------------------------
def read_elements(path):
    text = read_text(path, "element list")
    elements = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        where = f"{path} line {line_number}"
        if len(fields) != 8:
            raise CheckError(f"{where}: {len(fields)} fields, expected KIND NAME SHARE LAYERS X0 Y0 X1 Y1")
        kind, name, share, layers = fields[:4]
        if kind not in ("section", "cuts"):
            raise CheckError(f"{where}: kind {kind} is neither section nor cuts")
        share = number(share, f"{where}: share")
        if share < 0:
            raise CheckError(f"{where}: share {share} is negative")
        layers = layers.split(",")
        if "" in layers or len(set(layers)) != len(layers):
            raise CheckError(f"{where}: layer list {fields[3]} is empty or repeats a layer")
        points = [number(field, f"{where}: coordinate") for field in fields[4:]]
        elements.append({"kind": kind, "name": name, "share": share,
                         "layers": layers, "points": points, "where": where})
    if not elements:
        raise CheckError(f"no element in {path}")
    return elements


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
def read_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read GDS {path}: {str(error).splitlines()[0]}")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected exactly one (or --top)")
    return layout, tops[0]


def merged_layer(layout, top, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ---------------------------------------------------------------------------
# Limits per layer
# ---------------------------------------------------------------------------
# Returns {"kind", "density", "sheet", "numbers"} of one LEF layer name.
def layer_rule(name, lef, numbers):
    entry = lef.get(name)
    if entry is not None and entry["density"] is not None:
        density = entry["density"]
    elif name in SPECIFICATION_CUT_LIMITS:
        density = SPECIFICATION_CUT_LIMITS[name]
    else:
        raise CheckError(f"{name} has no current limit in the LEF")
    if density <= 0:
        raise CheckError(f"{name} has a current limit of {density}, not above zero")

    kind = entry["type"] if entry is not None else "CUT"
    if kind not in ("ROUTING", "CUT"):
        raise CheckError(f"{name} is of LEF TYPE {kind}, neither ROUTING nor CUT")

    if name not in numbers:
        raise CheckError(f"{name} is not in the layer properties")

    sheet = entry["sheet"] if entry is not None else None
    if kind == "ROUTING" and (sheet is None or sheet <= 0):
        raise CheckError(f"{name} has no RESISTANCE RPERSQ in the LEF")
    return {"kind": kind, "density": density, "sheet": sheet,
            "numbers": numbers[name]}


# ---------------------------------------------------------------------------
# Capacities
# ---------------------------------------------------------------------------
def section_width(element, layer, region, dbu):
    x0, y0, x1, y1 = element["points"]
    midpoint = ((x0 + x1) / 2.0, (y0 + y1) / 2.0)
    line = db.Edge(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))
    pieces = (db.Edges([line]) & region).merged()

    for piece in pieces.each():
        low = (min(piece.p1.x, piece.p2.x) * dbu, min(piece.p1.y, piece.p2.y) * dbu)
        high = (max(piece.p1.x, piece.p2.x) * dbu, max(piece.p1.y, piece.p2.y) * dbu)
        inside = all(low[axis] - dbu / 4 <= midpoint[axis] <= high[axis] + dbu / 4 for axis in (0, 1))
        if inside and piece.length() > 0:
            return piece.length() * dbu
    raise CheckError(f"{element['name']}: no {layer} under the section")


# The layers share the current in proportion to their sheet conductance,
# so the first one to reach its own limit sets the element's capacity.
def section_capacity(element, rules, layout, top):
    x0, y0, x1, y1 = element["points"]
    if (x0 != x1) == (y0 != y1):
        raise CheckError(f"{element['where']}: a section must be a horizontal or vertical line")

    widths = {}
    for layer in element["layers"]:
        rule = rules[layer]
        if rule["kind"] != "ROUTING":
            raise CheckError(f"{element['where']}: {layer} is a cut layer in a section")
        region = merged_layer(layout, top, rule["numbers"])
        widths[layer] = section_width(element, layer, region, layout.dbu)

    conductance = {layer: widths[layer] / rules[layer]["sheet"] for layer in widths}
    total = sum(conductance.values())
    return min(rules[layer]["density"] * widths[layer] * total / conductance[layer] for layer in widths)


def cuts_capacity(element, rules, layout, top):
    if len(element["layers"]) != 1:
        raise CheckError(f"{element['where']}: a cuts line takes exactly one cut layer")
    layer = element["layers"][0]
    rule = rules[layer]
    if rule["kind"] != "CUT":
        raise CheckError(f"{element['where']}: {layer} is a routing layer in a cuts line")

    # Cuts that touch merge into one and count once, which errs on the safe
    # side where a cut is drawn twice in the hierarchy.
    x0, y0, x1, y1 = element["points"]
    box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    region = merged_layer(layout, top, rule["numbers"])
    count = 0
    for polygon in region.each():
        bounds = polygon.bbox().to_dtype(layout.dbu)
        if box.contains(bounds.center()):
            count += 1
    if count == 0:
        raise CheckError(f"{element['name']}: no {layer} cut in the box")
    return count * rule["density"]


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def check(options):
    lef = read_lef(options.lef)
    numbers = read_layer_numbers(options.layers)
    half = read_half_current(options.limits, options.spec)
    elements = read_elements(options.paths)
    layout, top = read_layout(options.gds, options.top)

    rules = {}
    for element in elements:
        for layer in element["layers"]:
            if layer not in rules:
                rules[layer] = layer_rule(layer, lef, numbers)

    results = []
    for element in elements:
        if element["kind"] == "section":
            capacity = section_capacity(element, rules, layout, top)
        else:
            capacity = cuts_capacity(element, rules, layout, top)
        current = element["share"] * half
        margin = 100.0 * (capacity - current) / capacity
        results.append({"name": element["name"], "kind": element["kind"],
                        "layers": ",".join(element["layers"]), "current": current,
                        "capacity": capacity, "margin": margin, "over": current > capacity})
    return results


def report(results):
    rows = [("element", "kind", "layers", "current mA", "capacity mA", "margin %", "status")]
    for result in results:
        rows.append((result["name"], result["kind"], result["layers"],
                     f"{result['current']:.3f}", f"{result['capacity']:.3f}",
                     f"{result['margin']:.1f}", "OVER" if result["over"] else "ok"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        cells = [row[column].ljust(widths[column]) if column < 3 else row[column].rjust(widths[column])
                 for column in range(6)]
        print("  ".join(cells + [row[6]]))

    worst = results[0]
    for result in results[1:]:
        if result["margin"] < worst["margin"]:
            worst = result
    print(f"worst: {worst['name']}, margin {worst['margin']:.1f} %")

    over = sum(1 for result in results if result["over"])
    if over:
        print(f"check_current: {over} of {len(results)} elements over their limit")
        return 1
    print(f"check_current: {len(results)} elements, worst {worst['name']}, margin {worst['margin']:.1f} %")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="check_current")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--paths", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--layers", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--spec", default="idd_p1db_ma")
    parser.add_argument("--top")
    options = parser.parse_args()

    try:
        results = check(options)
    except CheckError as error:
        print(f"check_current: {error}")
        return 2
    except Exception as error:
        print(f"check_current: stopped by {type(error).__name__}: {error}")
        return 2
    return report(results)


if __name__ == "__main__":
    sys.exit(main())
