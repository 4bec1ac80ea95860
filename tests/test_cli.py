"""duty-drift's command line (duty_drift.cli): merge on the committed fragments, its refusals,
the cost figure, and characterise on a one-point grid."""
import re
from pathlib import Path

import numpy as np
import pytest

from duty_drift import agepoint, characterise, cli, header, liberty
from tests.casefile import case_path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OUT4, IN = "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"
TRI16, IO30 = "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"
PENDING_CASE = "cli/pending_left_out.txt"


@pytest.fixture
def pending_case(monkeypatch):
    monkeypatch.setattr(cli, "PENDING", case_path(PENDING_CASE))


def merge_args(corner, out=None):
    args = ["merge", "--kit", KIT, "--corner", corner, "--name", "sg13g2_pads"]
    return args + (["--out", str(out)] if out is not None else [])


def test_merge_eol_holds_every_committed_fragment(tmp_path, pending_case, capsys):
    out = tmp_path / "eol.lib"
    assert cli.main(merge_args("eol", out)) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == str(out)
    text = out.read_text()
    frags = sorted((ROOT / "liberty" / KIT / "eol").glob("*.lib"))
    assert {f.stem for f in frags} == {OUT4, IN, TRI16, IO30}
    assert liberty.read_age_point_hash(text) == \
        liberty.read_age_point_hash(frags[0].read_text())
    lib = header.header_from_text(text, "merged eol", [OUT4, IN, TRI16, IO30])
    assert lib.library_name == "ihp_sg13g2_pads_eol"
    # the merged table is the fragment's table
    one = header.read_header(str(ROOT / "liberty" / KIT / "eol" / f"{OUT4}.lib"), [OUT4])
    np.testing.assert_array_equal(lib.cell(OUT4).table("c2p", "pad", "cell_rise").values,
                                  one.cell(OUT4).table("c2p", "pad", "cell_rise").values)


def test_merge_ref_leaves_out_the_listed_cell(tmp_path, pending_case, capsys):
    out = tmp_path / "ref.lib"
    assert cli.main(merge_args("ref", out)) == 0
    printed = capsys.readouterr().out
    assert f"left out of ref: {IN} (case row: left out of ref (a miss of 30%))" in printed
    text = out.read_text()
    assert f"cell ({OUT4})" in text and f"cell ({IN})" not in text
    assert "cellB" not in printed and "cellC" not in printed


def test_merge_without_out_is_refused(tmp_path, pending_case, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(merge_args("eol"))
    assert stop.value.code == 2
    assert "--out" in capsys.readouterr().err


def test_merge_of_a_corner_with_no_fragment_fails(tmp_path, pending_case, capsys):
    # every corner of the age point has its fragments now; a corner's name that has none
    assert cli.main(merge_args("nocorner", tmp_path / "nocorner.lib")) == 2
    assert "no fragments in liberty/ihp-sg13g2/nocorner" in capsys.readouterr().err
    assert not (tmp_path / "nocorner.lib").exists()
    assert cli.main(["merge", "--kit", "nokit", "--corner", "eol", "--name", "sg13g2_pads",
                     "--out", str(tmp_path / "x.lib")]) == 2


def test_figures_cost_sums_arc_records_only():
    # two arcs: user 1.5 + 2.25 + 4.0 = 7.75 s, wall 2.0 + 3.0 + 5.0 = 10.0 s; the duty list,
    # a hash string and a dict that is not an arc record add nothing
    figures = {"c2p->pad": {"cost": [{"user_s": 1.5, "wall_s": 2.0},
                                     {"user_s": 2.25, "wall_s": 3.0}], "refinement": []},
               "pad->p2c": {"cost": [{"user_s": 4.0, "wall_s": 5.0}]},
               "duty": [{"path": "xp", "ps": 0.3}],
               "netlist_sha256": "0123456789abcdef",
               "pins": {"c2p": {"rise_capacitance_pf": 0.05}}}
    assert cli.figures_cost(figures) == {"user_s": 7.75, "wall_s": 10.0}
    assert cli.figures_cost({}) == {"user_s": 0.0, "wall_s": 0.0}


@pytest.mark.ngspice
def test_characterise_one_point_grid_through_the_cli(tmp_path, monkeypatch, capsys):
    """duty-drift characterise on the kit's first grid point of c2p -> pad at eol, simulated
    directly: the fragment is written where merge reads it, its four values lie within the
    held-out bound (5% or 2 ps, the larger) of the committed eol fragment's, which the
    surrogate's fit wrote (a second simulation of that grid point), and its age_point comment is
    describe() with the kit's name, the committed fragment's line (ihp-sg13g2 pins only, not
    sky130's OUT, OE_N, PAD)."""
    first_grid = characterise.arc_grid

    def one_point(kit_header, cell, related_pin, pin, timing_type="combinational", when=None):
        i1, i2 = first_grid(kit_header, cell, related_pin, pin, timing_type)
        return i1[:1], i2[:1]

    monkeypatch.setattr(characterise, "arc_grid", one_point)
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    code = cli.main(["characterise", "--kit", KIT, "--corner", "eol", "--cell", OUT4,
                     "--agepoint", str(ROOT / "agepoints" / "default.toml")])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    m = re.fullmatch(r"liberty/ihp-sg13g2/eol/sg13g2_IOPadOut4mA\.lib \(run (r\S+); "
                     r"build/char/ihp-sg13g2/eol/sg13g2_IOPadOut4mA\.json; ngspice (\d+) s user "
                     r"/ (\d+) s wall\)", printed.out.strip())
    assert m, printed.out
    frag = tmp_path / "liberty" / KIT / "eol" / f"{OUT4}.lib"
    assert liberty.read_age_point_hash(frag.read_text()) == liberty.read_age_point_hash(
        (ROOT / "liberty" / KIT / "eol" / f"{OUT4}.lib").read_text())
    age = agepoint.load_agepoint()
    line = liberty.age_point_line(age.describe(age.corner("eol"), KIT))
    assert '"probabilities":{"c2p":0.3,"c2p_en":0.8,"pad":0.3}' in line
    assert frag.read_text().splitlines()[1] == (
        ROOT / "liberty" / KIT / "eol" / f"{OUT4}.lib").read_text().splitlines()[1] == line
    assert (tmp_path / "build" / "char" / KIT / "eol" / f"{OUT4}.json").is_file()
    assert (tmp_path / "build" / "netlists" / "eol" / f"{OUT4}.sp").is_file()
    got = header.read_header(str(frag), [OUT4]).cell(OUT4).arc("c2p", "pad")
    committed = header.read_header(str(ROOT / "liberty" / KIT / "eol" / f"{OUT4}.lib"),
                                   [OUT4]).cell(OUT4).arc("c2p", "pad")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        mine, theirs = got.tables[name], committed.tables[name]
        assert mine.values.shape == (1, 1)
        assert mine.index_1[0] == theirs.index_1[0] and mine.index_2[0] == theirs.index_2[0]
        direct, fit = float(mine.values[0, 0]), float(theirs.values[0, 0])
        assert abs(fit - direct) <= max(0.05 * abs(direct), 0.002), (name, direct, fit)
