"""Kit-median gate on synthetic own libraries: the kit's tables scaled, written by our writer
into the record skeletons of tests/cases/kitmedian/."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duty_drift.header import TABLE_NAMES, read_header
from duty_drift.kitmedian import KitMedianError, compare, main
from duty_drift.liberty import merge, write_cell_fragment
from tests.casefile import case_toml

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
    assert len(rows) == 1 + 8 + 2      # header, 2 cells x 4 tables, 2 arc classes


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
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1].startswith("kit median: FAIL")
