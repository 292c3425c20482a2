half-by-half balun with each half coupled at k
* ------------------------------------------------------------------------------
* balun_halves_at_k.sp    the model that finding 12 forbids
* ------------------------------------------------------------------------------
* Deliberate test case: each half of the centre-tapped winding couples to the
* secondary at k itself, and the halves couple at 0.2, under 2 k^2 - 1. The
* inductance matrix is then not positive definite, which ngspice only warns
* of. The whole-winding model in benches/lib/balun.lib stays positive
* definite at the same k_ab.

.param k=0.8 k_ab=0.2
Vp  drive_p 0 ac 0.5
Vn  drive_n 0 ac -0.5
La  drive_p half_a 1.6n
Ra  half_a  0      2
Lb  0       half_b 1.6n
Rb  half_b  drive_n 2
Ls  load    single 1.6n
Rs  single  0      2
Rl  load    0      50
Kab La Lb {k_ab}
Kas La Ls {k}
Kbs Lb Ls {k}

.control
ac lin 1 2.4e9 2.4e9
.endc
.end
