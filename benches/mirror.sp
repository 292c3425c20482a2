reference mirror of the bias network, outputs held at the diode voltage
* ------------------------------------------------------------------------------
* mirror.sp    current ratio of the bias reference mirror
* ------------------------------------------------------------------------------
* 50 uA from the supply enters the diode-connected input. A unity buffer copies the diode
* voltage onto every output through a zero-volt source, which reads that
* output's current. diorite/measure/mirror.py forms the ratio figures from
* the currents printed here.

.param iref=50u
.csparam nominal_ratio=4

Vdd      vdd    0      {vdd}
Iref     vdd    drive  {iref}
Vin      drive  in     0
Ediode   held   0      in  0  1
Vout1    held   out1   0
Vout2    held   out2   0
Vout3    held   out3   0
Xdut     in out1 out2 out3 0 mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k

.control
set num_threads=1
op
let i_in_ua = 1e6 * i(Vin)
let i_out1_ua = 1e6 * i(Vout1)
let i_out2_ua = 1e6 * i(Vout2)
let i_out3_ua = 1e6 * i(Vout3)
let diode_v = v(in)
echo "nominal_ratio = $&nominal_ratio"
echo "i_in_ua = $&i_in_ua"
echo "i_out1_ua = $&i_out1_ua"
echo "i_out2_ua = $&i_out2_ua"
echo "i_out3_ua = $&i_out3_ua"
echo "diode_v = $&diode_v"
.endc
.end
