* duty-drift logic_op: $cell, corner $corner
* One operating point a legal input pattern; prints each PMOS's terminal voltages and vth.
$model_lines
.include "$netlist"
.temp $temp_c
.option $options
$supply_lines
$input_lines
Xdut $ports $cell
.control
$loop
echo DONE
.endc
.end
