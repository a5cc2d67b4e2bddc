import re
from pathlib import Path

import klayout.db as db

from sbd.draw import LAYERS

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
ROUTING = {"Metal1": "Metal1", "Metal2": "Metal2"}


class LefError(ValueError):
    pass


def read_ports(cdl_path, cell):
    """Port order and directions from the .SUBCKT and *.PININFO lines of a CDL file."""
    text = Path(cdl_path).read_text()
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise LefError(f"{cdl_path}: no .SUBCKT {cell}")
    ports = match.group(1).split()
    info = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*\n\*\.PININFO\s+(.*)$", text, re.M | re.I)
    if not info:
        raise LefError(f"{cdl_path}: no *.PININFO line after .SUBCKT {cell}")
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl_path}: pin {item} has no direction I, O or B")
        directions[name] = DIRECTIONS[kind]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{cdl_path}: no *.PININFO direction for {missing}")
    return ports, directions


def abstract(gds_path, cdl_path, cell=None):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise LefError(f"{gds_path}: no cell {cell}")
    name = top.name
    ports, directions = read_ports(cdl_path, name)
    dbu = layout.dbu

    def region(key):
        index = layout.find_layer(*LAYERS[key])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{gds_path}: no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{gds_path}: prBoundary does not start at the origin")

    # PINS
    pins = {}
    for metal in ROUTING:
        text_index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if text_index is None:
            continue
        metal_region = region(metal)
        pin_region = region(f"{metal}.pin")
        for shape in top.shapes(text_index).each():
            if not shape.is_text():
                continue
            label = shape.text
            point = db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)
            if pin_region.interacting(db.Region(point)).is_empty():
                continue
            touched = metal_region.interacting(db.Region(point))
            if touched.is_empty():
                raise LefError(f"{gds_path}: label {label.string} is on no {metal}")
            pins.setdefault(label.string, {}).setdefault(metal, db.Region())
            pins[label.string][metal] += touched
    for port in ports:
        if port not in pins:
            raise LefError(f"{gds_path}: port {port} has no labelled pin shape")
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise LefError(f"{gds_path}: pin labels {extra} are not ports of the CDL")

    # OBSTRUCTIONS
    obstructions = _obstructions({metal: region(metal) for metal in ROUTING}, pins)
    via = region("Via1")
    if not via.is_empty():
        obstructions["Via1"] = via

    # TEXT
    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(boundary.width(), dbu)} BY {_um(boundary.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, shapes in pins[port].items():
            lines.append(f"      LAYER {ROUTING[metal]} ;")
            lines += _rects(shapes, dbu, "        ")
        lines.append("    END")
        lines.append(f"  END {port}")
    if obstructions:
        lines.append("  OBS")
        for layer, shapes in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += _rects(shapes, dbu, "      ")
        lines.append("  END")
    lines.append(f"END {name}")
    text = "\n".join(lines) + "\n"

    # OBS CLEAR OF PINS
    clashes = overlaps(text)
    if clashes:
        shown = ", ".join(f"{pin} {layer} {pin_box} under {obs_box}" for _, pin, layer, pin_box, obs_box in clashes)
        raise LefError(f"{gds_path}: OBS overlaps pin metal: {shown}")
    return text


def _obstructions(metals, pins):
    """Metal of each routing layer that belongs to no pin."""
    obstructions = {}
    for metal, rest in metals.items():
        for shapes in pins.values():
            if metal in shapes:
                rest -= shapes[metal]
        if not rest.is_empty():
            obstructions[metal] = rest
    return obstructions


def write(gds_path, cdl_path, lef_path, cell=None):
    body = abstract(gds_path, cdl_path, cell)
    header = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    Path(lef_path).write_text(header + body + "\nEND LIBRARY\n")


def _rects(region, dbu, indent):
    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.num_points() != 4 or db.Polygon(box) != db.Polygon(part):
                raise ValueError("a non-rectangular piece in a Manhattan shape")
            boxes.append(box)
    boxes.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return [f"{indent}RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;" for b in boxes]


def _um(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


# VIA LANDINGS
def read_macros(text):
    """Size, pin and obstruction rectangles by layer in um, and the use and direction of each pin, of each macro."""
    macros = {}
    macro = pin = None
    layer = None
    in_obs = False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro = {"size": None, "pins": {}, "obs": {}, "uses": {}, "directions": {}}
            macros[words[1]] = macro
        elif macro is None:
            continue
        elif key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = words[1]
            macro["pins"][pin] = {}
        elif key == "USE" and pin is not None:
            macro["uses"][pin] = words[1]
        elif key == "DIRECTION" and pin is not None:
            macro["directions"][pin] = words[1]
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            try:
                box = tuple(float(value) for value in words[1:5])
            except (ValueError, IndexError):
                raise LefError(f"line {number}: garbled RECT '{raw.strip()}'") from None
            if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
                raise LefError(f"line {number}: garbled RECT '{raw.strip()}'")
            target = macro["obs"] if in_obs else macro["pins"].get(pin)
            if target is None or layer is None:
                raise LefError(f"line {number}: RECT outside a PIN or OBS layer")
            target.setdefault(layer, []).append(box)
        elif key == "END" and len(words) > 1 and words[1] == pin:
            pin, layer = None, None
        elif key == "END" and in_obs and len(words) == 1:
            in_obs, layer = False, None
    for name, found in macros.items():
        if found["size"] is None:
            raise LefError(f"macro {name} has no SIZE")
    return macros


def overlaps(text):
    """Pin and OBS rectangles of one layer that share area, as (macro, pin, layer, pin box, OBS box)."""
    found = []
    for name, macro in read_macros(text).items():
        for pin, layers in macro["pins"].items():
            for layer, boxes in layers.items():
                for pin_box in boxes:
                    for obs_box in macro["obs"].get(layer, []):
                        if _share_area(pin_box, obs_box):
                            found.append((name, pin, layer, pin_box, obs_box))
    return found


def _share_area(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def landings(text, rules):
    """Track points where a via lands on each signal pin, clear of the cell's obstructions and other pins."""
    def region(boxes):
        result = db.Region()
        for x0, y0, x1, y1 in boxes:
            result.insert(db.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)))
        return result.merged()

    via = rules.via1_size
    lower = {
        "Metal1": (rules.via1_metal1_enclosure, rules.via1_metal1_endcap),
        "Metal2": (rules.metal2_via_enclosure, rules.metal2_via_endcap),
    }
    counts = {}
    for name, macro in read_macros(text).items():
        width, height = macro["size"]
        counts[name] = {}
        for pin, layers in macro["pins"].items():
            if macro["uses"].get(pin, "SIGNAL") != "SIGNAL":
                continue

            # other pins' shapes block a landing as much as the obstructions do
            blocking = {}
            for other, shapes in [("OBS", macro["obs"])] + list(macro["pins"].items()):
                if other != pin:
                    for layer, boxes in shapes.items():
                        blocking.setdefault(layer, []).extend(boxes)
            obstruction = {layer: region(boxes) for layer, boxes in blocking.items()}
            points = set()
            for layer, boxes in layers.items():
                if layer not in lower:
                    continue
                metal = region(boxes)
                side, end = lower[layer]
                for column in range(int(width / rules.track_pitch_x) + 1):
                    for row in range(int(rules.row_height / rules.track_pitch_y) + 1):
                        x, y = column * rules.track_pitch_x, row * rules.track_pitch_y
                        if _lands(metal, obstruction, layer, x, y, via, side, end, rules):
                            points.add((round(x, 3), round(y, 3)))
            counts[name][pin] = len(points)
    return counts


def _lands(metal, obstruction, layer, x, y, via, side, end, rules):
    pads = [(via + 2 * side, via + 2 * end), (via + 2 * end, via + 2 * side)]
    if not any((_centred(x, y, w, h) - metal).is_empty() for w, h in pads):
        return False
    if layer != "Metal1":
        return True
    cut = _centred(x, y, via, via)
    if not cut.sized(_nm(rules.via1_space)).interacting(obstruction.get("Via1", db.Region())).is_empty():
        return False
    side, end = rules.metal2_via_enclosure, rules.metal2_via_endcap
    for w, h in ((via + 2 * side, via + 2 * end), (via + 2 * end, via + 2 * side)):
        keep_out = _centred(x, y, w, h).sized(_nm(rules.metal2_space))
        if (keep_out & obstruction.get("Metal2", db.Region())).is_empty():
            return True
    return False


def _centred(x, y, width, height):
    return db.Region(db.Box(_nm(x - width / 2), _nm(y - height / 2), _nm(x + width / 2), _nm(y + height / 2)))


def _nm(value):
    return int(round(value * 1000))
