* ------------------------------------------------------------------------------
* balun.lib    coupled-inductor balun with a centre-tapped winding
* ------------------------------------------------------------------------------
* Whole-winding values: l_ct is the centre-tapped winding end to end, l_se
* the single-ended winding, k the coupling between the two whole windings.
* Each winding has a series loss of 2 pi f0 L / q, and the centre-tapped
* winding's loss is split equally between its halves. The halves couple at
* k_ab, and each half couples to the other winding at k sqrt((1 + k_ab) / 2),
* so that the whole winding sees exactly k. Giving each half a loss of its own
* at q would raise the winding's Q to q (1 + k_ab).

.subckt balun ct_p ct_n ct se_p se_n l_ct=6.6n l_se=1.62n k=0.8 k_ab=0.5 q=12 f0=2.4e9
La    ct_p  half_a  {l_ct / (2 * (1 + k_ab))}
Ra    half_a ct     {3.141592653589793 * f0 * l_ct / q}
Lb    ct    half_b  {l_ct / (2 * (1 + k_ab))}
Rb    half_b ct_n   {3.141592653589793 * f0 * l_ct / q}
Ls    se_p  single  {l_se}
Rs    single se_n   {6.283185307179586 * f0 * l_se / q}
Kab   La Lb         {k_ab}
Kas   La Ls         {k * sqrt((1 + k_ab) / 2)}
Kbs   Lb Ls         {k * sqrt((1 + k_ab) / 2)}
.ends balun
