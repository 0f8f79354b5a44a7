import pytest

from embias.models import stepcheck
from embias.models.stepcheck import StepCheckError


def figures_with(delays):
    return {"slews_ns": [0.0186, 0.0966], "loads_pf": [0.001, 0.0234],
            "arcs": {"A": {"rise": {"delay_ns": delays, "transition_ns": [[0.04, 0.2], [0.05, 0.2]]}}}}


def test_step_check_finds_the_worst_point_in_both_orders():
    reference = figures_with([[0.1, 0.2], [0.1, 0.2]])
    first = figures_with([[0.1075, 0.2], [0.1, 0.205]])
    share, where = stepcheck.compare(reference, first)
    assert share == pytest.approx(1.5) and "0.0186 ns, 0.001 pF" in where
    second = figures_with([[0.1, 0.205], [0.1075, 0.2]])
    share, where = stepcheck.compare(reference, second)
    assert share == pytest.approx(1.5) and "0.0966 ns, 0.001 pF" in where


def test_step_check_on_other_grids_fails():
    other = figures_with([[0.1, 0.2], [0.1, 0.2]])
    other["loads_pf"] = [0.001, 0.039]
    with pytest.raises(StepCheckError, match="different grids"):
        stepcheck.compare(figures_with([[0.1, 0.2], [0.1, 0.2]]), other)


def test_step_check_on_a_garbled_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"arcs": ')
    with pytest.raises(StepCheckError):
        stepcheck.load(path)
