* duty-drift delay_slew: $cell, $related_pin -> $pin, corner $corner
* One session: models and netlist load once; the control loop alters the input ramp and the
* load and runs one transient a grid point (rise and fall edges in one run). After each
* transient, rusage trantime prints ngspice's transient CPU seconds so far (the cost figure).
$model_lines
.include "$netlist"
.temp $temp_c
.option $options
$supply_lines
$static_lines
Vin $related_pin 0 pulse(0 $vin 0.5n 0.1n 0.1n 5n 11n)
Cload $pin 0 1p
Xdut $ports $cell
.control
set wr_singlescale
set wr_vecnames
$loop
echo DONE
.endc
.end
