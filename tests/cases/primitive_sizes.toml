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

# pair_common_centroid
[[signed]]
name = "pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate"
why  = "input pair of the bias network's comparator"

[[signed]]
name = "pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined"
why  = "load pair of the bias network's comparator"

[[signed]]
name = "pair_common_centroid_nmos_w500n_l130n_units2_AB_BA_d0_joined"
why  = "least w, l, units and dummies, in two rows"

[[signed]]
name = "pair_common_centroid_nmos_w20u_l10u_units16_ABBA_d2_separate"
why  = "greatest w, l, units and dummies, the widest row"

[[signed]]
name = "pair_common_centroid_pmos_w2u_l500n_units6_ABBAAB_BAABBA_d1_joined"
why  = "odd count of each device in a row, pmos with joined sources"

[[signed]]
name = "pair_common_centroid_nmos_w3u_l250n_units8_ABBA_BAAB_d1_separate"
why  = "two rows repeated twice, with separate sources"

# pair_interdigitated
[[signed]]
name = "pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d1_joined"
why  = "differential pair of RF fingers with joined sources"

[[signed]]
name = "pair_interdigitated_pmos_w2u_l130n_nf8_ABAB_d1_separate"
why  = "pmos with separate sources"

[[signed]]
name = "pair_interdigitated_nmos_w500n_l130n_nf2_AB_d0_joined"
why  = "least w, l, nf and dummies"

[[signed]]
name = "pair_interdigitated_nmos_w20u_l10u_nf20_AB_d2_separate"
why  = "greatest w, l, nf and dummies, the widest row"

[[signed]]
name = "pair_interdigitated_nmos_w2u_l130n_nf6_AB_d1_separate"
why  = "odd count of groups a device"

[[signed]]
name = "pair_interdigitated_nmos_w3u_l1u_nf8_ABBA_d2_joined"
why  = "ABBA, neighbouring groups of one device sharing a source strip"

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

[[refused]]
name      = "pair_common_centroid_nmos_w490n_l1u_units2_ABBA_d1_joined"
parameter = "w"
why       = "below the least width"

[[refused]]
name      = "pair_common_centroid_nmos_w20010n_l1u_units2_ABBA_d1_joined"
parameter = "w"
why       = "above the greatest width"

[[refused]]
name      = "pair_common_centroid_nmos_w2u_l125n_units2_ABBA_d1_joined"
parameter = "l"
why       = "below the kit's least length"

[[refused]]
name      = "pair_common_centroid_nmos_w2u_l10005n_units2_ABBA_d1_joined"
parameter = "l"
why       = "above the greatest length"

[[refused]]
name      = "pair_common_centroid_nmos_w2u_l1u_units3_AB_BA_d1_joined"
parameter = "units"
why       = "an odd count has no common centroid"

[[refused]]
name      = "pair_common_centroid_nmos_w2u_l1u_units18_ABBA_d1_joined"
parameter = "units"
why       = "above the greatest count"

[[refused]]
name      = "pair_common_centroid_nmos_w2u_l1u_units2_AABB_d1_joined"
parameter = "pattern"
why       = "centroids of A and B 2 unit pitches apart"

[[refused]]
name      = "pair_common_centroid_nmos_w2u_l1u_units2_ABBA_d3_joined"
parameter = "dummies"
why       = "more than two dummies at each end"

[[refused]]
name      = "pair_interdigitated_nmos_w2u_l130n_nf7_AB_d1_joined"
parameter = "nf"
why       = "odd, and each device is built of two-finger groups"

[[refused]]
name      = "pair_interdigitated_nmos_w2u_l130n_nf22_AB_d1_joined"
parameter = "nf"
why       = "above the greatest count, whose widest row needs over 500 um"

[[refused]]
name      = "pair_interdigitated_nmos_w2u_l130n_nf6_ABBA_d1_joined"
parameter = "nf"
why       = "three groups a device, not a multiple of the pattern's two"

[[refused]]
name      = "pair_interdigitated_nmos_w2u_l130n_nf8_AAB_d1_joined"
parameter = "pattern"
why       = "two A and one B"

[[refused]]
name      = "pair_interdigitated_nmos_w2u_l130n_nf8_ABBA_d1_separate"
parameter = "pattern"
why       = "A three and B two runs of groups, so unequal source wiring"

[[refused]]
name      = "pair_interdigitated_nmos_w20010n_l130n_nf8_ABAB_d1_joined"
parameter = "w"
why       = "above the greatest width"

[[refused]]
name      = "pair_interdigitated_pmos_w2u_l10005n_nf8_ABAB_d1_separate"
parameter = "l"
why       = "above the greatest length"

[[refused]]
name      = "pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d3_joined"
parameter = "dummies"
why       = "more than two dummies at each end"
