import klayout.db as db

from embias.layout import template


class Builder:
    """One slice: shapes in nm on the kit's layers, with the rule table at hand."""

    def __init__(self, layout, name, sites, slice_=None):
        self.slice = slice_ or template.build()
        self.rules = self.slice.rules
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.width = sites * self.slice.site
        self.height = self.slice.height
        self.pins = {}
        self.obstructions = []

    # LOW LEVEL

    def index(self, layer):
        number, datatype = self.rules.layer(layer)
        return self.layout.layer(number, datatype)

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(x, y)))

    def nm(self, name):
        return self.rules.nm(name)

    # DEVICES AND CONTACTS

    def contacts(self, xc, y0, y1):
        """A column of diffusion contacts between y0 and y1 (the active's own extent)."""
        size, space, enclose = self.nm("cont_size"), self.nm("cont_space"), self.nm("activ_enclose_cont")
        span = y1 - y0 - 2 * enclose
        count = max(1, (span + space) // (size + space))
        used = count * size + (count - 1) * space
        start = y0 + enclose + (span - used) // 2
        start -= start % 5
        ys = []
        for i in range(count):
            yb = start + i * (size + space)
            self.rect("Cont", xc - size // 2, yb, xc + size // 2, yb + size)
            ys.append(yb)
        top = ys[-1] + size
        endcap = self.nm("metal1_endcap_cont")
        strap = self.rect("Metal1", xc - size // 2, ys[0] - endcap, xc + size // 2, top + endcap)
        return strap

    def strip(self, kind, x0, tokens, partner=None):
        """Diffusion strip from x0: node names and gates (name, width) alternate.

        Node None is an uncontacted series node. partner is the other strip on the same gate
        columns, whose narrow gates widen this strip's nodes too. Returns the x centre of every
        node (by position) and the poly columns (name, x0, x1, width)."""
        s = self.slice
        y0 = s.iso_bottom if kind == "n" else s.pmos_bottom
        length = self.nm("gate_length")
        enclose = self.nm("activ_enclose_cont")
        contacted = 2 * self.nm("cont_space_gate") + self.nm("cont_size")
        end = enclose + self.nm("cont_size") + self.nm("cont_space_gate")
        least = 2 * enclose + self.nm("cont_size")
        if partner is not None and len(partner) != len(tokens):
            raise ValueError(f"the {kind} strip and its partner hold different numbers of nodes and gates")

        def narrowest(position):
            return min(strip[position][1] for strip in (tokens, partner) if strip is not None)

        nodes, gates = [], []
        x = x0
        for i, token in enumerate(tokens):
            if i % 2 == 0:
                first, last = i == 0, i == len(tokens) - 1
                extra = 0
                if isinstance(token, tuple):
                    token, extra = token
                left_w = tokens[i - 1][1] if i > 0 else None
                right_w = tokens[i + 1][1] if i + 1 < len(tokens) else None
                widths = [w for w in (left_w, right_w) if w]
                # Beside a gate too narrow to contact, the contact moves one enclosure further out,
                # so that the wider active around it starts at the usual step and still encloses it.
                narrow_left = token is not None and i > 0 and narrowest(i - 1) < least
                narrow_right = token is not None and i + 1 < len(tokens) and narrowest(i + 1) < least
                if narrow_left and narrow_right or (narrow_left or narrow_right) and len(widths) < 2:
                    raise ValueError(f"node {token} of a {kind} strip has no contactable side")
                shift = enclose * (narrow_left - narrow_right)
                extra += enclose * (narrow_left + narrow_right)
                if token is None:
                    span = self.nm("poly_space") + extra
                elif first or last:
                    span = end + extra
                else:
                    span = contacted + extra
                if token is not None and first:
                    xc = x + enclose + self.nm("cont_size") // 2
                elif token is not None and last:
                    xc = x + span - enclose - self.nm("cont_size") // 2
                else:
                    xc = x + (span + shift) // 2
                if left_w and right_w and left_w != right_w:
                    # Step the active one contact-to-gate space from the narrow gate,
                    # so that the wide gate keeps its full source/drain extension (Act.c).
                    step = self.nm("cont_space_gate")
                    split = x + step if left_w < right_w else x + span - step
                    self.rect("Activ", x, y0, split, y0 + left_w)
                    self.rect("Activ", split, y0, x + span, y0 + right_w)
                else:
                    self.rect("Activ", x, y0, x + span, y0 + max(widths))
                strap = None
                if token is not None:
                    reach = max(widths) if narrow_left or narrow_right else min(widths)
                    strap = self.contacts(xc, y0, y0 + reach)
                nodes.append((token, xc, strap))
                x += span
            else:
                name, width = token[0], token[1]
                gate_length = token[2] if len(token) > 2 else length
                self.rect("Activ", x, y0, x + gate_length, y0 + width)
                gates.append((name, x, x + gate_length, width))
                x += gate_length
        return nodes, gates, x

    def poly(self, x0, y0, x1, y1):
        return self.rect("GatPoly", x0, y0, x1, y1)

    def poly_contact(self, xc, yc, vertical=False):
        """Contact on a poly pad centred at (xc, yc); returns the pad's Metal1."""
        size, enclose = self.nm("cont_size"), self.nm("poly_enclose_cont")
        half = size // 2
        self.rect("GatPoly", xc - half - enclose, yc - half - enclose, xc + half + enclose, yc + half + enclose)
        self.rect("Cont", xc - half, yc - half, xc + half, yc + half)
        endcap = self.nm("metal1_endcap_cont")
        if vertical:
            return self.rect("Metal1", xc - half, yc - half - endcap, xc + half, yc + half + endcap)
        return self.rect("Metal1", xc - half - endcap, yc - half, xc + half + endcap, yc + half)

    def via1(self, xc, yc, metal2=True, compact=False):
        half = self.nm("via1_size") // 2
        endcap = self.nm("metal1_endcap_via1")
        self.rect("Via1", xc - half, yc - half, xc + half, yc + half)
        # A lone pad is made tall enough for the Metal1 minimum area; a compact one joins a wire.
        grow = 10 if compact else 65
        self.rect("Metal1", xc - half - endcap, yc - half - grow, xc + half + endcap, yc + half + grow)
        if metal2:
            self.metal2_pad(xc, yc)

    def metal2_pad(self, xc, yc):
        half = self.nm("vian_size") // 2 + 5
        endcap = self.nm("metaln_endcap_via")
        # Stretch the pad vertically until it meets the Metal2 minimum area.
        width = 2 * (half + endcap)
        height = max(2 * half, int(-(-self.rules["metaln_area"] * 1e6 // width)))
        height = -(-height // 20) * 20
        return self.rect("Metal2", xc - width // 2, yc - height // 2, xc + width // 2, yc + height // 2)

    def via2(self, xc, yc):
        half = self.nm("vian_size") // 2
        self.rect("Via2", xc - half, yc - half, xc + half, yc + half)

    def metal1(self, x0, y0, x1, y1):
        """A Metal1 wire of minimum width between two points (one bend, horizontal first)."""
        half = self.nm("metal1_width") // 2
        if y0 == y1 or x0 == x1:
            return self.rect("Metal1", min(x0, x1) - half, min(y0, y1) - half,
                             max(x0, x1) + half, max(y0, y1) + half)
        self.rect("Metal1", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        return self.rect("Metal1", x1 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)

    def metal2(self, x0, y0, x1, y1):
        """A Metal2 wire between via centres, with the via endcap at both ends."""
        half = self.nm("metaln_width") // 2
        cap = self.nm("vian_size") // 2 + self.nm("metaln_endcap_via")
        if y0 == y1:
            return self.rect("Metal2", min(x0, x1) - cap, y0 - half, max(x0, x1) + cap, y0 + half)
        return self.rect("Metal2", x0 - half, min(y0, y1) - cap, x0 + half, max(y0, y1) + cap)

    # SLICE FRAME

    def frame(self, ring=True):
        """Rails, wells, nBuLay, body tracks and the boundary of a slice."""
        s, w, h = self.slice, self.width, self.height
        self.rect("prBoundary", 0, 0, w, h)
        self.rect("nBuLay", 0, 0, w, h)
        if ring:
            self.rect("NWell", 0, 0, w, s.ring_top)
            self.rect("NWell", 0, s.nwell_bottom, w, h)
        else:
            self.rect("NWell", 0, 0, w, h)
        half = self.nm("metaln_width") // 2
        supplies = (
            ("VSS", "Metal1", 0, s.rail_half),
            ("VDD", "Metal1", h, s.rail_half),
            ("VBN", "Metal3", s.vbn_y, half),
            ("VBP", "Metal3", s.vbp_y, half),
        )
        for name, layer, y, reach in supplies:
            box = self.rect(layer, 0, y - reach, w, y + reach)
            self.pins[name] = [(layer, box)]
            self.rect(layer + ".pin", *self._box(box))
            self.label(layer + ".text", name, w // 2, y)

    @staticmethod
    def _box(box):
        return box.left, box.bottom, box.right, box.top

    def body_stack(self, xc, yc, track_y):
        """Metal1 at (xc, yc) up to the Metal3 body track at track_y through Via1 and Via2."""
        self.via1(xc, yc)
        if yc != track_y:
            self.metal2(xc, yc, xc, track_y)
        self.via2(xc, track_y)

    def ptap(self, x0, x1, y0, y1):
        """VBN tap: p+ active in the isolated PWell, contacted."""
        enclose = self.nm("psd_enclose_ptap")
        self.rect("Activ", x0, y0, x1, y1)
        self.rect("pSD", x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)
        return self.contacts((x0 + x1) // 2, y0, y1)

    def ntap(self, x0, x1, y0, y1):
        """VBP tap: n+ active in the NWell, contacted."""
        self.rect("Activ", x0, y0, x1, y1)
        return self.contacts((x0 + x1) // 2, y0, y1)

    def landing(self, name, x, y, vertical=False, downward=False, alone=False):
        """Metal1 for a Via1 on the Metal2 track at x, joined to pin name.

        The landing starts at y and runs up (or down); a vertical one has its via endcaps
        along the track. A landing alone is centred on y and grown to the Metal1 area."""
        size, side, end = self.nm("via1_size"), self.nm("metal1_enclose_via1"), self.nm("metal1_endcap_via1")
        across, along = (size + 2 * side, size + 2 * end) if vertical else (size + 2 * end, size + 2 * side)
        if alone:
            needed = -(-round(self.rules["metal1_area"] * 1e6) // across)
            along = max(along, -(-needed // 10) * 10)
            y0 = y - along // 2
        else:
            y0 = y - along if downward else y
        self.pin(name, self.rect("Metal1", x - across // 2, y0, x + across // 2, y0 + along))

    def pin(self, name, box):
        self.pins.setdefault(name, []).append(("Metal1", box))
        self.rect("Metal1.pin", *self._box(box))
        self.label("Metal1.text", name, (box.left + box.right) // 2, (box.bottom + box.top) // 2)
