* ------------------------------------------------------------------------------
* cmim_array_w3u_l7u_nx3_ny1.spice    three unequal-sided units in a row, by hand
* ------------------------------------------------------------------------------
* cmim_array_w3u_l7u_nx3_ny1: w=3u l=7u nx=3 ny=1
.subckt cmim_array_w3u_l7u_nx3_ny1 top bottom
XC1 top bottom cap_cmim w=3u l=7u m=1
XC2 top bottom cap_cmim w=3u l=7u m=1
XC3 top bottom cap_cmim w=3u l=7u m=1
.ends cmim_array_w3u_l7u_nx3_ny1
