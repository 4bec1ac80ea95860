"""Measurements on synthetic piecewise-linear waveforms (duty_drift.measure). No ngspice.

Every expected figure below is worked out by hand in the comment beside it."""

import numpy as np
import pytest

from duty_drift import measure
from duty_drift.measure import MeasureError, Thresholds
from tests.casefile import case_toml

NS = 1e-9
MA = 1e-3

EDGES = case_toml("measure/edges.toml")
CURRENTS = case_toml("measure/currents.toml")
WRDATA = case_toml("measure/wrdata.toml")

IN_SWING = EDGES["swing"]["in_v"]      # 1.2 V, core domain (vdd)
OUT_SWING = EDGES["swing"]["out_v"]    # 3.3 V, pad domain (iovdd)


def pwl(points, t):
    """Piecewise-linear waveform through [time ns, value] corner points, sampled at t."""
    tp, vp = zip(*points)
    return np.interp(t, np.array(tp) * NS, vp)


def samples(case, key="v"):
    """Time points (s) and values of a sampled waveform of edges.toml."""
    return np.array(EDGES[case]["t_ns"]) * NS, np.array(EDGES[case][key], dtype=float)


def current(case):
    """Time points (s) and currents (A) of currents.toml."""
    return np.array(CURRENTS[case]["t_ns"]) * NS, np.array(CURRENTS[case]["i_ma"]) * MA


# Time axis: 1 ps steps over 0..20 ns; the corners of edges.toml fall on sample points.
_AXIS = EDGES["axis"]
T = np.arange(0, round(_AXIS["stop_ns"] / _AXIS["step_ns"]) + 1) * _AXIS["step_ns"] * NS

# edges.toml [rise]: input 0 -> 1.2 V over 1..2 ns; output 0 -> 3.3 V over 1.5..3.5 ns.
VIN_RISE = pwl(EDGES["rise"]["vin"], T)
VOUT_RISE = pwl(EDGES["rise"]["vout"], T)

# edges.toml [fall]: input 1.2 -> 0 V over 10..11 ns; output 3.3 -> 0 V over 10..10.4 ns.
VIN_FALL = pwl(EDGES["fall"]["vin"], T)
VOUT_FALL = pwl(EDGES["fall"]["vout"], T)

# edges.toml [rise_short_of_upper]: as VOUT_RISE, but stopping at 2.96 V.
VOUT_SHORT = pwl(EDGES["rise_short_of_upper"]["vout"], T)


def test_time_axis_is_the_one_the_hand_values_assume():
    # 20 ns / 1 ps = 20000 steps, 20001 points; the axis ends on 20 ns
    assert T.size == 20001 and T[-1] == pytest.approx(20 * NS, abs=1e-21)


# crossing

def test_crossing_rising_hand_value():
    # input 50% = 0.6 V: 1 ns + 0.6/1.2 * 1 ns = 1.5 ns
    assert measure.crossing(T, VIN_RISE, 0.6, True, 0.0, "in") == pytest.approx(1.5 * NS, abs=1e-15)


def test_crossing_falling_hand_value():
    # output 50% = 1.65 V falling: 10 ns + 0.5 * 0.4 ns = 10.2 ns
    assert measure.crossing(T, VOUT_FALL, 1.65, False, 0.0, "out") == \
        pytest.approx(10.2 * NS, abs=1e-15)


def test_crossing_between_samples_interpolates():
    t, v = samples("between_samples")
    # 0.6 V lies between 0.4 V (1 ns) and 1.2 V (2 ns): 1 ns + (0.2/0.8) * 1 ns = 1.25 ns
    assert measure.crossing(t, v, 0.6, True, 0.0, "x") == pytest.approx(1.25 * NS, abs=1e-18)


def test_crossing_picks_first_after_start_in_both_orders():
    # [slow_first] v: 0.6 V at 1 + 0.5 * 1 = 1.5 ns (1 ns ramp), then at 5 + 0.5 * 0.5 = 5.25 ns
    # (0.5 ns ramp)
    t, v = samples("slow_first")
    assert measure.crossing(t, v, 0.6, True, 0.0, "x") == pytest.approx(1.5 * NS, abs=1e-18)
    assert measure.crossing(t, v, 0.6, True, 3 * NS, "x") == pytest.approx(5.25 * NS, abs=1e-18)
    # [slow_first] v_later: the 1 ns ramp moved to 3..4 ns: 0.6 V at 3.5 ns, then at 5.25 ns
    t, v2 = samples("slow_first", "v_later")
    assert measure.crossing(t, v2, 0.6, True, 0.0, "x") == pytest.approx(3.5 * NS, abs=1e-18)
    assert measure.crossing(t, v2, 0.6, True, 4 * NS, "x") == pytest.approx(5.25 * NS, abs=1e-18)
    # [fast_first] the other order: 0.5 ns ramp first, 0.6 V at 1 + 0.5 * 0.5 = 1.25 ns; then the
    # 1 ns ramp, 0.6 V at 5 + 0.5 * 1 = 5.5 ns
    t, v3 = samples("fast_first")
    assert measure.crossing(t, v3, 0.6, True, 0.0, "x") == pytest.approx(1.25 * NS, abs=1e-18)
    assert measure.crossing(t, v3, 0.6, True, 2 * NS, "x") == pytest.approx(5.5 * NS, abs=1e-18)


def test_crossing_missing_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(T, VIN_RISE, 1.21, True, 0.0, "in")      # just past the 1.2 V rail
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(T, VIN_RISE, 0.6, False, 0.0, "in")      # it never falls
    with pytest.raises(MeasureError, match="after"):
        measure.crossing(T, VIN_RISE, 0.6, True, 1.6 * NS, "in")  # start just past the crossing


# edge: delay and transition at the library thresholds

def test_edge_rise_delay_and_slew():
    th = Thresholds(50, 50, 10, 90, 1.0)
    e = measure.edge(T, VIN_RISE, VOUT_RISE, IN_SWING, OUT_SWING, True, True, 0.0, th, "rise")
    # input 50% at 1.5 ns; output 50% at 1.5 + 0.5 * 2 = 2.5 ns; delay 1.0 ns
    assert e.delay == pytest.approx(1.0 * NS, abs=1e-15)
    # output 10% at 1.5 + 0.1 * 2 = 1.7 ns, 90% at 1.5 + 0.9 * 2 = 3.3 ns: 1.6 ns
    assert e.transition == pytest.approx(1.6 * NS, abs=1e-15)


def test_edge_slew_derate_half():
    # slew_derate_from_library 0.5: the table value is the measured 10-90% time over 0.5
    # (Liberty: table value * slew_derate_from_library = threshold-to-threshold time):
    # 1.6 ns / 0.5 = 3.2 ns; the delay does not change.
    th = Thresholds(50, 50, 10, 90, 0.5)
    e = measure.edge(T, VIN_RISE, VOUT_RISE, IN_SWING, OUT_SWING, True, True, 0.0, th, "rise")
    assert e.delay == pytest.approx(1.0 * NS, abs=1e-15)
    assert e.transition == pytest.approx(3.2 * NS, abs=1e-15)


def test_edge_fall_negative_delay():
    th = Thresholds(50, 50, 10, 90, 1.0)
    e = measure.edge(T, VIN_FALL, VOUT_FALL, IN_SWING, OUT_SWING, False, False, 10 * NS, th,
                     "fall")
    # input 50% at 10.5 ns; output 50% at 10.2 ns: delay -0.3 ns
    assert e.delay == pytest.approx(-0.3 * NS, abs=1e-15)
    # output 90% (2.97 V) at 10 + 0.1 * 0.4 = 10.04 ns, 10% at 10 + 0.9 * 0.4 = 10.36 ns: 0.32 ns
    assert e.transition == pytest.approx(0.32 * NS, abs=1e-15)


def test_edge_ramp_time_matches_index_slew():
    # ramp_time is the inverse of the transition measurement: a 0..100% ramp of
    # 0.12 ns * 1.0 / 0.8 = 0.15 ns has a 10-90% time of 0.12 ns; with derate 0.5, 0.075 ns.
    assert measure.ramp_time(0.12, Thresholds(50, 50, 10, 90, 1.0)) == pytest.approx(0.15)
    assert measure.ramp_time(0.12, Thresholds(50, 50, 10, 90, 0.5)) == pytest.approx(0.075)


def test_edge_output_missing_upper_threshold_raises():
    th = Thresholds(50, 50, 10, 90, 1.0)
    # VOUT_SHORT stops at 2.96 V, just short of 90% of 3.3 V (2.97 V)
    with pytest.raises(MeasureError, match="output upper"):
        measure.edge(T, VIN_RISE, VOUT_SHORT, IN_SWING, OUT_SWING, True, True, 0.0, th, "rise")


def test_edge_output_flat_raises():
    th = Thresholds(50, 50, 10, 90, 1.0)
    with pytest.raises(MeasureError, match="rise output"):
        measure.edge(T, VIN_RISE, np.zeros_like(T), IN_SWING, OUT_SWING, True, True, 0.0, th,
                     "rise")


# read_wrdata: each case's text is in tests/cases/measure/wrdata.toml

def _wrdata(tmp_path, case):
    """Write wrdata.toml's [case] text to a file, as ngspice's wrdata would have."""
    path = tmp_path / f"{case}.txt"
    path.write_text(WRDATA[case]["text"])
    return path


def test_read_wrdata_good(tmp_path):
    t, a, b = measure.read_wrdata(_wrdata(tmp_path, "good"), 3)
    assert list(t) == [0, 1e-9, 2e-9] and list(a) == [0, 0.5, 1] and list(b) == [1, 1, 0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(tmp_path / "absent.txt", 3)


def test_read_wrdata_garbled(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(_wrdata(tmp_path, "garbled"), 3)


@pytest.mark.parametrize("case", ["columns_2", "columns_4"])
def test_read_wrdata_wrong_column_count(tmp_path, case):
    # one column short and one column over the 3 asked for
    with pytest.raises(MeasureError, match="expected 3 columns"):
        measure.read_wrdata(_wrdata(tmp_path, case), 3)


def test_read_wrdata_too_few_rows(tmp_path):
    with pytest.raises(MeasureError, match="expected 3 columns and rows"):
        measure.read_wrdata(_wrdata(tmp_path, "two_rows"), 3)


def test_read_wrdata_time_not_monotonic(tmp_path):
    with pytest.raises(MeasureError, match="not monotonic"):
        measure.read_wrdata(_wrdata(tmp_path, "time_not_monotonic"), 3)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_empty_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(_wrdata(tmp_path, "empty"), 3)


# settled: within 2% of the swing (3.3 V * 0.02 = 66 mV)

@pytest.mark.parametrize("offset_v", [0.0659, -0.0659])
def test_settled_just_inside(offset_v):
    t = np.array([0, 1, 2]) * NS
    v = np.full(3, OUT_SWING + offset_v)
    measure.settled(t, v, 1.5 * NS, OUT_SWING, OUT_SWING, "high")


@pytest.mark.parametrize("offset_v", [0.0661, -0.0661])
def test_settled_just_past(offset_v):
    t = np.array([0, 1, 2]) * NS
    v = np.full(3, OUT_SWING + offset_v)
    with pytest.raises(MeasureError, match="not within 2%"):
        measure.settled(t, v, 1.5 * NS, OUT_SWING, OUT_SWING, "high")


def test_settled_low_target_just_inside_and_past():
    t = np.array([0, 1, 2]) * NS
    measure.settled(t, np.full(3, 0.0659), 1 * NS, 0.0, OUT_SWING, "low")
    with pytest.raises(MeasureError):
        measure.settled(t, np.full(3, 0.0661), 1 * NS, 0.0, OUT_SWING, "low")


# charge_conserved: ngspice's current at a time point is the backward difference over the step
# that ends there, so each sample counts over the step before it, clipped at start; the step
# that ends past stop is clipped at stop. Charges in pC (mA * ns).

def test_charge_conserved_counts_each_sample_over_the_step_before_it():
    t, i = current("peak")    # 0, 2, 4, 0 mA at 0, 1, 2, 3 ns
    # [0, 3] ns: 2*1 + 4*1 + 0*1 = 6 pC
    assert measure.charge_conserved(t, i, 0.0, t[3]) == pytest.approx(6e-12, rel=1e-12, abs=0)
    # [0.5, 2] ns, start clipped: 2*0.5 + 4*1 = 5 pC
    assert measure.charge_conserved(t, i, 0.5 * NS, 2 * NS) == \
        pytest.approx(5e-12, rel=1e-12, abs=0)
    # [0, 2.5] ns: the step that ends at 3 ns counts 0.5 ns of 0 mA: 6 pC
    assert measure.charge_conserved(t, i, 0.0, 2.5 * NS) == pytest.approx(6e-12, rel=1e-12, abs=0)


def test_charge_conserved_clips_the_step_that_ends_past_stop():
    t, i = current("ramp")    # 0, 2, 4, 6 mA at 0, 1, 2, 3 ns
    # [0, 2.5] ns ends between samples: 2*1 + 4*1 + 6*0.5 = 9 pC
    assert measure.charge_conserved(t, i, 0.0, 2.5 * NS) == pytest.approx(9e-12, rel=1e-12, abs=0)
    # [0.5, 1.5] ns, both ends between samples: 2*0.5 + 4*0.5 = 3 pC
    assert measure.charge_conserved(t, i, 0.5 * NS, 1.5 * NS) == \
        pytest.approx(3e-12, rel=1e-12, abs=0)


def test_charge_conserved_window_ending_on_a_sample():
    t, i = current("ramp")    # 0, 2, 4, 6 mA at 0, 1, 2, 3 ns
    # [0, 2] ns ends on the 2 ns sample: 2*1 + 4*1 = 6 pC, nothing of the 6 mA step
    assert t[2] == 2 * NS
    assert measure.charge_conserved(t, i, 0.0, 2 * NS) == pytest.approx(6e-12, rel=1e-12, abs=0)
    # [0, 3] ns ends on the last sample: 2*1 + 4*1 + 6*1 = 12 pC
    assert measure.charge_conserved(t, i, 0.0, t[3]) == pytest.approx(12e-12, rel=1e-12, abs=0)


def test_charge_conserved_negative_current_gives_negative_charge():
    t, i = current("ramp")
    # the sign is the caller's: -(2*1 + 4*1 + 6*0.5) = -9 pC over [0, 2.5] ns
    assert measure.charge_conserved(t, -i, 0.0, 2.5 * NS) == \
        pytest.approx(-9e-12, rel=1e-12, abs=0)


def test_charge_conserved_constant_current_both_ends_between_samples():
    t, i = current("constant")    # 2 mA at 0..4 ns
    # [1.25, 3.5] ns: 2 mA * (0.75 + 1 + 0.5) ns = 4.5 pC
    assert measure.charge_conserved(t, i, 1.25 * NS, 3.5 * NS) == \
        pytest.approx(4.5e-12, rel=1e-12, abs=0)


def test_charge_conserved_refuses_a_window_outside_or_empty():
    t, i = current("short")    # 0..2 ns
    with pytest.raises(MeasureError, match="outside"):
        measure.charge_conserved(t, i, -1e-15, 1 * NS)          # starts just before the waveform
    with pytest.raises(MeasureError, match="outside"):
        measure.charge_conserved(t, i, 1 * NS, t[2] + 1e-15)    # stops just after it
    with pytest.raises(MeasureError, match="outside"):
        measure.charge_conserved(t, i, 1.2 * NS, 1.2 * NS)      # empty, between samples
    with pytest.raises(MeasureError, match="outside"):
        measure.charge_conserved(t, i, t[1], t[1])              # empty, on a sample
    with pytest.raises(MeasureError, match="outside"):
        measure.charge_conserved(t, i, 1.2 * NS, 1.2 * NS - 1e-15)  # stop just before start


@pytest.mark.xfail(strict=True, raises=MeasureError,
                   reason="listed miss (row duty-drift:measure:charge_window_in_one_step): a "
                          "window inside one time step is refused as holding no time step, "
                          "where the backward-step rule gives i[k] * (stop - start)")
def test_charge_conserved_window_inside_one_step():
    t, i = current("ramp")    # 0, 2, 4, 6 mA at 0, 1, 2, 3 ns
    # [1.25, 1.75] ns lies in the step that ends at 2 ns (4 mA): 4 mA * 0.5 ns = 2 pC
    assert measure.charge_conserved(t, i, 1.25 * NS, 1.75 * NS) == \
        pytest.approx(2e-12, rel=1e-12, abs=0)


# release: the driver's current of a three-state disable (measure.release)

RELEASE = case_toml("measure/release.toml")
_RAX = RELEASE["axis"]
T_REL = np.arange(0, round(_RAX["stop_ns"] / _RAX["step_ns"]) + 1) * _RAX["step_ns"] * NS
EN_REL = pwl(RELEASE["enable"]["v"], T_REL)
PAD_REL = pwl(RELEASE["pad"]["v"], T_REL)
C_PAD = RELEASE["capacitance"]["c_pad_pf"] * 1e-12
C_LOAD = RELEASE["capacitance"]["c_load_pf"] * 1e-12
TH_REL = Thresholds(50.0, 50.0, 10.0, 90.0, 1.0)
I_MIN = 1.65 * MA            # half of 3.3 V / 1 kohm


def pin_current(case="driver", c_pad=C_PAD, pad=PAD_REL):
    """The pad pin's current out: the driver's less C_pad dv/dt (the pad's own capacitance
    gives current out while the pad falls)."""
    return pwl(RELEASE[case]["i_ma"], T_REL) * MA - c_pad * np.gradient(pad, T_REL)


def release(i_out, pad=PAD_REL, level=1, c_pad=C_PAD, c_load=C_LOAD, share=0.1, i_min=I_MIN,
            t=T_REL, en=EN_REL):
    return measure.release(t, en, pad, i_out, c_pad, c_load, 1.2, False, level, i_min,
                           0.5 * NS, share, TH_REL, "release case")


def test_release_hand_values():
    # driver at 10% of 3 mA: 2 + 0.9 x 1 ns = 2.9 ns; enable at 0.6 V: 1.5 ns -> delay 1.4 ns
    # 90% at 2.1 ns, 10% at 2.9 ns -> transition 0.8 ns
    r = release(pin_current())
    assert r.delay == pytest.approx(1.4 * NS, abs=1e-3 * NS)
    assert r.transition == pytest.approx(0.8 * NS, abs=1e-3 * NS)
    assert r.i0 == pytest.approx(3 * MA, rel=1e-9)


def test_release_subtracts_the_pad_capacitance_once():
    # the pin's current, taken whole (C_pad = 0 in the measurement): i_drv + 0.2 mA = 0.3 mA at
    # i_drv = 0.1 mA, 2 + (1 - 0.1/3) ns = 2.96667 ns -> 1.46667 ns
    assert release(pin_current(), c_pad=0.0).delay == pytest.approx(1.46667 * NS, abs=2e-3 * NS)
    # C_pad counted twice: i_drv - 0.2 mA = 0.3 mA at i_drv = 0.5 mA, 2 + (1 - 0.5/3) ns
    # = 2.83333 ns -> 1.33333 ns
    assert release(pin_current(), c_pad=2 * C_PAD).delay == \
        pytest.approx(1.33333 * NS, abs=2e-3 * NS)


def test_release_from_level_0_mirrors_level_1():
    # driven at 0 against a pull to 3.3 V: every current and the pad's motion mirrored
    pad0 = 3.3 - PAD_REL
    r0 = release(-pin_current(pad=PAD_REL), pad=pad0, level=0)
    assert r0.delay == pytest.approx(1.4 * NS, abs=1e-3 * NS)
    assert r0.transition == pytest.approx(0.8 * NS, abs=1e-3 * NS)
    assert r0.i0 == pytest.approx(-3 * MA, rel=1e-9)


def test_release_current_just_short_of_and_just_past_the_share():
    with pytest.raises(MeasureError, match="driver current"):
        release(pin_current("driver_short_of_share"))
    # 3 -> 0.297 mA over 2..2.901 ns: 0.3 mA at 2 + 2.7/2.703 x 0.901 ns = 2.9000 ns
    r = release(pin_current("driver_just_past_share"))
    assert r.delay == pytest.approx(1.4 * NS, abs=2e-3 * NS)


def test_release_current_rising_past_the_share_again_fails():
    with pytest.raises(MeasureError, match="rises past 10%"):
        release(pin_current("driver_rebound"))
    assert release(pin_current("driver_rebound_below_share")).delay == \
        pytest.approx(1.4 * NS, abs=1e-3 * NS)


def test_release_pad_capacitance_share_just_inside_and_just_past():
    # C_pad / (C_pad + C_load) = 0.5 exactly at C_load = C_pad: inside; 0.2 / 0.3999 past
    release(pin_current(), c_load=C_PAD)
    with pytest.raises(MeasureError, match="pad's own capacitance takes 50.0"):
        release(pin_current(), c_load=0.1999e-12)


def test_release_pull_on_the_wrong_side_fails():
    # the current flows the way that holds the other level: the measurement was told the
    # wrong level, or the pull pushes the pad towards the level the driver holds (then the
    # driver carries almost nothing, the case of the least current below)
    with pytest.raises(MeasureError, match="against the pull"):
        release(-pin_current(), level=1)
    with pytest.raises(MeasureError, match="against the pull"):
        release(pin_current(), pad=3.3 - PAD_REL, level=0)


def test_release_driver_current_just_below_and_above_its_least():
    with pytest.raises(MeasureError, match="against the pull"):
        release(pin_current(), i_min=3.0001 * MA)
    release(pin_current(), i_min=2.9999 * MA)


def test_release_share_outside_0_1_and_garbled_waveform_fail():
    for share in (0.0, 1.0):
        with pytest.raises(MeasureError, match="between 0 and 1"):
            release(pin_current(), share=share)
    with pytest.raises(MeasureError, match="input"):            # no enable edge at all
        release(pin_current(), en=np.full_like(T_REL, 1.2))
    with pytest.raises(MeasureError, match="fewer than 3"):
        t = np.array([0.0, 0.0, 1.0]) * NS
        measure.driver_current(t, np.zeros(3), np.zeros(3), C_PAD)


def test_driver_current_drops_repeated_time_points():
    # a time point written twice (as ngspice does at some breakpoints) changes nothing
    t2 = np.insert(T_REL, 2600, T_REL[2600])
    pad2 = np.insert(PAD_REL, 2600, PAD_REL[2600])
    i2 = np.insert(pin_current(), 2600, pin_current()[2600])
    t_a, i_a = measure.driver_current(T_REL, PAD_REL, pin_current(), C_PAD)
    t_b, i_b = measure.driver_current(t2, pad2, i2, C_PAD)
    assert np.array_equal(t_a, t_b) and np.allclose(i_a, i_b, rtol=0, atol=1e-12)
