.. ----------------------------------------------------------------------------
.. bias.rst    datasheet of the driver's bias network
.. ----------------------------------------------------------------------------

==============================
pa_bias bias network datasheet
==============================

--------
1 Design
--------

pa_bias sets the main pair's quiescent current through the 8-finger replica
that pa_core holds at the centre of the main array, and sets the auxiliary
rail from a small diode of RF unit fingers. The reference current (50 uA into
iref) enters a common-centroid NMOS mirror with rppd source degeneration,
whose three outputs carry 200, 50 and 50 uA.

The replica's drain is fed from vdd through a sense resistor that is a scaled
copy of the DC loss between vdd and each drain. The bench-side balun feeds
each side through half its primary, whose loss resistance is pi f0 L1 / Q
(4.07 ohm at L1 = 6.477 nH and Q = 12), and both sides through the centre
tap's feed (1 nH at the same Q, 1.26 ohm). Each drain therefore sits
9.042 mA x (4.07 + 2 x 1.26) ohm = 59.5 mV below vdd. The sense resistor is
44 rppd units (1 um by 6.6 um) in parallel and carries the replica's 1.418 mA
and one comparator branch, so the replica's drain sits at the pair's drain
voltage when the replica carries its share (8/51 of the side current).
Channel-length modulation at L = 0.13 um is 21 %/V (gds/I from the device
data at tt), so this match removes the 10 % error that a diode-connected
replica would have.

A reference resistor of 9 units of the same rppd unit carries the mirror's
200 uA and two 50 uA comparator branches. A common-gate PMOS comparator
compares the two resistor drops and drives the main rail, which is the
replica's gate and feeds the main gates through the feed resistors. At
balance the replica current is

    I_replica = (I_reference + 2 I_branch) n_sense / n_reference - I_branch
              = (200 + 100) uA x 44 / 9 - 50 uA = 1.417 mA

which is set by one current ratio of the mirror and one resistor ratio. The
absolute sheet resistance enters only through the drop itself.

The comparator's two PMOS devices (160 um / 4 um) take their gate from a
third, diode-connected one at the reference node, and its NMOS load
(16 um / 16 um, one diode and one output) is sized so that the load diode sits
near the main rail's voltage. Both PMOS devices then see nearly the same
source-drain voltage, and so do both NMOS devices, which keeps the systematic
offset under 1 mV (1.7 % of the current) at every corner. The comparator drives the rail from a high
impedance, which is the loop's one dominant pole. The rail's load is the
replica's gate and the two main gates behind their feed resistors (about 2 pF
in all), so the loop needs no further compensation.

The auxiliary rail is the gate-drain voltage of a diode of four RF unit
fingers (2 um / 0.13 um) fed with 25 uA from a PMOS mirror of the third
reference output. At tt it sits 0.30 V below the main rail, the offset that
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
XSreference       en_main inverted        opens the 200 uA reference branch
XSgate, XSleft,   en_main inverted        open the three comparator sources
XSright
XNmain_off        en_main inverted        pulls the main rail to vss
XSaux             en_aux inverted         opens the auxiliary mirror's supply
XNaux_off         en_aux inverted         pulls the auxiliary rail to vss
================  ======================  =====================================

With both enables low no branch has a path from vdd, so the current from vdd
is leakage only. The replica's gate is at vss with the main rail, so the
sense resistor carries no current either.

The comparator's source switches are 40 um wide, so their drop at 50 uA is a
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

The terms are given in the table below.

=====================================  ================================  ========
Term                                   Working                           Sigma
=====================================  ================================  ========
Replica (2.08 um2) against one main    threshold 2.91 mV x 5.78 /V       1.68 %
side (13.26 um2), threshold
Same, length of each instance          0.52 x 2 nm / 130 nm x sqrt 2     1.13 %
Same, mobility                         0.5 % / sqrt 2.08, and 13.26      0.37 %
Comparator PMOS pair (640 um2 each)    0.12 mV at the input              0.21 %
Comparator NMOS load (256 um2 each)    0.12 mV at the input              0.20 %
Comparator source switches             0.08 mV at the input              0.13 %
Reference mirror, 200 uA output        1.09 mV, halved by degeneration   0.37 %
Resistor ratio, 44 and 9 units         1.2 % per unit                    0.43 %
**Whole chain, root sum of squares**                                     **2.2 %**
=====================================  ================================  ========

The replica's own mismatch takes most of the budget, as the plan expects of
an 8-finger replica. The quiescent-current rows hold every one of 40 samples
at each corner to within 10 %, which this budget meets with a margin of more
than three standard deviations once the systematic error is small.

The budget is checked by the iq bench at 40 samples for each corner. The
200-sample run outside CI is not built yet and stands in signoff/pending.
