* ------------------------------------------------------------------------------
* wiring_pair.spice    matched pair's capacitors, summed by hand
* ------------------------------------------------------------------------------
.subckt pair d_a d_b g_a g_b s_a s_b vss
C0 d_a__t1 vss 10f
C1 d_b vss__t2 11f
C2 d_a g_a 2f
C3 d_b g_b__t4 2f
C4 g_a vss 3f
C5 g_b vss 3f
C6 s_a vss 4f
C7 s_b vss 4f
C8 s_a s_b 1f
C9 d_a__t1 d_a__t2 5f
.ends pair
