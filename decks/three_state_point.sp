alter @ven[pulse] = [ $en_v1 $en_v2 $td $ramp $ramp $width $period ]
alter vdata dc = $data
alter vpullrail dc = $pull_rail
alter @vgpull[pulse] = [ $g_v1 $g_v2 $release $release_ramp $release_ramp $hold $period ]
alter cload = $load
tran $tstep $tstop 0 $tmax
rusage trantime
wrdata $wave v($related_pin) v($pin) i(vsense)
destroy all
