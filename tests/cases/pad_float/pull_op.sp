* Operating points of a three-state pad under a weak pull to each rail, every input combination; tests/test_pad_float.py fills in its placeholders and runs it on build/netlists/<corner>/<cell>.sp.
$model_lines
.include "$netlist"
.temp $temp_c
.option $options
Vvdd vdd 0 1.2
Viovdd iovdd 0 3.3
Vvss vss 0 0
Viovss iovss 0 0
Vc2p c2p 0 0
Vc2p_en c2p_en 0 0
Vrail rail 0 0
Rpull pad rail $pull_ohm
Xdut $ports $cell
.control
$loop
echo DONE
.endc
.end
