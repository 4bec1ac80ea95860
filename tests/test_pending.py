"""signoff/pending rows that leave models out of a corner's library (duty_drift.pending), the
removal of one timing group or table from Liberty text (duty_drift.liberty.drop_part), and merge
on the committed fragments with such rows. Inputs are cases in tests/cases/pending/."""
import re
from pathlib import Path

import numpy as np
import pytest

from duty_drift import cli, header, liberty
from duty_drift.header import TABLE_NAMES, parse_text
from duty_drift.pending import Part, PendingError, left_out_cells, left_out_parts
from tests.casefile import case_path, case_text

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OUT4, IN = "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"
TRI, IO30 = "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"
CELLS_LIB = "pending/three_state_cells.lib"
GARBLED = ("pending/garbled_extra_segment.txt", "pending/garbled_no_pin.txt",
           "pending/garbled_timing_type.txt", "pending/garbled_table.txt",
           "pending/garbled_no_reason.txt")


# ---------------------------------------------------------------- rows of the pending list


def test_cell_rows_by_configuration_and_corner():
    rows = case_path("pending/rows.txt")
    assert left_out_cells("sg13g2_pads", "ref", rows) == {
        IN: "case row: IOPadIn left out of ref (a miss of 30%)"}
    assert left_out_cells("sg13g2_pads", "eol", rows) == {
        OUT4: "case row: IOPadOut4mA left out of eol (a miss of 40%)"}
    assert left_out_cells("other", "ref", rows) == {"cellC": "case row of another configuration"}
    assert left_out_cells("other", "eol", rows) == {}
    assert left_out_cells("sg13g2_pads", "t1e5", rows) == {}


def test_part_rows_of_the_corner_only_in_file_order():
    rows = case_path("pending/rows.txt")
    assert left_out_parts("ref", rows) == [
        Part(TRI, "ref", "c2p_en", "pad", "three_state_enable", None,
             "case row: enable arc left out of ref (a miss of 31%)"),
        Part(TRI, "ref", "c2p", "pad", "combinational", "rise_transition",
             "case row: rise_transition left out of ref (a miss of 27%)")]
    assert left_out_parts("eol", rows) == [
        Part(OUT4, "eol", "c2p", "pad", "combinational", "cell_fall",
             "case row: cell_fall left out of eol (a miss of 26%)")]
    assert left_out_parts("t1e5", rows) == []


def test_part_labels():
    arc, table = left_out_parts("ref", case_path("pending/rows.txt"))
    assert arc.label == f"{TRI} c2p_en->pad three_state_enable"
    assert table.label == f"{TRI} c2p->pad combinational rise_transition"


def test_missing_pending_list_fails(tmp_path):
    nowhere = tmp_path / "nokit_pending"
    with pytest.raises(PendingError, match="no pending list"):
        left_out_parts("ref", nowhere)
    with pytest.raises(PendingError, match="no pending list"):
        left_out_cells("sg13g2_pads", "ref", nowhere)


@pytest.mark.parametrize("rel", GARBLED)
@pytest.mark.parametrize("corner", ["eol", "ref"])
def test_garbled_row_fails_at_every_corner(rel, corner):
    # the garbled row is an eol row; asking for ref fails as well
    with pytest.raises(PendingError, match="pending row 'duty-drift:liberty:"):
        left_out_parts(corner, case_path(rel))


def test_garbled_rows_say_what_is_wrong():
    expect = {"pending/garbled_extra_segment.txt": "not CELL/CORNER",
              "pending/garbled_no_pin.txt": "not CELL/CORNER",
              "pending/garbled_timing_type.txt": "unknown timing_type three_state_enabled",
              "pending/garbled_table.txt": "unknown table rise_power",
              "pending/garbled_no_reason.txt": "no reason"}
    assert set(expect) == set(GARBLED)
    for rel, words in expect.items():
        with pytest.raises(PendingError, match=words):
            left_out_parts("ref", case_path(rel))


def test_tab_separated_rows_are_read():
    rows = case_path("pending/tab_separated.txt")
    assert left_out_cells("sg13g2_pads", "ref", rows) == {
        IN: "case row: IOPadIn left out of ref, tab-separated"}
    assert [p.label for p in left_out_parts("ref", rows)] == [
        f"{OUT4} c2p->pad combinational cell_fall"]


def test_cell_row_without_reason_fails():
    with pytest.raises(PendingError):
        left_out_cells("sg13g2_pads", "ref", case_path("pending/present_no_reason.txt"))


# ---------------------------------------------------------------- drop_part on Liberty text


def _block(lines, cell, related_pin, pin, timing_type, table=None):
    """(first, last) line of a group of the case library, found by its indentation: cell at 2
    spaces, pin at 4, timing at 6, table at 8; a timing group without timing_type is
    combinational."""
    first_cell = lines.index(f"  cell ({cell}) {{")
    end_cell = lines.index("  }", first_cell)
    first_pin = lines.index(f"    pin ({pin}) {{", first_cell, end_cell)
    end_pin = lines.index("    }", first_pin)
    found = []
    for k in range(first_pin, end_pin):
        if lines[k] != "      timing () {":
            continue
        end = lines.index("      }", k)
        body = lines[k + 1:end]
        ttype = next((ln.strip() for ln in body if "timing_type :" in ln),
                     "timing_type : combinational;")
        if f'        related_pin : "{related_pin}";' in body and \
                ttype == f"timing_type : {timing_type};":
            found.append((k, end))
    assert len(found) == 1, "the case library holds the group once"
    first, last = found[0]
    if table is not None:
        first = next(k for k in range(first, last) if lines[k].startswith(f"        {table} ("))
        last = lines.index("        }", first)
    return first, last


def _timing_groups(text):
    """(cell, pin, related_pin, timing_type or None, tables) of every timing group, read by
    the Liberty parser."""
    out = []
    for cell in parse_text(text, "dropped").get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = timing.get_attributes("related_pin")[0]
                ttype = timing.get_attributes("timing_type")
                out.append((str(cell.args[0]), str(pin.args[0]),
                            getattr(related, "value", related),
                            str(ttype[0]) if ttype else None,
                            tuple(g.group_name for g in timing.groups)))
    return out


# (cell, related_pin, pin, timing_type) of the case library, in file order
GROUPS = [(TRI, "c2p", "pad", "combinational"),
          (TRI, "c2p_en", "pad", "three_state_disable"),
          (TRI, "c2p_en", "pad", "three_state_enable"),
          (IO30, "c2p_en", "pad", "three_state_enable"),       # enable before disable here
          (IO30, "c2p_en", "pad", "three_state_disable"),
          (IO30, "c2p", "pad", "combinational"),               # no timing_type line
          (IO30, "pad", "p2c", "combinational")]


@pytest.mark.parametrize("group", GROUPS, ids=lambda g: f"{g[0]}-{g[1]}-{g[2]}-{g[3]}")
def test_drop_a_timing_group_removes_its_lines_only(group):
    text = case_text(CELLS_LIB)
    lines = text.split("\n")
    first, last = _block(lines, *group)
    out = liberty.drop_part(text, *group, where=CELLS_LIB)
    assert out.split("\n") == lines[:first] + lines[last + 1:]
    before = _timing_groups(text)
    after = _timing_groups(out)
    assert len(before) == 7 and len(after) == 6
    gone = [g for g in before if g not in after]
    assert len(gone) == 1
    cell, pin, related, ttype, tables = gone[0]
    assert (cell, related, pin, ttype or "combinational") == group
    assert tables == TABLE_NAMES


@pytest.mark.parametrize("table", TABLE_NAMES)
@pytest.mark.parametrize("group", [GROUPS[1], GROUPS[3], GROUPS[5]],
                         ids=["tri-disable", "io30-enable", "io30-combinational-untyped"])
def test_drop_one_table_removes_its_lines_only(group, table):
    text = case_text(CELLS_LIB)
    lines = text.split("\n")
    first, last = _block(lines, *group, table)
    assert last - first == 2                     # head, values, closing brace
    out = liberty.drop_part(text, *group, table, CELLS_LIB)
    assert out.split("\n") == lines[:first] + lines[last + 1:]
    after = _timing_groups(out)
    assert len(after) == 7
    changed = [g for g in after if g not in _timing_groups(text)]
    assert len(changed) == 1
    assert changed[0][4] == tuple(t for t in TABLE_NAMES if t != table)


def test_drop_the_same_part_twice_fails():
    text = case_text(CELLS_LIB)
    once = liberty.drop_part(text, TRI, "c2p_en", "pad", "three_state_enable", None, "frag.lib")
    with pytest.raises(ValueError, match="frag.lib: .* found 0 times"):
        liberty.drop_part(once, TRI, "c2p_en", "pad", "three_state_enable", None, "frag.lib")
    once = liberty.drop_part(text, TRI, "c2p_en", "pad", "three_state_enable", "cell_fall",
                             "frag.lib")
    with pytest.raises(ValueError, match="table cell_fall found 0 times"):
        liberty.drop_part(once, TRI, "c2p_en", "pad", "three_state_enable", "cell_fall",
                          "frag.lib")


@pytest.mark.parametrize("part", [
    (TRI, "c2p_en", "pad", "combinational"),           # related pin of the three-state groups
    (TRI, "c2p", "pad", "three_state_enable"),         # timing_type of the other related pin
    (IO30, "pad", "p2c", "three_state_enable"),
    (TRI, "pad", "p2c", "combinational"),              # the arc is IO30's, not TRI's
    (TRI, "c2p", "c2p_en", "combinational"),           # an input pin
    ("sg13g2_IOPadOut4mA", "c2p", "pad", "combinational")])
def test_drop_a_part_that_is_not_there_fails(part):
    text = case_text(CELLS_LIB)
    with pytest.raises(ValueError, match="found 0 times, not once"):
        liberty.drop_part(text, *part, where=CELLS_LIB)


def test_drop_a_part_that_is_there_twice_fails():
    text = case_text("pending/arc_twice.lib")
    with pytest.raises(ValueError, match="found 2 times, not once"):
        liberty.drop_part(text, TRI, "c2p", "pad", "combinational", where="arc_twice.lib")
    with pytest.raises(ValueError, match="found 2 times, not once"):
        liberty.drop_part(text, TRI, "c2p", "pad", "combinational", "cell_rise", "arc_twice.lib")


@pytest.mark.parametrize("rel, words", [("pending/unbalanced_close.lib", "unbalanced '}' in line 16"),
                                        ("pending/unterminated.lib", "unterminated group at line 2")])
def test_unbalanced_braces_fail(rel, words):
    with pytest.raises(ValueError, match=words):
        liberty.drop_part(case_text(rel), OUT4, "c2p", "pad", "combinational", where=rel)


# ---------------------------------------------------------------- merge with part rows


@pytest.fixture
def pending_at(monkeypatch):
    def use(rel):
        monkeypatch.setattr(cli, "PENDING", case_path(rel))
    return use


def merge_args(corner, out):
    return ["merge", "--kit", KIT, "--corner", corner, "--name", "sg13g2_pads", "--out", str(out)]


def _arc_tables(text, cell, related_pin, pin):
    return header.header_from_text(text, "merged", [cell]).cell(cell).arc(related_pin, pin).tables


def test_merge_eol_leaves_out_the_listed_table(tmp_path, pending_at, capsys):
    pending_at("pending/no_rows.txt")
    assert cli.main(merge_args("eol", tmp_path / "whole.lib")) == 0
    whole = (tmp_path / "whole.lib").read_text()
    pending_at("pending/merge_eol_rise_transition.txt")
    assert cli.main(merge_args("eol", tmp_path / "eol.lib")) == 0
    printed = capsys.readouterr().out
    assert (f"left out of eol: {OUT4} c2p->pad combinational rise_transition (case row: "
            "rise_transition left out of eol (a miss of 27%))") in printed
    assert "cell_fall (" not in printed                      # the ref row is not applied
    text = (tmp_path / "eol.lib").read_text()
    lines = whole.split("\n")
    first, last = _block(lines, OUT4, "c2p", "pad", "combinational", "rise_transition")
    assert text.split("\n") == lines[:first] + lines[last + 1:]
    tables = _arc_tables(text, OUT4, "c2p", "pad")
    assert sorted(tables) == sorted(["cell_rise", "cell_fall", "fall_transition"])
    frag = (ROOT / "liberty" / KIT / "eol" / f"{OUT4}.lib").read_text()
    for name, table in tables.items():
        np.testing.assert_array_equal(table.values,
                                      _arc_tables(frag, OUT4, "c2p", "pad")[name].values)
    assert sorted(_arc_tables(text, IN, "pad", "p2c")) == sorted(TABLE_NAMES)


def test_merge_ref_applies_the_ref_row_only(tmp_path, pending_at, capsys):
    pending_at("pending/merge_eol_rise_transition.txt")
    assert cli.main(merge_args("ref", tmp_path / "ref.lib")) == 0
    assert "rise_transition (" not in capsys.readouterr().out
    tables = _arc_tables((tmp_path / "ref.lib").read_text(), OUT4, "c2p", "pad")
    assert sorted(tables) == sorted(["cell_rise", "rise_transition", "fall_transition"])


def test_merge_of_two_table_rows_is_the_same_in_both_orders(tmp_path, pending_at):
    texts = []
    for k, rel in enumerate(("pending/merge_eol_two_tables.txt",
                             "pending/merge_eol_two_tables_reversed.txt")):
        pending_at(rel)
        assert cli.main(merge_args("eol", tmp_path / f"eol_{k}.lib")) == 0
        texts.append((tmp_path / f"eol_{k}.lib").read_text())
    assert texts[0] == texts[1]
    assert sorted(_arc_tables(texts[0], OUT4, "c2p", "pad")) == ["cell_rise", "fall_transition"]


@pytest.mark.parametrize("rel, words", [
    ("pending/merge_no_such_group.txt",
     f"liberty/ihp-sg13g2/eol/{OUT4}.lib: cell {OUT4} arc c2p -> pad three_state_enable: "
     "found 0 times"),
    ("pending/merge_no_fragment.txt",
     "pending row for sg13g2_IOPadOut16mA c2p->pad combinational at eol: no such fragment"),
    ("pending/garbled_no_reason.txt", "PendingError: .* no reason")])
def test_merge_with_a_stale_or_garbled_row_fails(tmp_path, pending_at, capsys, rel, words):
    pending_at(rel)
    out = tmp_path / "eol.lib"
    assert cli.main(merge_args("eol", out)) == 2
    err = capsys.readouterr().err
    assert err.startswith("duty-drift merge: ")
    assert re.search(words, err), err
    assert not out.exists()


def test_merge_without_a_pending_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "PENDING", tmp_path / "nokit_pending")
    assert cli.main(merge_args("eol", tmp_path / "eol.lib")) == 2
    assert "no pending list" in capsys.readouterr().err
    assert not (tmp_path / "eol.lib").exists()


def test_merge_of_an_arc_row_and_its_table_row_is_the_same_in_both_orders(tmp_path,
                                                                          pending_at, capsys):
    # an arc row and a row of one of its tables overlap: refused in either order
    codes = []
    for k, rel in enumerate(("pending/merge_arc_then_table.txt",
                             "pending/merge_table_then_arc.txt")):
        pending_at(rel)
        codes.append(cli.main(merge_args("eol", tmp_path / f"eol_{k}.lib")))
        assert "overlaps row" in capsys.readouterr().err
        assert not (tmp_path / f"eol_{k}.lib").exists()
    assert codes == [2, 2]


def test_merge_with_a_row_of_an_unknown_corner_fails(tmp_path, pending_at, capsys):
    pending_at("pending/merge_misspelt_corner.txt")
    assert cli.main(merge_args("eol", tmp_path / "eol.lib")) == 2
    assert "no corner reff (corners: ref, fresh, t1e5, eol)" in capsys.readouterr().err
    assert not (tmp_path / "eol.lib").exists()


# ---------------------------------------------------------------- parts, the gate's defaults


def test_parts_are_frozen_and_hashable():
    import dataclasses
    parts = left_out_parts("ref", case_path("pending/rows.txt"))
    assert len(set(parts)) == 2
    with pytest.raises(dataclasses.FrozenInstanceError):
        parts[0].reason = "edited"


def test_kit_median_limit_is_25_percent_unless_given():
    from duty_drift import kitmedian
    from duty_drift.kit import load_kit
    frag = ROOT / "liberty" / KIT / "ref" / f"{OUT4}.lib"
    res = kitmedian.compare(str(frag), load_kit(KIT).liberty_ref, [OUT4])
    assert res.limit_pct == 25.0


def test_kit_median_help_names_the_pending_list(capsys):
    from duty_drift import kitmedian
    with pytest.raises(SystemExit) as exit_:
        kitmedian.main(["--help"])
    assert exit_.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert ("--pending PENDING signoff/pending: arcs and tables left out of the corner's "
            "library are listed, not judged") in text
    assert "--corner CORNER the corner of the own Liberty" in text


# ---------------------------------------------------------------- the report's pending rows


REPORT = ROOT / "reports" / "first-cells.md"


def _report_section(lines, title):
    """The lines of a report section (heading to the next heading) whose heading starts so."""
    first = next(k for k, ln in enumerate(lines) if ln.startswith(f"## {title}"))
    last = next((k for k in range(first + 1, len(lines)) if lines[k].startswith("## ")),
                len(lines))
    return lines[first:last]


def _committed_kit_median():
    """The committed report's kit-median section, and the runs its rows name by cell."""
    section = _report_section(REPORT.read_text().split("\n"), "Kit median")
    # | cell | arc | table | n | median % | max % | judged | run | before % | change |
    run = {("ref", ln.split(" | ")[0][2:]): ln.split(" | ")[7]
           for ln in section if ln.startswith("| sg13g2_")}
    return section, run


def test_committed_report_kit_median_rows_are_the_gate_s_on_the_committed_fragments():
    from duty_drift import report
    from duty_drift.kit import load_kit
    section, run = _committed_kit_median()
    assert set(run) == {("ref", x) for x in report.CELLS}
    got = report.kit_median_lines(report.Inputs(), load_kit(KIT), report.CELLS, run)
    assert got[0] == "" and got[1:-2] == section[:-2]          # rows, pooled rows
    # the left-out sentence, with the reasons that it quotes from signoff/pending
    assert got[-2] == section[-2]
    assert got[-2].startswith("Tables above the limit: sg13g2_IOPadIn pad->p2c cell_rise "
                              "(67.65%), ")
    assert f"{IO30} c2p_en->pad three_state_disable cell_fall (34.14%)" in got[-2]


def test_committed_report_states_the_three_state_benches():
    from duty_drift import report
    section = _report_section(REPORT.read_text().split("\n"), "Three-state arcs")
    assert report.three_state_lines()[1:] == section[:-1]


def test_report_kit_median_with_two_cells_left_out():
    from duty_drift import report
    from duty_drift.kit import load_kit
    _, run = _committed_kit_median()
    inputs = report.Inputs(pending=case_path("pending/two_cells_left_out.txt"))
    got = report.kit_median_lines(inputs, load_kit(KIT), (OUT4, IN), run)
    rows = [ln.split(" | ") for ln in got if ln.startswith("| sg13g2_")]
    assert len(rows) == 8 and {r[6] for r in rows} == {"left out"}
    assert not any(ln.startswith(("| delay |", "| transition |", "| combinational |"))
                   for ln in got)
    assert got[-2].endswith(
        f"Cells that signoff/pending leaves out of the ref library: {OUT4} (case row: "
        f"IOPadOut4mA left out of ref (a miss of 26%)), {IN} (case row: IOPadIn left out of "
        "ref (a miss of 68%)). Arcs and tables it leaves out: none.")


def _case_report(tmp_path, **changes):
    import dataclasses
    from duty_drift import report
    from tests.test_report import _inputs
    inputs = dataclasses.replace(_inputs(tmp_path), **changes)
    return inputs, report.lines(inputs)


@pytest.fixture(scope="module")
def case_report(tmp_path_factory):
    """The report of tests/test_report.py's case inputs: (inputs, lines)."""
    return _case_report(tmp_path_factory.mktemp("report"))


def test_report_markdown_blocks_are_separated_and_tables_square(case_report):
    _, lines = case_report
    assert lines[0].startswith("# ") and lines[1] == ""
    for k, ln in enumerate(lines):
        if ln.startswith("#"):
            assert lines[k - 1] == "" or k == 0, ln
            assert lines[k + 1] == "", ln
    k = 0
    while k < len(lines):
        if not lines[k].startswith("|"):
            k += 1
            continue
        first = k
        while k < len(lines) and lines[k].startswith("|"):
            k += 1
        table = lines[first:k]
        assert lines[first - 1] == "" and (k == len(lines) or lines[k] == ""), table[0]
        columns = table[0].count("|")
        assert table[1] == "|" + "---|" * (columns - 1), table[0]
        for row in table:
            assert row.startswith("| ") or row == table[1], row
            assert row.endswith(" |") or row == table[1], row
            assert row.count("|") == columns, row


def test_report_limit_and_sign_off_runs(case_report):
    _, lines = case_report
    text = "\n".join(lines)
    # the case records' cell_fall of sg13g2_IOPadOut4mA misses 25% by a little
    assert ("Tables above the limit: sg13g2_IOPadOut4mA c2p->pad cell_fall (26.07%), "
            "sg13g2_IOPadIn pad->p2c cell_rise (89.14%).") in text
    # ref then eol, the cells in their order
    assert ("on the merged libraries of the fragments of runs r20261201T0000Z-0a0001, "
            "r20261201T0000Z-0b0001, r20261201T0000Z-0a0002, r20261201T0000Z-0b0002 and the "
            "netlists") in text


def test_report_of_one_cell(tmp_path):
    _, lines = _case_report(tmp_path, cells=(OUT4,))
    assert lines[0] == f"# ihp-sg13g2 pads: {OUT4}; ref and eol"
    assert any("eta = 0.000206363 V s^-1/4" in ln for ln in lines)
    assert not any(IN in ln for ln in lines if ln.startswith("| "))


def test_report_aged_rows_are_the_first_and_last_grid_points(tmp_path):
    """sg13g2_IOPadOut4mA's records with a third load, 5 pF, between 1 and 10 pF: the rows
    stay at (0.02 ns, 1 pF) and (2.5 ns, 10 pF)."""
    import json
    from tests.test_report import _inputs
    inputs = _inputs(tmp_path)
    for corner in ("ref", "eol"):
        path = inputs.char_dir / corner / f"{OUT4}.json"
        rec = json.loads(path.read_text())
        arc = rec["char"]["arcs"][0]
        assert arc["index_2"] == [1.0, 10.0]
        arc["index_2"] = [1.0, 5.0, 10.0]
        for name, table in arc["tables"].items():
            arc["tables"][name] = [[row[0], 99.0, row[1]] for row in table]
        path.write_text(json.dumps(rec))
    from duty_drift import report
    rows = [ln for ln in _report_section(report.lines(inputs), "Aged against ref")
            if ln.startswith(f"| {OUT4} |")]
    assert [r.split(" | ")[2:5] for r in rows] == [
        ["0.02", "1", "cell_rise"], ["0.02", "1", "cell_fall"],
        ["2.5", "10", "cell_rise"], ["2.5", "10", "cell_fall"]]
    assert rows[3].split(" | ")[5:7] == ["5.13", "6.59"]


def test_report_main_writes_the_report(tmp_path, case_report):
    from duty_drift import report
    inputs, lines = case_report
    out = tmp_path / "r.md"
    assert report.main(["--out", str(out), "--char-dir", str(inputs.char_dir),
                        "--lib-dir", str(inputs.lib_dir), "--signoff-json",
                        str(inputs.signoff_json), "--pending", str(inputs.pending),
                        "--cells", f"{OUT4},{IN}"]) == 0
    assert out.read_text() == "\n".join(lines) + "\n"


def test_report_cells_are_the_pads_of_the_kit():
    from duty_drift import report
    pads = {p.stem for p in (ROOT / "pads" / KIT).glob("*.toml")}
    assert len(report.CELLS) == len(pads) == 4 and set(report.CELLS) == pads


# ---------------------------------------------------------------- aged disable arcs follow ref


def test_kept_against_ref_lists_a_disable_arc_that_ref_leaves_out_and_eol_keeps():
    from duty_drift.pending import kept_against_ref
    rows = case_path("pending/follow_ref.txt")
    # TriOut16mA's disable arc is out at both corners; InOut30mA's is out at ref (one table) and
    # only one table of it at eol, so eol keeps the arc; the combinational pad->p2c arc does not
    # follow ref
    kept = kept_against_ref("eol", rows)
    assert [(p.cell, p.corner, p.timing_type, p.table) for p in kept] == [
        (IO30, "ref", "three_state_disable", "cell_fall")]
    assert kept_against_ref("ref", rows) == []
    assert kept_against_ref("t1e5", rows) == [
        Part(TRI, "ref", "c2p_en", "pad", "three_state_disable", None,
             "case row: disable arc left out of ref (a miss of 60%)"),
        Part(IO30, "ref", "c2p_en", "pad", "three_state_disable", "cell_fall",
             "case row: one disable table left out of ref (a miss of 31%)")]


def test_merge_refuses_a_fresh_disable_arc_that_ref_leaves_out(monkeypatch, tmp_path, capsys):
    # the committed fresh (400 K) fragments write the disable arcs; the case rows leave none of
    # them out at fresh
    rows = tmp_path / "pending"
    rows.write_text(case_text("pending/follow_ref.txt"))
    monkeypatch.setattr(cli, "PENDING", rows)
    assert cli.main(["merge", "--kit", KIT, "--corner", "fresh", "--name", "sg13g2_pads",
                     "--out", str(tmp_path / "fresh.lib")]) == 2
    assert (f"fresh keeps {TRI} c2p_en->pad three_state_disable, which ref leaves out"
            in capsys.readouterr().err)
    assert not (tmp_path / "fresh.lib").exists()


@pytest.mark.parametrize("group", GROUPS, ids=lambda g: f"{g[0]}-{g[1]}-{g[2]}-{g[3]}")
def test_count_arcs_finds_each_group_once_and_none_once_dropped(group):
    text = case_text(CELLS_LIB)
    assert liberty.count_arcs(text, *group, where=CELLS_LIB) == 1
    out = liberty.drop_part(text, *group, where=CELLS_LIB)
    assert liberty.count_arcs(out, *group, where=CELLS_LIB) == 0
    # the other cell's arc of the same pins is not counted
    other = IO30 if group[0] == TRI else TRI
    assert liberty.count_arcs(out, other, *group[1:], where=CELLS_LIB) == (
        1 if (other, *group[1:]) in GROUPS else 0)
