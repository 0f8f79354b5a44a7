import json
import math
import shutil
from pathlib import Path

import pytest

from embias.study import paperstudy
from embias.study.paperstudy import (EDGES, PAPER, PAPER_ORDER, PINS, BenchFigures, PaperStudyError, WiringRow,
                                     agrees, order)

CASES = Path(__file__).resolve().parent / "cases"
BASE = CASES / "paper_tt.json"
CELL = "embias_c2sutherland_1"
CELLS = list(paperstudy.TOPOLOGIES) + [paperstudy.KIT]


@pytest.fixture(scope="module")
def figures():
    return paperstudy.read_figures(BASE, CELL)


def write_figures(folder, cell, delay_scale=1.0, change=None):
    data = json.loads(BASE.read_text())
    data["cell"] = cell
    for pin in PINS:
        for edge in EDGES:
            table = data["arcs"][pin][edge]
            table["delay_ns"] = [[value * delay_scale for value in row] for row in table["delay_ns"]]
    if change:
        change(data)
    path = Path(folder) / cell / "tt.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def study_tree(tmp_path, wiring_ff=0.5):
    for scale, cell in zip((1.0, 0.8, 1.2, 1.1), CELLS):
        write_figures(tmp_path / "figures", cell, scale)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in list(paperstudy.TOPOLOGIES) + list(paperstudy.KIT_PARTS):
        shutil.copy(CASES / "paper_caps.spice", extracted / f"{cell}.spice")
    report = json.loads((CASES / "paper_report.json").read_text())
    for cell in paperstudy.TOPOLOGIES:
        report["figures"][f"{cell}.wiring_fF"] = wiring_ff
    (tmp_path / "report.json").write_text(json.dumps(report))
    return ["--figures", str(tmp_path / "figures"), "--report", str(tmp_path / "report.json"),
            "--extracted", str(extracted), "--lef", str(CASES / "paper_kit.lef"), "--out", str(tmp_path / "out")]


# CHARACTERISED FIGURES

def test_figures_at_the_table_points(figures):
    assert paperstudy.delay(figures, 0.0186, 0.001) == pytest.approx(0.112)
    # 15 fF is 0.625 of the way from 1 to 23.4 fF: A rise 131.25, A fall 151.25, B 4 ps slower.
    assert paperstudy.load_curve(figures, [0.015])[0] == pytest.approx(0.14325)
    assert paperstudy.energy(figures, "rise", 0.0186, 0.015) == pytest.approx(0.0066)
    assert paperstudy.energy(figures, "fall", 0.0186, 0.015) == pytest.approx(0.0132)
    assert paperstudy.pin_capacitance(figures, "A") == pytest.approx(0.0041)
    assert paperstudy.pin_capacitance(figures, "B") == pytest.approx(0.0037)
    assert paperstudy.leakage(figures) == pytest.approx(125.0)


def test_chords_over_the_tables(figures):
    assert paperstudy.load_sensitivity(figures) == pytest.approx((0.522 - 0.112) / (0.2 - 0.001))
    assert paperstudy.transition_sensitivity(figures) == pytest.approx((0.142 - 0.112) / (0.2 - 0.0186))


def drop_energy(data):
    del data["energy_pj"]["B"]["fall"]


def text_in_a_row(data):
    data["arcs"]["A"]["fall"]["delay_ns"][1][2] = "0.57"


def five_states(data):
    data["leakage_pw"].pop()


def loads_out_of_order(data):
    data["loads_pf"] = [0.001, 0.2, 0.0234]


def short_row(data):
    data["energy_pj"]["A"]["rise"][0].pop()


def no_capacitance(data):
    del data["capacitance_pf"]["A"]["rise"]["mean"]


@pytest.mark.parametrize("change, message", [
    (drop_energy, "energy_pj.B.fall"),
    (text_in_a_row, "not a number"),
    (five_states, "6 states"),
    (loads_out_of_order, "not increasing"),
    (short_row, "values row 1"),
    (no_capacitance, "capacitance_pf.A.rise.mean"),
])
def test_broken_figures_fail(tmp_path, change, message):
    path = write_figures(tmp_path, CELL, change=change)
    with pytest.raises(PaperStudyError, match=message):
        paperstudy.read_figures(path, CELL)


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "missing.json", CELL, "no characterised figures"),
    (CASES / "paper_garbled.json", CELL, "not valid JSON"),
    (BASE, "embias_c2nokit_1", "not embias_c2nokit_1 at tt"),
])
def test_unreadable_figures_fail(path, cell, message):
    with pytest.raises(PaperStudyError, match=message):
        paperstudy.read_figures(path, cell)


def test_tables_starting_at_other_transitions_fail(tmp_path):
    write_figures(tmp_path, CELL)
    write_figures(tmp_path, "embias_c2keeper_1", change=lambda data: data.update(slews_ns=[0.02, 0.2]))
    with pytest.raises(PaperStudyError, match="different input transitions"):
        paperstudy.read_all(tmp_path, [CELL, "embias_c2keeper_1"])


# RANKING

def test_order_in_both_orders():
    assert order({"keeper": 1.0, "Sutherland": 2.0, "van Berkel": 3.0}) == ["keeper", "Sutherland", "van Berkel"]
    assert order({"keeper": 3.0, "Sutherland": 2.0, "van Berkel": 1.0}) == ["van Berkel", "Sutherland", "keeper"]


def test_agreement_with_strict_and_level_orders():
    strict = (("keeper",), ("Sutherland",), ("van Berkel",))
    assert agrees({"keeper": 1.0, "Sutherland": 2.0, "van Berkel": 3.0}, strict)
    assert not agrees({"keeper": 2.0, "Sutherland": 1.0, "van Berkel": 3.0}, strict)
    level = (("Sutherland", "van Berkel"), ("keeper",))
    assert agrees({"Sutherland": 1.0, "van Berkel": 1.01, "keeper": 2.0}, level)
    assert agrees({"Sutherland": 1.01, "van Berkel": 1.0, "keeper": 2.0}, level)
    assert not agrees({"van Berkel": 1.0, "keeper": 1.5, "Sutherland": 2.0}, level)
    with pytest.raises(PaperStudyError, match="different topologies"):
        agrees({"Sutherland": 1.0, "nokit": 2.0, "keeper": 3.0}, level)


@pytest.mark.parametrize("greater, same", [(1.049, True), (1.051, False)])
def test_level_group_just_inside_and_just_past(greater, same):
    level = (("Sutherland", "van Berkel", "keeper"),)
    assert agrees({"Sutherland": 1.0, "van Berkel": greater, "keeper": 1.02}, level) is same
    assert agrees({"Sutherland": greater, "van Berkel": 1.0, "keeper": 1.02}, level) is same


def test_paper_orders_of_the_tables_follow_its_figures():
    for key, figure in (("area", lambda cell: cell.area_um2), ("wiring", lambda cell: cell.wiring_ff),
                        ("pin", lambda cell: sum(cell.pin_ff)), ("energy_rise", lambda cell: cell.power_fw[0]),
                        ("energy_fall", lambda cell: cell.power_fw[1]), ("leakage", lambda cell: cell.leakage_nw)):
        computed = order({name: figure(cell) for name, cell in PAPER.items()})
        assert PAPER_ORDER[key] == tuple((name,) for name in computed), key


@pytest.mark.parametrize("values, ours, same", [
    ((1.0, 1.02, 3.0), "Sutherland < van Berkel < keeper", "yes"),
    ((1.0, 2.0, 3.0), "Sutherland < van Berkel < keeper", "no"),
    ((3.0, 2.0, 1.0), "keeper < van Berkel < Sutherland", "no"),
])
def test_ranking_table_in_both_orders(values, ours, same):
    ranked = {cell: {key: value for key, _, _ in paperstudy.RANKED}
              for cell, value in zip(paperstudy.TOPOLOGIES, values)}
    lines = paperstudy.ranking_table(ranked).splitlines()
    load_row = next(line for line in lines if line.startswith("load sensitivity"))
    assert ours in load_row and load_row.split()[-1] == same


# LAYOUT FIGURES

def test_capacitor_sum_reads_every_notation():
    assert paperstudy.capacitor_sum(CASES / "paper_caps.spice") == pytest.approx(0.5)


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no extracted netlist"),
    ("paper_caps_garbled.spice", "'{cq}' is not a SPICE number"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(PaperStudyError, match=message):
        paperstudy.capacitor_sum(CASES / name)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("* bare\n.subckt bare A Y\nR0 A Y 1k\n.ends bare\n")
    with pytest.raises(PaperStudyError, match="holds no capacitor"):
        paperstudy.capacitor_sum(path)


@pytest.mark.parametrize("summed, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_wiring_limit(summed, passed):
    assert WiringRow(CELL, summed, 1.0).passed is passed


def test_kit_area_from_the_lef():
    assert paperstudy.kit_area(CASES / "paper_kit.lef") == pytest.approx(12.0)
    with pytest.raises(PaperStudyError, match="no SIZE for sg13g2_nokit_1"):
        paperstudy.kit_area(CASES / "paper_kit.lef", ("sg13g2_inv_1", "sg13g2_nokit_1"))


@pytest.mark.parametrize("text, message", [
    (None, "no LEF file"),
    ("MACRO sg13g2_inv_1\n  SIZE 1.44 3.78 ;\nEND sg13g2_inv_1\n", "SIZE line not read"),
    ("MACRO sg13g2_inv_1\n  SIZE 1.44 BY x ;\nEND sg13g2_inv_1\n", "SIZE line not read"),
])
def test_bad_lef_fails(tmp_path, text, message):
    path = tmp_path / "kit.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PaperStudyError, match=message):
        paperstudy.kit_area(path)


def test_kit_area_of_the_installed_kit():
    assert paperstudy.kit_area(paperstudy.kit_lef()) == pytest.approx(27.216)


def test_report_without_a_figure_fails():
    with pytest.raises(PaperStudyError, match="embias_ringend.wiring_fF"):
        paperstudy.signoff_figures(CASES / "paper_report.json", ["embias_ringend"])
    with pytest.raises(PaperStudyError, match="no signoff report"):
        paperstudy.signoff_figures(CASES / "missing.json", [CELL])
    with pytest.raises(PaperStudyError, match="holds no figures"):
        paperstudy.signoff_figures(CASES / "paper_garbled.json", [CELL])


# COMMAND

def test_tables_command(tmp_path, capsys):
    assert paperstudy.main(["tables"] + study_tree(tmp_path)) == 0
    out = capsys.readouterr().out
    assert ["kit", "reference", "12.00", "1.50"] in [line.split() for line in out.splitlines()]
    load_row = next(line for line in out.splitlines() if line.startswith("load sensitivity"))
    assert "van Berkel < Sutherland < keeper" in load_row


@pytest.mark.parametrize("wiring_ff", [0.5 * 1.011, 0.5 * 0.989])
def test_tables_with_a_capacitor_sum_off_fail(tmp_path, capsys, wiring_ff):
    assert paperstudy.main(["tables"] + study_tree(tmp_path, wiring_ff)) == 1
    assert "PAPERSTUDY FAIL" in capsys.readouterr().out


def test_tables_without_the_kit_reference_fail(tmp_path, capsys):
    arguments = study_tree(tmp_path)
    (tmp_path / "figures" / paperstudy.KIT / "tt.json").unlink()
    assert paperstudy.main(["tables"] + arguments) == 2
    assert "embias_kitref_c2" in capsys.readouterr().err


def test_plots_are_written(tmp_path):
    assert paperstudy.main(["plots"] + study_tree(tmp_path)) == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["figure4a.png", "figure4b.png"]


# SECOND SIMULATION

def test_bench_walk_switches_q_once_per_pin_and_edge():
    edges = paperstudy.bench_edges()
    assert [(edge.pin, edge.after) for edge in edges if edge.switches] == [("A", 1), ("A", 0), ("B", 1), ("B", 0)]
    for edge in edges:
        if edge.switches:
            assert edge.rising == bool(edge.after)


def test_bench_walk_missing_an_edge_fails():
    with pytest.raises(PaperStudyError, match="not once per pin and edge"):
        paperstudy.bench_edges((("A", 1), ("B", 1), ("A", 0), ("B", 0)))


def bench_from(figures, transition, delay_scale=1.0, energy_scale=1.0, exchange=False):
    def other(edge):
        return {"rise": "fall", "fall": "rise"}[edge] if exchange else edge
    delays = {(pin, edge): figures.delays[(pin, other(edge))].at(transition, 0.015) * delay_scale
              for pin in PINS for edge in EDGES}
    energies = {(pin, edge): figures.energies[(pin, other(edge))].at(transition, 0.015) * energy_scale
                for pin in PINS for edge in EDGES}
    return BenchFigures(transition, delays, energies)


def failed(figures, **bench):
    rows = paperstudy.compare(figures, bench_from(figures, 0.05, **bench), bench_from(figures, 0.0186, **bench))
    return [row.label.split(",")[0] for row in rows if not row.passed]


def test_bench_equal_to_the_tables_passes(figures):
    rows = paperstudy.compare(figures, bench_from(figures, 0.05), bench_from(figures, 0.0186))
    assert len(rows) == 6 and all(math.isclose(row.difference, 0, abs_tol=1e-12) for row in rows)


@pytest.mark.parametrize("scale, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_delay_limit(figures, scale, passed):
    delays = {"average delay", "delay Q rise", "delay Q fall", "plotted delay"}
    assert set(failed(figures, delay_scale=scale)) == (set() if passed else delays)


@pytest.mark.parametrize("scale, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_energy_limit(figures, scale, passed):
    energies = {"internal energy Q rise", "internal energy Q fall"}
    assert set(failed(figures, energy_scale=scale)) == (set() if passed else energies)


def test_exchanged_edges_fail(figures):
    assert set(failed(figures, exchange=True)) == {"delay Q rise", "delay Q fall", "internal energy Q rise",
                                                   "internal energy Q fall"}


@pytest.mark.parametrize("bench", [{"delay_scale": 2.0}, {"delay_scale": 0.5}, {"energy_scale": 2.0},
                                   {"energy_scale": 0.5}])
def test_factor_of_two_fails(figures, bench):
    assert failed(figures, **bench)


def test_delay_from_the_hold_edge_before_fails(figures):
    at = bench_from(figures, 0.05)
    at.delays[("A", "rise")] += paperstudy.EDGE_SPACING_NS
    rows = paperstudy.compare(figures, at, bench_from(figures, 0.0186))
    assert [row.label for row in rows if not row.passed] == ["average delay, 50 ps", "delay Q rise, 50 ps"]


def test_measurement_that_failed_is_an_error():
    log = ("delay_0_a_rise      =  1.519903e-10 targ=  5.193655e-09 trig=  5.041665e-09\n"
           "Error: measure  charge_0_a_rise  : out of interval\n")
    assert paperstudy.measurements(log, ["delay_0_a_rise"]) == {"delay_0_a_rise": 1.519903e-10}
    with pytest.raises(PaperStudyError, match="could not measure charge_0_a_rise"):
        paperstudy.measurements(log, ["delay_0_a_rise", "charge_0_a_rise"])


@pytest.mark.parametrize("level, passed", [(1.081, True), (1.079, False), (0.119, True), (0.121, False)])
def test_q_level_at_the_end_of_a_window(level, passed):
    edges = paperstudy.bench_edges()
    values = {f"level_0_{n}": edge.after * 1.2 for n, edge in enumerate(edges)}
    for edge in edges:
        if edge.switches:
            tag = f"0_{edge.pin.lower()}_{'rise' if edge.after else 'fall'}"
            values.update({f"delay_{tag}": 1e-10, f"charge_{tag}": -2e-14})
    changed = 1 if level > 0.6 else 3       # edges 2 and 4 leave Q high and low
    assert edges[changed].after == (level > 0.6)
    values[f"level_0_{changed}"] = level
    if passed:
        assert paperstudy.bench_figures(values, (0.05,), 0.015)
    else:
        with pytest.raises(PaperStudyError, match=f"after edge {changed + 1}"):
            paperstudy.bench_figures(values, (0.05,), 0.015)


def test_netlist_with_other_ports_fails():
    with pytest.raises(PaperStudyError, match="has ports A Q VDD VSS"):
        paperstudy.subckt_ports(CASES / "paper_caps.spice", "paper_caps")
    with pytest.raises(PaperStudyError, match="no subcircuit embias_c2nokit_1"):
        paperstudy.subckt_ports(CASES / "paper_caps.spice", "embias_c2nokit_1")


def test_bench_on_a_switch_level_c_element(tmp_path):
    # 1 kOhm into 15 + 5 fF: 13.9 ps to 50 percent, 5 fF of internal charge on a rising Q (7.2 fJ)
    # and 3 fF on a falling one (4.32 fJ).
    deck, names = paperstudy.bench_deck(CASES / "paper_c2_ideal.spice", "paper_c2_ideal", (0.05,), 0.015)
    log = paperstudy.run_bench(tmp_path, deck)
    (bench,) = paperstudy.bench_figures(paperstudy.measurements(log, names), (0.05,), 0.015)
    for pin in PINS:
        for edge in EDGES:
            assert bench.delays[(pin, edge)] == pytest.approx(1e3 * 20e-15 * math.log(2) * 1e9, rel=0.05)
        assert bench.energies[(pin, "rise")] == pytest.approx(7.2e-3, rel=0.02)
        assert bench.energies[(pin, "fall")] == pytest.approx(4.32e-3, rel=0.02)


def test_check_without_the_netlist_is_an_error(tmp_path, capsys):
    write_figures(tmp_path / "figures", CELL)
    status = paperstudy.main(["check", "--figures", str(tmp_path / "figures"), "--extracted", str(tmp_path),
                              "--out", str(tmp_path / "out")])
    assert status == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_deck_that_ngspice_refuses_is_an_error(tmp_path):
    with pytest.raises(PaperStudyError, match="ngspice failed"):
        paperstudy.run_bench(tmp_path, "* refused\n.include nokit.spice\n.control\ntran 1p 1n\nquit\n.endc\n.end\n")


def test_crash_is_an_error(monkeypatch, capsys):
    def crash(*arguments):
        raise KeyError("level_0_0")
    monkeypatch.setattr(paperstudy, "check", crash)
    assert paperstudy.main(["check"]) == 2
    assert "PAPERSTUDY ERROR" in capsys.readouterr().err


def test_bench_without_pdk_root_is_an_error(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PaperStudyError, match="PDK_ROOT is not set"):
        paperstudy.run_bench(tmp_path, "* empty\n.end\n")


@pytest.mark.parametrize("text, value", [("2.5n", 2.5e-9), ("3f", 3e-15), ("4.2p", 4.2e-12), ("1.5u", 1.5e-6),
                                         ("6m", 6e-3), ("2meg", 2e6), ("7", 7.0), ("1.5e-15", 1.5e-15),
                                         ("0.8FF", 8e-16)])
def test_spice_numbers_scale_by_their_suffix(text, value):
    assert paperstudy.spice_number(text, "case") == pytest.approx(value, rel=1e-12)
