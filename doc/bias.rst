.. ----------------------------------------------------------------------------
.. bias.rst    datasheet of the driver's bias network
.. ----------------------------------------------------------------------------

==============================
pa_bias bias network datasheet
==============================

--------
1 Design
--------

pa_bias sets the main pair's quiescent current through the 16-finger replica
that pa_core holds at the centre of the main array, and sets the auxiliary
rail from a small diode of RF unit fingers. The reference current (50 uA into
iref) enters a common-centroid NMOS mirror with 4 kohm rppd source
degeneration on every unit (mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k), whose
three outputs carry 200, 100 and 50 uA. A 2 pF MOS capacitor holds the
mirror's gate line against kicks from the outputs' drains.

The replica's drain is fed from vdd through a sense resistor that is a scaled
copy of the DC loss between vdd and each drain. The bench-side balun feeds
each side through half its primary, whose loss resistance is pi f0 L1 / Q
(4.07 ohm at L1 = 6.477 nH and Q = 12), and both sides through the centre
tap's feed (1 nH at the same Q, 1.26 ohm). Each drain therefore sits
9.042 mA x (4.07 + 2 x 1.26) ohm = 59.5 mV below vdd. The sense resistor is
38 rppd units (1 um by 2.6 um) in parallel and carries the replica's 2.84 mA
and one comparator branch, so the replica's drain sits at the pair's drain
voltage when the replica carries its share (16/51 of the side current).
Channel-length modulation at L = 0.13 um is 21 %/V (gds/I from the device
data at tt), so this match removes the 10 % error that a diode-connected
replica would have.

A reference resistor of 5 units of the same rppd unit carries the mirror's
200 uA and two 100 uA comparator branches. A common-gate PMOS comparator
compares the two resistor drops and drives the main rail, which is the
replica's gate and feeds the main gates through the feed resistors. At
balance the replica current is

    I_replica = (I_reference + 2 I_branch) n_sense / n_reference - I_branch

which is set by one current ratio of the mirror and one resistor ratio. The
absolute sheet resistance enters only through the drop itself. The unit
counts were trimmed on the schematic at the three corners (37 units gave a
main-pair current 2.1 % low at tt and 38 units 0.6 % high), because the
mirror's 200 uA output and the comparator each leave about 1 % of
systematic error.

The 200 uA branch is cascoded by an NMOS (160 um / 0.5 um) whose gate is the
main rail. Without it the mirror output's drain sat at the reference node,
0.5 V above the mirror diode, and the output ran 4 % high at tt and 6 % high
at ff. The cascode holds that drain 0.15 to 0.21 V below the diode's voltage,
still in saturation, and its output resistance keeps the branch at 193.9 to
197.8 uA over the corners and crossings. Because its gate is the rail, the
cascode also opens the branch whenever the rail is pulled down.

The comparator's two PMOS devices (120 um / 1 um, 100 uA each) take their
gate from a third, diode-connected one at the reference node, and its NMOS
load (15 um / 6 um, one diode and one output) is sized so that the load diode
sits below the main rail by only 0.12 V at tt. The two PMOS devices, and the
two NMOS devices, then see similar drain voltages, and the comparator's
systematic offset is 1.2 to 1.7 mV at tt, ss and ff (2 to 3 % of the
current), most of which the resistor trim takes out. At the crossing of ss
with -40 C the load diode sits 0.21 V below the rail and the offset grows to
2.7 mV, which leaves the main-pair current 3.7 % low there (section 4). The comparator
drives the rail from a high impedance, which is the loop's one dominant
pole. The rail's load is the replica's gate and the two main gates behind
their feed resistors (about 2 pF in all), so the loop needs no further
compensation. The loop's unity-gain frequency is set by the right-hand
PMOS's gm against that load, scaled by the replica's gm times the sense
resistance (0.34, fixed by the 59.5 mV drop), which is why the comparator
runs at 100 uA a branch. The small NMOS load also recharges quickly after
off mode, which keeps the rail from overshooting on power-up. The PMOS
devices were first 240 um / 2 um. Their gate node, which the mirror holds
at vss in off mode, then took long enough to recover on power-up that the
rail overshot by 3 % and came back with a time constant near 20 ns. At
120 um / 1 um the schematic settled at ss in 36.6 ns instead of 45.6 ns.

The loop cannot rest with the rail at vss. With the replica and the cascode
off, the reference resistor still carries the two 100 uA comparator branches
and the sense resistor only one, so the sense node sits about 27 mV above
the reference node and the right-hand PMOS pulls the rail up.

The auxiliary rail is the gate-drain voltage of a diode of four RF unit
fingers (2 um / 0.13 um) fed with 25 uA from a PMOS mirror (32 um and
16 um, 1 um long) of the third reference output. At tt it sits 0.30 V below the main rail, the offset that
the sizing chose, and it tracks the device's threshold over the corners.

---------
2 Modes
---------

The enables switch the supply ends of every branch, and the mirror itself is
never switched. The reference current therefore always flows into the
mirror's diode, which serves as the dump diode of the plan, so iref stays at
its operating voltage in every mode and the mirror's gate line never has to
recharge. The switches are listed in the table below.

================  ======================  =====================================
Switch            Gate                    Action when the enable is low
================  ======================  =====================================
XSgate, XSleft,   en_main inverted        open the three comparator sources
XSright
XNmain_off        en_main inverted        pulls the main rail to vss
XNcascode         main rail               opens the 200 uA reference branch
XSaux             en_aux inverted         opens the auxiliary mirror's supply
XNaux_off         en_aux inverted         pulls the auxiliary rail to vss
================  ======================  =====================================

With both enables low no branch has a path from vdd, so the current from vdd
is leakage only. The replica's gate is at vss with the main rail, so the
sense resistor carries no current either.

The comparator's source switches are 80 um wide, so their drop at 100 uA is a
few mV and their mismatch adds under 0.1 mV at the comparator's input. The
three switches are equal, so their drops cancel.

-------------------
3 Mismatch budget
-------------------

The standard deviation of the main-pair current over the whole chain is
budgeted at 3 % or less. The terms below come from the kit's mismatch
parameters (SG13G2 ngspice models, the MOS and resistor mismatch libraries):
threshold 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over the root of the gate
area, mobility 0.5 % um and 0.33 % um, a length deviation of 2 nm for each
instance regardless of its size, and for rppd 1.5 % of sheet resistance
(taken here per um over the root of the area) with 10 nm of width and length.
The drain current at the main bias point changes by -0.52 % for each 1 % of
length, and gm/I is 5.78 /V (an ngspice .op of the 51-finger device at tt,
0.765 V gate, 1.163 V drain). Comparator terms are referred to its input and
divided by the 59.5 mV drop, so 1 mV at the input is 1.7 % of the current.

The terms at tt are given in the table below.

=====================================  ================================  ========
Term                                   Working                           Sigma
=====================================  ================================  ========
Replica (4.16 um2) against one main    threshold 2.19 mV x 5.78 /V       1.27 %
side (13.26 um2), threshold
Same, length of each instance          0.52 x 2 nm / 130 nm x sqrt 2     1.13 %
Same, mobility                         0.5 % / sqrt 4.16, and 13.26      0.28 %
Comparator PMOS pair (120 um2 each)    0.28 mV at the input              0.47 %
Comparator NMOS load (90 um2 each)     0.15 mV at the input              0.25 %
Comparator source switches             2 nm of length on a 3.5 mV drop   0.13 %
Reference mirror, 200 uA output        1.09 mV, halved by degeneration   0.37 %
Resistor ratio, 38 and 5 units         1.4 % per unit                    0.68 %
**Whole chain, root sum of squares**                                     **2.0 %**
=====================================  ================================  ========

The replica's own mismatch takes most of the budget. On the schematic its
length term does not shrink with the replica's size, because each device is
one instance there and the kit draws one length deviation for each instance,
so a replica of 16 fingers instead of 8 lowers the whole chain only from
2.2 % to 1.9 % at tt. The extracted netlist holds one instance for each
finger, so there the length term of a multi-finger device averages over its
fingers. Section 4 gives both spreads. At ff the gm/I of the cold device is
higher, and the runs in section 4 give a larger spread there than at tt.

--------------------
4 Measured figures
--------------------

The iq bench (benches/iq.sp) runs an .op of each mode on the whole driver,
pa_driver, with the bench-side baluns, fed by a PMOS mirror from vdd that
carries a bench current of 50 uA. Each side's current is read through a
zero-volt source in its drain feed. In high-power mode a third .op drives
en_main low and keeps en_aux high, which pulls the main rail to vss and keeps
the auxiliary rail, and the auxiliary pair's current read there is taken from
the high-power reading. The post script diorite/measure/iq.py reports the
larger of the two sides' distances from the target of 9.042 mA.

The figures without mismatch are given in the table below, from ``signoff sim
signoff/pa_driver.toml iq --schematic --samples 0 --at probe_devices=1`` at
commit 97b1059.

=============================  ========  ========  ========
Figure                         tt        ss        ff
=============================  ========  ========  ========
main pair, low power (mA)      9.033     8.913     9.104
replica drain offset (mV)      +2.43     -2.91     +7.62
auxiliary pair (mA)            0.197     0.181     0.206
=============================  ========  ========  ========

The replica drain offset is the replica's drain voltage less the pair's, in
low-power mode. With probe_devices=1 the same run also prints the main
device's own current, which the schematic allows. The net reading matched it
within 0.0003 % in low-power mode and within 0.072 % in high-power mode at
every corner. In the third .op the main pair is off, so the drains sit one
tank drop higher and the auxiliary pair draws a little more than its share
in high-power mode, which makes the net reading low.

The spread over 40 mismatch samples at each corner is given in the table
below. The extracted figures come from ``signoff run signoff/pa_driver.toml``
on the extracted pa_driver, the schematic ones from ``signoff sim
signoff/pa_driver.toml iq --schematic``, both at commit 97b1059. Both hold
MOS and resistor mismatch.

===========================================  ===========  ===========  ===========
Figure                                       tt           ss           ff
===========================================  ===========  ===========  ===========
mean main current, extracted (mA)            8.971        8.837        9.040
sigma of the main current, extracted         1.68 %       1.46 %       1.87 %
worst iq error, low / high power, extracted  4.04/4.50 %  5.12/5.51 %  5.24/4.70 %
replica drain offset, extracted (mV)         -3.0..+0.4   -8.2..-5.1   +2.2..+5.8
mean main current, schematic (mA)            9.027        8.904        9.101
sigma of the main current, schematic         1.80 %       1.37 %       2.34 %
worst iq error, low / high power, schematic  4.36/4.46 %  4.95/5.05 %  5.95/5.85 %
===========================================  ===========  ===========  ===========

Forty samples give sigma to about 11 % of its value (one standard error), and
the extracted and schematic spreads differ by less than twice that. The
schematic's sigma at ff lies above the 2.0 % budget of section 3. The
earlier bench, which held pa_bias and pa_core extracted apart with the gate
network stand-in, gave 1.30, 1.14 and 1.46 % at commit 790814b. The two
netlists list their devices in a different order, so the same seed gives
them different draws. The layout's sense wiring lowers the replica's drain
by about 4 mV against the schematic, and the extracted mean sits 0.6 to
0.8 % below the schematic's.

The faults halved_sense (the sense array halved to 19 units) and
mirror_two_to_one (the mirror's reference output halved) are planted by
signoff in a copy. Each rebuilds pa_driver, which draws pa_bias inside it.
At commit 97b1059 they gave iq errors of 49.1 to 53.7 % and 22.4 to 28.3 %
over all 120 samples, under the names halved_main_iq and mirror_two_to_one.
The entry halved_main_iq now plants the halved main pair of doc/driver.rst,
section 7, against iq_hp, as the plan's fault table asks. The replica loop
keeps the current density, so the halved pair draws about half the target
current. In the fresh-clone CI run of commit 315a41e it gave iq_hp errors of
49.3 to 53.5 % over all 120 samples, and the other two gave the figures
above again.

---------------------------------
5 Settling, off current and kick
---------------------------------

The settle bench (benches/settle.sp) runs the mode controller of
doc/mode_controller.rst in d_cosim at its slowest allowed clock (20 MHz) and
lets it drive en_main and en_aux of the whole driver, pa_driver. The
requests are off, low-power, high-power, low-power, off, high-power and off,
one every 300 ns. The reference source is the PMOS mirror from vdd, so the
mirror's gate line and the iref pin are in the figure. Before the sequence,
an .op of each mode with the enables held by the bench gives every node's
final value. The post script diorite/measure/settle.py times the main and
auxiliary rails and one main and one auxiliary gate (the probes gate_main_p
and gate_aux_p of the top cell, behind the series resistors) from the clock
edge that samples each request, with a band of 1 % of the node's on-value.
A node must stay in its band for 20 ns before the window ends. The figures
are given in the table below, from ``signoff run signoff/pa_driver.toml``
(extracted pa_driver) and ``signoff sim signoff/pa_driver.toml settle
--schematic``, both at commit 790814b.

=================================  ========  ========  ========  ============
Figure                             tt        ss        ff        Limit
=================================  ========  ========  ========  ============
settle_worst_ns, extracted         35.1      33.7      32.5      at most 50
settle_worst_ns, schematic         34.0      36.6      29.7      at most 50
off_current_ua, extracted          0.123     0.315     0.019     at most 5
kick_decay_ns, extracted           5.4       4.3       5.0
=================================  ========  ========  ========  ============

The slowest node is the main gate after the sixth request, off to
high-power, at tt and ff, and the auxiliary gate after low-power to
high-power at ss. Before the comparator's PMOS devices were shrunk and the
auxiliary rail decoupled, the bench on pa_bias and pa_core alone gave 40.8,
47.1 and 36.6 ns (commit f6a616c).

The off current is the current from vdd, which feeds pa_bias and both drains
through the balun's primary, in an .op of off mode. The reference source has
a supply of its own and is not counted.

The kick is 1 mA into each drain for 1 ns in high-power mode with the
enables held. kick_decay_ns is the time from the kick until the drains'
common mode stays within 1 % of its peak deviation from the high-power .op.
It is printed and gates nothing.
