* ------------------------------------------------------------------------------
* rppd_array_w1u_l4u_n3_series_d1.spice    three segments in series, by hand
* ------------------------------------------------------------------------------
* rppd_array_w1u_l4u_n3_series_d1: w=1u l=4u n=3 connect=series dummies=1
.subckt rppd_array_w1u_l4u_n3_series_d1 a b vss
XR1 a n1 vss rppd w=1u l=4u m=1 b=0
XR2 n2 n1 vss rppd w=1u l=4u m=1 b=0
XR3 n2 b vss rppd w=1u l=4u m=1 b=0
XD1 vss vss vss rppd w=1u l=4u m=1 b=0
XD2 vss vss vss rppd w=1u l=4u m=1 b=0
.ends rppd_array_w1u_l4u_n3_series_d1
