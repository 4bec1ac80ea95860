* pad -> p2c of sg13g2_IOPadInOut30mA with the driver disabled at two points, crossings by ngspice meas: the second simulation of tests/test_inout_arcs.py
* Written apart from decks/delay_slew.sp. One transient, two instances, c2p_en = 0 and c2p = 0
* (the driver off); each point's pad is driven by its own ideal source, a straight ramp
* 0 -> 3.3 V from 0.5 ns and 3.3 -> 0 V from 4 ns, full length slew / 0.8 (10-90%
* thresholds, slew_derate 1); p2c carries the point's load:
*   point g, a grid point:         slew 0.48 ns (ramp 0.6 ns),  load 0.096 pF
*   point b, between grid points:  slew 1.4 ns  (ramp 1.75 ns), load 0.11 pF
* Printed: p2c before each edge and at the end (<p>_lo_start, <p>_hi_start, <p>_end), and the
* times at which the pad crosses 1.65 V and p2c crosses 0.12, 0.6 and 1.08 V on each edge;
* the test forms delays (they may be negative) and transitions.
* Substituted by string.Template: $$models (.lib lines), $$netlist, $$temp_c, $$options.
$models
.include "$netlist"
.temp $temp_c
.option $options
vvdd vdd 0 1.2
viovdd iovdd 0 3.3
vvss vss 0 0
viovss iovss 0 0
vc2p c2p 0 0
vc2p_en c2p_en 0 0
vpad_g pad_g 0 pwl(0 0 0.5n 0 1.1n 3.3 4n 3.3 4.6n 0)
vpad_b pad_b 0 pwl(0 0 0.5n 0 2.25n 3.3 4n 3.3 5.75n 0)
xg vss vdd iovss iovdd p2c_g c2p c2p_en pad_g sg13g2_IOPadInOut30mA
xb vss vdd iovss iovdd p2c_b c2p c2p_en pad_b sg13g2_IOPadInOut30mA
cload_g p2c_g 0 0.096p
cload_b p2c_b 0 0.11p
.control
tran 2p 7.5n 0 2p
meas tran g_lo_start find v(p2c_g) at=0.5n
meas tran b_lo_start find v(p2c_b) at=0.5n
meas tran g_hi_start find v(p2c_g) at=4n
meas tran b_hi_start find v(p2c_b) at=4n
meas tran g_end find v(p2c_g) at=7.5n
meas tran b_end find v(p2c_b) at=7.5n
meas tran g_pad_r50 when v(pad_g)=1.65 rise=1
meas tran g_pad_f50 when v(pad_g)=1.65 fall=1
meas tran b_pad_r50 when v(pad_b)=1.65 rise=1
meas tran b_pad_f50 when v(pad_b)=1.65 fall=1
meas tran g_r10 when v(p2c_g)=0.12 rise=1
meas tran g_r50 when v(p2c_g)=0.6 rise=1
meas tran g_r90 when v(p2c_g)=1.08 rise=1
meas tran g_f90 when v(p2c_g)=1.08 fall=1
meas tran g_f50 when v(p2c_g)=0.6 fall=1
meas tran g_f10 when v(p2c_g)=0.12 fall=1
meas tran b_r10 when v(p2c_b)=0.12 rise=1
meas tran b_r50 when v(p2c_b)=0.6 rise=1
meas tran b_r90 when v(p2c_b)=1.08 rise=1
meas tran b_f90 when v(p2c_b)=1.08 fall=1
meas tran b_f50 when v(p2c_b)=0.6 fall=1
meas tran b_f10 when v(p2c_b)=0.12 fall=1
print g_lo_start b_lo_start g_hi_start b_hi_start g_end b_end
print g_pad_r50 g_pad_f50 b_pad_r50 b_pad_f50
print g_r10 g_r50 g_r90 g_f90 g_f50 g_f10
print b_r10 b_r50 b_r90 b_f90 b_f50 b_f10
echo DONE
.endc
.end
