"""Part fragments (one make target an arc, design review R9): write_cell_fragment of a part,
combine_parts of the parts of one cell, and `duty-drift merge` on a folder of parts.
Records are cases in tests/cases/liberty_parts/; no ngspice."""

import copy

import numpy as np
import pytest

from duty_drift import cli
from duty_drift.characterise import arc_slug, part_pins
from duty_drift.header import TABLE_NAMES, header_from_text, normal_when, read_header
from duty_drift.kit import load_kit, load_pad
from duty_drift.liberty import (GENERATED_RE, combine_parts, fmt, fragment_run_id, merge,
                                read_age_point_hash, write_cell_fragment)
from tests.casefile import case_toml
from tests.test_liberty import HASH, KIT_LIB, OUT4, load_char

TRI16 = "sg13g2_IOPadTriOut16mA"
GPIO = "sky130_fd_io__top_gpiov2"
SKY_LIB = ("$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/"
           "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib")
TRI16_RECORD = "liberty_parts/tri16_two_arcs_eol.toml"
GPIO_RECORD = "liberty_parts/gpiov2_out_oe_n_pad_eol.toml"


@pytest.fixture(scope="module")
def kit():
    return read_header(KIT_LIB, [OUT4, TRI16])


@pytest.fixture(scope="module")
def sky_kit():
    return read_header(SKY_LIB, [GPIO])


def part_char(char, arcs, run_id):
    """The part of char holding its arcs number `arcs` and the pins that characterise(...,
    arcs) gives it (part_pins: the pins on them and the pins their logic names)."""
    part = copy.deepcopy(char)
    part["arcs"] = [part["arcs"][k] for k in arcs]
    pad = load_pad(char["kit"], char["cell"])
    held = part_pins(pad, part["arcs"])
    part["pins"] = {name: pin for name, pin in part["pins"].items() if name in held}
    if pad.static:
        part["static"] = {pin: spec["level"] for pin, spec in pad.static.items()}
    part["run_id"] = run_id
    part["part"] = [arc_slug(arc) for arc in part["arcs"]]
    part["generator"] += "".join(f" --arc {x}" for x in part["part"])
    return part


def tri16_parts(kit, record=None):
    """Fragments of the parts c2p -> pad (run a) and c2p_en -> pad three_state_enable (run b)."""
    char = case_toml(TRI16_RECORD) if record is None else record
    return (write_cell_fragment(part_char(char, [0], "a"), kit),
            write_cell_fragment(part_char(char, [1], "b"), kit))


def arcs_by_key(cell):
    return {(a.related_pin, a.pin, a.timing_type, normal_when(a.when)): a for a in cell.arcs}


# ---------------------------------------------------------------- combine_parts


def test_two_parts_combine_into_one_cell(kit):
    char = case_toml(TRI16_RECORD)
    combined = combine_parts(list(tri16_parts(kit)))
    first = combined.split("\n", 1)[0]
    assert GENERATED_RE.match(first) and f"parts of {TRI16}" in first
    assert fragment_run_id(combined) == "a+b"
    assert read_age_point_hash(combined) == HASH
    assert combined.count(f"cell ({TRI16})") == 1
    assert combined.count("pin (pad)") == 1          # the shared pin, once
    assert combined.count("timing () {") == 2

    cell = header_from_text(combined, "combined", [TRI16]).cell(TRI16)
    assert set(cell.pins) == {"pad", "c2p", "c2p_en"}
    for name, pin in char["pins"].items():
        caps = cell.pins[name].capacitances
        assert fmt(caps["rise_capacitance"]) == fmt(pin["rise_capacitance_pf"]), name
        assert fmt(caps["fall_capacitance"]) == fmt(pin["fall_capacitance_pf"]), name
    for arc in char["arcs"]:
        back = cell.arc(arc["related_pin"], arc["pin"], arc["timing_type"])
        assert back.timing_sense == arc["timing_sense"]
        for name in TABLE_NAMES:
            table = back.tables[name]
            assert table.index_1.tolist() == arc["index_1"]
            assert table.index_2.tolist() == arc["index_2"]
            assert table.values.tolist() == arc["tables"][name], name


def test_combination_is_the_cell_of_a_whole_fragment(kit):
    """Compared as read by duty_drift.header: the header's units, thresholds, voltage_map,
    nom_* and operating_conditions; the cell's attributes and pg_pins; each pin's attributes
    and capacitances; and each timing group (by related_pin, pin, timing_type, when) with its
    timing_sense and the template, index_1, index_2 and values of its four tables."""
    whole = header_from_text(write_cell_fragment(case_toml(TRI16_RECORD), kit), "whole", [TRI16])
    combined = header_from_text(combine_parts(list(tri16_parts(kit))), "combined", [TRI16])
    for key in ("units", "thresholds", "voltage_map", "nom_process", "nom_temperature",
                "nom_voltage", "operating_conditions", "default_operating_conditions"):
        assert getattr(combined, key) == getattr(whole, key), key
    mine, ref = combined.cell(TRI16), whole.cell(TRI16)
    assert (mine.attributes, mine.pg_pins) == (ref.attributes, ref.pg_pins)
    assert mine.pins == ref.pins
    mine_arcs, ref_arcs = arcs_by_key(mine), arcs_by_key(ref)
    assert len(mine.arcs) == len(ref.arcs) == 2 and mine_arcs.keys() == ref_arcs.keys()
    for key, arc in ref_arcs.items():
        assert mine_arcs[key].timing_sense == arc.timing_sense
        assert mine_arcs[key].tables.keys() == arc.tables.keys()
        for name, table in arc.tables.items():
            other = mine_arcs[key].tables[name]
            assert other.template == table.template
            for axis in ("index_1", "index_2", "values"):
                np.testing.assert_array_equal(getattr(other, axis), getattr(table, axis))


def test_pin_whose_capacitance_differs_between_parts_fails_naming_it(kit):
    char = case_toml(TRI16_RECORD)
    one = write_cell_fragment(part_char(char, [0], "a"), kit)
    other = part_char(char, [1], "b")
    other["pins"]["pad"]["rise_capacitance_pf"] = 0.25
    with pytest.raises(ValueError, match="pin pad of part 2 differs"):
        combine_parts([one, write_cell_fragment(other, kit)])


def test_parts_with_other_age_point_hash_fail(kit):
    char = case_toml(TRI16_RECORD)
    one = write_cell_fragment(part_char(char, [0], "a"), kit)
    other = part_char(char, [1], "b")
    other["age_point_hash"] = "0000aaaa1111bbbb"
    with pytest.raises(ValueError, match="part 2 differs from part 1 in its hash"):
        combine_parts([one, write_cell_fragment(other, kit)])


def test_parts_of_two_cells_fail(kit):
    out4 = write_cell_fragment(part_char(load_char(OUT4), [0], "c"), kit)
    tri16, _ = tri16_parts(kit)
    with pytest.raises(ValueError, match=f"part 2 holds \\['{OUT4}'\\], not {TRI16}"):
        combine_parts([tri16, out4])


def test_part_holding_two_cells_fails(kit):
    tri16, other = tri16_parts(kit)
    two_cells = merge([tri16, write_cell_fragment(load_char(OUT4), kit)], "two_cells")
    with pytest.raises(ValueError, match="part 1: holds 2 cells, not one"):
        combine_parts([two_cells, other])
    with pytest.raises(ValueError, match="part 2 holds"):
        combine_parts([tri16, two_cells])


def test_no_part_fails():
    with pytest.raises(ValueError, match="no part"):
        combine_parts([])


def test_garbled_part_fails(kit):
    one, other = tri16_parts(kit)
    for truncated in (other[: len(other) // 2], other.rstrip("\n").rsplit("\n", 1)[0]):
        with pytest.raises(ValueError, match="part 2"):
            combine_parts([one, truncated])


def test_combination_merges_like_a_cell_fragment(kit):
    combined = combine_parts(list(tri16_parts(kit)))
    merged = merge([write_cell_fragment(load_char(OUT4), kit), combined], "duty_drift_eol")
    back = header_from_text(merged, "merged", [OUT4, TRI16])
    assert len(back.cell(TRI16).arcs) == 2 and len(back.cell(OUT4).arcs) == 1
    assert fragment_run_id(merged) == "r20261219-2130-ab12cd+a+b"


# ---------------------------------------------------------------- write_cell_fragment of a part


def test_part_writes_its_pins_and_those_that_its_logic_names(kit):
    """c2p_en -> pad: pad's function names c2p, which the part declares with no arc of its own."""
    text = write_cell_fragment(part_char(case_toml(TRI16_RECORD), [1], "b"), kit)
    cell = header_from_text(text, "part", [TRI16]).cell(TRI16)
    assert list(cell.pins) == ["pad", "c2p", "c2p_en"]
    assert [(a.related_pin, a.timing_type) for a in cell.arcs] == [("c2p_en", "three_state_enable")]


def test_part_refuses_an_arc_whose_pin_is_not_among_its_pins(kit):
    part = part_char(case_toml(TRI16_RECORD), [0], "a")
    part["arcs"].append(copy.deepcopy(case_toml(TRI16_RECORD)["arcs"][1]))
    del part["pins"]["c2p_en"]
    with pytest.raises(ValueError,
                       match="arc related_pin c2p_en is not a pin of the characterisation"):
        write_cell_fragment(part, kit)
    not_kit = part_char(case_toml(TRI16_RECORD), [0], "a")
    not_kit["pins"]["nokit_pin"] = {"direction": "input"}
    with pytest.raises(ValueError, match="differ from the kit's"):
        write_cell_fragment(not_kit, kit)


def test_when_of_a_part_is_written_on_its_timing_group(sky_kit):
    char = case_toml(GPIO_RECORD)
    out_pad = write_cell_fragment(part_char(char, [0], "a"), sky_kit)
    timing = out_pad.split("timing () {", 1)[1].split("cell_rise (", 1)[0]
    assert f'when : "{char["arcs"][0]["when"]}";' in timing
    combined = combine_parts([out_pad, write_cell_fragment(part_char(char, [1], "b"), sky_kit)])
    cell = header_from_text(combined, "combined", [GPIO]).cell(GPIO)
    for arc in char["arcs"]:
        back = cell.arc(arc["related_pin"], arc["pin"], arc["timing_type"], arc["when"])
        assert back.when == arc["when"]
        assert back.tables["cell_rise"].values.tolist() == arc["tables"]["cell_rise"]


# combine_parts refused such parts before: two templates of one name (delay_template_12x7) with
# other index_2, which a whole fragment writes (each table carries its own index_1/index_2)
def test_parts_whose_same_size_grids_differ_combine(sky_kit):
    gpio = case_toml(GPIO_RECORD)
    kit_cell = sky_kit.cell(GPIO)
    when = "!IB_MODE_SEL & !VTRIP_SEL"
    char = {**gpio, "arcs": [], "pins": dict(gpio["pins"])}
    for pin in ("IN", "IN_H"):
        grid = kit_cell.table("PAD", pin, "cell_rise", "combinational", when)
        i1, i2 = grid.index_1.tolist(), grid.index_2.tolist()
        values = (1.0 + np.add.outer(0.01 * np.arange(len(i1)), 0.1 * np.arange(len(i2)))).tolist()
        char["pins"][pin] = {"direction": "output", "function": "(PAD)"}
        char["arcs"].append({"related_pin": "PAD", "pin": pin, "timing_sense": "positive_unate",
                             "timing_type": "combinational", "when": when, "index_1": i1,
                             "index_2": i2, "tables": {n: values for n in TABLE_NAMES}})
    grids = [(len(a["index_1"]), len(a["index_2"]), a["index_2"]) for a in char["arcs"]]
    assert grids[0][:2] == grids[1][:2] and grids[0][2] != grids[1][2]
    combined = combine_parts([write_cell_fragment(part_char(char, [k], r), sky_kit)
                              for k, r in ((0, "a"), (1, "b"))])
    cell = header_from_text(combined, "combined", [GPIO]).cell(GPIO)
    for arc in char["arcs"]:
        assert cell.table("PAD", arc["pin"], "cell_rise").index_2.tolist() == arc["index_2"]


def test_part_refuses_logic_that_names_a_pin_it_does_not_declare(sky_kit):
    """A part declares each pin that its function, three_state and when name; a when may name
    the mode's static control pins as well, a function may not."""
    def fails(part, match):
        with pytest.raises(ValueError, match=match):
            write_cell_fragment(part, sky_kit)
    part = part_char(case_toml(GPIO_RECORD), [0], "a")
    write_cell_fragment(part, sky_kit)
    no_out = part_char(case_toml(GPIO_RECORD), [1], "a")      # no arc at OUT, as PAD -> IN
    del no_out["pins"]["OUT"]
    fails(no_out, r"pin PAD: function '\(OUT\)' names OUT, which the cell does not declare")
    no_oe_n = copy.deepcopy(part)
    del no_oe_n["pins"]["OE_N"]
    fails(no_oe_n, "pin PAD: three_state 'OE_N' names OE_N, which")
    when = copy.deepcopy(part)
    when["arcs"][0]["when"] += " & IN_H & IN"
    fails(when, r"arc OUT -> PAD: when .* names IN, IN_H, which the cell does not declare")
    not_static = copy.deepcopy(part)
    del not_static["static"]["SLOW"]
    fails(not_static, "when .* names SLOW, which")
    function = copy.deepcopy(part)
    function["pins"]["PAD"]["function"] = "(OUT&!INP_DIS)"
    fails(function, r"function '\(OUT&!INP_DIS\)' names INP_DIS, which")


# the writer took nom_voltage from supplies['vdd'] before, which kits/sky130.toml does not have
def test_writer_takes_the_sky130_kit_supplies(sky_kit):
    char = part_char(case_toml(GPIO_RECORD), [0], "a")
    char["supplies"] = dict(load_kit("sky130").supplies)
    char["nominal_supply"] = load_kit("sky130").nominal_supply
    back = header_from_text(write_cell_fragment(char, sky_kit), "part", [GPIO])
    assert back.nom_voltage == 1.8


# ---------------------------------------------------------------- duty-drift merge


@pytest.fixture
def merge_root(tmp_path, monkeypatch):
    """A tree with liberty/ihp-sg13g2/eol/ and an empty pending list, as cli.ROOT."""
    pending = tmp_path / "pending"
    pending.write_text("# no row\n", encoding="utf-8")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli, "PENDING", pending)
    monkeypatch.setattr(cli, "_corners", lambda: ("ref", "eol"))
    folder = tmp_path / "liberty" / "ihp-sg13g2" / "eol"
    folder.mkdir(parents=True)
    return folder


def run_merge(tmp_path):
    return cli.main(["merge", "--kit", "ihp-sg13g2", "--corner", "eol", "--name", "sg13g2_pads",
                     "--out", str(tmp_path / "eol.lib")])


def write_tri16_parts(folder, kit):
    parts = folder / TRI16
    parts.mkdir()
    one, other = tri16_parts(kit)
    (parts / "c2p-pad.lib").write_text(one, encoding="utf-8")
    (parts / "c2p_en-pad-three_state_enable.lib").write_text(other, encoding="utf-8")


def test_merge_combines_a_part_folder_per_cell(merge_root, tmp_path, kit, capsys):
    (merge_root / f"{OUT4}.lib").write_text(write_cell_fragment(load_char(OUT4), kit))
    write_tri16_parts(merge_root, kit)
    assert run_merge(tmp_path) == 0, capsys.readouterr().err
    merged = (tmp_path / "eol.lib").read_text()
    assert fragment_run_id(merged) == "r20261219-2130-ab12cd+a+b"
    cell = header_from_text(merged, "merged", [OUT4, TRI16]).cell(TRI16)
    assert sorted((a.related_pin, a.timing_type) for a in cell.arcs) == \
        [("c2p", "combinational"), ("c2p_en", "three_state_enable")]


def test_merge_refuses_a_cell_with_a_whole_fragment_and_parts(merge_root, tmp_path, kit, capsys):
    (merge_root / f"{TRI16}.lib").write_text(write_cell_fragment(case_toml(TRI16_RECORD), kit))
    write_tri16_parts(merge_root, kit)
    assert run_merge(tmp_path) == 2
    assert f"cell {TRI16} has a whole fragment besides its parts" in capsys.readouterr().err
    assert not (tmp_path / "eol.lib").exists()


def test_merge_refuses_an_empty_part_folder(merge_root, tmp_path, kit, capsys):
    (merge_root / f"{OUT4}.lib").write_text(write_cell_fragment(load_char(OUT4), kit))
    (merge_root / TRI16).mkdir()
    assert run_merge(tmp_path) == 2
    assert f"liberty/ihp-sg13g2/eol/{TRI16}: no part fragments" in capsys.readouterr().err
    assert not (tmp_path / "eol.lib").exists()


def test_merge_writes_the_judged_library_before_the_rows_leave_parts_out(merge_root, tmp_path,
                                                                          kit, capsys):
    write_tri16_parts(merge_root, kit)
    (tmp_path / "pending").write_text(
        f"duty-drift:liberty:{TRI16}/eol/c2p-pad/combinational   nokit reason\n")
    judged = tmp_path / "eol.judged.lib"
    assert cli.main(["merge", "--kit", "ihp-sg13g2", "--corner", "eol", "--name", "sg13g2_pads",
                     "--out", str(tmp_path / "eol.lib"), "--judged-out", str(judged)]) == 0, \
        capsys.readouterr().err
    kept = header_from_text((tmp_path / "eol.lib").read_text(), "out", [TRI16]).cell(TRI16)
    whole = header_from_text(judged.read_text(), "judged", [TRI16]).cell(TRI16)
    assert [a.related_pin for a in kept.arcs] == ["c2p_en"]
    assert sorted(a.related_pin for a in whole.arcs) == ["c2p", "c2p_en"]


def test_merge_passes_over_a_row_of_another_kit_s_pad(merge_root, tmp_path, kit, capsys):
    write_tri16_parts(merge_root, kit)
    (tmp_path / "pending").write_text(
        "duty-drift:liberty:sky130_fd_io__top_gpiov2/eol/OUT-PAD/combinational   nokit reason\n")
    assert run_merge(tmp_path) == 0, capsys.readouterr().err
    # a row of a pad of no kit is still refused
    (tmp_path / "pending").write_text(
        "duty-drift:liberty:nokit_pad/eol/OUT-PAD/combinational   nokit reason\n")
    assert run_merge(tmp_path) == 2
    assert "no such fragment" in capsys.readouterr().err


def test_fragment_command_writes_a_record_again_with_the_pad_file_s_logic(tmp_path, monkeypatch,
                                                                          sky_kit):
    """duty-drift fragment: a part record whose pad function is stale is written with the pad
    file's function and the mode's static levels; its tables and run are the record's."""
    import json
    char = part_char(case_toml(GPIO_RECORD), [0], "r20261220T0000Z-000000")
    char["pins"]["PAD"]["function"] = "(OUT&!INP_DIS)"          # a stale function
    record = tmp_path / "OUT-PAD.json"
    record.write_text(json.dumps({"char": char, "figures": {}}))
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    out = cli.rewrite_fragment(record)
    assert out == tmp_path / "liberty" / "sky130" / "eol" / GPIO / "OUT-PAD.lib"
    text = out.read_text()
    assert 'function : "(OUT)";' in text and "INP_DIS" not in text
    assert fragment_run_id(text) == "r20261220T0000Z-000000"
    back = header_from_text(text, "rewritten", [GPIO]).cell(GPIO)
    assert back.arcs[0].tables["cell_rise"].values.tolist() == char["arcs"][0]["tables"]["cell_rise"]
    (tmp_path / "bad.json").write_text('{"char": ')
    with pytest.raises(cli.ConfigError, match="not a characterisation record"):
        cli.rewrite_fragment(tmp_path / "bad.json")


def test_fragment_command_refuses_a_part_record_without_a_pin_that_its_logic_names(
        tmp_path, monkeypatch, capsys):
    """A record of a part made before the part declared the pins that its logic names (the
    gpiov2's PAD -> IN record of run r20261220T1534Z-f7d547 held no OUT): no fragment."""
    import json
    char = part_char(case_toml(GPIO_RECORD), [1], "r20261220T0000Z-000000")
    del char["pins"]["OUT"]
    record = tmp_path / "OE_N-PAD-three_state_enable.json"
    record.write_text(json.dumps({"char": char, "figures": {}}))
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["fragment", "--record", str(record)]) == 2
    assert "function '(OUT)' names OUT, which the cell does not declare" in capsys.readouterr().err
    assert not list(tmp_path.glob("liberty/**/*.lib"))
