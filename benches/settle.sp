mode sequence of the driver with its controller in d_cosim
* ------------------------------------------------------------------------------
* settle.sp    rail and gate settling after each mode request
* ------------------------------------------------------------------------------
* The controller (rtl/mode_ctl.v, built by vlnggen into build/rtl/) runs at
* its slowest allowed clock and drives en_main and en_aux. Each mode's final
* values come from an .op of that mode first, with the enables held by the
* bench. A short transient in high-power mode then kicks the drains' common
* mode. The p side's drain current is read through a zero-volt source for the
* overshoot after each enable. diorite/measure/settle.py reads the files
* written here.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib

* plan: requests every window, sampled by the rising clock edge half a period
* after each change
.param clock_period=50n window=300n first_request=100n
.param use_dc=1 main_dc=0 aux_dc=0 kick=0
.csparam clock_period={clock_period}
.csparam window={window}
.csparam first_request={first_request}

Vdd      vdd       0  {vdd}

* reference source, a PMOS mirror from its own supply
Vref     ref_supply 0 {vdd}
Xref     ref_supply iref reference_source

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* Requests: off, low-power, high-power, low-power, off, high-power, off, and a
* last high-power window that is not judged, ahead of the kick.
Vclock   clock     0  pulse(0 {vdd} {clock_period/2} 50p 50p {clock_period/2 - 50p} {clock_period})
Vreset   reset_n   0  pwl(0 0 {clock_period/4} 0 {clock_period/4 + 50p} {vdd})
Vmode1   mode1     0  pwl(0 0
+                         {first_request + 2*window} 0 {first_request + 2*window + 50p} {vdd}
+                         {first_request + 3*window} {vdd} {first_request + 3*window + 50p} 0
+                         {first_request + 5*window} 0 {first_request + 5*window + 50p} {vdd}
+                         {first_request + 6*window} {vdd} {first_request + 6*window + 50p} 0
+                         {first_request + 7*window} 0 {first_request + 7*window + 50p} {vdd})
Vmode0   mode0     0  pwl(0 0
+                         {first_request + window} 0 {first_request + window + 50p} {vdd}
+                         {first_request + 2*window} {vdd} {first_request + 2*window + 50p} 0
+                         {first_request + 3*window} 0 {first_request + 3*window + 50p} {vdd}
+                         {first_request + 4*window} {vdd} {first_request + 4*window + 50p} 0)
Aadc     [clock reset_n mode1 mode0] [clock_d reset_d mode1_d mode0_d] to_digital
Actl     [clock_d reset_d mode1_d mode0_d] [en_main_d en_aux_d] null controller
Adac     [en_main_d en_aux_d] [en_main_ctl en_aux_ctl] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model controller d_cosim simulation="$ROOT/build/rtl/mode_ctl.so"
Rload_main en_main_ctl 0 1meg
Rload_aux  en_aux_ctl  0 1meg

* enables from the controller, or held by the bench for each mode's .op
Bmain    en_main   0  V = {use_dc} ? {main_dc} * {vdd} : v(en_main_ctl)
Baux     en_aux    0  V = {use_dc} ? {aux_dc} * {vdd} : v(en_aux_ctl)

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
Rsource  source    0  50
Xinput   source    in_p in_n input_network
Xdut     in_p in_n dut_out_p out_n iref en_main en_aux vdd 0 pa_driver
Vdrain_p out_p     dut_out_p 0
Xoutput  out_p out_n vdd load output_network
Rload    load      0  50

* common-mode kick, 1 mA into each drain for 1 ns
Ikick_p  0 out_p  pulse(0 {kick * 1m} 2n 50p 50p 1n 1)
Ikick_n  0 out_n  pulse(0 {kick * 1m} 2n 50p 50p 1n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final values of each mode
op
echo "vdd_current $&i(vdd)" > settle_final_off.txt
echo "rail_main $&v(xdut.rail_main)" >> settle_final_off.txt
echo "rail_aux $&v(xdut.rail_aux)" >> settle_final_off.txt
echo "gate_main $&v(xdut.gate_main_p)" >> settle_final_off.txt
echo "gate_aux $&v(xdut.gate_aux_p)" >> settle_final_off.txt
echo "common_mode $&v(out_p)" >> settle_final_off.txt
echo "drain_p $&i(vdrain_p)" >> settle_final_off.txt

alterparam main_dc=1
reset
op
echo "vdd_current $&i(vdd)" > settle_final_lp.txt
echo "rail_main $&v(xdut.rail_main)" >> settle_final_lp.txt
echo "rail_aux $&v(xdut.rail_aux)" >> settle_final_lp.txt
echo "gate_main $&v(xdut.gate_main_p)" >> settle_final_lp.txt
echo "gate_aux $&v(xdut.gate_aux_p)" >> settle_final_lp.txt
echo "common_mode $&v(out_p)" >> settle_final_lp.txt
echo "drain_p $&i(vdrain_p)" >> settle_final_lp.txt

alterparam aux_dc=1
reset
op
echo "vdd_current $&i(vdd)" > settle_final_hp.txt
echo "rail_main $&v(xdut.rail_main)" >> settle_final_hp.txt
echo "rail_aux $&v(xdut.rail_aux)" >> settle_final_hp.txt
echo "gate_main $&v(xdut.gate_main_p)" >> settle_final_hp.txt
echo "gate_aux $&v(xdut.gate_aux_p)" >> settle_final_hp.txt
echo "common_mode $&v(out_p)" >> settle_final_hp.txt
echo "drain_p $&i(vdrain_p)" >> settle_final_hp.txt

* the sequence
echo "clock_period $&clock_period" > settle_plan.txt
echo "window $&window" >> settle_plan.txt
echo "first_request $&first_request" >> settle_plan.txt
alterparam use_dc=0
reset
let stop = first_request + 8 * window
tran 0.2n $&stop 0 0.5n
wrdata settle_wave.txt v(xdut.rail_main) v(xdut.rail_aux) v(xdut.gate_main_p) v(xdut.gate_aux_p) v(en_main) v(en_aux) i(vdrain_p)

* common-mode kick in high-power mode
alterparam use_dc=1
alterparam kick=1
reset
tran 5p 25n 0 20p
let common = (v(out_p) + v(out_n)) / 2
wrdata settle_kick.txt common
.endc
.end
