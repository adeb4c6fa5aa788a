# CORDIAL

CORDIAL is a cell library for IHP SG13G2 that carries signals from a subthreshold or
near-threshold supply (VDDL) into 1.2 V logic built from sg13g2_stdcell. Its central cell is the
low-voltage current-mirror level converter (LCM LC) of "A 16 ns, 28 fJ Wide-Range Subthreshold
Level Converter Using Low-Voltage Current Mirror", re-sized for sg13_lv_nmos and sg13_lv_pmos.
The library also holds the row cells that a second supply needs. Every cell sits in ordinary
sg13g2_stdcell rows and abuts kit cells on both sides and in flipped rows.

The design is described in doc/spec.rst, and the state of each design-review finding in
doc/design_review.rst.

## Cells

| cell | function | sites | state |
|---|---|---|---|
| cordial_fill_vddl_1 | filler that carries the VDDL track | 1 | built |
| cordial_tap_vddl | VDDL strap landing with kit-style ties | 4 | built |
| cordial_lcmlc_x1 | level converter, Z = A, A on VDDL and Z on VDD | 25 | built, sized and characterised at both CI corners |
| cordial_tiehi_vddl | constant 1 at the VDDL level on Y, no island | 5 | built, level bounded at both CI corners |
| cordial_lcmlc_x4 | level converter with four times the output drive | 36 | built and characterised at both CI corners, wider than the 27 sites aimed at |
| cordial_cmlc_x1 | plain current-mirror reference converter, in the x1's footprint | 25 | built and characterised at both CI corners |

cells/table.txt lists the cells, and every tool that needs the list reads it there. Adding a
cell takes a row in it, a generator in layout/ (a converter is a variant of layout/converter.py,
which also writes its CDL) and, for signoff, the same name in `[library].cells` of
signoff/cordial.toml, which tests/test_cell_table.py holds equal to the table. The other cells
of the library are not built yet. signoff/pending lists each of them, and every other item not
yet met, with its reason.

## Setting up

The machine needs python3 with its venv module, GNU make and patch, Magic, Netgen, KLayout,
OpenSTA, and the variables and tools below. Before it runs any step, each goal of the Makefile
checks those of the table that it needs, and stops with a message that names each one missing.

| variable or tool | must be |
|---|---|
| `PDK_ROOT` | the folder that holds the IHP SG13G2 kit as ihp-sg13g2, with its libs.tech and libs.ref |
| `FLOW_HOME` | the flow folder of OpenROAD-flow-scripts, with its Makefile and platforms/ihp-sg13g2 |
| `signoff` | the project's sign-off command, on PATH (or named by `SIGNOFF`) |
| `ngspice` | ngspice with OSDI, which loads the kit's PSP models |
| `openroad`, `yosys` | OpenROAD and Yosys, which the flow runs (Yosys also reads the block's RTL for `make check-vddl`) |
| `iverilog`, `vvp` | Icarus Verilog, for the gate-level simulation of the block |

Each of the two commands below works on a fresh clone with nothing run before it. Either one
builds `.venv` from requirements.txt first, and builds it again whenever requirements.txt is
newer.

| command | does |
|---|---|
| `make all` | the main job: generates every cell, writes its views and extracts it, places and routes the counter block, checks and simulates the block, and signs everything off |
| `make ci` | the tests: pytest, then every build step and a whole `signoff run` of both configurations, then prints signoff/pending |

.ci/run installs the system packages (make and patch) and calls `make ci` on a tree without
`.venv`.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. It judges every cell
against signoff/cordial.toml and the locked signoff/cordial.limits.toml, and the converter's
power-down state over mismatch at every process corner against signoff/cordial_yield.toml, whose
corners have no Liberty. `make signoff` runs both. Only a last line of SIGNOFF PASS is signed
off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending and is not signed
off.

## Layout generation

Cells are drawn by the generators in layout/ through the row template in layout/template.py.
PDKMaster, with the technology of c4m-pdk-ihpsg13g2, describes the layers and rules and draws
the shapes on the process layers (Activ, pSD, NWell, Cont, Metal1, Metal2 and their pin layers).
Transistors are drawn by layout/devices.py as straight strips of Activ, GatPoly and Cont shapes,
with the rule numbers that the technology does not carry (NW.c, NW.d, NW.e, pSD.c, pSD.i, Cnt.c
to Cnt.f, Gat.c, Gat.d) named there by rule.
klayout.db stands in for PDKMaster in these places:

| place | reason |
|---|---|
| cell boundary on prBoundary 189/4 | the technology of c4m-pdk-ihpsg13g2 maps prBoundary to 189/0, while the kit's cells, LEF abstracts and sign-off read 189/4 |
| port texts on the Metal1 and Metal2 text layers (8/25, 10/25) | PDKMaster's export writes a text only on pin shapes that belong to a net of a PDKMaster circuit, and the generators draw shapes without a circuit |
| NWell island checks (distance to VDD NWell, cell edges, row band) | they are region measurements, which PDKMaster does not offer |
| GDS output | PDKMaster exports into a klayout.db layout, which writes the file |
| template row rails, ties and wells instead of the c4m-flexcell canvas | the stock canvas for this kit draws a 5.31 um cell with its rails inside the boundary, which does not abut sg13g2_stdcell |

## Folders

| folder | holds |
|---|---|
| cells/ | the cell table and the CDL schematics (the converters' written by layout/converter.py) |
| layout/ | row template, cell generators and the LEF writer |
| char/ | the characteriser, Liberty and Verilog writers, the width sweep and the sizing trade of the sizing study, and the search for the lowest VDDL over mismatch samples |
| benches/ | ngspice decks of the sign-off benches, their post scripts, the settled and power-down benches and the convergence check |
| lef/, lib/, verilog/ | committed views, each generated and marked so in its first line |
| block/ | the counter block: RTL, ORFS configuration, floorplan and grid scripts, the VDDL net check and the gate-level testbench |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | specification, design review table, the sizing study's data (doc/data) and plot |
| tests/ | pytest; tests/cases for inputs the project writes, tests/fixtures for files taken from elsewhere, tests/faults for planted faults |

Liberty files are read with liberty-parser and written by it from the groups that
char/lib_writer.py builds, and the project itself still writes the first line naming the generator
(liberty-parser writes no comments) and the text of each number. The writer takes its cells from
the cell table and each cell's width and pins from its GDS, through the functions of layout/lef.py
that write the LEF, so the LEF and the Liberty get the width from the same prBoundary.
