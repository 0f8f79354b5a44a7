from pathlib import Path

import pytest

from embias.models import characterise
from embias.study import bodycharge, leakage
from embias.study.bodycharge import Charges, ChargeError, Move
from embias.study.junctions import Junctions

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "diodes_small.lib"
CELL = "embias_c2reset_1"

# Measured on the GDS of the resettable C2 (Standby study, section Isolation junctions)
C2RESET = Junctions(CELL, 8.592, 9.6, 24.192, 9.6)
C2RESET_SWAPPED = Junctions(CELL, 9.6, 8.592, 9.6, 24.192)

VBN_MOVE = Move("VBN", -3.0, 0.0, 0.0)
VBP_MOVE = Move("VBP", 3.0, 0.0, 0.0)


def kit_library():
    return bodycharge.read_library(bodycharge.library_path())


# DIODE LIBRARY

def test_small_library_reads_its_subcircuits():
    library = bodycharge.read_library(SMALL)
    assert sorted(library) == ["ddnwpsub", "dpwdnw"]
    assert library["dpwdnw"].ports == ("isosub", "nwell")
    assert library["dpwdnw"].models["dcap_mod"]["cjsw"] == "1e-16"


def test_kit_dpwdnw_takes_3_um_off_the_sidewall():
    (junction,) = bodycharge.kit_junctions(kit_library(), "dpwdnw", {"aw": 8.592e-12, "pw": 9.6e-6})
    assert junction.name == "dincaparea"
    assert (junction.anode, junction.cathode) == ("isosub", "nwell")
    assert junction.area == pytest.approx(8.592)
    assert junction.perimeter == pytest.approx(6.6)
    assert junction.bottom == pytest.approx((967.2e-18, 0.3436, 0.7312))
    assert junction.sidewall == pytest.approx((436e-18, 0.3234, 0.7036))


def test_kit_ddnwpsub_keeps_its_corner_and_area_diodes():
    found = bodycharge.kit_junctions(kit_library(), "ddnwpsub", {"ab": 24.192e-12, "pb": 9.6e-6})
    assert [junction.name for junction in found] == ["doutcapcorner", "doutcaparea"]
    corner, area = found
    assert corner.bottom is None
    assert corner.perimeter == pytest.approx(14.4)
    assert corner.sidewall == pytest.approx((389.8354e-18, 0.3029153, 0.51))
    assert area.sidewall == pytest.approx((471.3008e-18, 0.2842892, 0.6372219))


@pytest.mark.parametrize("case, message", [
    ("missing.lib", "no diode library"),
    ("diodes_unclosed.lib", "opens inside dpwdnw"),
    ("diodes_garbled.lib", "cannot split"),
])
def test_unreadable_library_fails(case, message):
    with pytest.raises(ChargeError, match=message):
        bodycharge.read_library(CASES / case)


@pytest.mark.parametrize("case, name, given, message", [
    ("diodes_no_mjsw.lib", "dpwdnw", {"aw": 1e-11, "pw": 5e-6}, "gives cjsw but no mjsw"),
    ("diodes_unparsed.lib", "dpwdnw", {"aw": 1e-11, "pw": 5e-6}, "unparsed statement"),
    ("diodes_small.lib", "nokit", {}, "no subcircuit nokit"),
    ("diodes_small.lib", "dpwdnw", {"aw": 1e-11, "area": 5e-6}, "no parameter area"),
])
def test_missing_parameter_or_statement_fails(case, name, given, message):
    library = bodycharge.read_library(CASES / case)
    with pytest.raises(ChargeError, match=message):
        bodycharge.kit_junctions(library, name, given)


@pytest.mark.parametrize("text, value", [("3u", 3e-6), ("(w-2.1u)*2", 1.8e-6), ("1.0e-10", 1e-10),
                                         ("sqrt(4)*ln(1)+2**3", 8.0), ("(x<0.6)", 1.0)])
def test_expressions(text, value):
    assert bodycharge.evaluate(text, {"w": 3e-6, "x": 0.0}) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [("pwz-3", "pwz"), ("__import__('os')", "other than arithmetic"),
                                           ("ln(xds)", "cannot evaluate"), ("3u +", "cannot parse")])
def test_bad_expression_fails(text, message):
    with pytest.raises(ChargeError, match=message):
        bodycharge.evaluate(text, {"xds": 0.0})


# HAND FORMULA

def test_depletion_charge_of_a_step_like_junction():
    # M = 1/2, VJ = 1 V, -3 V: 1 fF x 1 V x (1 - sqrt(4)) / (1/2) = -2 fC
    assert bodycharge.depletion_charge(1e-15, 0.5, 1.0, -3.0) == pytest.approx(-2e-15)


def test_depletion_charge_of_a_linearly_graded_junction():
    # M = 1/3, VJ = 0.5 V, -3.5 V: 1 fF x 0.5 V x (1 - 8^(2/3)) / (2/3) = -2.25 fC
    assert bodycharge.depletion_charge(1e-15, 1 / 3, 0.5, -3.5) == pytest.approx(-2.25e-15)


def test_forward_bias_fails():
    with pytest.raises(ChargeError, match="forward bias"):
        bodycharge.depletion_charge(1e-15, 0.5, 1.0, 0.1)


def test_temperature_at_tnom_leaves_the_junction_alone():
    assert bodycharge.at_temperature(1e-15, 0.34, 0.73, 27, 27) == pytest.approx((1e-15, 0.73))
    capacitance, potential = bodycharge.at_temperature(1e-15, 0.34, 0.73, 27, 125)
    assert capacitance > 1e-15 and potential < 0.73


def test_leaf_charge_from_the_small_library():
    library = bodycharge.read_library(SMALL)
    placed = bodycharge.leaf_diodes(library, Junctions("leaf", 10.0, 5.0, 20.0, 5.0))
    # dpwdnw: 10 um2 x 2 fC + (5 - 3) um x 0.2 fC; ddnwpsub: 20 um2 x 0.2 fC + 5 um x 0.4 fC
    assert bodycharge.hand_charge(placed, VBN_MOVE, 27) == pytest.approx(20.4e-15)
    assert bodycharge.hand_charge(placed, VBP_MOVE, 27) == pytest.approx(-(20.4e-15 + 6e-15))


def test_leaf_without_an_isolated_pwell_has_no_vbn_charge():
    placed = bodycharge.leaf_diodes(bodycharge.read_library(SMALL), Junctions("leaf", 0.0, 0.0, 20.0, 5.0))
    assert bodycharge.hand_charge(placed, VBP_MOVE, 27) == pytest.approx(-6e-15)
    assert bodycharge.hand_charge(placed, VBN_MOVE, 27) == 0


# COMPARISON

def charges(hand, isolation, move=VBN_MOVE):
    return Charges(move, hand, isolation, isolation * 1.3)


@pytest.mark.parametrize("isolation, holds", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_share_either_side_of_the_limit(isolation, holds):
    assert bodycharge.agrees(charges(1e-15, isolation * 1e-15)) is holds


@pytest.mark.parametrize("isolation, holds", [(0.0, True), (1e-18, False), (-1e-18, False)])
def test_zero_hand_charge_needs_zero_isolation(isolation, holds):
    assert bodycharge.agrees(charges(0.0, isolation)) is holds


@pytest.mark.parametrize("vbn, vbp, marked", [(1.05, 1.0, 0), (1.0, 1.05, 1)])
def test_either_move_past_the_share_fails(vbn, vbp, marked):
    rows = [charges(1e-15, vbn * 1e-15), charges(-2e-15, vbp * -2e-15, VBP_MOVE)]
    corner = characterise.Corner("tt", "tt", 1.2, 25, {})
    holds, lines = bodycharge.report(CELL, corner, "A=0", rows)
    assert not holds
    body = lines[3:5]
    assert "past 2%" in body[marked] and "past" not in body[1 - marked]
    assert "do not agree" in lines[-1]


def test_corner_without_standby_bias_fails():
    corner = characterise.Corner("nokit", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})
    with pytest.raises(ChargeError, match="vrbn, vrbp"):
        bodycharge.moves(corner)


def test_moves_of_tt():
    vbn, vbp = bodycharge.moves(characterise.corners()["tt"])
    assert (vbn.before, vbn.after, vbn.held) == (-0.4, 0.0, 1.2)
    assert (vbp.before, vbp.after, vbp.held) == (1.6, 1.2, 0.0)


@pytest.mark.parametrize("cell, held", [(CELL, ((0, 0, 1), 0)), ("embias_inv_1", ((0,), 1)),
                                        ("embias_fill_1", ((), None))])
def test_inputs_at_rest(cell, held):
    assert bodycharge.held_state(leakage.LEAVES[cell]) == held


# COMMAND LINE

def canned(hand_share):
    def run(cell, corner_name, *args):
        corner = characterise.corners()[corner_name]
        vbn, vbp = bodycharge.moves(corner)
        return corner, "A=0 B=0 RN=1, Q=0", [Charges(vbn, 3e-15 * hand_share, 3e-15, 4e-15),
                                             Charges(vbp, -6e-15, -6e-15, -8e-15)]
    return run


@pytest.mark.parametrize("hand_share, code", [(1.0, 0), (2.0, 1)])
def test_exit_code_follows_the_comparison(monkeypatch, capsys, hand_share, code):
    monkeypatch.setattr(bodycharge, "run", canned(hand_share))
    assert bodycharge.main([]) == code
    assert "VBN -0.4 to 0 V" in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [(["--corner", "nokit"], "no corner nokit"),
                                           (["embias_c2nokit_1"], "no leaf embias_c2nokit_1")])
def test_command_that_cannot_run_exits_2(capsys, argv, message):
    assert bodycharge.main(argv) == 2
    assert message in capsys.readouterr().err


def test_missing_netlist_exits_2(tmp_path, capsys):
    assert bodycharge.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "run")]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_missing_kit_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert bodycharge.main(["--out", str(tmp_path / "run")]) == 2
    assert "no diode library" in capsys.readouterr().err


# SIMULATED RUN

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    for folder, suffix in (("extracted", "spice"), ("gds", "gds")):
        path = ROOT / "build" / folder / f"{CELL}.{suffix}"
        assert path.is_file(), f"no {path}; the simulated run needs the built and extracted leaf"
    corner, state, rows = bodycharge.run(CELL, "tt", tmp_path_factory.mktemp("bodycharge"))
    return dict((row.move.net, row) for row in rows)


def wiring_to_vbn(path):
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and "VBN" in words[1:3]:
            total += float(words[3])
    return total


def test_simulated_isolation_meets_the_hand_charge(typical):
    for row in typical.values():
        assert bodycharge.agrees(row)
        assert row.ratio == pytest.approx(1.0, abs=0.002)
    assert typical["VBN"].isolation > 0 > typical["VBP"].isolation


def test_own_share_on_vbn(typical):
    row = typical["VBN"]
    assert 0.10 <= row.own_share <= 0.50
    # The leaf's wiring to VBN alone holds this much, and its NMOS junctions add more.
    assert row.own > 0.4 * wiring_to_vbn(ROOT / "build" / "extracted" / f"{CELL}.spice")


@pytest.mark.parametrize("wrong", ["swapped", "doubled"])
def test_wrong_hand_figures_are_caught_on_each_move(typical, wrong):
    library = kit_library()
    figures = C2RESET_SWAPPED if wrong == "swapped" else C2RESET
    placed = bodycharge.leaf_diodes(library, figures)
    for row in typical.values():
        hand = bodycharge.hand_charge(placed, row.move, 25) * (2 if wrong == "doubled" else 1)
        assert not bodycharge.agrees(Charges(row.move, hand, row.isolation, row.whole))


# THE FIFO'S LOAD

def test_fifo_load_is_the_wells_by_hand_and_the_counted_leaves(tmp_path):
    corner, rows = bodycharge.fifo_load("tt", tmp_path)
    library = bodycharge.read_library(bodycharge.library_path())
    row_well = Junctions("row", 151.2192, 172.54, 0.0, 0.0)
    stack = Junctions("stack", 0.0, 0.0, 3522.3552, 255.36)
    own = {"VBN": 0.0, "VBP": 0.0}
    for cell, count in (("embias_c2reset_1", 64), ("embias_inv_1", 72), ("embias_nand2_1", 32),
                        ("embias_c2keeper_1", 24)):
        for charges in bodycharge.run(cell, "tt", tmp_path)[2]:
            own[charges.move.net] += count * charges.own
    for move, isolation, leaves in rows:
        by_hand = 8 * bodycharge.hand_charge(bodycharge.leaf_diodes(library, row_well), move, corner.temp)
        by_hand += bodycharge.hand_charge(bodycharge.leaf_diodes(library, stack), move, corner.temp)
        assert isolation == pytest.approx(by_hand, rel=1e-6)
        assert leaves == pytest.approx(own[move.net], rel=1e-9)
    assert [move.net for move, _, _ in rows] == ["VBN", "VBP"]
