import math

import klayout.db as db

from sbd import rules as rule_table

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001


class Cell:
    """One row cell drawn on the kit's CoreSite template."""

    def __init__(self, name, rules=None):
        self.rules = rules or rule_table.load()
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.width = None

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layer[layer]).insert(db.Box(_dbu(x0), _dbu(y0), _dbu(x1), _dbu(y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, layer, string, x, y):
        self.top.shapes(self.layer[layer]).insert(db.Text(string, db.Trans(_dbu(x), _dbu(y))))

    def pin(self, net, x0, y0, x1, y1, metal="Metal1"):
        self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.text(f"{metal}.text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    # FRAME
    def frame(self, sites):
        r = self.rules
        width = sites * r.site_width
        height = r.row_height
        self.width = width
        self.box("prBoundary", 0, 0, width, height)

        # rails and their pins
        half = r.rail_width / 2
        self.pin("VSS", 0, -half, width, half)
        self.pin("VDD", 0, height - half, width, height + half)

        # taps, p+ under VSS and n+ under VDD
        tap = r.tap_height / 2
        self.box("Activ", 0, -tap, width, tap)
        self.box("Activ", 0, height - tap, width, height + tap)
        for site in range(sites):
            x = (site + 0.5) * r.site_width
            self.centred("Cont", x, 0, r.contact_size, r.contact_size)
            self.centred("Cont", x, height, r.contact_size, r.contact_size)

        # wells and implant
        self.box("NWell", -r.nwell_overhang, r.nwell_bottom, width + r.nwell_overhang, r.nwell_top)
        self.box("pSD", -r.psd_overhang, -r.psd_tap_half, width + r.psd_overhang, r.psd_tap_half)
        self.box("pSD", -r.psd_overhang, r.psd_bottom, width + r.psd_overhang, r.psd_top)

    def write(self, path):
        self.layout.write(str(path))


class Column:
    def __init__(self, kind, nmos=None, pmos=None, net=None, widths=(0.0, 0.0)):
        self.kind = kind
        self.nmos = nmos
        self.pmos = pmos
        self.net = net
        self.widths = widths
        self.x = None


class Row:
    """Gate and diffusion columns of the NMOS and PMOS rows, wired on three tracks."""

    def __init__(self, cell):
        self.cell = cell
        r = cell.rules
        self.rules = r
        self.columns = []

        # device rows
        self.nmos_bottom = r.snap_up(max(
            r.tap_height / 2 + r.activ_space,
            r.psd_tap_half + r.psd_to_ngate,
            r.tap_height / 2 + r.gate_to_activ + r.gate_endcap,
        ))
        self.pmos_top = r.snap(min(
            r.row_height - r.tap_height / 2 - r.gate_to_activ - r.gate_endcap,
            r.psd_top - r.psd_enclosure_pgate,
        ))

        # wiring tracks on the routing grid, clear of both rows
        self.via_pad = r.via1_size + 2 * r.via1_metal1_enclosure
        clearance = max(
            r.poly_contact_to_activ + r.contact_size / 2,
            r.metal1_contact_endcap - r.contact_activ_enclosure + r.metal1_space + self.via_pad / 2,
        )
        lowest = self.nmos_bottom + r.nmos_max_width + clearance
        highest = self.pmos_top - r.pmos_max_width - clearance
        pitch = r.track_pitch_y
        first = math.ceil(round(lowest / pitch, 6))
        last = math.floor(round(highest / pitch, 6))
        if last - first < 2:
            raise ValueError("fewer than three wiring tracks between the device rows")
        self.tracks = {"L": first * pitch, "M": (first + 1) * pitch, "H": last * pitch}

        # column pitches
        self.diff_to_gate = r.snap_up(max(
            r.gate_length / 2 + r.contact_to_gate + r.contact_size / 2,
            self.via_pad / 2 + r.metal1_space + r.metal1_width / 2,
        ))
        self.diff_to_diff = r.snap_up(max(
            r.contact_size + 2 * r.contact_activ_enclosure + r.activ_space,
            self.via_pad + r.metal1_space,
        ))
        self.edge = r.snap_up(max(
            r.contact_size / 2 + r.contact_activ_enclosure + r.activ_space / 2,
            r.contact_size / 2 + r.contact_activ_enclosure + r.psd_enclosure_pactiv - r.psd_overhang,
            self.via_pad / 2 + r.metal1_space / 2,
        ))

    # COLUMNS
    def diff(self, nmos, pmos):
        column = Column("diff", nmos=nmos, pmos=pmos)
        self.columns.append(column)
        return column

    def gate(self, net, nmos_width, pmos_width):
        for width, limit, side in ((nmos_width, self.rules.nmos_max_width, "NMOS"),
                                   (pmos_width, self.rules.pmos_max_width, "PMOS")):
            if width > limit + 1e-9:
                raise ValueError(f"{net}: {side} width {width} is over the row limit {limit}")
        column = Column("gate", net=net, widths=(nmos_width, pmos_width))
        self.columns.append(column)
        return column

    def gap(self):
        self.columns.append(Column("gap"))

    def place(self, start=None, align=()):
        """Give every column its x. Columns in align are pushed right onto the vertical track grid."""
        x = self.edge if start is None else start
        previous = None
        for column in self.columns:
            if column.kind == "gap":
                previous = column
                continue
            if previous is not None:
                if previous.kind == "gap":
                    x += self.diff_to_diff
                else:
                    x += self.diff_to_gate
            if column in align:
                pitch = self.rules.track_pitch_x
                x = math.ceil(round(x / pitch, 6)) * pitch
            column.x = round(x, 4)
            previous = column
        last = [c for c in self.columns if c.kind != "gap"][-1]
        return last.x + self.edge

    def draw_devices(self):
        cell, r = self.cell, self.rules
        placed = [c for c in self.columns]
        overhang = r.contact_size / 2 + r.contact_activ_enclosure

        for index, column in enumerate(placed):
            if column.kind != "gate":
                continue
            left, right = placed[index - 1], placed[index + 1]
            if left.kind != "diff" or right.kind != "diff":
                raise ValueError(f"gate {column.net} needs a diffusion column on each side")
            nmos_width, pmos_width = column.widths
            if nmos_width:
                cell.box("Activ", left.x - overhang, self.nmos_bottom, right.x + overhang, self.nmos_bottom + nmos_width)
            if pmos_width:
                cell.box("Activ", left.x - overhang, self.pmos_top - pmos_width, right.x + overhang, self.pmos_top)
            cell.box("GatPoly", column.x - r.gate_length / 2, self.nmos_bottom - r.gate_endcap,
                     column.x + r.gate_length / 2, self.pmos_top + r.gate_endcap)

        for index, column in enumerate(placed):
            if column.kind != "diff":
                continue
            neighbours = [c for c in placed[max(index - 1, 0):index + 2] if c.kind == "gate"]
            if not neighbours:
                raise ValueError("a diffusion column with no gate beside it")
            column.nmos_strap = self._contacts(column, column.nmos, _narrowest(neighbours, 0), "nmos")
            column.pmos_strap = self._contacts(column, column.pmos, _narrowest(neighbours, 1), "pmos")

    def _contacts(self, column, net, width, side):
        if net is None:
            return None
        if not width:
            raise ValueError(f"contacts for {net} on a {side} column with no device beside it")
        r = self.rules
        pitch = r.contact_size + r.contact_space
        count = max(1, int((width - 2 * r.contact_activ_enclosure + r.contact_space) / pitch + 1e-9))
        span = count * r.contact_size + (count - 1) * r.contact_space
        if side == "nmos":
            bottom = self.nmos_bottom + (width - span) / 2
        else:
            bottom = self.pmos_top - width + (width - span) / 2
        bottom = r.snap(bottom)
        for k in range(count):
            y = bottom + k * pitch
            self.cell.box("Cont", column.x - r.contact_size / 2, y, column.x + r.contact_size / 2, y + r.contact_size)
        strap = (bottom - r.metal1_contact_endcap, bottom + span + r.metal1_contact_endcap)
        self.cell.box("Metal1", column.x - r.metal1_width / 2, strap[0], column.x + r.metal1_width / 2, strap[1])
        return strap

    # WIRING
    def y(self, track):
        return self.tracks[track] if isinstance(track, str) else track

    def strap(self, column, side, to):
        """Run a diffusion column's Metal1 from its contacts to a track or to its rail."""
        r = self.rules
        half = r.metal1_width / 2
        if side == "nmos":
            low, high = column.nmos_strap
            target = 0.0 if to == "rail" else self.y(to) + half
        else:
            low, high = column.pmos_strap
            target = r.row_height if to == "rail" else self.y(to) - half
        self.cell.box("Metal1", column.x - half, min(low, target), column.x + half, max(high, target))

    def vertical(self, column, low, high, width=None):
        """Metal1 along a column. A track name reaches over the track's wire, a number is an exact end."""
        half = (width or self.rules.metal1_width) / 2
        wire = self.rules.metal1_width / 2
        bottom = self.tracks[low] - wire if isinstance(low, str) else low
        top = self.tracks[high] + wire if isinstance(high, str) else high
        self.cell.box("Metal1", column.x - half, bottom, column.x + half, top)

    def wire(self, track, first, last):
        """Metal1 along a track between two columns."""
        r = self.rules
        y = self.y(track)
        x0, x1 = sorted((first.x, last.x))
        self.cell.box("Metal1", x0 - r.metal1_width / 2, y - r.metal1_width / 2,
                      x1 + r.metal1_width / 2, y + r.metal1_width / 2)

    def poly_contact(self, column, track, at=None):
        """Contact on a gate at a track. With at, the contact sits over another column and poly runs to it."""
        r = self.rules
        y = self.y(track)
        x = column.x if at is None else at.x
        pad = r.contact_size + 2 * r.contact_poly_enclosure
        self.cell.centred("GatPoly", x, y, pad, pad)
        if at is not None:
            self.cell.box("GatPoly", min(x, column.x) - r.gate_length / 2, y - r.gate_length / 2,
                          max(x, column.x) + r.gate_length / 2, y + r.gate_length / 2)
        self.cell.centred("Cont", x, y, r.contact_size, r.contact_size)
        self.cell.centred("Metal1", x, y, r.metal1_width, r.contact_size + 2 * r.metal1_contact_endcap)

    def poly_bridge(self, first, last, track):
        """Poly between two gates, under whatever Metal1 crosses there."""
        r = self.rules
        y = self.y(track)
        self.cell.box("GatPoly", first.x - r.gate_length / 2, y - r.gate_length / 2,
                      last.x + r.gate_length / 2, y + r.gate_length / 2)

    def via(self, column, track):
        r = self.rules
        y = self.y(track)
        self.cell.centred("Via1", column.x, y, r.via1_size, r.via1_size)
        self.cell.centred("Metal1", column.x, y, self.via_pad, r.via1_size + 2 * r.via1_metal1_endcap)

    def landing(self, column, track, toward):
        """Via pad stretched toward 'up' or 'down' until it alone meets the Metal1 area rule."""
        r = self.rules
        y = self.y(track)
        end = r.via1_size / 2 + r.via1_metal1_endcap
        length = r.snap_up(max(2 * end, r.metal1_area / self.via_pad))
        low = y - end if toward == "up" else y + end - length
        self.cell.box("Metal1", column.x - self.via_pad / 2, low, column.x + self.via_pad / 2, low + length)

    def metal2(self, track, first, last, pin=None):
        """Metal2 along a track between two columns; with pin, it is also a pin shape of that net."""
        r = self.rules
        y = self.y(track)
        x0, x1 = sorted((first.x, last.x))
        end = r.via1_size / 2 + r.metal2_via_endcap
        box = (x0 - end, y - r.metal2_width / 2, x1 + end, y + r.metal2_width / 2)
        if pin:
            self.cell.pin(pin, *box, metal="Metal2")
        else:
            self.cell.box("Metal2", *box)

    def pin_bar(self, net, column, low, high):
        """A pin on a column, wide enough for a via landing at each track it spans."""
        r = self.rules
        half = self.via_pad / 2
        extra = r.via1_size / 2 + r.via1_metal1_endcap
        self.cell.pin(net, column.x - half, self.y(low) - extra, column.x + half, self.y(high) + extra)


def _narrowest(gates, side):
    widths = [gate.widths[side] for gate in gates if gate.widths[side]]
    return min(widths) if widths else 0.0


def _dbu(value):
    return int(round(value / DBU))
