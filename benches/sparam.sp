small-signal S-parameters of the driver in both modes
* ------------------------------------------------------------------------------
* sparam.sp    two-port through the baluns, four-port at the pins
* ------------------------------------------------------------------------------
* Two copies of the driver share the netlist. Ports 1 and 2 see the first
* through the input and output baluns. Ports 3 to 6 sit on in_p, in_n, out_p
* and out_n of the second, through 1 nF blocking capacitors, with both baluns
* in place and terminated in 50 ohm. diorite/measure/sparam.py reads the
* files written here.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib
.param enable_aux=1

Vdd      vdd     0  {vdd}
Vref     ref_supply 0 {vdd}
Ven_main en_main 0  {vdd}
Ven_aux  en_aux  0  {vdd * enable_aux}

* ------------------------------------------------------------------------------
* Two-port through the baluns
* ------------------------------------------------------------------------------
Vport1   source  0  dc 0 ac 1 portnum 1 z0 50
Xinput   source  in_p in_n  input_network
Xref     ref_supply iref reference_source
Xdut     in_p in_n out_p out_n iref en_main en_aux vdd 0 pa_driver
Xoutput  out_p out_n vdd load  output_network
Vport2   load    0  dc 0 ac 1 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Four-port at the pins
* ------------------------------------------------------------------------------
Rsource  pin_source 0 50
Xpins_in pin_source pin_in_p pin_in_n input_network
Xpins_r  ref_supply pin_iref reference_source
Xpins    pin_in_p pin_in_n pin_out_p pin_out_n pin_iref en_main en_aux vdd 0 pa_driver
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
