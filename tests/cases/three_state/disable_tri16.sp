* three_state_disable of sg13g2_IOPadTriOut16mA at slew 0.17 ns, load 3 pF: the driver's release measured by ngspice meas, the second simulation of tests/test_three_state.py
* Written apart from decks/three_state.sp. One transient, two instances on one c2p_en edge:
*   xfrom0: c2p tied to 0 V,   1 kohm resistor from pad_0 to iovdd -> cell_rise (0 -> Z)
*   xfrom1: c2p tied to 1.2 V, 1 kohm resistor from pad_1 to 0 V   -> cell_fall (1 -> Z)
* The resistors are there throughout; the driver holds each pad near its level until c2p_en,
* a plain PWL ramp 1.2 -> 0 V from 0.3 ns, full ramp 0.17 ns / 0.8 = 0.2125 ns, turns it off.
* The driver's current: the pad pin's current out (through vsense_0, vsense_1) plus the current
* of a copy of the pad's own capacitance ($$cpad pF) driven by a unity-gain copy of the pad's
* voltage (e_copy_*, c_copy_*, v_copy_*): ngspice forms C_pad dv/dt itself.
* Delay from c2p_en 50% (0.6 V) to the driver's current at 10% of its value at 0.3 ns;
* transition from 90% to 10% of it. Also the pad leaving its value at 0.3 ns by 10% of 3.3 V.
* Substituted by string.Template: $$models (.lib lines), $$netlist, $$temp_c, $$options, $$cpad.
* (In this template $$$$& stands for ngspice's $$&, the value of a vector on a command line.)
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
vc2p_en c2p_en 0 pwl(0 1.2 0.3n 1.2 0.5125n 0)
xfrom0 vss vdd iovss iovdd c2p_lo c2p_en pad_0_pin sg13g2_IOPadTriOut16mA
xfrom1 vss vdd iovss iovdd c2p_hi c2p_en pad_1_pin sg13g2_IOPadTriOut16mA
vsense_0 pad_0 pad_0_pin 0
vsense_1 pad_1 pad_1_pin 0
rpull_0 pad_0 iovdd 1k
rpull_1 pad_1 0 1k
cload_0 pad_0 0 3p
cload_1 pad_1 0 3p
e_copy_0 copy_0 0 pad_0 0 1
c_copy_0 copy_0 copy_0_s ${cpad}p
v_copy_0 copy_0_s 0 0
e_copy_1 copy_1 0 pad_1 0 1
c_copy_1 copy_1 copy_1_s ${cpad}p
v_copy_1 copy_1_s 0 0
.control
tran 1p 3.5n 0 2p
let idrv_0 = -i(vsense_0) + i(v_copy_0)
let idrv_1 = -i(vsense_1) + i(v_copy_1)
meas tran i0_0 find idrv_0 at=0.3n
meas tran i0_1 find idrv_1 at=0.3n
let share_0 = idrv_0 / i0_0
let share_1 = idrv_1 / i0_1
meas tran cell_rise trig v(c2p_en) val=0.6 fall=1 targ share_0 val=0.1 fall=1
meas tran cell_fall trig v(c2p_en) val=0.6 fall=1 targ share_1 val=0.1 fall=1
meas tran rise_transition trig share_0 val=0.9 fall=1 targ share_0 val=0.1 fall=1
meas tran fall_transition trig share_1 val=0.9 fall=1 targ share_1 val=0.1 fall=1
meas tran pad_0_start find v(pad_0) at=0.3n
meas tran pad_1_start find v(pad_1) at=0.3n
let pad_0_leaves = pad_0_start + 0.33
let pad_1_leaves = pad_1_start - 0.33
meas tran voltage_cell_rise trig v(c2p_en) val=0.6 fall=1 targ v(pad_0) val=$$&pad_0_leaves rise=1
meas tran voltage_cell_fall trig v(c2p_en) val=0.6 fall=1 targ v(pad_1) val=$$&pad_1_leaves fall=1
print i0_0 i0_1 pad_0_start pad_1_start
print cell_rise cell_fall rise_transition fall_transition
print voltage_cell_rise voltage_cell_fall
echo DONE
.endc
.end
