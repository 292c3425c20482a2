* ------------------------------------------------------------------------------
* driver.lib    bench-side networks around the driver core
* ------------------------------------------------------------------------------
* Values come from build/design/pa_driver.spice, which diorite/design.py writes
* from design/pa_driver.toml, and from the corner parameters f0, q_ind and
* k_balun. Nothing here is part of the signed-off block.

.include balun.lib

* ------------------------------------------------------------------------------
* Output network
* ------------------------------------------------------------------------------
* The balun's centre-tapped primary is the drain tank and feeds the drains
* from vdd through the tap's feed inductance, at the same Q, which carries
* the common mode of both drains. The 50 ohm load or port goes from load to
* ground, outside.

.subckt output_network out_p out_n vdd load
Lfeed   vdd   feed  {output_tap_inductance}
Rfeed   feed  tap   {6.283185307179586 * f0 * output_tap_inductance / q_ind}
Xbalun  out_p out_n tap load 0 balun l_ct={output_primary} l_se={output_secondary} k={k_balun}
+       k_ab={output_halves_coupling} q={q_ind} f0={f0}
Ctune   out_p out_n {output_tune}
Cload   load  0     {output_secondary_cap}
.ends output_network

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
* The same balun model turned round: its 50 ohm winding faces the source and
* its centre-tapped winding drives in_p and in_n, with the tap grounded
* through its own feed inductance.

.subckt input_network source in_p in_n
Lfeed   tap   feed  {input_tap_inductance}
Rfeed   feed  0     {6.283185307179586 * f0 * input_tap_inductance / q_ind}
Xbalun  in_p in_n tap source 0 balun l_ct={input_winding} l_se={input_source_winding} k={k_balun}
+       k_ab={input_halves_coupling} q={q_ind} f0={f0}
Ctune   in_p   in_n {input_tune}
Csource source 0    {input_source_cap}
.ends input_network

* ------------------------------------------------------------------------------
* Gate network stand-in
* ------------------------------------------------------------------------------
* Coupling capacitors, feed resistors from the rails, series gate resistors
* and cross-coupled neutralising capacitors. The neutralising capacitors land
* on the device gates, behind the series resistors; on the feed node they
* leave the common mode unstable. The top cell will draw these as cap_cmim
* and rppd devices, and until then they are ideal and bench-side.

.subckt gate_network in_p in_n gate_main_p gate_main_n gate_aux_p gate_aux_n out_p out_n rail_main rail_aux
Ccmp  in_p        node_mp    {gate_couple_main}
Ccmn  in_n        node_mn    {gate_couple_main}
Ccap  in_p        node_ap    {gate_couple_aux}
Ccan  in_n        node_an    {gate_couple_aux}
Rfmp  node_mp     rail_main  {gate_feed_main}
Rfmn  node_mn     rail_main  {gate_feed_main}
Rfap  node_ap     rail_aux   {gate_feed_aux}
Rfan  node_an     rail_aux   {gate_feed_aux}
Rsmp  node_mp     gate_main_p {gate_series_main}
Rsmn  node_mn     gate_main_n {gate_series_main}
Rsap  node_ap     gate_aux_p  {gate_series_aux}
Rsan  node_an     gate_aux_n  {gate_series_aux}
Cnmp  out_p       gate_main_n {gate_neutral_main}
Cnmn  out_n       gate_main_p {gate_neutral_main}
Cnap  out_p       gate_aux_n  {gate_neutral_aux}
Cnan  out_n       gate_aux_p  {gate_neutral_aux}
.ends gate_network

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------
* The main rail is the gate voltage at which the replica sinks its share of
* the quiescent current with its drain at the pair's quiescent drain voltage
* (vdd less that current through half the primary's loss). The loop is
* clamped to 0.2 to 1.1 V, which keeps the operating point off a spurious
* solution with the gates far below vss, and filtered by 1 kohm and 5 pF. The
* auxiliary rail sits aux_offset below the main rail, or at vss when
* enable_aux is 0.

.subckt bias_standin vdd rail_main rail_aux replica_gate replica_drain enable_aux=1
Ireplica vdd replica_drain {bias_replica_current}
Vtarget  target 0 {vdd - bias_main_current * 3.141592653589793 * f0 * output_primary / q_ind}
Bloop    drive  0 V = 0.65 + 0.45 * tanh(50 * (v(replica_drain) - v(target)))
Rloop    drive  rail_main 1k
Cloop    rail_main 0 5p
Vreplica rail_main replica_gate 0
Baux     rail_aux 0 V = {enable_aux} * (v(rail_main) - {bias_aux_offset})
.ends bias_standin

* ------------------------------------------------------------------------------
* Reference source
* ------------------------------------------------------------------------------
* The plan's reference: a PMOS mirror from its own supply, fed by a bench
* current, so the iref pin can never rise above that supply.
.subckt reference_source supply iref
Ireference reference_in 0 50u
XPin       reference_in reference_in supply supply sg13_lv_pmos w=128u l=4u ng=8
XPout      iref         reference_in supply supply sg13_lv_pmos w=128u l=4u ng=8
.ends reference_source
