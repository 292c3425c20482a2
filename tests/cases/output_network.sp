output network alone at f0
* ------------------------------------------------------------------------------
* output_network.sp    parallel resistance the balun puts on the drains
* ------------------------------------------------------------------------------
* The test supplies the corner header and the include paths. Shunt
* capacitance adds no real admittance, so the parallel resistance is the
* load line whatever the tuning.

.include DESIGN_PARAMETERS
.include DRIVER_LIB

Vdd      vdd     0  {vdd}
Xoutput  out_p out_n vdd load  output_network
Rload    load    0  50
Itest_p  0 out_p dc 0 ac 1
Itest_n  0 out_n dc 0 ac -1

.csparam f0={f0}
.control
ac lin 1 $&f0 $&f0
let conductance = real(1 / (v(out_p) - v(out_n)))
let parallel = 1 / conductance
echo "parallel = $&parallel"
.endc
.end
