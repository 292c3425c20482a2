.. ----------------------------------------------------------------------------
.. driver.rst    datasheet of the PA driver's RF design
.. ----------------------------------------------------------------------------

==============================
PA driver RF design datasheet
==============================

----------
1 Design
----------

The driver is a differential common-source stage for 2.4 GHz. A class-A main
pair and an auxiliary pair a third of its width share the drains, and each
pair is driven from the input through its own coupling capacitors. The main
gates sit on a rail set by a replica of the main unit, and the auxiliary gates
on a rail 0.3 V lower, near threshold, so the auxiliary pair conducts only
near the peaks of a large drive and adds current where the main pair
compresses. In low-power mode the auxiliary rail is at vss and the pair is
off.

The drains are fed from vdd through the centre tap of the output balun's
primary, which is also the drain tank. The balun and the input balun are
bench-side lumped models with the winding quality q_ind and coupling k_balun
of the specification's corners, so every power figure is taken at the 50 ohm
load. Two cross-coupled capacitors per pair neutralise four fifths of the
gate-drain capacitance. The gate feed resistors load the gates, which sets the
gain, and series resistors between each gate node and its device gate damp
the common mode, so the stage is stable from 0.1 to 10 GHz with the
bench-side baluns of section 3, and with the tap feeds and halves' coupling
varied in section 5. At its bare pins the common mode is only conditionally
stable (its mu is below 1). An input or output network other than these must
therefore be checked for common-mode stability.

The whole driver is drawn as one cell, pa_driver, which holds the core
(pa_core: both pairs and the replica in one ring), the bias network
(pa_bias, doc/bias.rst) and the coupling, feed, series and neutralising
elements (doc/primitives.rst, section 12). Every bench drives pa_driver, and
signoff measures every row on its extracted netlist.

-----------
2 Sizing
-----------

``python3 -m diorite.sizing`` writes design/pa_driver.toml from the locked
limits and from design/device.toml, which ``python3 -m diorite.characterise``
measures with benches/device.sp at every corner. ``make sizing`` runs both.
The unit tests hold both committed files equal to a fresh run.

The load line is set at the 50 ohm port. At k = 0.8 and Q = 12 the balun
passes at most 0.8122 of the power, with 1.619 nH and 1.649 pF across the
load on its secondary whatever the primary. The loaded primary then looks
like 1.647 L1 in parallel with 2.048 omega L1, so L1 alone sets the
differential load. The sizing takes the largest load, on a 10 ohm step, whose
saturated power at the load at ss clears the output P1dB limit by 1.5 dB. The
swing per side is vdd less the drop of the quiescent current in half the
primary's loss resistance and less the knee, and the quiescent current is 1.2
times the class-A peak current of that swing. The knee is the drain voltage
at which twice the main density falls to 0.8 of its value at vdd.

The main width follows from the quiescent current at 0.09 mA/um, and the
auxiliary width is a third of it, from the 3:1 ratio of the reference paper
(A Dual-Mode Wideband +17.7-dBm 60-GHz Power Amplifier in 65-nm CMOS,
section III-A). The feed resistance is the largest, on a 50 ohm step, for
which an input tuning capacitor still fits, and the series gate resistance
comes from the stability study in section 5. Both are scaled by width for the
auxiliary pair. The coupling capacitors put at most a fifth of the feed
resistance in series at f0. The tuning capacitors take the device, wiring and
neutralising capacitance away from what each tank needs. The output tuning
also takes away the admittance that the unneutralised fifth of Cgd makes
through gm, without which the drains of an earlier 42 + 14 finger design
stood at -4.5 degrees in tests/test_bench_models.py.

The sized values of the committed design are listed in the table below.

=========================  =================  =====================================
Value                      Sized              Reason
=========================  =================  =====================================
differential load          200 ohm            6.64 dBm saturated at ss
primary L1                 6.477 nH           load line
quiescent current          9.04 mA a side     1.2 x the class-A peak of 0.754 V
main pair                  51 x 2 um          0.09 mA/um
auxiliary pair             17 x 2 um          a third of the main width
replica                    16 x 2 um 2.84 mA  the main pair's density
feed resistors             400, 1200 ohm      largest with an input tuning
series gate resistors      100, 300 ohm       stability study
coupling capacitors        0.9, 0.3 pF        reactance a fifth of the feed
neutralising capacitors    31.9, 9.9 fF       0.8 of the pair's Cgd at tt
output tuning              255 fF             tank less drains and wiring
input winding              22.1 nH            683 ohm differential at the gates
input tuning               3 fF               tank less the gate side
feed time constant         0.41 ns at tt      bound 9 ns
=========================  =================  =====================================

The device data that the sizing uses are per um of gate width, on a probe of
40 fingers of 2 um at 0.09 mA/um with the drain at vdd less 0.04 V, and are
listed in the table below.

===========  ========  ========  ========  =================================
Figure       tt        ss        ff        Unit
===========  ========  ========  ========  =================================
vgs_main     0.765     0.814     0.728     V
knee_v       0.387     0.350     0.411     V
gm_main      0.520     0.454     0.574     mS/um
gds_main     19.3      18.7      18.4      uS/um
cgg_main     1.271     1.248     1.317     fF/um
cgd_main     0.390     0.383     0.398     fF/um
cdd_main     0.575     0.582     0.569     fF/um, gate held
current_aux  0.0056    0.0078    0.0038    mA/um at 0.3 V below the main rail
===========  ========  ========  ========  =================================

The drain wiring of 105.1 fF a side (97.3 fF of it to vss) was summed by
``python3 -m diorite.wiring`` from build/extracted/pa_core.spice, which
``signoff extract`` writes, for the 51 + 17 finger core.

--------------------
3 Bench-side models
--------------------

The models in benches/lib/ are listed in the table below. Each winding has a
series loss of 2 pi f0 L / q_ind. The centre-tapped winding is defined end to
end, its loss is split equally between its halves, and each half couples to
the other winding at k_balun sqrt((1 + k_ab) / 2), so the whole winding sees
exactly k_balun. A model that gave each half its own loss at q_ind would raise
the winding's Q to q_ind (1 + k_ab). The halves couple at k_ab = 0.3, the low
end of a physical range of about 0.3 to 0.9. The differential mode does not
depend on k_ab, but the common mode of the drains sees the halves' leakage
inductance, which is largest there. Each centre tap is fed through 1 nH at
the same Q, which stands for the supply or ground connection of the tap and
also carries the common mode of both drains.

================  ============================================================
Model             Contents
================  ============================================================
balun             coupled windings with a centre tap, whole-winding values
output_network    balun primary fed from vdd through 1 nH, tuning, 1.649 pF load
input_network     the same balun from the 50 ohm source, tap grounded by 1 nH
reference_source  PMOS mirror from vdd that feeds iref
gate_network      coupling, feed, series and neutralising elements (ideal)
bias_standin      replica loop for the main rail, auxiliary rail offset
================  ============================================================

The benches sparam, large, iq and settle drive pa_driver and nothing of the
block outside it. gate_network and bias_standin serve only the stability
study of section 5, which varies the gate network by hand on pa_core. In
gate_network the neutralising capacitors land on the device gates, behind the
series resistors.

The bias stand-in forces the replica's share of the quiescent current into it
with its drain held at the pair's quiescent drain voltage, through a loop
clamped to 0.2 to 1.1 V and filtered by 1 kohm and 5 pF. The clamp keeps the
operating point off a solution with the gates far below vss.

tests/test_bench_models.py checks the models in ``make test``:

- The balun alone passes 0.812 +/- 0.005 at its optimum for k_ab of 0.3, 0.5
  and 0.9.
- The output network puts 200 ohm +/- 1 % on the drains.
- The drains of the sized driver at tt, with the wiring above, see an
  impedance within 5 degrees of real.
- A balun whose halves each couple at k_balun with k_ab = 0.2 has an
  inductance matrix that is not positive definite, and fails the benches' log
  check. The whole-winding model at the same k_ab passes it.

-----------
4 Benches
-----------

benches/sparam.sp measures the two-port through the baluns and the four-port
at in_p, in_n, out_p and out_n with both baluns in place, in both modes, from
0.1 to 10 GHz on 100 points a decade and from 1.4 to 3.4 GHz in 10 MHz steps.
diorite/measure/sparam.py gives the transducer gain at f0, the 3 dB
bandwidth round the gain peak and mu_min, the lower of the two-port's
Edwards-Sinsky mu and the common-mode mu of the four-port after scikit-rf's
se2gmm.

benches/large.sp sweeps the available source power in high-power mode. Each
point runs ten periods at a step of a 128th of a period and keeps the last
two. ngspice's fourier reads the last period, and diorite/measure/large.py
reads the same period again with numpy's FFT. Output P1dB is taken where the
gain falls 1 dB below that of the lowest point, after its peak. Peak PAE,
saturated power and device stress are taken over the sweep from 20 dB below
input compression to 3 dB past it, closed by a point interpolated at its end.
The figure psat_hp_dbm is therefore the output power 3 dB past input
compression, not at saturation. The output power and the drain voltage both
keep rising with more drive.
A sweep that does not span that range, a gain curve with no plateau or no
compression, and a missing or garbled file give no figure.

Before the sweep, the lowest point runs for 30 periods with a common-mode kick
of 4 mA into both drains at 0.2 ns. The gates lie inside pa_driver, where
the extracted netlist can't be reached, so the kick no longer enters them. The change
of the drains' common mode from one period to the next is taken over the 14th
and the 30th period, and the bench gives no figure unless the late change is
under 20 uV or under half the early one. Both post scripts also refuse a run
whose ngspice log reports an inductive system that is not positive
definite.

Device stress is read from the probes labelled in pa_driver's top cell: the
p side's main and auxiliary gates, the main rail and the replica's drain. The
n side's gates are taken as the p side's half a period earlier, because the
halves are mirror images driven in antiphase.

Every bench is solved with ngspice's KLU solver (``options = "klu"`` in
signoff/pa_driver.toml), which gave the same iq values to the last printed
digit as Sparse 1.3 on the extracted driver (ss, sample 1). It cut that run,
three .op each after a reset, from 6.4 s to 3.0 s of one core. The iq bench
now switches modes with alter instead of reset, which brings it to 1.8 s.
With KLU, ngspice warns of a singular matrix on the first iteration of some
operating points and then completes them by gmin stepping, as Sparse 1.3
did without the warning. The rppd model's warnings that a terminal lies
above its vmax appear in the settle bench's log with either solver.

-------------------
5 Stability study
-------------------

The first benches, with 50 ohm series gate resistors, the halves coupled at
0.5 and the taps tied straight to vdd and ground, passed the mu rows before
layout. A review of that design (doc/design_review.rst, section 5) showed the
common mode unstable with a few tenths of a nH in the tap feed or with the
halves coupled at 0.3, so the series resistors were doubled and the benches
were given the 1 nH feeds and k_ab = 0.3. The low-power gain at ss then stood
at 11.0 dB after extraction, with 300 ohm feeds and 42 main fingers at
0.11 mA/um. The feed resistance was raised to 400 ohm and the main density
lowered to 0.09 mA/um, which gave 12.1 dB. ``make stability`` runs the sparam
bench on the schematic for the design and for changed assumptions. Its output
at commit 19870aa is listed in the table below, as the least value over both
modes and the three corners, with its corner.

====================================  ===========  ====================  ==========
Variant                               Two-port mu  Common-mode mu        Gain at ss
====================================  ===========  ====================  ==========
as designed                           1.0458 (ss)  1.3004 (ss, 0.1 GHz)  13.67 dB
no neutralisation                     1.0457 (ff)  1.2025 (ff, 3.2 GHz)  12.91 dB
neutralisation x 1.25                 1.0427 (ss)  1.3005 (ss, 0.1 GHz)  13.76 dB
2 nH in each tap                      1.0458 (ss)  1.1682 (ff, 2.7 GHz)  13.62 dB
halves at 0.9                         1.0458 (ss)  1.2992 (ss, 0.1 GHz)  13.67 dB
series 50 and 150 ohm, halves at 0.5  1.0444 (ss)  0.8333 (ff, 4.2 GHz)  14.35 dB
====================================  ===========  ====================  ==========

The least two-port mu lies at 10 GHz in every variant, where the output
balun's S22 sets it. The last variant puts back the series resistors and
half coupling of the design that was reviewed. It would oscillate: on the
large bench at ff its common-mode kick grew from 1.27 V to 1.77 V of change a
period, and the bench gave no figure.

------------------
6 Measured figures
------------------

The figures were measured at tt, ss, ff and the slow and cold crossing
after RC extraction of the whole driver, pa_driver, by ``make pa_driver`` at
commit 3516009. The pre-layout figures come from ``python3 -m
diorite.datasheet signoff/pa_driver.toml`` at commit f2759de, which runs
``signoff sim signoff/pa_driver.toml BENCH --schematic`` on the same design,
and section 8 gives them for every row. Both include the 16-finger replica's
2.84 mA and the bias network's own current in the supply current. The worst
corner of every row was ss, but for the FFT comparisons and the stretch rows.
The figures at the worst corner are listed in the table below.

==============  ==============  =============  ================  =============
Row             Limit           Pre-layout     Extracted         Margin
==============  ==============  =============  ================  =============
gain_lp         >= 10 dB        13.37 (ss)     11.41 (ss)        1.41 dB
gain_hp         >= 10 dB        13.80 (ss)     11.67 (ss)        1.67 dB
mu_lp           > 1.001         1.0446 (ss)    1.0378 (ss)       0.037
mu_hp           > 1.001         1.0449 (ss)    1.0379 (ss)       0.037
op1db_hp        >= 5 dBm        7.02 (ss)      7.13 (ss)         2.13 dB
pae_hp          >= 15 %         26.2 (ss)      26.3 (ss)         11.3 points
four_fft_pout   <= 0.05 dB      0.0012 (ff)    0.0012 (ff)       0.049 dB
four_fft_pae    <= 0.25 points  0.013 (sc)     0.013 (sc)        0.24 points
bw_3db          >= 400 MHz      1171 (ff)      1016 (ff)         stretch, met
vstress         <= 2.0 V        2.40 (ff)      2.34 (ff)         stretch, missed
==============  ==============  =============  ================  =============

The extracted figures at every corner are listed in the table below.

==========================  =========  =========  =========  ==========
Figure                      tt         ss         ff         slow_cold
==========================  =========  =========  =========  ==========
gain_lp_db                  12.11      11.41      12.55      12.56
gain_hp_db                  12.35      11.67      12.75      12.76
mu_min_lp                   1.0388     1.0378     1.0395     1.0381
mu_min_hp                   1.0389     1.0379     1.0397     1.0382
op1db_hp_dbm                7.71       7.13       8.36       7.60
pae_peak_hp_pct             27.6       26.3       29.2       28.9
psat_hp_dbm                 9.43       8.87       10.02      9.22
pout_four_fft_delta_db      0.00124    0.00124    0.00124    0.00124
pae_four_fft_delta_pct      0.0124     0.0122     0.0125     0.0128
bw_3db_hp_mhz               1050       1069       1016       1056
vstress_lv_v                2.20       2.08       2.34       2.12
==========================  =========  =========  =========  ==========

With the one-stage comparator (commit 97b1059) the same run gave gain_lp of
12.09, 11.39 and 12.49 dB, OP1dB of 7.68, 7.11 and 8.31 dBm and peak PAE of
27.9, 26.6 and 29.5 % at tt, ss and ff. The two-stage comparator's own
current costs 0.3 points of PAE, and the main-pair current sits a little
higher at ff, which adds 0.06 dB of gain there.

The whole driver has 0.7 to 1.0 dB less gain than the earlier benches, which
drove the extracted pa_core through the ideal gate network and bias
stand-in (13.03, 12.13 and 13.67 dB in low-power mode at commit 790814b).
The drawn coupling capacitors add their bottom plates' capacitance to the
input, and the drawn gate wiring loads the gates. The mu rows are set by the
output balun at 10 GHz. The common-mode mu at the pins was at least 1.294 at
every corner, least at 0.1 GHz, and the kick on the large bench died away
from 106 to 447 uV a period to under 0.4 uV. The small-signal gain of the
large bench's lowest point agreed with the sparam gain at f0 within 0.005 dB
at every corner at commit 97b1059 (12.323, 11.658 and 12.701 dB against 12.328, 11.662 and
12.706 dB), which checks the transducer gain by a second simulation.

The peak drain voltage exceeds the 2.0 V stretch limit, the lv NMOS's least
drain breakdown in the SG13G2 Process Specification, section 2, at every
corner over the sweep of section 4, by up to 0.34 V at ff, and by more at
stronger drive. With the taps tied straight to vdd and ground it was 2.36 V at
ff before layout, against 2.40 V with the 1 nH feeds. The rating is stated
here, and the choice of a cascode is left open, as the plan says.

-----------------
7 Halved fingers
-----------------

The fault halved_main_fingers draws and netlists the main pair with 25 of its
51 fingers, while the replica current, the rails and the output network keep
their sized values. Each halved unit sits at the inner end of the span of a
51-finger unit, and pa_core keeps its sized drain and vss buses, so the top
cell is wired exactly as before. The top cell can't be drawn round a narrower
pa_core, because its vss pads between the gate lines would then hold 8
TopVia1 each where 20 are needed. The halved pair carries about half the
quiescent current. The results are listed in the table below.

========  =================  ================  ==================  ================
Corner    OP1dB pre-layout   OP1dB extracted   Gain hp pre-layout  Gain hp extracted
========  =================  ================  ==================  ================
tt        4.19 dBm           4.31 dBm          10.14 dB            9.88 dB
ss        3.87 dBm           3.93 dBm          9.19 dB             8.96 dB
ff        no figure          4.84 dBm          10.78 dB            10.47 dB
========  =================  ================  ==================  ================

The extracted figures come from the fault runs of ``signoff run
signoff/pa_driver.toml`` at commit 97b1059, and the pre-layout ones from
``signoff sim signoff/pa_driver.toml BENCH --schematic`` on a copy with the
patch applied. The output P1dB row fails at every corner, so the fault is
caught, and the entry halved_main_gain fails gain_hp at tt and ss on the same
patch. The entry halved_main_iq runs the patch against iq_hp, where the
halved pair draws about half the target current (doc/bias.rst, section 4). Before layout at ff the large bench gives no figure, because the
common-mode kick grows. The neutralising capacitors are sized for 51 fingers
and over-neutralise a halved pair. Before layout the sparam bench gives a
least mu of 0.983, 0.985 and 0.928 at tt, ss and ff. The extracted wiring
damps the common mode enough for the large bench to finish at ff.

Before the tap feed was modelled, the halved pair kept an OP1dB of 6.98 dBm
at ss on the schematic (42 main fingers halved to 21, 50 ohm series
resistors, k_ab = 0.5), because the auxiliary pair carried the current at
compression, as finding 1 of the design review expected. With the 1 nH feed
the drains' common mode swings at 2 f0 with the auxiliary pair's
even-harmonic current, which takes headroom. With the tap tied straight to
vdd the halved driver reached 6.00 dBm at ss before layout, and the fault
would not be caught. The catch therefore rests on the tap feed that the
benches model.

---------------------
8 Pre-layout figures
---------------------

Every row of the specification must hold before layout as well as after
extraction. ``make datasheet`` runs ``python3 -m diorite.datasheet
signoff/pa_driver.toml``, and ``make test`` runs it after the sign-off. For
each bench that a row names, the generator runs ``signoff sim
signoff/pa_driver.toml BENCH --schematic`` at every corner with the rows' own
samples, one bench after another, and reads the values.csv that the run
leaves. The worst value of a row over corners and samples is held to the
row's limit. It is the least value for a min row, the greatest for a max row,
and the one nearer its limit for a row with both. A row with a statistic is
read from the statistic values that signoff writes, and a statistic that
signoff does not define is refused. The extracted figures are read from
build/signoff/pa_driver/spec/values.csv of the last sign-off and are shown
beside the pre-layout ones without being judged again. The table is written to
build/datasheet/pa_driver.md, with a CSV beside it, and is not committed.

``signoff sim`` exits with 1 whenever a binding row is unmet and does not read
signoff/pending, so the generator judges the rows itself. It fails in the
following cases:

- a binding row missed before layout that signoff/pending does not list as
  prelayout:spec:ROW, where ROW may hold a wildcard (*)
- a listed prelayout:spec row under which no binding row misses, because the
  list may only shrink
- a binding row with no value at one of its corners or samples
- a missing or garbled values.csv, or a ``signoff sim`` that exits with a code
  other than 0 or 1 or ends without its closing line
- an exit code that the rows do not explain, that is 1 with every binding row
  met and every figure present, or 0 with a binding row missed

Stretch rows are printed and gate nothing. A row whose bench is not in the
configuration yet is skipped when signoff/pending lists it under its own row
(pa_driver:spec:model_gain), and fails otherwise. The size row core_area has
no pre-layout figure and is held by signoff after layout.

The run of ``python3 -m diorite.datasheet signoff/pa_driver.toml`` at commit
f2759de, with only documents changed in the working tree, gave the figures
listed in the table below as After, the extracted ones from ``make
pa_driver`` at commit 3516009, which differs from f2759de only in studies
outside the driver. That configuration holds the slow and cold crossing as a
fourth corner (corner crossings datasheet, section 6). The Before figures are
those of the one-stage comparator in the bias network, from the same two
commands at commit 97b1059, at tt, ss and ff only.

=================  ==============  ===============  ===============  ===============  ===============  ==============
Row                Limit           Before,          Before,          After,           After,           Status
                                   pre-layout       extracted        pre-layout       extracted        after
=================  ==============  ===============  ===============  ===============  ===============  ==============
gain_lp            >= 10 dB        13.368 (ss)      11.393 (ss)      13.370 (ss)      11.405 (ss)      met
gain_hp            >= 10 dB        13.8 (ss)        11.662 (ss)      13.802 (ss)      11.673 (ss)      met
mu_lp              >= 1.001        1.0446 (ss)      1.0377 (ss)      1.0446 (ss)      1.0378 (ss)      met
mu_hp              >= 1.001        1.0449 (ss)      1.0379 (ss)      1.0449 (ss)      1.0379 (ss)      met
op1db_hp           >= 5 dBm        6.9935 (ss)      7.1078 (ss)      7.0174 (ss)      7.1256 (ss)      met
pae_hp             >= 15 %         26.429 (ss)      26.552 (ss)      26.245 (ss)      26.294 (ss)      met
iq_lp              <= 10 %         5.947 (ff, 9)    5.2357 (ff, 34)  7.8629 (ff, 9)   6.4439 (ff, 25)  met
iq_hp              <= 10 %         5.8479 (ff, 9)   5.513 (ss, 40)   7.7649 (ff, 9)   5.9316 (ff, 25)  met
iq_lp_slow_cold    <= 10 %         no row           no row           5.9558 (sc, 1)   4.0043 (sc, 4)   met
iq_hp_slow_cold    <= 10 %         no row           no row           6.0307 (sc, 1)   4.4219 (sc, 4)   met
settle             <= 50 ns        36.558 (ss)      35.058 (tt)      41.903 (ss)      46.558 (ss)      met
four_fft_pout      <= 0.05 dB      0.0012415 (ff)   0.0012437 (ff)   0.0012415 (ff)   0.0012438 (ff)   met
four_fft_pae       <= 0.25 points  0.012485 (ff)    0.012658 (ff)    0.012609 (sc)    0.012759 (sc)    met
model_gain         <= 1 dB         no bench         no bench         no bench         no bench         skipped
model_compression  <= 1 dB         no bench         no bench         no bench         no bench         skipped
bw_3db             >= 400 MHz      1170.2 (ff)      1015.6 (ff)      1170.6 (ff)      1015.8 (ff)      stretch, met
core_area          <= 20000 um2    layout only      17177            layout only      19114            stretch, met
vstress            <= 2.0 V        2.3864 (ff)      2.3345 (ff)      2.403 (ff)       2.3417 (ff)      stretch, missed
off_current        <= 5 uA         0.31616 (ss)     0.31477 (ss)     0.32266 (ss)     0.3211 (ss)      stretch, met
=================  ==============  ===============  ===============  ===============  ===============  ==============

The quiescent-current rows are the worst of 40 mismatch samples at each
corner, and the sample number is given after the corner (sc is slow_cold).
The model rows are skipped because signoff/pending lists them. No binding row
is missed before layout, so signoff/pending holds no prelayout row. The
stretch row vstress is missed at ff before and after layout, and needs no row
because a stretch row gates nothing. The two-stage comparator moved the
worst quiescent-current sample at ff from about 5.2 % to 6.4 %, because its
mean there is +2.2 % where the one-stage comparator's was near zero, and it
took the settling at ss from 33.7 ns (commit 790814b) to 46.6 ns (bias
network datasheet, sections 4 and 5). It adds 1937 um2 to the driver, whose
core area is now 19114 um2 against the 20000 um2 stretch row.

The comparator's input and load devices were then drawn as common-centroid
pairs (bias network datasheet, section 4.1). The extracted figures of every
row before that change (``make pa_driver`` at commit 3516009) and after it
(``signoff run signoff/pa_driver.toml`` at commit 62e8bd0) are given in the
table below, each with its worst corner.

=================  ==============  ================  ================  ==============
Row                Limit           Hand-placed       Pairs             Status
=================  ==============  ================  ================  ==============
gain_lp            >= 10 dB        11.405 (ss)       11.362 (ss)       met
gain_hp            >= 10 dB        11.673 (ss)       11.630 (ss)       met
mu_lp              >= 1.001        1.0378 (ss)       1.0378 (ss)       met
mu_hp              >= 1.001        1.0379 (ss)       1.0379 (ss)       met
op1db_hp           >= 5 dBm        7.1256 (ss)       7.1171 (ss)       met
pae_hp             >= 15 %         26.294 (ss)       26.297 (ss)       met
iq_lp              <= 10 %         6.4439 (ff, 25)   6.3762 (ff, 12)   met
iq_hp              <= 10 %         5.9316 (ff, 25)   5.8501 (ff, 12)   met
iq_lp_slow_cold    <= 10 %         4.0043 (sc, 4)    5.2234 (sc, 40)   met
iq_hp_slow_cold    <= 10 %         4.4219 (sc, 4)    5.6297 (sc, 40)   met
settle             <= 50 ns        46.558 (ss)       48.058 (ss)       met
four_fft_pout      <= 0.05 dB      0.0012438 (ff)    0.0012438 (ff)    met
four_fft_pae       <= 0.25 points  0.012759 (sc)     0.012755 (sc)     met
bw_3db             >= 400 MHz      1015.8 (ff)       1016.9 (ff)       stretch, met
core_area          <= 20000 um2    19114             23922             stretch, missed
vstress            <= 2.0 V        2.3417 (ff)       2.3403 (ff)       stretch, missed
off_current        <= 5 uA         0.3211 (ss)       0.3209 (ss)       stretch, met
=================  ==============  ================  ================  ==============

The pairs took the settling at ss 1.5 ns closer to its limit and put the
core area over its stretch row (design review, findings 37 and 38). The
quiescent-current rows moved with new mismatch draws of the pairs' units,
and the layout lowers the nominal current by about half a point (finding
36).

The benches took the times listed in the table below, at four corners, in
the fresh-clone CI run of commit e9fa1ef on 2 cores (``taskset -c 0,1``).
At commit 97b1059, with three corners and 2 cores, they took 6, 41, 18 and
44 s.

=========  ===========
Bench      Time (s)
=========  ===========
sparam     13
iq         86
settle     33
large      95
total      227
=========  ===========

In the same CI run the driver's sign-off took 2562 s (spec 1121 s, faults
1439 s) and the whole run 3050 s, against 1739 s at commit 315a41e with
three corners. The slow and cold corner and its 40 iq samples take most of
the difference.

The large bench runs its short form here, as in CI. The hand-over datasheet
(doc/datasheet.rst) is not generated from this table yet, and stays open in
signoff/pending as unbuilt:view:datasheet.
