* capacitance of pin c2p_en of sg13g2_IOPadInOut30mA by small-signal admittance over its swing: the second method of tests/test_inout_arcs.py
* Written apart from decks/pin_cap.sp. As there: c2p = 0, the pad held at 0 V by the board
* through 50 ohm, p2c open. c2p_en sits on an ideal DC source at biases 0, 0.02, ..., 1.2 V,
* and at each an AC analysis at 1 MHz gives C(V) = Im(Y) / (2 pi f), Y = -i(vc2p_en) / 1 V
* (i(vc2p_en) flows into the source's + terminal). At 1 MHz the cell's inner nodes follow the
* bias, so C(V) is the quasi-static dQ/dV of the pin, and its integral over the swing is the
* charge an edge moves once the cell has settled. Re(Y) is printed too.
* One line a bias: ENCAP <bias V> <C pF> <Re(Y) S>.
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
vpad_board pad_board 0 0
rhold_pad pad_board pad 50
vc2p_en c2p_en 0 dc 0 ac 1
xdut vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA
.control
let bias = 0
while bias < 1.2001
  alter vc2p_en dc = $$&bias
  ac lin 1 1meg 1meg
  let c_pf = -imag(i(vc2p_en)) / (2 * pi * 1e6) * 1e12
  let g_s = -real(i(vc2p_en))
  echo ENCAP $$&bias $$&c_pf $$&g_s
  destroy
  let bias = bias + 0.02
end
echo DONE
.endc
.end
