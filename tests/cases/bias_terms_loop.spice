* ------------------------------------------------------------------------------
* bias_terms_loop.spice    two-stage replica loop, for the bias terms study
* ------------------------------------------------------------------------------
.subckt pa_bias iref en_main en_aux rail_main rail_aux replica_drain vdd vss
XPinv_main  en_main_b  en_main    vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XNinv_main  en_main_b  en_main    vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
Xmirror     iref sink_reference sink_gate sink_aux vss mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k
Xsense      vdd replica_drain vss rppd_array_w1u_l2600n_n40_parallel_d1
Xreference  vdd reference     vss rppd_array_w1u_l2600n_n5_parallel_d1
XNcascode   reference  rail_main  sink_reference vss sg13_lv_nmos w=160u l=0.5u ng=16
XSgate      reference     en_main_b  source_gate    vdd sg13_lv_pmos w=80u l=0.13u ng=8
XSleft      reference     en_main_b  source_left    vdd sg13_lv_pmos w=80u l=0.13u ng=8
XSright     replica_drain en_main_b  source_right   vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMgate      sink_gate  sink_gate  source_gate  vdd sg13_lv_pmos w=120u l=1u ng=12
XMleft      first      sink_gate  source_left  vdd sg13_lv_pmos w=120u l=1u ng=12
XMright     load       sink_gate  source_right vdd sg13_lv_pmos w=120u l=1u ng=12
XNload      load       load       vss  vss sg13_lv_nmos w=15u  l=6u ng=1
XNoutput    first      load       vss  vss sg13_lv_nmos w=15u  l=6u ng=1
XSsecond    replica_drain en_main_b  source_second  vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMsecond    rail_main  sink_gate  source_second vdd
+           sg13_lv_pmos w=280u l=1u ng=28
XNsecond    rail_main  first      vss  vss sg13_lv_nmos w=35u  l=6u ng=2
XSaux       aux_supply en_aux_b   vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=2
XPaux_in    sink_aux   sink_aux   aux_supply vdd sg13_lv_pmos w=32u l=1u ng=4
.ends pa_bias
