* ------------------------------------------------------------------------------
* rf_nmos_w2u_l130n_nf16.spice    guarded 16-finger device, by hand
* ------------------------------------------------------------------------------
* rf_nmos_w2u_l130n_nf16: w=2u l=0.13u nf=16 guard=1
.subckt rf_nmos_w2u_l130n_nf16 d g s
XM1 d g s s sg13_lv_nmos w=32u l=0.13u ng=16 m=1
.ends rf_nmos_w2u_l130n_nf16
