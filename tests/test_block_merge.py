import os
from pathlib import Path

import klayout.db as db
import pytest

from embias.block import merge
from embias.block.merge import MergeError
from embias.layout import leaves, lef, template

CASES = Path(__file__).parent / "cases"
DEF = CASES / "route_block.def"
USED = ("embias_ringend", "embias_fill_1", "embias_c2keeper_1")
TECH = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leaves")
    tech = Path(os.environ.get("PDK_ROOT", "")) / TECH
    assert tech.is_file(), "the kit's technology LEF is not under PDK_ROOT"
    (folder / "embias_site.lef").write_text(lef.site(template.build()))
    lefs = [tech, folder / "embias_site.lef"]
    for name in USED:
        builder = leaves.write(name, folder / f"{name}.gds")
        lefs.append(folder / f"{name}.lef")
        lefs[-1].write_text(lef.macro(builder))
    return folder, lefs


def test_every_placed_cell_is_its_own_layout(views, tmp_path):
    folder, lefs = views
    out = tmp_path / "block.gds"
    used = merge.merge(DEF, lefs, [folder / f"{name}.gds" for name in USED], out)
    assert used == sorted(USED)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("embias_block")
    placed = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    assert set(USED) <= placed
    active = layout.find_layer(1, 0)
    keeper = layout.cell("embias_c2keeper_1")
    assert active is not None and not keeper.shapes(active).is_empty()
    # Four slices, four ring-ends and three fill sites, as the DEF places them.
    counts = {name: 0 for name in USED}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name in counts:
            counts[name] += 1
    assert counts == {"embias_ringend": 4, "embias_fill_1": 3, "embias_c2keeper_1": 4}


def test_a_cell_without_its_gds_is_an_error(views, tmp_path):
    folder, lefs = views
    with pytest.raises(MergeError, match="embias_c2keeper_1"):
        merge.merge(DEF, lefs, [folder / f"{name}.gds" for name in USED if name != "embias_c2keeper_1"],
                    tmp_path / "block.gds")


def test_a_missing_def_is_an_error(views, tmp_path):
    folder, lefs = views
    with pytest.raises(MergeError, match="no file"):
        merge.merge(tmp_path / "absent.def", lefs, [folder / f"{name}.gds" for name in USED], tmp_path / "block.gds")


def test_a_kit_without_the_layer_map_is_an_error(views, tmp_path, monkeypatch):
    folder, lefs = views
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MergeError, match="layer map"):
        merge.merge(DEF, lefs, [folder / f"{name}.gds" for name in USED], tmp_path / "block.gds")
