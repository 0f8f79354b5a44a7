from dataclasses import replace

from embias.layout import template
from embias.layout.access import second_tracks
from embias.layout.c2 import KEEPER, Sizes, drawn, keeper_wiring, levels, mid, shared_mid

# SIZES

# The reset NMOS makes the stack three high, so the stack is 1.5 times the keeper slice's to keep its pull-down.
RESET = replace(KEEPER, nmos=870)
RESET_PMOS = 1120
# The plus cell's hold devices are those gated by Q and the PMOS in series with it.
PLUS = Sizes(nmos=580, pmos=1120, hold_nmos=360, hold_pmos=400)


def bare_node(s, lv):
    """A node with no contact that keeps the contacted pitch, for a node whose partner over it is contacted."""
    return None, 2 * lv.gate_to_contact - lv.gate_length - s.rules.nm("poly_space")


def c2reset(layout, slice_=None):
    s = slice_ or template.build()
    # The middle levels are the keeper slice's. Only t1 and t2 carry pads, and both keep Cnt.e from the wider stack.
    lv = levels(s, KEEPER.nmos)
    n, p, hn, hp, o, q = RESET.widths
    length = RESET.hold_length
    gap, end = (None, lv.uncontacted_extra), ("Q", lv.end_extra(lv.reach))
    nodes_n = [end, ("nQ", o), "VSS", ("Q", hn, length), "nQ", ("A", n), gap, ("B", n), bare_node(s, lv),
               ("RN", n), "VSS"]
    nodes_p = [end, ("nQ", q), "VDD", ("Q", hp, length), "nQ", ("A", p), gap, ("B", p), "VDD",
               ("RN", RESET_PMOS), "nQ"]
    b = drawn(layout, "embias_c2reset_1", s, lambda b: b.row_pair(nodes_n, nodes_p))
    n, p = b.n_nodes, b.p_nodes
    _, t1, t2 = lv.middle
    w = lv.wire
    # Rails
    for node in (n[1], n[5]):
        b.down_to_rail(node[1], node[2])
    for node in (p[1], p[4]):
        b.up_to_rail(node[1], node[2])
    keeper_wiring(b, lv)
    # The reset PMOS's drain jumps back to nQ on Metal2.
    y = shared_mid(p[2][2], p[5][2])
    b.jumper(p[2][1], y, p[5][1], y, compact=False)
    # B and RN on the middle levels
    b.pad(3, t1)
    b.pin("B", b.metal1(b.gate_x(3) - 300, t1, b.gate_x(3) + 300, t1))
    b.landing("B", s.vertical_track_x(6), t1 + w, downward=True)
    b.pad(4, t2)
    b.pin("RN", b.metal1(b.gate_x(4) - 300, t2, b.gate_x(4) + 300, t2))
    b.landing("RN", s.vertical_track_x(7), t2 - w)
    for i in (0, 1, 3, 4):
        b.column(i)
    return second_tracks(b)


def c2plus(layout, slice_=None):
    s = slice_ or template.build()
    lv = levels(s, PLUS.nmos)
    n, p, hn, hp, o, q = PLUS.widths
    end = ("Q", lv.end_extra(lv.reach))
    nodes_n = [end, ("nQ", o), "VSS", ("A", n), "x", ("Q", hn), "nQ", ("B", n), "x"]
    nodes_p = [end, ("nQ", q), "VDD", ("A", p), "nQ", ("Q", hp), bare_node(s, lv), ("B", hp), "VDD"]
    b = drawn(layout, "embias_c2plus_1", s, lambda b: b.row_pair(nodes_n, nodes_p))
    n, p = b.n_nodes, b.p_nodes
    t0, t1, t2 = lv.middle
    w = lv.wire
    # Rails
    b.down_to_rail(n[1][1], n[1][2])
    for node in (p[1], p[4]):
        b.up_to_rail(node[1], node[2])
    # x: the two ends of the NMOS pair meet on Metal2
    y = shared_mid(n[2][2], n[4][2])
    b.jumper(n[2][1], y, n[4][1], y, compact=False)
    # nQ: up from the NMOS drain to the middle level, over to the PMOS drain and the output gate
    b.metal1(n[3][1], mid(n[3][2]), n[3][1], t1)
    b.metal1(n[3][1], t1, b.gate_x(0), t1)
    b.metal1(p[2][1], t1, p[2][1], mid(p[2][2]))
    b.pad(0, t1)
    # Q: output straight up, Metal2 jumper back to the feedback gate over the PMOS strip
    xq = n[0][1]
    b.metal1(xq, mid(n[0][2]), xq, lv.high_pad)
    b.pad(2, lv.high_pad)
    b.jumper(b.gate_x(2), lv.high_pad, xq, lv.high_pad, compact=False)
    b.pin("Q", b.rect("Metal1", xq - w, t0 - w, xq + w, t2 + w))
    b.landing("Q", s.vertical_track_x(1), t0 + w, vertical=True, downward=True)
    # A and B pads on the middle levels
    # The A pad sits 60 nm right of its gate, so that its contact keeps Cnt.e from the output NMOS's wider active.
    xa = b.gate_x(1) + 60
    b.poly_contact(xa, t0)
    b.pin("A", b.metal1(xa - 50, t0, xa + 300, t0))
    b.landing("A", s.vertical_track_x(3), t0 + w, downward=True)
    b.pad(3, t2)
    b.pin("B", b.metal1(b.gate_x(3) - 50, t2, b.gate_x(3) + 300, t2))
    b.landing("B", s.vertical_track_x(5), t2 + w, downward=True)
    b.column(0)
    b.column(1)
    b.column(2, None, lv.high_pad + lv.pad)
    b.column(3)
    return second_tracks(b)
