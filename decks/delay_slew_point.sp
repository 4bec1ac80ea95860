alter @vin[pulse] = [ 0 $vin $td $ramp $ramp $width $period ]
alter cload = $load
tran $tstep $tstop 0 $tmax
rusage trantime
wrdata $wave v($related_pin) v($pin)
destroy all
