.. ----------------------------------------------------------------------------
.. mode_controller.rst    datasheet of the driver's mode controller
.. ----------------------------------------------------------------------------

==================================
mode_ctl mode controller datasheet
==================================

--------
1 Design
--------

mode_ctl (rtl/mode_ctl.v) turns a two-bit mode request into the driver's two
rail enables. Both enables are flip-flops loaded from one decode of the
request on the same rising clock edge, so a change between off and
high-power moves them together, and the auxiliary enable can only be high
while the main enable is. The request 11 is not a mode. It leaves both
flip-flops as they are, which holds the last legal mode. An active-low reset
clears both enables at once, without the clock.

The modes are given in the table below.

=======  ===========  =======  ======
mode     Mode         en_main  en_aux
=======  ===========  =======  ======
00       off          0        0
01       low-power    1        0
10       high-power   1        1
11       held         last     last
=======  ===========  =======  ======

---------------
2 Interface
---------------

The ports and the timing that the driver's settling figure assumes are
given in the table below.

=====================  =========  ==========================================
Item                   Value      Description
=====================  =========  ==========================================
clk                    input      rising edge samples mode
rst_n                  input      active low, asynchronous, enables to 0
mode[1:0]              input      request, must be stable around the edge
en_main, en_aux        outputs    registered enables, 1.2 V logic
slowest allowed clock  20 MHz     a request is acted on within 50 ns
edges to the enables   1          the edge that samples the request
=====================  =========  ==========================================

The settling row is timed from the edge that samples each request, so a
faster clock only shortens the wait for that edge. The settle bench runs
the controller at 20 MHz, inside ngspice through d_cosim, and the enables
there follow the sampling edge by about 2 ns (the bench's digital bridges).

----------------
3 Verification
----------------

tests/rtl/mode_ctl_tb.v runs on Icarus Verilog from ``make test``
(tests/test_mode_controller.py). It checks the enables after every
transition between the three legal modes, the held 11 request in each mode,
reset asserted between edges in each mode, and a request that changes on
consecutive edges. Throughout, it fails if en_aux is ever high while en_main
is low, and for every change between off and high-power it fails if the two
enables moved at different times. The clean controller passes 59 checks.

Three deliberate faults in tests/rtl/faults/ are applied to a copy of the
controller, and the testbench must fail each. They are listed in the table
below.

===================  =====================================================
Fault                Change
===================  =====================================================
aux_one_edge_late    en_aux follows the registered en_main, one edge late
hold_as_off          the request 11 is decoded as off
aux_without_main     high-power mode leaves en_main low
===================  =====================================================

``make`` builds the controller's Verilator library for d_cosim with
ngspice's vlnggen script into build/rtl/mode_ctl.so.
