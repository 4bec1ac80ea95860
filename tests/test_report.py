"""The short report (duty_drift.report) built from committed test inputs in tests/cases/report/:
a few of its figures by hand, every figure row naming its run, and missing or garbled inputs."""
import dataclasses
import json
import re

import numpy as np
import pytest

from duty_drift import header, kitmedian, liberty, pending, report
from duty_drift.kit import load_kit
from tests.casefile import case_path, case_toml

RECORDS = "report/records.toml"
SIGNOFF = "report/signoff_report.toml"
PENDING = "cli/pending_left_out.txt"
PENDING_ARC = "report/pending_left_out_arc.txt"
OUT4, IN = "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"
RUN_RE = re.compile(r"r\d{8}T\d{4}Z-[0-9a-f]{6}")


def _inputs(tmp_path):
    """Records as build/char JSON, ref fragments written from them by the Liberty writer, the
    signoff report as JSON and the case pending list."""
    records = case_toml(RECORDS)
    kit_header = header.read_header(load_kit("ihp-sg13g2").liberty_ref, [OUT4, IN])
    for corner, cells in records.items():
        for cell, rec in cells.items():
            path = tmp_path / "char" / corner / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(rec))
            frag = tmp_path / "lib" / corner / f"{cell}.lib"
            frag.parent.mkdir(parents=True, exist_ok=True)
            frag.write_text(liberty.write_cell_fragment(rec["char"], kit_header))
    signoff = tmp_path / "signoff" / "report.json"
    signoff.parent.mkdir(parents=True)
    signoff.write_text(json.dumps(case_toml(SIGNOFF)))
    return report.Inputs(tmp_path / "char", tmp_path / "lib", signoff, case_path(PENDING),
                         (OUT4, IN))


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    return "\n".join(report.lines(_inputs(tmp_path_factory.mktemp("report"))))


def test_runs_table_sums_each_arc_s_sessions(text):
    # ref IOPadOut4mA: one session, 12.6 s user / 13.4 s wall -> "13 / 13"
    assert ("| ref | sg13g2_IOPadOut4mA | r20261201T0000Z-0a0001 | 2 x 2 (c2p->pad) | 13 / 13 |"
            in text)
    # ref IOPadIn: two passes, 20.2 + 7.1 = 27.3 s user, 21.1 + 7.7 = 28.8 s wall; the grid is
    # the last pass's, 3 x 3
    assert ("| ref | sg13g2_IOPadIn | r20261201T0000Z-0b0001 | 3 x 3 (pad->p2c) | 27 / 29 |"
            in text)


def test_between_points_takes_the_last_pass(text):
    assert ("| ref | sg13g2_IOPadIn | pad->p2c | fall_transition | 2.655 | 0.078 | 0.128706 | "
            "0.13129 | "
            "0.402 | r20261201T0000Z-0b0001 |") in text
    assert "| 1.81 | 0.132 | -0.2 |" not in text


def test_aged_against_ref_at_the_grid_corners(text):
    # (0.02 ns, 1 pF) and (2.5 ns, 10 pF): first and last points of both grids
    assert ("| sg13g2_IOPadOut4mA | c2p->pad | 0.02 | 1 | cell_rise | 1.31 | 1.72 | "
            "r20261201T0000Z-0a0001, r20261201T0000Z-0a0002 |") in text
    assert ("| sg13g2_IOPadOut4mA | c2p->pad | 2.5 | 10 | cell_fall | 5.13 | 6.59 | "
            "r20261201T0000Z-0a0001, r20261201T0000Z-0a0002 |") in text
    assert ("| sg13g2_IOPadIn | pad->p2c | 3.5 | 0.24 | cell_rise | -0.411 | -0.372 | "
            "r20261201T0000Z-0b0001, r20261201T0000Z-0b0002 |") in text


def test_inventory_row(text):
    assert ("| sg13g2_IOPadOut4mA | xgatelu.xpgate_levelup.xp_lvld | sg13_hv_pmos | 0.3 | 0.45 | "
            "xgatelu.xpgate_levelup.lvld_n | 0.5238 | 3.300 | 0.70 | 163.32 | "
            "r20261201T0000Z-0a0002 |") in text
    assert "eta = 0.000206363 V s^-1/4 at Vgs 1 V, Vth 0.2 V, Tox 2.15 nm, 400 K" in text


def test_kit_median_rows_are_the_gate_s_figures(tmp_path, text):
    frag = tmp_path / "frag.lib"
    rec = case_toml(RECORDS)["ref"][OUT4]["char"]
    kit = load_kit("ihp-sg13g2")
    frag.write_text(liberty.write_cell_fragment(rec, header.read_header(kit.liberty_ref, [OUT4])))
    res = kitmedian.compare(str(frag), kit.liberty_ref, [OUT4], 25.0)
    row = next(t for t in res.tables if t.table == "cell_rise")
    assert (f"| {OUT4} | c2p->pad | cell_rise | {row.n} | {row.median * 100:.2f} | "
            f"{row.max * 100:.2f} | yes | r20261201T0000Z-0a0001 |") in text


def test_left_out_and_signoff_lines(text):
    assert f"leaves out of the ref library: {IN} (case row: left out of ref (a miss of 30%))" \
        in text
    assert "| liberty | open | 2 of 3 |" in text
    assert "| arcs | pass | 2 of 2 |" in text
    assert "| reference | n/a | 0 of 0 |" in text
    assert "Items not passed: liberty: sg13g2_IOPadIn/ref/present." in text
    assert "verdict **OPEN**" in text


def test_every_figure_row_names_its_run(text):
    runs = {"r20261201T0000Z-0a0001", "r20261201T0000Z-0a0002",
            "r20261201T0000Z-0b0001", "r20261201T0000Z-0b0002"}
    lines = text.split("\n")
    section, intro, rows = None, {}, 0
    for k, line in enumerate(lines):
        if line.startswith("## "):
            section = line
            intro[section] = ""
        elif section and not line.startswith("|"):
            intro[section] += line
        if not line.startswith("|") or line.startswith("|---"):
            continue
        if k + 1 < len(lines) and lines[k + 1].startswith("|---"):
            continue                                    # a header row
        rows += 1
        named = set(RUN_RE.findall(line))
        if section == "## Sign-off":
            # signoff names no run of its own: the section names the runs it judged
            assert runs <= set(RUN_RE.findall(intro[section])), intro[section]
            continue
        assert named and named <= runs, f"{section}: {line}"
    assert rows >= 20


def test_missing_signoff_report_fails(tmp_path):
    inputs = _inputs(tmp_path)
    inputs.signoff_json.unlink()
    out = tmp_path / "r.md"
    assert report.main(["--out", str(out), "--char-dir", str(inputs.char_dir),
                        "--lib-dir", str(inputs.lib_dir), "--signoff-json",
                        str(inputs.signoff_json), "--pending", str(inputs.pending),
                        "--cells", f"{OUT4},{IN}"]) == 2
    assert not out.exists()


def test_missing_record_fails(tmp_path):
    inputs = _inputs(tmp_path)
    (inputs.char_dir / "eol" / f"{IN}.json").unlink()
    with pytest.raises(FileNotFoundError, match="sg13g2_IOPadIn.json"):
        report.lines(inputs)
    out = tmp_path / "r.md"
    assert report.main(["--out", str(out), "--char-dir", str(tmp_path / "nokit")]) == 2
    assert not out.exists()


def test_garbled_record_fails(tmp_path):
    inputs = _inputs(tmp_path / "a")
    (inputs.char_dir / "eol" / f"{OUT4}.json").write_text('{"char": {"run_id": ')
    with pytest.raises(json.JSONDecodeError):
        report.lines(inputs)
    inputs = _inputs(tmp_path / "b")
    rec = json.loads((inputs.char_dir / "eol" / f"{OUT4}.json").read_text())
    del rec["char"]["run_id"]
    (inputs.char_dir / "eol" / f"{OUT4}.json").write_text(json.dumps(rec))
    with pytest.raises(KeyError, match="run_id"):
        report.lines(inputs)


def _section(text, title):
    """The lines of the report section whose heading starts with title."""
    lines = text.split("\n")
    first = next(k for k, ln in enumerate(lines) if ln.startswith(f"## {title}"))
    last = next((k for k in range(first + 1, len(lines)) if lines[k].startswith("## ")),
                len(lines))
    return lines[first:last]


def test_pin_capacitance_row_by_hand(text):
    # record: ref c2p 0.0404 / 0.0403 pF; the kit's Liberty, pin (c2p) of sg13g2_IOPadOut4mA:
    # rise_capacitance 0.0380628, fall_capacitance 0.0403686
    kit = load_kit("ihp-sg13g2")
    caps = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4).pins["c2p"].capacitances
    assert (caps["rise_capacitance"], caps["fall_capacitance"]) == (0.0380628, 0.0403686)
    section = _section(text, "Pin capacitance")
    assert ("| sg13g2_IOPadOut4mA | c2p | ref | 0.0404 | 0.0403 | 0.0380628 | 0.0403686 | "
            "r20261201T0000Z-0a0001 |") in section
    assert ("| sg13g2_IOPadIn | pad | eol | 1.67 | 1.69 | 0.222681 | 0.218632 | "
            "r20261201T0000Z-0b0002 |") in section
    rows = [ln for ln in section if ln.startswith("| sg13g2_")]
    assert len(rows) == 4                   # input pins only, two corners each: no output pin
    assert not any(ln.startswith(f"| {OUT4} | pad |") or ln.startswith(f"| {IN} | p2c |")
                   for ln in rows)


def test_pooled_class_row_is_the_median_of_the_judged_tables(tmp_path, text):
    """The case pending list leaves sg13g2_IOPadIn out of ref: the pooled rows are
    sg13g2_IOPadOut4mA's tables alone."""
    frag = tmp_path / "frag.lib"
    rec = case_toml(RECORDS)["ref"][OUT4]["char"]
    kit = load_kit("ihp-sg13g2")
    frag.write_text(liberty.write_cell_fragment(rec, header.read_header(kit.liberty_ref, [OUT4])))
    res = kitmedian.compare(str(frag), kit.liberty_ref, [OUT4], 25.0)
    rows = {t.table: t for t in res.tables}
    # one error by hand: the kit's first grid point (0.02 ns, 1 pF) is the record's first,
    # own cell_rise 1.31 ns, the kit's 1.48454 ns: |1.31 - 1.48454| / 1.48454 = 0.117572
    assert rows["cell_rise"].errors[0] == pytest.approx(0.117572, abs=1e-6)
    delay = np.concatenate([rows["cell_rise"].errors, rows["cell_fall"].errors])
    assert delay.size == 84
    assert (f"| delay | 2 | 84 | {np.median(delay) * 100:.2f} | {np.max(delay) * 100:.2f} | "
            "r20261201T0000Z-0a0001 |") in text
    every = np.concatenate([t.errors for t in res.tables])
    assert (f"| combinational | 4 | 168 | {np.median(every) * 100:.2f} | "
            f"{np.max(every) * 100:.2f} | r20261201T0000Z-0a0001 |") in text
    pooled = [ln for ln in _section(text, "Kit median") if ln.startswith("| ")
              and ln.split(" | ")[0][2:] in {*kitmedian.ARC_CLASSES, *kitmedian.TIMING_CLASSES}]
    assert [ln.split(" | ")[0][2:] for ln in pooled] == ["delay", "transition", "combinational"]


def test_left_out_arc_rows_say_so_and_are_not_pooled(tmp_path):
    inputs = dataclasses.replace(_inputs(tmp_path), pending=case_path(PENDING_ARC))
    section = _section("\n".join(report.lines(inputs)), "Kit median")
    rows = [ln.split(" | ") for ln in section if ln.startswith("| sg13g2_")]
    judged = {(r[0][2:], r[2]): r[6] for r in rows}
    assert judged == {**{(OUT4, t): "left out" for t in header.TABLE_NAMES},
                      **{(IN, t): "yes" for t in header.TABLE_NAMES}}
    assert (f"Arcs and tables it leaves out: {OUT4} c2p->pad combinational (case row: "
            "c2p->pad left out of ref (a miss of 28%)).") in "\n".join(section)
    # the pooled rows are the gate's on the merged ref library that leaves the arc out
    parts = pending.left_out_parts("ref", case_path(PENDING_ARC))
    merged = liberty.merge([(inputs.lib_dir / "ref" / f"{x}.lib").read_text()
                            for x in (OUT4, IN)], "ihp_sg13g2_pads_ref")
    for p in parts:
        merged = liberty.drop_part(merged, p.cell, p.related_pin, p.pin, p.timing_type, p.table)
    own = tmp_path / "ref.lib"
    own.write_text(merged)
    gate = kitmedian.compare(str(own), load_kit("ihp-sg13g2").liberty_ref, [OUT4, IN], 25.0,
                             left_out=parts)
    assert len(gate.left_out) == 4
    tables = {"delay": 2, "transition": 2, "combinational": 4}      # of sg13g2_IOPadIn
    expected = [f"| {c.arc_class} | {tables[c.arc_class]} | {c.n} | {c.median * 100:.2f} | "
                f"{c.max * 100:.2f} | r20261201T0000Z-0b0001 |" for c in gate.classes]
    pooled = [ln for ln in section if ln.startswith("| ") and not ln.startswith("| sg13g2_")
              and not ln.startswith("| cell ") and not ln.startswith("| arc class ")]
    assert pooled == expected
    assert [c.n for c in gate.classes] == [84, 84, 168]       # sg13g2_IOPadIn's 7 x 6 tables


@pytest.mark.parametrize("cell", ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"])
def test_kit_disable_transitions_equal_its_disable_delays(cell):
    """The report states that the kit's disable transition tables equal its disable delay
    tables entry by entry; the pending rows add that they move by at most 25 ps from 1 to
    10 pF. Read from the kit's Liberty."""
    info = header.read_header(load_kit("ihp-sg13g2").liberty_ref, [cell]).cell(cell)
    arc = info.arc("c2p_en", "pad", "three_state_disable")
    for delay, slope in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        d, t = arc.tables[delay].values, arc.tables[slope].values
        assert (d == t).all()
        assert (d.max(axis=1) - d.min(axis=1)).max() <= 0.0249 + 1e-9   # ns, 1 to 10 pF
    assert "The kit's disable transition tables equal its disable delay tables entry by entry" \
        in " ".join(report.three_state_lines())
