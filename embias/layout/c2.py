from dataclasses import dataclass

import klayout.db as db

from embias.layout import template
from embias.layout.access import second_tracks
from embias.layout.builder import Builder

# SIZES

# The output inverter has the widths of sg13g2_inv_1, so that drive X1 is the kit's X1.
NMOS_OUT = 740
PMOS_OUT = 1120


@dataclass(frozen=True)
class Sizes:
    """Device widths of one C2 slice in nm. The hold devices are those gated by Q and those in series with them."""

    nmos: int
    pmos: int
    hold_nmos: int
    hold_pmos: int
    hold_length: int = 130
    output_nmos: int = NMOS_OUT
    output_pmos: int = PMOS_OUT

    @property
    def widths(self):
        """Stack, hold and output widths, NMOS before PMOS."""
        return (self.nmos, self.pmos, self.hold_nmos, self.hold_pmos, self.output_nmos, self.output_pmos)


SUTHERLAND = Sizes(nmos=580, pmos=1120, hold_nmos=360, hold_pmos=400)
VANBERKEL = Sizes(nmos=300, pmos=560, hold_nmos=300, hold_pmos=300)
# The keeper's NMOS holds nQ down while a heavily loaded Q falls, which cost up to 5 percent of the fall
# transition at 300 fF, so its output NMOS is 5 percent wider than sg13g2_inv_1's.
KEEPER = Sizes(nmos=580, pmos=1600, hold_nmos=150, hold_pmos=150, hold_length=600, output_nmos=780)
# The middle wiring levels never sit lower than over a 0.5 um NMOS: lower, the van Berkel slice's Q wire
# would pass within a Metal1 space of the output inverter's VSS contacts.
LEVEL_FLOOR_NMOS = 500


@dataclass(frozen=True)
class Levels:
    """Wiring levels and clearances of the C2 slices, in nm, derived from the rule table."""

    wire: int              # half a Metal1 wire
    reach: int             # half a poly pad's Metal1 along its endcaps
    pad: int               # half a poly pad
    spacing: int           # Metal1 space
    gate_to_contact: int   # gate centre to the centre of the contact beside it
    low_pad: int           # poly contacts under the NMOS strip
    middle: tuple          # three Metal1 levels between the strips
    high_pad: int          # poly contacts over the PMOS strip
    low_strap: int         # poly strap under the low pads
    high_strap: int        # poly strap whose pad keeps a Metal1 space under the VDD rail
    gate_length: int
    tap_width: int
    tap_height: int        # tall enough that the p+ tap's pSD meets the pSD area rule

    @property
    def uncontacted_extra(self):
        """Widening of an uncontacted node so that a pad beside it keeps the poly space."""
        return self.pad - self.gate_length // 2

    def end_extra(self, reach):
        """Widening of an end node whose strap must clear a pad of this Metal1 reach."""
        return reach + self.spacing + self.wire - self.gate_to_contact


def levels(s, nmos=LEVEL_FLOOR_NMOS):
    r = s.rules
    nmos = max(nmos, LEVEL_FLOOR_NMOS)
    half_cont = r.nm("cont_size") // 2
    step = r.nm("cont_size") + r.nm("metal1_space")
    first = s.iso_bottom + nmos + r.nm("poly_cont_space_activ") + half_cont
    low_pad = s.iso_bottom - r.nm("poly_cont_space_activ") - half_cont
    pad = half_cont + r.nm("poly_enclose_cont")
    tap_width = r.nm("cont_size") + 2 * r.nm("activ_enclose_cont")
    enclose = r.nm("psd_enclose_ptap")
    psd_height = -(-round(r["psd_area"] * 1e6) // (tap_width + 2 * enclose))
    tap_height = -(-(psd_height - 2 * enclose) // 20) * 20
    return Levels(
        wire=r.nm("metal1_width") // 2,
        reach=half_cont + r.nm("metal1_endcap_cont"),
        pad=pad,
        spacing=r.nm("metal1_space"),
        gate_to_contact=r.nm("gate_length") // 2 + r.nm("cont_space_gate") + half_cont,
        low_pad=low_pad,
        middle=(first, first + step, first + 2 * step),
        high_pad=s.pmos_bottom + PMOS_OUT + r.nm("poly_cont_space_activ") + half_cont,
        low_strap=low_pad - pad - r.nm("poly_space") - r.nm("gate_length") // 2,
        high_strap=s.height - s.rail_half - r.nm("metal1_space") - r.nm("metal1_width") // 2,
        gate_length=r.nm("gate_length"),
        tap_width=tap_width,
        tap_height=tap_height,
    )


class Slice(Builder):
    """A C-element slice: one NMOS and one PMOS strip sharing gate columns."""

    def rows(self, tokens_n, tokens_p, x0=None):
        s = self.slice
        x0 = self.nm("nwell_space_iso_activ") if x0 is None else x0
        self.n_nodes, self.gates, x_end = self.strip("n", x0, tokens_n, tokens_p)
        self.p_nodes, gates_p, p_end = self.strip("p", x0, tokens_p, tokens_n)
        if [g[1:3] for g in self.gates] != [g[1:3] for g in gates_p] or p_end != x_end:
            raise ValueError(f"{self.name}: the NMOS and PMOS strips do not share their gate columns")
        self.strip_end = x_end
        # pSD over the PMOS strip, past every gate by pSD.i.
        p_top = s.pmos_bottom + max(g[3] for g in gates_p)
        self.rect("pSD", x0 - self.nm("psd_enclose_pactiv"), s.pmos_bottom - self.nm("psd_enclose_pgate"),
                  x_end + self.nm("psd_enclose_pactiv"), p_top + self.nm("psd_enclose_pgate"))
        self.n_widths = [g[3] for g in self.gates]
        self.p_widths = [g[3] for g in gates_p]
        return x_end

    def row_pair(self, tokens_n, tokens_p):
        self.rows(tokens_n, tokens_p)
        return self.taps()

    def gate_x(self, index):
        g = self.gates[index]
        return (g[1] + g[2]) // 2

    def column(self, index, y0=None, y1=None):
        """Poly of gate column index from y0 to y1 (default: the endcaps)."""
        s = self.slice
        g = self.gates[index]
        endcap = self.nm("poly_endcap")
        bottom = s.iso_bottom - endcap if y0 is None else y0
        top = s.pmos_bottom + self.p_widths[index] + endcap if y1 is None else y1
        self.poly(g[1], bottom, g[2], top)

    def pad(self, index, y, vertical=False):
        return self.poly_contact(self.gate_x(index), y, vertical)

    @property
    def lv(self):
        return levels(self.slice)

    def down_to_rail(self, x, strap):
        half = self.nm("metal1_width") // 2
        self.rect("Metal1", x - half, 0, x + half, strap.top)

    def up_to_rail(self, x, strap):
        half = self.nm("metal1_width") // 2
        self.rect("Metal1", x - half, strap.bottom, x + half, self.height)

    def jumper(self, x0, y0, x1, y1, compact=True):
        """Metal2 jumper between two Metal1 points on one level."""
        self.via1(x0, y0, metal2=False, compact=compact)
        self.via1(x1, y1, metal2=False, compact=compact)
        self.metal2(x0, y0, x1, y1)

    def taps(self):
        s, lv = self.slice, self.lv
        x0 = self.strip_end + self.nm("activ_space")
        x1 = x0 + lv.tap_width
        xc = (x0 + x1) // 2
        half = lv.tap_height // 2
        self.ptap(x0, x1, s.vbn_y - half, s.vbn_y + half)
        self.body_stack(xc, s.vbn_y, s.vbn_y)
        self.ntap(x0, x1, s.vbp_y - half, s.vbp_y + half)
        self.body_stack(xc, s.vbp_y, s.vbp_y)
        return x1 + self.nm("nwell_space_iso_activ")


def mid(box):
    return (box.bottom + box.top) // 2


def shared_mid(first, second):
    """Middle of the height that two contact straps share, where a jumper can land on both."""
    bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
    if bottom >= top:
        raise ValueError("contact straps share no height for a jumper")
    return (bottom + top) // 2 // 5 * 5


def sites_for(width, site):
    return -(-width // site)


def drawn(layout, name, s, draw):
    """A slice as wide as draw needs, in whole sites: draw returns the width it used."""
    width = draw(Slice(db.Layout(), "probe", 100, s))
    b = Slice(layout, name, sites_for(width, s.site), s)
    b.frame()
    draw(b)
    return b


def c2sutherland(layout, slice_=None):
    s = slice_ or template.build()
    lv = levels(s, SUTHERLAND.nmos)
    n, p, hn, hp, o, q = SUTHERLAND.widths
    gap, end = (None, lv.uncontacted_extra), ("Q", lv.end_extra(lv.reach))
    nodes_n = ["z", ("A", hn), "VSS", ("B", hn), "z", ("Q", hn), "nQ", ("B", n), gap, ("A", n), "VSS", ("nQ", o), end]
    nodes_p = ["zp", ("A", hp), "VDD", ("B", hp), "zp", ("Q", hp), "nQ", ("B", p), gap, ("A", p), "VDD", ("nQ", q), end]
    b = drawn(layout, "embias_c2sutherland_1", s, lambda b: b.row_pair(nodes_n, nodes_p))
    n, p = b.n_nodes, b.p_nodes
    t0, t1, t2 = lv.middle
    w = lv.wire
    # Rails
    b.down_to_rail(n[5][1], n[5][2])
    for i in (1, 5):
        b.up_to_rail(p[i][1], p[i][2])
    # The VSS drop at node 1 steps left, clear of the B pad beside it.
    jog = b.gate_x(1) - lv.reach - lv.spacing - w
    b.metal1(n[1][1], n[1][2].bottom + w, jog, n[1][2].bottom + w)
    b.metal1(jog, 0, jog, n[1][2].bottom + w)
    # z and zp
    b.metal1(n[0][1], mid(n[0][2]), n[0][1], t0)
    b.metal1(n[2][1], mid(n[2][2]), n[2][1], t0)
    b.metal1(n[0][1], t0, n[2][1], t0)
    b.metal1(p[0][1], mid(p[0][2]), p[0][1], t2)
    b.metal1(p[2][1], mid(p[2][2]), p[2][1], t2)
    b.metal1(p[0][1], t2, p[2][1], t2)
    # nQ: straight up at node 3, over to the output inverter's gate on the middle level
    b.metal1(n[3][1], mid(n[3][2]), n[3][1], mid(p[3][2]))
    b.metal1(n[3][1], t1, b.gate_x(5), t1)
    b.pad(5, t1)
    # Q: output node straight up, Metal2 jumper back to the feedback gate
    xq = n[6][1]
    b.metal1(xq, mid(n[6][2]), xq, lv.high_pad)
    b.pad(2, lv.high_pad)
    b.via1(b.gate_x(2), lv.high_pad, metal2=False)
    b.via1(xq, lv.high_pad, metal2=False)
    b.metal2(b.gate_x(2), lv.high_pad, xq, lv.high_pad)
    b.pin("Q", b.rect("Metal1", xq - w, t0 - w, xq + w, t2 + w))
    b.landing("Q", s.vertical_track_x(7), t2 - w, vertical=True)
    # A: poly strap under the row joins both A columns; pin on a middle pad
    strap = lv.low_strap - lv.gate_length // 2
    b.poly(b.gates[0][1], strap, b.gates[4][2], strap + lv.gate_length)
    b.column(0, strap)
    b.column(4, strap)
    b.pad(4, t2)
    b.pin("A", b.metal1(b.gate_x(4) - 50, t2, b.gate_x(4) + 370, t2))
    b.landing("A", s.vertical_track_x(6), t2 - w)
    # B: both columns meet on a low pad level
    b.column(1, lv.low_pad - lv.pad)
    b.column(3, lv.low_pad - lv.pad)
    b.pad(1, lv.low_pad)
    b.pad(3, lv.low_pad)
    b.pin("B", b.metal1(b.gate_x(1), lv.low_pad, b.gate_x(3), lv.low_pad))
    b.landing("B", s.vertical_track_x(3), lv.low_pad + w, downward=True)
    # Q and nQ columns
    b.column(2, None, lv.high_pad + lv.pad)
    b.column(5)
    return second_tracks(b)


def c2vanberkel(layout, slice_=None):
    s = slice_ or template.build()
    lv = levels(s, VANBERKEL.nmos)
    n, p, hn, hp, o, q = VANBERKEL.widths
    main_n = ["y1", ("A", n), "nQ", ("B", n), "y2", ("A", n), "VSS", ("B", n), "y1", ("Q", hn), "y2"]
    main_p = ["w1", ("A", p), "nQ", ("B", p), "w2", ("A", p), "VDD", ("B", p), "w1", ("Q", hp), "w2"]
    # The output gate's pad turns its endcaps upright, so Q needs less room beside it.
    end = ("Q", lv.end_extra(lv.wire))
    out_n = ["VSS", ("nQ", o), end]
    out_p = ["VDD", ("nQ", q), end]

    def draw(b):
        b.rows(main_n, main_p)
        first_n, first_p, first_gates = b.n_nodes, b.p_nodes, b.gates
        widths_n, widths_p = b.n_widths, b.p_widths
        b.rows(out_n, out_p, x0=b.strip_end + b.nm("activ_space"))
        b.n_nodes, b.p_nodes = first_n + b.n_nodes, first_p + b.p_nodes
        b.gates = first_gates + b.gates
        b.n_widths, b.p_widths = widths_n + b.n_widths, widths_p + b.p_widths
        return b.taps()

    b = drawn(layout, "embias_c2vanberkel_1", s, draw)
    n, p = b.n_nodes, b.p_nodes
    t0, t1, t2 = lv.middle
    w = lv.wire
    # Series nodes: y1 and w1 jump on Metal2 from strap to strap, y2 and w2 meet in the middle
    for nodes in (n, p):
        y = shared_mid(nodes[0][2], nodes[4][2])
        b.jumper(nodes[0][1], y, nodes[4][1], y, compact=False)
    for i in (2, 5):
        b.metal1(n[i][1], mid(n[i][2]), n[i][1], t0)
        b.metal1(p[i][1], mid(p[i][2]), p[i][1], t2)
    b.metal1(n[2][1], t0, n[5][1], t0)
    b.metal1(p[2][1], t2, p[5][1], t2)
    for i in (3, 6):
        b.down_to_rail(n[i][1], n[i][2])
        b.up_to_rail(p[i][1], p[i][2])
    # nQ: straight up at node 1, Metal2 over to the output gate
    b.metal1(n[1][1], mid(n[1][2]), n[1][1], mid(p[1][2]))
    # The output gate's pad takes its Metal1 endcap vertically and its via beside it,
    # which keeps the Q wire one contact space away; the jumper rises clear of the Q wire.
    xg = b.gate_x(5)
    clear = t1 + w + lv.spacing
    b.pad(5, clear + lv.reach, vertical=True)
    via_y = clear + b.nm("via1_size") // 2 + b.nm("metal1_enclose_via1")
    b.jumper(n[1][1], via_y, xg - 200, via_y)
    b.rect("Metal1", xg - 300, clear, xg, clear + 210)
    # Q: output straight up, back to the bridge gate on the middle level
    xq = n[7][1]
    b.metal1(xq, mid(n[7][2]), xq, mid(p[7][2]))
    b.pad(4, t1)
    b.metal1(b.gate_x(4), t1, xq, t1)
    b.pin("Q", b.rect("Metal1", xq - w, t0 - w, xq + w, t2 + w))
    b.landing("Q", s.vertical_track_x(8), t0 + w, vertical=True, downward=True)
    # A: poly strap under the row, with its pin pad on the strap; B: poly strap over the row
    half = lv.gate_length // 2
    low, high = lv.low_strap, lv.high_strap
    b.poly(b.gates[0][1], low - half, b.gates[2][2], low + half)
    b.poly(b.gates[1][1], high - half, b.gates[3][2], high + half)
    b.column(0, low - half)
    b.column(2, low - half)
    b.column(1, None, high + half)
    b.column(3, None, high + half)
    # Both pads lie within a strap's via stack of the rails, so each landing reaches past the via floor
    # and keeps a Metal1 space from the contacts of the strip beyond it.
    xa = s.vertical_track_x(2)
    reach = b.nm("via1_size") // 2 + b.nm("metal1_endcap_via1")
    via_height = b.nm("via1_size") + 2 * b.nm("metal1_enclose_via1")
    b.poly_contact(xa, low)
    foot = low - 160    # the foot of the former landing, grown to the Metal1 area
    b.pin("A", b.rect("Metal1", xa - reach, foot, xa + reach, n[1][2].bottom - lv.spacing))
    b.pad(1, high)
    b.pin("B", b.metal1(b.gate_x(1) - 300, high, b.gate_x(1) + 300, high))
    b.pin("B", b.rect("Metal1", xa - reach, s.height - s.via_floor - via_height, xa + reach, high + w))
    b.column(4)
    b.column(5)
    return second_tracks(b)


def c2keeper(layout, slice_=None):
    s = slice_ or template.build()
    lv = levels(s, KEEPER.nmos)
    n, p, hn, hp, o, q = KEEPER.widths
    length = KEEPER.hold_length
    gap, end = (None, lv.uncontacted_extra), ("Q", lv.end_extra(lv.reach))
    nodes_n = [end, ("nQ", o), "VSS", ("Q", hn, length), "nQ", ("A", n), gap, ("B", n), "VSS"]
    nodes_p = [end, ("nQ", q), "VDD", ("Q", hp, length), "nQ", ("A", p), gap, ("B", p), "VDD"]
    b = drawn(layout, "embias_c2keeper_1", s, lambda b: b.row_pair(nodes_n, nodes_p))
    n, p = b.n_nodes, b.p_nodes
    t1, w = lv.middle[1], lv.wire
    for i in (1, 4):
        b.down_to_rail(n[i][1], n[i][2])
        b.up_to_rail(p[i][1], p[i][2])
    keeper_wiring(b, lv)
    b.pad(3, t1)
    b.pin("B", b.metal1(b.gate_x(3) - 300, t1, b.gate_x(3) + 300, t1))
    b.landing("B", s.vertical_track_x(6), t1 - w)
    for i in (0, 1, 3):
        b.column(i)
    return second_tracks(b)


def keeper_wiring(b, lv):
    """Q, nQ and A of a slice that starts with the keeper slice's output inverter, keeper and A column."""
    s, n, p = b.slice, b.n_nodes, b.p_nodes
    t0, t1, t2 = lv.middle
    w = lv.wire
    # Q: output straight up, back to the keeper gate
    xq = n[0][1]
    b.metal1(xq, mid(n[0][2]), xq, mid(p[0][2]))
    b.pad(1, t2)
    b.metal1(xq, t2, b.gate_x(1), t2)
    b.pin("Q", b.rect("Metal1", xq - w, t0 - w, xq + w, t2 + w))
    b.landing("Q", s.vertical_track_x(1), t0 + w, vertical=True, downward=True)
    # nQ: straight up, over to the output gate
    b.metal1(n[2][1], mid(n[2][2]), n[2][1], mid(p[2][2]))
    b.pad(0, t1)
    b.metal1(n[2][1], t1, b.gate_x(0), t1)
    # A under the row
    # The A pad sits one Metal1 space under the contacts of the keeper's narrow nodes.
    strap_bottom = s.iso_bottom + b.nm("activ_enclose_cont") - b.nm("metal1_endcap_cont")
    low = min(lv.low_pad, strap_bottom - lv.spacing - w)
    b.column(2, low - lv.pad)
    b.pad(2, low)
    b.pin("A", b.metal1(b.gate_x(2) - 400, low, b.gate_x(2) + 50, low))
    b.landing("A", s.vertical_track_x(4), low + w, downward=True)
