* duty-drift pin_cap: $cell, pin $pin, corner $corner
* The pin is driven by an ideal ramp from 0 to its rail and back; the charge that the source
* delivers over each edge, over the swing, is the rise and fall capacitance. rusage trantime
* prints ngspice's transient CPU seconds (the cost figure).
$model_lines
.include "$netlist"
.temp $temp_c
.option $options
$supply_lines
$static_lines
Vpin $pin 0 pulse(0 $vpin $td $ramp $ramp $width $period)
Xdut $ports $cell
.control
set wr_singlescale
set wr_vecnames
tran $tstep $tstop 0 $tmax
rusage trantime
wrdata $wave v($pin) i(vpin)
echo DONE
.endc
.end
