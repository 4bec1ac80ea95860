"""Netlist preparation: parsing, closure, flattening, shift sources (design review R2)."""
import re

import pytest

from duty_drift import kit as kit_mod
from duty_drift import netlist

SMALL = """* a made-up cell file
.subckt inv vdd vss a y
Xp y a vdd vdd sg13_lv_pmos l=0.13um w=4.41um
Xn y a vss vss sg13_lv_nmos l=0.13um w=3.93um
.ends inv
.subckt buf vdd vss a y
Xi1 vdd vss a mid inv
Xi2 vdd vss mid y inv
XR a y sub! rppd l=2.0um
+ w=1.0um
.ends buf
"""


@pytest.fixture(scope="module")
def ihp():
    return kit_mod.load_kit("ihp-sg13g2")


def test_flatten_names_each_instance_by_its_path():
    subs = netlist.parse_subckts(SMALL)
    leaves = netlist.flatten(subs, "BUF")
    paths = [leaf.path for leaf in leaves]
    assert paths == ["xi1.xp", "xi1.xn", "xi2.xp", "xi2.xn", "xr"]
    # the internal node of the inner inverter is its own per instance; ports map to the top
    assert leaves[0].nodes == ["mid", "a", "vdd", "vdd"]
    assert leaves[2].nodes == ["y", "mid", "vdd", "vdd"]
    assert leaves[4].nodes == ["a", "y", "sub!"]
    assert leaves[4].params == "l=2.0um w=1.0um"


def test_garbled_files_are_refused():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.parse_subckts(".subckt a x y\nXp x y z z m w=1u\n")
    with pytest.raises(netlist.NetlistError, match="unparsed line"):
        netlist.parse_subckts(".subckt a x y\nR1 x y 1k\n.ends a\n")
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.parse_subckts("+ w=1u\n")
    with pytest.raises(netlist.NetlistError, match="not in the kit"):
        netlist.flatten(netlist.parse_subckts(SMALL), "nokit_cell")
    with pytest.raises(netlist.NetlistError, match="2 nodes"):
        netlist.flatten(netlist.parse_subckts(SMALL + ".subckt top a b\nXb a b buf\n.ends top\n"),
                        "top")


def test_spice_numbers():
    assert netlist.spice_number("4.41um") == pytest.approx(4.41e-6)
    assert netlist.spice_number("0.45u") == pytest.approx(0.45e-6)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("w4")


def test_out4ma_has_a_shift_source_per_pmos_instance(ihp):
    prep = netlist.prepare(ihp, "sg13g2_IOPadOut4mA")
    assert len(prep.pmos) == 12
    assert prep.adaptations == ["antenna_tt0"]
    # unequal shifts on the two level shifters, which are instances of one kit subckt (R2)
    shifts = {p.path: 0.001 * (k + 1) for k, p in enumerate(prep.pmos)}
    text = netlist.render(prep, shifts, ["test"])
    sources = re.findall(r"^(vdvth_\S+) (g_\S+) (\S+) dc (\S+)$", text, re.M)
    assert len(sources) == 12 == len({s[0] for s in sources})
    got = {name[len("vdvth_"):]: float(value) for name, _, _, value in sources}
    assert got == pytest.approx(shifts)
    assert got["xgatelu.xpgate_levelup.xp_lvld_n_inv"] != got["xgatelu.xngate_levelup.xp_lvld_n_inv"]
    # each PMOS gate is rewired to its source's node; no NMOS is touched
    for p in prep.pmos:
        line = next(ln for ln in text.splitlines() if ln.startswith(p.path + " "))
        assert line.split()[2] == p.gate_node
    for line in text.splitlines():
        if "nmos" in line:
            assert " g_" not in line


def test_shift_on_a_device_that_is_not_a_pmos_is_refused(ihp):
    prep = netlist.prepare(ihp, "sg13g2_IOPadOut4mA")
    with pytest.raises(netlist.NetlistError, match="not PMOS"):
        netlist.render(prep, {"xnclamp.xclamp_g0": 0.05}, ["test"])


def test_iopadin_adaptations(ihp):
    prep = netlist.prepare(ihp, "sg13g2_IOPadIn")
    assert prep.adaptations == ["antenna_tt0", "rppd_bulk"]
    rppd = [leaf for leaf in prep.leaves if leaf.model == "rppd"]
    assert len(rppd) == 1 and rppd[0].nodes[2] == "iovss"
    assert not any(leaf.model in ("dantenna", "dpantenna") for leaf in prep.leaves)
    text = netlist.render(prep, {}, ["test"])
    assert ".subckt dantenna_tt0" in text and ".subckt dpantenna_tt0" in text
    for card in netlist.ANTENNA_CARDS:
        line = next(ln for ln in text.splitlines() if ln.startswith(f".model {card}_tt0 "))
        assert not re.search(r"\btt\s*=", line)


def test_antenna_cards_missing_from_the_diode_file_are_refused():
    with pytest.raises(netlist.NetlistError, match="diode cards not found"):
        netlist.antenna_definitions(".MODEL darea D (is=1e-19 tt=1e-9)\n")
