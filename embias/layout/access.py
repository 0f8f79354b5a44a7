import klayout.db as db

from embias.layout import pincheck

# Signal Metal1 keeps half a Metal1 space from the slice edge, so that abutted slices keep the whole space.
EDGE_HALF_SPACE = 90
SEARCH_STEP = 5


class AccessError(Exception):
    pass


def as_macro(b):
    """The pins and Metal2 of a drawn slice as the pin check reads them from a LEF."""
    metal2 = db.Region(b.cell.begin_shapes_rec(b.index("Metal2"))).merged()
    pins = {name: {layer: [box for shape_layer, box in shapes if shape_layer == layer] for layer in ("Metal1",)}
            for name, shapes in b.pins.items()}
    return pincheck.Macro(b.name, b.width, b.height, pins, {"Metal2": [p.bbox() for p in metal2.each()]})


def clear_tracks(b):
    points = pincheck.landings(as_macro(b), b.slice)
    return {name: sorted({x for x, _ in found}) for name, found in points.items()}


def _bar_fits(b, bar, own, others, rails):
    space, wide_space = b.nm("metal1_space"), b.nm("metal1_wide_space")
    if bar.left < EDGE_HALF_SPACE or bar.right > b.width - EDGE_HALF_SPACE:
        return False
    if not (db.Region(bar.enlarged(space - 1, space - 1)) & others).is_empty():
        return False
    if not (db.Region(bar.enlarged(wide_space - 1, wide_space - 1)) & rails).is_empty():
        return False
    # The pin's own Metal1 with the bar must leave no notch under the Metal1 space.
    return (own + db.Region(bar)).merged().space_check(space).is_empty()


def second_track(b, name):
    """A Metal1 bar from pin name's landing to the neighbouring Metal2 track, with a Via1 point there.

    The bar is one horizontal Via1 landing high, the via point keeps the slice's via floor from both rails,
    and the bar keeps the Metal1 spaces to every other shape. The nearest height to the landing is taken,
    the right-hand track before the left-hand one."""
    s = b.slice
    size, side, end = b.nm("via1_size"), b.nm("metal1_enclose_via1"), b.nm("metal1_endcap_via1")
    height, reach = size + 2 * side, size // 2 + end
    metal1 = db.Region(b.cell.begin_shapes_rec(b.index("Metal1"))).merged()
    pin_boxes = db.Region()
    for layer, box in b.pins[name]:
        pin_boxes.insert(box)
    own = metal1.interacting(pin_boxes)
    rails = db.Region()
    for supply in ("VDD", "VSS"):
        for layer, box in b.pins[supply]:
            rails.insert(box)
    others = metal1 - own - rails
    landing = clear_tracks(b)[name]
    if not landing:
        raise AccessError(f"{b.name}/{name} has no clear Via1 point to grow from")
    centre = (pin_boxes.bbox().bottom + pin_boxes.bbox().top) // 2
    tracks = [s.vertical_track_x(i) for i in range(b.width // s.site)]
    candidates = []
    for x0 in landing:
        for x1 in (x0 + s.site, x0 - s.site):
            if x1 not in tracks or x1 in landing:
                continue
            for y in range(s.via_floor, s.height - s.via_floor + 1, SEARCH_STEP):
                bar = db.Box(min(x0, x1) - reach, y - height // 2, max(x0, x1) + reach, y + height // 2)
                if (db.Region(bar) & own).is_empty():
                    continue
                candidates.append((abs(y - centre), x1 < x0, x0, y, bar))
    for _, _, _, y, bar in sorted(candidates, key=lambda c: c[:4]):
        if _bar_fits(b, bar, own, others, rails):
            b.pin(name, b.rect("Metal1", bar.left, bar.bottom, bar.right, bar.top))
            if len(clear_tracks(b)[name]) > len(landing):
                return bar
            raise AccessError(f"{b.name}/{name}: the bar at y={y} leaves no clear Via1 point on its new track")
    raise AccessError(f"{b.name}/{name}: no Metal1 bar reaches a second Metal2 track")


def second_tracks(b):
    """Every signal pin of a slice on at least two Metal2 tracks."""
    for name in sorted(b.pins):
        if name not in pincheck.SUPPLIES and len(clear_tracks(b)[name]) < pincheck.LEAST_TRACKS:
            second_track(b, name)
    return b
