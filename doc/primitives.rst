.. ----------------------------------------------------------------------------
.. primitives.rst    datasheet of the layout primitives and the core
.. ----------------------------------------------------------------------------

==================================
diorite-cells primitives datasheet
==================================

-------------
1 Generators
-------------

Every primitive is a Python generator that takes string parameters in the
kit's PCell form (for example ``w="2u"``, ``nf="16"``). It returns a layout
cell, drawn under ``klayout -zz`` with the kit's SG13_dev PCells for the
device cores, and a SPICE subcircuit written from the parameters alone. LVS
therefore compares two descriptions that share no drawing code. A parameter
that is missing, garbled, off the grid or out of range stops the generator
with an error that names it.

A cell's name carries its parameters, so one name gives one layout. Lengths
are written in whole um where exact and in nm otherwise (``2u``, ``130n``).
``make`` draws every cell that a configuration in signoff/ lists, from its
name alone.

The design rules that the generators use are held in diorite/pdk.py, each
with its section of the IHP SG13G2 Open Source Layout Rules (Rev. 0.4). The
current limits come from the SG13G2 Process Specification (Rev. 1.2),
section 2.15, at 11 years and 105 C.

-------------
2 rf_nmos
-------------

rf_nmos is a multi-finger sg13_lv_nmos for RF stages. The kit's nmos PCell
draws the fingers. The gate is strapped in poly at both ends of the fingers,
and the two straps are joined by a Metal1 loop round the device, so each
finger is fed from both ends. Every source and drain strip is stacked on
Metal1, Metal2 and Metal3. The drains leave upwards to a bus on Metal3 and
Metal4, and the sources leave downwards to a second bus. With ``guard="1"``
the device sits in a ptap ring, and the source strips are tied to the ring's
lower edge through Via1.

The parameters are listed in the table below.

===========  ===============  ========================  ===================================
Parameter    Range            Step                      Meaning
===========  ===============  ========================  ===================================
w            0.5u to 3u       10 nm                     finger width
l            0.13u to 1u      5 nm                      gate length
nf           1 to 64          1                         number of fingers
guard        "1" or "0"                                 ptap ring tied to the source
===========  ===============  ========================  ===================================

The cell is named ``rf_nmos_w{w}_l{l}_nf{nf}``, with ``_bare`` added when
``guard="0"`` (for example ``rf_nmos_w2u_l130n_nf16`` and
``rf_nmos_w2u_l130n_nf40_bare``). Its ports are given in the table below.

======  =========  ================================================
Port    Layer      Description
======  =========  ================================================
d       Metal3     drain bus
g       Metal1     gate loop
s       Metal3     source bus, tied to the ring when guarded
b       Substrate  body, bare cells only (label on the substrate)
======  =========  ================================================

The wiring is rated for a DC drain current of 0.2 mA per um of gate width.
The driver's main pair is biased near 0.11 mA/um, and the rating leaves room
for its rise at full drive. Each bus is sized for the device's rated current
at 2 mA/um on each of its two metals, and is at least 0.8 um wide. An inner
strip carries two fingers, which is 1.2 mA at a 3 um finger, the most that
its Metal2 and Metal3 carry (0.6 mA each at 0.29 um) where it leaves the
Activ. This sets the greatest finger width.

A bare device (``guard="0"``) holds no substrate tie. The kit's latch-up rule
(Layout Rules, section 7.2, LU.b) needs a pSD tie within 20 um of every N+
Activ, so no bare size can pass DRC alone. In this library a bare device is a
piece of a block that draws its own ring, as in pa_core. It is not offered as
a primitive size, and it is never built or signed off alone. The generator
refuses ``guard="0"`` with an error that names the parameter guard, unless a
block asks for a piece (``RfNmos.parse(..., piece=True)``). The block's own
sign-off then covers the piece with the ring around it.

-------------
3 guard_ring
-------------

guard_ring is a closed tie ring on Activ, contacts and Metal1. A ptap ring is
covered by pSD, and an ntap ring sits in an NWell ring. The cell's origin is
the lower left corner of the clear opening. The parameters are listed in the
table below.

===========  ======================  ===================================
Parameter    Range                   Meaning
===========  ======================  ===================================
w, h         1u to 500u (ptap)       clear opening inside the ring
             1.1u to 500u (ntap)
kind         ptap or ntap            tie type
width        0.3u to 5u              ring width
===========  ======================  ===================================

The NWell of an ntap ring encloses the ring's Activ by NW.e (0.24 um) on both
sides, so it leaves an opening of w - 0.48 um and h - 0.48 um. That opening is
an NWell notch, which must be at least NW.b (0.62 um), so an ntap ring's least
opening is 1.1 um in each direction. A smaller ntap opening is refused with an
error that names w or h.

The cell is named ``guard_ring_{kind}_w{w}_h{h}_width{width}`` and has one
port, ``ring``, labelled on Metal1.

signoff's LVS refuses an analog cell whose schematic holds no device, and a
tie ring has none. A ring's LVS is therefore replaced by the project's own
check (``ring_problems`` in diorite/cells/guard_ring.py, run by
tests/test_guard_ring.py on every listed ring). It asks for one closed piece
of Activ and of Metal1, contacts on all four sides, the implant over the
whole ring and the port label on the ring's metal. The gap is listed in
signoff/pending as a tool row.

-------------
4 rppd_array
-------------

rppd_array is a row of equal rppd segments in a ptap ring, joined in series
or in parallel. The kit's rppd PCell draws each segment as one straight body
(b = 0) with a contact head at each end. The segments sit at a pitch of w +
0.82 um, and the dummies at both ends of the row are drawn exactly like the
active segments. In parallel every lower head is joined through Via1 to a
Metal2 bus below the row (a), and every upper head to a second bus above it
(b). In series adjacent heads are joined on Metal1, alternately above and
below the row, and a and b are Metal2 pads over the two free heads. With an
even n both pads lie below the row. Each dummy is tied to the ring on Metal1
at both heads.

The parameters are listed in the table below.

===========  ======================  ===================================
Parameter    Range                   Meaning
===========  ======================  ===================================
w            0.5u to 6.5u, 5 nm      segment width
l            0.5u to 50u, 5 nm       segment length
n            1 to 64                 number of active segments
connect      series or parallel      connection of the active segments
dummies      0 to 2                  dummy segments at each end of the row
===========  ======================  ===================================

The least w and l are the kit's Rppd.a and Rppd.e (0.5 um). The greatest w
is set by the ring: 64 segments of 6.5 um with two dummies at each end need
an opening of 498.02 um, within the 500 um that guard_ring accepts.

The cell is named ``rppd_array_w{w}_l{l}_n{n}_{connect}_d{dummies}`` (for
example ``rppd_array_w1u_l2600n_n38_parallel_d1``). Its ports are given in the
table below.

======  =========  ========================================================
Port    Layer      Description
======  =========  ========================================================
a       Metal2     first end of the resistor, lower bus or pad
b       Metal2     second end of the resistor, upper bus or pad
vss     Metal1     ring, substrate, body of every segment and every dummy
======  =========  ========================================================

Each SalBlock reaches Sal.c (0.2 um) past its body, so the gap of 0.82 um
between bodies keeps neighbouring SalBlocks Sal.b (0.42 um) apart. The ring's
opening clears every segment's EXTBlock by EXTB.c plus pSD.c1 (0.34 um),
because the ring's pSD reaches 0.03 um into the opening.

The netlist holds one kit ``rppd`` line per active segment (``XR1`` to
``XRn``), with the PCell's w and l, ``m=1``, ``b=0`` and the body on vss. A
series chain runs through the nodes n1 to n(n-1). Each dummy has its own line
(``XD1`` onwards) with all three terminals on vss, which is how Magic
extracts it. signoff merges series and parallel segments and drops the
shorted dummies on both sides before it compares sizes.

The wiring is rated for a DC current of 0.1 mA per um of segment width, a
twelfth of the PCell's poly limit (1.2 mA/um). A Metal2 bus is sized for the
current at its port (the sum of all segments in parallel, one segment in
series) at 2 mA/um and is at least 0.8 um wide. A Metal1 link carries one
segment's current at 1 mA/um and is at least 0.3 um wide.

At tt the kit's model gives each segment a resistance of 260 ohm/sq times
l / (w + 6 nm), plus 35 ohm um / w at each head. The resistance of the bias
network's two sizes is given in the table below, from an ngspice ``.op`` of
tests/cases/rppd_resistance.sp at tt on the built netlists (0.1 V from a to
b, at commit d73cd40). Both share one unit of 1 um by 2.6 um (742.0 ohm by
hand), so their ratio is 38/5.

=====================================  ============  ============
Cell                                   ngspice       By hand
=====================================  ============  ============
rppd_array_w1u_l2600n_n38_parallel_d1  19.42 ohm     19.53 ohm
rppd_array_w1u_l2600n_n5_parallel_d1   147.60 ohm    148.39 ohm
=====================================  ============  ============

The area and wiring of the library's rppd_array sizes are given in section 13.

-------------
5 cmim_array
-------------

cmim_array is an nx by ny array of equal MIM capacitor units, joined into one
capacitor. The kit's cmim PCell draws each unit as a MIM of w by l on its own
Metal5 lower plate, with an array of vias up to a TopMetal1 patch. The PCell
draws these vias on Vmim (129/0), which the kit's DRC and LVS decks read as
TopVia1 over MIM. The units are placed in rows at a pitch of w + 0.6 um and
l + 0.6 um, so neighbouring MIMs are exactly MIM.b apart. One Metal5 sheet
reaches MIM.c (0.6 um) past the outer MIMs and joins every lower plate, and
one TopMetal1 sheet covers every unit's patch and the gaps between them. The
cell's origin is the lower left corner of the first MIM.

The parameters are listed in the table below.

===========  ======================  ===================================
Parameter    Range                   Meaning
===========  ======================  ===================================
w            1.145u to 25u, 5 nm     unit MIM width
l            1.145u to 25u, 5 nm     unit MIM length
nx           1 to 8                  units per row
ny           1 to 8                  rows
===========  ======================  ===================================

The least w and l are set by MIM.f, which asks for 1.3 um2 per MIM. A square
unit of MIM.a (1.14 um) holds 1.2996 um2 and fails it, and 1.145 um is the
next size on the grid. MIM.gR limits the MIM of a chip to 174800 um2. signoff
checks every listed cell in one layout, so that limit applies to the sum of a
run's cells. The greatest w and l (25 um) give 64 units 40000 um2, and four
greatest arrays fit in one run. A TopMetal1 sheet narrower than TM1.a
(1.64 um) over a single small unit is widened about its centre.

The cell is named ``cmim_array_w{w}_l{l}_nx{nx}_ny{ny}`` (for example
``cmim_array_w12250n_l12250n_nx2_ny2``). Its ports are given in the table
below.

======  =========  ========================================================
Port    Layer      Description
======  =========  ========================================================
top     TopMetal1  upper plate of every unit, the model's PLUS
bottom  Metal5     lower plate of every unit, the model's MINUS
======  =========  ========================================================

The bottom label lies on the Metal5 margin left of the first unit, clear of
the MIM. No guard ring is drawn, because no kit rule asks for one round a
cmim. The kit's substrate tie rules for capacitors (rfcmim, cmim_tie) apply
only to the rfcmim, which sits in a PWell block.

The netlist holds one kit ``cap_cmim`` line per unit (``XC1`` onwards), each
with the PCell's w and l and ``m=1``, and the upper plate first. Magic
extracts each unit as ``cap_cmim top bottom`` with its w and l, and the kit's
KLayout deck names the terminals PLUS (top) and MINUS (bottom) in the same
order. signoff merges the parallel units and compares their area, and it
holds the number of units to the schematic's.

At tt the kit's model (cmim_core in capacitors_mod.lib, with cap_carea from
cornerCAP.lib) gives each unit 1.5 fF/um2 of area and 0.04 fF/um of
perimeter, plus 55 mohm in series. The capacitance of the driver's four sizes
is given in the table below, from an ngspice ``.ac`` at 1 MHz of
tests/cases/cmim_capacitance.sp at tt on the generator's netlists, at commit
3e71e90.

==================================  ==========  ==========  ==============
Cell                                ngspice     By hand     Use
==================================  ==========  ==========  ==============
cmim_array_w12250n_l12250n_nx2_ny2  908.2 fF    908.2 fF    main coupling
cmim_array_w10u_l10u_nx2_ny1        303.2 fF    303.2 fF    aux coupling
cmim_array_w4610n_l4610n_nx1_ny1    32.62 fF    32.62 fF    main neutralising
cmim_array_w2570n_l2570n_nx1_ny1    10.32 fF    10.32 fF    aux neutralising
==================================  ==========  ==========  ==============

The perimeter term adds 0.9 % to the main coupling size and 4 % to the
smallest one. Of the main coupling size's 14.0 fF of wiring, 2.7 fF lies
between the plates (TopMetal1 over the Metal5 gaps), 7.8 fF from the lower
plate to the substrate and 3.5 fF from the upper plate, from the ``rc``
extraction of ``signoff run signoff/primitives.toml`` at commit 3e71e90. The
area and wiring of the library's cmim_array sizes are given in section 13.

A draw of 16 random sizes (``python3 -m diorite.study.size_draw
build/size_draw.toml 16 7``, then ``signoff run build/size_draw.toml`` at
commit 3e71e90) held three cmim_array sizes, two of them with unequal sides in
both orders (cmim_array_w2625n_l7050n_nx2_ny5 and
cmim_array_w19525n_l4140n_nx2_ny7). All three passed DRC, LVS and extraction.

-------------
6 mirror
-------------

mirror is an sg13_lv_nmos current mirror whose units lie in one row, placed
symmetrically about the row's centre so that every device has its centroid
there. Each unit is a single finger of width w and length l, drawn by the
kit's nmos PCell on its own Activ island, so units of different devices share
no diffusion. The islands are placed at one pitch of l + 0.89 um. Each end of
the row holds dummy islands whose gates and strips are tied in Metal1 to the
sides of the ring. The units of the right half are drawn with source and
drain exchanged, so the row is symmetric in orientation as well.

A poly strap above the row joins every gate, with a Metal1 line over it. The
drains leave upwards on Metal2 to one Metal3 track per device, and the input
device's drains are tied to the gate line through Via1. Without degeneration
each source goes down on Metal2 to the vss bar over the ring's lower edge.
With degeneration each source goes down to its device's Metal3 source track
and on to its own rppd segment below the row. The lower head of every segment
is tied to the ring in Metal1. The cell sits in a ptap ring, and a Metal2 and
Metal3 bar over the ring's lower edge carries vss.

The parameters are listed in the table below.

===========  ==========================  ======  ==========================================
Parameter    Range                       Step    Meaning
===========  ==========================  ======  ==========================================
w            1u to 10u                   10 nm   unit finger width
l            0.5u to 5u                  5 nm    unit gate length
ratio        1 to 16 units per device,           unit counts joined by x, input first
             2 to 5 devices, 48 units
dummies      "1" or "2"                          dummy islands at each end of the row
rdeg         "0", or 500 to 10k          1 ohm   degeneration per unit
===========  ==========================  ======  ==========================================

The first count of ratio is the diode-connected input and the others are the
outputs (``"1x4"``, ``"2x8x2x2"``). A row can be symmetric only when at most
one device has an odd count, and that device's odd unit takes the centre. A
ratio with two odd counts, such as ``"1x1"`` or ``"1x3"``, is refused with an
error that names ratio, while ``"2x2"`` is drawn as ABBA. The left half of the
row is filled by spreading each device's pairs evenly over it, a device with
n pairs taking the places (2k + 1) / 2n of the half, with ties going to the
lower device. The right half is its mirror image. The pattern of the bias
network's reference mirror (``ratio="2x8x4x2"``, A the input, B to D the
outputs out1 to out3, d a dummy) is shown below.

    d  B C B A D B C B  B C B D A B C B  d

A single row holds every accepted size, the widest being 306 um for 48 units
of 5 um length with two dummies at each end.

The cell is named ``mirror_w{w}_l{l}_ratio{ratio}_d{dummies}_rdeg{rdeg}``,
with rdeg in whole kilo-ohms where exact and in ohms otherwise (for example
``mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k`` and
``mirror_w4u_l2u_ratio1x4_d1_rdeg0``). Its ports are given in the table below.

==============  =========  ====================================================
Port            Layer      Description
==============  =========  ====================================================
in              Metal3     input drains and the gate line, lowest drain track
out             Metal3     output drains, when there is one output
out1, out2 ...  Metal3     output drains in the order of ratio, one track each
vss             Metal3     sources or resistor ends, dummies, ring, substrate
==============  =========  ====================================================

Every rppd segment is 0.5 um wide and straight (b = 0). Its length is chosen
so that the kit's ngspice model gives rdeg at the typical sheet resistance of
260 ohm/sq (res_typ). In that model R = 260 l / (w + 0.012 um) + 70 ohm um /
w, where the last term holds both heads, and l is rounded to the 5 nm grid.
This gives 7.6 um for 4 kohm (3999 ohm), 0.71 um for 500 ohm and 19.415 um
for 10 kohm. tests/test_mirror.py runs the model at these lengths and finds
each value within 0.2 %. The PCell's label reads about 1 % higher (4045 ohm at
7.6 um), because its formula widens w by 6 nm where the model widens it by
12 nm. The segments lie under the source strips at the unit pitch, which
leaves 0.49 um between their SalBlocks at the least l, above Sal.b (0.42 um).

The netlist holds one sg13_lv_nmos line per device, with a width of units
times w and ng equal to the units. The dummies are one line with every
terminal on vss. With degeneration the units of a device share one source
net (s_in, s_out1, ...), and one rppd line per unit, in the order of the
row, joins that net to vss. Magic extracts each island as a one-finger
device and each segment as an rppd of its drawn w and l. signoff's LVS merges
the parallel fingers and drops the shorted dummies on both sides, so the
sizes compare directly.

6.1 Ratio testbench
-------------------

The testbench benches/mirror.sp drives 50 uA from vdd into ``in`` of
``mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k``. A unity buffer holds every
output at the diode voltage through a zero-volt source, which reads the
output's current. The post script diorite/measure/mirror.py reports
ratio_error_pct, the magnitude of I_out1 / (4 I_in) - 1 in percent, and
ratio_deviation_pct, the same error with its sign, for the spread over
mismatch.

The figures below come from ``signoff run signoff/primitives.toml`` at commit
dd74c7c, on the extracted netlist with wiring resistance, for the earlier
four-output size ``ratio="2x8x2x2x2"``. The schematic
column is the same testbench on the generator's netlist (``signoff sim
signoff/primitives.toml mirror --schematic``) at the same commit.

=======================  ============  =========  ============  ===========
Figure                   Corner        Extracted  Schematic     Limit
=======================  ============  =========  ============  ===========
ratio_error_pct (%)      tt            0.0205     0.0005        at most 1
ratio_error_pct (%)      ss            0.0175     0.0005        at most 1
ratio_error_pct (%)      ff            0.024      0.001         at most 1
I_out1 (uA)              tt            200.04     200.00
Diode voltage (V)        tt            0.6041     0.6028
ratio_deviation_pct (%)  tt, 40        -1.594 to  -1.589 to     -2 to 2
                         samples,      1.854      1.334         (stretch)
                         mean +- 3 sd
=======================  ============  =========  ============  ===========

The layout moved the ratio by about 0.02 % at each corner, and the other
outputs carried 50.00 to 50.01 uA. tests/test_mirror.py runs the same
testbench on the generator's netlist at tt and holds the input to 50 uA and
out1 to 200 uA, out2 to 100 uA and out3 to 50 uA within 1 %, which a doubled ratio or
an exchanged input and output can't meet.

-------------------------
7 pair_interdigitated
-------------------------

pair_interdigitated is two devices of one kind, A and B, whose fingers
interleave in one row. Each letter of the pattern stands for a two-finger
group of its device (source, gate, drain, gate, source), whose fingers share
the drain strip between them. The pattern is repeated along the row until
each device has nf / 2 groups. With joined sources every group lies on one
Activ and neighbouring groups share the source strip between them. With
separate sources the Activ is broken wherever the letter changes, so A and B
share no diffusion.

The routing of B is the mirror image of A's about the row's centre line. A's
gates are strapped in poly above the row and B's below it, and a Metal1 line
along the whole row on each side joins its device's straps. Each line rises
through Via1 and Metal2 to its gate track in the drain columns of the other
device, which are free on that side. The drains rise on Metal2 to d_a above
the row and to d_b below it. Joined source strips go both ways to a source
track on each side. Separate ones go down to s_a for A and up to s_b for B.
Every net has its own Metal3 track across the whole cell, three above the row
(g_a, d_a and the source that rises there) and three below it. The two source
tracks of joined sources are tied by a Metal2 link at each end of the row.

Each end of the row holds one-finger dummy islands of width w and length l,
whose gates and strips are tied to the ring on Metal1 above and below the
row. An nmos pair sits in a ptap ring and a pmos pair in an ntap ring whose
NWell covers the whole opening. The ring is the body port.

The parameters are listed in the table below.

===========  ======================  ===========================================
Parameter    Range                   Meaning
===========  ======================  ===========================================
w            0.5u to 20u, 10 nm      finger width
l            0.13u to 10u, 5 nm      gate length
nf           2 to 20, even           fingers of each device
pattern      A and B, equal counts   order of the two-finger groups, repeated
dummies      0 to 2                  dummy fingers at each end of the row
kind         nmos or pmos            sg13_lv_nmos in ptap, sg13_lv_pmos in ntap
sources      joined or separate      joined unless given
===========  ======================  ===========================================

An odd nf is refused, and so is an nf whose groups are not a whole number of
patterns (nf = 6 with ``ABBA``). The greatest nf is set by the ring: the
widest row (l = 10 um, pattern ``AB``, separate sources, two dummies at each
end) needs an opening of 469.95 um with 20 fingers a device and 512.49 um
with 22, above the 500 um that guard_ring accepts. With separate sources a
row in which A and B have unequal numbers of runs (``ABBA`` repeated gives A
three runs and B two) gives one device an extra source strip, and its source
wiring came out 4 to 8 % above the other's in sizes signed off before this
rule was added. Such a pattern is refused with an error that names pattern.
The same pattern with joined sources is accepted.

The cell is named
``pair_interdigitated_{kind}_w{w}_l{l}_nf{nf}_{pattern}_d{dummies}_{sources}``
(for example ``pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d1_joined``). Its
ports are given in the table below.

============  =========  ============================================================
Port          Layer      Description
============  =========  ============================================================
d_a, d_b      Metal3     drains, above the row for A and below it for B
g_a, g_b      Metal3     gates, above the row for A and below it for B
s             Metal3     joined sources, a track on each side
s_a, s_b      Metal3     separate sources, below the row for A and above it for B
vss (nmos)    Metal1     ptap ring, body and dummies
vdd (pmos)    Metal1     ntap ring, body and dummies
============  =========  ============================================================

Each port is labelled at the middle of its lowest track. The tracks are
0.4 um wide and carry 0.8 mA, and each Metal2 riser 0.6 mA.

The netlist holds one kit line for each device (``XA`` and ``XB``) with a
width of nf times w and ng = nf, and one line for the dummies (``XD``) with
every terminal on the body.

-------------------------
8 pair_common_centroid
-------------------------

pair_common_centroid is two devices of one kind built of equal one-finger
units, each on its own Activ island, in one or two rows. The pattern gives the
order of the units (``ABBA``, or ``ABBA/BAAB`` for two rows) and is repeated
along each row until each device has its units. The units of the right half
of a row are drawn with source and drain exchanged, so each device has as
many units of each orientation. Each unit's gate has a poly head over its
source strip, on A's side of the row for A and on B's side for B, and leaves
on Metal2 from there. The tracks, links, dummies and ring are those of
pair_interdigitated (section 7). In two rows the tracks of one net are joined
by Metal2 links at the row ends, those of the tracks above the rows on the
right and those of the tracks below them on the left.

A pattern whose gate centroids of A and B lie more than 1 nm apart is refused
with an error that names pattern (``AABB``, ``AB``, ``AB/AB``). The centroid
is taken over the drawn unit places, in nm. An odd count of units can have no
common centroid in one or two rows, and is refused with an error that names
units. tests/test_pair_common_centroid.py finds the gates of A and B on every
built size by the side of their poly heads and holds their centroids within
1 nm of each other.

The parameters are listed in the table below.

===========  ======================  ===========================================
Parameter    Range                   Meaning
===========  ======================  ===========================================
w            0.5u to 20u, 10 nm      unit finger width
l            0.13u to 10u, 5 nm      unit gate length
units        2 to 16, even           units of each device
pattern      one or two rows         order of the units, rows joined by /
dummies      0 to 2                  dummy units at each end of every row
kind         nmos or pmos            sg13_lv_nmos in ptap, sg13_lv_pmos in ntap
sources      joined or separate      joined unless given
===========  ======================  ===========================================

The widest accepted row, 16 units of each device at l = 10 um in one row with
two dummies at each end and joined sources, needs an opening of 394.1 um. The
cell is named
``pair_common_centroid_{kind}_w{w}_l{l}_units{units}_{pattern}_d{dummies}_{sources}``,
with the rows of the pattern joined by an underscore (for example
``pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate``). Its ports
are those of pair_interdigitated, and its netlist holds one line for each
device with a width of units times w and ng = units, and one line for all
the dummies.

8.1 Sizes and wiring
--------------------

The signed sizes of both pairs are given in the table below, with signoff's
area and total wiring capacitance (``rc`` extraction by Magic) and the
largest difference between the wiring capacitance of A's and B's nets. The
last is the total of every capacitor on each of d, g and s, summed by
``python3 -m diorite.wiring --pair`` from signoff's extracted netlist in
build/signoff/primitives/netlists/. A joined source is one net and is left
out. All figures come from ``signoff run signoff/primitives.toml`` at commit
62e8bd0, where every size passed DRC, LVS and extraction.

====================================================================  ==========  ===========  ===============
Cell                                                                  Area (um2)  Wiring (fF)  A against B (%)
====================================================================  ==========  ===========  ===============
pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d1_joined                 126.5       42.8         0.00
pair_interdigitated_pmos_w2u_l130n_nf8_ABAB_d1_separate               160.0       49.0         0.00
pair_interdigitated_nmos_w500n_l130n_nf2_AB_d0_joined                 44.1        10.2         0.00
pair_interdigitated_nmos_w20u_l10u_nf20_AB_d2_separate                12732.1     1582.4       0.00
pair_interdigitated_nmos_w2u_l130n_nf6_AB_d1_separate                 121.5       36.2         0.00
pair_interdigitated_nmos_w3u_l1u_nf8_ABBA_d2_joined                   335.3       58.3         0.26 (g)
pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate           903.6       222.3        10.43 (d)
pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined            648.3       79.5         34.65 (d)
pair_common_centroid_nmos_w500n_l130n_units2_AB_BA_d0_joined          95.8        24.0         4.48 (g)
pair_common_centroid_nmos_w20u_l10u_units16_ABBA_d2_separate          10653.7     1361.3       5.32 (d)
pair_common_centroid_pmos_w2u_l500n_units6_ABBAAB_BAABBA_d1_joined    275.6       63.9         0.18 (g)
pair_common_centroid_nmos_w3u_l250n_units8_ABBA_BAAB_d1_separate      299.9       84.3         0.00
====================================================================  ==========  ===========  ===============

Every interdigitated size matches within 0.3 %, because the routing of B is
A's mirror image and a pattern such as ``ABAB`` maps A onto B under a turn of
180 degrees. A common-centroid pattern in two complementary rows (each row the
other with A and B exchanged) matches within 4.5 %. In one row it does not,
because A holds both ends of the row and its units have other neighbours than
B's. In ``ABBA`` both of A's drains face a source strip, while B's two drains
face each other, and the drain wiring of the two devices differs by 5 to
35 %. Where the wiring capacitance of the two devices must match, two
complementary rows should be drawn.

A draw of 28 random sizes, four of each generator (``make size-draw
DRAW_COUNT=28 DRAW_SEED=18`` at commit 1903e0c), held the pairs in the table
below. The draw of a common-centroid size shuffles the letters of one or two
rows and draws again when the generator refuses the pattern. All eight
passed DRC, LVS and extraction, and the layout rule check passed on all 28
cells. The draw's only other failures were the tie rings' LVS, which stands
as a tool row in signoff/pending, and the mirror's testbench row, which the
draw's configuration does not run.

==================================================================  ==========
Cell                                                                Area (um2)
==================================================================  ==========
pair_common_centroid_pmos_w4450n_l740n_units2_ABBA_d1_joined        160.6
pair_common_centroid_nmos_w920n_l6900n_units8_AB_BA_d1_joined       1138.3
pair_common_centroid_nmos_w7670n_l175n_units2_ABBA_d1_joined        142.5
pair_common_centroid_pmos_w14490n_l990n_units2_BA_AB_d2_joined      706.1
pair_interdigitated_pmos_w3430n_l3595n_nf16_BAAB_d2_joined          1623.8
pair_interdigitated_nmos_w1160n_l700n_nf12_BBAA_d1_separate         281.5
pair_interdigitated_pmos_w600n_l290n_nf12_BA_d2_joined              201.3
pair_interdigitated_pmos_w15970n_l8640n_nf2_AB_d0_separate          931.0
==================================================================  ==========

-------------
9 pa_core
-------------

pa_core holds the driver's differential main pair, the auxiliary pair and the
main replica in one row inside one ptap ring, mirrored about its centre.

    aux_p   main_p   replica   main_n   aux_n

Each device is one bare rf_nmos. The replica sits at the centre of the main
array, so it shares the pair's centroid. The drains are joined per side on
Metal3 and Metal4 above the row, on a bus rated for both devices of that side.
Every source goes to one vss bus below the row, which lies over the ring's
lower edge and is tied to it along its whole length.

The sizes are read from design/pa_driver.toml by the layout generator and,
through the parameter file that ``python3 -m diorite.design`` writes into
build/design/, by schematics/pa_core.spice. The sizing code writes that file
(doc/driver.rst, section 2), and the current sizes are listed in the table
below.

==============  =========  ==========================================
Device          Fingers    Width (w = 2 um, l = 0.13 um)
==============  =========  ==========================================
main, per side  51         102 um
aux, per side   17         34 um (the paper's 3:1)
replica         16         32 um
==============  =========  ==========================================

Where a unit's drain bus is narrower than the widest, its source strips can
end on Metal2 just above the ring tie, closer than Mn.e allows. A Metal2
plate then joins those strip ends to the tie. The committed sizes leave no
such gap, and neither does the fault halved_main_fingers, whose halved main
units keep the sized units' vss bus.

The ports are given in the table below.

===============  =========  =================================
Port             Layer      Description
===============  =========  =================================
out_p, out_n     Metal3     drains of each side
gate_main_p/n    Metal1     main pair gates
gate_aux_p/n     Metal1     auxiliary pair gates
replica_gate     Metal1     replica gate
replica_drain    Metal3     replica drain
vss              Metal3     sources, ring and substrate
===============  =========  =================================

-------------
10 pa_bias
-------------

pa_bias is the driver's bias network (doc/bias.rst), drawn from the device
table in diorite/blocks/pa_bias.py and checked against
schematics/pa_bias.spice. Two rows lie inside one ptap ring, with a routing
channel between them.

    upper row             Miller cap   PMOS row in an ntap ring:
                                       XSsecond XMsecond XMgate XSgate XSleft input pair | XSright  aux
    channel               one Metal3 track per net
    lower row             zero XNdecouple mirror load pair XNfirst_off XNsecond XNcascode  reference | sense  pull-downs

The comparator's input and load devices are two common-centroid library
cells (section 8). The input pair,
pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate (A on first and
source_left, B on load and source_right), is centred on the block's axis
inside the ntap ring, with its own ntap ring tied at both lower corners to the
block's. The load pair, pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined
(A the diode on load, B on first), lies in the lower row. Every other
transistor is one kit PCell with the schematic's w, l and ng. Its gate
fingers are strapped in poly on the channel side, and each source and drain
strip is stacked on Metal1 and Metal2. XNaux is drawn from the same nmos
PCell that rf_nmos places, four fingers of 2 um on one Activ, so its fingers
match the auxiliary pair's units. The PMOS devices lie in one NWell inside an
ntap ring that is tied to vdd. The mirror and the three arrays are the
library cells mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k,
rppd_array_w1u_l2600n_n40_parallel_d1 (sense),
rppd_array_w1u_l2600n_n5_parallel_d1 (reference) and
rppd_array_w1u_l14u_n1_parallel_d1 (the compensation's zero), each in its
own ptap ring. The Miller capacitor, cmim_array_w12250n_l12250n_nx6_ny1,
lies left of the ntap ring, above the channel and clear of every device of
the first stage. Its lower plate drops to the rail_main track on Metal5, and
its upper plate leaves on a TopMetal1 leg to a Metal5 pad left of the plate,
from which a second Metal5 drop reaches the compensate track. Each drop lands
through a Metal4 patch, at a place where no Metal4 rises through the channel.

PMOS terminals drop to the channel on Metal2, and the input pair's ports on
Metal4 from their tracks, through the pair's ring. Its A ports lie left of
the axis and its B ports mirror-wise right of it, each at a place where no
Metal4 rises from the lower row. The source drops are 2 um wide, because
B's source track lies above the row and its drop is longer than A's by the
height of the cell. Everything in the lower row
rises to it on Metal4, the NMOS gates and every NMOS strip off vss through a
Metal2 to Metal4 stack above each device. A via is placed only where a drop
meets its own track. The NMOS strips on vss go down to a vss bus on Metal2 and
Metal3 over the ring's lower edge. The load pair's gate and drain tracks
rise on Metal4 like the mirror's. A's sources meet the pair's lower s track
and B's the upper one, and a 2 um Metal4 strap at the pair's centre ties both
tracks to the bus, so each device's current reaches vss by its own short way.
An earlier draw that tied only the lower track left B's current to go round
the links at the cell's ends, which moved the worst main-pair current
samples further below target (bias network datasheet, section 4.1).

The switch pair XSleft and XSright and the two arrays lie mirror-wise about
the block's axis, and the input pair is centred on it, so the sense
wire from each array to its switch has the same length, width and vias. Each
array's buses are strapped on Metal3 and Metal4 over half the array. At the
centre of each upper strap a Kelvin wire leaves for the array's switch, on a
track of its own, and the array's current leaves on a second wire: the
reference current to XSgate and XNcascode, and the replica's current to the
replica_drain port on an 8 um Metal5 line. A third wire from the sense
array's upper strap, replica_feed, takes the second stage's current to
XSsecond. vdd enters at the bottom edge on
the axis and splits there into one feed for each array, which ends at the
centre of the array's lower strap. The two feeds are equally long, and their
widths are in the ratio of the arrays' unit counts (40 to 5), so each feed adds
the same fraction to its array's drop. The rated currents of the wiring are
listed in the table below, with the kit's line limits from diorite/pdk.py.

=====================  ==============  =========  ============
Wire                   Layer           Width      Current
=====================  ==============  =========  ============
vdd entry              Metal4          4 um       3.7 mA
sense feed             Metal3, 4       8 um       3.2 mA
reference feed         Metal3, 4       1 um       0.4 mA
replica_drain line     Metal5          8 um       3.2 mA
reference outlet       Metal4          0.8 um     0.4 mA
reference track        Metal3          0.4 um     0.4 mA
second stage outlet    Metal4          0.8 um     0.25 mA
second stage tracks    Metal3          0.4 um     0.25 mA
vss bus                Metal2, 3       1.8 um     0.95 mA
other tracks           Metal3          0.4 um     0.1 mA
=====================  ==============  =========  ============

The second stage tracks are rail_main, source_second and replica_feed.

The vss port is labelled where XNaux's sources meet the bus, because rail_aux
is referred to that point. The level above must join vss there.

The ports are given in the table below, each labelled on its metal at the
block's edge.

=============  =======  ======  =============================================
Port           Layer    Edge    Description
=============  =======  ======  =============================================
iref           Metal3   left    reference current into the mirror's input
en_main        Metal3   right   main rail enable
en_aux         Metal3   right   auxiliary rail enable
rail_main      Metal3   right   main rail, the comparator's output
rail_aux       Metal3   right   auxiliary rail, XNaux's gate and drain
replica_drain  Metal5   right   sense array to the replica's drain
vdd            Metal4   bottom  supply, on the axis
vss            Metal2   bottom  ground, rings and substrate
=============  =======  ======  =============================================

The block is 305.74 um by 53.99 um. signoff gives it an area of 16507 um2
and a total wiring capacitance of 1539.6 fF (``rc`` extraction by Magic), from
``signoff run signoff/pa_driver.toml`` at commit 62e8bd0, where pa_bias passed
DRC, LVS with device sizes and extraction inside the whole driver. With the
hand-placed comparator pairs it was 264.20 um by 47.60 um, 12575.9 um2 and
1332.0 fF (commit 3516009), and with the one-stage comparator 233.21 um by
46.23 um, 10780.1 um2 and 1176.1 fF (commit 144c3e4). The lower row sets the
block's width. The pairs widened it by 28.78 um, because the load pair, with
its ring and a dummy at each end, is 44.65 um long, and the second stage's 4
fingers by another 12.76 um. The input pair's tracks and ring made the upper
row 6.39 um taller.

--------------------
11 Layout rule check
--------------------

The library's own layout rule check (diorite/rules/) reads each built GDS
with klayout.db and holds two rules that the kit's DRC does not: every
device lies in a closed guard ring of its kind, and every row of a mirror or
an rppd_array ends in its dummies. It is run as ``python3 -m diorite.rules``
on GDS files or folders, prints one line per problem and a summary line, and
exits 0 only when every cell passes. ``make layout-check`` runs it on every
cell that a configuration in signoff/ lists, the blocks included, and ``make``
and ``make test`` run that target before the sign-off, which does not start
when it fails.

11.1 Ring rule
--------------

The top cell is read with its subcells flattened. A ring is a merged piece of
Activ with an opening, tied by a contact under Metal1 on each of its four
sides, a side being the band between the opening's bounding box and the
ring's. A ring cut by a gap has no opening and is no ring. A ptap ring lies
wholly in pSD and outside NWell, an ntap ring wholly in NWell without pSD,
and an Activ ring that is neither fails. The ring that each kind of device
needs is given in the table below.

=============  ====================================  =========
Device         Recognised as                         Ring
=============  ====================================  =========
NMOS gate      GatPoly over Activ, outside NWell     ptap
PMOS gate      GatPoly over Activ, inside NWell      ntap
rppd body      PolyRes                               ptap
MIM capacitor  MIM                                   none
=============  ====================================  =========

Every device must lie wholly inside the opening of at least one ring of its
kind. Any such ring counts, so the outer ptap ring of a block holds for every
NMOS gate and rppd body inside it, while the PMOS gates of pa_bias are held
by their ntap ring. A gate that crosses the NWell edge fails. For a
guard_ring cell the check also runs the drawn ring check of
diorite/cells/guard_ring.py.

11.2 Dummy rule
---------------

The rule applies to every cell in the file named ``mirror_*``,
``rppd_array_*``, ``pair_common_centroid_*`` or ``pair_interdigitated_*``,
including the library cells placed in pa_bias. The count of dummies at each
end is the one that the cell's generator reads from the name, and a name that
the generator refuses fails. A cell drawn with ``dummies="0"`` is asked for
none. The units of a mirror or a pair are its gates and those of an
rppd_array its rppd bodies. Each finger of an interdigitated pair's
two-finger groups is a unit, and so is each one-finger dummy island. The rppd segments of a degenerated
mirror have no dummies and are not checked. Units that share one vertical
span form a row, taken in order of x.

A unit is a dummy when every terminal is connected to the cell's ring: for a
gate its poly and the diffusion on both sides, for an rppd body both heads
(GatPoly outside PolyRes). The ring's net is traced from every closed ring of
the cell through diffusion, poly, Cont, Metal1 to Metal5 and their vias. A
gate's channel and an rppd body break the net, so a unit whose source alone
is tied to vss is not a dummy. A dummy must also have the width of the row's
active units. The first and the last d units of every row must be dummies,
where d is the named count.

11.3 Inputs
-----------

A missing GDS, a file that KLayout can't read, a file without a top cell of
the file's name, a cell with no shapes and a shape on a layer that the check
can't classify each fail with a message. The known layers are those of
diorite/pdk.py with their pin and text datatypes, and the layers drawn only by
the kit's PCells (SalBlock, EXTBlock, HeatTrans, HeatRes, TEXT, MIM, Vmim,
TopVia1 and TopMetal1). A folder with no GDS fails as well.

11.4 Results and faults
-----------------------

``make layout-check`` at commit 62e8bd0 checked the 36 listed cells, with
1138 gates, 343 rppd bodies, 56 closed rings and 35 rows of units, and
every cell passed. The three faults are listed in signoff/primitives.toml,
each remaking one library cell and running the check on it. The messages in
the table below are those that ``signoff run signoff/primitives.toml`` found
at the same commit, where all three faults were caught.

==================  ==================================  ==========================================================
Fault               Patch                               Message
==================  ==================================  ==========================================================
guard_ring_removed  rf_nmos places no ring              rf_nmos_w2u_l130n_nf16: 16 of 16 NMOS gates lie in no
                                                        closed ptap ring
dummy_removed       mirror draws no dummy islands       mirror_w4u_l2u_ratio1x4_d1_rdeg0: the row of 5 gates at
                                                        y 0 to 4 um has 0 of 1 dummies at its left end
pair_ring_kind      a pmos pair is drawn in a ptap      pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate:
                    ring                                26 of 26 PMOS gates lie in no closed ntap ring
==================  ==================================  ==========================================================

The dummy fault prints the same line for the right end. The pair's fault
draws a pSD ring under the pair's own NWell, which is a ring of neither kind,
so the check also says that the ring is of no kind and that the pair has no
closed ring to find its dummies from.

-------------
12 pa_driver
-------------

pa_driver is the whole driver of schematics/pa_driver.spice. It places
pa_core and pa_bias as instances of their block cells, and the sixteen
capacitors and resistors of the gate network as library cells, eight on each
side. The RF band is mirrored about pa_core's axis, and pa_bias lies to its
right, mirrored so that its rail and replica_drain tracks face the band. Both
share the block's lower edge, and pa_core hangs from the upper one.

    upper    pa_core over the stacks, drains up to the upper edge                     pa_bias
    middle   main cap p   aux stack p   main stack p | main stack n   aux stack n   main cap n
    lower    main cap p                 aux cap p    | aux cap n                    main cap n

Each stack holds the side's series resistor over its feed resistor, the feed
turned by 180 degrees, so that the two a buses meet on the gate node under
the series array. Each gate leaves pa_core on Metal5 from a column of vias
inside the inner rail of its unit's gate loop and drops to the b bus of its
series array. The replica's gate is tapped at both rails, and its Metal5
plate runs down the axis to the bar that feeds both main feed resistors, so
rail_main reaches them from one point on the axis. rail_aux drops down the
axis on Metal4 to a bar over both auxiliary feeds. Each node reaches its
coupling capacitor's upper plate on TopMetal2, and in_p and in_n join the two
lower plates of their side along the lower edge.

Each neutralising capacitor sits on its own side's drain bus near the axis,
tied to it through Via4, and its upper plate crosses to the other side's gate
on TopMetal1. The four routes cross at four levels 3.28 um apart, and each
lands on its gate line at its own level, so no two routes meet on one layer.
The auxiliary routes drop on Metal5 legs at 15 um from the axis and cross
under pa_core. The p side's auxiliary route takes the lowest level, so that
the route next to each main route carries a gate of the same half.

vss is taken from pa_core's vss bus through stacked pads (Via4 to TopVia2)
between the gate lines into a TopMetal2 plate over the bus. The plate runs out
along the band and down over pa_bias to the point of its vss bus where XNaux's
sources meet it, and the vss port is labelled there. The replica's drain bus is taken up to a
TopMetal2 strap over both drain buses, which keeps TM2.bR (5 um) from the vss
plate and lands on pa_bias's replica_drain line. The strap reaches over the
p side's drain bus as well, so that both drains see it alike.

The wiring of the p side is given in the table below. The n side is its
mirror image except for the neutralising routes, whose levels differ.

=============================  ==============  =========  =============
Path                           Layer           Width      Length
=============================  ==============  =========  =============
in_p to couple_main_p          Metal5 plate    26.3 um    0 um
in_p to couple_aux_p           Metal5          2 um       17.6 um
couple_main_p to its node      TopMetal2       2 um       40.8 um
couple_aux_p to its node       TopMetal2       2 um       24.9 um
series_main_p to its gate      Metal5          7.7 um     8.2 um
series_aux_p to its gate       Metal5          2.44 um    8.2 um
drain bus to out_p             Metal3, 4       37.78 um   0.63 um
neutral_main_p, _n             TopMetal1       1.64 um    22.0, 25.3 um
neutral_aux_p, _n              TopMetal1, M5   1.64 um    67.7, 64.5 um
replica_drain                  TopMetal2       4.8 um     139 um
vss, from pa_core's n pad      TopMetal2       5.1 um     103 um
=============================  ==============  =========  =============

The gate lines' last 2 um are the 0.26 um rails of pa_core's gate loops. At
the sheet resistance of Magic's default extraction style (11 mohm/sq on
TopMetal2, 18 mohm/sq on TopMetal1), the replica_drain path adds about 0.3 ohm
to the sense resistor's drop. The vss path from pa_core to pa_bias's vss point
is about 0.14 ohm from the n half's pad and 0.24 ohm from the p half's.

The ports are given in the table below, each labelled in the top cell on its
metal at the block's edge, followed by the probe labels.

=============  =========  ======  =============================================
Label          Layer      Edge    Description
=============  =========  ======  =============================================
in_p, in_n     Metal5     lower   RF inputs, on the main coupling caps' plates
out_p, out_n   Metal3     upper   drain buses, on Metal3 and Metal4
iref           Metal3     right   pa_bias's iref track
en_main        Metal4     lower   dropped from pa_bias's track in the gap
en_aux         Metal4     lower   dropped from pa_bias's track in the gap
vdd            Metal4     lower   pa_bias's vdd entry
vss            Metal3     lower   pa_bias's vss bus at XNaux's sources
gate_main_p    Metal5             main gate line of the p side
gate_aux_p     Metal5             auxiliary gate line of the p side
rail_main      Metal5             replica gate plate on the axis
rail_aux       Metal4             rail_aux drop on the axis
replica_drain  TopMetal2          replica strap's leg over pa_bias
=============  =========  ======  =============================================

The routing is laid out round pa_core as sized, 87.87 um by 15.045 um. A
[core] size in design/pa_driver.toml that changes that footprint is refused
before any routing is drawn, with an error naming the core's sizes.

The block was 383.62 um by 46.23 um at commit 386f364. With the smaller
comparator of commit a52f07b, pa_bias is narrower and the top cell keeps its
height of 46.23 um (TOP_LEAST in diorite/blocks/pa_driver.py). signoff gives
it an area of 17176.8 um2 and a total wiring capacitance of 1485.9 fF (``rc``
extraction by Magic) in ``signoff run signoff/pa_driver.toml`` at commit
790814b, where pa_driver passed DRC, LVS with device sizes and extraction.
The per-net figures below come from the run at commit 386f364. The wiring capacitance of
each half's RF nets, summed by ``python3 -m diorite.wiring`` from the same
run's extracted netlist, is given in the table below.

=================  ============  ============
Net to vss         p side (fF)   n side (fF)
=================  ============  ============
in_p, in_n         12.12         12.03
node_main_p, _n    8.73          8.60
node_aux_p, _n     5.13          5.13
gate_main_p, _n    22.61         22.09
gate_aux_p, _n     16.50         15.27
out_p, out_n       98.51         98.51
=================  ============  ============

gate_aux_p carries 1.2 fF more than gate_aux_n because its neutralising route
runs at the level next to pa_core's vss bus.

--------------------------
13 Measured layout figures
--------------------------

The figures below are signoff's area and total wiring capacitance (``rc``
extraction by Magic), from ``signoff run signoff/primitives.toml`` and
``signoff run signoff/pa_driver.toml`` at commit 790814b. The reason for
each library size is given in tests/cases/primitive_sizes.toml. The three
cmim_array sizes that only the driver uses are signed off there as part of
pa_driver.

============================================  ==========  ============
Cell                                          Area (um2)  Wiring (fF)
============================================  ==========  ============
rf_nmos_w2u_l130n_nf51                        386.3       94.1
rf_nmos_w2u_l130n_nf16                        70.4        30.2
rf_nmos_w500n_l130n_nf1                       11.9        2.5
rf_nmos_w3u_l1u_nf64                          2130.2      137.1
rf_nmos_w3u_l130n_nf64                        830.7       162.9
guard_ring_ptap_w10u_h5u_width600n            70.5        0.0
guard_ring_ptap_w1u_h1u_width300n             2.8         0.0
guard_ring_ntap_w1100n_h1100n_width300n       4.8         0.3
guard_ring_ptap_w500u_h500u_width5u           260161.2    0.0
guard_ring_ntap_w500u_h1100n_width5u          5911.4      46.4
rppd_array_w1u_l2600n_n38_parallel_d1         588.6       49.9
rppd_array_w1u_l2600n_n5_parallel_d1          82.1        7.3
rppd_array_w500n_l500n_n1_parallel_d0         10.4        0.7
rppd_array_w6500n_l50u_n64_series_d2          26591.7     2455.2
mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k         1137.2      143.1
mirror_w4u_l2u_ratio1x4_d1_rdeg0              174.2       21.6
mirror_w1u_l500n_ratio1x2_d1_rdeg500          76.2        7.4
mirror_w10u_l5u_ratio16x8x8x8x8_d2_rdeg10k    12388.4     1165.9
cmim_array_w12250n_l12250n_nx2_ny2            691.7       14.0
cmim_array_w1145n_l1145n_nx1_ny1              5.5         0.7
cmim_array_w25u_l25u_nx8_ny8                  42189.2     436.8
pa_core                                       1322.0      281.4
pa_bias                                       10676.0     963.8
pa_driver                                     17176.8     1485.9
============================================  ==========  ============

In pa_core the wiring capacitance is 97.5 fF from each drain to vss, mostly
the drain bus, 5.4 fF from each main gate and 2.1 fF from each auxiliary gate
to its drain, summed by ``python3 -m diorite.wiring`` from the netlist of
``signoff extract signoff/pa_driver.toml pa_core`` at commit 790814b. The
two sides extract to equal values.
