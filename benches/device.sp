device data of the rf_nmos unit at its bias points
* ------------------------------------------------------------------------------
* device.sp    sg13_lv_nmos data for the driver sizing
* ------------------------------------------------------------------------------
* Run by diorite/characterise.py, which puts the corner's model libraries,
* temperature and the parameters below in front of the deck. Results are per
* um of gate width, in mS, uS, mA and fF.

* drain swept
Vd       drain  0  {vq}
Vg       gate   0  0.7
XMdevice drain  gate  0  0  sg13_lv_nmos  w={finger_width * fingers}  l={length}  ng={fingers}

* drain held for the gate admittance
Vdh      held   0  {vq}
Vgh      gateh  0  0.7  ac 1
XMheld   held   gateh 0  0  sg13_lv_nmos  w={finger_width * fingers}  l={length}  ng={fingers}

* gate held for the drain admittance
Vdo      out    0  {vq}  ac 1
Vgo      gateo  0  0.7
XMout    out    gateo 0  0  sg13_lv_nmos  w={finger_width * fingers}  l={length}  ng={fingers}

.csparam width_um={finger_width * fingers * 1e6}
.csparam f0={f0}
.csparam vdd={vdd}
.csparam vq={vq}
.csparam iq_target={iq_target}
.csparam knee_fraction={knee_fraction}
.csparam aux_offset={aux_offset}

.control
set num_threads=1
let omega = 2 * pi * f0

* ------------------------------------------------------------------------------
* Main bias point
* ------------------------------------------------------------------------------
dc Vg 0.2 1.26 0.001
let drain_current = -i(Vd)
meas dc found_main when drain_current = $&iq_target
set vgs_main = "$&found_main"

* ------------------------------------------------------------------------------
* Knee at twice the quiescent current
* ------------------------------------------------------------------------------
alter Vd dc = $&vdd
dc Vg 0.2 1.26 0.001
let drain_current = -i(Vd)
let peak_current = 2 * iq_target
meas dc found_peak when drain_current = $&peak_current
set vgs_peak = "$&found_peak"
alter Vg dc = $vgs_peak
dc Vd 0 $&vdd 0.001
let drain_current = -i(Vd)
let knee_current = knee_fraction * drain_current[length(drain_current) - 1]
meas dc found_knee when drain_current = $&knee_current
set knee_v = "$&found_knee"

* ------------------------------------------------------------------------------
* Small signal at the main bias
* ------------------------------------------------------------------------------
alter Vgh dc = $vgs_main
alter Vgo dc = $vgs_main
ac lin 1 $&f0 $&f0
let gm_main = 1e3 * real(-i(Vdh)) / width_um
let cgg_main = 1e15 * imag(-i(Vgh)) / omega / width_um
let cgd_main = 1e15 * imag(i(Vgo)) / omega / width_um
let gds_main = 1e6 * real(-i(Vdo)) / width_um
let cdd_main = 1e15 * imag(-i(Vdo)) / omega / width_um
echo "vgs_main = $vgs_main"
echo "vgs_peak = $vgs_peak"
echo "knee_v = $knee_v"
echo "gm_main = $&gm_main"
echo "gds_main = $&gds_main"
echo "cgg_main = $&cgg_main"
echo "cgd_main = $&cgd_main"
echo "cdd_main = $&cdd_main"

* ------------------------------------------------------------------------------
* Auxiliary bias, below the main rail
* ------------------------------------------------------------------------------
let vgs_aux = $vgs_main - aux_offset
alter Vgh dc = $&vgs_aux
alter Vgo dc = $&vgs_aux
alter Vg dc = $&vgs_aux
alter Vd dc = $&vq
op
let current_aux = 1e3 * (-i(Vd)) / width_um
echo "current_aux = $&current_aux"
ac lin 1 $&f0 $&f0
let gm_aux = 1e3 * real(-i(Vdh)) / width_um
let cgg_aux = 1e15 * imag(-i(Vgh)) / omega / width_um
let cgd_aux = 1e15 * imag(i(Vgo)) / omega / width_um
let cdd_aux = 1e15 * imag(-i(Vdo)) / omega / width_um
echo "gm_aux = $&gm_aux"
echo "cgg_aux = $&cgg_aux"
echo "cgd_aux = $&cgd_aux"
echo "cdd_aux = $&cdd_aux"
.endc
.end
