* ------------------------------------------------------------------------------
* pa_bias.spice    replica-loop bias network with rail switches
* ------------------------------------------------------------------------------
* The reference mirror, the resistor arrays and the compensation capacitor are
* library cells, netlisted by their generators into build/spice/. The replica
* itself is the 16-finger device inside pa_core; its drain comes in at
* replica_drain.

.include ../build/spice/mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k.spice
.include ../build/spice/rppd_array_w1u_l2600n_n40_parallel_d1.spice
.include ../build/spice/rppd_array_w1u_l2600n_n5_parallel_d1.spice
.include ../build/spice/rppd_array_w1u_l14u_n1_parallel_d1.spice
.include ../build/spice/cmim_array_w12250n_l12250n_nx6_ny1.spice
.include ../build/spice/pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate.spice
.include ../build/spice/pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined.spice

.subckt pa_bias iref en_main en_aux rail_main rail_aux replica_drain vdd vss

* enable inverters
XPinv_main  en_main_b  en_main    vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XNinv_main  en_main_b  en_main    vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XPinv_aux   en_aux_b   en_aux     vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XNinv_aux   en_aux_b   en_aux     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* reference mirror, always on, so iref holds its voltage in every mode
Xmirror     iref sink_reference sink_gate sink_aux vss mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k
* gate line decoupling, against kicks from the outputs' drains
XNdecouple  vss iref vss vss sg13_lv_nmos w=20u l=10u ng=2

* sense and reference resistors, one rppd unit
Xsense      vdd replica_drain vss rppd_array_w1u_l2600n_n40_parallel_d1
Xreference  vdd reference     vss rppd_array_w1u_l2600n_n5_parallel_d1

* reference branch, cascoded from the rail, so it is open while the rail is low
XNcascode   reference  rail_main  sink_reference vss sg13_lv_nmos w=160u l=0.5u ng=16

* common-gate first stage, sources switched; the replica side drives the
* diode load, the reference side the first stage's output
XSgate      reference     en_main_b  source_gate    vdd sg13_lv_pmos w=80u l=0.13u ng=8
XSleft      reference     en_main_b  source_left    vdd sg13_lv_pmos w=80u l=0.13u ng=8
XSright     replica_drain en_main_b  source_right   vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMgate      sink_gate  sink_gate  source_gate  vdd sg13_lv_pmos w=120u l=1u ng=12

* input pair (A to first, B to load) and load pair (A the diode, B to first),
* common-centroid cells of 12 and 2 units a device
XMinput     first load sink_gate sink_gate source_left source_right vdd
+           pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate
XNload      load first load load vss vss pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined

XNfirst_off first      en_main_b  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1

* common-source second stage; its common-gate source on replica_drain draws
* through the sense array too, so the sense array's current sets the rail
XSsecond    replica_drain en_main_b  source_second  vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMsecond    rail_main  sink_gate  source_second vdd sg13_lv_pmos w=280u l=1u ng=28
XNsecond    rail_main  first      vss  vss sg13_lv_nmos w=35u  l=6u ng=4

* Miller compensation with a zero-cancelling resistor
Xcompensate compensate rail_main cmim_array_w12250n_l12250n_nx6_ny1
Xzero       compensate first      vss rppd_array_w1u_l14u_n1_parallel_d1

* main rail pull-down
XNmain_off  rail_main  en_main_b  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1

* auxiliary rail, a diode of four RF unit fingers fed from a PMOS mirror, and
* decoupled, so that the aux gates' common mode sees a low rail at RF
XSaux       aux_supply en_aux_b   vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=2
XPaux_in    sink_aux   sink_aux   aux_supply vdd sg13_lv_pmos w=32u l=1u ng=4
XPaux_out   rail_aux   sink_aux   aux_supply vdd sg13_lv_pmos w=16u l=1u ng=2
XNaux       rail_aux   rail_aux   vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4
XNaux_off   rail_aux   en_aux_b   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XNdecouple_aux vss     rail_aux   vss  vss sg13_lv_nmos w=10u  l=5u    ng=2

.ends pa_bias
