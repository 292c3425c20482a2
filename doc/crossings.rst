.. ----------------------------------------------------------------------------
.. crossings.rst    datasheet of the driver at the corner crossings
.. ----------------------------------------------------------------------------

====================================
PA driver corner crossings datasheet
====================================

----------
1 Design
----------

The locked corners tie the process to the supply, the temperature and the
passives (ss with 1.14 V, 85 C and wcs passives, ff with 1.26 V, -40 C and
bcs passives). The specification's ranges also allow the other pairings, and
four of them are run here, outside CI, beside tt. The crossings are listed in
the table below.

=================  =========  ========  ============  ==========
Crossing           Process    Supply    Temperature   Passives
=================  =========  ========  ============  ==========
slow_cold          ss         1.14 V    -40 C         wcs
fast_hot           ff         1.14 V    85 C          bcs
slow_bcs           ss         1.14 V    85 C          bcs
fast_wcs           ff         1.26 V    -40 C         wcs
=================  =========  ========  ============  ==========

``make crossings`` writes two sign-off configurations under build/crossings/
with ``python3 -m diorite.study.crossings``, one for pa_driver and one for the
primitives, and runs ``signoff run`` on each. Each configuration is the
project's own without its faults, with a copy of the locked limits in which
only the corners differ. Every row is used with its locked limit, and a row
that names its corners (the quiescent-current rows) is held at every corner
of the copy with its 40 samples. The driver runs its sparam, large, iq and
settle benches on the extracted pa_driver, and the primitives run the mirror
bench on the reference mirror of pa_bias. Four stretch rows record the
signed main-pair current of each side in each mode for every sample, from
which the mean error is taken. ``python3 -m diorite.study.crossings report``
prints the worst value of every row at every corner with its margin.

------------------------
2 Driver rows
------------------------

Every row of the driver is given in the table below with its worst value at
each corner, from ``make crossings`` at commit 3516009 (the two-stage
comparator of the bias network datasheet, section 1, with its 3.7 kohm zero
resistor). The margin to the limit is given in parentheses, and a negative
margin is a miss. The quiescent-current rows give the worst of 40 samples,
the others the nominal run. Every binding row holds at every crossing, and
the verdict of the run is SIGNOFF PASS.

==================  ================  ===============  ===============  ===============  ===============  ===============
Row                 Limit             tt               slow_cold        fast_hot         slow_bcs         fast_wcs
==================  ================  ===============  ===============  ===============  ===============  ===============
gain_lp (dB)        >= 10             12.11 (+2.11)    12.56 (+2.56)    11.41 (+1.41)    11.01 (+1.01)    12.99 (+2.99)
gain_hp (dB)        >= 10             12.35 (+2.35)    12.76 (+2.76)    11.66 (+1.66)    11.28 (+1.28)    13.19 (+3.19)
mu_lp               >= 1.001          1.0388           1.0381           1.0394           1.0388           1.0386
mu_hp               >= 1.001          1.0389           1.0382           1.0396           1.0389           1.0387
op1db_hp (dBm)      >= 5              7.71 (+2.71)     7.60 (+2.60)     6.91 (+1.91)     7.22 (+2.22)     8.29 (+3.29)
pae_hp (%)          >= 15             27.65 (+12.65)   28.89 (+13.89)   24.85 (+9.85)    26.38 (+11.38)   29.15 (+14.15)
iq_lp (%)           <= 10             4.16 (+5.84)     4.00 (+6.00)     4.27 (+5.73)     4.15 (+5.85)     6.47 (+3.53)
iq_hp (%)           <= 10             3.68 (+6.32)     4.42 (+5.58)     3.78 (+6.22)     4.58 (+5.42)     5.95 (+4.05)
settle (ns)         <= 50             31.56 (+18.44)   35.36 (+14.64)   33.02 (+16.98)   42.99 (+7.01)    41.14 (+8.86)
four_fft_pout       <= 0.05           0.0012           0.0012           0.0012           0.0012           0.0012
four_fft_pae        <= 0.25           0.0124           0.0128           0.0120           0.0121           0.0126
bw_3db (MHz)        >= 400            1050             1056             1046             1043             1057
vstress (V)         <= 2              2.20 (-0.20)     2.12 (-0.12)     2.06 (-0.06)     2.09 (-0.09)     2.32 (-0.32)
off_current (uA)    <= 5              0.125            0.000312         4.79             0.321            0.0197
==================  ================  ===============  ===============  ===============  ===============  ===============

bw_3db, vstress and off_current are stretch rows. vstress misses at every
corner, as it does at tt, ss and ff in CI (driver datasheet, section 8). The
mu rows keep the same margin everywhere, because their least value lies at
0.1 GHz, where the bench's winding model sets it. The least gain and OP1dB
come at the hot crossings, and the lowest PAE at ff, 1.14 V and 85 C.

The settle row comes closest to its limit at ss transistors, 1.14 V and
85 C. At slow_bcs it gives 42.99 ns here, and at ss, which differs only in
its wcs passives, 46.56 ns in CI. With the reviewed 1.9 kohm zero resistor
(commit 5f629fd) the same run gave 48.55 ns at fast_hot, where the main rail
rang 1.13 % below its final value after an off to on request, just outside
its 1 % band (design review, finding 34). The other rows of that run are
within 0.01 of those above.

------------------------
3 Quiescent current
------------------------

The mean, the standard deviation and the worst sample of the signed
main-pair error over the 40 samples of each corner are given in the table
below, from the same run (``python3 -m diorite.study.iq_mismatch`` on its
values.csv). Each figure pools both sides of the pair. The figures of the
one-stage comparator come from ``make crossings`` with the design of commit
d27fd32.

===========  =====  ================================  ================================
Corner       Mode   Two-stage comparator              One-stage comparator
                    mean / sigma / worst (sample)     mean / worst (sample)
===========  =====  ================================  ================================
tt           lp     +0.27 / 1.48 / +4.16 % (25)       -0.66 / -4.04 %
tt           hp     -0.21 / 1.48 / +3.68 % (25)       -1.13 / -4.50 %
slow_cold    lp     -1.32 / 1.51 / -4.00 % (4)        -5.91 / -9.29 %
slow_cold    hp     -1.76 / 1.51 / -4.42 % (4)        -6.32 / -9.69 % (27)
fast_hot     lp     +0.57 / 1.43 / +4.27 % (25)       +2.09 / +6.48 %
fast_hot     hp     +0.07 / 1.43 / +3.78 % (25)       +1.60 / +5.95 %
slow_bcs     lp     -1.73 / 1.34 / -4.15 % (34)       -2.48 / -5.41 %
slow_bcs     hp     -2.16 / 1.34 / -4.58 % (34)       -2.91 / -5.80 %
fast_wcs     lp     +2.20 / 1.63 / +6.47 % (25)       +0.62 / +5.65 %
fast_wcs     hp     +1.68 / 1.63 / +5.95 % (25)       +0.12 / +5.11 %
===========  =====  ================================  ================================

Every mean of the two-stage comparator lies within the 3 % of the bias
network datasheet, section 3, and every worst sample within 8 %. The
one-stage comparator's mean at the slow and cold crossing was twice that
budget, and its worst sample there lay 0.31 points inside the 10 % limit.
The bias network datasheet, section 4, splits that error into its terms and
gives the 200-sample study at tt, ss, ff and the slow and cold crossing, in
which the one-stage comparator missed the limit there.

------------------------------------
4 Settling, off current and kick
------------------------------------

The settle bench's figures are given in the table below, from the same run,
beside those of the one-stage comparator (commit d27fd32).
enable_overshoot_pct is the peak of the p side's drain current after a
request into low-power or high-power mode against its operating point, and
kick_decay_ns the decay of a 1 mA kick into both drains. Neither gates.

==================================  ========  ==========  =========  =========  =========
Figure                              tt        slow_cold   fast_hot   slow_bcs   fast_wcs
==================================  ========  ==========  =========  =========  =========
settle_worst_ns                     31.56     35.36       33.02      42.99      41.14
settle_worst_ns, one-stage          35.06     34.89       40.44      30.04      37.39
off_current_ua                      0.125     0.0003      4.79       0.321      0.020
off_current_ua, one-stage           0.123     0.0003      4.61       0.315      0.019
enable_overshoot_pct                71.7      57.0        82.0       50.7       93.7
enable_overshoot_pct, one-stage     4.6       3.7         9.0        2.6        7.6
kick_decay_ns                       4.99      4.70        4.85       4.77       4.56
==================================  ========  ==========  =========  =========  =========

The off current is leakage, and it is largest at ff, 85 C and 1.14 V, where
it stays 0.21 uA inside its stretch row of 5 uA. The two-stage comparator's
second stage adds about 0.18 uA of leakage there. Its rail overshoots after
every enable, because the second stage's PMOS starts fully on while the
first stage's output rises from vss (design review, finding 32), so the
drain current peaks at 1.5 to 1.9 times its operating point before the loop
pulls it back. The one-stage comparator's kick decay was 4.7 to 5.0 ns.

------------------------
5 Primitives
------------------------

The reference mirror of pa_bias (mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k)
gave a ratio error of 0.012 to 0.016 % at tt and the four crossings, against
1 %, and a 3-sigma mismatch of -1.70 % at tt over 40 samples, against the
2 % stretch row, in the same ``make crossings`` run. Its verdict is SIGNOFF
PASS.

------------------------
6 Held in CI
------------------------

The slow and cold crossing, where the one-stage comparator missed, is held
as a fourth corner of signoff/pa_driver.toml. Every row without a corner list
runs there in CI, and the rows iq_lp_slow_cold and iq_hp_slow_cold repeat the
quiescent-current rows there with 40 samples and the 10 % limit. The other
three crossings stay in this study, outside CI.
