* capacitance of the pad pin of sg13g2_IOPadTriOut16mA with its driver off, by small-signal admittance: the second simulation of tests/test_three_state.py
* Written apart from decks/pin_cap.sp. c2p = 0, c2p_en = 0 (driver off); the pad sits on an
* ideal DC source at biases 0, 0.1, ..., 3.3 V, and at each an AC analysis at 1 MHz gives
* C(V) = Im(Y) / (2 pi f), Y = -i(vpad) / 1 V (i(vpad) flows into the source's + terminal).
* At 1 MHz the cell's internal resistances are far below 1 / (2 pi f C), so C(V) is dQ/dV;
* Re(Y) is printed too, the pad's conductance (small with the driver off).
* One line a bias: PADCAP <bias V> <C pF> <Re(Y) S>.
* Substituted by string.Template: $$models (.lib lines), $$netlist, $$temp_c, $$options.
* (In this template $$$$& stands for ngspice's $$&, the value of a vector on a command line.)
$models
.include "$netlist"
.temp $temp_c
.option $options
vvdd vdd 0 1.2
viovdd iovdd 0 3.3
vvss vss 0 0
viovss iovss 0 0
vc2p c2p 0 0
vc2p_en c2p_en 0 0
vpad pad 0 dc 0 ac 1
xdut vss vdd iovss iovdd c2p c2p_en pad sg13g2_IOPadTriOut16mA
.control
let bias = 0
while bias < 3.3001
  alter vpad dc = $$&bias
  ac lin 1 1meg 1meg
  let c_pf = -imag(i(vpad)) / (2 * pi * 1e6) * 1e12
  let g_s = -real(i(vpad))
  echo PADCAP $$&bias $$&c_pf $$&g_s
  destroy
  let bias = bias + 0.1
end
echo DONE
.endc
.end
