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
name = "rf_nmos_w2u_l130n_nf16"
why  = "replica unit; the guarded form of a bare size, such as rf_nmos_w2u_l130n_nf8_bare"

[[signed]]
name = "rf_nmos_w500n_l130n_nf1"
why  = "least w, l and nf"

[[signed]]
name = "rf_nmos_w3u_l1u_nf64"
why  = "greatest w, l and nf; guarded form of rf_nmos_w3u_l1u_nf64_bare"

[[signed]]
name = "rf_nmos_w3u_l130n_nf64"
why  = "greatest rated current, so the widest buses"

# guard_ring
[[signed]]
name = "guard_ring_ptap_w10u_h5u_width600n"
why  = "ptap ring at the core's ring width"

[[signed]]
name = "guard_ring_ptap_w1u_h1u_width300n"
why  = "least opening and width of a ptap ring"

[[signed]]
name = "guard_ring_ntap_w1100n_h1100n_width300n"
why  = "least opening and width of an ntap ring"

[[signed]]
name = "guard_ring_ptap_w500u_h500u_width5u"
why  = "greatest opening and width"

[[signed]]
name = "guard_ring_ntap_w500u_h1100n_width5u"
why  = "greatest w at the least ntap h"

# rppd_array
[[signed]]
name = "rppd_array_w1u_l2600n_n38_parallel_d1"
why  = "sense resistor of the bias replica loop"

[[signed]]
name = "rppd_array_w1u_l2600n_n5_parallel_d1"
why  = "reference resistor of the replica loop, same unit as the sense resistor"

[[signed]]
name = "rppd_array_w500n_l500n_n1_parallel_d0"
why  = "least w, l, n and dummies"

[[signed]]
name = "rppd_array_w6500n_l50u_n64_series_d2"
why  = "greatest w, l, n and dummies, in series; the row fills the greatest ring opening"
# mirror
[[signed]]
name = "mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k"
why  = "reference mirror of the driver's bias network, and the bench's cell"

[[signed]]
name = "mirror_w4u_l2u_ratio1x4_d1_rdeg0"
why  = "1:4 mirror without degeneration, odd unit count"

[[signed]]
name = "mirror_w1u_l500n_ratio1x2_d1_rdeg500"
why  = "least w, l, unit count, device count and degeneration"

[[signed]]
name = "mirror_w10u_l5u_ratio16x8x8x8x8_d2_rdeg10k"
why  = "greatest w, l, count, devices, units, dummies and degeneration"

# cmim_array
[[signed]]
name = "cmim_array_w12250n_l12250n_nx2_ny2"
why  = "main coupling capacitor of the driver, 0.9 pF"

[[signed]]
name = "cmim_array_w1145n_l1145n_nx1_ny1"
why  = "least w, l, nx and ny; the least square unit over MIM.f"

[[signed]]
name = "cmim_array_w25u_l25u_nx8_ny8"
why  = "greatest w, l, nx and ny, 40000 um2 of MIM"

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

[[refused]]
name      = "cmim_array_w1140n_l2u_nx1_ny1"
parameter = "w"
why       = "a square unit of this width is under MIM.f"

[[refused]]
name      = "cmim_array_w25005n_l2u_nx1_ny1"
parameter = "w"
why       = "past the greatest width, which keeps four greatest arrays within MIM.gR"

[[refused]]
name      = "cmim_array_w2u_l1140n_nx1_ny1"
parameter = "l"
why       = "a square unit of this length is under MIM.f"

[[refused]]
name      = "cmim_array_w2u_l25005n_nx1_ny1"
parameter = "l"
why       = "past the greatest length"

[[refused]]
name      = "cmim_array_w2u_l2u_nx0_ny1"
parameter = "nx"
why       = "no unit in a row"

[[refused]]
name      = "cmim_array_w2u_l2u_nx9_ny1"
parameter = "nx"
why       = "past the greatest units per row"

[[refused]]
name      = "cmim_array_w2u_l2u_nx1_ny0"
parameter = "ny"
why       = "no row"

[[refused]]
name      = "cmim_array_w2u_l2u_nx1_ny9"
parameter = "ny"
why       = "past the greatest number of rows"

[[refused]]
name      = "mirror_w990n_l2u_ratio1x4_d1_rdeg0"
parameter = "w"
why       = "below the least unit width"

[[refused]]
name      = "mirror_w10010n_l2u_ratio1x4_d1_rdeg0"
parameter = "w"
why       = "above the greatest unit width"

[[refused]]
name      = "mirror_w4u_l495n_ratio1x4_d1_rdeg0"
parameter = "l"
why       = "below the least unit length"

[[refused]]
name      = "mirror_w4u_l5005n_ratio1x4_d1_rdeg0"
parameter = "l"
why       = "above the greatest unit length"

[[refused]]
name      = "mirror_w4u_l2u_ratio1x17_d1_rdeg0"
parameter = "ratio"
why       = "a device of 17 units"

[[refused]]
name      = "mirror_w4u_l2u_ratio2x2x2x2x2x2_d1_rdeg0"
parameter = "ratio"
why       = "six devices"

[[refused]]
name      = "mirror_w4u_l2u_ratio16x16x16x2_d1_rdeg0"
parameter = "ratio"
why       = "50 units in all"

[[refused]]
name      = "mirror_w4u_l2u_ratio1x3_d1_rdeg0"
parameter = "ratio"
why       = "two odd counts, so no row is symmetric"

[[refused]]
name      = "mirror_w4u_l2u_ratio1x4_d3_rdeg0"
parameter = "dummies"
why       = "more than two dummies at each end"

[[refused]]
name      = "mirror_w4u_l2u_ratio1x4_d1_rdeg499"
parameter = "rdeg"
why       = "below the least degeneration"

[[refused]]
name      = "mirror_w4u_l2u_ratio1x4_d1_rdeg10001"
parameter = "rdeg"
why       = "above the greatest degeneration"
