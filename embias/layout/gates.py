from embias.layout import template
from embias.layout.access import second_tracks
from embias.layout.c2 import NMOS_OUT, PMOS_OUT, drawn, levels, mid, shared_mid
from embias.layout.c2variants import bare_node

# SIZES

# Both gates take the widths of sg13g2_inv_1 and sg13g2_nand2_1, so that X1 is the kit's X1.
NMOS = NMOS_OUT
PMOS = PMOS_OUT


def output_wire(b, lv, landing, downward):
    """Y straight up from the first NMOS node to the first PMOS node, with a landing on track 1."""
    s, n, p, w = b.slice, b.n_nodes, b.p_nodes, lv.wire
    t0, _, t2 = lv.middle
    xy = n[0][1]
    b.metal1(xy, mid(n[0][2]), xy, mid(p[0][2]))
    b.pin("Y", b.rect("Metal1", xy - w, t0 - w, xy + w, t2 + w))
    b.landing("Y", s.vertical_track_x(1), landing, vertical=True, downward=downward)


def input_pin(b, lv, name, column, level, track):
    """A pad on the gate column at one middle level, a pin wire to the right and its landing on a track."""
    b.pad(column, level)
    b.pin(name, b.metal1(b.gate_x(column) - 50, level, b.gate_x(column) + 370, level))
    b.landing(name, b.slice.vertical_track_x(track), level + lv.wire, downward=True)
    b.column(column)


def gate(layout, name, slice_, nodes_n, nodes_p):
    """A gate slice whose strips start with Y, as wide as they need, and its wiring levels."""
    s = slice_ or template.build()
    lv = levels(s, NMOS)
    end = ("Y", lv.end_extra(lv.reach))
    return drawn(layout, name, s, lambda b: b.row_pair([end, *nodes_n], [end, *nodes_p])), lv


def inv(layout, slice_=None):
    b, lv = gate(layout, "embias_inv_1", slice_, [("A", NMOS), "VSS"], [("A", PMOS), "VDD"])
    n, p = b.n_nodes, b.p_nodes
    t0, t1, _ = lv.middle
    w = lv.wire
    b.down_to_rail(n[1][1], n[1][2])
    b.up_to_rail(p[1][1], p[1][2])
    output_wire(b, lv, t0 + w, downward=True)
    # A one level up, where its landing clears the VSS drop under it
    input_pin(b, lv, "A", 0, t1, 2)
    return second_tracks(b)


def nand2(layout, slice_=None):
    s = slice_ or template.build()
    bare = bare_node(s, levels(s, NMOS))
    b, lv = gate(layout, "embias_nand2_1", s, [("A", NMOS), bare, ("B", NMOS), "VSS"],
                 [("A", PMOS), "VDD", ("B", PMOS), "Y"])
    n, p = b.n_nodes, b.p_nodes
    t1, w = lv.middle[1], lv.wire
    b.down_to_rail(n[2][1], n[2][2])
    b.up_to_rail(p[1][1], p[1][2])
    # The Y landing sits over the A pad by one Metal1 space.
    output_wire(b, lv, t1 - w, downward=False)
    # The second PMOS drain jumps back to Y on Metal2.
    y = shared_mid(p[0][2], p[2][2])
    b.jumper(p[0][1], y, p[2][1], y, compact=False)
    # A under the NMOS strip, where its pad reaches tracks 1 and 2 clear of the VSS drop, and B on a middle level
    b.column(0, lv.low_pad - lv.pad)
    b.pad(0, lv.low_pad)
    reach = b.nm("via1_size") // 2 + b.nm("metal1_endcap_via1")
    half = b.nm("via1_size") // 2 + b.nm("metal1_enclose_via1")
    b.pin("A", b.rect("Metal1", s.vertical_track_x(1) - reach, lv.low_pad - half,
                      s.vertical_track_x(2) + reach, lv.low_pad + half))
    input_pin(b, lv, "B", 1, t1, 3)
    return second_tracks(b)
