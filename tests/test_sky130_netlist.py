"""sky130_fd_io__top_gpiov2 netlist preparation (architecture sections 2, 5): the closure, R lines
as leaves written letter first, names with brackets, the adaptation esd_nfet_bin on exactly the
bin-less instances, the pad file's static pins and open ports, one ngspice operating point, and
the ihp-sg13g2 netlists unchanged.

Hand counts, read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice by
walking sky130_fd_io__top_gpiov2's instances: 94 subckts under it; 1046 X leaves (444
nfet_g5v0d10v5, 349 pfet_g5v0d10v5, 71 nfet_01v8, 60 pfet_01v8_hvt, 37 res_generic_po, 34
nfet_05v0_nvt, 34 nfet_01v8_lvt, 15 pfet_01v8, 2 esd_nfet_g5v0d10v5) and 212 R lines (131
res_generic_m1, 78 res_generic_m2, 2 res_generic_m3, 1 res_generic_m4).

The two ngspice tests (marker ngspice; select them with `-m ngspice -k gpiov2`) run in CI:
36 s and 38 s on this machine (one thread), nearly all of it ngspice's set-up of the cell."""
import dataclasses
import difflib
import hashlib
import shutil
from collections import Counter
from pathlib import Path

import pytest

from duty_drift import duty, kit as kitmod, netlist, spice
from duty_drift.netlist import NetlistError
from tests.casefile import case_path, case_text

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_io__top_gpiov2"
PAD_FILE = ROOT / "pads" / "sky130" / f"{CELL}.toml"
ADAPTED = ["xipath_q0.xi120.xggnfet6_q0.xi1", "xipath_q0.xi120.xggnfet1_q0.xi1"]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit("sky130")


@pytest.fixture(scope="module")
def pad():
    return kitmod.load_pad("sky130", CELL)


@pytest.fixture(scope="module")
def prep(kit):
    return netlist.prepare(kit, CELL)


@pytest.fixture(scope="module")
def raw_leaves(kit):
    """The closure as the kit writes it: flattened, neither adapted nor renamed."""
    subs = netlist.parse_subckts(Path(kit.cell_spice).read_text())
    return netlist.flatten(subs, CELL)


# ---------------------------------------------------------------- closure and rendering

def test_closure_leaf_count_and_device_kinds(kit, prep):
    assert len(prep.leaves) == 1258
    assert Counter(leaf.letter for leaf in prep.leaves) == {"x": 1046, "r": 212}
    by_model = Counter(leaf.model for leaf in prep.leaves)
    assert by_model == {
        "sky130_fd_pr__nfet_g5v0d10v5": 444, "sky130_fd_pr__pfet_g5v0d10v5": 349,
        "sky130_fd_pr__res_generic_m1": 131, "sky130_fd_pr__res_generic_m2": 78,
        "sky130_fd_pr__nfet_01v8": 71, "sky130_fd_pr__pfet_01v8_hvt": 60,
        "sky130_fd_pr__res_generic_po": 37, "sky130_fd_pr__nfet_05v0_nvt": 34,
        "sky130_fd_pr__nfet_01v8_lvt": 34, "sky130_fd_pr__pfet_01v8": 15,
        "sky130_fd_pr__esd_nfet_g5v0d10v5": 2, "sky130_fd_pr__res_generic_m3": 2,
        "sky130_fd_pr__res_generic_m4": 1}
    # every MOS model of the closure is a kit device, and no other model is
    mos = {m for m in by_model if "fet" in m}
    assert mos == set(kit.devices)
    kinds = Counter(kit.devices[leaf.model]["kind"] for leaf in prep.leaves
                    if leaf.model in kit.devices)
    assert kinds == {"pmos": 424, "nmos": 585}
    assert len(prep.pmos) == 424
    # widths in um through the models' .option scale=1.0u: the amux's first PMOS, w=7.0 l=0.5 m=5
    assert netlist.model_scale(kit) == pytest.approx(1e-6)
    first = prep.pmos[0]
    assert (first.path, first.w_um, first.l_um, first.m) == ("xamux_q0.xmux_a_q0.xi26", 7.0, 0.5, 5.0)


def test_every_element_is_written_letter_first(prep):
    text = netlist.render(prep, {}, ["test"])
    body = text.split(f".subckt {CELL} ", 1)[1].split(f".ends {CELL}", 1)[0].splitlines()[1:]
    by_name = {line.split()[0]: line for line in body}
    nested = top = 0
    for leaf in prep.leaves:
        line = by_name[leaf.element_name]
        assert line.split()[0][0] == leaf.letter
        if leaf.letter == "r":
            assert line.split()[3] == leaf.model and line.split()[3].startswith("sky130_fd_pr__res")
            if "." in leaf.path:                          # under an instance: r.<path>
                nested += 1
                assert leaf.element_name == f"r.{leaf.path}"
            else:                                         # the top cell's own: its name
                top += 1
                assert leaf.element_name == leaf.path
    assert (nested, top) == (209, 3)                      # the top cell's RS0<2:0>
    # no R leaf is written as an X line, and every line of the body is a leaf or a shift source
    assert not [ln for ln in body if ln.startswith("x") and " sky130_fd_pr__res_generic_m" in ln]
    assert len(body) == len(prep.leaves) + len(prep.pmos)


def test_r_lines_of_a_made_up_file_are_leaves_written_letter_first(kit):
    k = dataclasses.replace(kit, cell_spice=str(case_path("sky130/esd_bins.sp")))
    prep = netlist.prepare(k, "esdcell")
    names = {leaf.path: leaf.element_name for leaf in prep.leaves}
    assert names["ri186"] == "ri186"                   # a top-level R keeps its name
    assert names["xr_0_.ri1"] == "r.xr_0_.ri1"         # a nested one: the letter, a dot, the path
    ri186 = next(leaf for leaf in prep.leaves if leaf.path == "ri186")
    assert (ri186.nodes, ri186.model, ri186.params) == (
        ["dm_2_", "mid_0_"], "sky130_fd_pr__res_generic_m1", "L=0.035 W=1")
    text = netlist.render(prep, {}, ["test"])
    assert "\nr.xr_0_.ri1 pad mid_0_ sky130_fd_pr__res_generic_m2 W=0.26 L=0.01\n" in text


@pytest.mark.parametrize("line", [
    "R1 x y 1k",                                        # a bare value, no model card
    "R1 x y",                                           # no model
    "R1 x y l=1 sky130_fd_pr__res_generic_m1",          # a parameter before the model
])
def test_r_line_without_a_model_card_is_refused(line):
    with pytest.raises(NetlistError, match="unparsed line in a"):
        netlist.parse_subckts(f".subckt a x y\n{line}\n.ends a\n")


# ---------------------------------------------------------------- names with brackets

def test_names_with_brackets_are_written_with_underscores(prep, raw_leaves):
    assert prep.ports[5:8] == ["dm_2_", "dm_1_", "dm_0_"]
    assert netlist.spice_name("DM[2]") == "dm_2_"
    paths = {leaf.path for leaf in prep.leaves}
    assert ("xopath_q0.xodrvr_q0.xodrvr_q0.xpudrvr_strong_q0.xn24_2__q0.xpdrv_q0" in paths)
    raw_paths = {leaf.path for leaf in raw_leaves}
    assert "xopath_q0.xodrvr_q0.xodrvr_q0.xpudrvr_strong_q0.xn24<2>_q0.xpdrv_q0" in raw_paths
    for leaf in prep.leaves:
        for name in (leaf.path, *leaf.nodes):
            assert not set(name) & set("[]<>"), name
    assert len(paths) == len(prep.leaves)              # the renaming joined no two instances


def test_a_renaming_that_makes_two_names_one_is_refused():
    leaves = [netlist.Leaf("xa", ["a[0]", "a_0_", "vss", "vss"], "nokit_nmos", "")]
    with pytest.raises(NetlistError, match="would both be written 'a_0_'"):
        netlist._rename(leaves, ["a[0]", "a_0_", "vss"], {"nokit_nmos": {}})


def test_names_are_kept_where_no_printed_name_holds_a_bracket():
    # only a diode's instance name holds brackets (as in ihp-sg13g2's antenna diodes)
    leaves = [netlist.Leaf("xd[0]", ["pad", "vss"], "nokit_diode", ""),
              netlist.Leaf("xp", ["y", "a", "vdd", "vdd"], "nokit_pmos", "")]
    assert netlist._rename(leaves, ["pad", "vss"], {"nokit_pmos": {}}) == ["pad", "vss"]
    assert leaves[0].path == "xd[0]"


# ---------------------------------------------------------------- adaptation esd_nfet_bin

def test_esd_nfet_bin_applies_to_exactly_the_bin_less_instances(prep, raw_leaves):
    assert prep.adaptations == ["esd_nfet_bin"]
    changed = [(a.path, a.params, b.params) for a, b in zip(raw_leaves, prep.leaves)
               if a.params != b.params]
    assert sorted(p for p, _, _ in changed) == sorted(ADAPTED)
    for _, before, after in changed:
        assert before.startswith("m=1 w=5.4 l=0.6 ")
        assert after.startswith("m=0.308571429 w=17.5 l=0.6 ")
        assert before.split()[3:] == after.split()[3:]
    # the total width is kept: m * w
    assert 0.308571429 * 17.5 == pytest.approx(1 * 5.4, rel=1e-8)


def test_esd_nfet_bin_leaves_an_instance_in_its_bin_alone(kit):
    k = dataclasses.replace(kit, cell_spice=str(case_path("sky130/esd_bins.sp")))
    prep = netlist.prepare(k, "esdcell")
    assert prep.adaptations == ["esd_nfet_bin"]
    params = {leaf.path: leaf.params for leaf in prep.leaves if leaf.model == netlist.ESD_NFET}
    assert params == {"xg0.xi1": "m=0.308571429 w=17.5 l=0.6 mult=1",
                      "xg1_1_.xi1": "m=0.308571429 w=17.5 l=0.6 mult=1",
                      "xw.xi1": "m=2 w=40.31 l=0.55 mult=1"}


def test_esd_nfet_without_a_bin_at_the_new_width_is_refused(kit):
    k = dataclasses.replace(kit, cell_spice=str(case_path("sky130/esd_bins.sp")))
    with pytest.raises(NetlistError, match=r"xs.xi1: sky130_fd_pr__esd_nfet_g5v0d10v5 l=0.3 "
                                           r"has no model bin at w=17.5 um either"):
        netlist.prepare(k, "esdcell_short")


def test_esd_nfet_bins_read_from_the_kit_and_their_limits(kit):
    bins = netlist.model_bins(kit, netlist.ESD_NFET)
    assert bins == [pytest.approx((5.45e-07, 1.05e-06, 17.495e-06, 1.05e-04))]
    l_in, w_in = 0.6e-6, 20e-6
    assert netlist.in_a_bin(bins, l_in, 17.495e-6)             # at wmin
    assert not netlist.in_a_bin(bins, l_in, 17.494e-6)         # just below wmin
    assert not netlist.in_a_bin(bins, l_in, 1.05e-4)           # at wmax (open end)
    assert netlist.in_a_bin(bins, 5.45e-7, w_in)               # at lmin
    assert not netlist.in_a_bin(bins, 5.44e-7, w_in)           # just below lmin
    assert not netlist.in_a_bin(bins, 1.05e-6, w_in)           # at lmax (open end)
    with pytest.raises(NetlistError, match="no subckt nokit_nfet"):
        netlist.model_bins(kit, "nokit_nfet")


def test_adaptation_row_names_the_report_and_run_of_its_effect():
    row = next(a for a in netlist.ADAPTATIONS if a["name"] == "esd_nfet_bin")
    assert row["kit"] == "sky130"
    report = ROOT / "reports" / "adaptation-effect-sky130.md"
    first = report.read_text().split("\n", 1)[0]
    run = first.split("run ")[1].split(";")[0]
    assert row["effect"].startswith("reports/adaptation-effect-sky130.md")
    assert f"run {run})" in row["effect"] and "does not load" in row["effect"]


# ---------------------------------------------------------------- kit file

def test_kit_reads_the_oxides_and_the_nbti_constants_of_the_ihp_kit(kit):
    ihp = kitmod.load_kit("ihp-sg13g2")
    assert kit.raw["nbti"] == ihp.raw["nbti"]
    assert kit.raw["oxide"]["thin"]["tox_nm"] == 4.23
    assert kit.raw["oxide"]["thick"]["tox_nm"] == 11.75
    assert kit.supplies == {"vccd": 1.8, "vcchib": 1.8, "vddio": 3.3, "vddio_q": 3.3,
                            "vdda": 3.3, "vswitch": 3.3, "vssd": 0.0, "vssio": 0.0,
                            "vssio_q": 0.0, "vssa": 0.0}


# ---------------------------------------------------------------- pad file: static and open

def test_pad_file_static_pins_open_ports_and_legal_patterns(kit, pad, prep):
    assert pad.inputs() == ["OUT", "OE_N"] and pad.three_state() == ["PAD"]
    lines = duty.static_lines(kit, pad).splitlines()
    assert len(lines) == len(pad.static) == 17
    assert "V_static_dm_2_ dm_2_ 0 1.8" in lines and "V_static_dm_0_ dm_0_ 0 0" in lines
    assert "V_static_enable_h enable_h 0 3.3" in lines
    assert "V_static_enable_vddio enable_vddio 0 1.8" in lines
    assert "V_static_enable_vswitch_h enable_vswitch_h 0 0" in lines
    duty.check_ports(kit, pad, prep)
    # OUT = 0.3 (active high), OE_N = 0.8 (active low: the driver enabled), PAD = 0.3; by hand
    pats = duty.legal_patterns(pad, {"OUT": 0.3, "OE_N": 0.8, "PAD": 0.3})
    got = {(p.values["OUT"], p.values["OE_N"], p.values["PAD"]): p.probability for p in pats}
    hand = {(0, 0, 0): 0.7 * 0.8, (1, 0, 1): 0.3 * 0.8,
            (0, 1, 0): 0.7 * 0.2 * 0.7, (0, 1, 1): 0.7 * 0.2 * 0.3,
            (1, 1, 0): 0.3 * 0.2 * 0.7, (1, 1, 1): 0.3 * 0.2 * 0.3}
    assert set(got) == set(hand)
    for k, v in hand.items():
        assert got[k] == pytest.approx(v, abs=1e-15), k


def _kit_liberty_arcs(path: str) -> tuple[dict, set]:
    """The kit's pad Liberty read with liberty-parser (duty_drift.header does not read this
    file: its three-state tables use a template 'scalar' that the library does not define):
    the pins' function and three_state, and (related_pin, pin, timing_type, timing_sense) of
    the arcs in the drive mode DM=110, SLOW=0 (PAD) and with IB_MODE_SEL = VTRIP_SEL = 0 (IN,
    IN_H)."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    cell = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == CELL)
    attrs, arcs = {}, set()
    for pin in [*cell.get_groups("pin"), *(p for b in cell.get_groups("bus")
                                           for p in b.get_groups("pin"))]:
        name = str(pin.args[0]).strip('"')
        attrs[name] = {k: str(pin.get(k)).strip('"') for k in ("function", "three_state")
                       if pin.get(k) is not None}
        for timing in pin.get_groups("timing"):
            when = " ".join(str(timing.get("when") or "").strip('"').split())
            if when not in ("( DM[2] & DM[1] & !DM[0] & !SLOW )",
                            "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )",
                            "( !IB_MODE_SEL & !VTRIP_SEL )"):
                continue
            arcs.add((str(timing.get("related_pin")).strip('"'), name,
                      str(timing.get("timing_type")).strip('"'),
                      str(timing.get("timing_sense")).strip('"')))
    return attrs, arcs


def test_pad_file_arcs_are_the_kit_liberty_s_in_the_drive_mode(kit, pad):
    attrs, kit_arcs = _kit_liberty_arcs(kit.liberty_ref)
    own = {(a["related_pin"], a["pin"], a["timing_type"], a["timing_sense"]) for a in pad.arcs}
    assert own == kit_arcs
    # a function equals the kit's, or does in the mode (the static pins at their levels: IN and
    # IN_H are (PAD) where the kit's are (PAD&!INP_DIS), INP_DIS static at 0)
    from duty_drift import liberty
    static = {p: s["level"] for p, s in pad.static.items()}
    for pin, spec in pad.pins.items():
        mine, theirs = spec.get("function"), attrs[pin].get("function")
        assert mine == theirs or liberty._same_in_mode(mine, theirs, pad.pins, static), pin
        assert spec.get("three_state") == attrs[pin].get("three_state"), pin
    assert [p for p, x in pad.pins.items() if x.get("function") != attrs[p].get("function")] \
        == ["IN", "IN_H"]
    assert not liberty._same_in_mode("(!PAD)", "(PAD&!INP_DIS)", pad.pins, static)
    assert not liberty._same_in_mode("(PAD)", "(PAD&!INP_DIS)", pad.pins, {"INP_DIS": 1})
    assert not liberty._same_in_mode("(PAD)", "(PAD&!INP_DIS)", pad.pins, {})
    assert set(pad.ports) == set(attrs) | {"VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSSA",
                                           "VSSD", "VSSIO", "VSSIO_Q", "VSWITCH"}


# case, line(s) of the pad file it drops, line(s) it adds
PAD_CASES = {
    "sky130/static_unknown_key.toml": (['SLOW = { level = 0, domain = "vccd" }'],
                                       ['SLOW = { level = 0, domain = "vccd", volts = 0.0 }']),
    "sky130/static_also_signal.toml": ([], ['OUT = { level = 0, domain = "vccd" }']),
    "sky130/static_not_a_port.toml": ([], ['"DM[3]" = { level = 0, domain = "vccd" }']),
    "sky130/static_level_2.toml": (['"DM[0]" = { level = 0, domain = "vccd" }'],
                                   ['"DM[0]" = { level = 2, domain = "vccd" }']),
    "sky130/open_not_a_port.toml": ([], ['AMUXBUS_C = "no such port"']),
    "sky130/open_port_dropped.toml": (['AMUXBUS_B = "analog mux bus B: as AMUXBUS_A"'], []),
    "sky130/static_empty_domain.toml": (['SLOW = { level = 0, domain = "vccd" }'],
                                        ['SLOW = { level = 0, domain = "" }']),
    "sky130/open_blank_reason.toml": (['AMUXBUS_B = "analog mux bus B: as AMUXBUS_A"'],
                                      ['AMUXBUS_B = "  "']),
    "sky130/open_also_signal.toml": ([], ['OUT = "nokit: a signal pin named open"']),
}


@pytest.mark.parametrize("case_rel", sorted(PAD_CASES))
def test_case_differs_from_the_pad_file_in_the_stated_lines_only(case_rel):
    lines = case_text(case_rel).splitlines()[1:]
    diff = list(difflib.ndiff(PAD_FILE.read_text().splitlines(), lines))
    dropped = [ln[2:] for ln in diff if ln.startswith("- ")]
    added = [ln[2:] for ln in diff if ln.startswith("+ ")]
    assert (dropped, added) == (list(PAD_CASES[case_rel][0]), list(PAD_CASES[case_rel][1])), \
        f"tests/cases/{case_rel} is out of step with {PAD_FILE.relative_to(ROOT)}"


def _load_case(tmp_path, monkeypatch, case_rel):
    (tmp_path / "pads" / "sky130").mkdir(parents=True)
    shutil.copyfile(case_path(case_rel), tmp_path / "pads" / "sky130" / f"{CELL}.toml")
    monkeypatch.setattr(kitmod, "ROOT", tmp_path)
    return kitmod.load_pad("sky130", CELL)


@pytest.mark.parametrize("case_rel, message", [
    ("sky130/static_unknown_key.toml", r"static.SLOW: unknown key\(s\) \['volts'\]"),
    ("sky130/static_also_signal.toml", r"static.OUT: also a signal pin"),
    ("sky130/static_not_a_port.toml", r"static.DM\[3\]: not a port of the cell"),
    ("sky130/static_level_2.toml", r"static.DM\[0\]: level is 0 or 1, got 2"),
    ("sky130/open_not_a_port.toml", r"open.AMUXBUS_C: not a port of the cell"),
    ("sky130/static_empty_domain.toml", r"static.SLOW: domain names a supply net"),
    ("sky130/open_blank_reason.toml", r"open.AMUXBUS_B: states why the bench leaves it open"),
    ("sky130/open_also_signal.toml", r"open.OUT: also a signal or static pin"),
])
def test_garbled_static_and_open_tables_are_refused(tmp_path, monkeypatch, case_rel, message):
    with pytest.raises(kitmod.ConfigError, match=message):
        _load_case(tmp_path, monkeypatch, case_rel)


def test_a_port_that_is_neither_supply_pin_static_nor_open_is_refused(tmp_path, monkeypatch,
                                                                      kit, prep):
    pad = _load_case(tmp_path, monkeypatch, "sky130/open_port_dropped.toml")
    with pytest.raises(duty.DutyError, match=r"port\(s\) \['amuxbus_b'\] are no supply"):
        duty.check_ports(kit, pad, prep)


def test_static_pin_on_a_domain_that_is_no_supply_is_refused(kit, pad):
    bad = dataclasses.replace(pad, static={"SLOW": {"level": 1, "domain": "nokit_vdd"}})
    with pytest.raises(duty.DutyError, match="static pin SLOW: domain 'nokit_vdd' is no supply"):
        duty.static_lines(kit, bad)


# ---------------------------------------------------------------- ngspice

def _op_deck(kit, pad, prep, netlist_file: Path, title: str) -> str:
    """One operating point at 400 K of the legal pattern OUT = 1, OE_N = 0 (the driver
    enabled), the static pins at their levels, the open ports open."""
    return "\n".join([
        f"* {title}", spice.model_lines(kit), f'.include "{netlist_file}"', ".temp 126.85",
        f".option {kit.spice_options}", duty.supply_lines(kit, prep.ports),
        duty.static_lines(kit, pad), "V_out out 0 1.8", "V_oe_n oe_n 0 0",
        f"Xdut {' '.join(prep.ports)} {CELL}",
        ".control", "op", "print v(pad)", "print v(in)", "print v(in_h)", "echo DONE", ".endc",
        ".end"])


@pytest.mark.ngspice
def test_gpiov2_op_pad_follows_out(kit, pad, prep, tmp_path):
    path = tmp_path / f"{CELL}.sp"
    path.write_text(netlist.render(prep, {}, [f"{CELL} fresh, test netlist"]))
    res = spice.run(kit, tmp_path / "op", _op_deck(kit, pad, prep, path, "gpiov2 op"),
                    "gpiov2_op.sp", op_stepping=True)
    vals = spice.printed_values(res.log)
    print(f"\n{CELL} .op OUT=1 OE_N=0 at 400 K: PAD {vals['v(pad)']:.4f} V, IN "
          f"{vals['v(in)']:.4f} V, IN_H {vals['v(in_h)']:.4f} V; ngspice {res.user_s:.1f} s "
          f"user / {res.wall_s:.1f} s wall")
    assert vals["v(pad)"] == pytest.approx(3.3, abs=0.1 * 3.3)
    assert vals["v(in)"] == pytest.approx(1.8, abs=0.1 * 1.8)
    assert vals["v(in_h)"] == pytest.approx(3.3, abs=0.1 * 3.3)


@pytest.mark.ngspice
def test_gpiov2_without_esd_nfet_bin_does_not_load(kit, pad, prep, raw_leaves, tmp_path):
    """The adaptation's reason: with the kit's w=5.4 the cell does not load."""
    kit_params = {netlist.spice_name(leaf.path): leaf.params for leaf in raw_leaves}
    plain = dataclasses.replace(prep, leaves=[
        dataclasses.replace(leaf, params=kit_params[leaf.path]) for leaf in prep.leaves])
    path = tmp_path / f"{CELL}.sp"
    path.write_text(netlist.render(plain, {}, [f"{CELL} without esd_nfet_bin, test netlist"]))
    with pytest.raises(spice.SpiceError, match="Error on line"):
        spice.run(kit, tmp_path / "op", _op_deck(kit, pad, prep, path, "gpiov2 plain"),
                  "gpiov2_plain.sp", op_stepping=True)
    # the line after the error names the first bin-less instance, and then the cause
    log = (tmp_path / "op" / "run.log").read_text()
    error = log[log.index("Error on line"):].splitlines()
    assert error[1].lstrip().startswith("m.xdut.xipath_q0.xi120.xggnfet")
    assert " w=    5.400000000000000e+00 " in error[1]
    assert error[2] == "could not find a valid modelname"


# ---------------------------------------------------------------- ihp-sg13g2 unchanged

# SHA-256 of netlist.render(prepare(ihp-sg13g2, cell), {}, [the duty run's header]) as the
# code before the sky130 netlist work wrote it (build/netlists/_fresh/<cell>.sp of runs
# r20261219T2339Z and r20261220T0108Z: the same bytes).
IHP_FRESH_SHA256 = {
    "sg13g2_IOPadIn": "6d8a79a8dda98e4d00fc4a975c531dc1b3571e15060cefffd2062e75fb7a965b",
    "sg13g2_IOPadInOut30mA": "aed6377d1b1d852b6cc05b06ab734c7b448bfa73c21336dce704b7819575c8f0",
    "sg13g2_IOPadOut4mA": "de801ce32ede49401597f6acfedfdd3484426c6ab7b3b9bf9659496d721fcf94",
    "sg13g2_IOPadTriOut16mA": "b62f32fc8d0021d7e2b316c2d3b11f248078332980d827d68ebe006ca2064180",
}


@pytest.mark.parametrize("cell", sorted(IHP_FRESH_SHA256))
def test_ihp_netlists_are_unchanged(cell):
    prep = netlist.prepare(kitmod.load_kit("ihp-sg13g2"), cell)
    text = netlist.render(prep, {}, [f"fresh netlist of {cell} for the duty run"])
    assert hashlib.sha256(text.encode()).hexdigest() == IHP_FRESH_SHA256[cell]


# ---------------------------------------------------------------- instances without m, scale

def test_an_instance_without_m_is_taken_as_m_1(kit):
    k = dataclasses.replace(kit, cell_spice=str(case_path("sky130/esd_no_m.sp")))
    prep = netlist.prepare(k, "esdcell_no_m")
    assert prep.adaptations == ["esd_nfet_bin"]
    [esd] = [leaf for leaf in prep.leaves if leaf.model == netlist.ESD_NFET]
    # m = 1 * 5.4 / 17.5, appended after the kit's parameters
    assert esd.params == "w=17.5 l=0.6 mult=1 m=0.308571429"
    [p] = prep.pmos
    assert (p.path, p.w_um, p.l_um, p.m) == ("xp", 7.0, 0.5, 1.0)


def test_ihp_models_set_no_scale_and_a_pmos_is_read_as_written():
    """ihp-sg13g2's models set no .option scale: w and l are read as written, in metres
    (sg13g2_Clamp_P20N0D: "l=0.6um w=6.66um", no m)."""
    ihp = kitmod.load_kit("ihp-sg13g2")
    assert netlist.model_scale(ihp) == 1.0
    prep = netlist.prepare(ihp, "sg13g2_IOPadOut4mA")
    p = next(p for p in prep.pmos if p.path == "xpclamp.xclamp_g0_r0")
    assert next(leaf.params for leaf in prep.leaves if leaf.path == p.path) == "l=0.6um w=6.66um"
    assert (p.w_um, p.l_um, p.m) == (pytest.approx(6.66), pytest.approx(0.6), 1.0)


def test_model_texts_follow_a_lib_line_inside_a_section(kit, tmp_path):
    """models_top.sp section tt -> .lib models_inner.sp inner -> .include models_leaf.sp; the
    section other of models_inner.sp is not loaded, so its scale does not count. A byte that is
    not UTF-8 in a model file (here a Latin-1 sign in a comment) is read, not refused."""
    for name in ("models_top.sp", "models_inner.sp", "models_leaf.sp"):
        shutil.copyfile(case_path(f"sky130/{name}"), tmp_path / name)
    with open(tmp_path / "models_leaf.sp", "ab") as fh:
        fh.write(b"* \xa9 nokit\n")
    k = dataclasses.replace(kit, model_dir=str(tmp_path), models=[("models_top.sp", "tt")])
    texts = netlist.model_texts(k)
    assert [where for where, _ in texts] == [f"{tmp_path / 'models_top.sp'} section tt",
                                             f"{tmp_path / 'models_inner.sp'} section inner",
                                             str(tmp_path / "models_leaf.sp")]
    assert ".model nokit_res r" in texts[2][1] and "\ufffd nokit" in texts[2][1]
    assert netlist.model_scale(k) == pytest.approx(1e-6)


# ---------------------------------------------------------------- the adaptation rows

def test_adaptation_rows_have_the_report_s_fields():
    for row in netlist.ADAPTATIONS:
        assert set(row) == {"name", "kit", "what", "reason", "effect"}, row.get("name")
        assert all(isinstance(v, str) and v for v in row.values()), row["name"]


def test_esd_nfet_bin_row_states_the_instances_and_values_that_prepare_writes(prep):
    row = next(a for a in netlist.ADAPTATIONS if a["name"] == "esd_nfet_bin")
    names = ", ".join(sorted(path.split("xipath_q0.xi120.")[1] for path in ADAPTED))
    assert (f"in {CELL} these are the two instances under xipath_q0.xi120 ({names}), w=5.4 l=0.6 "
            "m=1, written w=17.5 m=0.308571429") in row["what"]
    written = {leaf.path: leaf.params.split()[:2] for leaf in prep.leaves if leaf.path in ADAPTED}
    assert written == {path: ["m=0.308571429", "w=17.5"] for path in ADAPTED}
    assert row["effect"].endswith("without the adaptation the cell does not load at all")


def test_the_ihp_report_lists_the_ihp_adaptations_only(tmp_path):
    from duty_drift import report
    from tests.test_report import _inputs
    text = report.lines(_inputs(tmp_path))
    listed = [line.split("**")[1] for line in text if line.startswith("- **")]
    assert listed == [a["name"] for a in netlist.ADAPTATIONS if a["kit"] == "ihp-sg13g2"]
    assert listed == ["antenna_tt0", "rppd_bulk"]
