* ------------------------------------------------------------------------------
* pa_core.spice    main and auxiliary pairs of the PA driver
* ------------------------------------------------------------------------------
* Sizes come from design/pa_driver.toml through the generated parameter file.
* Finger counts are per device; each half of a pair is one device.

.include ../build/design/pa_driver.spice

.subckt pa_core out_p out_n gate_main_p gate_main_n gate_aux_p gate_aux_n replica_gate replica_drain vss

* main pair, class A
XMmain_p    out_p         gate_main_p   vss vss sg13_lv_nmos w={core_finger_width*core_main_fingers}    l={core_length} ng={core_main_fingers}
XMmain_n    out_n         gate_main_n   vss vss sg13_lv_nmos w={core_finger_width*core_main_fingers}    l={core_length} ng={core_main_fingers}

* auxiliary pair, own gate rail
XMaux_p     out_p         gate_aux_p    vss vss sg13_lv_nmos w={core_finger_width*core_aux_fingers}     l={core_length} ng={core_aux_fingers}
XMaux_n     out_n         gate_aux_n    vss vss sg13_lv_nmos w={core_finger_width*core_aux_fingers}     l={core_length} ng={core_aux_fingers}

* main replica, centred in the main array
XMreplica   replica_drain replica_gate  vss vss sg13_lv_nmos w={core_finger_width*core_replica_fingers} l={core_length} ng={core_replica_fingers}

.ends pa_core
