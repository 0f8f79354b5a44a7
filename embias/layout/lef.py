import klayout.db as db

OUTPUTS = {"Q", "Y"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND", "VBP": "POWER", "VBN": "GROUND"}


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


HEADER = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", ""]


def site(slice_):
    return "\n".join(HEADER + [
        "SITE EmbiasSite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(slice_.site)} BY {um(slice_.height)} ;",
        "END EmbiasSite",
        "",
        "END LIBRARY",
        "",
    ])


def obstructions(builder, layer_name, pin_layer):
    """Metal of one layer that no pin of the cell covers, as rectangles."""
    metal = db.Region(builder.cell.begin_shapes_rec(builder.index(layer_name))).merged()
    pins = db.Region()
    for shapes in builder.pins.values():
        for layer, box in shapes:
            if layer == pin_layer:
                pins.insert(box)
    return _boxes(metal - pins)


def _boxes(region):
    boxes = []
    for polygon in region.each():
        for part in db.Region(polygon).decompose_trapezoids():
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


# Classes of the cells that are not plain core cells.
CLASSES = {"embias_ringend": "ENDCAP PRE", "embias_fill_1": "CORE SPACER"}


def macro(builder):
    name, width, height = builder.name, builder.width, builder.height
    lines = HEADER + [
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(name, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE EmbiasSite ;",
    ]
    # The schematic's order: inputs, outputs, VDD, VSS, VBN, VBP.
    signals = sorted((pin for pin in builder.pins if pin not in SUPPLIES), key=lambda pin: (pin in OUTPUTS, pin))
    order = signals + ["VDD", "VSS", "VBN", "VBP"]
    for pin in order:
        if pin in SUPPLIES:
            direction, use = "INOUT", SUPPLIES[pin]
        else:
            direction, use = ("OUTPUT" if pin in OUTPUTS else "INPUT"), "SIGNAL"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if pin in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, box in builder.pins[pin]:
            lines += [f"      LAYER {layer} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {pin}"]
    obs = []
    for layer, pin_layer in (("Metal1", "Metal1"), ("Metal2", None), ("Metal3", "Metal3")):
        boxes = obstructions(builder, layer, pin_layer)
        if boxes:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {rect(box)}" for box in boxes]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
