* Operating points of a three-state pad under a weak pull to each rail, every input combination, for the ihp-sg13g2 pads and the sky130 gpiov2 alike; tests/test_pad_float.py fills in its placeholders (supplies, static pins and held inputs by duty_drift's own functions) and runs it on build/netlists/<corner>/<cell>.sp.
$model_lines
.include "$netlist"
.temp $temp_c
.option $options
$supply_lines
$static_lines
Vrail rail 0 0
Rpull $pad rail $pull_ohm
Xdut $ports $cell
.control
$loop
echo DONE
.endc
.end
