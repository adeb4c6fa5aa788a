CORDIAL design review
=====================

The tree builds the row cells cordial_fill_vddl_1 and cordial_tap_vddl, the level converter
cordial_lcmlc_x1 at the sizes of the sizing study, its four-times variant cordial_lcmlc_x4 and the
reference cordial_cmlc_x1 from the same generator, all three characterised at tt_27C and
ss_m40C, the tie cell cordial_tiehi_vddl, and the counter block, placed and routed with its VDDL
strap. The other
cells of the library are not built, and every row that waits on one of them is listed in
``signoff/pending``.

The table holds the findings of "Design review of the architecture" (DR1 to DR12, T3-1 to T3-8
from its section "Review of the changed parts (turn 3)" and T4-1 to T4-7 from its section "Review
of the changed parts (turn 4)") and of a second review of the plan (R2-1 to R2-3). Each row gives the change taken into the design, the test, bench, sign-off check
or planted fault that covers it, and its state in this tree as met, partly met or open. The
figures by which a row is judged are given once, in the section of the specification that its
state names. A figure quoted in a failing case is the stand-in figure of the review that made the
finding, unless the case says that it was measured on this design.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 20 18 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1
     - The stock flow buffers every input port with a VDD kit buffer, which reads a VDDL-level
       input as 0, so the VDDL bus never reaches the counter. Routed LVS still passes, because
       the database holds the buffers.
     - blocker
     - DONT_BUFFER_PORTS = 1, dont_touch on the VDDL nets with their antenna and converter
       instances, and a project check on the final netlist
     - ``make check-vddl`` on the routed netlist, with the planted fault vddl_port_buffer that
       must fail, and ``make gls`` on the routed counter
     - Met for the converters and the tie (see Counter block in the specification). The antenna
       part stays open until cordial_antenna_lcin is built, as ``signoff/pending`` lists.
   * - DR2
     - An island placed as the plan first had it comes closer to the NWell of five kit cells,
       which reach into their neighbour, than NW.b1 allows. The edge strip of VDD NWell is also
       narrower than NW.a in a cell placed on its own.
     - blocker
     - an edge strip wide enough for NW.a, island clearances from each cell edge and from every
       VDD NWell shape, the five kit cells in ``library.abuts``
     - ``tests/test_kit_rows.py`` (overhang of every kit cell on both abutting sides), the
       island check in ``layout/template.py``, and signoff drc and abutment with the five cells
     - Met. The rules, the kit overhangs and the abutment run are in Row template, and the
       converter's island with its clearances in Level converter, in the specification.
   * - DR3
     - The antenna cell's Liberty had pg pins only, while its LEF and Verilog have pin A, so
       synthesis and the liberty check stop. The tie's Y sits at VDDL, near neither rail, and
       VDDL had no bias, so the logic check fails.
     - blocker
     - ``bias = {VDDL = "vddl"}`` in ``[library]``, output levels stated for the tie, pin A with
       a capacitance and related_power_pin VDDL in the antenna Liberty
     - signoff liberty and logic on cordial_tiehi_vddl and cordial_antenna_lcin, and block
       synthesis
     - Partly met. The bias is in place and the tie part is met (see Tie cell in the
       specification). The antenna part stays open until cordial_antenna_lcin is built, as
       ``signoff/pending`` lists.
   * - DR4
     - Measured on this design, the rows on the A-low current at the corner's ``vddl`` cannot see
       the cascode gates left open. Settled, that current falls from 44.3 nA to 32.5 nA at
       tt_27C and from 339 nA to 44.2 nA at ss_m40C, inside the bounds of iref_min and iref_max.
       With the gates tied to VSS the A-low currents do not move at all.
     - blocker
     - the patch opens the gates in schematic and layout alike, and static-power rows judged in
       the settled state bound the A-high static power at the corner's ``vddl``
       (static_power_ahigh_tt, static_power_ahigh_ss) and the A-low current at the top of the
       span (iref_top_tt, iref_top_ss). A patch with the gates tied to VSS is planted as well.
     - [[fault]] cascode_gate_open_tt on static_power_ahigh_tt and cascode_gate_open_ss on
       iref_top_ss (``tests/faults/cascode_gate_open.patch``), cascode_gate_joined_tt and
       cascode_gate_joined_ss on iref_top_tt and iref_top_ss
       (``tests/faults/cascode_gate_joined.patch``, T4-3), and cascode_gate_vss on
       static_power_ahigh_ss (``tests/faults/cascode_gate_vss.patch``)
     - Met. On the re-centred sizes the open-gate fault raises the A-high static power 2.2 times at
       tt_27C and 3.1 times at ss_m40C and fails all four rows, the joined one fails both rows at
       the top of the span (T4-3), and the VSS-tied fault, which leaves the A-low currents as they
       are, raises the A-high static power at ss_m40C to 7.16 pW against the 4.1 pW of
       static_power_ahigh_ss, so its entry now points at that row and it is no longer a listed miss
       (see Static current and power-down in the specification).
   * - DR5
     - A single lowest VDDL per corner, found on the x1, is too low for the x4 and for a CMLC
       whose Z is taken straight from the mirror, yet every cell runs at that one value.
     - major
     - the x4 scales MN2, MP2 and MP2C with its output stage, the corner's ``vddl`` is the
       highest of all converters' lowest values, the reference CMLC keeps an output inverter
     - the lowest-VDDL bench on every converter at both CI corners
     - Met. The lowest-VDDL bench runs on all three converters at both CI corners, and the search
       over 300 samples gives 0.20 V and 0.40 V for the x1, 0.19 V and 0.39 V for the x4, and
       0.19 V and 0.40 V for the reference (see Lowest VDDL in the specification). The x1's values
       are the highest, so each corner keeps its ``vddl``, and the swing rows of both new cells
       hold there, nominally and over the 300 samples at 100 fF.
   * - DR6
     - Defining the lowest VDDL as full swing within the whole half period leaves one grid step
       of margin, so ordinary drift fails CI.
     - major
     - full swing within a set time well inside the half period
     - the lowest-VDDL bench, row vddl_min_typical and the swing rows
     - Met for the definition, which the lowest-VDDL and swing benches apply (see Lowest VDDL in
       the specification). Its claim of margin against one step of drift is withdrawn under
       T3-6.
   * - DR7
     - The A-low static current is the reference branch and grows steeply with VDDL, while every
       check ran at the lowest VDDL only.
     - major
     - a characterised span above the recorded lowest VDDL, static rows at both of its ends,
       datasheet plots well above it
     - static-power rows at both ends of the span and the datasheet plot
     - Partly met. The static and settled benches give both input states at both ends of the
       span at both CI corners (see Static current and power-down in the specification), and the
       A-low current is bounded at both ends (iref_min, iref_max, iref_top) and the A-high static
       power at the lower end. The datasheet plot is not built, as ``signoff/pending`` lists.
   * - DR8
     - With VDDL absent, BN rests on a leakage balance between MN2 and the mirrored MN1, so Z
       can read 1 or sit midway with crowbar current. A flag built on it reads 1 with no VDDL,
       and on a ramp long before the data converters work.
     - major
     - sizing gives Z = 0 with VDDL absent at every corner and mismatch sample, the flag becomes
       vddl_present with a recorded switching level
     - the power-down bench (VDDL at 0 V and ramping) at both CI corners over the seeded
       mismatch samples, and row powerdown_z_lcmlc_x1
     - Partly met. The power-down state is judged as a yield over 1000 samples at every process
       corner (T4-1), and the sizes of this tree, with the mirror gain and the pull-down ratio made
       counts of matched units, hold it in all 16000 samples (see Power-down yield and Matched units
       in the specification). The locked row powerdown_z_lcmlc_x1 is met over its 30 samples at
       tt_27C. The ramping bench and the switching level of vddl_present are open, as
       ``signoff/pending`` lists.
   * - DR9
     - A tie-high with a VDDL island needs far more sites than planned once the clearances are
       met.
     - blocker
     - no island in the tie, its PMOS in the VDD NWell with its source on VDDL, its DC level
       bounded at ss and -40 C
     - signoff on cordial_tiehi_vddl and row tie_level
     - Met (see Tie cell in the specification).
   * - DR10
     - Static power read from a transient after an edge had not settled after milliseconds at ss
       and -40 C, and an agreement floor as large as the whole current lets a factor-of-2 error
       pass.
     - major
     - static figures from the operating point with the input held, agreement with a separately
       written DC sweep within the limit and floor of row static_agreement
     - row static_agreement and its hand check
     - Met for the built cell (see Static current and power-down in the specification). Every
       bench that takes an operating point now refuses one that did not converge (T3-1).
   * - DR11
     - Energy per transition subtracted a whole period of static energy after halving, which
       turns a positive result negative.
     - major
     - subtract half a period of static power in each state, then halve, and keep the bench
       figure (with load) apart from the Liberty internal energy
     - the hand calculation that checks energy once
     - Met. The bench and its hand check are in Comparison with sg13g2_buf_1 and the Liberty's
       internal energy in Characterisation, in the specification. The bench's energy can still
       be negative at ss_m40C with no load, for the reason given there.
   * - DR12
     - An NMOS gate decap on VDDL gives only about a third of its 1.2 V capacitance at a
       subthreshold VDDL.
     - minor
     - the specification records the capacitance at the recorded VDDL and at the top of the span
     - the decap bench
     - Open. cordial_decap_vddl_8 and its bench are not built, as ``signoff/pending`` lists.
   * - R2-1
     - The lowest VDDL is found on the nominal netlist only. An ordinary threshold shift across
       MN1, MP1 and MP2 cuts the reference current enough that the limiting converter misses
       the half period, so every row passes while some converters on a chip fail at 1 MHz.
     - major
     - a VDDL counts as reached only when every seeded mismatch sample gives full swing there
       (the aim at tt_27C included), and the swing benches run over the same samples
     - the lowest-VDDL bench and the swing benches over the seeded samples, row
       vddl_min_typical and the swing rows
     - Met. The recorded values hold over 300 samples at both CI corners (0.20 V at tt_27C and 0.40
       V at ss_m40C), with the swing rows over the same samples, and the 0.20 V aim at tt_27C is met
       in every sample (T4-2, and Lowest VDDL in the specification).
   * - R2-2
     - Each Liberty holds one VDDL per corner, but the characterised span reaches well above it,
       where the falling delay is much shorter and the A-low leakage much higher than the tables
       say, so a hold check leans on delay that is not there.
     - major
     - a Liberty at the top of the span, signed off as its own corner, with hold and leakage
       checked there and setup at the low-VDDL Liberty
     - a signoff run on the upper corner (hold and leakage) beside the low-VDDL corner (setup)
     - Open. Each CI corner has one Liberty, at its own ``vddl`` (see Characterised span in the
       specification). The later work on the views takes this row together with T3-3.
   * - R2-3
     - With VDDL removed and VDD on, the tie's Y can discharge only through its own PMOS, whose
       gate drive is Y itself, while gate leakage of MP1C and MP2C pushes A up. At -40 C a few
       tens of mV on A pull BN low and set vddl_present to 1 without VDDL. The power-down row
       forces A to 0 V and cannot see this.
     - major
     - vddl_present is taken from Z of a cordial_spare_lc with A strapped to VDDL, which holds A
       at 0 V when VDDL is gone, and the tie cell drives another converter input
     - simulation of the tie and spare pair with VDDL removed
     - Open. The tie cell is built, but cordial_spare_lc and the simulation of the pair are not,
       and the block takes vddl_present from a converter on the tie until the spare is built
       (see VDDL presence flag and Counter block in the specification). Both are listed in
       ``signoff/pending``.
   * - T3-1
     - The cascode_gate_open fault was never judged. With the gates open they have no DC path,
       the operating point does not converge, and ngspice's fallback point is read as a DC
       state. Settled from both gate starts, the fault shows in the A-high static power and in
       the A-low current at the top of the span, while the A-low current at the corner's own
       VDDL barely moves.
     - blocker
     - every bench rejects an operating point that did not converge, a node with no DC path is
       settled from two starts, and static-power rows with reasons of their own stand at the
       A-high state and at the top of the span
     - ``benches/convergence.py`` in every bench that takes an operating point and in
       ``char/ngspice_batch.py``, the settled bench ``benches/settled.py``,
       ``tests/test_convergence.py`` and ``tests/test_settled.py`` with a netlist whose gate has
       no DC path and one held by gate tunnelling alone, and the cascode_gate_open entries
     - Met, together with DR4 (see Static current and power-down in the specification).
   * - T3-2
     - The floorplan puts the whole converter segment in one row, so the segment rather than the
       logic sets the core width, and a 16-bit VDDL bus needs a core far wider than the default.
     - major
     - the segment wraps over rows, each piece between two taps, and the strap reaches every
       piece
     - the later work on the block, with a 16-bit bus block in a core no wider than the
       default, routed and checked
     - Open. The block's segment stands in one row of its core (see Counter block in the
       specification). Wrapping belongs to the later work on the block.
   * - T3-3
     - The characterised spans of the CI corners barely overlap, so a multi-corner timing run
       has no tt Liberty over most of the ss span, where the tt A-low current is far above the
       figure in the tt file.
     - major
     - every corner characterised at the same VDDL points (the recorded value of ss_m40C and
       the top of its span), each corner's own lower value kept as an extra file
     - the later work on the views, with one signed-off corner per file and a selection table
       in the specification
     - Open. The plan is in Characterised span in the specification, and only the Liberty at
       each CI corner's own ``vddl`` is built. It belongs to the later work on the views.
   * - T3-4
     - The block's only spare carries vddl_present, so the first engineering change that cuts
       its strap turns the flag into that input's data and leaves no spare.
     - major
     - a second cordial_spare_lc, left free, and the flag's spare dont_touch
     - the later work on the block
     - Open. cordial_spare_lc is not built, so the block has no spare yet (see VDDL presence
       flag and Counter block in the specification), as ``signoff/pending`` lists.
   * - T3-5
     - After VDDL is removed only leakage discharges BN, so a converter holding Z = 1 keeps Z
       high, and vddl_present reads 1, long after VDDL is gone, for milliseconds at ss and -40 C
       on the review's stand-in.
     - minor
     - the deassert time is measured at every corner, bounded by a project row and stated on
       the spare's datasheet
     - the later work on the power ramp
     - Open. The power-down bench takes the settled state only (see Static current and
       power-down in the specification). The ramping bench is listed in ``signoff/pending``.
   * - T3-6
     - Full swing within the set time leaves less margin than one grid step of VDDL changes the
       subthreshold drive on the review's stand-in, so the claim of DR6 that the definition
       keeps one step of drift from failing is not true in general.
     - minor
     - the claim is withdrawn, the definition stays, and the datasheet states the measured
       settling time at the recorded VDDL
     - the lowest-VDDL records in the specification
     - Partly met. The definition stands in Lowest VDDL in the specification, which claims no
       margin against drift. The settling time at the recorded VDDL is not measured yet and
       belongs to the later work on the datasheets.
   * - T3-7
     - A power-down row judged only nominally would pass while mismatch flips Z, and a resize
       for the aim at tt_27C (a wider MN2) moves the balance the wrong way.
     - major
     - powerdown_z_lcmlc_x1 over the samples at both CI corners, kept met after any resize, and
       added at the hot corners
     - the power-down row over the samples, and the later work on the views at the hot corners
     - Met. The power-down state is judged over 1000 samples at every process corner, ff_125C and
       tt_150C included, which 30 samples at tt_27C and ss_m40C could not see, and the re-centred
       sizes hold it there while converting from 0.20 V (T4-1, T4-2).
   * - T3-8
     - The A-low static current stays large for VDDL well above the span, so a near-threshold
       island with a wide bus held low draws a large current from VDD through the converters
       alone.
     - major
     - stated on the datasheets with the static-power plot above the span, and a self-cutting
       converter remains a goal of a later release
     - the later work on the views and datasheets
     - Open. The static figures stop at the top of the span (see Static current and power-down
       in the specification). The plot and the datasheets are listed in ``signoff/pending``.
   * - T4-1
     - Measured on this design with seeds it had never used, Z goes high with VDDL and A at 0 V
       in a tail that the 30 samples of the power-down rows cannot see, at many process
       corners, and a VDDL ramp to 0 V takes such a sample to Z = 1.19 V.
     - blocker
     - power-down as a yield over 1000 samples at every process corner at -40 C, 27 C and
       125 C and at tt 150 C, a scaled-sigma run, sizes re-centred by less mismatch
     - ``signoff/cordial_yield.toml`` with ``benches/powerdown.py``, run by ``make signoff`` in
       CI, and ``tests/test_powerdown.py``
     - Met for the yield rows. Z stays below 0.12 V and the VDD current within 30 times the nominal
       in all 1000 samples at each of the sixteen corners, with ln R at least 0.306 (fs_27C). The
       scaled-sigma rows fail in 9 of 1000 samples at fs_27C and stay listed in ``signoff/pending``
       (see Power-down yield and Matched units in the specification).
   * - T4-2
     - Measured on this design, conversion at the recorded 0.20 V fails in a share of 300
       samples at tt_27C while all 30 pass, with rising-edge misses in the high tail of ln R and
       falling-edge misses in the low tail.
     - blocker
     - the lowest VDDL recorded over 300 samples at each CI corner, and a narrower ln R
       distribution
     - ``char/vddl_min_samples.py`` over the seeds of the sign-off rows, and the swing and aim
       rows over 300 samples
     - Met. With a narrower ln R and MN2 wider than before, the 0.20 V aim holds over the 300
       samples at tt_27C, so the recorded VDDL there is 0.20 V, and every check of a corner runs at
       its recorded value (see Lowest VDDL and Matched units in the specification).
   * - T4-3
     - Both cascode gates joined on one floating net settle near 0.75 V, and the A-high static
       power barely moves, so static_power_ahigh_tt cannot see it, while the A-low current at
       the top of the span falls about 80 times.
     - major
     - a second open-gate patch with entries on iref_top_tt and iref_top_ss
     - ``tests/faults/cascode_gate_joined.patch`` with [[fault]] cascode_gate_joined_tt and
       cascode_gate_joined_ss
     - Met. The joined gate throttles both cascodes alike, the A-high static power falls a little
       (561 pW against 593 pW at tt_27C), and the A-low current at the top of the span falls to 89.5
       nA at tt_27C and 1.22 nA at ss_m40C. Both entries are run in every CI run (see Static current
       and power-down in the specification).
   * - T4-4
     - Z at most 0.12 V passes samples whose BN sits near mid-rail with the output stack
       conducting, which draw hundreds to thousands of times the median power-down current.
     - major
     - each power-down sample bounds its VDD current by a stated multiple of the corner's
       nominal power-down current
     - row powerdown_ivdd_lcmlc_x1 at 30 times the nominal current, which the bench takes in
       the same run with the kit's mismatch set to 0
     - Met. The row runs at every corner and no sample exceeds it. With the earlier sizes it also
       failed samples at -40 C whose BN stayed far above mid-rail, and with the matched units the
       nominal BN sits at 1.16 V or more at every corner, so that case no longer arises (see
       Power-down yield).
   * - T4-5
     - The sigma of ln R is 0.475 to 0.592 on the landed cell, not 0.4, so a 4.5-sigma tail
       needs a larger R than the plan gave, and 1000 passing samples at 1.5 times the mismatch
       show about 4.1 sigma, not 4.5.
     - minor
     - the measured sigma quoted, and the scaled run's bar stated as about 4.1 sigma
     - the margin rows (mean and sigma of ln R at every corner) and the scaled-sigma rows at
       fs_27C
     - Met for the record: the sigma of ln R over 1000 samples is 0.224 (tt_150C) to 0.394 (fs_m40C)
       in the specification's table, against 0.333 to 0.585 for the earlier sizes (see Power-down
       yield). The scaled rows run and fail in 9 samples, as ``signoff/pending`` lists.
   * - T4-6
     - The yield corners named in the plan left out ss and tt at 27 C and -40 C, and the landed
       cell fails at ss 27 C.
     - minor
     - every process at -40 C, 27 C and 125 C, and tt at 150 C
     - the sixteen corners of ``signoff/cordial_yield.toml``
     - Met. All sixteen corners are run, and no sample fails at any of them (T4-1).
   * - T4-7
     - static_power_ahigh_tt was bounded by the paper's 412 pW, against the rule that the
       paper's figures are never pass marks.
     - minor
     - the row is bounded by the datasheet's own value within a stated factor
     - row static_power_ahigh_tt at twice the design's 325 pW, and [[fault]]
       cascode_gate_open_tt on it
     - Met. The row is bounded at 650 pW, twice the earlier sizes' figure, for the same reason as
       the bound at ss_m40C, the re-centred sizes draw 593 pW, and the open-gate fault fails it at
       1306 pW (see Static current and power-down in the specification). The paper's figure is
       quoted as context only.
