* Deck template of tests/test_shift_injection.py: the shift-injected one-PMOS cell at DC bias points and the shift-injected inverter's edges, one ngspice session per kit
* kit $kit; netlists rendered by duty_drift.netlist.render with $shift_v V on every PMOS
$model_lines
.option $options
$netlists
* one PMOS: source and bulk at the supply, gate driven by vg, drain held at 0 V by the ammeter vd
vsup vdd 0 dc $vdd
vg gate_one 0 dc 0
vd drain_one 0 dc 0
xone vdd gate_one drain_one one_pmos
* inverter: input falls (output rises, PMOS-pulled), then rises (output falls, NMOS-pulled)
vin in_inv 0 pwl(0 $vdd $t_fall_start $vdd $t_fall_end 0 $t_rise_start 0 $t_rise_end $vdd)
cload out_inv 0 $cload
xinv vdd 0 in_inv out_inv inverter
.control
set numdgt=15
$dc_lines
$tran_lines
echo DONE
.endc
.end
