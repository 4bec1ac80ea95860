* duty-drift three_state: $cell, $related_pin -> $pin $timing_type, corner $corner
* One session: models and netlist load once; the control loop alters the enable ramp, the data
* level, the pull and the load, and runs one transient an edge.
* three_state_enable (signoff's form): the data pin $data_pin is held at the level the pad
*   goes to; while the driver is disabled a pull of $pull_ohm ohm holds the pad at the other
*   rail, and it is released before $related_pin rises, so the pad starts at the other rail,
*   unpulled. Delay from $related_pin at input_threshold_pct to the pad at
*   output_threshold_pct; transition at the slew thresholds.
* three_state_disable: the pad is driven at the data pin's level against a pull of $pull_ohm
*   ohm to the other rail, present throughout; delay from $related_pin at
*   input_threshold_pct to the pad leaving its driven level (its value just before the edge)
*   by $share_pct% of the swing. cell_rise is 0 -> Z (pulled up), cell_fall 1 -> Z (pulled
*   down); the pad's slope after that is the pull's and the load's, so no transition is taken.
$model_lines
.include "$netlist"
.temp $temp_c
.option $options
$supply_lines
$static_lines
Ven $related_pin 0 pulse(0 $vin 0.5n 0.1n 0.1n 5n 11n)
Vdata $data_pin 0 0
Vpullrail pullrail 0 0
Vgpull gpull 0 0
Bpull $pin 0 i=v(gpull)*(v($pin)-v(pullrail))
Cload $pin 0 1p
Xdut $ports $cell
.control
set wr_singlescale
set wr_vecnames
$loop
echo DONE
.endc
.end
