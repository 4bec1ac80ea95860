* duty-drift three_state: $cell, $related_pin -> $pin $timing_type, corner $corner
* One session: models and netlist load once; the control loop alters the enable ramp, the data
* level, the pull and the load, and runs one transient an edge. A 0 V source, vsense, in series
* with the pad pin gives the pin's current (into the pin). After each transient, rusage
* trantime prints ngspice's transient CPU seconds so far (the cost figure).
* three_state_enable (signoff's form): the data pin $data_pin is held at the level the pad
*   goes to; while the driver is disabled a pull of $pull_ohm ohm holds the pad at the other
*   rail, and it is released before $related_pin rises, so the pad starts at the other rail,
*   unpulled. Delay from $related_pin at input_threshold_pct to the pad at
*   output_threshold_pct; transition at the slew thresholds.
* three_state_disable, the driver's release: the pad is driven at the data pin's level against
*   a pull of $pull_ohm ohm to the other rail, present throughout, with the index load. The
*   driver's current is the pad pin's current less C_pad dv/dt, where C_pad is the pad pin's own
*   capacitance with the driver off (the pin_cap deck of the same characterisation): after the
*   release the pin still carries C_pad / (C_pad + C_load) of the pull's current (14% for a
*   0.16 pF pad at 1 pF), which the subtraction removes; C_pad may take at most half of it.
*   Delay: from $related_pin at input_threshold_pct to the driver's current falling to
*   $share_pct% of its value just before the edge (and staying below it). $share_pct% rather than
*   a half: at a half the driver still conducts, and the pad's motion through the pull holds its
*   current up longer at small loads, so the delay would move with the load; near its end the
*   release is the driver's own (tests/test_three_state.py measures it at 1 pF and 10 pF).
*   Transition: the driver's current from slew_upper_threshold_pct to slew_lower_threshold_pct
*   of that value, divided by slew_derate_from_library: how long the driver takes to let go.
*   cell_rise is 0 -> Z (pulled up), cell_fall 1 -> Z (pulled down). Second figure, for the
*   report only: the pad leaving its driven level by $voltage_pct% of the swing, which adds the
*   pull's R C (about 0.1 ns a pF).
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
Vsense $pin ${pin}_dut 0
Xdut $dut_ports $cell
.control
set wr_singlescale
set wr_vecnames
$loop
echo DONE
.endc
.end
