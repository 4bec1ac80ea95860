"""Kit-median gate on synthetic own libraries: the kit's tables scaled, written by our writer
into the record skeletons of tests/cases/kitmedian/."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duty_drift.header import TABLE_NAMES, read_header
from duty_drift.kitmedian import KitMedianError, compare, main, report_lines, table_errors
from duty_drift.liberty import drop_part, merge, write_cell_fragment
from duty_drift.pending import Part
from tests.casefile import case_path, case_toml

KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
OUT4 = "sg13g2_IOPadOut4mA"
IN = "sg13g2_IOPadIn"
ARCS = {OUT4: ("c2p", "pad"), IN: ("pad", "p2c")}
RECORDS = {OUT4: "kitmedian/out4ma_ref.toml", IN: "kitmedian/iopadin_ref.toml"}
REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return read_header(KIT_LIB, [OUT4, IN])


def char_from_kit(kit, cell, scale):
    """A ref-corner characterisation whose tables are the kit's times scale[table] (default 1):
    the committed record skeleton of cell with index_1, index_2 and tables from the kit."""
    char = case_toml(RECORDS[cell])
    assert len(char["arcs"]) == 1
    arc = char["arcs"][0]
    assert (arc["related_pin"], arc["pin"]) == ARCS[cell]
    assert not {"index_1", "index_2", "tables"} & set(arc), "the skeleton holds no table"
    kit_arc = kit.cell(cell).arc(*ARCS[cell])
    first = kit_arc.tables["cell_rise"]
    tables = {}
    for name in TABLE_NAMES:
        table = kit_arc.tables[name]
        assert np.array_equal(table.index_1, first.index_1)
        assert np.array_equal(table.index_2, first.index_2)
        tables[name] = (table.values * scale.get(name, 1.0)).tolist()
    arc.update(index_1=first.index_1.tolist(), index_2=first.index_2.tolist(), tables=tables)
    return char


def own_library(kit, tmp_path, scales, order=(OUT4, IN), name="own_ref.lib"):
    fragments = [write_cell_fragment(char_from_kit(kit, cell, scales.get(cell, {})), kit)
                 for cell in order]
    path = tmp_path / name
    path.write_text(merge(fragments, "duty_drift_ref"), encoding="utf-8")
    return path


def everywhere(factor):
    return {cell: {name: factor for name in TABLE_NAMES} for cell in (OUT4, IN)}


def run_cli(own, cells, capsys, kit=KIT_LIB, extra=()):
    code = main(["--own", str(own), "--kit", kit, "--cells", cells, "--limit-pct", "25", *extra])
    return code, capsys.readouterr().out


def test_tables_times_1p24_pass(kit, tmp_path, capsys):
    own = own_library(kit, tmp_path, everywhere(1.24))
    code, out = run_cli(own, f"{OUT4},{IN}", capsys, extra=("--csv", str(tmp_path / "km.csv")))
    assert code == 0
    last = out.strip().splitlines()[-1]
    assert last.startswith("kit median: PASS (worst ")
    assert "24.00%" in last
    rows = (tmp_path / "km.csv").read_text().splitlines()
    assert len(rows) == 1 + 8 + 3      # header, 2 cells x 4 tables, classes delay, transition, combinational


def test_tables_times_1p26_fail(kit, tmp_path, capsys):
    own = own_library(kit, tmp_path, everywhere(1.26))
    code, out = run_cli(own, f"{OUT4},{IN}", capsys)
    assert code == 1
    assert out.strip().splitlines()[-1].startswith("kit median: FAIL (worst ")


def test_worst_is_the_same_table_in_both_orders(kit, tmp_path):
    scales = {OUT4: {"cell_rise": 1.10}, IN: {"cell_fall": 1.20}}
    worst = set()
    for k, order in enumerate(((OUT4, IN), (IN, OUT4))):
        own = own_library(kit, tmp_path, scales, order=order, name=f"own_{k}.lib")
        for cells in ((OUT4, IN), (IN, OUT4)):
            result = compare(str(own), KIT_LIB, cells, 25)
            assert result.passed
            worst.add((result.worst.name, round(result.worst.median, 6)))
    assert worst == {(f"{IN} pad->p2c cell_fall", 0.2)}


def test_median_not_mean(kit, tmp_path):
    related_pin, pin = ARCS[OUT4]
    values = kit.cell(OUT4).table(related_pin, pin, "cell_rise").values
    outlier = np.full(values.shape, 1.05)
    outlier[3, 2] = 100.0                    # one point 9900 % off
    scales = {OUT4: {"cell_rise": outlier}}
    own = own_library(kit, tmp_path, scales)
    result = compare(str(own), KIT_LIB, [OUT4, IN], 25)
    row = next(r for r in result.tables if r.cell == OUT4 and r.table == "cell_rise")
    assert row.max > 98
    assert float(np.mean(row.errors)) > 0.25
    assert row.median == pytest.approx(0.05, abs=1e-5)
    assert result.passed


def test_missing_own_file_is_exit_2(tmp_path, capsys):
    code, out = run_cli(tmp_path / "nokit_own.lib", OUT4, capsys)
    assert code == 2
    assert "PASS" not in out and "FAIL" not in out


def test_garbled_own_file_is_exit_2(kit, tmp_path, capsys):
    text = own_library(kit, tmp_path, everywhere(1.0)).read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) * 2 // 3], encoding="utf-8")
    code, out = run_cli(garbled, f"{OUT4},{IN}", capsys)
    assert code == 2
    assert "PASS" not in out


def test_missing_table_is_exit_2(kit, tmp_path, capsys):
    text = own_library(kit, tmp_path, everywhere(1.0)).read_text()
    cut = re.sub(r"\n        fall_transition \(delay_template_7x6\) \{.*?\n        \}", "", text,
                 count=1, flags=re.S)
    assert cut.count("fall_transition (") == text.count("fall_transition (") - 1
    own = tmp_path / "no_fall_transition.lib"
    own.write_text(cut, encoding="utf-8")
    code, out = run_cli(own, f"{OUT4},{IN}", capsys)
    assert code == 2
    with pytest.raises(KitMedianError, match="fall_transition: missing in the own Liberty"):
        compare(str(own), KIT_LIB, [OUT4, IN], 25)


def test_missing_cell_is_exit_2(kit, tmp_path, capsys):
    own = own_library(kit, tmp_path, everywhere(1.0), order=(OUT4,))
    code, _ = run_cli(own, f"{OUT4},{IN}", capsys)
    assert code == 2


def test_kit_value_not_positive_is_an_error(kit, tmp_path):
    own = own_library(kit, tmp_path, everywhere(1.0))
    zero = np.ones(kit.cell(OUT4).table("c2p", "pad", "cell_rise").values.shape)
    zero[0, 0] = 0.0
    fake_kit = own_library(kit, tmp_path, {OUT4: {"cell_rise": zero}}, name="zero_kit.lib")
    with pytest.raises(KitMedianError, match="<= 0"):
        compare(str(own), str(fake_kit), [OUT4, IN], 25)


def test_no_table_at_all_is_an_error():
    with pytest.raises(KitMedianError, match="no table"):
        compare(KIT_LIB, KIT_LIB, ["sg13g2_IOPadIOVdd"], 25)


def test_own_grid_differs_is_looked_up(kit, tmp_path):
    """An own table on a finer grid, linear in both axes, matches the kit's where the kit's is."""
    char = char_from_kit(kit, OUT4, {})
    arc = char["arcs"][0]
    kit_table = kit.cell(OUT4).table("c2p", "pad", "cell_rise")
    # a plane: bilinear lookup and linear extrapolation reproduce it exactly
    plane = lambda t, c: 1.5 + 0.1 * t + 0.43 * c
    arc["index_1"] = [0.01, 0.5, 1.0, 3.0]
    arc["index_2"] = [0.5, 5.0, 12.0]
    for name in TABLE_NAMES:
        arc["tables"][name] = [[plane(t, c) for c in arc["index_2"]] for t in arc["index_1"]]
    own = tmp_path / "grid.lib"
    own.write_text(write_cell_fragment(char, kit), encoding="utf-8")
    result = compare(str(own), KIT_LIB, [OUT4], 1000)
    row = next(r for r in result.tables if r.table == "cell_rise")
    expected = np.abs(np.array([[plane(t, c) for c in kit_table.index_2] for t in kit_table.index_1])
                      - kit_table.values) / kit_table.values
    np.testing.assert_allclose(row.errors, expected.reshape(-1), rtol=1e-5, atol=1e-7)


def test_cli_as_module_exit_code(kit, tmp_path):
    own = own_library(kit, tmp_path, everywhere(1.26))
    done = subprocess.run([sys.executable, "-m", "duty_drift.kitmedian", "--own", str(own),
                           "--kit", KIT_LIB, "--cells", f"{OUT4},{IN}", "--limit-pct", "25"],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1].startswith("kit median: FAIL")


# ---------------------------------------------------------------- three-state arcs, left-out parts

TRI = "sg13g2_IOPadTriOut16mA"
TRI_RECORD = "kitmedian/triout16ma_ref.toml"
PENDING_TRI = "kitmedian/pending_tri_enable.txt"
COMB, DISABLE, ENABLE = "combinational", "three_state_disable", "three_state_enable"
# relative errors 5%, 10%, 15%, 20% on the four tables of one arc
SPREAD = {"cell_rise": 1.05, "cell_fall": 1.10, "rise_transition": 1.15, "fall_transition": 1.20}


@pytest.fixture(scope="module")
def kit_tri():
    return read_header(KIT_LIB, [TRI])


def tri_library(kit_tri, tmp_path, factors, drop=(), name="own_tri.lib"):
    """The ref library of sg13g2_IOPadTriOut16mA whose tables are the kit's times
    factors[timing_type] (a number, or one a table; 1 where not given), with the parts in drop
    (pending.Part) removed as merge removes them."""
    char = case_toml(TRI_RECORD)
    assert [a["timing_type"] for a in char["arcs"]] == [COMB, DISABLE, ENABLE]
    for arc in char["arcs"]:
        assert not {"index_1", "index_2", "tables"} & set(arc), "the skeleton holds no table"
        kit_arc = kit_tri.cell(TRI).arc(arc["related_pin"], arc["pin"], arc["timing_type"])
        first = kit_arc.tables["cell_rise"]
        factor = factors.get(arc["timing_type"], 1.0)
        tables = {}
        for table in TABLE_NAMES:
            assert np.array_equal(kit_arc.tables[table].index_1, first.index_1)
            assert np.array_equal(kit_arc.tables[table].index_2, first.index_2)
            f = factor.get(table, 1.0) if isinstance(factor, dict) else factor
            tables[table] = (kit_arc.tables[table].values * f).tolist()
        arc.update(index_1=first.index_1.tolist(), index_2=first.index_2.tolist(), tables=tables)
    text = merge([write_cell_fragment(char, kit_tri)], "duty_drift_ref")
    for part in drop:
        text = drop_part(text, part.cell, part.related_pin, part.pin, part.timing_type,
                         part.table, name)
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def classes(result):
    return {c.arc_class: (c.n, c.median) for c in result.classes}


@pytest.mark.parametrize("worse", [ENABLE, COMB])
def test_timing_class_medians_by_hand_in_both_orders(kit_tri, tmp_path, worse):
    """The worse arc's tables are 5, 10, 15, 20% off, the other class's 2%, disable 0%; every
    table 7 x 6 = 42 points.
    worse class: 168 errors, 42 each of 0.05, 0.10, 0.15, 0.20; the 84th and 85th are 0.10
    and 0.15: median 0.125.
    delay: cell_rise + cell_fall of three arcs, 252 errors: 84 x 0, 84 x 0.02, 42 x 0.05,
    42 x 0.10; the 126th and 127th are 0.02: median 0.02. transition likewise 0.02."""
    other = COMB if worse == ENABLE else ENABLE
    own = tri_library(kit_tri, tmp_path, {worse: SPREAD, other: 1.02, DISABLE: 1.0})
    result = compare(str(own), KIT_LIB, [TRI], 25)
    got = classes(result)
    name = {COMB: "combinational", ENABLE: "enable"}
    assert set(got) == {"delay", "transition", "combinational", "enable", "disable"}
    assert got[name[worse]][0] == 168 and got[name[worse]][1] == pytest.approx(0.125, abs=1e-5)
    assert got[name[other]][0] == 168 and got[name[other]][1] == pytest.approx(0.02, abs=1e-5)
    assert got["disable"] == (168, 0.0)
    assert got["delay"][0] == 252 and got["delay"][1] == pytest.approx(0.02, abs=1e-5)
    assert got["transition"][0] == 252 and got["transition"][1] == pytest.approx(0.02, abs=1e-5)
    assert result.passed
    label = "c2p->pad" if worse == COMB else "c2p_en->pad three_state_enable"
    assert result.worst.name == f"{TRI} {label} fall_transition"
    assert result.worst.median == pytest.approx(0.20, abs=1e-5)


@pytest.mark.parametrize("worse", [ENABLE, COMB])
@pytest.mark.parametrize("factor, code", [(1.2501, 1), (1.2499, 0)])
def test_timing_class_just_past_the_limit_fails(kit_tri, tmp_path, capsys, worse, factor, code):
    other = COMB if worse == ENABLE else ENABLE
    own = tri_library(kit_tri, tmp_path, {worse: factor, other: 1.10, DISABLE: 1.0})
    result = compare(str(own), KIT_LIB, [TRI], 25)
    name = {COMB: "combinational", ENABLE: "enable"}
    got = classes(result)
    assert got[name[worse]][1] == pytest.approx(factor - 1, abs=1e-5)
    assert got[name[other]][1] == pytest.approx(0.10, abs=1e-5)
    over = [c.arc_class for c in result.classes if c.median * 100 > 25]
    assert over == ([name[worse]] if code else [])
    assert result.passed is (code == 0)
    assert run_cli(own, TRI, capsys)[0] == code


def test_left_out_table_is_listed_not_judged_nor_pooled(kit_tri, tmp_path):
    """enable keeps cell_rise, cell_fall, fall_transition: 126 errors, 42 each of 0.05, 0.10,
    0.20; the 63rd and 64th are 0.10: median 0.10. transition: 84 x 0, 84 x 0.02, 42 x 0.20
    (210); the 105th and 106th are 0.02."""
    part = Part(TRI, "ref", "c2p_en", "pad", ENABLE, "rise_transition", "case row: a miss")
    own = tri_library(kit_tri, tmp_path, {ENABLE: SPREAD, COMB: 1.02}, drop=[part])
    result = compare(str(own), KIT_LIB, [TRI], 25, left_out=[part])
    left = f"{TRI} c2p_en->pad three_state_enable rise_transition"
    assert result.left_out == [(left, "case row: a miss")]
    assert left not in [t.name for t in result.tables]
    assert len(result.tables) == 11
    got = classes(result)
    assert got["enable"][0] == 126 and got["enable"][1] == pytest.approx(0.10, abs=1e-5)
    assert got["transition"][0] == 210
    assert got["transition"][1] == pytest.approx(0.02, abs=1e-5)
    assert f"left out (signoff/pending), not judged in the gate: {left}: case row: a miss" \
        in report_lines(result)


def test_left_out_arc_leaves_its_class_empty(kit_tri, tmp_path):
    part = Part(TRI, "ref", "c2p_en", "pad", ENABLE, None, "case row: arc left out")
    own = tri_library(kit_tri, tmp_path, {ENABLE: 2.0, COMB: 1.02}, drop=[part])
    result = compare(str(own), KIT_LIB, [TRI], 25, left_out=[part])
    assert [p for p, _ in result.left_out] == [
        f"{TRI} c2p_en->pad three_state_enable {t}" for t in TABLE_NAMES]
    assert "enable" not in classes(result)
    assert result.passed                              # the 100% tables are not judged
    assert len(result.tables) == 8


def test_left_out_part_still_in_the_own_library_fails(kit_tri, tmp_path):
    own = tri_library(kit_tri, tmp_path, {})
    part = Part(TRI, "ref", "c2p_en", "pad", ENABLE, "rise_transition", "case row: stale")
    with pytest.raises(KitMedianError, match="rise_transition: left out by the pending list, "
                       "yet in the own Liberty"):
        compare(str(own), KIT_LIB, [TRI], 25, left_out=[part])


@pytest.mark.parametrize("part", [
    Part(OUT4, "ref", "c2p", "pad", ENABLE, None, "case row: no such arc in the kit"),
    Part(TRI, "ref", "c2p_en", "pad", COMB, "cell_rise", "case row: no such arc in the kit")])
def test_left_out_part_the_kit_lacks_fails(kit, kit_tri, tmp_path, part):
    own = (own_library(kit, tmp_path, everywhere(1.0)) if part.cell == OUT4
           else tri_library(kit_tri, tmp_path, {}))
    with pytest.raises(KitMedianError, match="no such arc or table in the kit's Liberty"):
        compare(str(own), KIT_LIB, [part.cell], 25, left_out=[part])


def test_pending_and_corner_options(kit_tri, tmp_path, capsys):
    pending = str(case_path(PENDING_TRI))
    part = Part(TRI, "ref", "c2p_en", "pad", ENABLE, "rise_transition", "")
    own = tri_library(kit_tri, tmp_path, {ENABLE: 1.10}, drop=[part])
    csv_path = tmp_path / "km.csv"
    code, out = run_cli(own, TRI, capsys, extra=("--pending", pending, "--csv", str(csv_path)))
    assert code == 0, out
    assert (f"left out (signoff/pending), not judged in the gate: {TRI} c2p_en->pad three_state_enable "
            "rise_transition: case row: enable rise_transition left out of ref (a miss of 31%)"
            in out)
    # header, 11 tables, classes delay, transition, combinational, enable, disable
    assert len(csv_path.read_text().splitlines()) == 1 + 11 + 5
    # at eol the ref row is not read, and the eol row names c2p->pad cell_rise, which the
    # own library holds
    code, out = run_cli(own, TRI, capsys, extra=("--pending", pending, "--corner", "eol"))
    assert code == 2
    assert out.startswith(f"kit median: ERROR cell {TRI} arc c2p->pad cell_rise: left out by "
                          "the pending list, yet in the own Liberty")
    # without --pending the left-out table is missing from the own library
    code, out = run_cli(own, TRI, capsys)
    assert code == 2 and "missing in the own Liberty" in out


def test_pending_list_missing_or_garbled_is_exit_2(kit_tri, tmp_path, capsys):
    own = tri_library(kit_tri, tmp_path, {})
    for pending in (str(tmp_path / "nokit_pending"), str(case_path("kitmedian/pending_garbled.txt"))):
        code, out = run_cli(own, TRI, capsys, extra=("--pending", pending))
        assert code == 2
        assert out.startswith("kit median: ERROR ") and "PASS" not in out


# ---------------------------------------------------------------- one drive mode (own arcs only)
# A stand-in kit with arcs told apart by when, and an own library of one drive mode written by
# our writer from a record skeleton, its tables the stand-in's times a factor.

STANDIN_KIT = "kitmedian/gpio_standin_kit.lib"
DM110_RECORD = "kitmedian/gpio_dm110_ref.toml"
GPIO = "gpio_standin"
DM110_FAST_OWN = "OUT->PAD when !OE_N&DM[2]&DM[1]&!DM[0]&!SLOW"


@pytest.fixture(scope="module")
def standin():
    return read_header(str(case_path(STANDIN_KIT)), [GPIO])


def one_mode_library(standin, tmp_path, factor, arc_fields=None, name="own_one_mode.lib",
                     factors=None):
    """The own library of the record skeleton's one arc (its fields replaced by arc_fields),
    every table the stand-in kit's table of that arc times factor; a scalar kit table is
    replaced by the arc's cell_rise, as a characterisation gives a grid for every table."""
    char = case_toml(DM110_RECORD)
    assert len(char["arcs"]) == 1
    arc = char["arcs"][0]
    assert not {"index_1", "index_2", "tables"} & set(arc), "the skeleton holds no table"
    arc.update(arc_fields or {})
    kit_arc = standin.cell(GPIO).arc(arc["related_pin"], arc["pin"], arc["timing_type"],
                                     arc["when"])
    first = kit_arc.tables["cell_rise"]
    tables = {}
    for table in TABLE_NAMES:
        kit_table = kit_arc.tables[table]
        grid = first if kit_table.is_scalar else kit_table
        assert np.array_equal(grid.index_1, first.index_1)
        tables[table] = (grid.values * (factors or {}).get(table, factor)).tolist()
    arc.update(index_1=first.index_1.tolist(), index_2=first.index_2.tolist(), tables=tables)
    path = tmp_path / name
    path.write_text(write_cell_fragment(char, standin), encoding="utf-8")
    return path


def test_own_arc_with_when_is_judged_kit_only_arcs_counted(standin, tmp_path, capsys):
    own = one_mode_library(standin, tmp_path, 1.10)
    result = compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, own_arcs_only=True)
    assert [t.name for t in result.tables] == [f"{GPIO} {DM110_FAST_OWN} {t}" for t in TABLE_NAMES]
    assert all(t.median == pytest.approx(0.10, abs=1e-5) for t in result.tables)
    # OUT->PAD DM=110 SLOW, OE_N->PAD enable and disable; the constraint arc has no NLDM table
    assert result.not_compared == [(GPIO, 3)]
    assert result.passed
    code, out = run_cli(own, GPIO, capsys, kit=str(case_path(STANDIN_KIT)),
                        extra=("--own-arcs-only",))
    assert code == 0, out
    assert f"not compared (own arcs only): {GPIO}: 3 kit arcs that the own Liberty lacks" in out


def test_without_own_arcs_only_every_kit_arc_is_demanded(standin, tmp_path, capsys):
    own = one_mode_library(standin, tmp_path, 1.0)
    with pytest.raises(KitMedianError, match="missing in the own Liberty"):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25)
    code, out = run_cli(own, GPIO, capsys, kit=str(case_path(STANDIN_KIT)))
    assert code == 2 and "not compared" not in out


@pytest.mark.parametrize("factor, code", [(1.2501, 1), (1.2499, 0)])
def test_one_mode_just_past_the_limit_fails(standin, tmp_path, capsys, factor, code):
    own = one_mode_library(standin, tmp_path, factor)
    result = compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, own_arcs_only=True)
    assert result.worst.median == pytest.approx(factor - 1, abs=1e-5)
    assert result.passed is (code == 0)
    assert run_cli(own, GPIO, capsys, kit=str(case_path(STANDIN_KIT)),
                   extra=("--own-arcs-only",))[0] == code


def test_own_arc_without_kit_match_fails(standin, tmp_path, capsys):
    # DM=111 is no arc of the stand-in kit: its tables are taken from DM=110, then renamed
    own = one_mode_library(standin, tmp_path, 1.0)
    text = own.read_text(encoding="utf-8")
    assert text.count("!DM[0]") == 1
    own.write_text(text.replace("!DM[0]", "DM[0]"), encoding="utf-8")
    with pytest.raises(KitMedianError, match=re.escape(
            "arc OUT->PAD when !OE_N&DM[2]&DM[1]&DM[0]&!SLOW: the own arc matches no arc")):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, own_arcs_only=True)
    code, out = run_cli(own, GPIO, capsys, kit=str(case_path(STANDIN_KIT)),
                        extra=("--own-arcs-only",))
    assert code == 2 and out.startswith("kit median: ERROR ")


def test_own_arc_matching_a_scalar_kit_table_fails(standin, tmp_path):
    disable = {"related_pin": "OE_N", "timing_type": "three_state_disable",
               "when": "DM[2] & DM[1] & !DM[0] & !SLOW"}
    own = one_mode_library(standin, tmp_path, 1.0, disable)
    with pytest.raises(KitMedianError, match=re.escape(
            "arc OE_N->PAD three_state_disable when DM[2]&DM[1]&!DM[0]&!SLOW rise_transition: "
            "the kit's table is scalar")):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, own_arcs_only=True)


def test_table_errors_refuses_a_scalar_kit_table(standin):
    kit_arc = standin.cell(GPIO).arc("OE_N", "PAD", "three_state_disable")
    kit_table = kit_arc.tables["fall_transition"]
    assert kit_table.is_scalar
    with pytest.raises(KitMedianError, match="the kit table is scalar"):
        table_errors([0.01, 1.5], [1.0, 2.0], [[1.0, 1.0], [1.0, 1.0]], kit_table, "case")


SKY130_LIB = ("$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/"
              "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib")


def test_sky130_gpiov2_scalar_tables_are_not_compared():
    """The kit against itself: every arc matches, and the first scalar table is refused."""
    with pytest.raises(KitMedianError, match=r"three_state_disable\w* when .*: the kit's table "
                       "is scalar"):
        compare(SKY130_LIB, SKY130_LIB, ["sky130_fd_io__top_gpiov2"], 25, own_arcs_only=True)


# ---------------------------------------------------------------- left out and judged (--judged)
# The own library with the arc left out (liberty.drop_part, as merge does) and the judged library
# before that: a row stands only while its arc misses.

def _left_out_pair(standin, tmp_path, factor):
    from duty_drift.liberty import drop_part
    judged = one_mode_library(standin, tmp_path, factor, name="judged.lib")
    own = tmp_path / "own_left_out.lib"
    own.write_text(drop_part(judged.read_text(), GPIO, "OUT", "PAD", "combinational"))
    return own, judged


def _row(table=None):
    from duty_drift.pending import Part
    return Part(GPIO, "ref", "OUT", "PAD", "combinational", table, "nokit reason")


@pytest.mark.parametrize("factor", [1.2501, 0.7499])
def test_left_out_arc_that_misses_is_judged_and_due(standin, tmp_path, factor):
    own, judged = _left_out_pair(standin, tmp_path, factor)
    result = compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, [_row()],
                     own_arcs_only=True, judged_lib_path=str(judged))
    assert result.tables == [] and result.passed
    assert [t.table for t in result.left_out_tables] == list(TABLE_NAMES)
    assert all(t.median == pytest.approx(abs(factor - 1), abs=1e-5)
               for t in result.left_out_tables)
    lines = report_lines(result)
    assert "every table left out, each row due: 4 tables judged" in lines[-1]
    assert any(line.startswith("left out, pooled: delay median 25.01%") for line in lines) \
        or factor < 1


@pytest.mark.parametrize("factor", [1.2499, 0.7501, 1.0])
def test_left_out_arc_that_meets_the_limit_is_a_stale_row(standin, tmp_path, factor):
    own, judged = _left_out_pair(standin, tmp_path, factor)
    with pytest.raises(KitMedianError, match="the row is stale"):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, [_row()],
                own_arcs_only=True, judged_lib_path=str(judged))


def test_a_row_naming_one_table_is_judged_on_that_table(standin, tmp_path):
    """Only cell_rise past the limit: a row naming cell_rise is due, one naming cell_fall is
    stale (the arc's other tables do not carry it)."""
    from duty_drift.liberty import drop_part
    judged = one_mode_library(standin, tmp_path, 1.0, name="judged.lib",
                              factors={"cell_rise": 1.3})
    for table, stale in (("cell_rise", False), ("cell_fall", True)):
        own = tmp_path / f"own_{table}.lib"
        own.write_text(drop_part(judged.read_text(), GPIO, "OUT", "PAD", "combinational", table))
        call = lambda: compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, [_row(table)],
                               own_arcs_only=True, judged_lib_path=str(judged))
        if stale:
            with pytest.raises(KitMedianError, match="the row is stale"):
                call()
        else:
            result = call()
            assert [t.table for t in result.left_out_tables] == ["cell_rise"]
            assert result.left_out_tables[0].median == pytest.approx(0.3, abs=1e-4)


def test_judged_library_without_the_left_out_arc_fails(standin, tmp_path):
    own, judged = _left_out_pair(standin, tmp_path, 1.3)
    with pytest.raises(KitMedianError, match="names 0 arcs of the judged Liberty"):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, [_row()],
                own_arcs_only=True, judged_lib_path=str(own))
    with pytest.raises(KitMedianError):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, [_row()],
                own_arcs_only=True, judged_lib_path=str(tmp_path / "missing.lib"))


def test_without_a_judged_library_a_row_must_name_one_kit_arc(standin, tmp_path):
    own, _ = _left_out_pair(standin, tmp_path, 1.3)
    # the stand-in kit has OUT->PAD combinational in two modes: the row is ambiguous
    with pytest.raises(KitMedianError, match="names 2 arcs of the kit Liberty"):
        compare(str(own), str(case_path(STANDIN_KIT)), [GPIO], 25, [_row()],
                own_arcs_only=True)


def test_cli_judged_and_its_csv(standin, tmp_path, capsys):
    own, judged = _left_out_pair(standin, tmp_path, 1.3)
    pending_list = tmp_path / "pending"
    pending_list.write_text(f"duty-drift:liberty:{GPIO}/ref/OUT-PAD/combinational   nokit\n")
    out_csv = tmp_path / "medians.csv"
    code, out = run_cli(own, GPIO, capsys, kit=str(case_path(STANDIN_KIT)),
                        extra=("--own-arcs-only", "--judged", str(judged), "--pending",
                               str(pending_list), "--csv", str(out_csv)))
    assert code == 0, out
    assert "left out, its row due: " in out
    rows = out_csv.read_text().splitlines()
    assert len(rows) == 5 and all(r.endswith(",left out") for r in rows[1:])


@pytest.mark.parametrize("order", [1, -1])
def test_a_row_is_judged_on_its_own_arc_not_one_whose_pin_name_it_begins(order):
    """PAD->IN and PAD->IN_H both left out: the row of PAD->IN is judged on PAD->IN's tables
    only; a miss of PAD->IN_H does not make it due (in both orders of the tables)."""
    from duty_drift.kitmedian import KitMedianResult, TableResult, judge_left_out
    met = TableResult("nokit_pad", "PAD->IN", "cell_rise", np.array([0.10, 0.10]))
    missed = TableResult("nokit_pad", "PAD->IN_H", "cell_rise", np.array([0.40, 0.40]))
    result = KitMedianResult(limit_pct=25.0, left_out_tables=[met, missed][::order])
    rows = [Part("nokit_pad", "ref", "PAD", "IN", "combinational", None, "nokit")]
    with pytest.raises(KitMedianError, match="PAD->IN combinational: the part meets the limit"):
        judge_left_out(result, rows, ["nokit_pad"])
    rows = [Part("nokit_pad", "ref", "PAD", "IN_H", "combinational", None, "nokit")]
    judge_left_out(result, rows, ["nokit_pad"])
