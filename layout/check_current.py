# ---------------------------------------------------------------------------
# check_current.py  DC current density of the current-carrying nets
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

FIELDS = {
    "net":    "net NAME SHARE LAYER X Y",
    "region": "region NAME NET SHARE LAYERS AXIS X0 Y0 X1 Y1",
    "cuts":   "cuts NAME NET SHARE LAYER - X0 Y0 X1 Y1",
    "idle":   "idle NAME NET 0 LAYERS - X0 Y0 X1 Y1",
}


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
# Returns {layer: {"type", "density", "sheet"}} of every LAYER block, in the
# LEF's own order, which runs up the stack.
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


# The conductor stack: every CUT and ROUTING layer from the first one up,
# in the LEF's order.
def layer_stack(lef):
    stack = []
    for name, layer in lef.items():
        if layer["type"] in ("CUT", "ROUTING"):
            stack.append(name)
        elif stack:
            break
    if len(stack) < 2:
        raise CheckError("the LEF has no stack of CUT and ROUTING layers")
    return stack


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
def layer_list(text, where):
    layers = text.split(",")
    if "" in layers or len(set(layers)) != len(layers):
        raise CheckError(f"{where}: layer list {text} is empty or repeats a layer")
    return layers


def share_of(text, where):
    share = number(text, f"{where}: share")
    if share < 0:
        raise CheckError(f"{where}: share {share} is negative")
    return share


# Returns (nets, elements). A net is {"name", "share", "layer", "point"},
# an element {"kind", "name", "net", "share", "layers", "axis", "box"}.
def read_paths(path):
    text = read_text(path, "element list")
    nets = {}
    elements = []
    names = {"net": set(), "element": set()}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        where = f"{path} line {line_number}"
        kind = fields[0]
        if kind not in FIELDS:
            raise CheckError(f"{where}: kind {kind} is not one of {', '.join(FIELDS)}")
        expected = len(FIELDS[kind].split())
        if len(fields) != expected:
            raise CheckError(f"{where}: {len(fields)} fields, expected {FIELDS[kind]}")
        name = fields[1]
        space = names["net" if kind == "net" else "element"]
        if name in space:
            raise CheckError(f"{where}: {name} is listed twice")
        space.add(name)

        if kind == "net":
            nets[name] = {"name": name, "share": share_of(fields[2], where),
                          "layer": fields[3], "where": where,
                          "point": [number(field, f"{where}: coordinate") for field in fields[4:]]}
            continue

        net, share, layers, axis = fields[2:6]
        share = share_of(share, where)
        layers = layer_list(layers, where)
        if kind == "region" and axis not in ("x", "y"):
            raise CheckError(f"{where}: axis {axis} is neither x nor y")
        if kind != "region" and axis != "-":
            raise CheckError(f"{where}: a {kind} line takes - for its axis, not {axis}")
        if kind == "cuts" and len(layers) != 1:
            raise CheckError(f"{where}: a cuts line takes exactly one cut layer")
        if kind == "idle" and share != 0:
            raise CheckError(f"{where}: an idle box carries no current, not a share of {share}")
        x0, y0, x1, y1 = [number(field, f"{where}: coordinate") for field in fields[6:]]
        if x0 >= x1 or y0 >= y1:
            raise CheckError(f"{where}: the box has no area")
        elements.append({"kind": kind, "name": name, "net": net, "share": share,
                         "layers": layers, "axis": axis, "box": (x0, y0, x1, y1),
                         "where": where})

    if not any(element["kind"] != "idle" for element in elements):
        raise CheckError(f"no element in {path}")
    for element in elements:
        if element["net"] not in nets:
            raise CheckError(f"{element['where']}: net {element['net']} has no net line")
    return nets, elements


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# The top cell is flattened in memory, so every net lies in it.
def read_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read GDS {path}: {str(error).splitlines()[0]}")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, expected exactly one (or --top)")
        top = tops[0]
    top.flatten(True)
    return layout, top


# ---------------------------------------------------------------------------
# Limits per layer
# ---------------------------------------------------------------------------
# Returns {"kind", "density", "sheet"} of one LEF layer name.
def layer_rule(name, lef):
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

    sheet = entry["sheet"] if entry is not None else None
    if kind == "ROUTING" and (sheet is None or sheet <= 0):
        raise CheckError(f"{name} has no RESISTANCE RPERSQ in the LEF")
    return {"kind": kind, "density": density, "sheet": sheet}


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------
# Connectivity runs through the metal and cut stack only. Cont joins Metal1
# and nothing below it, so devices and the substrate split nets apart.
class Nets:
    def __init__(self, layout, top, stack, numbers, nets):
        self.dbu = layout.dbu
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in stack:
            if name not in numbers:
                raise CheckError(f"{name} is not in the layer properties")
            index = layout.find_layer(*numbers[name])
            if index is None:
                self.layers[name] = self.extractor.make_layer(name)
            else:
                self.layers[name] = self.extractor.make_layer(index, name)
        for name in stack:
            self.extractor.connect(self.layers[name])
        for lower, upper in zip(stack, stack[1:]):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

        self.nets = {}
        found = {}
        for name, net in nets.items():
            if net["layer"] not in self.layers:
                raise CheckError(f"{net['where']}: {net['layer']} is not a layer of the stack")
            x, y = net["point"]
            probed = self.extractor.probe_net(self.layers[net["layer"]], db.DPoint(x, y))
            if probed is None:
                raise CheckError(f"net {name}: no {net['layer']} at ({x:g}, {y:g})")
            key = (probed.circuit().name, probed.cluster_id)
            if key in found:
                raise CheckError(f"nets {found[key]} and {name} are one net")
            found[key] = name
            self.nets[name] = probed
        self.shapes = {}

    # merged shapes of a net on a layer, in database units
    def metal(self, net, layer):
        key = (net, layer)
        if key not in self.shapes:
            region = self.extractor.shapes_of_net(self.nets[net], self.layers[layer], True)
            self.shapes[key] = region.merged()
        return self.shapes[key]


def dbox(box, dbu):
    x0, y0, x1, y1 = box
    return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))


# ---------------------------------------------------------------------------
# Least width of a region element
# ---------------------------------------------------------------------------
# The metal inside the box is doubled in scale, so that an erosion by a whole
# number of units measures a width to one database unit. A width W (units)
# survives an erosion by h on each side exactly while h < W.
#
# The two ends are the metal's first and last extent along the axis. A block
# as deep as the box is wide is joined to the metal at each end, so that the
# erosion does not eat into the metal from its ends, and the least width is
# the widest erosion that still leaves one piece holding both blocks.
class Erosion:
    def __init__(self, metal, box, axis):
        double = db.ICplxTrans(2.0, 0.0, False, 0, 0)
        metal = metal.transformed(double).merged()
        box = box.transformed(double)
        bounds = metal.bbox()
        if axis == "y":
            low, high = bounds.bottom, bounds.top
            side = (box.left, box.right)
        else:
            low, high = bounds.left, bounds.right
            side = (box.bottom, box.top)
        self.axis = axis
        self.reach = (side[1] - side[0]) // 2
        depth = side[1] - side[0]
        self.ends = [self.box(side, low - depth, low), self.box(side, high, high + depth)]
        self.probes = [db.Region(self.box(side, low - depth // 2, low - depth // 2).enlarged(1, 1)),
                       db.Region(self.box(side, high + depth // 2, high + depth // 2).enlarged(1, 1))]
        self.metal = metal if metal.is_empty() else (metal + db.Region(self.ends)).merged()
        self.empty = metal.is_empty()

    def box(self, side, start, end):
        middle = (side[0] + side[1]) // 2
        if start == end:
            side = (middle, middle)
        if self.axis == "y":
            return db.Box(side[0], start, side[1], end)
        return db.Box(start, side[0], end, side[1])

    def joined(self, erosion):
        eroded = self.metal.sized(-erosion) if erosion else self.metal
        parts = eroded.merged(True, 0)
        return not parts.interacting(self.probes[0]).interacting(self.probes[1]).is_empty()

    # least width in database units, 0 where the two ends are apart
    def width(self):
        if self.empty or not self.joined(0):
            return 0
        low = 0
        high = self.reach
        while high - low > 1:
            middle = (low + high) // 2
            if self.joined(middle):
                low = middle
            else:
                high = middle
        return low + 1


# The layers share the current in proportion to their sheet conductance,
# so the first one to reach its own limit sets the element's capacity.
def region_capacity(element, rules, nets):
    box = dbox(element["box"], nets.dbu)
    widths = {}
    for layer in element["layers"]:
        rule = rules[layer]
        if rule["kind"] != "ROUTING":
            raise CheckError(f"{element['where']}: {layer} is a cut layer in a region")
        metal = nets.metal(element["net"], layer) & db.Region(box)
        if metal.is_empty():
            raise CheckError(f"{element['name']}: no {layer} of net {element['net']} in its box")
        width = Erosion(metal, box, element["axis"]).width() * nets.dbu
        if width <= 0:
            raise CheckError(f"{element['name']}: {layer} does not join its two ends")
        widths[layer] = width

    conductance = {layer: widths[layer] / rules[layer]["sheet"] for layer in widths}
    total = sum(conductance.values())
    capacity = min(rules[layer]["density"] * widths[layer] * total / conductance[layer]
                   for layer in widths)
    return capacity


# Cuts that touch merge into one and count once, which errs on the safe
# side where a cut is drawn twice in the hierarchy.
def cuts_capacity(element, rules, nets):
    layer = element["layers"][0]
    rule = rules[layer]
    if rule["kind"] != "CUT":
        raise CheckError(f"{element['where']}: {layer} is a routing layer in a cuts line")
    box = dbox(element["box"], nets.dbu)
    count = sum(1 for cut in nets.metal(element["net"], layer).each()
                if box.contains(cut.bbox().center()))
    if count == 0:
        raise CheckError(f"{element['name']}: no {layer} cut of net {element['net']} in the box")
    return count * rule["density"]


# ---------------------------------------------------------------------------
# Shapes outside every element
# ---------------------------------------------------------------------------
# Metal of a net that no element or idle box covers is held at the net's
# whole current. Its least width comes from a width check over the whole
# net, keeping the edge pairs with a part outside every box or with
# uncovered metal between them, as in a plate listed only along its rim.
def unlisted_width(metal, covered):
    uncovered = metal - covered
    if uncovered.is_empty():
        return None
    reach = max(metal.bbox().width(), metal.bbox().height()) + 1
    least = None
    for pair in metal.width_check(reach).each():
        outside = db.Edges([pair.first, pair.second]) - covered
        between = db.Region(pair.polygon(0)) & uncovered
        if not outside.is_empty() or not between.is_empty():
            distance = pair.distance()
            least = distance if least is None else min(least, distance)
    if least is None:
        raise CheckError("metal outside every box has no width to measure")
    return least


def unlisted(nets, net_lines, elements, rules, half):
    results = []
    for name, line in net_lines.items():
        current = line["share"] * half
        for layer in nets.layers:
            metal = nets.metal(name, layer)
            if metal.is_empty():
                continue
            boxes = [dbox(element["box"], nets.dbu) for element in elements
                     if element["net"] == name and layer in element["layers"]]
            rule = rules[layer]
            row = {"name": f"{name}.unlisted.{layer}", "kind": "unlisted",
                   "layers": layer, "current": current}

            # each cut on its own
            if rule["kind"] == "CUT":
                count = sum(1 for cut in metal.each()
                            if not any(box.contains(cut.bbox().center()) for box in boxes))
                if count:
                    results.append(dict(row, capacity=rule["density"]))
                continue

            covered = db.Region()
            for box in boxes:
                covered.insert(box)
            covered.merge()
            try:
                least = unlisted_width(metal, covered)
            except CheckError as error:
                raise CheckError(f"net {name}: {layer} {error}")
            if least is None:
                continue
            if least <= 0:
                raise CheckError(f"net {name}: {layer} outside every box has no width")
            results.append(dict(row, capacity=rule["density"] * least * nets.dbu))
    return results


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def check(options):
    lef = read_lef(options.lef)
    stack = layer_stack(lef)
    numbers = read_layer_numbers(options.layers)
    half = read_half_current(options.limits, options.spec)
    net_lines, elements = read_paths(options.paths)
    layout, top = read_layout(options.gds, options.top)

    rules = {}
    for element in elements:
        for layer in element["layers"]:
            if layer not in rules:
                rules[layer] = layer_rule(layer, lef)
            if layer not in stack:
                raise CheckError(f"{element['where']}: {layer} is not a layer of the stack")
    nets = Nets(layout, top, stack, numbers, net_lines)
    for layer in stack:
        if layer not in rules:
            rules[layer] = layer_rule(layer, lef)

    results = []
    for element in elements:
        if element["kind"] == "idle":
            box = db.Region(dbox(element["box"], nets.dbu))
            for layer in element["layers"]:
                if (nets.metal(element["net"], layer) & box).is_empty():
                    raise CheckError(f"{element['name']}: no {layer} of net {element['net']} in its box")
            results.append({"name": element["name"], "kind": "idle",
                            "layers": ",".join(element["layers"]), "current": 0.0,
                            "capacity": None})
            continue
        if element["kind"] == "region":
            capacity = region_capacity(element, rules, nets)
        else:
            capacity = cuts_capacity(element, rules, nets)
        results.append({"name": element["name"], "kind": element["kind"],
                        "layers": ",".join(element["layers"]),
                        "current": element["share"] * half, "capacity": capacity})
    results += unlisted(nets, net_lines, elements, rules, half)

    for result in results:
        if result["capacity"] is not None:
            result["margin"] = 100.0 * (result["capacity"] - result["current"]) / result["capacity"]
            result["over"] = result["current"] > result["capacity"]
    return results


def report(results):
    rows = [("element", "kind", "layers", "current mA", "capacity mA", "margin %", "status")]
    for result in results:
        if result["capacity"] is None:
            rows.append((result["name"], result["kind"], result["layers"],
                         f"{result['current']:.3f}", "-", "-", "idle"))
            continue
        rows.append((result["name"], result["kind"], result["layers"],
                     f"{result['current']:.3f}", f"{result['capacity']:.3f}",
                     f"{result['margin']:.1f}", "OVER" if result["over"] else "ok"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        cells = [row[column].ljust(widths[column]) if column < 3 else row[column].rjust(widths[column])
                 for column in range(6)]
        print("  ".join(cells + [row[6]]))

    measured = [result for result in results if result["capacity"] is not None]
    worst = measured[0]
    for result in measured[1:]:
        if result["margin"] < worst["margin"]:
            worst = result
    print(f"worst: {worst['name']}, margin {worst['margin']:.1f} %")

    idle = len(results) - len(measured)
    over = sum(1 for result in measured if result["over"])
    if over:
        print(f"check_current: {over} of {len(measured)} elements over their limit")
        return 1
    print(f"check_current: {len(measured)} elements and {idle} idle boxes, "
          f"worst {worst['name']}, margin {worst['margin']:.1f} %")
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
