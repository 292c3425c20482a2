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
