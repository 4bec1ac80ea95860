"""Reading the kits' shipped pad Liberty (ihp-sg13g2, typical 1.2 V / 3.3 V / 25 C; sky130
gpiov2, tt 1.8 V / 3.3 V / 25 C), the library units of Liberty headers written for these tests,
and scalar tables and arcs told apart by when (tests/cases/header/)."""

import os

import numpy as np
import pytest

from duty_drift.header import (LibertyCellMissing, LibertyFileMissing, LibertyGarbled,
                               LibertyReadError, normal_when, read_header)
from tests.casefile import case_path

KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
CELLS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"]


@pytest.fixture(scope="module")
def kit():
    return read_header(KIT_LIB, CELLS)


def test_units(kit):
    assert kit.units["time_unit"] == "1ns"
    assert kit.units["capacitive_load_unit"] == (1.0, "pf")
    assert kit.units["voltage_unit"] == "1V"
    assert kit.units["current_unit"] == "1uA"
    assert kit.units["leakage_power_unit"] == "1pW"
    assert kit.units["pulling_resistance_unit"] == "1kohm"
    assert kit.time_unit_s == 1e-9
    assert kit.capacitance_unit_f == 1e-12


def test_thresholds(kit):
    for edge in ("rise", "fall"):
        assert kit.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert kit.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert kit.thresholds[f"slew_lower_threshold_pct_{edge}"] == 10
        assert kit.thresholds[f"slew_upper_threshold_pct_{edge}"] == 90
    assert kit.thresholds["slew_derate_from_library"] == 1


def test_voltages_and_conditions(kit):
    assert kit.voltage_map["vdd"] == 1.2
    assert kit.voltage_map["iovdd"] == 3.3
    assert kit.voltage_map["iovss"] == 0
    assert kit.nom_temperature == 25
    assert kit.operating_conditions[kit.default_operating_conditions]["temperature"] == 25
    assert kit.input_voltage["pad"]["vih"] == 3.3
    assert kit.output_voltage["core"]["voh"] == 1.2
    assert ("bond_pads", "pad_slots") in kit.define_cell_area


def test_out4ma_cell_and_pins(kit):
    cell = kit.cell("sg13g2_IOPadOut4mA")
    assert cell.attributes["pad_cell"] is True
    assert cell.attributes["area"] == 14400
    assert cell.attributes["cell_footprint"] == "inout"
    assert list(cell.pg_pins) == ["iovdd", "iovss", "vdd", "vss"]
    assert cell.pg_pins["iovss"]["pg_type"] == "primary_ground"
    pad = cell.pins["pad"].attributes
    assert pad["direction"] == "output"
    assert pad["is_pad"] is True
    assert pad["function"] == "c2p"
    assert pad["drive_current"] == 4
    assert pad["related_power_pin"] == "iovdd"
    assert cell.pins["c2p"].attributes["input_voltage"] == "core"


def test_out4ma_cell_rise_table(kit):
    table = kit.cell("sg13g2_IOPadOut4mA").table("c2p", "pad", "cell_rise")
    # the table's own index overrides its template's (template index_2 is 1, 3, 7, 9, 12, 15)
    np.testing.assert_array_equal(table.index_1, [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5])
    np.testing.assert_array_equal(table.index_2, [1, 2, 3, 4, 7, 10])
    assert table.values.shape == (7, 6)
    assert table.values[0, 0] == 1.48454
    assert table.values[6, 5] == 6.5631


def test_in_cell_arc(kit):
    arc = kit.cell("sg13g2_IOPadIn").arc("pad", "p2c")
    assert arc.timing_sense == "positive_unate"
    assert arc.timing_type == "combinational"
    assert sorted(arc.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert arc.tables["fall_transition"].index_1[-1] == 3.5


def test_missing_file_names_it(tmp_path):
    missing = tmp_path / "nokit_io.lib"
    with pytest.raises(LibertyFileMissing, match="nokit_io.lib"):
        read_header(str(missing), CELLS)


def test_garbled_file_names_it(tmp_path):
    text = open(os.path.expandvars(KIT_LIB), encoding="utf-8").read()
    for fraction in (0.5, 0.9):
        truncated = tmp_path / f"truncated_{fraction}.lib"
        truncated.write_text(text[: int(len(text) * fraction)], encoding="utf-8")
        with pytest.raises(LibertyGarbled, match=truncated.name):
            read_header(str(truncated), CELLS)


def test_missing_cell_names_it():
    with pytest.raises(LibertyCellMissing, match="nokit_IOPadOut"):
        read_header(KIT_LIB, ["nokit_IOPadOut"])


def test_missing_arc_and_table(kit):
    with pytest.raises(LibertyReadError, match="p2c -> pad"):
        kit.cell("sg13g2_IOPadOut4mA").arc("p2c", "pad")


# ---------------------------------------------------------------- library units
# One header per unit that the reader has a factor for (TIME_UNITS_S, CAP_UNITS_F,
# VOLTAGE_UNITS_V in duty_drift/header.py), each factor written in by hand.

@pytest.mark.parametrize("case, unit, seconds", [
    ("header/time_1ps.lib", "1ps", 1e-12),
    ("header/time_10ps.lib", "10ps", 1e-11),
    ("header/time_100ps.lib", "100ps", 1e-10),
    ("header/time_1ns.lib", "1ns", 1e-9),
], ids=["1ps", "10ps", "100ps", "1ns"])
def test_time_unit_in_seconds(case, unit, seconds):
    lib = read_header(str(case_path(case)))
    assert lib.units["time_unit"] == unit
    assert lib.time_unit_s == pytest.approx(seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("case, unit, farads", [
    ("header/cap_1ff.lib", (1.0, "ff"), 1e-15),
    ("header/cap_10pf.lib", (10.0, "pf"), 1e-11),
], ids=["1ff", "10pf"])
def test_capacitive_load_unit_in_farads(case, unit, farads):
    lib = read_header(str(case_path(case)))
    assert lib.units["capacitive_load_unit"] == unit
    assert lib.capacitance_unit_f == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize("case, unit, volts", [
    ("header/voltage_1mv.lib", "1mV", 1e-3),
    ("header/voltage_1v.lib", "1V", 1.0),
], ids=["1mV", "1V"])
def test_voltage_unit_in_volts(case, unit, volts):
    lib = read_header(str(case_path(case)))
    assert lib.units["voltage_unit"] == unit
    assert lib.voltage_unit_v == pytest.approx(volts, rel=1e-12, abs=0)


# A unit the reader has no factor for is read as written, and refused when its factor is asked
# for, with the file and the unit in the message.
@pytest.mark.parametrize("case, factor, message", [
    ("header/time_1us.lib", "time_unit_s", r"time_1us\.lib: time_unit '1us'"),
    ("header/cap_1nf.lib", "capacitance_unit_f",
     r"cap_1nf\.lib: capacitive_load_unit \(1\.0, nf\)"),
    ("header/voltage_1kv.lib", "voltage_unit_v", r"voltage_1kv\.lib: voltage_unit '1kV'"),
], ids=["time_1us", "cap_1nf", "voltage_1kV"])
def test_unit_without_factor_is_refused(case, factor, message):
    lib = read_header(str(case_path(case)))
    with pytest.raises(LibertyReadError, match=message):
        getattr(lib, factor)


# ---------------------------------------------------------------- when and scalar tables

@pytest.mark.parametrize("text, normal", [
    ("!OE_N&DM[2]", "!OE_N&DM[2]"),                     # nothing to do
    (" !OE_N &\tDM [2]\n", "!OE_N&DM[2]"),              # all whitespace goes, inside names too
    ("(  !OE_N & DM[2] )", "!OE_N&DM[2]"),              # one enclosing pair goes
    ("((!OE_N & DM[2]))", "(!OE_N&DM[2])"),             # only one pair
    ("(!OE_N) & (DM[2])", "(!OE_N)&(DM[2])"),           # these do not enclose all of it
    ("(!OE_N & DM[2]) | SLOW", "(!OE_N&DM[2])|SLOW"),
    ("DM[2] & !OE_N", "DM[2]&!OE_N"),                   # no reordering
    (None, None),
])
def test_normal_when(text, normal):
    assert normal_when(text) == normal


WHEN_ARCS = "header/when_arcs.lib"
CASE_CELL = "gpio_case"          # the made-up cell of the header cases
DM110_FAST = "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"


@pytest.fixture(scope="module")
def when_arcs():
    return read_header(str(case_path(WHEN_ARCS)), [CASE_CELL]).cell(CASE_CELL)


def test_scalar_table_reads_as_1x1(when_arcs):
    table = when_arcs.arc("OE_N", "PAD").tables["rise_transition"]
    assert table.template == "scalar" and table.is_scalar
    assert table.index_1.size == 0 and table.index_2.size == 0
    assert table.values.shape == (1, 1) and table.values[0, 0] == 0.0
    assert not when_arcs.arc("OE_N", "PAD").tables["cell_rise"].is_scalar


def test_table_refuses_a_scalar_table(when_arcs):
    with pytest.raises(LibertyReadError, match="OE_N -> PAD rise_transition is a scalar table"):
        when_arcs.table("OE_N", "PAD", "rise_transition")


@pytest.mark.parametrize("case, count", [("header/scalar_two_values.lib", 2),
                                         ("header/scalar_no_value.lib", 0)])
def test_garbled_scalar_table_fails(case, count):
    with pytest.raises(LibertyGarbled, match=f"rise_transition is a scalar table with {count} "
                       "values, not one"):
        read_header(str(case_path(case)), [CASE_CELL])


def test_arc_two_matches_without_when_fails(when_arcs):
    with pytest.raises(LibertyReadError, match="has 2 timing arcs OUT -> PAD; name the "
                       "timing_type or the when"):
        when_arcs.arc("OUT", "PAD")
    with pytest.raises(LibertyReadError, match="has 2 timing arcs OUT -> PAD"):
        when_arcs.table("OUT", "PAD", "cell_rise", "combinational")


def test_arc_with_when_selects_the_one(when_arcs):
    fast = when_arcs.arc("OUT", "PAD", when="!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW")
    assert fast.when == DM110_FAST
    assert when_arcs.table("OUT", "PAD", "cell_rise", "combinational",
                           when=DM110_FAST).values[0, 0] == 3.1
    slow = when_arcs.table("OUT", "PAD", "cell_rise", when="(!OE_N&DM[2]&DM[1]&!DM[0]&SLOW)")
    assert slow.values[0, 0] == 5.1


def test_arc_with_a_wrong_when_fails(when_arcs):
    with pytest.raises(LibertyReadError, match="has no timing arc OUT -> PAD when"):
        when_arcs.arc("OUT", "PAD", when="!OE_N & DM[2] & DM[1] & DM[0] & !SLOW")


# ---------------------------------------------------------------- the sky130 kit's gpiov2

SKY130_LIB = ("$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/"
              "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib")
GPIO = "sky130_fd_io__top_gpiov2"


@pytest.fixture(scope="module")
def gpiov2():
    return read_header(SKY130_LIB, [GPIO]).cell(GPIO)


def test_gpiov2_out_to_pad_dm110_fast(gpiov2):
    table = gpiov2.table("OUT", "PAD", "cell_rise", "combinational", when=DM110_FAST)
    assert table.index_1[0] == 0.01 and table.index_2[0] == 1.12721
    assert table.values[0, 0] == 3.0909335
    assert table.index_2[-1] == 551.117 and table.index_2.size == 7
    with pytest.raises(LibertyReadError,
                       match=r"has 8 timing arcs OUT -> PAD \(combinational\); name the when"):
        gpiov2.arc("OUT", "PAD", "combinational")


def test_gpiov2_pad_to_in(gpiov2):
    table = gpiov2.table("PAD", "IN", "rise_transition", when="(  !IB_MODE_SEL & !VTRIP_SEL )")
    assert table.index_1.size == 12
    assert table.index_1[0] == 0.01 and table.index_1[-1] == 1500
    assert table.values.shape == (12, 7)


def test_gpiov2_scalar_transition_of_a_disable_arc(gpiov2):
    when = "(  DM[2] & DM[1] & !DM[0] & !SLOW )"
    arc = gpiov2.arc("OE_N", "PAD", "three_state_disable", when)
    assert arc.tables["rise_transition"].is_scalar
    assert arc.tables["rise_transition"].values.shape == (1, 1)
    assert arc.tables["cell_rise"].values.shape == (7, 7)
    with pytest.raises(LibertyReadError, match="scalar table"):
        gpiov2.table("OE_N", "PAD", "fall_transition", "three_state_disable", when)
