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
cell on both abutting sides.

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
     - 0.40 V (placeholder)
     - 27 C
     - CI
   * - ss_m40C
     - ss
     - 1.20 V
     - 0.40 V (placeholder)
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
that corner. No converter has been built or simulated yet, so no value is recorded. Until the
sizing study records them, both CI corners run at 0.40 V. This is a placeholder, not a measured
figure. It was chosen because the design review found 0.40 V sufficient at ss and -40 C for one
stand-in sizing, and it is no claim that the converter meets its 0.20 V aim. The row cells built
so far draw no current from VDDL, so their checks do not depend on the value.

Lowest VDDL
-----------

The lowest VDDL of a converter at a corner is the lowest value on a 10 mV grid at which its
extracted netlist, driven at 1 MHz with 1 ns edges and loaded with 100 fF, brings Z within 2% of
VSS and of VDD within 400 ns of every input edge. A value counts as reached only when the nominal
netlist and every one of the seeded mismatch samples meet this, and the swing rows run over the
same samples. The 0.20 V aim at tt_27C is judged the same way. A single nominal run would leave
a share of the converters on each chip short of full swing at 1 MHz, because an ordinary
threshold shift of 20 mV across MN1, MP1 and MP2 roughly halves the reference current. The bench
that finds the value is not built yet.

Characterised span
------------------

At each corner the converters are characterised from the recorded lowest VDDL to 0.20 V above
it. The reference current grows about a hundredfold across that span, so one Liberty per corner
cannot describe it. Each corner therefore gets a second Liberty at ``vddl`` + 0.20 V, signed off
as a corner of its own. Setup is checked with the Liberty at ``vddl`` and hold and leakage with
the one at ``vddl`` + 0.20 V. Neither Liberty has been characterised yet.

VDDL presence flag
------------------

The block's ``vddl_present`` output is taken from Z of a cordial_spare_lc, whose A is strapped
to VDDL on Metal2. When VDDL is removed, the strap holds A at 0 V and Z falls to 0. The tie cell
cordial_tiehi_vddl is not used for the flag, because with VDDL gone its output can discharge
only through its own PMOS, whose gate drive is the output itself. Gate leakage from the
converter's cascodes can then hold A at tens of mV, which at -40 C is enough to pull BN low and
read 1. The tie cell drives another converter input, and that pair is simulated with VDDL
removed. Neither the block nor these cells are built yet.
