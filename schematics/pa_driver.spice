* ------------------------------------------------------------------------------
* pa_driver.spice    whole PA driver with coupling, feeds and bias
* ------------------------------------------------------------------------------
* Each main and auxiliary gate node is driven from its input pin through a
* cmim coupling capacitor and fed from its rail through an rppd feed
* resistor. A series rppd resistor joins the node to the device gate, and the
* neutralising capacitors land on the device gates, behind those resistors.
* The sizes are the sized values of design/pa_driver.toml (doc/driver.rst,
* section 2); tests/test_pa_driver.py holds the cells to them.

.include pa_core.spice
.include pa_bias.spice
.include ../build/spice/cmim_array_w12250n_l12250n_nx2_ny2.spice
.include ../build/spice/cmim_array_w10u_l10u_nx2_ny1.spice
.include ../build/spice/cmim_array_w4610n_l4610n_nx1_ny1.spice
.include ../build/spice/cmim_array_w2570n_l2570n_nx1_ny1.spice
.include ../build/spice/rppd_array_w2u_l2815n_n1_parallel_d1.spice
.include ../build/spice/rppd_array_w1u_l4370n_n1_parallel_d1.spice
.include ../build/spice/rppd_array_w4u_l1270n_n1_parallel_d1.spice
.include ../build/spice/rppd_array_w2u_l2045n_n1_parallel_d1.spice

.subckt pa_driver in_p in_n out_p out_n iref en_main en_aux vdd vss

* coupling capacitors, top plate on the gate node
Xcouple_main_p  node_main_p  in_p         cmim_array_w12250n_l12250n_nx2_ny2
Xcouple_main_n  node_main_n  in_n         cmim_array_w12250n_l12250n_nx2_ny2
Xcouple_aux_p   node_aux_p   in_p         cmim_array_w10u_l10u_nx2_ny1
Xcouple_aux_n   node_aux_n   in_n         cmim_array_w10u_l10u_nx2_ny1

* feed resistors from the rails
Xfeed_main_p    node_main_p  rail_main    vss  rppd_array_w2u_l2815n_n1_parallel_d1
Xfeed_main_n    node_main_n  rail_main    vss  rppd_array_w2u_l2815n_n1_parallel_d1
Xfeed_aux_p     node_aux_p   rail_aux     vss  rppd_array_w1u_l4370n_n1_parallel_d1
Xfeed_aux_n     node_aux_n   rail_aux     vss  rppd_array_w1u_l4370n_n1_parallel_d1

* series gate resistors
Xseries_main_p  node_main_p  gate_main_p  vss  rppd_array_w4u_l1270n_n1_parallel_d1
Xseries_main_n  node_main_n  gate_main_n  vss  rppd_array_w4u_l1270n_n1_parallel_d1
Xseries_aux_p   node_aux_p   gate_aux_p   vss  rppd_array_w2u_l2045n_n1_parallel_d1
Xseries_aux_n   node_aux_n   gate_aux_n   vss  rppd_array_w2u_l2045n_n1_parallel_d1

* neutralising capacitors, cross-coupled, top plate on the device gate
Xneutral_main_p gate_main_n  out_p        cmim_array_w4610n_l4610n_nx1_ny1
Xneutral_main_n gate_main_p  out_n        cmim_array_w4610n_l4610n_nx1_ny1
Xneutral_aux_p  gate_aux_n   out_p        cmim_array_w2570n_l2570n_nx1_ny1
Xneutral_aux_n  gate_aux_p   out_n        cmim_array_w2570n_l2570n_nx1_ny1

* core and bias
Xcore           out_p out_n gate_main_p gate_main_n gate_aux_p gate_aux_n rail_main replica_drain vss pa_core
Xbias           iref en_main en_aux rail_main rail_aux replica_drain vdd vss pa_bias

.ends pa_driver
