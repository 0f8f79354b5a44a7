import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from embias.layout import template

SUPPLIES = {"VDD", "VSS", "VBN", "VBP"}
# Via1 with its Metal1 enclosure (0.01 um beside, 0.05 um endcap) and its Metal2 pad.
VIA = 190
METAL1_SIDE, METAL1_END = 10, 50
METAL2_SIDE, METAL2_END = 5, 50
METAL2_SPACE = 210
LEAST_TRACKS = 2


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def nm(text):
    return round(float(text) * 1000)


def read_lef(path):
    """The macros of a LEF file: size, pin rectangles and obstructions per layer, in nm."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF not found: {path}")
    macros, macro, pin, layer, in_obs = [], None, None, None, False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.rstrip(";").split()
        if not words or line.startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            macro = Macro(words[1])
            macros.append(macro)
        elif key == "SIZE" and macro:
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"{path}:{number}: cannot read SIZE: {line}")
            macro.width, macro.height = nm(words[1]), nm(words[3])
        elif key == "PIN" and macro:
            pin = macro.pins.setdefault(words[1], {})
        elif key == "OBS" and macro:
            in_obs, pin = True, None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            if len(words) != 5 or not all(re.fullmatch(r"-?[0-9.]+", w) for w in words[1:]):
                raise LefError(f"{path}:{number}: cannot read RECT: {line}")
            box = db.Box(*(nm(w) for w in words[1:]))
            target = macro.obstructions if in_obs else pin
            if target is None or layer is None:
                raise LefError(f"{path}:{number}: RECT outside a PIN or OBS")
            target.setdefault(layer, []).append(box)
        elif key == "END":
            if len(words) == 1 and in_obs:
                in_obs = False
            elif len(words) == 2 and pin is not None and words[1] in (macro.pins if macro else {}):
                pin = None
            elif len(words) == 2 and macro and words[1] == macro.name:
                macro, pin, in_obs = None, None, False
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "CLASS", "ORIGIN", "FOREIGN", "SYMMETRY",
                     "SITE", "DIRECTION", "USE", "SHAPE", "PORT"):
            continue
        else:
            raise LefError(f"{path}:{number}: unexpected line: {line}")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def tracks(macro, slice_):
    return [slice_.vertical_track_x(i) for i in range(macro.width // slice_.site)]


def strap_keepout(macro, slice_):
    """The Metal2 of a strap's via stack on either rail, on every track of the macro.

    Where a Metal4 strap of the block flow crosses a rail of its own net, pdngen stacks vias down to the rail
    and pads their Metal2 to the Metal2 minimum area. A strap can land on any track of a placed slice."""
    region = db.Region()
    half = template.STRAP_WIDTH // 2
    for x in tracks(macro, slice_):
        for edge in (0, macro.height):
            region.insert(db.Box(x - half, edge - slice_.stack_half, x + half, edge + slice_.stack_half))
    return region


def landings(macro, slice_, straps=True):
    """Via1 points on Metal2 tracks that each signal pin offers, with Metal2 kept clear.

    With straps, the Metal2 of the supply straps' via stacks on the rails counts as Metal2 too."""
    metal2 = db.Region()
    for box in macro.obstructions.get("Metal2", []):
        metal2.insert(box)
    if straps:
        metal2 += strap_keepout(macro, slice_)
    found = {}
    for name, layers in macro.pins.items():
        if name in SUPPLIES:
            continue
        metal1 = db.Region()
        for box in layers.get("Metal1", []):
            metal1.insert(box)
        metal1.merge()
        points = []
        for x in tracks(macro, slice_):
            for y in range(metal1.bbox().bottom, metal1.bbox().top + 1, 5):
                if _fits(metal1, metal2, x, y):
                    points.append((x, y))
        found[name] = points
    return found


def _fits(metal1, metal2, x, y):
    half = VIA // 2
    for across, along in ((METAL1_END, METAL1_SIDE), (METAL1_SIDE, METAL1_END)):
        pad = db.Region(db.Box(x - half - across, y - half - along, x + half + across, y + half + along))
        if not (pad - metal1).is_empty():
            continue
        # The Metal2 pad runs along the vertical track.
        m2 = db.Box(x - half - METAL2_SIDE, y - half - METAL2_END, x + half + METAL2_SIDE, y + half + METAL2_END)
        clearance = db.Region(m2.enlarged(METAL2_SPACE - 1, METAL2_SPACE - 1))
        if (clearance & metal2).is_empty():
            return True
    return False


def short_of_tracks(macro, slice_, points):
    """A pin whose clear points lie on fewer tracks than the macro allows, up to LEAST_TRACKS."""
    return len({x for x, _ in points}) < min(LEAST_TRACKS, len(tracks(macro, slice_)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Every signal pin offers Via1 points on two Metal2 tracks, clear of the supply straps' via stacks.")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    slice_ = template.build()
    missing, narrow = [], []
    try:
        for path in args.lef:
            for macro in read_lef(path):
                for pin, points in landings(macro, slice_).items():
                    columns = sorted({x for x, _ in points})
                    if not points:
                        missing.append(f"{macro.name}/{pin}")
                        continue
                    if short_of_tracks(macro, slice_, points):
                        narrow.append(f"{macro.name}/{pin}")
                    x, y = points[len(points) // 2]
                    print(f"  {macro.name}/{pin}: {len(points)} via points on tracks "
                          f"{', '.join(f'{c / 1000:g}' for c in columns)}, e.g. x={x / 1000} y={y / 1000}")
    except LefError as error:
        print(f"PIN ACCESS ERROR {error}")
        return 2
    if missing or narrow:
        if missing:
            print(f"PIN ACCESS FAIL no Via1 on a Metal2 track clear of the strap via stacks: {', '.join(missing)}")
        if narrow:
            print(f"PIN ACCESS FAIL clear Via1 points on fewer than {LEAST_TRACKS} tracks: {', '.join(narrow)}")
        return 1
    print(f"PIN ACCESS PASS every signal pin offers Via1 points on {LEAST_TRACKS} Metal2 tracks, "
          "clear of the strap via stacks on the rails")
    return 0


if __name__ == "__main__":
    sys.exit(main())
