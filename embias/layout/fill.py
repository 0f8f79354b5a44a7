from embias.layout.builder import Builder


def fill(layout, slice_=None):
    b = Builder(layout, "embias_fill_1", 1, slice_)
    b.frame()
    return b
