"""Duty tables (duty_drift/dutytable.py, `duty-drift duty`): a hand check on
sg13g2_IOPadTriOut16mA, the committed tables under reports/duty against a new run, the
table reader's refusals, and duty-drift duty and duty-summary without ngspice (the committed
tables written again from their own figures, the committed summary made again from them)."""
import re
import shutil
from pathlib import Path

import pytest

from duty_drift import characterise, cli, duty, dutytable, kit as kitmod, netlist, switchlevel
from duty_drift.agepoint import load_agepoint

ROOT = Path(__file__).resolve().parents[1]
TRI16 = "sg13g2_IOPadTriOut16mA"
IHP_CELLS = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", TRI16, "sg13g2_IOPadInOut30mA")


@pytest.mark.ngspice
def test_tri16_level_shifter_output_inverters_by_hand(tmp_path):
    """Hand check. In the kit's sg13g2_GateDecode (sg13g2_io.spi) the pgate level shifter's input
    is pgate_core = NAND(c2p, c2p_en) (xpgate_nand) and the ngate level shifter's input is
    ngate_core = NOR(c2p, en_n) with en_n = not c2p_en (xngate_nor), i.e. (not c2p) and c2p_en.
    In sg13g2_LevelUp, xp_lvld_n_inv's gate lvld_n is pulled low by xn_lvld_n when the input is
    1, so that PMOS is stressed exactly when its level shifter's input is 1. At c2p = 0.3 and
    c2p_en = 0.8 (agepoints/default.toml):
        pgate: P(NAND = 1) = 1 - 0.3 * 0.8 = 0.76
        ngate: P(not c2p and c2p_en) = 0.7 * 0.8 = 0.56
    (issue 3 writes the ngate input as c2p AND c2p_en, 0.24; the kit's netlist gives 0.56).
    The pad pin's own probability does not enter: the core side does not see the pad."""
    kit = kitmod.load_kit("ihp-sg13g2")
    pad = kitmod.load_pad("ihp-sg13g2", TRI16)
    prep = netlist.prepare(kit, TRI16)
    fresh = tmp_path / f"{TRI16}.sp"
    fresh.write_text(netlist.render(prep, {}, ["test netlist"]))
    age = load_agepoint()
    assert (age.probabilities["c2p"], age.probabilities["c2p_en"]) == (0.3, 0.8)
    done = duty.run(kit, pad, prep, fresh, age.probabilities, 400.0, tmp_path / "op")
    ps = {d.path: d.ps for d in done.duties}
    assert ps["xgatedec.xpgate_levelup.xp_lvld_n_inv"] == pytest.approx(0.76, abs=1e-12)
    assert ps["xgatedec.xngate_levelup.xp_lvld_n_inv"] == pytest.approx(0.56, abs=1e-12)
    # every PMOS gate is digital here, so the cross-check compared all of them
    assert done.check.digital == len(prep.pmos) * len(done.patterns)
    assert done.check.analog == {}


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, cell", [*(("ihp-sg13g2", c) for c in IHP_CELLS),
                                            ("sky130", "sky130_fd_io__top_gpiov2")])
def test_committed_tables_match_a_new_run(kit_name, cell, tmp_path, monkeypatch):
    """Each committed duty table against a run of this session (the gpiov2's takes about 35 s
    of ngspice)."""
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    path = cli.duty_table(kit_name, cell, "eol", str(ROOT / "agepoints" / "default.toml"),
                          "", tmp_path / "duty")
    new_header, new_rows = dutytable.read(path)
    old_header, old_rows = dutytable.read(ROOT / "reports" / "duty" / kit_name / f"{cell}.csv")
    assert [r["device"] for r in new_rows] == [r["device"] for r in old_rows]
    for new, old in zip(new_rows, old_rows):
        assert (new["model"], new["domain"], new["ps"]) == (old["model"], old["domain"], old["ps"])
        for key, tol in (("vth0_v", 2e-4), ("stress_vgs_v", 2e-4), ("dvth_eol_mv", 2e-3)):
            assert new[key] == pytest.approx(old[key], abs=tol), (new["device"], key)
    assert dutytable.header_value(new_header, "age_point_hash") == \
        dutytable.header_value(old_header, "age_point_hash")


def _table(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    return path


GOOD = ("# run r1\n" + ",".join(dutytable.COLUMNS) + "\n"
        "xa.xp,sg13_hv_pmos,iovdd,0.5238,3.3000,0.760000,167.048\n")


def test_table_round_trip(tmp_path):
    rows = [{"device": "xa.xp", "model": "m", "domain": "iovdd", "vth0_v": 0.52381,
             "stress_vgs_v": 3.3, "ps": 0.76, "dvth_eol_mv": 167.0484}]
    dutytable.write(tmp_path / "k" / "c.csv", ["run r1"], rows)
    header, got = dutytable.read(tmp_path / "k" / "c.csv")
    assert header == ["run r1"]
    assert got[0]["ps"] == 0.76 and got[0]["vth0_v"] == 0.5238 and got[0]["dvth_eol_mv"] == 167.048


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("dvth_eol_mv", "dvth_mv"), "column line"),
    (GOOD.replace(",167.048", ""), "6 fields, expected 7"),
    (GOOD.replace("0.760000", "0.76x"), "ps '0.76x' is not a number"),
    (GOOD.replace("0.760000", "1.000001"), "outside"),
    (GOOD.replace("0.760000", "-0.000001"), "outside"),
    ("# run r1\n", "no column line"),
    ("# run r1\n" + ",".join(dutytable.COLUMNS) + "\n", "no device rows"),
    (GOOD + "# late comment\n", "comment line after"),
])
def test_garbled_table_is_refused(tmp_path, text, message):
    with pytest.raises(dutytable.TableError, match=message):
        dutytable.read(_table(tmp_path, text))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(dutytable.TableError, match="no duty table"):
        dutytable.read(tmp_path / "nokit" / "c.csv")


def test_header_value_once_only():
    assert dutytable.header_value(["run r1", "runs x"], "run") == "r1"
    with pytest.raises(dutytable.TableError, match="found 0 times"):
        dutytable.header_value(["run r1"], "ngspice")
    with pytest.raises(dutytable.TableError, match="found 2 times"):
        dutytable.header_value(["run r1", "run r2"], "run")


def _summary_table(tmp_path, kit, cell, dvth, cost_line):
    header = ["run r1", cost_line,
              "switch-level 12 PMOS-pattern pairs with a digital gate agree; 1 PMOS have a "
              "gate that is not digital in some pattern (xb)"]
    rows = [{"device": f"x{k}", "model": "m", "domain": "vdd", "vth0_v": 0.4,
             "stress_vgs_v": 1.2, "ps": 0.5, "dvth_eol_mv": v} for k, v in enumerate(dvth)]
    path = tmp_path / kit / f"{cell}.csv"
    dutytable.write(path, header, rows)
    return path


COST = "ngspice 2.5 s user / 3.0 s wall of 6 operating points; from the run cache: no"


@pytest.mark.parametrize("dvth", [(10.0, 20.0), (20.0, 10.0)])
def test_summary_names_the_largest_shift_in_either_order(tmp_path, dvth):
    path = _summary_table(tmp_path, "k", "c", dvth, COST)
    row = [line for line in dutytable.summary_lines([path]) if line.startswith("| k |")][0]
    assert f"| 20.0 (x{dvth.index(20.0)}) |" in row
    assert "| 12 | 1 |" in row and "| 2.5 / 3.0 | no |" in row


def test_summary_adds_the_ngspice_seconds(tmp_path):
    a = _summary_table(tmp_path, "k", "a", (1.0,), COST)
    b = _summary_table(tmp_path, "k", "b", (1.0,), COST.replace("2.5 s user", "4.0 s user"))
    assert "All pads: ngspice 6.5 s user / 6.0 s wall." in dutytable.summary_lines([a, b])


def test_summary_refuses_a_garbled_cost_line(tmp_path):
    path = _summary_table(tmp_path, "k", "c", (1.0,), COST.replace(" s user", " user"))
    with pytest.raises(dutytable.TableError, match="not in its form"):
        dutytable.summary_lines([path])


def test_duty_at_a_fresh_corner_is_refused(capsys):
    assert cli.main(["duty", "--kit", "ihp-sg13g2", "--cell", TRI16, "--corner", "ref",
                     "--out-dir", "/nonexistent"]) == 2
    assert "is fresh" in capsys.readouterr().err


def test_duty_with_an_unknown_pin_is_refused(capsys):
    assert cli.main(["duty", "--kit", "ihp-sg13g2", "--cell", TRI16, "--prob", "c2pen=0.5",
                     "--out-dir", "/nonexistent"]) == 2
    assert "no pad of kit ihp-sg13g2 has a pin 'c2pen'" in capsys.readouterr().err


def test_duty_of_an_unknown_kit_is_refused(capsys):
    assert cli.main(["duty", "--kit", "nokit", "--cell", TRI16, "--out-dir", "/nonexistent"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_gpiov2_pull_up_fingers_by_hand():
    """sky130_fd_io__top_gpiov2 in DM = 110: the PMOS on PAD whose gates are pu_h_n[2] and
    pu_h_n[3] (the strong pull-up fingers) conduct only while the driver is enabled and OUT = 1,
    so ps = P(OE_N = 0) * P(OUT = 1) = 0.8 * 0.3 = 0.24 (committed table, agepoints/default.toml)."""
    kit = kitmod.load_kit("sky130")
    prep = netlist.prepare(kit, "sky130_fd_io__top_gpiov2")
    _, rows = dutytable.read(ROOT / "reports" / "duty" / "sky130" /
                             "sky130_fd_io__top_gpiov2.csv")
    ps = {r["device"]: r["ps"] for r in rows}
    fingers = [p for p in prep.pmos if "pad" in (p.drain, p.source)
               and p.gate in ("xopath_q0.pu_h_n_2_", "xopath_q0.pu_h_n_3_")]
    assert len(fingers) == 16
    assert all(ps[p.path] == pytest.approx(0.24, abs=1e-12) for p in fingers)
    assert len(ps) == len(prep.pmos) == 424


# ---------------------------------------------------------------- duty-drift duty without ngspice
# cli.duty_table with characterise.shifts_for standing in for the run: the stand-in returns the
# figures of a committed table (its rows, its ngspice seconds, cache and switch-level lines), so
# that the table written again must be the committed one, less its run line.

COMMITTED = sorted((ROOT / "reports" / "duty").glob("*/*.csv"))


def _committed_figures(path):
    """DeviceDuty rows, shifts (V), ngspice line and switch-level figures of a committed table."""
    header, rows = dutytable.read(path)
    duties = [duty.DeviceDuty(r["device"], r["model"], r["domain"], r["vth0_v"],
                              r["stress_vgs_v"], r["ps"]) for r in rows]
    shifts = {r["device"]: r["dvth_eol_mv"] / 1e3 for r in rows}
    cost = re.fullmatch(r"([0-9.]+) s user / ([0-9.]+) s wall of (\d+) operating points; "
                        r"from the run cache: (no|yes, made (\S+))",
                        dutytable.header_value(header, "ngspice"))
    check = re.fullmatch(r"(\d+) PMOS-pattern pairs with a digital gate agree; (\d+) PMOS have "
                         r"a gate that is not digital in some pattern(?: \((.*)\))?",
                         dutytable.header_value(header, "switch-level"))
    analog = check.group(3).split(", ") if check.group(3) else []
    assert len(analog) == int(check.group(2))
    return duties, shifts, cost, switchlevel.Check(int(check.group(1)),
                                                   {d: ["nokit: unknown"] for d in analog})


def _stand_in(monkeypatch, duties, shifts, user_s, wall_s, cached, made_at, check):
    calls = []

    def shifts_for(kit, pad, prep, age, corner, target):
        assert target == "duty"              # the duty table's own run folder and netlist
        calls.append(corner.name)
        patterns = duty.legal_patterns(pad, age.probabilities)
        run = duty.DutyRun(duties, [], patterns, user_s, wall_s, cached, made_at, check)
        return characterise.Shifted(duties, shifts, run)

    monkeypatch.setattr(characterise, "shifts_for", shifts_for)
    return calls


@pytest.mark.parametrize("path", COMMITTED, ids=lambda p: p.stem)
def test_duty_table_writes_a_committed_table_again_from_its_figures(path, tmp_path, monkeypatch):
    kit_name, cell = path.parent.name, path.stem
    duties, shifts, cost, check = _committed_figures(path)
    calls = _stand_in(monkeypatch, duties, shifts, float(cost.group(1)), float(cost.group(2)),
                      cost.group(4) != "no", cost.group(5) or "", check)
    assert cli.main(["duty", "--kit", kit_name, "--cell", cell, "--out-dir",
                     str(tmp_path / "duty")]) == 0          # the corner: eol unless given
    assert calls == ["eol"]
    new = (tmp_path / "duty" / kit_name / f"{cell}.csv").read_text().splitlines()
    old = path.read_text().splitlines()
    assert re.fullmatch(r"# run r\d{8}T\d{4}Z-[0-9a-f]{6}", new[1])
    assert new[:1] + new[2:] == old[:1] + old[2:]


@pytest.mark.parametrize("count, tail", [(20, "x19)"), (21, "x19, ...)")])
def test_duty_table_lists_twenty_analog_gates_at_most(count, tail, tmp_path, monkeypatch):
    duties, shifts, _, _ = _committed_figures(ROOT / "reports" / "duty" / "ihp-sg13g2" /
                                              f"{TRI16}.csv")
    analog = {f"x{k:02d}": ["nokit: fight"] for k in range(count)}
    _stand_in(monkeypatch, duties, shifts, 0.5, 0.5, False, "",
              switchlevel.Check(7, analog))
    path = cli.duty_table("ihp-sg13g2", TRI16, "eol", str(ROOT / "agepoints" / "default.toml"),
                          "", tmp_path / "duty")
    header, _ = dutytable.read(path)
    names = ", ".join(f"x{k:02d}" for k in range(20))
    assert dutytable.header_value(header, "switch-level") == (
        f"7 PMOS-pattern pairs with a digital gate agree; {count} PMOS have a gate that is not "
        f"digital in some pattern ({names}" + tail[len("x19"):])
    assert dutytable.header_value(header, "switch-level").endswith(tail)


def test_duty_and_summary_write_under_reports_duty_unless_told():
    assert cli.DUTY_DIR == ROOT / "reports" / "duty"
    assert cli._args(["duty", "--kit", "nokit", "--cell", "c"]).out_dir == str(cli.DUTY_DIR)
    assert cli._args(["duty-summary"]).out_dir == str(cli.DUTY_DIR)


def test_active_lines_of_a_three_state_pad_by_hand():
    pad = kitmod.load_pad("ihp-sg13g2", TRI16)
    assert dutytable.active_lines(pad, {"c2p": 0.3, "c2p_en": 0.8, "pad": 0.25}) == [
        "c2p (active high): P(c2p = 1) = 0.3",
        "c2p_en (active high): P(c2p_en = 1) = 0.8",
        "pad (active high while the driver is disabled): P(pad = 1) = 0.25"]


def test_committed_summary_is_duty_summary_of_the_committed_tables(tmp_path, capsys):
    out = tmp_path / "duty"
    for path in COMMITTED:
        (out / path.parent.name).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, out / path.parent.name / path.name)
    assert cli.main(["duty-summary", "--out-dir", str(out)]) == 0
    assert capsys.readouterr().out.strip() == str(out / "summary.md")
    assert (out / "summary.md").read_text() == \
        (ROOT / "reports" / "duty" / "summary.md").read_text()


def test_duty_summary_without_tables_is_refused(tmp_path, capsys):
    (tmp_path / "duty" / "nokit").mkdir(parents=True)
    assert cli.main(["duty-summary", "--out-dir", str(tmp_path / "duty")]) == 2
    assert f"no duty tables under {tmp_path / 'duty'}" in capsys.readouterr().err
    assert not (tmp_path / "duty" / "summary.md").exists()
