* ------------------------------------------------------------------------------
* guard_ring_ntap_w12u_h6500n_width1500n.spice    ntap ring, by hand
* ------------------------------------------------------------------------------
* guard_ring_ntap_w12u_h6500n_width1500n: w=12u h=6.5u kind=ntap width=1.5u
.subckt guard_ring_ntap_w12u_h6500n_width1500n ring
.ends guard_ring_ntap_w12u_h6500n_width1500n
