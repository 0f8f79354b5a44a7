import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class MergeError(Exception):
    pass


def kit_map():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / KIT_MAP
    if not root or not path.is_file():
        raise MergeError(f"the kit's LEF/DEF layer map is not under PDK_ROOT ({root!r})")
    return path


def merge(def_path, lefs, gds_files, out, top="embias_block"):
    """The routed DEF in GDS, each placed cell taken from its own leaf GDS rather than its LEF view."""
    for path in [def_path, *lefs, *gds_files]:
        if not Path(path).is_file():
            raise MergeError(f"no file {path}")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_map())
    config.read_lef_with_def = False
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_files]
    # Take every macro from its GDS: a LEF view in its place would pass DRC and fail LVS.
    config.macro_resolution_mode = 2
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise MergeError(f"cannot read {def_path}: {error}") from None
    if layout.cell(top) is None:
        raise MergeError(f"{def_path} holds no design {top}")
    masters = {layout.cell(index).name for index in layout.cell(top).each_child_cell()}
    leaves = {Path(path).stem for path in gds_files}
    missing = sorted(name for name in masters if name.startswith("embias_") and name not in leaves)
    if missing:
        raise MergeError(f"no leaf GDS for {', '.join(missing)}")
    for name in sorted(masters & leaves):
        if layout.cell(name).is_empty():
            raise MergeError(f"{name} is empty in the merged layout")
    layout.write(str(out))
    return sorted(masters & leaves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the routed block's DEF with the leaf GDS.")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        used = merge(args.def_path, args.lef, args.gds, args.out)
    except MergeError as error:
        print(f"MERGE ERROR {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.out} with {', '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
