* ------------------------------------------------------------------------------
* rppd_array_w2500n_l10u_n2_parallel_d2.spice    two segments in parallel, by hand
* ------------------------------------------------------------------------------
* rppd_array_w2500n_l10u_n2_parallel_d2: w=2.5u l=10u n=2 connect=parallel dummies=2
.subckt rppd_array_w2500n_l10u_n2_parallel_d2 a b vss
XR1 a b vss rppd w=2.5u l=10u m=1 b=0
XR2 a b vss rppd w=2.5u l=10u m=1 b=0
XD1 vss vss vss rppd w=2.5u l=10u m=1 b=0
XD2 vss vss vss rppd w=2.5u l=10u m=1 b=0
XD3 vss vss vss rppd w=2.5u l=10u m=1 b=0
XD4 vss vss vss rppd w=2.5u l=10u m=1 b=0
.ends rppd_array_w2500n_l10u_n2_parallel_d2
