import argparse
import shutil
from pathlib import Path

import klayout.db as db

from embias.layout import arrays, leaves, lef, slicedoc, template
from embias.study import leakage, switchbench

ROOT = Path(__file__).resolve().parent.parent


def build(out):
    gds, lefs = out / "gds", out / "lef"
    gds.mkdir(parents=True, exist_ok=True)
    lefs.mkdir(parents=True, exist_ok=True)
    slice_ = template.build()
    for name, draw in leaves.LEAVES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        builder = draw(layout, slice_)
        layout.write(str(gds / f"{name}.gds"))
        (lefs / f"{name}.lef").write_text(lef.macro(builder))
    (lefs / "embias_site.lef").write_text(lef.site(slice_))
    arrays.write(gds / "embias_arrays.gds")
    leakage.write_bench(out / "benches" / "leakage.sp", gds)
    switchbench.write_bench(out / "benches" / "switch.sp", gds)
    return sorted(p.name for p in lefs.iterdir())


def main():
    parser = argparse.ArgumentParser(description="Draw the EMBIAS leaves and write their views.")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--update", action="store_true",
                        help="copy the built LEF and bench decks into lef/ and benches/, and rewrite doc/slice.rst")
    args = parser.parse_args()
    out = Path(args.out)
    names = build(out)
    if args.update:
        (ROOT / "lef").mkdir(exist_ok=True)
        for name in names:
            shutil.copy(out / "lef" / name, ROOT / "lef" / name)
        for deck in ("leakage.sp", "switch.sp"):
            shutil.copy(out / "benches" / deck, ROOT / "benches" / deck)
        slicedoc.write(ROOT / "doc" / "slice.rst")
    print(f"built {len(names)} LEF views and GDS under {out}")


if __name__ == "__main__":
    main()
