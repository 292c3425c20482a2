* ------------------------------------------------------------------------------
* mirror_w4u_l2u_ratio1x4_d1_rdeg0.spice    undegenerated 1:4 mirror, checked by hand
* ------------------------------------------------------------------------------
* mirror_w4u_l2u_ratio1x4_d1_rdeg0: w=4u l=2u ratio=1x4 dummies=1 rdeg=0
.subckt mirror_w4u_l2u_ratio1x4_d1_rdeg0 in out vss
XM1 in in vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XM2 out in vss vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XM3 vss vss vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1
.ends mirror_w4u_l2u_ratio1x4_d1_rdeg0
