.. ----------------------------------------------------------------------------
.. efficiency.rst    dual-mode drain efficiency against the reference paper
.. ----------------------------------------------------------------------------

================================
Dual-mode drain efficiency study
================================

---------
1 Model
---------

The dual-mode stage places a class-A device and an auxiliary device on one
drain, and both are driven by the same gate sinusoid. The reference paper (A
Dual-Mode Wideband +17.7-dBm 60-GHz Power Amplifier in 65-nm CMOS, section
II) gives a closed form for the drain efficiency of this pair and quotes
78 %. This study derives the same quantity in sympy
(diorite/study/efficiency.py), checks it with an ideal-source ngspice bench
(benches/study/efficiency.sp) and compares both with the reference. It is a
report and gates nothing in the design.

The derivation rests on the assumptions below.

* Both devices are ideal transconductors with no knee, and the drain swings
  by vdd about vdd at full drive.
* The class-A device is biased at half its peak current imax and sets full
  drive, at which its current spans exactly 0 to imax.
* The auxiliary device has alpha times the class-A transconductance and
  conducts while its gate is above a threshold, which gives it the conduction
  angle theta at full drive. Its peak is not limited.
* The load at f0 is vdd over the fundamental current at full drive, and the
  harmonics are shorted.
* In back-off the drive falls while the load and the auxiliary threshold are
  held.

Currents below are in units of imax. The drain efficiency at full swing is
the fundamental current over twice the DC current.

------------
2 Derivation
------------

The DC and fundamental drain currents at full drive, from ``currents()`` in
diorite/study/efficiency.py, are given in the table below.

===========  =============================================  =========================
Device       DC                                             Fundamental
===========  =============================================  =========================
class A      1/2                                            1/2
auxiliary    alpha (2 sin(theta/2) - theta cos(theta/2))    alpha (theta - sin theta)
             / (4 pi)                                       / (4 pi)
===========  =============================================  =========================

The drain efficiency of the pair is therefore

    eta = (2 pi + alpha (theta - sin theta)) / (4 pi + 2 alpha (2 sin(theta/2) - theta cos(theta/2)))

It is 1/2 for the class-A device alone (alpha = 0) and in the class-A limit
(theta = 2 pi) at any alpha, and it tends to pi/4 for a class-B device alone
(theta = pi, alpha growing without bound). The unit tests in
tests/test_efficiency_study.py hold all three values exactly in sympy.

------------------------------
3 The reference's closed form
------------------------------

Equation 5 of the reference reads

    eta = (pi (1 - cos(theta/2)) + alpha (theta - sin theta)) / (2 pi (1 - cos(theta/2)) + alpha (sin(theta/2) - theta cos(theta/2)))

It differs from the derivation in three ways.

1. Equation 5 is not the fundamental of equation 4 over twice the DC of
   equation 3. Twice equation 3 carries 2 alpha (sin(theta/2) - theta
   cos(theta/2)) in the denominator, and equation 5 carries only one alpha.
2. The DC term of equation 3 has sin(theta/2) where the DC of a cosine pulse
   of conduction angle theta has 2 sin(theta/2). As printed, equation 3 gives
   the auxiliary device a negative DC current for theta below 0.742 pi, and
   the denominator of equation 5 crosses zero there for large enough alpha.
   Equations 3 and 5 carry the same term, so it is taken as printed.
3. In equations 3 to 5 alpha scales the auxiliary peak current (each bracket
   is divided by 1 - cos(theta/2)), while the text defines alpha as gm2/gm1.
   At the same drive the auxiliary peak is alpha (1 - cos(theta/2)) / 2 of
   imax, so the reference's alpha is that peak ratio.

Points 1 and 2 both understate the auxiliary DC current, so equation 5
overstates the efficiency. Point 3 only rescales alpha. With 2 sin(theta/2)
in equation 3, the fundamental over twice the DC, and alpha read as the peak
ratio, equations 3 and 4 give exactly the derivation, which sympy confirms in
``test_derivation_is_the_corrected_reference_with_its_alpha``. The integrals
written out in equations 2 to 4 leave out the class-A quiescent current and
the auxiliary threshold, which their results contain, so the results were
compared and the integrals were not.

----------------------
4 Comparison by pair
----------------------

The bench runs two ideal current sources into a resistor, with an ideal tank
across it that passes the DC from vdd and shorts the harmonics. .four reads
the last of 40 periods at 1 GHz. Each pair runs twice: once at 100 ohm to
measure the fundamental current, and once at the load that gives a swing of
vdd. The bench's efficiency is the fundamental power in the load over the
supply's DC power. The unit test holds it within 1 % of the derivation at the
five pairs, and holds the swing within 1 % of vdd.

The five pairs are given in the table below, from ``make efficiency`` at
commit 70037f5. The last column is equation 5 with alpha converted to the
reference's peak ratio.

=======  ========  ========  ========  ==========  ========  ===================
alpha    theta     sympy     bench     difference  eq 5      eq 5, peak-ratio
                                                             alpha
=======  ========  ========  ========  ==========  ========  ===================
0        pi        0.50000   0.50000   -0.0004 %   0.5000    0.5000
0.5      2 pi      0.50000   0.50000   -0.0004 %   0.6000    0.6000
1        pi        0.56891   0.56891   +0.0003 %   0.8627    0.6947
3        1.5 pi    0.57061   0.57061   +0.0002 %   0.9850    0.9488
10       0.5 pi    0.64343   0.64348   +0.0068 %   -3.0185   1.4057
=======  ========  ========  ========  ==========  ========  ===================

The bench and the derivation agree within 0.007 %. The first pair is the
class-A device alone and the second the class-A limit, both 50 % by hand.
Equation 5 misses the class-A limit (60 % at alpha = 0.5), passes 100 % at
theta = pi once alpha exceeds 1.467, and is negative at the last pair, where
its denominator has changed sign.

------------------
5 The 78 % claim
------------------

The reference states that the dual-mode pair reaches 78 % and points to its
figure 2, which the text does not hold, so no single (alpha, theta) can be
read from it. The alpha at which each form reaches 78 % is given in the table
below for four conduction angles, from ``make efficiency`` at commit 70037f5.
The middle column uses the reference's peak-ratio alpha and the last column
the derivation's gm2/gm1.

========  ===========  ============================  ===========
theta     eq 5         eqs 3 and 4, corrected        derivation
========  ===========  ============================  ===========
0.5 pi    0.582        5.29                          36.1
0.75 pi   0.666        6.27                          20.3
pi        0.745        81.5                          163
1.25 pi   0.887        never                         never
========  ===========  ============================  ===========

The derivation reaches 78 % only with alpha of 20.3 or more (least at theta =
0.758 pi), and the corrected reference form with a peak ratio of 5.21 or more
(least at theta = 0.56 pi). In both the auxiliary device then carries most of
the fundamental current, and 78 % lies just under pi/4 (78.5 %), the
efficiency of a class-B device alone. Equation 5 reaches 78 % at theta = pi with alpha = 0.745, a
pair at which the derivation gives 55.5 %.

The main finding is that equation 5 as printed drops two factors of 2 from
the auxiliary DC term, so it reaches 78 % with alpha below 1 and passes
100 % soon after. Read correctly, the pair reaches 78 % only when the
auxiliary device is much larger than the class-A device, and at equal
transconductance it gives 56.9 % in class B.

-------------
6 Back-off
-------------

The figure below shows the drain efficiency against output back-off for alpha
= 0, 1 and 3, with the auxiliary device in class B (theta = pi, so its
conduction angle holds as the drive falls). The lines are the derivation and
the circles are bench runs at 1, 0.7, 0.5 and 0.3 of full drive with the
full-drive load held. The figure was made by ``make efficiency`` (``python3 -m
diorite.study.efficiency plot doc/efficiency.svg``) at commit 70037f5.

.. image:: efficiency.svg
   :alt: drain efficiency against output back-off for alpha = 0, 1 and 3

At full drive the three curves give 50.0, 56.9 and 63.9 %, as printed by the
same command. The auxiliary
device adds efficiency at every back-off, because in class B its DC current
falls with the drive, while the class-A device draws imax/2 throughout.
