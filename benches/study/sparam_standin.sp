small-signal S-parameters of the core with bench-side gate network and bias
* ------------------------------------------------------------------------------
* sparam_standin.sp    the core's S-parameters with stand-in models
* ------------------------------------------------------------------------------
* The stability study runs this bench on pa_core's schematic with the gate
* network and bias stand-ins of benches/lib/driver.lib, whose values it varies.
* Two copies of the driver share the netlist. Ports 1 and 2 see the first
* through the input and output baluns. Ports 3 to 6 sit on in_p, in_n, out_p
* and out_n of the second, through 1 nF blocking capacitors, with both baluns
* in place and terminated in 50 ohm. diorite/measure/sparam.py reads the
* files written here.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib
.param enable_aux=1

Vdd      vdd     0  {vdd}

* ------------------------------------------------------------------------------
* Two-port through the baluns
* ------------------------------------------------------------------------------
Vport1   source  0  dc 0 ac 1 portnum 1 z0 50
Xinput   source  in_p in_n  input_network
Xgates   in_p in_n gate_main_p gate_main_n gate_aux_p gate_aux_n out_p out_n rail_main rail_aux gate_network
Xbias    vdd rail_main rail_aux replica_gate replica_drain bias_standin enable_aux={enable_aux}
Xdut     out_p out_n gate_main_p gate_main_n gate_aux_p gate_aux_n replica_gate replica_drain 0 pa_core
Xoutput  out_p out_n vdd load  output_network
Vport2   load    0  dc 0 ac 1 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Four-port at the pins
* ------------------------------------------------------------------------------
Rsource  pin_source 0 50
Xpins_in pin_source pin_in_p pin_in_n input_network
Xpins_g  pin_in_p pin_in_n pin_gate_main_p pin_gate_main_n pin_gate_aux_p pin_gate_aux_n pin_out_p pin_out_n
+        pin_rail_main pin_rail_aux gate_network
Xpins_b  vdd pin_rail_main pin_rail_aux pin_replica_gate pin_replica_drain bias_standin enable_aux={enable_aux}
Xpins    pin_out_p pin_out_n pin_gate_main_p pin_gate_main_n pin_gate_aux_p pin_gate_aux_n
+        pin_replica_gate pin_replica_drain 0 pa_core
Xpins_o  pin_out_p pin_out_n vdd pin_load output_network
Rload    pin_load 0 50
Cblock3  pin_in_p  port3 1n
Cblock4  pin_in_n  port4 1n
Cblock5  pin_out_p port5 1n
Cblock6  pin_out_n port6 1n
Vport3   port3   0  dc 0 ac 1 portnum 3 z0 50
Vport4   port4   0  dc 0 ac 1 portnum 4 z0 50
Vport5   port5   0  dc 0 ac 1 portnum 5 z0 50
Vport6   port6   0  dc 0 ac 1 portnum 6 z0 50

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* ------------------------------------------------------------------------------
* High-power mode
* ------------------------------------------------------------------------------
sp dec 100 1e8 1e10
wrdata sparam_hp_wide.txt s_1_1 s_1_2 s_2_1 s_2_2 s_3_3 s_3_4 s_3_5 s_3_6 s_4_3 s_4_4 s_4_5 s_4_6 s_5_3 s_5_4 s_5_5 s_5_6 s_6_3 s_6_4 s_6_5 s_6_6
sp lin 201 1.4e9 3.4e9
wrdata sparam_hp_band.txt s_1_1 s_1_2 s_2_1 s_2_2

* ------------------------------------------------------------------------------
* Low-power mode
* ------------------------------------------------------------------------------
alterparam enable_aux=0
reset
sp dec 100 1e8 1e10
wrdata sparam_lp_wide.txt s_1_1 s_1_2 s_2_1 s_2_2 s_3_3 s_3_4 s_3_5 s_3_6 s_4_3 s_4_4 s_4_5 s_4_6 s_5_3 s_5_4 s_5_5 s_5_6 s_6_3 s_6_4 s_6_5 s_6_6
sp lin 201 1.4e9 3.4e9
wrdata sparam_lp_band.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
