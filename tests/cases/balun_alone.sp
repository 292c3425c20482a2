bench balun alone at its optimum
* ------------------------------------------------------------------------------
* balun_alone.sp    efficiency of the bench balun into its load
* ------------------------------------------------------------------------------
* The test supplies the include path, f0, q_ind, k_balun and the secondary's
* optimum from the sizing. The centre-tapped winding is driven differentially.

.include BALUN_LIB
Vp  drive_p 0 ac 0.5
Vn  drive_n 0 ac -0.5
Xb  drive_p drive_n 0 load 0 balun l_ct={primary} l_se={secondary} k={k_balun} k_ab={halves} q={q_ind} f0={f0}
Rl  load 0 50
Cl  load 0 {secondary_cap}

.csparam f0={f0}
.control
ac lin 1 $&f0 $&f0
let input = 0.5 * real(v(drive_p) * conj(-i(Vp)) + v(drive_n) * conj(-i(Vn)))
let output = 0.5 * mag(v(load)) ^ 2 / 50
let efficiency = output / input
echo "efficiency = $&efficiency"
.endc
.end
