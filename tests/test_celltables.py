import pytest

from embias.models import celltables
from embias.models.libertytables import LibertyError


def test_table_columns_fit_their_widest_entry():
    text = celltables.rst_table(["cell", "ps"], [["embias_c2keeper_1", 160]])
    rule, header, _, row, _ = text.splitlines()
    assert rule == "=================  ==="
    assert row == "embias_c2keeper_1  160"


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError):
        celltables.main(["--lib", str(tmp_path), "--figures", str(tmp_path)])
