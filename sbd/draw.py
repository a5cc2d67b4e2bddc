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

    def check_metal2(self):
        """Metal2 is the router's. Only a pin shape, such as the tunable buffer's VREF, may use it."""
        metal = db.Region(self.top.shapes(self.layer["Metal2"])).merged()
        pins = db.Region(self.top.shapes(self.layer["Metal2.pin"])).merged()
        stray = metal - pins
        if not stray.is_empty():
            box = stray.bbox()
            raise ValueError(f"{self.name}: Metal2 outside a pin at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) "
                             f"to ({box.right * DBU:.3f}, {box.top * DBU:.3f}); cells are wired in Metal1 and poly")


class Column:
    def __init__(self, kind, nmos=None, pmos=None, net=None, widths=(0.0, 0.0), place=("centre", "centre"),
                 counts=(None, None)):
        self.kind = kind
        self.nmos = nmos
        self.pmos = pmos
        self.net = net
        self.widths = widths
        self.place = place
        self.counts = counts
        self.x = None
        self.nmos_strap = None
        self.pmos_strap = None

    @property
    def contacted(self):
        return self.nmos is not None or self.pmos is not None


class Row:
    """Gate and diffusion columns of the NMOS and PMOS rows. Gates of one column are common to both rows."""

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

        # column pitches
        self.overhang = r.contact_size / 2 + r.contact_activ_enclosure
        self.contact_step = r.snap_up(r.gate_length / 2 + r.contact_to_gate + r.contact_size / 2)
        self.shared_step = r.snap_up((r.gate_length + r.gate_space) / 2)
        self.break_step = r.snap_up(2 * self.overhang + r.activ_space)
        self.edge = r.snap_up(max(
            self.overhang + r.activ_space / 2,
            self.overhang + r.psd_enclosure_pactiv - r.psd_overhang,
            r.metal1_width / 2 + r.metal1_space / 2,
        ))

        # pads and pins
        self.poly_pad = r.contact_size + 2 * r.contact_poly_enclosure
        self.contact_pad = r.contact_size + 2 * r.metal1_contact_endcap
        self.pin_width = r.via1_size + 2 * r.via1_metal1_enclosure
        self.pin_end = r.via1_size / 2 + r.via1_metal1_endcap
        # a poly contact moved this far off its gate clears a strap on the diffusion column beside it
        self.clear_offset = r.snap_up(r.metal1_width + r.metal1_space - self.contact_step)
        # and no farther, or its pad comes within Gat.b of the next gate
        self.reach_offset = r.snap(2 * self.contact_step - self.poly_pad / 2 - r.gate_space - r.gate_length / 2)
        # a pin bar this far off its gate clears a strap on the diffusion column beside it
        self.pin_offset = r.snap_up(r.metal1_width / 2 + r.metal1_space + self.pin_width / 2 - self.contact_step)

    def track(self, index):
        """Height of a horizontal routing track, counted from the bottom edge."""
        return index * self.rules.track_pitch_y

    # COLUMNS
    def diff(self, nmos, pmos, nmos_place="centre", pmos_place="centre", nmos_contacts=None, pmos_contacts=None):
        """A diffusion column. A side whose net is None is left without contacts, as inside a series stack."""
        for place in (nmos_place, pmos_place):
            if place not in ("low", "centre", "high"):
                raise ValueError(f"contact place '{place}' is not low, centre or high")
        column = Column("diff", nmos=nmos, pmos=pmos, place=(nmos_place, pmos_place),
                        counts=(nmos_contacts, pmos_contacts))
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
        """A break in both diffusions."""
        self.columns.append(Column("gap"))

    def space(self, width=0.0):
        """A place where place() may widen the row to bring a later column onto the track grid.

        width widens the row there in any case, to make room for a wire between two columns.
        """
        if width < 0:
            raise ValueError(f"a space of {width} um")
        self.columns.append(Column("space", widths=(width, 0.0)))

    def _step(self, previous, column, broken):
        if broken:
            if previous.kind != "diff" or column.kind != "diff":
                raise ValueError("a diffusion break needs a diffusion column on each side")
            return self.break_step
        if previous.kind == column.kind:
            raise ValueError(f"two {column.kind} columns side by side")
        diffusion = previous if previous.kind == "diff" else column
        return self.contact_step if diffusion.contacted else self.shared_step

    def place(self, align=None):
        """Give every column its x and return the right edge of the last one.

        align maps a column to an offset: the column is moved right until its x plus the offset lies on
        the vertical track grid. The move is taken up by the nearest space() or gap() before it, or by
        the left edge, so that a diffusion is never stretched where no room was asked for.
        """
        align = align or {}
        pitch = self.rules.track_pitch_x
        extra = {}
        while True:
            moved = False
            x = self.edge + extra.get(None, 0.0)
            previous, broken, flexible = None, False, None
            for column in self.columns:
                if column.kind in ("gap", "space"):
                    if column.kind == "gap":
                        broken = True
                    flexible = column
                    x += extra.get(column, 0.0) + column.widths[0]
                    continue
                if previous is not None:
                    x += self._step(previous, column, broken)
                column.x = round(x, 4)
                if column in align:
                    target = math.ceil(round((x + align[column]) / pitch, 6)) * pitch - align[column]
                    if target - x > 1e-6:
                        extra[flexible] = round(extra.get(flexible, 0.0) + target - x, 4)
                        moved = True
                        break
                previous, broken = column, False
            if not moved:
                break
        if previous is None:
            raise ValueError("a row with no columns")
        if previous.kind != "diff" or self.columns[0].kind != "diff":
            raise ValueError("a row must start and end with a diffusion column")
        return previous.x + self.edge

    def sites(self, right):
        return int(math.ceil(round(right / self.rules.site_width, 6)))

    # DEVICES
    def placed(self):
        return [column for column in self.columns if column.kind in ("diff", "gate")]

    def draw_devices(self):
        cell, r = self.cell, self.rules
        placed = self.placed()
        gates = [c for c in placed if c.kind == "gate"]
        reach = [max([gate.widths[side] for gate in gates] + [0.0]) for side in (0, 1)]

        for index, column in enumerate(placed):
            if column.kind != "gate":
                continue
            if index == 0 or index == len(placed) - 1:
                raise ValueError(f"gate {column.net} needs a diffusion column on each side")
            left, right = placed[index - 1], placed[index + 1]
            nmos_width, pmos_width = column.widths
            for side, width in enumerate(column.widths):
                if not width:
                    continue
                x0 = self._end(left, -1, width, placed[index - 2] if index >= 2 else None, side)
                x1 = self._end(right, 1, width, placed[index + 2] if index + 2 < len(placed) else None, side)
                if side == 0:
                    cell.box("Activ", x0, self.nmos_bottom, x1, self.nmos_bottom + width)
                else:
                    cell.box("Activ", x0, self.pmos_top - width, x1, self.pmos_top)
            # A gate with no NMOS stops short of the NMOS row.
            bottom = self.nmos_bottom - r.gate_endcap if nmos_width else \
                self.nmos_bottom + reach[0] + r.gate_to_activ
            top = self.pmos_top + r.gate_endcap if pmos_width else \
                self.pmos_top - reach[1] - r.gate_to_activ
            cell.box("GatPoly", column.x - r.gate_length / 2, bottom, column.x + r.gate_length / 2, top)

        for index, column in enumerate(placed):
            if column.kind != "diff":
                continue
            gates = [c for c in placed[max(index - 1, 0):index + 2] if c.kind == "gate"]
            if not gates:
                raise ValueError("a diffusion column with no gate beside it")
            for side, net in ((0, column.nmos), (1, column.pmos)):
                widths = [gate.widths[side] for gate in gates if gate.widths[side]]
                if net is None:
                    if len(widths) == 1:
                        raise ValueError(f"an end of the {('NMOS', 'PMOS')[side]} diffusion at x = {column.x} "
                                         "has no contact")
                    continue
                if not widths:
                    raise ValueError(f"contacts for {net} on a column with no device beside it")
                strap = self._contacts(column, side, min(widths))
                if side == 0:
                    column.nmos_strap = strap
                else:
                    column.pmos_strap = strap

    def _end(self, column, direction, width, beyond, side):
        """Edge of a device's diffusion at a neighbouring column: past the contacts, or at a shared middle.

        Where the device beyond the column is narrower, the step in the diffusion is kept Gat.d clear of
        that device's gate. The contacts lie within the narrower device, which still encloses them.
        """
        if not column.contacted:
            return column.x
        reach = self.overhang
        if beyond is not None and beyond.kind == "gate" and 0 < beyond.widths[side] < width:
            r = self.rules
            reach = min(reach, self.contact_step - r.gate_length / 2 - r.gate_to_activ)
        return column.x + direction * reach

    def _contacts(self, column, side, width):
        r = self.rules
        pitch = r.contact_size + r.contact_space
        fits = max(1, int((width - 2 * r.contact_activ_enclosure + r.contact_space) / pitch + 1e-9))
        count = column.counts[side] or fits
        if count > fits:
            raise ValueError(f"{count} contacts do not fit a {width} um device at x = {column.x}")
        span = count * r.contact_size + (count - 1) * r.contact_space
        low = self.nmos_bottom if side == 0 else self.pmos_top - width
        place = column.place[side]
        if place == "low":
            bottom = low + r.contact_activ_enclosure
        elif place == "high":
            bottom = low + width - r.contact_activ_enclosure - span
        else:
            bottom = low + (width - span) / 2
        bottom = r.snap(bottom)
        for k in range(count):
            y = bottom + k * pitch
            self.cell.box("Cont", column.x - r.contact_size / 2, y, column.x + r.contact_size / 2, y + r.contact_size)
        strap = (bottom - r.metal1_contact_endcap, bottom + span + r.metal1_contact_endcap)
        self.cell.box("Metal1", column.x - r.metal1_width / 2, strap[0], column.x + r.metal1_width / 2, strap[1])
        return strap

    # WIRING
    def strap(self, column, side, to, width=None):
        """Run a diffusion column's Metal1 from its contacts to the far side of a wire at height to, or to its rail."""
        r = self.rules
        half = (width or r.metal1_width) / 2
        wire = r.metal1_width / 2
        if side == "nmos":
            low, high = column.nmos_strap
            target = 0.0 if to == "rail" else to - wire
        else:
            low, high = column.pmos_strap
            target = r.row_height if to == "rail" else to + wire
        self.cell.box("Metal1", column.x - half, min(low, target), column.x + half, max(high, target))

    def join(self, column, width=None):
        """One strap from the NMOS contacts to the PMOS contacts of a column."""
        half = (width or self.rules.metal1_width) / 2
        self.cell.box("Metal1", column.x - half, column.nmos_strap[0], column.x + half, column.pmos_strap[1])

    def vertical(self, x, low, high):
        """Metal1 at x between two wire heights, reaching over both wires."""
        x = x.x if isinstance(x, Column) else x
        half = self.rules.metal1_width / 2
        self.cell.box("Metal1", x - half, low - half, x + half, high + half)

    def wire(self, y, first, last):
        """Metal1 along height y between two columns or two x values."""
        half = self.rules.metal1_width / 2
        x0, x1 = sorted(item.x if isinstance(item, Column) else item for item in (first, last))
        self.cell.box("Metal1", x0 - half, y - half, x1 + half, y + half)

    def poly_contact(self, gate, y, offset=0.0):
        """Contact on a gate at height y, its pad moved along the row by offset. Returns the contact's x."""
        r = self.rules
        if abs(offset) > self.reach_offset + 1e-9:
            raise ValueError(f"{gate.net}: a poly contact {offset} um off its gate reaches the next gate")
        x = gate.x + offset
        self.cell.centred("GatPoly", x, y, self.poly_pad, self.poly_pad)
        self.cell.box("GatPoly", min(x, gate.x) - r.gate_length / 2, y - r.gate_length / 2,
                      max(x, gate.x) + r.gate_length / 2, y + r.gate_length / 2)
        self.cell.centred("Cont", x, y, r.contact_size, r.contact_size)
        self.cell.centred("Metal1", x, y, r.metal1_width, self.contact_pad)
        return x

    def poly_bridge(self, first, last, y):
        """Poly between two gates, under whatever Metal1 crosses there."""
        r = self.rules
        self.cell.box("GatPoly", first.x - r.gate_length / 2, y - r.gate_length / 2,
                      last.x + r.gate_length / 2, y + r.gate_length / 2)

    def pin_bar(self, net, x, low, high):
        """A vertical Metal1 pin at x that holds a via landing at the track heights low and high."""
        half = self.pin_width / 2
        self.cell.pin(net, x - half, low - self.pin_end, x + half, high + self.pin_end)

    def pin_strap(self, net, column, grow=0.0):
        """A column's whole strap, from its NMOS to its PMOS contacts, as a pin wide enough for landings.

        grow widens it further to the right (positive) or the left (negative), where that side is free.
        """
        half = self.pin_width / 2
        left, right = column.x - half + min(grow, 0.0), column.x + half + max(grow, 0.0)
        self.cell.pin(net, left, column.nmos_strap[0], right, column.pmos_strap[1])

    def pin_block(self, net, x, low, high):
        """A Metal1 pin at x with via landings at the track heights low and high, their pads along the row.

        It is shorter than a pin_bar over the same tracks, so it stays clear of wires just above and below.
        """
        half = self.pin_width / 2
        self.cell.pin(net, x - self.pin_end, low - half, x + self.pin_end, high + half)

    def pin_bus(self, net, y, first, last):
        """A horizontal Metal1 pin along height y, one via landing high."""
        half = self.pin_width / 2
        x0, x1 = sorted(item.x if isinstance(item, Column) else item for item in (first, last))
        self.cell.pin(net, x0 - self.pin_end, y - half, x1 + self.pin_end, y + half)


def _dbu(value):
    return int(round(value / DBU))
