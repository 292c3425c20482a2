* ------------------------------------------------------------------------------
* rf_nmos_w2u_l130n_nf16_bare.spice    bare 16-finger device, by hand
* ------------------------------------------------------------------------------
* rf_nmos_w2u_l130n_nf16_bare: w=2u l=0.13u nf=16 guard=0
.subckt rf_nmos_w2u_l130n_nf16_bare d g s b
XM1 d g s b sg13_lv_nmos w=32u l=0.13u ng=16 m=1
.ends rf_nmos_w2u_l130n_nf16_bare
