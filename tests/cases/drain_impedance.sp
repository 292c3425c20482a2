differential drain impedance of the sized driver at f0
* ------------------------------------------------------------------------------
* drain_impedance.sp    load the drains see at f0
* ------------------------------------------------------------------------------
* The test supplies the corner header, the include paths and the drain
* wiring capacitance that the sizing assumed. A differential test current of
* 1 A flows from out_n to out_p through the load, with the input terminated
* in 50 ohm, so v(out_p) - v(out_n) is the impedance.

.include DESIGN_PARAMETERS
.include CORE_SCHEMATIC
.include DRIVER_LIB

Vdd      vdd     0  {vdd}
Rsource  source  0  50
Xinput   source  in_p in_n  input_network
Xgates   in_p in_n gate_main_p gate_main_n gate_aux_p gate_aux_n out_p out_n rail_main rail_aux gate_network
Xbias    vdd rail_main rail_aux replica_gate replica_drain bias_standin enable_aux=1
Xdut     out_p out_n gate_main_p gate_main_n gate_aux_p gate_aux_n replica_gate replica_drain 0 pa_core
Xoutput  out_p out_n vdd load  output_network
Rload    load    0  50
Cwire_p  out_p   0  {wiring}
Cwire_n  out_n   0  {wiring}
Itest_p  0 out_p dc 0 ac 1
Itest_n  0 out_n dc 0 ac -1
.nodeset v(xbias.drive)=0.8

.csparam f0={f0}
.control
ac lin 1 $&f0 $&f0
let impedance = v(out_p) - v(out_n)
let degrees = 180 / pi * cph(impedance)
echo "degrees = $&degrees"
.endc
.end
