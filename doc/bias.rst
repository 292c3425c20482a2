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
40 rppd units (1 um by 2.6 um) in parallel and carries the replica's 2.84 mA,
one comparator branch and the second stage's current, so the replica's drain
sits at the pair's drain voltage when the replica carries its share (16/51
of the side current).
Channel-length modulation at L = 0.13 um is 21 %/V (gds/I from the device
data at tt), so this match removes the 10 % error that a diode-connected
replica would have.

A reference resistor of 5 units of the same rppd unit carries the mirror's
200 uA and two 100 uA comparator branches. A two-stage comparator compares
the two resistor drops and drives the main rail, which is the replica's gate
and feeds the main gates through the feed resistors. At balance the replica
current is

    I_replica = (I_reference + 2 I_branch) n_sense / n_reference - I_branch - I_second

which is set by the mirror's current ratios, the width ratio of two PMOS
devices and one resistor ratio. The absolute sheet resistance enters only
through the drop itself. With 40 and 5 units, 200 uA, 100 uA and 233 uA the
replica current is 2.867 mA, 1.06 % above its 2.837 mA target, because the
mirror's 200 uA output runs 0.8 to 1.5 % low (section 4). The second stage's
current is the fine trim, and its PMOS width (280 um) was chosen on the
schematic to centre tt, ss and ff.

The 200 uA branch is cascoded by an NMOS (160 um / 0.5 um) whose gate is the
main rail. Without it the mirror output's drain sat at the reference node,
0.5 V above the mirror diode, and the output ran 4 % high at tt and 6 % high
at ff. The cascode holds that drain 0.15 to 0.21 V below the diode's voltage,
still in saturation, and its output resistance keeps the branch at 193.9 to
197.8 uA over the corners and crossings. Because its gate is the rail, the
cascode also opens the branch whenever the rail is pulled down.

The first stage is a common-gate PMOS pair (120 um / 1 um, 100 uA each),
whose sources sit at the reference node and at the replica's drain, and
whose gate comes from a third, diode-connected device at the reference node.
The replica side drives an NMOS load diode (15 um / 6 um), and the reference
side drives the first stage's output node against a mirror device of the
same size. The second stage is a common-source NMOS (35 um / 6 um) from that
node to the main rail, loaded by a common-gate PMOS (280 um / 1 um) whose
source draws its 233 uA from the replica's drain through its own switch.
The NMOS has 2.33 times the load diode's width at the same length and
carries 2.33 times a branch current, so at balance the first stage's output
sits at the load diode's voltage. Both PMOS devices of the first stage and
both NMOS devices then see the same drain voltage at every corner and
temperature, and the systematic offset is 0.2 to 0.4 mV where the one-stage
comparator had 0.5 to 3.6 mV (section 4).

The first stage's output is the loop's dominant node. A 1.35 pF MIM
capacitor (six units of 12.25 um square) from the main rail, in series with
a 3.7 kohm rppd resistor (1 um by 14 um), splits the poles and places a zero
near the rail's pole. The rail's load is the replica's gate and the two main
gates behind their feed resistors, about 2 pF in all. The resistor was
doubled from the reviewed 1.9 kohm after the extracted driver rang just
outside its settling band at ff, 1.14 V and 85 C (design review, finding 34).
The second stage adds 0.47 to 0.52 mA of supply current.

``make bias-loop`` (``python3 -m diorite.study.bias_loop``) breaks the loop at
the replica's drain, between pa_core and pa_bias in a copy of the driver's
schematic, with a Tian probe, and runs an .ac of each mode at tt, ss, ff and
the four crossings. The return ratio at DC is negative, -74.5 to -84.4
(37.4 to 38.5 dB), because the reference branch's cascode, whose gate is the
rail, closes a second, positive loop that the probe leaves in place. With the
main loop broken, the comparator's gain lifts that loop above one (design
review, finding 35). Closed, the main loop's feedback is about 80 times the
cascode's, and the return ratio encircles -1 once anticlockwise, which the
pole of the broken loop in the right half-plane asks for. The margins are
given in the table below, at commit f2759de, for the present resistor and for
the reviewed one (the same study on a copy of pa_bias with the 1 um by 7 um
resistor). The low-power and high-power figures are the same within 0.1 MHz
and 0.1 degree, and the gain margin, at a phase crossing of 2.6 to 3.9 GHz,
is 16.8 to 20.5 dB at every corner.

===========  =====================  =====================
Corner       3.7 kohm               1.9 kohm
             UGF (MHz) / PM (deg)   UGF (MHz) / PM (deg)
===========  =====================  =====================
tt           33.1 / 77.5            27.2 / 75.2
ss           25.0 / 81.4            20.6 / 78.1
ff           43.3 / 73.9            35.6 / 72.4
slow_cold    41.1 / 74.1            32.2 / 76.8
fast_hot     26.2 / 78.9            22.9 / 74.4
slow_bcs     22.4 / 78.8            19.9 / 73.7
fast_wcs     47.6 / 71.4            37.9 / 76.8
===========  =====================  =====================


The loop cannot rest with the rail at vss. With the replica and the cascode
off, the reference resistor still carries the two 100 uA comparator branches
(29.7 mV), and the sense resistor one branch and the second stage's 233 uA
(6.2 mV), so the sense node sits about 24 mV above the reference node. The
replica side of the first stage then lifts the load diode, the first stage's
output falls, and the second stage's PMOS pulls the rail up.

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
XSgate, XSleft,   en_main inverted        open the four comparator sources
XSright,
XSsecond
XNfirst_off       en_main inverted        pulls the first stage's output to vss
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
three switches of the first stage are equal, so their drops cancel. XSsecond,
of the same size, carries the second stage's 233 uA, and its drop shifts only
the source of the second stage's PMOS.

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
Resistor ratio, 40 and 5 units         1.4 % per unit                    0.68 %
**Whole chain, root sum of squares**                                     **2.0 %**
=====================================  ================================  ========

The second stage adds little. Its PMOS sets 233 uA of the 2.87 mA that the
sense array carries, and its threshold mismatch against the gate diode
(280 um2 against 120 um2) is 0.24 mV, which moves that current by under
0.7 % even at the weak-inversion bound of gm/I, so by under 0.06 % of the
replica current. The NMOS of the second stage is referred to the input
through the first stage's gain and is left out.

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
commit 5f629fd, whose configuration holds the slow and cold crossing as a
fourth corner.

=============================  ========  ========  ========  ==========
Figure                         tt        ss        ff        slow_cold
=============================  ========  ========  ========  ==========
main pair, low power (mA)      9.064     8.919     9.220     8.906
main pair, high power (mA)     9.055     8.910     9.211     8.899
replica drain offset (mV)      +1.24     -4.10     +6.54     -3.45
auxiliary pair (mA)            0.197     0.181     0.206     0.161
=============================  ========  ========  ========  ==========

The replica drain offset is the replica's drain voltage less the pair's, in
low-power mode. With probe_devices=1 the same run also prints the main
device's own current, which the schematic allows. The net reading matched it
within 0.0004 % in low-power mode and within 0.073 % in high-power mode at
every corner. In the third .op the main pair is off, so the drains sit one
tank drop higher and the auxiliary pair draws a little more than its share
in high-power mode, which makes the net reading low.

``make bias-terms`` (``python3 -m diorite.study.bias_terms``) runs an .op of
the whole driver's schematic without mismatch at tt, ss, ff and the four
crossings of the corner crossings datasheet, and splits the main-pair error
into the terms of the loop. Each term is a change of the replica current in
percent of its target. counts is the design point of the unit counts and
ratios at the nominal 50 uA, input the bench's reference current against
50 uA, mirror the 200 uA branch against its ratio, branch the comparator's
branch currents against their shares, offset the comparator's offset over
the sense resistance, and main the pair against the replica scaled by the
finger ratio. The terms add up to the total within 0.005 points at every
corner. The low-power figures are given in the table below, for the
one-stage comparator (schematic of commit 022d467) and for the two-stage
comparator (commit 994390a). The high-power figures differ by 0.03 points
at most.

===========  ===============  ===============  ===============  ===============  ===============
Corner       Total (%)        Offset (%)       Mirror (%)       Branch (%)       Offset (mV)
             one / two        one / two        one / two        one / two        one / two
===========  ===============  ===============  ===============  ===============  ===============
tt           -0.10 / +0.24    -2.99 / -0.54    -1.09 / -1.14    +0.19 / +0.71    1.65 / 0.28
ss           -1.43 / -1.36    -2.66 / -0.74    -1.19 / -1.25    -0.99 / -0.23    1.61 / 0.42
ff           +0.69 / +1.97    -4.08 / -0.48    -0.98 / -1.01    +1.52 / +1.81    2.04 / 0.23
slow_cold    -5.23 / -1.50    -5.97 / -0.67    -1.46 / -1.49    -1.10 / -0.09    3.58 / 0.38
fast_hot     +2.74 / +0.81    -0.92 / -0.52    -0.77 / -0.84    +0.60 / +0.91    0.46 / 0.25
slow_bcs     -1.64 / -1.38    -3.00 / -0.85    -1.11 / -1.16    -0.80 / -0.08    1.51 / 0.41
fast_wcs     +1.06 / +1.85    -3.48 / -0.40    -1.05 / -1.10    +1.21 / +1.54    2.09 / 0.23
===========  ===============  ===============  ===============  ===============  ===============

The counts term is +3.64 % for the one-stage comparator and +1.06 % for the
two-stage one, the input term runs from -0.39 % (slow_cold) to +0.75 % (ff),
the same for both, and the ratio term is zero. The main term stays within
0.2 points. From tt to the slow and cold crossing the one-stage comparator's
total moved by -5.13 points, of which the offset gave -2.98, the branch
currents -1.29, the reference input -0.58 and the mirror -0.37. The offset
grew because the load diode sat 0.21 V below the rail there and the
replica-side PMOS lost its headroom, and the 100 uA branches ran low because
their mirror outputs' drains sat below the diode's voltage. The two-stage
comparator holds both of its sides at the same drain voltage, so its offset
is 0.23 to 0.42 mV at every corner. Its total moves by -1.74 points from tt
to slow_cold, of which the branch currents give -0.80 (the second stage's
233 uA among them), the reference input -0.57, the mirror -0.35 and the
offset -0.13. Those terms come from currents that the loop copies, not from
its error, and the spread between the corners (-1.50 to +1.97 %) is what the
trim of the second stage's width centres.

The spread over 40 mismatch samples at each corner is given in the table
below, for the extracted pa_driver with MOS and resistor mismatch. Each
figure is the signed error of the main-pair current from its 9.042 mA target,
pooled over both sides. The run is the iq-study of this section at commit
5f629fd, whose first 40 samples are the same draws as the sign-off's 40
(``signoff run signoff/pa_driver.toml`` gives the same worst samples). The
zero resistor, which was doubled after that commit, carries no DC current
and leaves these figures unchanged.

===========================================  =============  =============  =============  =============
Figure                                       tt             ss             ff             slow_cold
===========================================  =============  =============  =============  =============
mean error, low / high power                 +0.27/-0.21 %  -1.52/-1.95 %  +2.15/+1.63 %  -1.32/-1.76 %
sigma of the error                           1.48 %         1.31 %         1.66 %         1.51 %
worst sample, low / high power               +4.16/+3.68 %  -3.83/-4.25 %  +6.44/+5.93 %  -4.00/-4.42 %
replica drain offset, low power (mV)         -4.0..-1.4     -9.2..-6.8     +1.2..+4.0     -8.6..-5.9
===========================================  =============  =============  =============  =============

With the one-stage comparator (``signoff run signoff/pa_driver.toml`` at
commit 97b1059) the mean main current was 8.971, 8.837 and 9.040 mA at tt,
ss and ff, its sigma 1.68, 1.46 and 1.87 %, and the worst samples
4.04/4.50, 5.12/5.51 and 5.24/4.70 %. At the slow and cold crossing its mean
was -5.91/-6.32 % and its worst sample -9.29/-9.69 % (corner crossings
datasheet).

Forty samples give sigma to about 11 % of its value (one standard error).
The two-stage comparator's means are centred within 2.2 % at every corner,
because its offset no longer moves with the corner. The layout's sense
wiring lowers the replica's drain by about 4 mV against the schematic, which
is the difference between the replica drain offsets above and the nominal
table.

``make iq-study`` runs the iq bench alone on the extracted pa_driver with
200 fixed-seed samples at tt, ss, ff and the slow and cold crossing, and
``python3 -m diorite.study.iq_mismatch`` prints the mean, the standard
deviation and the worst sample of each corner and mode, against the 3 %
budget of section 3 for the mean and the standard deviation and 8 % for the
worst sample. The limit of the rows is 10 %. The figures are given in the
table below, at commit 5f629fd, beside those of the one-stage comparator
from the same command at commit d27fd32.

===========  =====  ===========================  ===========================
Corner       Mode   Two-stage comparator         One-stage comparator
                    mean / sigma / worst (%)     mean / sigma / worst (%)
===========  =====  ===========================  ===========================
tt           lp     +0.44 / 1.58 / +4.90         -0.58 / 1.57 / -4.55
tt           hp     -0.04 / 1.58 / +4.40         -1.05 / 1.57 / -4.99
ss           lp     -1.37 / 1.41 / -4.51         -2.05 / 1.36 / -5.47
ss           hp     -1.80 / 1.41 / -4.92         -2.48 / 1.36 / -5.88
ff           lp     +2.32 / 1.75 / +7.26         +0.16 / 1.75 / +5.24
ff           hp     +1.81 / 1.75 / +6.72         -0.34 / 1.74 / -4.76
slow_cold    lp     -1.17 / 1.62 / -4.77         -5.84 / 1.55 / -9.81
slow_cold    hp     -1.59 / 1.61 / -5.12         -6.25 / 1.54 / -10.20
===========  =====  ===========================  ===========================

Every mean and standard deviation of the two-stage comparator lies within
3 %, and every worst sample within 8 %. The least margin is at ff, where the
mean is +2.32 % and sample 184 gives +7.26 %. The one-stage comparator missed
the 10 % limit at the slow and cold crossing (sample 41, -10.20 %), and its
mean there was twice the budget.

The faults halved_sense (the sense array halved to 20 units) and
mirror_two_to_one (the mirror's reference output halved) are planted by
signoff in a copy. Each rebuilds pa_driver, which draws pa_bias inside it.
The entry halved_main_iq plants the halved main pair of the driver
datasheet, section 7, against iq_hp. The replica loop keeps the current
density, so the halved pair draws about half the target current. With the
two-stage comparator (``make pa_driver`` at commits f96b49f and 3516009,
with the same figures) the three gave iq errors of 53.1 to 59.4 %, 22.6 to
31.5 % and 47.9 to 54.0 % over all 120 samples at tt, ss and ff. With the one-stage comparator they gave 49.1 to
53.7 %, 22.4 to 28.3 % and 49.3 to 53.5 % (commits 97b1059 and 315a41e).

4.1 Common-centroid comparator
------------------------------

The comparator's input pair and its NMOS load are drawn as common-centroid
library cells (primitives datasheet, section 8), each with a dummy unit at
both ends of its row. The input pair holds 12 units of 10 um by 1 um for each
device in one row (ABBA repeated), and the load 2 units of 7.5 um by 6 um for
each device, so each load device is two fingers of 7.5 um where it was one of
15 um. The second stage's NMOS keeps 35 um by 6 um and is split into 4
fingers of 8.75 um in place of 2 of 17.5 um, because its gate is driven from
the load's node and its finger width sets how closely its current density
follows the load's. With 2 fingers the schematic's offset was 0.46 to
0.77 mV and the main-pair current 0.5 points lower at every corner (``make
bias-terms`` on a copy of the schematic), with 4 fingers the offset is that
of the hand-placed comparator. The offset and the total error of the terms
study (low power, no mismatch) are given in the table below, before the
change (commit 994390a) and after it (commit 62e8bd0).

===========  ==============  ==============  ==============  ==============
Corner       Offset (mV)     Offset (mV)     Total (%)       Total (%)
             before          after           before          after
===========  ==============  ==============  ==============  ==============
tt           0.28            0.27            +0.24           +0.22
ss           0.42            0.42            -1.36           -1.41
ff           0.23            0.21            +1.97           +1.95
slow_cold    0.38            0.37            -1.50           -1.55
fast_hot     0.25            0.23            +0.81           +0.80
slow_bcs     0.41            0.40            -1.38           -1.43
fast_wcs     0.23            0.22            +1.85           +1.84
===========  ==============  ==============  ==============  ==============

The spread over 40 mismatch samples of the extracted driver is given in the
table below, as the signed error of the main-pair current from 9.042 mA,
pooled over both sides. The figures before the change are those of the
iq-study at commit 5f629fd, whose first 40 samples are the sign-off's, and
the figures after it from the same study with 40 samples (``make iq-study
STUDY_SAMPLES=40``) at commit 62e8bd0, whose samples are again the
sign-off's. The kit's mismatch model draws each device's parameters
independently of its place, so a common centroid cannot show in these runs
against a gradient. What they measure is the systematic error that the
layout adds and the spread of the same draws.

=============================  ==============  ==============  ==============  ==============
Figure                         tt              ss              ff              slow_cold
=============================  ==============  ==============  ==============  ==============
mean, low / high, before       +0.27/-0.21 %   -1.52/-1.95 %   +2.15/+1.63 %   -1.32/-1.76 %
mean, low / high, after        +0.34/-0.15 %   -1.54/-1.97 %   +2.21/+1.69 %   -1.30/-1.74 %
sigma, before / after          1.48/1.57 %     1.31/1.41 %     1.66/1.73 %     1.51/1.60 %
worst, low / high, before      +4.16/+3.68 %   -3.83/-4.25 %   +6.44/+5.93 %   -4.00/-4.42 %
worst, low / high, after       +3.94/-3.86 %   -4.81/-5.22 %   +6.38/+5.85 %   -5.22/-5.63 %
=============================  ==============  ==============  ==============  ==============

The 40-sample means moved by under 0.1 point, but they do not show the
layout's own shift. Each of the pairs' 28 units now takes its own draw where
the hand-placed devices took one each, and these draws move every corner's
mean by about +0.4 points together. The sign-off's iq deck with nominal
models on the extracted netlists before and after the change shows the
layout lowering the current by 0.43 to 0.53 points at every corner and
crossing (design review, finding 36). The standard deviation rose by 0.07
to 0.10 points, within the standard error of 40 samples. The worst sample of
all is still at ff in low-power mode, +6.38 % (sample 12) against +6.44 %
(sample 25) before, and every mean, standard deviation and worst sample is
within the bounds of section 3. The 200-sample study was not run again on
this layout.

Two earlier draws of the change were run through ``signoff run
signoff/pa_driver.toml`` on the way (working copies, not committed), and
their worst samples are those of the sign-off's rows. The first kept the
second stage at 2 fingers and tied the load pair's sources to the bus at the
lower source track only, so B's current reached vss round the Metal2 links
at the cell's ends. Its worst samples were 6.96 and 7.39 % at ss and 7.43 and
7.86 % at the slow and cold crossing (low and high power, all sample 13), all
of them below target. The second added the Metal4 strap that ties both
source tracks at the pair's centre, which brought those to 6.00, 6.43, 6.25
and 6.69 %. The finger change of the second stage gave the figures above.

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
are given in the table below, from ``make pa_driver`` at commit 3516009 on
the extracted pa_driver, and from the one-stage comparator's run at commit
790814b. The schematic figures of the same commit are in the datasheet
generator's table (driver datasheet, section 8).

=======================================  ========  ========  ========  ==========  ============
Figure                                   tt        ss        ff        slow_cold   Limit
=======================================  ========  ========  ========  ==========  ============
settle_worst_ns                          31.6      46.6      26.5      35.4        at most 50
settle_worst_ns, one-stage               35.1      33.7      32.5
settle_worst_ns, pairs                   33.1      48.1      26.6      35.9
off_current_ua                           0.125     0.321     0.020     0.0003      at most 5
off_current_ua, one-stage                0.123     0.315     0.019
enable_overshoot_pct                     71.7      48.5      92.5      57.0
enable_overshoot_pct, pairs              78.6      52.3      101.6     60.9
kick_decay_ns                            4.99      4.17      5.39      4.70
kick_decay_ns, one-stage                 5.4       4.3       5.0
=======================================  ========  ========  ========  ==========  ============

The slowest node is the main gate after the sixth request, off to
high-power, at tt and ss, and the auxiliary gate after low-power to
high-power at ff and slow_cold. After an enable the second stage's PMOS
starts fully on while the first stage's output rises from vss, so the rail
overshoots and the main-pair current peaks at 1.5 to 1.9 times its operating
point before the loop pulls it back (design review, finding 32). The ring
that follows sets the settling time at ss, 3.4 ns inside the limit, and the
3.7 kohm zero resistor damps it (finding 34). With the comparator's
common-centroid pairs (section 4.1, rows marked pairs, from ``signoff run
signoff/pa_driver.toml`` at commit 62e8bd0) the margin at ss is 1.9 ns
(finding 37). With the one-stage comparator
the peak was 1.03 to 1.09 times the operating point.

The off current is the current from vdd, which feeds pa_bias and both drains
through the balun's primary, in an .op of off mode. The reference source has
a supply of its own and is not counted.

The kick is 1 mA into each drain for 1 ns in high-power mode with the
enables held. kick_decay_ns is the time from the kick until the drains'
common mode stays within 1 % of its peak deviation from the high-power .op.
It is printed and gates nothing.
