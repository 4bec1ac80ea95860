"""Measurements on synthetic piecewise-linear waveforms (duty_drift.measure). No ngspice.

Every expected figure below is worked out by hand in the comment beside it."""

import numpy as np
import pytest

from duty_drift import measure
from duty_drift.measure import MeasureError, Thresholds

NS = 1e-9
IN_SWING = 1.2     # core domain (vdd)
OUT_SWING = 3.3    # pad domain (iovdd)


def pwl(points, t):
    """Piecewise-linear waveform through (time, value) corner points, sampled at t."""
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


# Time axis: 1 ps steps over 0..20 ns. The corners below fall on sample points, so linear
# interpolation between samples reproduces the hand values to rounding.
T = np.arange(0, 20001) * 1e-3 * NS

# Rising edge: input 0 -> 1.2 V over 1 ns from t = 1 ns; output 0 -> 3.3 V over 2 ns from 1.5 ns.
VIN_RISE = pwl([(0, 0), (1 * NS, 0), (2 * NS, IN_SWING), (20 * NS, IN_SWING)], T)
VOUT_RISE = pwl([(0, 0), (1.5 * NS, 0), (3.5 * NS, OUT_SWING), (20 * NS, OUT_SWING)], T)

# Falling edge: input 1.2 -> 0 V over 1 ns from t = 10 ns; output 3.3 -> 0 V over 0.4 ns from
# 10 ns, so the output crosses its 50% before the input does (negative delay).
VIN_FALL = pwl([(0, IN_SWING), (10 * NS, IN_SWING), (11 * NS, 0), (20 * NS, 0)], T)
VOUT_FALL = pwl([(0, OUT_SWING), (10 * NS, OUT_SWING), (10.4 * NS, 0), (20 * NS, 0)], T)


# crossing

def test_crossing_rising_hand_value():
    # input 50% = 0.6 V: 1 ns + 0.6/1.2 * 1 ns = 1.5 ns
    assert measure.crossing(T, VIN_RISE, 0.6, True, 0.0, "in") == pytest.approx(1.5 * NS, abs=1e-15)


def test_crossing_falling_hand_value():
    # output 50% = 1.65 V falling: 10 ns + 0.5 * 0.4 ns = 10.2 ns
    assert measure.crossing(T, VOUT_FALL, 1.65, False, 0.0, "out") == \
        pytest.approx(10.2 * NS, abs=1e-15)


def test_crossing_between_samples_interpolates():
    t = np.array([0.0, 1.0, 2.0]) * NS
    v = np.array([0.0, 0.4, 1.2])
    # 0.6 V lies between 0.4 V (1 ns) and 1.2 V (2 ns): 1 ns + (0.2/0.8) * 1 ns = 1.25 ns
    assert measure.crossing(t, v, 0.6, True, 0.0, "x") == pytest.approx(1.25 * NS, abs=1e-18)


def test_crossing_picks_first_after_start_in_both_orders():
    # Two rising crossings of 0.6 V: at 1.5 ns (first pulse) and 5.25 ns (second pulse, slower).
    t = np.array([0, 1, 2, 3, 4, 5, 5.5, 6]) * NS
    v = np.array([0, 0, 1.2, 0, 0, 0, 1.2, 1.2])
    assert measure.crossing(t, v, 0.6, True, 0.0, "x") == pytest.approx(1.5 * NS, abs=1e-18)
    assert measure.crossing(t, v, 0.6, True, 3 * NS, "x") == pytest.approx(5.25 * NS, abs=1e-18)
    # the other order: the slower pulse first, then the faster one
    v2 = np.array([0, 0, 0, 0, 1.2, 0, 1.2, 1.2])  # 0.6 V at 3.5 ns, then at 5.25 ns
    assert measure.crossing(t, v2, 0.6, True, 0.0, "x") == pytest.approx(3.5 * NS, abs=1e-18)
    assert measure.crossing(t, v2, 0.6, True, 4 * NS, "x") == pytest.approx(5.25 * NS, abs=1e-18)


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
    # output stops at 2.96 V, just short of 90% of 3.3 V (2.97 V)
    vout = pwl([(0, 0), (1.5 * NS, 0), (3.5 * NS, 2.96), (20 * NS, 2.96)], T)
    with pytest.raises(MeasureError, match="output upper"):
        measure.edge(T, VIN_RISE, vout, IN_SWING, OUT_SWING, True, True, 0.0, th, "rise")


def test_edge_output_flat_raises():
    th = Thresholds(50, 50, 10, 90, 1.0)
    with pytest.raises(MeasureError, match="rise output"):
        measure.edge(T, VIN_RISE, np.zeros_like(T), IN_SWING, OUT_SWING, True, True, 0.0, th,
                     "rise")


# charge

def test_charge_triangle_hand_value():
    # current triangle 0 -> 2 mA at 1 ns -> 0 at 3 ns, then 0 to 4 ns:
    # 0.5 * 2e-3 A * 3e-9 s = 3e-12 C
    t = np.array([0, 1, 3, 4]) * NS
    i = np.array([0, 2e-3, 0, 0])
    assert measure.charge(t, i, 0.0, 4 * NS) == pytest.approx(3e-12, rel=1e-12, abs=0)
    # window 2..3 ns, starting between samples: i(2 ns) = 1 mA; 0.5 * 1e-3 * 1e-9 = 0.5e-12 C
    assert measure.charge(t, i, 2 * NS, 3 * NS) == pytest.approx(0.5e-12, rel=1e-12, abs=0)
    # a negative current gives a negative charge (the sign is the caller's)
    assert measure.charge(t, -i, 0.0, 4 * NS) == pytest.approx(-3e-12, rel=1e-12, abs=0)
    # window 0.5..1.5 ns across the peak: i = 1 mA, 2 mA, 1.5 mA at 0.5, 1, 1.5 ns;
    # 0.5 ns * (1 + 2)/2 mA + 0.5 ns * (2 + 1.5)/2 mA = 0.75e-12 + 0.875e-12 = 1.625e-12 C
    assert measure.charge(t, i, 0.5 * NS, 1.5 * NS) == pytest.approx(1.625e-12, rel=1e-12, abs=0)


def test_charge_constant_current():
    # 2 mA from 0 to 4 ns; window 1.25..3.5 ns, both ends between samples:
    # 2e-3 A * 2.25e-9 s = 4.5e-12 C (the same under any rule that integrates a constant exactly)
    t = np.array([0, 1, 2, 3, 4]) * NS
    i = np.full(5, 2e-3)
    assert measure.charge(t, i, 1.25 * NS, 3.5 * NS) == pytest.approx(4.5e-12, rel=1e-12, abs=0)


def test_charge_window_outside_raises():
    t = np.array([0, 1, 3, 4]) * NS
    i = np.array([0, 2e-3, 0, 0])
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(t, i, -1e-15, 4 * NS)          # starts just before the waveform
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(t, i, 0.0, 4 * NS + 1e-15)     # stops just after it
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(t, i, 2 * NS, 2 * NS)          # empty window


# read_wrdata

def _write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_good(tmp_path):
    f = _write(tmp_path / "w.txt", " time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 0\n")
    t, a, b = measure.read_wrdata(f, 3)
    assert list(t) == [0, 1e-9, 2e-9] and list(a) == [0, 0.5, 1] and list(b) == [1, 1, 0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(tmp_path / "absent.txt", 3)


def test_read_wrdata_garbled(tmp_path):
    f = _write(tmp_path / "w.txt", " time v(a) v(b)\n0 0 1\n1e-9 abc 1\n2e-9 1 0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(f, 3)


def test_read_wrdata_wrong_column_count(tmp_path):
    f = _write(tmp_path / "w.txt", " time v(a)\n0 0\n1e-9 0.5\n2e-9 1\n")
    with pytest.raises(MeasureError, match="expected 3 columns"):
        measure.read_wrdata(f, 3)
    f4 = _write(tmp_path / "w4.txt", " time a b c\n0 0 0 0\n1 1 1 1\n2 2 2 2\n")
    with pytest.raises(MeasureError, match="expected 3 columns"):
        measure.read_wrdata(f4, 3)


def test_read_wrdata_too_few_rows(tmp_path):
    f = _write(tmp_path / "w.txt", " time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n")
    with pytest.raises(MeasureError, match="expected 3 columns and rows"):
        measure.read_wrdata(f, 3)


def test_read_wrdata_time_not_monotonic(tmp_path):
    f = _write(tmp_path / "w.txt", " time v(a) v(b)\n0 0 1\n2e-9 0.5 1\n1e-9 1 0\n")
    with pytest.raises(MeasureError, match="not monotonic"):
        measure.read_wrdata(f, 3)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_empty_file(tmp_path):
    f = _write(tmp_path / "w.txt", "")
    with pytest.raises(MeasureError):
        measure.read_wrdata(f, 3)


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


def test_charge_conserved_counts_each_sample_over_the_step_before_it():
    """Backward rectangles: samples (0, 0), (1, 2), (2, 4), (3, 0) ns in mA; over [0, 3] ns the
    charge is 2*1 + 4*1 + 0*1 = 6 pC; over [0.5, 2] ns it is 2*0.5 + 4*1 = 5 pC; over
    [0, 2.5] ns the step that ends at 3 ns counts 0.5 ns of 0 mA: 6 pC."""
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    i = np.array([0.0, 2.0, 4.0, 0.0]) * 1e-3
    assert measure.charge_conserved(t, i, 0.0, 3e-9) == pytest.approx(6e-12)
    assert measure.charge_conserved(t, i, 0.5e-9, 2e-9) == pytest.approx(5e-12)
    assert measure.charge_conserved(t, i, 0.0, 2.5e-9) == pytest.approx(6e-12)


def test_charge_conserved_refuses_a_window_outside_or_empty():
    t = np.array([0.0, 1.0, 2.0]) * 1e-9
    i = np.array([0.0, 1.0, 1.0]) * 1e-3
    with pytest.raises(measure.MeasureError):
        measure.charge_conserved(t, i, -1e-15, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge_conserved(t, i, 1e-9, 2e-9 + 1e-15)
    with pytest.raises(measure.MeasureError):
        measure.charge_conserved(t, i, 1.2e-9, 1.2e-9)
