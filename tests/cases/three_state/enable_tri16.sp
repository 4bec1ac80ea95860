* three_state_enable of sg13g2_IOPadTriOut16mA at slew 0.17 ns, load 3 pF, measured by ngspice meas: the second simulation of tests/test_three_state.py
* Written apart from decks/three_state.sp. One transient, two instances on one c2p_en edge:
*   xrise: c2p tied to 1.2 V, pad started at 0 V   -> cell_rise, rise_transition
*   xfall: c2p tied to 0 V,   pad started at 3.3 V -> cell_fall, fall_transition
* The pad starts at the other rail by .ic (the operating point holds it there, the transient
* lets it go at 0 s): no pull, no release. c2p_en is a plain PWL ramp 0 -> 1.2 V from 0.2 ns,
* full ramp 0.17 ns / 0.8 = 0.2125 ns (10-90% = 0.17 ns, slew_derate 1).
* Delay c2p_en 50% (0.6 V) to pad 50% (1.65 V); transition pad 10-90% (0.33 V, 2.97 V).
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
vc2p_en c2p_en 0 pwl(0 0 0.2n 0 0.4125n 1.2)
xrise vss vdd iovss iovdd c2p_hi c2p_en pad_r sg13g2_IOPadTriOut16mA
xfall vss vdd iovss iovdd c2p_lo c2p_en pad_f sg13g2_IOPadTriOut16mA
cload_r pad_r 0 3p
cload_f pad_f 0 3p
.ic v(pad_r)=0 v(pad_f)=3.3
.control
tran 1p 5n 0 2p
meas tran pad_r_start find v(pad_r) at=0.2n
meas tran pad_f_start find v(pad_f) at=0.2n
meas tran cell_rise trig v(c2p_en) val=0.6 rise=1 targ v(pad_r) val=1.65 rise=1
meas tran rise_transition trig v(pad_r) val=0.33 rise=1 targ v(pad_r) val=2.97 rise=1
meas tran cell_fall trig v(c2p_en) val=0.6 rise=1 targ v(pad_f) val=1.65 fall=1
meas tran fall_transition trig v(pad_f) val=2.97 fall=1 targ v(pad_f) val=0.33 fall=1
print pad_r_start pad_f_start
print cell_rise rise_transition cell_fall fall_transition
echo DONE
.endc
.end
