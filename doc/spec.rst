CORDIAL specification
=====================

CORDIAL cells stand in ordinary sg13g2_stdcell rows of IHP SG13G2. They share the kit's rails,
ties, wells and implants at every cell edge, so a CORDIAL cell abuts a kit cell on either side
and in a flipped row. Every CORDIAL cell also carries a VDDL track on Metal2, which joins the
track of the next CORDIAL cell by abutment and ends at the edge of a kit cell.

The limits that sign-off applies are in ``signoff/cordial.limits.toml``, the locked part of this
specification. The corners, benches and the project's own rows are in ``signoff/cordial.toml``.

Row template
------------

Coordinates are in um in the cell's frame, with the origin at the lower left corner of the
boundary. W is the cell width. The numbers are held once, in ``layout/rows.py``, and every cell
generator draws through ``layout/template.py``.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - feature
     - layer
     - geometry
   * - boundary
     - prBoundary (189/4)
     - 0 to W by 0 to 3.78, W a multiple of 0.48 (site CoreSite)
   * - VSS rail
     - Metal1
     - y from -0.22 to 0.22, full width
   * - VDD rail
     - Metal1
     - y from 3.56 to 4.00, full width
   * - substrate tie
     - Activ in pSD
     - Activ y from -0.15 to 0.15, pSD y from -0.18 to 0.18 and x from -0.07 to W + 0.07,
       Cont 0.16 square at x = 0.16 + 0.48 k
   * - VDD well tie
     - Activ without pSD
     - y from 3.63 to 3.93 over every stretch of rail with VDD NWell below it, Cont as above
   * - VDD NWell
     - NWell
     - y from 1.75 to 4.17, x from -0.24 to at least 0.38 at the left edge and from W - 0.38 to
       W + 0.24 at the right edge
   * - PMOS implant
     - pSD
     - y from 1.76 to 3.60, x from -0.07 to W + 0.07 at the edges
   * - VDDL track
     - Metal2
     - y from 0.69 to 0.99, full width, pin VDDL (USE POWER, SHAPE ABUTMENT)
   * - VDDL NWell island
     - NWell
     - inside y from 0.39 to 1.56, at least 2.17 from each cell edge, at least 1.80 from every
       VDD NWell shape in any direction
   * - signal pins
     - Metal1
     - inside y from 1.30 to 3.30, each over a Metal2 track line x = 0.48 k with room for a Via1
   * - labels
     - Metal1 text (8/25), Metal2 text (10/25)
     - one per port, on the port's metal, in the top cell

The rails, ties, VDD NWell and pSD follow sg13g2_inv_1 and sg13g2_fill_1 as drawn in the kit's
GDS. The test ``tests/test_kit_rows.py`` reads both cells and compares each coordinate with
``layout/rows.py``, so a change in a kit release fails the test suite.

An NWell island on VDDL must keep 1.80 um of PWell to every NWell on another net (rule NW.b1).
Kit cells draw their NWell 0.39 um above the VDD edge, so a flipped row above places VDD NWell at
y = 3.39 in this cell's frame across its full width. The island must therefore end at y = 1.56 or
below, which puts it in the lower half of the cell next to the NMOS devices. Its lower limit of
0.39 keeps 0.24 um from the substrate tie (rule NW.f).

Each cell keeps the kit's VDD NWell profile at its edges with a strip that reaches x = 0.38, so
that the strip alone is 0.62 um wide and meets rule NW.a in a cell placed on its own. The island
keeps 1.80 um from that strip, measured diagonally from its lower corner at y = 1.75, which gives
2.17 um from each cell edge. Kit neighbours reach at most 0.30 um past their own edge
(sg13g2_dlhq_1 and sg13g2_slgcp_1, with sg13g2_o21ai_1 at 0.29 um and sg13g2_nor2b_1 and
sg13g2_nor2b_2 at 0.27 um), and the 2.17 um covers them. These five cells are in the abutment set
of the sign-off configuration, and ``tests/test_kit_rows.py`` measures the overhang of every kit
cell on both abutting sides. In the sign-off run of this specification, signoff's abutment check
placed the CORDIAL cells side by side with one another and with the eight kit cells of
``library.abuts`` in every pair and flip, and found no violation on 164 side-by-side junctions in
17 rows.

No VDD well tie is drawn above a stretch of rail that has no NWell below it, because an n+ tie on
the substrate there would be a diode to VDD.

The VDDL track keeps 0.47 um from the VSS rail and 2.57 um from the VDD rail, so the via stacks
that the block's power grid drops onto the rails cannot reach it. Kit cells draw no Metal2, so the track ends at the edge of a kit
cell. Metal2 is the router's vertical layer, so the track blocks vertical Metal2 across CORDIAL
cells only. Signal pins in the pin band above the track stay reachable from Metal2 and above.

Row cells
---------

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - cell
     - sites
     - contents
   * - cordial_fill_vddl_1
     - 1
     - rails, both ties, VDD NWell and pSD over the full width, the VDDL track; the tie's pSD
       reaches x = -0.11 and W + 0.11
   * - cordial_tap_vddl
     - 4
     - as the filler, with a Metal2 landing on the VDDL track from x = 0.48 to 1.44 and y = 0.69
       to 1.45, which takes two rows of Via2 from the block's Metal3 strap

A tie implant 0.62 um wide and 0.36 um high is short of the pSD minimum area of 0.25 um2 (rule
pSD.k) in a cell placed on its own, so the filler's tie implant reaches 0.11 um past each edge
instead of 0.07 um. In a row the extra reach lies over the neighbour's own tie implant and
changes nothing. Growing the implant upwards instead came within 0.18 um of the n+ Activ of
sg13g2_fill_1 in the abutment run (rule pSD.d).

Neither cell has a device, so neither has logic or timing. Their Liberty cells give the area and
the pg pins VDD, VDDL and VSS. The bench ``benches/rowcell.sp`` stands in for the logic and arcs
checks. It ramps VDDL on each cell and reports the charge drawn as the track's capacitance, and
the settled VDDL current as the track's leakage. The rows ``fill_vddl_track`` and
``tap_vddl_track`` hold the capacitance to at least half of the value that the extraction of the
drawn track gives, so a track that is missing or cut in the layout fails. The rows
``fill_vddl_leak`` and ``tap_vddl_leak`` hold the VDDL current below 1 pA, because nothing in
these cells connects to VDDL.

Tie cell
~~~~~~~~

cordial_tiehi_vddl holds a converter input at 1, with Y at the VDDL level. It has no island,
because an island with its clearances needs more than 10 sites. The pull-up MP1 sits in the VDD
NWell with its source on VDDL and its body on VDD, so VDD - VDDL reverse-biases it. Its gate is
driven low as in the kit's tie cells, so no gate is tied straight to a rail: the diode-connected
MN0 holds TD near VSS, TD turns MP0 on, MP0 pulls TH to VDD, and TH turns MN1 on, which holds TL,
the gate of MP1, at VSS. The schematic is ``cells/cordial_tiehi_vddl.cdl`` and the layout
generator ``layout/cordial_tiehi_vddl.py``, which reads every width and length from its ``SIZES``
table.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - supply
     - layer
   * - Y
     - output
     - VDDL
     - Metal1 on the track line x = 0.96, y from 1.33 to 3.15
   * - VDD, VSS
     - supply
     -
     - Metal1 rails
   * - VDDL
     - supply
     -
     - Metal2 track

.. list-table::
   :header-rows: 1
   :widths: 12 12 8 68

   * - device
     - W (um)
     - L (um)
     - reason
   * - MP1
     - 1.00
     - 0.13
     - A PMOS is strongest at the minimum length. The width sets the current that charges Y at
       power-up and the conductance that holds Y against its load. At 1.00 um MP1 sources 75 pA
       into Y at 0 V at tt_27C and 182 pA at ss_m40C. At 0.30 um it sources 23 pA. The upper
       half takes up to 1.12 um without a wider cell.
   * - MN0
     - 0.30
     - 0.13
     - Holds TD against the gate leakage of MP0 alone. TD settles at 32 mV at tt_27C and 0.19 V
       at ss_m40C, which leaves MP0 fully on with 1.17 V and 1.01 V from source to gate.
   * - MP0, MN1
     - 0.30
     - 0.13
     - Each drives one gate, so the smallest contacted width at the minimum length. MN1 at the
       minimum length is also all that the floorplan fits between the VDDL via and MN0.

The cell is 5 sites (2.40 um) wide, and the upper half sets the width. MP1 and MP0 share no net,
so they take two Activ runs 0.21 um apart, 1.83 um together. MP1's run starts at x = 0.30, so
that its Y column lies on the track line x = 0.96, and MP0's run ends at x = 2.13, 0.27 um from
the right edge. Four sites would leave 0.05 um from the Activ to each edge. MP1's VDDL column at
x = 0.45 drops in Metal1 onto a Via1 on the VDDL track, left of the NMOS strip. MN0's gate lies
under MP0's, so TD is one straight poly line. The VDD NWell, its pSD and both ties run over the
full width, as in the filler. ``tests/test_tiehi_layout.py`` checks the width limit of 6 sites
with an MP1 length just inside and just past it.

The bench ``benches/tie.sp`` loads Y with one converter input (an instance of cordial_lcmlc_x1
with A on Y) and takes the levels of VDDL and Y from the operating point, because Y charges from
currents of tens of pA. ``benches/tie.py`` prints VDDL minus Y as ``y_drop_mv``, which the locked
row tie_level holds to at most 5 mV. In the sign-off run of this specification, on the extracted
cells:

.. list-table:: VDDL minus Y with a converter input on Y
   :header-rows: 1

   * - corner
     - VDDL
     - VDDL - Y
   * - tt_27C
     - 0.20 V
     - -1.42 mV
   * - ss_m40C
     - 0.40 V
     - 0.0127 mV

At tt_27C the gates of the converter's cascodes MP1C and MP2C, whose channels sit near 1 V, leak
about 2.4 pA into A, which lifts Y above VDDL until MP1 carries the current back. The figure is
therefore negative there, and the bench lists it in ``as_printed``. At ss_m40C the converter
draws about 30 fA from A instead, and Y settles 12.7 uV below VDDL. MP1 conducts about 1.7 nS near VDDL at tt_27C, so
the 5 mV limit would take a load of about 8 pA. The [[cell]] entry of the sign-off
configuration states Y's 1 as ``vddl - 0.005``, the same 5 mV. With no load, Y sits 18 uV below
VDDL at tt_27C and 3.5 uV below it at ss_m40C (``char/characterise_tie.py``).

The figure was compared once with a second simulation in ``tests/test_tie.py``. On the schematics
at tt_27C and VDDL = 0.20 V, the bench gives -1.658 mV. The converter alone with A held at VDDL
pushes 2.437 pA into A, and the tie alone with that current fed into Y gives -1.672 mV. Stand-in
cells of a 2 Mohm pull-up and a current source give I x R with either sign of the current.

The Liberty gives the cell its area, the pg pins, pin Y with function "1" and related_power_pin
VDDL, and the leakage of the cell with Y open (9.37 pW at tt_27C and 1.46 pW at ss_m40C, from
``char/characterise_tie.py``). It is dont_use and dont_touch, because the floorplan script places
it beside the converter input that it holds, and a 1 at VDDL must never tie a VDD input. In the
sign-off run of this specification, signoff's drc, abutment, lvs, pex, lef and original checks
pass on the cell, and its liberty and logic checks pass at both CI corners, with VDDL biased to the
corner's ``vddl`` and Y's 1 taken from the [[cell]] entry.

Level converter
---------------

cordial_lcmlc_x1 is the low-voltage current-mirror level converter of "A 16 ns, 28 fJ Wide-Range
Subthreshold Level Converter Using Low-Voltage Current Mirror", Section 3.1 (Structure of LCM
LC). A swings between VSS and VDDL, and Z = A swings between VSS and VDD. One generator,
``layout/converter.py``, draws it and the two other converters (see Converter family), and writes
their schematics ``cells/<cell>.cdl`` from the same sizes and options. It reads every width,
length and finger count from its ``SIZES`` table, and the sizes come from the sizing study below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - supply
     - layer
   * - A
     - input
     - VDDL
     - Metal1 on the track line x = 7.68
   * - Z
     - output
     - VDD
     - Metal1 on the track line x = 11.52
   * - VDD, VSS
     - supply
     -
     - Metal1 rails
   * - VDDL
     - supply
     -
     - Metal2 track

The cell is 25 sites (12.00 um) wide. In the lower half, one NMOS strip holds MN2 and MN1 from
x = 0.20 to 3.57 in two Activ runs, each a single finger with its VSS column at the outer end and
its drain (BN, then B) at the inner one. The VDDL island runs from x = 5.57 to 8.46 and from
y = 0.39 to 1.51 and holds MP0 with its first AN column facing MN1, and an n+ tie that drops a
Via1 onto the VDDL track. MN0 and the output NMOS follow to the right. In the upper half, the
mirror and its cascodes sit in the left VDD NWell on one Activ run: MP2C and MP2 left of the VDD
column, then the three units of MP1 and MP1C. The output PMOS sit in the right VDD NWell, on the
same gates as the output NMOS, as in a kit inverter. A strip of VDD NWell under the VDD rail,
from y = 3.36, joins the two wells and carries the well tie over the full width, 1.85 um above
the island.

The width is set by the mirror strip and the island's clearances. The left VDD NWell ends
0.31 um past the mirror strip at x = 3.75, and the island keeps 1.80 um from it measured corner
to corner, which puts its left edge at 5.57. MP0's three fingers and the tie make the island
2.89 um wide. The right VDD NWell starts 1.79 um past the island, which again leaves 1.80 um
corner to corner, and the output stack follows. The NMOS strip and MN0 are shorter than the room
they have, so they do not set the width. The floorplan allows up to 25 sites, and
``tests/test_converter_layout.py`` checks a length of MN1 and MN2 just inside and just past that
limit.

Gates are joined in poly where the floorplan allows. MN2, MP0, MN0 and the cascodes share one A
rail, which is contacted once, over a VDDL column of MP0, under the A pin. MN1's gate has its
own bar, contacted over the VSS column at the right end of the NMOS strip, and that landing joins
MP0's first AN column in Metal1. MP2 and the units of MP1 share a bar under the VDD column, whose
landing joins B in Metal1. BN and AN run on two Metal2 trunks at y = 1.345 and 1.795, BN next to the VDDL
track because the mirror current that charges it is far larger than the current of MP0 that
charges AN. The A pin is reachable in Metal2 above y = 2.13.

Converter family
~~~~~~~~~~~~~~~~

``layout/converter.py`` draws three converters from one floorplan. Each variant names its sizes
and two options, the cascodes MP1C and MP2C and the stacked output, and the generator writes the
layout and the CDL from them. ``cells/table.txt`` lists every cell of the library, and the
Makefile, the layout and LEF writers, the Liberty writer and the block read it.

.. list-table::
   :header-rows: 1

   * - cell
     - circuit
     - sites
     - A, Z track lines
   * - cordial_lcmlc_x1
     - cascoded mirror, stacked output inverter, sizes of the sizing study
     - 25 (12.00 um)
     - 7.68, 11.52
   * - cordial_lcmlc_x4
     - as the x1, with four units each of MN2, MP2 and MP2C, and two stacks of the output
       inverter at 0.60 um per device (four times the x1's width)
     - 36 (17.28 um)
     - 12.00, 15.84
   * - cordial_cmlc_x1
     - the x1 without MP1C and MP2C (MP1 diode-connected, MP2 its plain mirror) and with an
       unstacked output inverter MP3 and MN3
     - 25 (12.00 um)
     - 7.68, 11.52

MN2, MP2 and MP2C of the x4 are units of the x1's size, so the ratio of the two pull-downs stays a
count (four units of MN2 against MN1 and a mirror gain of 12) and BN keeps the x1's edge rate
under four times the gate load. The four MP2C fingers have an Activ run of their own left of the
four MP2 fingers, so that the B bar under MP2 and MP1 crosses no cascode gate, and their shared
nodes (N2) are joined on Metal2 across the mirror. MN2's four fingers lie in one run with their
BN columns on the BN trunk.

The x4 is 36 sites wide, where two sites more than the x1 (27) were aimed at. The mirror strip
sets the width, as in the x1: the four units of MP2 and of MP2C add 4.3 um to it, and the island,
its two NWell clearances and the output stack follow unchanged apart from the output's second
stack. In this floorplan every PMOS lies in one row of the upper half, and the island with its
two clearances of 1.79 um and the well enclosures takes 7.1 um of that row, so the 9.5 um of
mirror and output PMOS alone leave no way to 12.96 um. The shortfall stands in
``signoff/pending``.

cordial_cmlc_x1 keeps the x1's footprint. The generator places its island where the x1's is, and
its output stack so that Z falls on the x1's column, so the two cells have the same width and
their A and Z pins on the same track lines, and one can replace the other in a placed block.

Sizing study
------------

The paper's sizing (Section 3.2.2, INWE-Aware Sizing) rests on hvt and lvt devices and on an
inverse narrow-width effect in 45 nm. Neither carries over, so the sizes were chosen again from a
sweep of the kit's PSP models and from simulations of the converter.

Narrow-width sweep
~~~~~~~~~~~~~~~~~~

``char/width_sweep.py`` runs ``benches/width_sweep.sp`` for sg13_lv_nmos and sg13_lv_pmos, single
finger, W from 0.15 um to 5 um, L of 0.13 um and 0.26 um as the study asks and also 0.39 um and
0.52 um, at \|VDS\| = 1.2 V, with the tt models at -40 C and 27 C and the ss models at -40 C. It
reports current per um of width at \|VGS\| of 0.2 V, 0.3 V and 0.4 V, and the threshold voltage at
\|ID\| = 100 nA x W/L. The data are in ``doc/data/width_sweep.csv`` and plotted in
``doc/width_sweep.png``. The last run made 264 ngspice runs in under 10 s on 8 cores.

.. list-table:: Current per um at \|VGS\| = 0.2 V and W = 0.30 um (nA/um)
   :header-rows: 1

   * - device
     - corner
     - L = 0.13
     - L = 0.26
     - L = 0.39
     - L = 0.52
   * - sg13_lv_nmos
     - tt_27C
     - 4.11
     - 42.4
     - 87.7
     - 117
   * - sg13_lv_nmos
     - ss_m40C
     - 0.0056
     - 0.103
     - 0.304
     - 0.508
   * - sg13_lv_pmos
     - tt_27C
     - 6.39
     - 2.85
     - 2.25
     - 1.92
   * - sg13_lv_pmos
     - ss_m40C
     - 0.0149
     - 0.0142
     - 0.0118
     - 0.0101

The models show no inverse narrow-width effect of the paper's kind. The NMOS threshold rises as
W shrinks to 0.2 um to 0.3 um (0.352 V at 5 um and 0.394 V at 0.3 um, tt_27C, L = 0.13 um) and
falls back by 15 mV to 18 mV at 0.15 um, and current per um is lowest near 0.2 um to 0.3 um and
still rising at 5 um. The PMOS threshold is highest at 0.2 um and nearly flat from 1 um. The
larger effect is the NMOS reverse short-channel effect: at \|VGS\| = 0.2 V the current per um grows
about ten times from L = 0.13 um to 0.26 um and again 2.8 times to 0.52 um, at both corners, and
the current at VGS = 0 grows with it. A long NMOS is therefore both stronger in subthreshold and
leakier, and the architecture's premise that a long channel cuts the leakage of MN1 and MN2 does
not hold in this kit. The PMOS is strongest at the minimum length.

The sweep was compared once with a separately written ``.op`` deck that raises source and bulk
instead of lowering the gate (sg13_lv_pmos, tt_27C, W = 0.15 um, L = 0.13 um, VGS = 0.3 V: both
64.33 nA/um; sg13_lv_nmos, ss_m40C, W = 0.3 um, L = 0.26 um, VGS = 0.2 V: 0.1034 and 0.10344
nA/um). That comparison runs in ``tests/test_width_sweep.py``.

Sizes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 12 6 6 64

   * - device
     - W x fingers (um)
     - L (um)
     - m
     - reason
   * - MP0
     - 0.50 x 3
     - 0.13
     - 3
     - MP0 charges AN from VDDL after a falling edge of A. A PMOS is strongest at the minimum
       length, the island's height allows 0.50 um, and a fourth finger would need a 26th site.
   * - MN0
     - 0.30 x 1
     - 0.39
     - 1
     - Discharges AN. At \|VGS\| = 0.2 V one finger at 0.39 um carries about ten times the
       current of two at 0.13 um (width sweep, tt_27C).
   * - MN1, MN2
     - 0.45 x 1
     - 0.90
     - 1
     - One device size, so that the ratio of their leakages is a count at every corner (see
       Matched units). MN1 carries the reference current and MN2 pulls BN down after a rising
       edge of A. W/L = 0.5 gives the A-low current at the top of the span that iref_top_tt and
       iref_top_ss ask for, and 0.45 um is near the widest whose leakage, drawn once through MP1
       and three times through MP2 with A high, keeps the A-high static power under
       static_power_ahigh_tt.
   * - MP1
     - 0.60
     - 3 x 0.30
     - 1
     - The diode of the mirror, three units of MP2's size in series, so that the mirror gain is
       three at every corner.
   * - MP2
     - 0.60
     - 0.30
     - 1
     - The unit of the mirror. Its gate area sets the mismatch of the gain, and with MP1's
       units it sets the capacitance of B, which slows the rising edge at the lowest VDDL (see
       Matched units).
   * - MP1C, MP2C
     - 0.60
     - 0.13
     - 1
     - The cascodes stay on in both input states, so the minimum length, at the width of the
       mirror's Activ run.
   * - MP3, MP3C, MN3, MN3C
     - 0.30
     - 0.13
     - 1
     - The stacked output inverter switches between the rails. The smallest contacted width keeps
       the load on BN low and still drives 100 fF well within the half period.

Every transistor has W = 0.30 um or more, because the strips of ``layout/devices.py`` put a
contact in every finger.

Reference current and falling delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With A held low the reference current of MN1 is the main static current, and it charges BN
through the mirror after a falling edge of A. ``char/sizing_trade.py`` resizes MN1 in copies of
the schematic (never the file itself), and at each corner's ``vddl`` measures the reference
current from the operating point with A held low and the delays of Z at 1 MHz with 1 ns edges and
100 fF, judged in the last of four periods. These are schematic runs without wiring. The data are
in ``doc/data/sizing_trade.csv``. The last run made 132 ngspice runs in about 8 minutes on 6
workers, beside other runs. The study resizes MN1 alone, while the layout keeps MN1 and MN2 one
size (see Matched units), because the reference current and the falling delay rest on MN1.

.. list-table:: MN1 against the reference current and the falling delay (A falling to Z falling)
   :header-rows: 1

   * - MN1
     - tt_27C, 0.20 V: current
     - falling delay
     - ss_m40C, 0.40 V: current
     - falling delay
   * - 0.30 x 1, L = 0.90
     - 37.3 nA
     - 193 ns
     - 301 nA
     - 148 ns
   * - 0.45 x 1, L = 0.60
     - 46.3 nA
     - 194 ns
     - 441 nA
     - 153 ns
   * - 0.45 x 1, L = 0.90 (chosen)
     - 51.8 nA
     - 198 ns
     - 490 nA
     - 158 ns
   * - 0.45 x 1, L = 1.20
     - 51.3 nA
     - 207 ns
     - 481 nA
     - 165 ns
   * - 0.60 x 1, L = 0.90
     - 67.3 nA
     - 205 ns
     - 690 nA
     - 168 ns
   * - least that gives full swing
     - 3.94 nA
     - 357 ns
     - 2.64 nA
     - 356 ns

At tt_27C the falling delay moves little across the table (193 ns to 207 ns). At ss_m40C it is
shortest at about 0.22 times the chosen drive (136 ns at 113 nA) and grows again above that,
because MN1's gate loads AN, which MP0 charges from VDDL. The chosen MN1 draws 13 times the
least current at tt_27C and 186 times at ss_m40C, so the reference current is not what limits
the lowest VDDL (see Matched units). A smaller MN1 would save static power, but its W/L also
sets the A-low current at the top of the span, which rows iref_top_tt and iref_top_ss hold. The
least current of the study on the earlier sizes (9.14 nA and 11.5 nA), rounded up, is the lower
bound of the project's rows iref_min_tt (10 nA) and iref_min_ss (12 nA). Their upper bounds
iref_max_tt (90 nA) and iref_max_ss (680 nA) are twice the current of the earlier sizes, rounded
up, and the chosen sizes draw 51.7 nA and 490 nA. One reference current of the study is compared
with a separately written DC sweep of VDDL at tt_27C and the corner's VDDL, within 1%, in
``tests/test_sizing_trade.py``.

Matched units
~~~~~~~~~~~~~

With VDDL and A at 0 V, BN rests where MN2's leakage meets MN1's leakage copied through the
mirror, and the margin of that state is ln R, with R = (mirror gain x MN1 leakage) / (MN2
leakage) (see Power-down yield). The earlier sizes made both ratios of unlike devices: the gain
from MP1 at L = 0.49 um against MP2 at 0.26 um, and MN1 at 0.39 um against MN2 at 0.28 um. The
kit's reverse short-channel effect moves the threshold of a short device differently from that
of a long one at each process corner and temperature, so each ratio, and with it the mean of
ln R, moved by corner. A separately written deck that meters each device of the mirror and both
pull-downs with BN held at VDD/2, on the kit's models without mismatch, gave these ratios at
27 C:

.. list-table:: Mirror gain and leakage ratio of the pull-downs at 27 C, VDDL absent
   :header-rows: 1

   * - process
     - earlier sizes: gain
     - MN1 / MN2
     - lengths doubled, MP2 1.5 times wider: gain
     - MN1 / MN2
     - three units of one size: gain
     - MN1 / MN2
   * - tt
     - 1.60
     - 2.11
     - 2.32
     - 1.42
     - 3.06
     - 1.22
   * - ss
     - 1.54
     - 2.46
     - 2.67
     - 1.57
     - 3.13
     - 1.23
   * - ff
     - 1.56
     - 2.02
     - 1.88
     - 1.34
     - 3.04
     - 1.21
   * - sf
     - 2.28
     - 2.32
     - 2.42
     - 1.52
     - 3.30
     - 1.25
   * - fs
     - 1.31
     - 2.00
     - 2.32
     - 1.35
     - 3.02
     - 1.19

The middle columns are the review's probe with MN1, MN2, MP1 and MP2 at twice their length and
MP2 and MP2C 1.5 times wider. Its gain is lowest at ff (1.88 against 2.32 to 2.67), and that is
why the probe still flipped samples at ff 27 C and ff -40 C while it closed the other corners. In the last columns MP2 is three parallel
units of MP1's size (0.30 x 0.98 um) and MN1 and MN2 are alike (0.30 x 0.78 um, two fingers
each). The gain is then the count, a little above it because MP2 works at a larger drain
voltage than the diode, and MN1 leaks about 1.2 times MN2 because its drain sits higher. The
deck is a study of this specification and is not kept in the project.

The sizes therefore make both ratios counts of one device size: MN1 and MN2 are one size, and
MP1 is three units of MP2's size in series. The layout generator refuses sizes that break
either pair. On the extracted cell the nominal ln R (``benches/powerdown.py`` with
``mismatch_scale`` = 0) then spans 1.36 to 1.64 over the five processes at 27 C and 1.33 to
1.42 at 125 C, against 0.97 to 1.65 and 0.83 to 1.20 for the earlier sizes. At -40 C it is
higher, 1.72 at fs to 3.89 at sf, because the gate tunnelling of the cascode MP1C adds to MN1's
leakage at B, is copied by the mirror, and outweighs the subthreshold leakage at the slow
corners.

The mismatch of ln R is that of the four devices of the ratio. In subthreshold, a threshold
shift of sigma_Vth moves a current by sigma_Vth / (n Ut), and the kit gives sigma_Vth =
3.9 mV um / sqrt(W L) for sg13_lv_nmos and 2.2 mV um / sqrt(W L) for sg13_lv_pmos, so a larger
gate area narrows ln R. Three kinds of row hold the size of MN1 and MN2 against it. The A-low current at
the top of the span (iref_top_tt, iref_top_ss) needs a W/L of MN1 near 0.5 or more. The A-high
static power (static_power_ahigh_tt) is MN1's leakage times one plus the gain, and the leakage
per um of width hardly falls with length in this kit. The rising edge at 0.20 V needs MN2's
current against the mirror: after a rising edge of A, B relaxes towards VDD only as fast as the
diode's own current charges it, and until then MP2 keeps pushing BN up, by a charge that grows
with the gain and with the gate area of the mirror's units. A larger gain therefore widens the
margin with VDDL absent and narrows the margin of the rising edge at the lowest VDDL.

Each candidate below was judged over the sample counts of the sign-off runs (1000 samples at a
process corner, 300 at 0.20 V), with the seeds that signoff uses, at the corners its row names. "Drawn" candidates were drawn by the layout generator and extracted with ``make
extract``, "edited" ones changed the devices of the earlier extracted netlist. The runs called
``benches/powerdown.py`` and ``benches/swing.sp`` directly with the header that signoff writes
for each corner and seed. On the earlier sizes this gave signoff's own counts at fs_27C (18
samples with Z high, 43 over the current bound, 48 failing). ``benches/powerdown.py`` refuses a
run whose operating point did not converge, while the candidates' swing runs read the levels of
Z without the log check of ``benches/swing.py``. Only the chosen sizes were judged at 0.20 V by
signoff itself (see Lowest VDDL). A change of sizes reorders the extracted devices and with them
the draws, so the candidates are compared by counts and by the mean and sigma of ln R, not
sample by sample. The static figures are nominal operating points,
taken before ss_m40C moved to 0.40 V: at 0.20 V (tt_27C) and 0.41 V (ss_m40C) for the A-low
current and the A-high static power, and at 0.41 V and 0.61 V for the top of the span. The
lowest VDDL of the chosen sizes comes from ``char/vddl_min_samples.py`` (see Lowest VDDL), and
its delays from ``benches/compare.sp`` at each corner's recorded VDDL (see Comparison with
sg13g2_buf_1), and those of the earlier sizes from the same bench at 0.21 V and 0.41 V.
Where a cell of the table says "not run", the candidate was set aside on the rows it failed or
on the figures already in its row.

.. list-table:: Candidates
   :header-rows: 1

   * - candidate
     - sites
     - power-down, failing samples of 1000 at each corner
     - ln R at fs_27C, mean / sigma
     - fs_27C at 1.5 times the mismatch, failing of 1000
     - lowest VDDL over 300 samples, tt_27C / ss_m40C
     - A-low current, tt_27C / ss_m40C (nA)
     - A-low current at the top of the span, tt_27C / ss_m40C (nA)
     - A-high static power, tt_27C / ss_m40C (pW)
     - delay at the recorded VDDL, 100 fF, rising / falling, tt_27C / ss_m40C (ns)
   * - earlier sizes, drawn
     - 23
     - 4 (sf_125C) to 70 (fs_m40C), 359 in all (71 with Z high)
     - 0.967 / 0.479
     - 78 with Z high, 106 over the current bound
     - 0.21 V / 0.41 V
     - 44.3 / 450
     - 3477 / 9196
     - 325 / 2.0
     - 167 / 232, 29.9 / 176
   * - lengths doubled, MP2 and MP2C 1.5 times wider, edited
     - not drawn
     - ff_27C 14, ff_m40C 46, fs_27C 3, tt_27C 3 (four corners run)
     - 1.142 / 0.343
     - not run
     - not run
     - 71.7 / 709 (iref_max_ss fails)
     - 3041 / 6898
     - 607 / 2.5
     - not run
   * - MN1 and MN2 0.30 x 1.20, mirror gain 4 with 0.50 x 0.30 units, edited
     - not drawn
     - not run
     - not run
     - not run
     - 0 of 300 fail at 0.20 V, tt_27C; ss_m40C not run
     - 37.0 / 356
     - 1274 / 3471 (iref_top_tt and iref_top_ss fail)
     - 518 / 2.9
     - not run
   * - MN1 and MN2 0.30 x 1.60, mirror gain 4 with 0.60 x 0.30 units, drawn
     - 26
     - not run
     - not run
     - not run
     - not run
     - 35.2 / 331
     - 1067 / 2948 (iref_top_tt and iref_top_ss fail)
     - 507 / 3.2
     - not run
   * - MN1 and MN2 0.38 x 0.76, mirror gain 4 with 0.60 x 0.30 units, drawn
     - 26
     - 0 at every corner
     - 1.663 / 0.349
     - 1 (over the current bound)
     - above 0.20 V (2 of 300 fail there) / not run
     - 43.3 / 479
     - 1970 / 5535
     - 617 / 3.2
     - not run
   * - MN1 and MN2 0.45 x 0.90, mirror gain 3 with 0.60 x 0.30 units, drawn (chosen)
     - 25
     - 0 at every corner
     - 1.374 / 0.327
     - 9 (3 with Z high, 8 over the current bound)
     - 0.20 V / 0.40 V
     - 51.7 / 600
     - 2153 / 6299
     - 593 / 3.1
     - 169 / 236, 24.1 / 205

MN2 limits the rising edge at the lowest VDDL. In the candidate with a mirror gain of 4, the two
samples that miss at 0.20 V (144 and 238) have the weakest MN2 of the 300, 16.8 nA and 21.1 nA
with A high and BN held at VDD/2 against a median of about 38 nA, and 400 ns after the edge BN
is still at 0.54 V while B has risen only to 0.96 V. The chosen sizes take a gain of 3 and a
wider MN2, which converts every sample from 0.20 V, at the cost of the scaled-sigma rows, which
fail in 9 of 1000 samples where the gain of 4 fails in 1. The two margins pull the gain in
opposite directions, and power-down at every corner and conversion from 0.20 V are both held
only by the smaller gain.

Static current and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Static figures come from one of two methods. Where every node of the cell has a DC path they are
taken from the operating point, and where a net has none, as with the cascode gates of the
planted fault cascode_gate_open, they are taken from a long transient that settles the cell from
two starts.

.. list-table:: Static figures and their method
   :header-rows: 1

   * - figures
     - method
     - bench
   * - static_agreement, iref_min_tt, iref_min_ss, iref_max_tt, iref_max_ss and the same rows of
       the x4 and the reference
     - operating point and DC sweep
     - ``benches/static.sp`` with ``benches/static_dc.sp``
   * - powerdown_z_lcmlc_x1 and the rows of the power-down yield
     - three operating points of one run
     - ``benches/powerdown.py``
   * - tie_level
     - operating point
     - ``benches/tie.sp``
   * - static power of the comparison with sg13g2_buf_1
     - operating point
     - ``benches/compare.sp``
   * - Liberty leakage of both cells
     - operating point
     - ``char/characterise.py``, ``char/characterise_tie.py``
   * - static_power_ahigh_tt, static_power_ahigh_ss, iref_top_tt, iref_top_ss and the same rows of
       the x4 and the reference
     - settled from two starts
     - ``benches/settled.py``

An operating point counts only when ngspice converged on it. Every bench that takes one meters
each terminal of the cell, and ``benches/convergence.py`` refuses the run when ngspice's log shows
its fallback (the lines "Warning: source stepping failed" and "Note: Transient op started") or a
failed analysis, quoting ngspice's lines, or when the currents into the cell do not sum to zero
within 0.01 pA plus 1 ppm of the largest terminal current. A gmin stepping failure that source
stepping then mends is a converged point, and ``benches/powerdown.py`` admits ngspice's warning of
that failure while every other warning still refuses its run. In the sign-off run of this
specification the sums stay below 0.001 pA. ngspice's strict_errorhandling does not turn the fallback into an error in
ngspice 45 (the exit status stays 0), so the refusal reads the log. The characterisation steps
apply the same two checks through ``char/ngspice_batch.py``, and the transient benches apply the
log check to the operating point that starts each transient.

``benches/static.sp`` takes the operating point with A held low and held high at the corner's
``vddl`` and 0.20 V above it, and ``benches/static_dc.sp``, written separately, sweeps VDDL over
the same span with A held. ``benches/static.py`` prints both and their largest difference in
percent, where a difference below 0.1 pA counts as 0 (row static_agreement, at most 5%). The
agreement check was compared once with stand-in cells of known currents in
``tests/test_static.py``, which also holds cases just either side of 5% and of the 0.1 pA floor.

``benches/settled.py`` runs as a command bench. It reads the extracted netlist that signoff
writes, starts every internal net of the cell (and Z) once at VSS and once at VDD with ``.ic``,
and runs a 1 s transient in each of the five states: A low and A high at the corner's ``vddl``
and 0.20 V above it, and VDDL absent (VDDL and A at 0 V). The run integrates by Gear's method
from a first step of 1 ns, with steps of at most 1 ms. With the trapezoidal rule and a first step
of a tenth of a millisecond the run stopped at its initial timepoint ("Timestep too small") on the
open-cascode fault of other sizes (MN1 at L = 0.52 um and MN2 at L = 0.30 um, at ss_m40C), and
smaller first steps alone still stopped part way. That extracted netlist is kept as
``tests/cases/settled/cascode_gate_open_mn1_052_mn2_030.spice``, and ``tests/test_settled.py``
settles it from both starts and shows that the earlier start stops on it. Each terminal current is averaged over
the second half of the run. The two starts must agree within 1% or 0.1 pA for every current and
within 1 mV for Z, and each state's currents must sum to zero within ngspice's own transient
tolerance (1 pA plus 1e-3 of the largest current). The bench prints the mean of the two starts,
the static power (VDD and VDDL current times voltage) and the widest difference between the
starts. On the design the settled currents equal those of the operating point within 0.01%. The
gates left open by the planted fault settle where their tunnelling currents balance, on the
earlier sizes about 0.86 V and 1.11 V with A low and 1.08 V and 0.38 V with A high at tt_27C. In a study with separately
written decks on the fault's extracted netlist, the two starts agreed within 0.1% after 0.1 s at
tt_27C, while at ss_m40C the A-high VDD current still differed by 11% after 0.1 s and agreed
within 0.05% after 1 s, which sets the length of the run.

.. list-table:: Settled static currents of the extracted cell and of the open-gate faults
   :header-rows: 1

   * - corner
     - state
     - VDDL
     - VDD current
     - VDDL current
     - VDD current, gates open
     - VDD current, gates joined
   * - tt_27C
     - A low
     - 0.20 V
     - 51.7 nA
     - 26.5 pA
     - 41.8 nA
     - 30.2 nA
   * - tt_27C
     - A high
     - 0.20 V
     - 489 pA
     - 31.4 pA
     - 1083 pA
     - 462 pA
   * - tt_27C
     - A low
     - 0.40 V
     - 1.94 uA
     - 33.4 pA
     - 914 nA
     - 89.5 nA
   * - tt_27C
     - A high
     - 0.40 V
     - 476 pA
     - 37.8 pA
     - 1078 pA
     - 461 pA
   * - tt_27C
     - VDDL absent
     - 0 V
     - 256 pA
     - -0.103 pA
     - 516 pA
     - 380 pA
   * - ss_m40C
     - A low
     - 0.40 V
     - 490 nA
     - 0.156 pA
     - 87.4 nA
     - 1.22 nA
   * - ss_m40C
     - A high
     - 0.40 V
     - 2.66 pA
     - 0.016 pA
     - 8.16 pA
     - 2.06 pA
   * - ss_m40C
     - A low
     - 0.60 V
     - 5.85 uA
     - 0.811 pA
     - 93.8 nA
     - 1.22 nA
   * - ss_m40C
     - A high
     - 0.60 V
     - 2.14 pA
     - 0.021 pA
     - 8.13 pA
     - 2.06 pA
   * - ss_m40C
     - VDDL absent
     - 0 V
     - 4.26 pA
     - -0.013 pA
     - 10.7 pA
     - 45.5 pA

A negative current flows out of the cell. With VDDL absent the VDDL pin carries the leakage of
the island back into the source. The A-low current grows 38 times over the span at tt_27C and 12
times at ss_m40C. The datasheet plot of static power in both input states up to VDDL = 0.90 V is
not built yet.

At the corner's own VDDL the reference current is limited by MN1, whose gate sees only VDDL, so
the half-on cascodes of the open-gate fault still pass most of it at tt_27C (41.8 nA against
51.7 nA). At ss_m40C it falls to 87.4 nA, still above the least current of the row iref_min_ss.
The open gates show in the A-high static power, which the fault raises 2.2 times at tt_27C
(1306 pW against 593 pW) and 3.1 times at ss_m40C (9.80 pW against 3.19 pW), and in the A-low
current at the top of the span, where MN1 asks for microamps that the throttled cascodes cannot
pass (2.1 times lower at tt_27C and 62 times lower at ss_m40C). With both gates joined on one
floating net (``tests/faults/cascode_gate_joined.patch``) both cascodes are throttled alike and
the mirror stays balanced. The A-high static power then falls a little (561 pW at tt_27C,
2.47 pW at ss_m40C), while the A-low current at the top of the span falls 22 times at tt_27C
(89.5 nA) and about 4800 times at ss_m40C (1.22 nA). Four project rows bound these figures, each
for a reason of its own:

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - reason
   * - static_power_ahigh_tt
     - at most 650 pW
     - twice the 325 pW of the earlier sizes at the corner's ``vddl``, as for iref_max_tt, so that
       a change that doubles the static power fails CI; the chosen sizes draw 593 pW
   * - static_power_ahigh_ss
     - at most 4.1 pW
     - twice the 2.05 pW of the earlier sizes, as for iref_max_ss, for the same reason; the
       chosen sizes draw 3.19 pW
   * - iref_top_tt
     - 1540 nA to 6160 nA
     - the datasheet gave the A-low current at the top of the span as 3.08 uA at 0.40 V, which
       must hold within a factor of 2, and the falling delay at the top of the span rests on it;
       the chosen sizes give 1.94 uA at 0.40 V
   * - iref_top_ss
     - 4250 nA to 17000 nA
     - as iref_top_tt, for the datasheet's 8.51 uA at 0.60 V; the chosen sizes give 5.85 uA

The open-gate fault fails all four rows, and the joined one both iref_top rows. The [[fault]]
entries cascode_gate_open_tt and cascode_gate_open_ss point at static_power_ahigh_tt and
iref_top_ss, and cascode_gate_joined_tt and cascode_gate_joined_ss at iref_top_tt and
iref_top_ss. In the runs of the table each of the four fails the row of its entry (1306 pW,
93.8 nA, 89.5 nA and 1.22 nA). The figures of the table come from ``signoff sim
signoff/cordial.toml settled`` at each corner, on the design and on copies of the project with
each patch applied and ``make cells extract`` run. The two starts of the settled bench agree
within 0.01% on every run of the table except the joined fault at ss_m40C, where the A-low VDD
current differs by 0.62%, inside the bench's 1%.

The planted fault cascode_gate_vss ties both cascode gates to VSS instead. The cascode gates see
at most VDDL while their sources sit near 1 V, so both cascodes are fully on with the gates at A
or at VSS, and the A-low currents equal those of the design at both ends of the span. The A-high
VDD current rises by 3.5% at tt_27C (506 pA against 489 pA), which leaves the A-high static power
at 613 pW, inside static_power_ahigh_tt, but 2.2 times at ss_m40C (5.96 pA against 2.66 pA), where
the A-high static power reaches 7.16 pW against the 4.1 pW of static_power_ahigh_ss. Its
[[fault]] entry points at that row. With the earlier sizes the same fault raised it to 2.99 pW
only, inside the bound, and stood as a listed miss.

The static and settled benches hold all three converters, and ``benches/static.py`` takes the
largest difference of static_agreement over every converter and input state. The x4 and the
reference have rows of their own on the x1's rules, named with the cell's short name
(iref_min_lcmlc_x4_tt, static_power_ahigh_cmlc_x1_ss and so on). The least reference current keeps
the x1's bounds of 10 nA and 12 nA, because MN1 is the same device in every converter. The other
bounds are twice each cell's own figure below, or a factor of 2 either side of it at the top of
the span. The figures come from ``signoff sim signoff/cordial.toml static settled --corner
tt_27C,ss_m40C`` on the extracted cells, in which every row of the two cells is met.

.. list-table:: Settled static power of the x4 and the reference
   :header-rows: 1

   * - cell
     - corner
     - A low, vddl
     - A high, vddl
     - A low, vddl + 0.20 V
     - A high, vddl + 0.20 V
     - VDDL absent
   * - cordial_lcmlc_x4
     - tt_27C
     - 62.6 nW
     - 1956 pW
     - 2.33 uW
     - 1906 pW
     - 831 pW
   * - cordial_lcmlc_x4
     - ss_m40C
     - 588 nW
     - 13.5 pW
     - 7.03 uW
     - 11.3 pW
     - 17.4 pW
   * - cordial_cmlc_x1
     - tt_27C
     - 62.1 nW
     - 605 pW
     - 2.33 uW
     - 612 pW
     - 304 pW
   * - cordial_cmlc_x1
     - ss_m40C
     - 588 nW
     - 1.91 pW
     - 7.04 uW
     - 1.92 pW
     - 1.56 pW

With A low every converter draws the reference current of MN1, which is one device in all three,
so the three A-low columns agree within 1%. With A high the x4, which has four times the x1's
MN2, MP2 and MP2C and of its output stack, draws 3.3 times the x1's power at tt_27C (1956 pW
against 593 pW). The reference draws about as much as the x1 at tt_27C (605 pW) and 0.6 times
as much at ss_m40C (1.91 pW against 3.19 pW). No run here splits these currents by device.

signoff draws the mismatch samples of a row that names no corners at tt_27C alone, so the locked
row powerdown_z_lcmlc_x1 is judged there over its 30 samples, with the power-down bench of the
next section. In the runs of the power-down table Z stays below 0.07 uV at tt_27C over those
samples (seeds 1 to 30) and below 0.32 uV over all 1000. The power-down state at every process
corner is judged by the yield rows.

Power-down yield
~~~~~~~~~~~~~~~~

With VDDL and A at 0 V and VDD on, MN1 and MN2 are both off, and BN rests where MN2's leakage
meets MN1's leakage copied through the mirror. Z is 0 only while the pull-up wins. The state is a
ratio of subthreshold leakages, R = (mirror gain x MN1 leakage) / (MN2 leakage), that mismatch
spreads, and a library instance count multiplies every share of samples that flips, so it is
judged as a yield. The rows below hold at each of the sixteen process corners (tt, ss, ff, sf and
fs at -40 C, 27 C and 125 C, and tt at 150 C) in every one of 1000 samples, drawn by signoff
with the seeds 1 to 1000.

.. list-table:: Rows of the power-down yield
   :header-rows: 1

   * - row
     - figure
     - bound
   * - powerdown_z_lcmlc_x1
     - Z
     - at most 0.12 V, the bound of the locked row powerdown_z_lcmlc_x1
   * - powerdown_ivdd_lcmlc_x1
     - VDD current over the nominal power-down current of the corner
     - at most 30
   * - powerdown_margin_mean_lcmlc_x1, powerdown_margin_sigma_lcmlc_x1
     - ln R
     - none, the mean and sigma are recorded
   * - the same four rows with the suffix _scaled
     - as above, at fs_27C with the kit's MOS mismatch deviations times 1.5
     - as above

The bench ``benches/powerdown.py`` runs as a command bench, once for each corner and sample, and
takes three operating points of one draw in one ngspice run. The first is the sample itself and
gives Z, BN and the current at each terminal. For the second, BN is held at VDD/2 through a
resistor that is 1e18 ohm during the first point and 1 ohm here. The bench writes a copy of the
extracted netlist with a 0 V source between BN and each device whose drain or source is BN (MN2
and MP2C), and these sources meter the pull-down and the pull-up current. The margin ln R is the
natural log of the pull-up current over the pull-down current. For the third, the kit's MOS
mismatch deviations (the sg13g2_lv_*_mm parameters) are set to 0 with ``alterparam`` and the
circuit is reset, which gives the nominal cell of the corner and its VDD current. Each operating
point must pass the checks of ``benches/convergence.py``. A corner parameter ``mismatch_scale``
multiplies the kit's deviations, which the bench reads from the kit's sg13g2_moslv_mismatch.lib
and writes as ``.param`` lines after the model libraries.

The yield corners belong to a configuration of their own, ``signoff/cordial_yield.toml``, which
``make signoff`` runs after ``signoff/cordial.toml``. Every row of the locked limits that names no
corners would run at each corner of ``signoff/cordial.toml`` and would ask there for a recorded
VDDL, and the logic, liberty and arcs checks would ask for a Liberty. The power-down state needs
neither, so the yield configuration is of kind analog, which judges the layout, its extraction and
the rows without a Liberty. It cannot include the locked limits, whose kind is cells, so it
repeats the 0.12 V bound of the locked row.

The bound on the VDD current fails a sample whose BN sits near mid-rail while Z is still below
0.12 V, with the output stack conducting. With BN held at VDD/2 the cell draws at least 65 times
the nominal current of its corner in every sample of the run below (the least at fs_125C, 87 at
ff_125C and 96 at tt_150C, far more at 27 C and -40 C), so the bound of 30 leaves a factor of 2
for a BN a little off mid-rail. With the earlier sizes the same bound also failed samples at
-40 C whose BN stayed well above mid-rail, because the nominal BN sat at 0.97 V at ss_m40C and
the output stack's leakage rises about ten times for every 60 mV that BN falls. With the matched
units the nominal BN sits at 1.16 V or more at every corner, and no sample of the run draws more
than 1.8 times the nominal current except at fs_m40C (18.5 times) and ff_m40C (9.8 times), in
the sample of least ln R.

The table comes from the runs of the candidate table (see Matched units), which call
``benches/powerdown.py`` with the header that signoff writes for each corner and seed, on the
extracted netlist of the chosen sizes, with the least ln R and the nominal current read from
each sample's output. A sample fails when it misses either bound.

.. list-table:: Power-down over 1000 samples at each corner
   :header-rows: 1

   * - corner
     - Z above 0.12 V
     - current above 30 times nominal
     - failing samples
     - ln R, mean
     - ln R, sigma
     - ln R, least
     - nominal VDD current
   * - tt_m40C
     - 0
     - 0
     - 0
     - 2.442
     - 0.348
     - 1.186
     - 17.16 pA
   * - tt_27C
     - 0
     - 0
     - 0
     - 1.437
     - 0.321
     - 0.381
     - 255.5 pA
   * - tt_125C
     - 0
     - 0
     - 0
     - 1.364
     - 0.243
     - 0.574
     - 11.65 nA
   * - tt_150C
     - 0
     - 0
     - 0
     - 1.357
     - 0.224
     - 0.629
     - 24.76 nA
   * - ss_m40C
     - 0
     - 0
     - 0
     - 3.528
     - 0.347
     - 2.258
     - 4.257 pA
   * - ss_27C
     - 0
     - 0
     - 0
     - 1.504
     - 0.320
     - 0.430
     - 39.09 pA
   * - ss_125C
     - 0
     - 0
     - 0
     - 1.371
     - 0.245
     - 0.569
     - 2.72 nA
   * - ff_m40C
     - 0
     - 0
     - 0
     - 1.868
     - 0.366
     - 0.596
     - 85.33 pA
   * - ff_27C
     - 0
     - 0
     - 0
     - 1.410
     - 0.321
     - 0.371
     - 1.518 nA
   * - ff_125C
     - 0
     - 0
     - 0
     - 1.363
     - 0.234
     - 0.610
     - 44.74 nA
   * - sf_m40C
     - 0
     - 0
     - 0
     - 3.899
     - 0.333
     - 2.709
     - 19.17 pA
   * - sf_27C
     - 0
     - 0
     - 0
     - 1.653
     - 0.301
     - 0.628
     - 136.4 pA
   * - sf_125C
     - 0
     - 0
     - 0
     - 1.431
     - 0.238
     - 0.648
     - 6.461 nA
   * - fs_m40C
     - 0
     - 0
     - 0
     - 1.753
     - 0.394
     - 0.375
     - 26.42 pA
   * - fs_27C
     - 0
     - 0
     - 0
     - 1.374
     - 0.327
     - 0.306
     - 580.2 pA
   * - fs_125C
     - 0
     - 0
     - 0
     - 1.333
     - 0.242
     - 0.547
     - 21.9 nA

No sample fails at any corner. The least ln R of every corner comes from the same draw (seed
173), 0.306 at fs_27C. The mean of ln R stands 4.2 (fs_27C) to 11.7 (sf_m40C) of its sigmas
above zero. Twelve corners stand above the 4.5 that would let a corner without failures run 200
samples, but fs_27C, ff_27C, tt_27C and fs_m40C stand below it, and every corner still runs all
1000 samples.

The margin was compared with a second method, the state of BN in the first operating point of
the same samples. BN lies above VDD/2 where ln R is positive and below it where ln R is negative
in all 17000 samples of these runs and of the scaled run below, down to the closest, fs_27C
sample 492 at 1.5 times the mismatch, with ln R = 0.0126 and BN at 0.617 V.
``tests/test_powerdown.py`` repeats the comparison on four schematic samples at fs_27C with the
kit's mismatch times 3, whose BN sits at 1.19 V, 0.698 V, 0.482 V and 0.020 V, because at the
kit's own mismatch none of the first 200 schematic samples flips. It also checks that the current
of the holding source equals the pull-down current less the pull-up current within 1%, that the
nominal current equals that of a run with the kit's models without mismatch, and that a mismatch
scale of 0.001 brings BN of a flipped sample to the nominal BN.

The scaled-sigma rows hold the same bounds over 1000 samples at fs_27C, the corner of least
mean ln R over its sigma, with every sg13g2_lv_*_mm deviation of the kit times 1.5 (the corner
fs_27C_scaled, whose parameter mismatch_scale the bench applies). No failure in 1000 such samples
would show about 4.1 sigma at 95% confidence. With these sizes 3 samples go high and 8 exceed the
current bound (9 failing), and the sigma of ln R grows from 0.327 to 0.491, about 1.5 times, so
the scale reaches the devices. The run of the candidate table made these figures, and
``signoff/pending`` lists both rows with their counts. The candidate with a mirror gain of 4
fails 1 sample here but misses conversion at 0.20 V (see Matched units).

The yield rows judge cordial_lcmlc_x1 alone. The x4 and the reference were run once at fs_27C,
the corner of least mean ln R over its sigma, over 1000 samples with the x1's bounds, by
``signoff sim`` on a configuration that held the power-down bench for each of them with the
same seeds. No sample of either fails. The x4's four units of MN2 and of MP2 narrow the spread
of ln R, which has a mean of 1.372, a sigma of 0.241 and a least value of 0.643 over 999
samples, against 0.327 for the sigma of the x1. Its sample 569 gave no figure, because ngspice
warned of a singular matrix at one of the meter sources in one of the three operating points,
which dynamic gmin stepping then solved, and the bench refuses every warning but gmin stepping's. The reference has a mean of 1.340, a sigma of
0.310 and a least value of 0.264, with Z below 1.3 uV in every sample. The other fifteen
corners were not run for either cell, which ``signoff/pending`` lists.

The yields cost CI time. In a run of ``.ci/run`` on a clean clone with 8 cores, on the earlier
sizes (49 minutes in all, 336 CPU-minutes), the spec check of ``signoff/cordial_yield.toml`` took 24 minutes for its
17000 power-down samples, about 0.6 CPU-seconds each, and that of ``signoff/cordial.toml`` took
20 minutes, most of it the 1500 transient runs of the swing and aim rows over 300 samples, about
5 CPU-seconds each. The same rows over 30 samples had taken about 2 minutes. The yields therefore
add about 42 minutes on 8 cores. On 2 cores that is about 2.5 hours, against the architecture's 20
minutes on 2 cores, and a whole CI run there would pass CI's limit of 120 minutes.
With the x4 and the reference, a run of ``.ci/run`` on a clean clone with 8 cores took 71 minutes
(475 CPU-minutes). The spec check of ``signoff/cordial.toml`` took 41 minutes, where the rows over
300 samples now hold the swing of all three converters, and that of ``signoff/cordial_yield.toml``
took 22 minutes. ``signoff/pending`` lists the budget (budget/yield_ci_time).

Comparison with sg13g2_buf_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/compare.sp`` runs the three converters and the kit's sg13g2_buf_1 side by
side under the paper's conditions of Section 4.1: 1 MHz, 1 ns edges, VDD at 1.2 V and the same load
on every output. Each cell has its own supplies and its own source at A. The converters' VDDL is
the corner's ``vddl``, 0.20 V at tt_27C and 0.40 V at ss_m40C, where the paper compares at 0.20 V.
The buffer runs from VDD alone and its A swings to VDD. All netlists are extracted.

Delay runs from A crossing half its swing to Z crossing VDD/2. The energy per transition is the
energy drawn from VDD and VDDL over the fourth input period, less half a period of static power in
each input state, halved. It includes the charge of the load. Static power is taken from the
operating point with A held low and held high. ``benches/compare.py`` makes the figures, and it
prints none when the fourth period's energy of any cell differs from its third's by more than 1%.
The table was made with ``signoff sim signoff/cordial.toml compare --corner tt_27C,ss_m40C --at
cload=0,100f -j 2``, which takes about 90 s. The load is the deck's ``cload``, and the value that
signoff writes after the deck overrides the deck's own default of 0.

.. list-table:: The converters and sg13g2_buf_1 at 1 MHz, extracted cells
   :header-rows: 1

   * - corner
     - load
     - cell
     - rising delay (ns)
     - falling delay (ns)
     - energy (fJ)
     - static, A low (nW)
     - static, A high (nW)
   * - tt_27C
     - 0
     - cordial_lcmlc_x1
     - 150
     - 230
     - 51.0
     - 62.1
     - 0.593
   * - tt_27C
     - 0
     - cordial_lcmlc_x4
     - 145
     - 204
     - 217
     - 62.6
     - 1.96
   * - tt_27C
     - 0
     - cordial_cmlc_x1
     - 132
     - 235
     - 112
     - 62.1
     - 0.605
   * - tt_27C
     - 0
     - sg13g2_buf_1
     - 0.163
     - 0.156
     - 6.58
     - 0.112
     - 0.0871
   * - tt_27C
     - 100 fF
     - cordial_lcmlc_x1
     - 169
     - 236
     - 105
     - 62.1
     - 0.593
   * - tt_27C
     - 100 fF
     - cordial_lcmlc_x4
     - 150
     - 207
     - 247
     - 62.6
     - 1.96
   * - tt_27C
     - 100 fF
     - cordial_cmlc_x1
     - 141
     - 238
     - 153
     - 62.1
     - 0.605
   * - tt_27C
     - 100 fF
     - sg13g2_buf_1
     - 0.453
     - 0.396
     - 78.9
     - 0.112
     - 0.0871
   * - ss_m40C
     - 0
     - cordial_lcmlc_x1
     - 16.6
     - 203
     - -39.7
     - 588
     - 0.00319
   * - ss_m40C
     - 0
     - cordial_lcmlc_x4
     - 15.8
     - 182
     - -6.85
     - 588
     - 0.0135
   * - ss_m40C
     - 0
     - cordial_cmlc_x1
     - 15.5
     - 210
     - -40.2
     - 588
     - 0.00191
   * - ss_m40C
     - 0
     - sg13g2_buf_1
     - 0.230
     - 0.225
     - 5.23
     - 0.00704
     - 0.00412
   * - ss_m40C
     - 100 fF
     - cordial_lcmlc_x1
     - 24.1
     - 205
     - 32.1
     - 588
     - 0.00319
   * - ss_m40C
     - 100 fF
     - cordial_lcmlc_x4
     - 18.9
     - 185
     - 62.4
     - 588
     - 0.0135
   * - ss_m40C
     - 100 fF
     - cordial_cmlc_x1
     - 21.2
     - 212
     - 30.5
     - 588
     - 0.00191
   * - ss_m40C
     - 100 fF
     - sg13g2_buf_1
     - 0.562
     - 0.509
     - 77.8
     - 0.00704
     - 0.00412

The converter is 40 to 1500 times slower than the buffer. Its delay is set by the slow internal
node BN rather than by the output stage, so 100 fF adds only 18 ns to the rising delay at tt_27C.
Its A-low static power is the reference current of MN1, 550 times the buffer's at tt_27C. With A
high it draws 0.593 nW at tt_27C, nearly all of it MN1's leakage drawn once through MP1 and three
times through MP2. The paper gives 0.412 nW for its own converter in 45 nm, which is context and
no bound.

cordial_lcmlc_x4 has four times the output stack and four units of MN2, MP2 and MP2C. They take
3% to 22% off the delays of cordial_lcmlc_x1 and cost 2.4 times its energy at 100 fF at tt_27C.
Its A-high static power is 3.3 times that of cordial_lcmlc_x1 at tt_27C and 4.2 times at
ss_m40C, close to the 13/4 that MN1's leakage drawn once through MP1 and twelve times through MP2
would give. The A-low static power of the three converters is the same reference current of MN1
within 1%.

cordial_cmlc_x1 differs from cordial_lcmlc_x1 in the cascodes and in the stacked output at once,
so the bench measures what the two buy together. The reference rises 19 to 28 ns sooner at
tt_27C and falls 3 to 5 ns later, and it draws 2.2 times the x1's energy per transition with no
load and 1.5 times at 100 fF (112 fJ and 153 fJ against 51 fJ and 105 fJ). At ss_m40C the two
draw about the same energy at 100 fF (30.5 fJ against 32.1 fJ). The cascodes and the stack thus
buy energy at the typical corner for a slower rising edge, and at these sizes they buy no lower
VDDL: all three converters reach full swing down to 0.18 V at tt_27C and 0.38 V at ss_m40C
nominally (see Lowest VDDL). With A high the reference draws 2% more static power than the x1 at
tt_27C and 40% less at ss_m40C.

The converters' energy at ss_m40C with no load is negative. After a falling edge of A, MP0 takes
well over 100 ns to charge AN from 0.40 V at -40 C, and MN1 draws its reference current only
then. The A-low half period therefore draws less charge from VDD than the operating point gives,
and the static share that the definition subtracts is larger than the static energy drawn. The
same share makes the load look cheaper at tt_27C, where 100 fF adds 54 fJ to the converter's
figure against the 72 fJ of C x VDD\ :sup:`2` / 2, because the heavier load delays the falling
edge and with it the start of the reference current.

The energy per transition was compared once with a hand calculation in ``tests/test_compare.py``.
Stand-in cells of ideal switches, capacitors and supply currents that follow A run through the
bench, and their energy matches (Cint + load) x VDD\ :sup:`2` / 2 within 0.1%, at both loads. The
test also shows that no halving, a second subtraction of the static share, and a whole period of
static energy subtracted after halving each land more than 2% from the hand figure.

Counter block
-------------

The block ``cordial_counter`` in block/ is a 1.2 V counter from sg13g2_stdcell that takes its
VDDL-domain inputs through the converters. OpenROAD-flow-scripts for ihp-sg13g2 places and routes
it with the CORDIAL LEF, Liberty and GDS added (``make block``).

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - path
   * - clk, rst_n
     - VDD
     - direct
   * - d[3:0], load, en
     - VDDL
     - one cordial_lcmlc_x1 each
   * - vddl_present
     - VDD
     - cordial_tiehi_vddl through cordial_lcmlc_x1
   * - q[7:0]
     - VDD
     - counter outputs

The counter loads d[3:0] into its low bits on load, counts on en and resets on rst_n low; the
clock period is 1 us. The converters and the tie cell stand in one segment of the top row, fixed
by ``block/floorplan.tcl``: cordial_tap_vddl, the six input converters, the tie cell, the flag's
converter and cordial_tap_vddl, with one cordial_fill_vddl_1 between neighbours, so their VDDL
tracks form one line. The VDDL inputs sit on the top edge above their converters' A pins.
``block/pdn.tcl`` keeps the kit grid's layers for VDD and VSS without the ring, which would need
a far larger core, and adds VDDL as a second power net. ``block/vddl_strap.tcl`` draws a Metal3
strap from a VDDL pin on the left edge along the segment, with a 2 x 2 array of Via2 onto the
landing of each cordial_tap_vddl.

The flow runs with DONT_BUFFER_PORTS = 1, and ``block/dont_touch.tcl`` sets dont_touch on every
CORDIAL instance and on the nets at their A and Y pins before the first repair step (design
review DR1). The RTL marks each VDDL-domain input with the attribute ``(* cordial_supply =
"VDDL" *)``, and the check below takes the port list from there and the width of each port from
the netlist, so a wider bus needs no second edit.

``make check-vddl`` reads the RTL with Yosys and the final netlist. It fails unless every
VDDL-domain net connects only its port, converter A pins, cordial_antenna_lcin pins and the tie
cell, and every such net reaches a converter. It also visits every converter of the netlist and
fails when its A is missing, unconnected, tied to a constant, or on another net than the port or
tie that the RTL gives the same instance, and when a converter of the RTL is missing from the
netlist or is another cell there. A port served by two converters therefore cannot hide a third
converter whose input is stuck or moved. The planted case vddl_port_buffer puts a kit buffer on a
VDDL net of a copy of that netlist, and the check must fail on it.

``make gls`` simulates the routed netlist in Icarus Verilog with the kit's models and
verilog/cordial.v. The testbench loads a walking one and a walking zero through d, loads and
counts through the wrap, resets during a count and reads vddl_present, and fails on any mismatch.
The planted case vddl_port_swap moves the input of lc_d1 from d[1] to d[0] in a copy of the
netlist, and the simulation must fail on it.

In the run of this specification the block has 262 instances: 55 kit logic cells with 8
flip-flops, 17 CORDIAL cells and 190 kit fill cells. The core is 96 um by 18.9 um, 64% used by
1154 um2 of cells, in a die of 105.6 um by 26.46 um. The flow took 80 s on 8 cores, with other
runs on the machine. signoff's routed check passes with no DRC violation and 608 devices matched
in LVS.

Corners
-------

.. list-table::
   :header-rows: 1

   * - name
     - process
     - VDD
     - VDDL
     - temperature
     - run by
   * - tt_27C
     - tt
     - 1.20 V
     - 0.20 V
     - 27 C
     - CI
   * - ss_m40C
     - ss
     - 1.20 V
     - 0.40 V
     - -40 C
     - CI
   * - ff_125C
     - ff
     - 1.20 V
     - not recorded
     - 125 C
     - make hot (not built)
   * - tt_150C
     - tt
     - 1.20 V
     - not recorded
     - 150 C
     - make hot (not built)

Each corner's ``vddl`` is the highest of the lowest VDDL values recorded for the converters at
that corner, found as the next section describes. cordial_lcmlc_x1 sets both. The x4 reaches
full swing one grid step lower at both corners, and the reference one step lower at tt_27C. The power-down
yield runs at fifteen more process corners, with no VDDL and no Liberty of their own
(see Power-down yield).

Lowest VDDL
-----------

The lowest VDDL of a converter at a corner is the lowest value on a 10 mV grid at which its
extracted netlist, driven at 1 MHz with 1 ns edges and loaded with 100 fF, brings Z within 2% of
VSS and of VDD within 400 ns of every input edge. A value counts as reached only when the nominal
netlist and every one of 300 seeded mismatch samples meet this, and the swing rows run over the
same samples. The 0.20 V aim at tt_27C is judged the same way. Thirty samples cannot see a
failure rate of a few percent: the earlier sizes converted from 0.20 V at tt_27C in all 30
samples of the earlier rows and missed in 11 of 300.

The bench ``benches/vddl_min.sp`` scans VDDL from 0.80 V down to 0.10 V in 10 mV steps on the
nominal netlists of the three converters, which share VDDL and A and drive 100 fF each. At each
value it drives A between 0 and VDDL for three periods and reads Z 400 ns after each edge of the
second and third, because near the limit the cell can miss every other edge. The post script
``benches/vddl_min.py`` applies the 2% limits and reports the lowest value of the passing run
from the top of the scan for each converter (lcmlc_x1_v, lcmlc_x4_v and cmlc_x1_v). It prints no
figure when the top fails or every value passes down to the bottom for any converter, or when a
grid value is missing, repeated or unreadable. The figure of cordial_lcmlc_x1 feeds the locked
row vddl_min_typical.

A scan of every sample would cost the nominal scan 300 times over, so the value over the samples
is found by ``char/vddl_min_samples.py`` with the swing bench, which reads the same two levels of
Z at one VDDL. At each grid value it runs ``signoff sim signoff/cordial.toml swing_<converter>
--corner C --samples 300 --at vddl=V --at cload=100f``, with the deck of that converter alone
(``benches/swing_decks.py`` writes one for each converter beside ``benches/swing.sp``, which holds
all three), which draws the samples with the seeds of the sign-off rows, reads every sample's levels from the values that signoff writes, and counts the samples that
miss either level. From its start it steps up while values fail, or down while they pass, and
reports the lowest value reached whose step below fails. It stops with no figure when a sample or
a level is missing or unreadable, or when nothing changes in 20 steps.

.. list-table:: Lowest VDDL of cordial_lcmlc_x1
   :header-rows: 1

   * - netlist
     - tt_27C
     - ss_m40C
   * - schematic, nominal
     - 0.17 V
     - 0.38 V
   * - extracted, nominal (vddl_min bench)
     - 0.18 V
     - 0.38 V
   * - extracted, 300 seeded mismatch samples (recorded)
     - 0.20 V
     - 0.40 V

One grid step below the recorded values, 1 of the 300 samples fails at tt_27C (0.19 V, sample
240) and 2 at ss_m40C (0.39 V, samples 168 and 292). The recorded values come from
``.venv/bin/python char/vddl_min_samples.py --config signoff/cordial.toml --corner tt_27C
--samples 300 --start 0.20`` and the same at ss_m40C from 0.40 V, on the layout of this
specification's sizes after ``make extract``. Each search ran two grid values, in about 25 and
9 minutes on 8 cores shared with other runs. The earlier sizes had reached 0.21 V and 0.41 V
over the same samples, and every row at each corner runs at the new value. The nominal values
come from the vddl_min bench, and the schematic values from the same bench with
``--schematic``.

The same bench gives the nominal values of every converter. They were made with ``signoff sim
signoff/cordial.toml vddl_min --corner tt_27C,ss_m40C -j 2`` and the same command with
``--schematic``, which take about 6 and 4 minutes. Over the 300 samples the search gives the
values below, each recorded by ``.venv/bin/python char/vddl_min_samples.py --config
signoff/cordial.toml --corner C --samples 300 --start V --converter NAME`` from 0.20 V at
tt_27C and 0.40 V at ss_m40C, on the extracted cells of this specification's generator.

.. list-table:: Lowest VDDL of the converters over 300 seeded mismatch samples
   :header-rows: 1

   * - converter
     - tt_27C
     - samples that miss one step lower
     - ss_m40C
     - samples that miss one step lower
   * - cordial_lcmlc_x1
     - 0.20 V
     - 1 at 0.19 V
     - 0.40 V
     - 2 at 0.39 V
   * - cordial_lcmlc_x4
     - 0.19 V
     - 1 at 0.18 V (sample 166)
     - 0.39 V
     - 24 at 0.38 V
   * - cordial_cmlc_x1
     - 0.19 V
     - 27 at 0.18 V
     - 0.40 V
     - 3 at 0.39 V (samples 28, 262 and 299)

Neither new converter needs a higher VDDL than the x1, so each corner keeps the x1's value
(design review DR5). At tt_27C both reach 0.19 V, but at 0.18 V the reference misses in 27 of
the 300 samples where the x4 misses in 1. The project's
rows swing_low_lcmlc_x4_samples, swing_high_lcmlc_x4_samples, swing_low_cmlc_x1_samples and
swing_high_cmlc_x1_samples, with their _ss twins, hold the swing of the two cells over the same
300 samples at the corner's ``vddl`` and 100 fF.

.. list-table:: Nominal lowest VDDL of the converters
   :header-rows: 1

   * - converter
     - tt_27C, extracted
     - tt_27C, schematic
     - ss_m40C, extracted
     - ss_m40C, schematic
   * - cordial_lcmlc_x1
     - 0.18 V
     - 0.17 V
     - 0.38 V
     - 0.38 V
   * - cordial_lcmlc_x4
     - 0.18 V
     - 0.17 V
     - 0.38 V
     - 0.37 V
   * - cordial_cmlc_x1
     - 0.18 V
     - 0.17 V
     - 0.38 V
     - 0.38 V

The extracted cordial_lcmlc_x4 misses 0.17 V at tt_27C by 0.24 mV, with Z reaching 1.17576 V
after a rising edge against the limit of 1.176 V.

The project's rows swing_low_lcmlc_x1_samples and swing_high_lcmlc_x1_samples hold the swing over
the 300 samples at the corner's ``vddl``, at no load and at 100 fF. signoff draws the samples of
a row that names no corners at tt_27C alone, so swing_low_lcmlc_x1_ss_samples and
swing_high_lcmlc_x1_ss_samples hold the same swing over 300 samples at ss_m40C.
vddl_aim_low_samples and vddl_aim_high_samples judge the 0.20 V aim at tt_27C over the same
samples at 100 fF, and the re-centred sizes meet it in every sample.

The bench was compared once with a separately written deck that drives A with a piecewise-linear
source and takes a ten times finer step, at tt_27C and 0.20 V on the schematics. The levels of Z
of each converter agree within 3 mV in ``tests/test_vddl_min.py``. Every converter reaches full
swing there, so the same test file also runs the bench on stand-in cells whose levels of Z differ
from converter to converter and from the second period to the third, and reads each one back in
its own columns.

Characterised span
------------------

At each corner the converters are characterised from the recorded lowest VDDL to 0.20 V above
it. The reference current grows many times across that span (see Static current and
power-down), so one Liberty cannot describe it, and the spans of the two CI corners barely
overlap. Every corner is therefore characterised at the same two VDDL points, the recorded VDDL
of ss_m40C, where every corner converts, and 0.20 V above it, each signed off as a corner of its
own, so that a multi-corner timing run reads every corner at the island's one voltage. Setup is
checked at the lower point, and hold and leakage at the upper one. A corner whose own recorded
VDDL is lower (tt_27C) keeps a Liberty at that value as an extra file. So far each CI corner has
one Liberty, at its own ``vddl`` (next section), and the files at the common points are not built
yet.

Characterisation
----------------

``char/characterise.py --cell CELL`` runs ngspice on ``build/extracted/CELL.spice``, the netlist
that ``signoff extract`` writes, with the kit's models and .spiceinit at each corner's process,
temperature and ``vddl``, and with the cell's own step_ns from its [[cell]] table in
signoff/cordial.toml. ``make lib`` runs it for every converter of the cell table. Each run has its
own folder under build/char/CELL and one thread, a pool of NUM_CORES workers (by default every
core) runs them, and any ngspice error or missing reading stops the whole characterisation with no
Liberty written. ``char/lib_writer.py`` then writes every cell of the table into
lib/cordial_tt_27C.lib and lib/cordial_ss_m40C.lib. It takes each cell's area from the prBoundary
of its GDS, as the LEF writer does, and the attributes of each cell from its kind in the table.

The tables are indexed by the input transition at A (1, 3, 10, 30, 100, 300 and 1000 ns, 20% to
80%) and by the load at Z (0, 5, 10, 20, 40, 70 and 100 fF). Every run starts from the operating
point at the old level of A and drives a straight ramp of transition / 0.6, as signoff's own arcs
check does, because the internal nodes of the converter take microseconds to settle at the
lowest VDDL and the starting state moves the delay by about 1%. Delays run from A at half of
VDDL to Z at half of VDD. The internal energy is the supply charge over the run less each
supply's settled current over the run, less the load's C x VDD\ :sup:`2` on the rising edge, as
signoff defines it. With the A-low static current at ss_m40C larger than the current that MN1
draws in the first part of a falling run, fall_power comes out negative there, as it does in the
comparison bench. Leakage is taken in both input states and the input capacitance of A is the
charge drawn over its swing with VDDL applied.

In the run of this specification (``make commit-views NUM_CORES=3``) each converter took 218
ngspice runs (116 at tt_27C, where the settling step took one more round, and 102 at ss_m40C), and
the three converters took 43 s, 67 s and 39 s on 3 workers. signoff's arcs check re-simulates one
point of every table and the capacitance, leakage and energy, and all 60 items agree at both
corners in ``signoff run signoff/cordial.toml --only lef,liberty,logic,arcs,rebuilt,original,pex``.

.. list-table:: The converters in the Liberty, 1 ns transition at A and 100 fF at Z
   :header-rows: 1

   * - figure
     - corner
     - cordial_lcmlc_x1
     - cordial_lcmlc_x4
     - cordial_cmlc_x1
   * - capacitance of A
     - tt_27C, 0.20 V
     - 10.97 fF
     - 30.01 fF
     - 7.44 fF
   * -
     - ss_m40C, 0.40 V
     - 8.75 fF
     - 21.35 fF
     - 6.70 fF
   * - rise delay
     - tt_27C
     - 169.0 ns
     - 150.6 ns
     - 140.8 ns
   * -
     - ss_m40C
     - 24.5 ns
     - 19.4 ns
     - 21.5 ns
   * - fall delay
     - tt_27C
     - 255.5 ns
     - 255.4 ns
     - 251.6 ns
   * -
     - ss_m40C
     - 229.4 ns
     - 238.8 ns
     - 227.4 ns
   * - leakage, A high
     - tt_27C
     - 593 pW
     - 1.96 nW
     - 605 pW
   * -
     - ss_m40C
     - 3.19 pW
     - 13.4 pW
     - 1.91 pW
   * - leakage, A low
     - tt_27C
     - 62.1 nW
     - 62.6 nW
     - 62.1 nW
   * -
     - ss_m40C
     - 588 nW
     - 588 nW
     - 588 nW

The Verilog model's specify block takes each arc's delay at the first transition and the first
load of its table. From the tt_27C Liberty these are (A +=> Z) = (150.8, 250.9) ns for
cordial_lcmlc_x1, (145.3, 253) ns for cordial_lcmlc_x4 and (131.7, 248.6) ns for cordial_cmlc_x1.

VDDL presence flag
------------------

The block's ``vddl_present`` output is taken from Z of a cordial_spare_lc, whose A is strapped
to VDDL on Metal2. When VDDL is removed, the strap holds A at 0 V and Z falls to 0. The tie cell
cordial_tiehi_vddl is not used for the flag, because with VDDL gone its output can discharge
only through its own PMOS, whose gate drive is the output itself. Gate leakage from the
converter's cascodes can then hold A high enough to pull BN low, so the pair reads 1 with VDDL
removed at room temperature as at -40 C. The tie cell drives another converter input, and that
pair is simulated with VDDL removed. The tie cell is built (see Tie cell), while
cordial_spare_lc and the simulation of the pair are not built yet. Until the spare is built, the
counter block takes ``vddl_present`` from a converter on the tie cell, as the architecture's
table of the block has it, and signoff/pending lists the difference
(block/vddl_present_source). As built, the block's vddl_present therefore reads 1 with VDDL
removed and does not show whether VDDL is present.
