* ------------------------------------------------------------------------------
* mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k.spice    bias reference mirror, checked by hand
* ------------------------------------------------------------------------------
* mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k: w=4u l=2u ratio=2x8x4x2 dummies=1 rdeg=4k
.subckt mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k in out1 out2 out3 vss
XM1 in in s_in vss sg13_lv_nmos w=8u l=2u ng=2 m=1
XM2 out1 in s_out1 vss sg13_lv_nmos w=32u l=2u ng=8 m=1
XM3 out2 in s_out2 vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XM4 out3 in s_out3 vss sg13_lv_nmos w=8u l=2u ng=2 m=1
XM5 vss vss vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1
XR1 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR2 s_out2 vss vss rppd w=0.5u l=7.6u b=0
XR3 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR4 s_in vss vss rppd w=0.5u l=7.6u b=0
XR5 s_out3 vss vss rppd w=0.5u l=7.6u b=0
XR6 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR7 s_out2 vss vss rppd w=0.5u l=7.6u b=0
XR8 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR9 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR10 s_out2 vss vss rppd w=0.5u l=7.6u b=0
XR11 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR12 s_out3 vss vss rppd w=0.5u l=7.6u b=0
XR13 s_in vss vss rppd w=0.5u l=7.6u b=0
XR14 s_out1 vss vss rppd w=0.5u l=7.6u b=0
XR15 s_out2 vss vss rppd w=0.5u l=7.6u b=0
XR16 s_out1 vss vss rppd w=0.5u l=7.6u b=0
.ends mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k
