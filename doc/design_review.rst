.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the design review and their cover
.. ----------------------------------------------------------------------------

=====================================
Design review of the PA driver plan
=====================================

----------------------
1 Review of the plan
----------------------

The design plan describes a 2.4 GHz dual-mode PA driver on IHP SG13G2 at
1.2 V, together with its bias network, its mode controller and the layout
primitives it is built from. A class-A main pair and a smaller auxiliary pair
biased near threshold share the input and the drains. Their sizing starts from
the 3:1 width ratio of the reference paper (A Dual-Mode Wideband +17.7-dBm
60-GHz Power Amplifier in 65-nm CMOS, section III-A).

Before any design work the plan was given to three reviewers who had no part
in it. They received only the requirements, the locked specification and the
plan. Each searched the whole design for one kind of fault (ordinary
operation, limits and mode changes, budgets) and reported only faults that
could be shown with a failing case. The cases were worked at the worst corner
by hand calculation and by short ngspice runs on the kit's models. Those runs
used half-circuits with ideal tanks and ideal drive, and their figures are
estimates rather than results of the finished design. The plan was fixed
after the review, and the project builds from the fixed version.

---------------
2 Findings
---------------

The nine findings of the review are listed in the table below, with the
severity that the review gave them. Where the cover belongs to a part that
this landing does not contain, that part is named and marked not built yet,
and the cover lands with it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Halving the main pair cannot fail the output P1dB row
     - At 125 ohm per side, the main pair at 80 um and 8 mA and at 40 um and
       4 mA (auxiliary pair 27 um) reached an OP1dB at the drains of 7.45
       and 7.40 dBm at ss, and 8.03 and 8.06 dBm at tt. The knee sets
       compression, and the halved pair only needs about 5 dB more drive.
       Loads of 62.5 and 35 ohm per side changed nothing.
     - high
     - The sizing derives OP1dB from the load line and the knee. The patched
       driver is run on the schematic at three corners before layout. The
       fault entry stays, and if it is not caught it is listed as a miss with
       this analysis. The design is never weakened to catch it. A second
       entry with the same patch must fail iq_hp.
     - Faults halved_main_fingers, halved_main_gain and halved_main_iq in
       the pa_driver sign-off, one patch against op1db_hp, gain_hp and iq_hp.
       With the tap feed modelled, the halved driver misses op1db_hp at
       every corner after extraction, so the first entry is caught. The
       schematic runs of the patched driver at three corners are in
       doc/driver.rst, section 7.
   * - 2
     - Output network loss left out of the load line
     - At ss (1.14 V, 85 C) with 250 ohm differential and 8 mA per side, the
       knee allows 0.84 V per side, or 7.5 dBm saturated at the drains. The
       balun (k = 0.8, Q = 12) passes at most 81.2 % (-0.90 dB) and the tank
       loss costs about 1.2 dB more. At most 5.4 dBm reaches the load, OP1dB
       falls below 5 dBm and PAE is 14.5 %. The plan also put the quiescent
       drain at the supply.
     - high
     - The sizing computes the efficiency of the bench's output network from
       q_ind and k_balun and sets the load line at the 50 ohm port. About
       200 ohm differential at 9 mA per side gives about 6.5 dBm saturated
       and 17 to 19 % PAE at ss. The quiescent drain sits one tank drop
       below the supply.
     - Rows op1db_hp and pae_hp after extraction at tt, ss and ff.
       tests/test_sizing.py holds the balun efficiency (0.8122), the loaded
       primary and the load line at 200 ohm (9.04 mA, 0.753 V, 6.635 dBm at
       ss) to a hand calculation.
   * - 3
     - One-finger replica uses the whole quiescent-current budget
     - One 2 um replica finger at 200 uA against two 40-finger halves, with
       mos_tt_mismatch and seeds 1 to 40, gave a standard deviation of 4.5 %
       and a worst sample of 12.9 % at tt. Over 200 samples the worst was
       13.9 % at tt and 14.9 % at ff, and 40 samples all pass with a
       probability of only about 15 %. The replica drain at vdd, one tank
       drop above the pair's drain, adds a systematic error (about 20 %/V).
     - high
     - At least eight replica fingers inside the main array, sharing the
       pair's centroid. The replica drain is held at the pair's quiescent
       drain voltage. The whole chain is budgeted at 3 % standard deviation
       or less and checked once with 200 samples outside CI.
     - LVS of pa_core in the pa_driver sign-off (this landing) matches the
       eight replica fingers as their own device. tests/test_pa_core.py
       reads the built layout and holds the replica's gate centroid at the
       main pair's within 5 nm. The replica drain bias, rows iq_lp and
       iq_hp and the 200-sample run come with the bias network and the iq
       bench (not built yet).
   * - 4
     - Settling figure undefined, on the wrong node, from the wrong instant
     - From low-power to high-power the main rail does not move. A band of
       1 % of its step is then 0 V, and the figure never resolves or divides
       by zero. The gates lag the rail through the feed (5 kohm with 2.15 pF
       gives 13 ns at ss and 60 ns to 1 %) while the rail passes. Timing from
       the controller's output edge leaves out its latency and the order of
       the enables.
     - high
     - Time from the clock edge at which the controller samples the request.
       Judge every rail and one main and one auxiliary gate net, with a band
       of 1 % of the node's on-value, also for nodes that do not move. A
       window that ends unsettled fails. The sizing bounds
       Rfeed x (Ccouple + Cgg) to 9 ns.
     - Row settle and unit tests of the settling measurement (a zero-step
       node, a node that never settles, unequal times in both orders), with
       the settle bench (not built yet). The sizing refuses a feed time
       constant over 9 ns (tests/test_sizing.py, a case just past the bound),
       and the sized value is 0.39 ns. Finding 10 changes the on-value.
   * - 5
     - Stability factor blind to the common mode
     - The balun primary and the differential drive carry no common-mode
       current. A common-mode oscillation (for example in the replica loop
       loaded by both gate networks) leaves the balun two-port and its mu
       unchanged.
     - medium
     - The small-signal bench also measures the four-port at the driver
       pins, converts it to mixed mode and reports the lower of the
       two-port and common-mode mu. A transient common-mode kick must decay.
     - Rows mu_lp and mu_hp after extraction at tt, ss and ff, from
       benches/sparam.sp. tests/test_measure_sparam.py holds mu to two
       hand-calculated two-ports and the mixed-mode conversion to a
       four-port built from known blocks. The large-signal bench kicks the
       common mode of the drains and gates before its sweep and gives no
       figure if the kick has not decayed.
   * - 6
     - Off mode leaves the reference source driving an open node
     - An ideal 50 uA source into the opened branch drove the iref pin to
       8 V. On re-enable the stored charge overshot the mirror gate by 28 %.
     - medium
     - In off mode the reference current is steered into a dump diode, and
       the pin stays at its operating voltage. The benches model the source
       as a PMOS mirror from vdd. The recharge of the reference node counts
       in the settling row.
     - Row settle with power-down and power-up requests in its sequence, and
       the stretch row off_current, with the bias network and the settle
       bench (not built yet).
   * - 7
     - Drain voltage of the lv devices beyond the process breakdown
     - At ff (1.26 V, -40 C) with a 0.8 V gate amplitude the drain peaked at
       2.60 V, and at ss at 2.31 V (2.0 V already at P1dB). The SG13G2
       Process Specification, section 2, gives 2.0 V as the minimum drain
       breakdown of the lv NMOS. signoff does not check device voltages.
     - medium
     - No cascode yet. A thick-oxide cascode costs 1 to 2 dB of output power
       and several points of PAE where the margins are under 1 dB. The
       large-signal bench prints the largest drain-source or drain-gate
       voltage of any lv device over a sweep to 3 dB past input compression,
       and the datasheet states the rating. The choice is revisited once
       the extracted margins are known.
     - Stretch row vstress (2.0 V) at every corner, from the large-signal
       bench. It is missed at every corner (doc/driver.rst, section 6). A
       stretch row gates nothing, so the stress is reported but not
       prevented.
   * - 8
     - Pre-layout check cannot honour the pending list
     - ``signoff sim`` exits non-zero whenever a row is unmet and never reads
       signoff/pending. An early landing then either fails CI or ignores
       regressions. The stage was also missing from ``make test``.
     - medium
     - The datasheet generator reads the values of ``signoff sim
       --schematic`` and holds them to the limits itself. It fails on an
       unlisted miss, on a listed row that is now met and on a missing
       figure, and it runs from ``make test``.
     - Unit tests of the pre-layout comparison in tests/test_datasheet.py
       (a case just past each limit, a stale listed row, a missing figure,
       a missing and a garbled values.csv). The generator is described in
       doc/driver.rst, section 8.
   * - 9
     - Fault re-runs missing from the CI time budget
     - Each fault re-runs its whole check on a copy, on one core. A DRC or
       LVS fault repeats the check on every library size, and
       halved_main_fingers re-extracts the driver and re-runs the
       large-signal bench at three corners (6 to 8 s for each 12 ns
       transient of the extracted driver). The estimate came to 62 minutes
       against the 60-minute limit.
     - medium
     - About sixteen library cells in CI, the low-power sweep kept out of
       CI, one cell rebuilt for each fault, and a 50-minute target on
       2 cores.
     - The measured CI time, with the time of each stage, is given in the
       closing note of every landing. The two driver faults each rebuild
       pa_core alone and re-run one bench at three corners.

------------------------
3 Second reading
------------------------

Two more findings came from a second reading of the plan, in which nothing was
simulated. Their numbers were checked by hand calculation only, and both hold
for the plan as written. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Settling judged against the end of its own window, so a slow rail
       passes
     - A single 11.5 ns time constant in a 60 ns window settles to 1 % at
       53 ns (11.5 ns x ln 100), but reads 48 ns against its own value at
       60 ns (11.5 ns x ln(1/(0.01 + e^(-60/11.5)))). A replica loop with a
       3 % tail of 500 ns reads about 45 ns in a 100 ns window, against a
       true time near 550 ns. The plan does not say where the final value
       comes from, and every node ends inside a band drawn round its own last
       value. The rule that an unsettled window fails can then never act.
     - high
     - Each node's final value is taken from a separate .op of the new mode
       at the same corner. Auxiliary nodes that go to vss use the high-power
       .op value as their on-value. To be built with the settle bench (not
       built yet).
     - The settle bench and its measurement tests (not built yet), held in
       signoff/pending under the settle bench row.
   * - 11
     - The 50 ns settling depends on a controller clock period that is never
       specified
     - If en_main rises on the sampling edge and en_aux one clock later, the
       gate feed alone takes about 9 ns x 4.6 = 41 ns. A 1 GHz bench clock
       reads about 42 ns and passes, while a 40 MHz lab clock gives
       25 + 41 = 66 ns and misses the row. High-power to off has the same
       fault if the main rail is released a clock after the auxiliary rail.
       Nothing in the plan ties the bench clock to the user's clock.
     - high
     - Both enables change on the same clock edge from off to high-power and
       back. The auxiliary rail is still never on while the main rail is
       off, because the two move together. The slowest allowed clock is
       stated in the controller's interface, and the settle bench runs at
       that clock. To be built with the mode controller and the settle bench
       (not built yet).
     - The controller's Icarus unit tests and the settle row, with the mode
       controller and the settle bench (not built yet).

-----------------------------
4 Centre-tapped primary
-----------------------------

The plan's output network was changed so that the balun's centre-tapped
primary is the drain tank, and the change was examined in the same way by a
reviewer with no part in it. Its two findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A centre-tapped primary modelled half by half beats the stated Q and
       k
     - With L1 = 6.6 nH and the halves coupled at 1, each half is 1.65 nH,
       and a loss of 2 pi f0 Lh / q_ind per half gives 2.07 ohm where the
       stated Q needs 4.15 ohm. The primary's Q becomes 24 and the balun
       passes 0.863 instead of 0.812 (0.26 dB optimistic at ss). Coupling
       each half to the secondary at k_balun gives an effective k of 0.92.
       With k_ab below 2 k^2 - 1 that model's inductance matrix is not
       positive definite, and ngspice 45 only warns.
     - medium
     - The balun is defined by whole-winding values, its loss is split
       equally between the halves, and each half couples to the secondary
       at k_balun sqrt((1 + k_ab) / 2).
     - benches/lib/balun.lib. tests/test_bench_models.py runs the balun
       alone at its optimum for k_ab of 0.3, 0.5 and 0.9 and holds it to
       0.812 +/- 0.005 of the hand formula. A case that couples each half at
       k_balun with k_ab = 0.2 makes ngspice print that the system is not
       positive definite, and the benches' log check fails it. The
       whole-winding model stays positive definite for every k_ab between
       -1 and 1.
   * - 13
     - Tuning the primary's own inductance to f0 detunes the drains
     - At the balun's optimum the primary branch has a Q of 1.24 and looks
       like 1.65 L1 in parallel. The drains need 0.405 pF differential at
       6.6 nH, but tuning 6.6 nH alone gives 0.666 pF, and the drains see
       159 ohm at -39 degrees instead of 204 ohm. At ss that cost 1.6 dB of
       gain and 3 points of drain efficiency.
     - low
     - The sizing takes the tank capacitance from the loaded inductance
       (1.647 L1), less the device, wiring and neutralising capacitance and
       the admittance of the unneutralised part of Cgd through gm.
     - tests/test_bench_models.py: the output network alone puts 200 ohm
       +/- 1 % on the drains (200.03 ohm), and the drains of the sized
       driver at tt see an impedance within 5 degrees of real (-0.90 degrees),
       both in ``make test`` at commit 19870aa.

---------------------------------
5 Stability elements of the core
---------------------------------

The benches first showed the driver potentially unstable (section 5 of
doc/driver.rst), and the plan was changed. Two cross-coupled capacitors per
pair neutralise 0.8 of Cgd, the gate feed resistors load the gates, series
resistors of 50 ohm (main) and 150 ohm (auxiliary) sit between each gate node
and its device gate, the balun halves are stated to couple at 0.5, and the
bias stand-in was given its values. The
change was examined by a reviewer with no part in it, who was given only the
requirements, the plan and the change, and who worked cases with ngspice on
the kit's models (ideal passives scaled by their corner spread, no
extraction). The five faults that the reviewer showed are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Common-mode oscillation with a few tenths of a nH in the centre-tap
       feed
     - Both drains' common-mode current flows through the tap's feed, which
       adds twice its inductance to each drain's common-mode inductance.
       With 50 ohm series gate resistors the common-mode mu at ff fell to
       1.001 with 0.1 nH and 0.882 with 1 nH. With 1 nH a kick at -25 dBm
       grew into a sustained oscillation near 4.3 GHz at every corner, and
       the driver oscillated from start-up at ff.
     - high
     - Series gate resistors of 100 ohm (main) and 300 ohm (auxiliary). The
       benches put 1 nH at the same Q in each balun's centre-tap feed.
     - Rows mu_lp and mu_hp with the 1 nH feed in every bench, and the
       common-mode kick of the large-signal bench. With the 50 ohm
       resistors and k_ab = 0.5 put back, the kick at ff grew from 1.27 V to
       1.77 V of change a period and the bench gave no figure, and
       ``make stability`` gives a common-mode mu of 0.833 at 4.2 GHz there.
       With the fix the kick died away to under 2 uV a period at every
       corner after extraction, and 2 nH in each tap kept the common-mode mu
       at 1.168 or more (doc/driver.rst, section 5).
   * - 15
     - Common-mode mu below 1 for balun half couplings that the change
       allows
     - The whole-winding model stays positive definite for any k_ab, so
       2 k^2 - 1 bounds nothing. With 50 ohm series resistors and k_ab = 0.3
       on both baluns, the common-mode mu was 0.925, 0.972 and 0.891 at tt,
       ss and ff. The output winding dominates.
     - medium
     - The same series resistors. The benches model k_ab at 0.3, the low end
       of its range, where the common mode is least damped.
     - Rows mu_lp and mu_hp with k_ab = 0.3 in every bench. The common-mode
       mu was at least 1.30 at every corner before layout and after
       extraction, and 1.299 with k_ab = 0.9 (``make stability``).
   * - 16
     - Neutralising capacitors on the gate node instead of the device gate
     - If the neutralising capacitors land ahead of the series gate
       resistors, the common-mode mu was 0.772, 0.829 and 0.737 at tt, ss
       and ff.
     - medium
     - They land on the device gates, behind the series resistors, and
       benches/lib/driver.lib says so. The 100 ohm resistors also bring the
       other landing back above 1.
     - The gate network stand-in. The top cell must keep this landing when
       it draws them (unbuilt:cell:pa_driver).
   * - 17
     - The bias stand-in settles in 4.6 us and could not be built
     - The stand-in's 1 kohm and 1 nF took the rail and gates to 1 % in
       4.62 us at ss, against 50 ns. 1 nF of MIM capacitor is about
       0.67 mm2. The same report noted that a replica current drawn from an
       ideal source would leave it out of the PAE.
     - medium
     - The filter is 1 kohm and 5 pF, which gave the same mu in the
       reviewer's runs. The replica current is drawn from vdd in every
       bench, so the PAE counts it.
     - benches/lib/driver.lib. The bias network itself and the settle row
       come later (unbuilt:cell:pa_bias, unbuilt:bench:settle).
   * - 18
     - The change's large-signal figures do not reproduce
     - The change quoted an output P1dB near 8 dBm and 40 % PAE at +2 dBm
       at ss. The reviewer's sweep gave 7.12 dBm, 35.3 % peak PAE from vdd
       alone and 32.3 % with the replica current.
     - low
     - Only the benches' figures are quoted, each with its run
       (doc/driver.rst, section 6).
     - The large-signal bench after extraction.

The reviewer also ran cases that showed no fault. The neutralisation ratio
over the capacitor corners (0.72 to 0.91, and 1.25 times nominal), the
neutralising capacitors removed, 75 fF of drain wiring, 0.5 nH in the input
tap, the corner crossings, start-up with the quiescent current from 1 to
12 mA, and stepped drive with kicks at every corner all held mu above 1 or
let every kick decay. The reviewer's runs used ideal passives and no
extraction.

Finding 39 was filed later against the driver's datasheet, and is listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Datasheet overstates bare-pin stability and psat
     - Bare-pin common-mode mu is below 1. Power and drain voltage keep
       rising past the large sweep.
     - medium
     - Narrowed in the PA driver RF design datasheet, sections 1, 4 and 6.
     - No bench.

-------------------
6 Bias network
-------------------

The bias network (doc/bias.rst) replaces the bias stand-in. Its first design
was given to a reviewer with no part in it, together with the requirements
and the plan, and a device-level copy of the circuit with the kit's models,
the gate network, the tank's DC loss and a PMOS-mirror reference source. The
reviewer worked headroom, range, loop stability, start-up, mode changes,
off mode and mismatch at tt, ss, ff and at two crossings (ss at -40 C, ff at
85 C and 1.14 V). The design was revised, and the revision was given to a
second reviewer with the first review's findings and the same cases. The
findings of both are listed in the table below, and finding 29 came later
from the benches on the whole driver. Settling in the reviews was timed from
the enable edge, because the mode controller was not built yet. The runs are
device-level copies without extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The main rail settles too slowly on enable
     - Off to low-power and off to high-power took the main rail and gate
       81 to 124 ns to reach 1 %, against 50 ns. The NMOS load (two 16 um by
       16 um devices) recharged from 50 uA after off mode while the rail
       overshot, and the loop's unity-gain frequency was 6.6 to 9.6 MHz.
     - high
     - The comparator runs at 100 uA a branch with a 15 um by 6 um load, and
       the replica has 16 fingers. The second review measured 31.8 to
       42.0 ns at the five corners and crossings, and a unity-gain frequency
       of 21.5 to 31.3 MHz with 76 to 79 degrees of phase margin.
     - The settle row after extraction, with the controller in d_cosim:
       40.8, 47.1 and 36.6 ns at tt, ss and ff (doc/bias.rst, section 5).
   * - 20
     - The main-pair current overshoots on enable
     - The current peaked at 17 to 31 mA against 9 mA for 60 to 80 ns.
     - medium
     - The same change brought the peaks to 10.2 to 13.8 mA. The rest comes
       from the comparator gate node, which the mirror's 100 uA output holds
       at vss in off mode, so the reference node dips by 131 to 163 mV on
       enable. No row bounds it, and it is not fixed further.
     - Finding 28 and the settle row.
   * - 21
     - Systematic error at the slow and cold crossing
     - At ss, 1.14 V and -40 C the comparator's offset of 1.7 mV left the
       main-pair current 5.0 % low, and one of 40 samples at -10.08 %.
     - medium
     - The faster comparator. The second review measured -3.7 % at that
       crossing and, over 200 samples, a worst of -9.11 %.
     - Finding 26 and the crossings study (corner crossings datasheet,
       section 3), which gave the one-stage comparator a mean of -6.32 % and
       a worst sample of -9.69 % there in high-power mode. The two-stage
       comparator of section 7 replaced it.
   * - 22
     - The sense resistor left out the centre-tap feed's loss
     - The bench's tap feed (1.257 ohm, both sides' current) put the pair's
       drains 22.7 mV below the replica's drain, a -0.47 % error at every
       corner.
     - low
     - The sense and reference resistors copy the whole 59.5 mV drop. The
       replica's drain sits within -2.9 to +9.0 mV of the pair's drains at
       the five corners and crossings.
     - The iq bench's figures replica_drain_offset_lp_mv and
       replica_drain_offset_hp_mv at every corner.
   * - 23
     - The mismatch budget was understated
     - The whole chain gave 2.28, 1.82 and 2.79 % at tt, ss and ff against
       the budget's 2.2 %. The replica term used gm/I at tt, and the switch
       term missed the length deviation of each instance.
     - low
     - A 16-finger replica and a budget with those terms (doc/bias.rst,
       section 3). The second review measured 1.68, 1.44 and 1.98 %, and
       2.28 % over 200 samples at ff.
     - Rows iq_lp and iq_hp at 40 samples for each corner after extraction,
       and the 200-sample study outside CI (bias network datasheet,
       section 4).
   * - 24
     - The auxiliary PMOS mirror's output was in triode at ss
     - Its output had 0.173 V across it against 0.312 V needed, and the
       auxiliary reference was 21.8 uA instead of 25 uA.
     - low
     - Wider devices (32 um and 16 um at 1 um). The second review measured
       0.643 V against 0.220 V needed at ss.
     - The iq bench's aux_current_hp_ma.
   * - 25
     - iref is kicked on every mode change
     - The iref pin went to 0.98 to 1.03 V on enable and 0.45 to 0.60 V on
       disable, against 0.63 to 0.77 V in operation, through the mirror
       outputs' Cgd.
     - medium
     - A 2 pF MOS capacitor on the mirror's gate line. The second review
       measured -47 to +58 mV around the operating point.
     - The settle row, whose reference source is the plan's PMOS mirror.
   * - 26
     - The comparator's offset is over 1 mV and moves with the corner
     - The offset was 1.3, 1.2 and 1.7 mV at tt, ss and ff, 2.7 mV at ss and
       -40 C, and 0.4 mV at ff, 85 C and 1.14 V, because the load diode sits
       0.12 to 0.21 V below the rail. The iq error was -3.7 % and +2.96 % at
       the two crossings.
     - medium
     - None now. A cascode on the comparator's outputs has no headroom at
       1.14 V, since the right-hand PMOS keeps only 78 mV above its
       saturation voltage at ss. The resistor trim centres tt, ss and ff
       (+0.55, -0.62 and +1.30 %), and the worst crossing keeps 0.9 % of
       margin over 200 samples.
     - Rows iq_lp and iq_hp at tt, ss and ff, and the crossings study. The
       two-stage comparator of section 7 replaced the one-stage one, and the
       bias loop's term study puts its offset at 0.23 to 0.42 mV at every
       corner and crossing (bias network datasheet, section 4).
   * - 27
     - The datasheet's claims did not match the runs
     - It said the offset was under 1 mV, that the cascode held the mirror
       output at the diode's voltage, that the load diode sat at the rail,
       that the comparator branches carried 50 uA, and gave the switch term
       as 0.35 % where the run gave 0.12 %.
     - low
     - doc/bias.rst states the measured values.
     - doc/bias.rst, sections 1 and 3.
   * - 28
     - The comparator gate node starts from vss on every enable
     - In off mode the mirror's 100 uA output holds the gate node of the
       three comparator PMOS devices at vss. On enable they charge through
       the reference resistor, and the reference node dips 131 to 163 mV
       below the sense node 1 ns after the edge.
     - low
     - None now. It is the cause of finding 20, and the settling it costs is
       inside finding 19's figures.
     - The settle row.

   * - 29
     - The auxiliary rail leaves the aux gates' common mode undamped
     - With the benches moved onto the whole driver's schematic, so that the
       aux rail is driven by the bias network's diode (about 1.6 kohm) in
       place of the stand-in's ideal source, the high-power common-mode mu
       at ff fell to 1.0156 at 2.75 GHz (``signoff sim`` of the sparam bench
       on pa_driver's schematic).
     - medium
     - A 0.4 pF MOS capacitor (10 um by 5 um, two fingers) from the aux rail
       to vss in pa_bias. The same run then gave a common-mode mu of 1.153
       at ff, and the settle bench 45.6 ns at ss on the schematic. A 1.6 pF
       capacitor gave 1.16 but slowed the aux rail to 57.4 ns.
     - The settle and mu_hp rows on the extracted whole driver in CI.
       ``signoff run signoff/pa_driver.toml`` at commit 97b1059 gave a
       common-mode mu of at least 1.294 at every corner, least at 0.1 GHz.

Both reviews also ran cases that showed no fault: headroom of every device
at ss, the loop's stability with the gate load at every corner and crossing,
a second loop through the rail-gated cascode (return ratio 0.037), start-up
from zero with supply ramps of 1 ns to 20 us, a sweep of the rail that showed
one stable point only, short off requests of 10 to 50 ns, off-mode current
(0.0003 to 0.32 uA, and 4.64 uA at ff, 85 C and 1.14 V against the 5 uA
stretch row), RF ripple on the rails under 4.5 mV peak to peak, and a 20 mV
supply step that settled in 5.1 ns at most.

-------------------------
7 Two-stage comparator
-------------------------

At ss, 1.14 V and -40 C the one-stage comparator left the main-pair current
about 6 % low (doc/crossings.rst). The change makes the comparator two
stages. The first stage keeps its devices and switches, but the replica side
now drives the NMOS load diode and the reference side drives the first
stage's output node. A common-source NMOS (35 um by 6 um) drives the main
rail, against a common-gate PMOS source (280 um by 1 um) that draws its
233 uA from the replica's drain through the sense array. A 1.35 pF MIM
capacitor with a 1.9 kohm rppd resistor compensates the loop between the
first stage's output and the rail, and the sense array grows from 38 to 40
units. The change was given to a reviewer with no part in it, together with
the requirements, the plan and device-level copies of the old and the new
bias network on the whole driver's schematic, with the kit's models. The
reviewer worked headroom at 1.14 V, the loop's phase margin, start-up from
off, settling, off-mode current and mismatch at tt, ss, ff and at the four
crossings. Its findings are listed in the table below. The runs were
device-level copies without extraction, and are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The mean error at ff is over the 3 % budget
     - With the first proposal (second-stage PMOS 240 um, sense array 40
       units) the low-power current at ff was +3.16 % from target without
       mismatch, and the mean of 200 samples +3.39 %.
     - high
     - The second-stage PMOS was widened to 280 um, which moves the rail
       current that the sense array carries and centres ff. The reviewer's
       own fix, a sense and reference ratio of 79 to 10, was not taken,
       because it halves the sense drop and raised the standard deviation to
       2.4 to 2.6 %.
     - Rows iq_lp and iq_hp at ff after extraction in CI, and the 200-sample
       study (doc/bias.rst, section 4).
   * - 31
     - The worst of 200 samples at ff is over 10 %
     - Sample 122 of 200 at ff gave +10.19 % with the first proposal.
     - high
     - The same trim as finding 30. Whether it holds is judged on the
       extracted driver by the 200-sample study.
     - The 200-sample study (doc/bias.rst, section 4).
   * - 32
     - The main-pair current overshoots more on enable
     - The drain current peaked at 12.9 to 17.0 mA after an enable, against
       8.9 to 10.6 mA with the one-stage comparator.
     - medium
     - None. A 3.5 pF capacitor brought the peaks to 9.8 to 14.1 mA but took
       48 ns to settle at ss. Precharging the first stage's output to vdd
       less a threshold gave 10 to 12 mA but 50 to 71 ns, and precharging the
       gate line 12.3 to 13.9 mA and 51 to 55 ns. A smaller second-stage
       switch, a soft-start inverter, a clamp and a tracked second stage were
       each worse. No row bounds the peak, and the settle row's 50 ns does.
     - The settle bench's figure enable_overshoot_pct at every corner and
       crossing.
   * - 33
     - Off-mode current near its stretch row at ff, 85 C and 1.14 V
     - A second-stage switch of 160 um leaked 5.01 uA in off mode, against
       the 5 uA stretch row.
     - low
     - The switch is 80 um, as those of the first stage, and the run gave
       4.82 uA.
     - The off_current row at the fast and hot crossing of the crossings
       study (doc/crossings.rst).

Findings 34 and 35 came later, from the crossings study on the extracted
driver and from the loop study on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The main rail rings below its band after an enable
     - With the 1.9 kohm zero resistor the extracted driver settled in
       48.55 ns at ff, 1.14 V and 85 C (``make crossings`` at commit
       5f629fd) and in 47.86 ns at ss (``make pa_driver`` at commit
       f96b49f), against 50 ns. After an off to high-power request the rail
       overshot by 19.8 % and then dipped 1.13 % below its final value, just
       outside the 1 % band. The schematic gave 30.4 and 41.9 ns there.
     - medium
     - The zero resistor was doubled to 3.7 kohm (1 um by 14 um). In
       ngspice runs of the settle deck on the extracted netlist with the
       resistor's length edited, the dip at ff, 1.14 V and 85 C fell to
       0.39 % and the rail settled 32.5 ns after that request, against
       47.1 ns, and at ss 45.6 ns against 46.9 ns. A capacitor of 7 units
       gave 35.1 ns at the crossing but 48.9 ns at ss, and one of 5 units
       49.6 ns at the crossing. On the schematic the change moved the
       crossings by -1.6 to +8.2 ns and left ss at 41.9 ns, the slowest.
     - The settle row at tt, ss, ff and slow_cold in CI, and the crossings
       study (corner crossings datasheet, section 4).
   * - 35
     - The reference cascode's loop has a gain above one when the main loop
       is broken
     - The Tian probe at the replica's drain gives a return ratio of -74.5 to
       -84.4 at DC at every corner and crossing (``make bias-loop`` at commit
       f2759de). With the cascode's gate held at its operating point instead
       of the rail, it gives +2756 at tt, so the loop through the cascode has
       a gain of about 35 with the two-stage comparator, against the 0.037
       of section 6 with the one-stage one.
     - low
     - None. The cascode loop's feedback is about 80 times weaker than the
       main loop's, and of the same sign as the start-up push, since it
       draws the reference branch's current as the rail rises from vss. The
       closed loop keeps 71.4 to 81.4 degrees of phase margin and at least
       16.8 dB of gain margin, and the reviewer's start-up runs from off
       came up at every corner.
     - The loop study (bias network datasheet, section 1), and the settle
       row, which starts the loop from off twice.

The reviewer also ran cases that showed no fault. The least headroom of any
device above its saturation voltage at 1.14 V was 75 to 94 mV. The loop,
broken at the sense node with the gate load in place, had 66.8 to 72.2
degrees of phase margin and about 25 dB of gain margin at every corner and
crossing. Supply ramps of 1 ns to 20 us started the loop from off, and states
forced stuck at either rail were released. The rail settled within 41.9 ns
of the enable edge, the common-mode mu stayed at least 1.115, the rail's
output impedance was 199 to 211 ohm, and every kick decayed in 6.4 to
10.6 ns. The second stage costs 0.47 to 0.52 mA of supply current and 0.16
to 0.22 points of PAE.

-------------------------------
8 Common-centroid comparator
-------------------------------

The comparator's input pair and its NMOS load were redrawn as
common-centroid library cells with a dummy unit at each end, in place of
hand-placed devices (bias network datasheet, section 4.1). Each load device
became two fingers of 7.5 um where it was one of 15 um, and the second
stage's NMOS four fingers of 8.75 um where it was two of 17.5 um, so that its
finger width stays near the load's. The change was drawn and signed off
before it was reviewed, and the review ran on it as committed. It was given
to a reviewer with no part in it, with the requirements, the plan, the bias
network's datasheet and earlier findings, and the diff. The reviewer ran the terms study and the
loop study on the schematic, the sign-off's iq and settle decks on the
extracted netlists before the change (commit 0bf4c90) and after it (commit
62e8bd0) with nominal models, and an .op for the headroom of every device.
Its findings are listed in the table below. The reviewer's decks and
netlist copies are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 24 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The layout lowers the main-pair current by about half a point
     - The sign-off's iq deck with nominal models gave -0.43 to -0.53
       points against the extraction before the change, at every corner and
       crossing and in both modes. The least figure is -2.49 % at slow_bcs
       in high-power mode, inside the 3 % budget for the mean. The input
       pair's source paths from each switch are 14.9 and 15.1 ohm against
       6.7 ohm for XMgate's, where they were 8.4 and 10.4 ohm, so A's branch
       carries 0.93 uA less and the 8 to 1 resistor ratio multiplies it.
     - low
     - None in this change. Wider source tracks in the channel and in the
       pair would recover 0.16 to 0.31 points, by the reviewer's runs with
       those resistors scaled to 6.7 ohm in the extracted netlist.
     - Rows iq_lp, iq_hp and their slow and cold rows in CI (40 samples).
   * - 37
     - The settling margin at ss shrinks
     - settle at ss went from 46.56 ns to 48.06 ns against 50 ns
       (``signoff run signoff/pa_driver.toml`` at commits 3516009 and
       62e8bd0). The wiring on first grew from 121.8 to 223.5 fF and on load
       from 76.4 to 186.3 fF, which gives about 0.5 ns. The second stage's
       four fingers give about 1.1 ns on the schematic (41.40 ns with two,
       42.53 ns with four). The enable overshoot rose to 78.5, 52.2 and
       101.6 % at tt, ss and ff.
     - medium
     - None. Two fingers would keep 1 ns of it but move the main-pair
       current 0.5 points lower at every corner through the load's
       mismatched finger width. Routing first away from the input pair's
       source drops is left for a later change.
     - The settle row at tt, ss, ff and slow_cold in CI.
   * - 38
     - The driver's core area misses its stretch row
     - 23922 um2 against 20000 um2, where it was 19114 um2. The input pair's
       own ring makes the block 6.39 um taller, the load pair is 44.65 um
       long against two devices of 6.68 um, and the second stage's fingers
       add 12.76 um of width.
     - low
     - None. The stretch row gates nothing, and the pairs' rings and dummies
       are what the change is for.
     - The core_area row, printed by every sign-off.

The reviewer also ran cases that showed no fault. With two fingers in the
second stage the offset was 0.46 to 0.77 mV, and a copy with the old 15 um
load fingers gave back 0.284 mV at tt, so the offset follows the finger width
alone. With four fingers it is 0.21 to 0.42 mV. The loop keeps 71.7 to 81.6
degrees of phase margin and at least 16.8 dB of gain margin, and adding the
extracted wiring of first and load to the schematic raised the least margins
to 73.9 degrees and 18.4 dB. Every device keeps its saturation margin, the
least being XMsecond's 55 mV at ss after extraction (54 mV before). The
pairs' dummies hold all four terminals on vdd or vss, and the extraction
holds four dummy units, none on a signal net.

-------------------------
9 Cover in this landing
-------------------------

The sizing code, the bench-side models, the small-signal and large-signal
benches with their post scripts, and the faults halved_main_fingers and
halved_main_gain were added first. The bias network (pa_bias with its mirror
and resistor arrays), the iq bench, the mode controller and the settle bench
followed, then the top cell with its coupling and feed devices and the
datasheet generator, and CI runs every row after extraction at tt, ss and ff.
The two-stage comparator of section 7 came with the crossings study and the
200-sample study, which run outside CI. The common-centroid pairs of section
8 came with their generators and the library's own layout rule check for
them. The hand-over views are not built yet. Each stands in signoff/pending
under its unbuilt row, and the cover of its findings lands with it.

Later work that changes the architecture is examined in the same way, and its
findings are added to these tables.
