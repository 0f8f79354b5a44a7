from embias.layout import template
from embias.layout.builder import Builder
from embias.layout.c2 import levels


def ringend(layout, slice_=None):
    b = Builder(layout, "embias_ringend", template.RINGEND_SITES, slice_)
    b.frame(ring=False)
    s, lv = b.slice, levels(b.slice)
    # VBP tap off the inner side, well inside the NWell, so that the ring is tied in every row.
    xc = b.width // 2 - s.site // 4
    b.ntap(xc - lv.tap_width // 2, xc + lv.tap_width // 2,
           s.vbp_y - lv.tap_height // 2, s.vbp_y + lv.tap_height // 2)
    b.body_stack(xc, s.vbp_y, s.vbp_y)
    return b
