* ------------------------------------------------------------------------------
* cmim_array_w12250n_l12250n_nx2_ny2.spice    four units in parallel, by hand
* ------------------------------------------------------------------------------
* cmim_array_w12250n_l12250n_nx2_ny2: w=12.25u l=12.25u nx=2 ny=2
.subckt cmim_array_w12250n_l12250n_nx2_ny2 top bottom
XC1 top bottom cap_cmim w=12.25u l=12.25u m=1
XC2 top bottom cap_cmim w=12.25u l=12.25u m=1
XC3 top bottom cap_cmim w=12.25u l=12.25u m=1
XC4 top bottom cap_cmim w=12.25u l=12.25u m=1
.ends cmim_array_w12250n_l12250n_nx2_ny2
