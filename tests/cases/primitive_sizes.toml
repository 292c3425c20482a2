# ------------------------------------------------------------------------------
# primitive_sizes.toml    library sizes signed off in CI, and refused
# ------------------------------------------------------------------------------
# Every [[signed]] name is listed in signoff/primitives.toml, and together they
# hold the least and the greatest value of each parameter. Every [[refused]]
# name must stop its generator with an error naming the parameter.

# rf_nmos
[[signed]]
name = "rf_nmos_w2u_l130n_nf51"
why  = "main unit of the driver's core, guarded"

[[signed]]
name = "rf_nmos_w2u_l130n_nf17"
why  = "auxiliary unit of the core, odd finger count"

[[signed]]
name = "rf_nmos_w2u_l130n_nf8"
why  = "replica unit; guarded form of rf_nmos_w2u_l130n_nf8_bare"

[[signed]]
name = "rf_nmos_w500n_l130n_nf1"
why  = "least w, l and nf"

[[signed]]
name = "rf_nmos_w3u_l1u_nf64"
why  = "greatest w, l and nf; guarded form of rf_nmos_w3u_l1u_nf64_bare"

[[signed]]
name = "rf_nmos_w3u_l130n_nf64"
why  = "greatest rated current, so the widest buses"

[[signed]]
name = "rf_nmos_w500n_l1u_nf1"
why  = "least w at the greatest l"

[[signed]]
name = "rf_nmos_w3u_l260n_nf6"
why  = "widest finger at a longer gate"

# guard_ring
[[signed]]
name = "guard_ring_ptap_w10u_h5u_width600n"
why  = "ptap ring at the core's ring width"

[[signed]]
name = "guard_ring_ntap_w8u_h4u_width1u"
why  = "ntap ring of middle size"

[[signed]]
name = "guard_ring_ptap_w1u_h1u_width300n"
why  = "least opening and width of a ptap ring"

[[signed]]
name = "guard_ring_ntap_w1100n_h1100n_width300n"
why  = "least opening and width of an ntap ring"

[[signed]]
name = "guard_ring_ntap_w2u_h2u_width500n"
why  = "small ntap ring"

[[signed]]
name = "guard_ring_ptap_w500u_h500u_width5u"
why  = "greatest opening and width"

[[signed]]
name = "guard_ring_ntap_w500u_h1100n_width5u"
why  = "greatest w at the least ntap h"

# rppd_array
[[signed]]
name = "rppd_array_w1u_l6600n_n44_parallel_d1"
why  = "sense resistor of the bias replica loop"

[[signed]]
name = "rppd_array_w1u_l6600n_n9_parallel_d1"
why  = "reference resistor of the replica loop, same unit as the sense resistor"

[[signed]]
name = "rppd_array_w500n_l500n_n1_parallel_d0"
why  = "least w, l, n and dummies"

[[signed]]
name = "rppd_array_w6500n_l50u_n64_series_d2"
why  = "greatest w, l, n and dummies, in series; the row fills the greatest ring opening"

# refused
[[refused]]
name      = "guard_ring_ntap_w1u_h1u_width300n"
parameter = "w"
why       = "NWell notch of 0.52 um inside the ring, under NW.b"

[[refused]]
name      = "guard_ring_ntap_w1500n_h1u_width300n"
parameter = "h"
why       = "NWell notch of 0.52 um across the opening's height, under NW.b"

[[refused]]
name      = "rf_nmos_w2u_l130n_nf8_bare"
parameter = "guard"
why       = "no substrate tie, so LU.b fails alone"

[[refused]]
name      = "rf_nmos_w3u_l1u_nf64_bare"
parameter = "guard"
why       = "no substrate tie, so LU.b fails alone"

[[refused]]
name      = "rppd_array_w495n_l4u_n8_parallel_d1"
parameter = "w"
why       = "narrower than Rppd.a"

[[refused]]
name      = "rppd_array_w6505n_l4u_n8_parallel_d1"
parameter = "w"
why       = "past the greatest width, which keeps 68 segments inside a 500 um ring"

[[refused]]
name      = "rppd_array_w1u_l495n_n8_parallel_d1"
parameter = "l"
why       = "shorter than Rppd.e"

[[refused]]
name      = "rppd_array_w1u_l50005n_n8_series_d1"
parameter = "l"
why       = "past the greatest length"

[[refused]]
name      = "rppd_array_w1u_l4u_n0_series_d1"
parameter = "n"
why       = "no segment"

[[refused]]
name      = "rppd_array_w1u_l4u_n65_parallel_d1"
parameter = "n"
why       = "past the greatest count"

[[refused]]
name      = "rppd_array_w1u_l4u_n8_parallel_d3"
parameter = "dummies"
why       = "past the greatest number of dummies at each end"
