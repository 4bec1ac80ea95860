* three_state_enable c2p_en -> pad of sg13g2_IOPadInOut30mA at two points, crossings by ngspice meas: the second simulation of tests/test_inout_arcs.py
* Written apart from decks/three_state.sp. One transient, four instances; each point has its
* own c2p_en ramp 0 -> 1.2 V from 0.5 ns, full length slew / 0.8 (10-90% thresholds,
* slew_derate 1):
*   point g, a grid point:         slew 0.17 ns (ramp 0.2125 ns), load 3 pF
*   point b, between grid points:  slew 0.45 ns (ramp 0.5625 ns), load 5 pF
*   x<p>_r: c2p at 1.2 V, the pad started at 0 V   -> cell_rise, rise_transition
*   x<p>_f: c2p at 0 V,   the pad started at 3.3 V -> cell_fall, fall_transition
* The pad starts at the other rail by .ic: the operating point holds it there and the
* transient lets it go at 0 s; no pull, no release. p2c is left open.
* Printed: the pad at the edge start (<p>_<r|f>_start), and the times at which c2p_en crosses
* 0.6 V and the pad crosses 0.33, 1.65 and 2.97 V; the test forms delays and transitions.
* Substituted by string.Template: $$models (.lib lines), $$netlist, $$temp_c, $$options.
$models
.include "$netlist"
.temp $temp_c
.option $options
vvdd vdd 0 1.2
viovdd iovdd 0 3.3
vvss vss 0 0
viovss iovss 0 0
vc2p_hi c2p_hi 0 1.2
vc2p_lo c2p_lo 0 0
ven_g en_g 0 pwl(0 0 0.5n 0 0.7125n 1.2)
ven_b en_b 0 pwl(0 0 0.5n 0 1.0625n 1.2)
xg_r vss vdd iovss iovdd p2c_g_r c2p_hi en_g pad_g_r sg13g2_IOPadInOut30mA
xg_f vss vdd iovss iovdd p2c_g_f c2p_lo en_g pad_g_f sg13g2_IOPadInOut30mA
xb_r vss vdd iovss iovdd p2c_b_r c2p_hi en_b pad_b_r sg13g2_IOPadInOut30mA
xb_f vss vdd iovss iovdd p2c_b_f c2p_lo en_b pad_b_f sg13g2_IOPadInOut30mA
cload_g_r pad_g_r 0 3p
cload_g_f pad_g_f 0 3p
cload_b_r pad_b_r 0 5p
cload_b_f pad_b_f 0 5p
.ic v(pad_g_r)=0 v(pad_g_f)=3.3 v(pad_b_r)=0 v(pad_b_f)=3.3
.control
tran 5p 5.5n 0 5p
meas tran g_r_start find v(pad_g_r) at=0.5n
meas tran g_f_start find v(pad_g_f) at=0.5n
meas tran b_r_start find v(pad_b_r) at=0.5n
meas tran b_f_start find v(pad_b_f) at=0.5n
meas tran g_en50 when v(en_g)=0.6 rise=1
meas tran b_en50 when v(en_b)=0.6 rise=1
meas tran g_r10 when v(pad_g_r)=0.33 rise=1
meas tran g_r50 when v(pad_g_r)=1.65 rise=1
meas tran g_r90 when v(pad_g_r)=2.97 rise=1
meas tran g_f90 when v(pad_g_f)=2.97 fall=1
meas tran g_f50 when v(pad_g_f)=1.65 fall=1
meas tran g_f10 when v(pad_g_f)=0.33 fall=1
meas tran b_r10 when v(pad_b_r)=0.33 rise=1
meas tran b_r50 when v(pad_b_r)=1.65 rise=1
meas tran b_r90 when v(pad_b_r)=2.97 rise=1
meas tran b_f90 when v(pad_b_f)=2.97 fall=1
meas tran b_f50 when v(pad_b_f)=1.65 fall=1
meas tran b_f10 when v(pad_b_f)=0.33 fall=1
meas tran g_r_end find v(pad_g_r) at=5.5n
meas tran g_f_end find v(pad_g_f) at=5.5n
meas tran b_r_end find v(pad_b_r) at=5.5n
meas tran b_f_end find v(pad_b_f) at=5.5n
print g_r_start g_f_start b_r_start b_f_start
print g_en50 b_en50
print g_r10 g_r50 g_r90 g_f90 g_f50 g_f10
print b_r10 b_r50 b_r90 b_f90 b_f50 b_f10
print g_r_end g_f_end b_r_end b_f_end
echo DONE
.endc
.end
