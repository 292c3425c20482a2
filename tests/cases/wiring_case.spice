* ------------------------------------------------------------------------------
* wiring_case.spice    extracted-style capacitors for the wiring sums
* ------------------------------------------------------------------------------
.subckt core out_p gate vss
X0 out_p__a gate__b vss__c vss__c sg13_lv_nmos w=2u l=0.13u
Cw0 out_p__a vss__c 10f
Cw1 vss__d out_p__e 2.5e-15
Cw2 out_p__a gate__b 1.5f
Cw3 gate__b vss__c 4f
Cw4 out_p__a out_p__e 7f
R0 out_p__a out_p__e 0.3
.ends core
