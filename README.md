# ebrix

ebrix is a QA kit for standard-cell libraries, written in Python on gdstk and the
klayout module. It is proved on ebrix_sc7t, a dense 7-track SKY130 library that
ebrix draws itself (cell height 2.38 um, site `ebrix_sc7t_site` 0.46 x 2.38 um),
and on a study of transparent-mode flip-flops. The plan is the architecture
document; the design review's findings DR1 to DR12, SR1 to SR3 and TR1 to TR3 are
answered in doc/design_review.rst.

## Set-up on a fresh machine

    make          # sets up .venv (gdstk, klayout, numpy, liberty-parser, pytest from PyPI),
                  # draws ebrix_sc7t and runs `ebrix grid lib/`, `ebrix abut lib/ --rows 3`,
                  # `ebrix pins lib/`, `ebrix lefgds lib/` and `ebrix wells lib/` on it
    make test     # the same build, the routed sampler block through ORFS (make block),
                  # every cell characterised at both corners (make characterise),
                  # pytest, then signoff run signoff/ebrix_sc7t.toml

`make test` fails when signoff's last line is SIGNOFF FAIL or SIGNOFF ERROR.
`make characterise` extracts the cells with `signoff extract`, characterises them
in ngspice at every locked corner and writes build/lib/ebrix_sc7t__CORNER.lib;
`JOBS=N` sets its worker processes. signoff's rebuilt check compares the committed
lib/lib/ebrix_sc7t__CORNER.lib with it (figures within 1% or 0.5 ps), so after a
layout or schematic change `make liberty` copies the fresh files into lib/lib.
`make block` places and routes the sampler, a block clocked through dff_ppc_1
registers whose clock tree CTS builds of buf_2. It fails on a router or antenna
violation, on negative setup or hold slack at either corner with the final
design's parasitics, on a row point too far from a tap, on a library cell missing
from the final design, and on a missing report.
`make kit-compare` characterises the kit's inv_1, buf_2, conb_1 and dfxtp_1 with our
own characteriser on their extracted netlists and prints the datasheet's comparison
rows. `make flop-check` measures dff_ppc_1's setup and hold a second way, by a
sweep of D's arrival, and its CLK energy against C V^2 of its clock nets, beside
the characteriser's figures. `make abut-crosscheck` runs the kit's KLayout deck on
every pair of ebrix_sc7t and 300 drawn pairs of sky130_fd_sc_hd, tiled side by side
and across a flipped row, and sets its markers at the seams beside the findings of
`ebrix abut` in build/abut_crosscheck.txt.
`make drive` runs the drive benches of inv_1 and buf_2 beside the kit's cells, and
`make hd-report` runs `ebrix grid`, `ebrix pins`, `ebrix lefgds`, `ebrix abut` and
`ebrix wells` on sky130_fd_sc_hd (wells with the tap cell and distance of ORFS's
sky130hd platform under $FLOW_HOME) and rewrites doc/hd-findings.md from their
findings and the readings in doc/hd-readings.toml.
`make lef` rewrites the committed LEF in lib/lef/ after a layout change, and
`make lyt` rewrites the platform's KLayout technology file from the layer table.

## Tools the project needs

- `signoff`, the sign-off command (`signoff help`). It judges what the project
  builds: DRC and LVS in Magic, netgen and KLayout, extraction, LEF, originality,
  abutment and the specification's rows. Only a last line of **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that fails is listed in
  signoff/pending, the one list of what is not met; no release is cut while it
  holds a row.
- Magic, netgen, KLayout and ngspice (signoff calls them), and the SKY130 kit
  under `$PDK_ROOT` (sky130A).
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout, for
  `make block`; block/platform/ebrix_sc7t is our own platform for it.
- Python 3.11 with venv; make; for ORFS, /usr/bin/python3 with PyYAML and /usr/bin/time.

## What is built

| cell | sites | devices | views |
| --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | 3 | N 0.52 nfet_01v8, P 0.79 pfet_01v8_hvt | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__buf_2 | 4 | input N 0.42, P 0.62; output N 2 x 0.52, P 2 x 0.79 | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__tie_1 | 3 | N 0.42, P 0.42, no gate on a rail | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__tap_1 | 1 | none: N tap to VPWR, P tap to VGND | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__fill_1 | 1 | none | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__fill_2 | 2 | none | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__dff_ppc_1 | 20 | 22: master and slave N 0.36 special_nfet_01v8, P 0.47 (the master inverter's P 0.79); clock inverters N 0.42, P 0.42; output N 0.52, P 0.79 | GDS, LEF, SPICE, Verilog, Liberty |

Widths are in um; every gate is 0.15 um long. doc/library.md sets each cell beside
its sky130_fd_sc_hd counterpart.

`ebrix draw OUT_DIR` writes OUT_DIR/gds/CELL.gds, OUT_DIR/lef/CELL.lef and
OUT_DIR/techlef/ebrix_sc7t.tlef. lib/spice holds the schematics, written apart
from the layout; lib/verilog the models; lib/lef the LEF that `ebrix draw`
writes (committed; signoff's rebuilt check compares it with a fresh one), with
the gate and diffusion areas that each signal pin's net holds in the drawing as
ANTENNAGATEAREA and ANTENNADIFFAREA.
GDS is drawn into lib/gds by `make` and never committed.

`ebrix grid LIB` holds a library's GDS and LEF to the 0.005 um grid, its cells to
whole sites and rows, and each signal pin to at least one hit point on the tracks
of tracks.toml. A hit point is a crossing of an li1 x-track and a met1 y-track
where an mcon (mcon.1, 0.17 um) centred on the crossing lies inside the pin's li1;
a pin whose LEF port is met1 only is judged one level up, by a via (via.1a) on a
met2 x-track and a met1 y-track inside its met1, and supply pins (USE POWER or
GROUND) are not judged. A library's profile may also declare a drawing
convention: ebrix_sc7t's holds each li1 pin bar on 67/16 to one mcon's width,
centred on an li1 x-track (`pin-off-centre`), since an output whose li1 is wider
than an mcon keeps its hit points after a shift of one grid step. The kit's
profile declares none. It prints one line per finding and exits 0 with none, 1
with any and 2 on bad input.

`ebrix pins LIB --tracks tracks.toml` counts each signal pin's hit points that are
also legal, and prints each pin with fewer than two, such as `pins CELL/PIN
few-hit-points: 1 legal of 3 on track (met1.2 rules out 2)`; `--all` prints every
judged pin's count. A hit point is legal when the mcon's met1 landing, grown by
met1.4 (0.03 um) and by met1.5 (0.06 um) on two opposite sides, either way round,
keeps met1.2 (0.14 um) to the cell's met1 of other nets, and the mcon keeps
mcon.2 (0.19 um) to the cell's mcons; a met1 pin's via keeps via.2, its met1
enclosure (via.4a, via.5a) keeps met1.2 and its met2 landing (met2.4, met2.5)
keeps met2.2. Distances are Euclidean, as in the kit's KLayout deck. From the LEF
it reads each PIN's USE and PORT layers; from the GDS the pin's label, its pin
shapes under the label and the drawn li1 or met1 that touches them, and the
cell's mcon, met1, via and met2. Where the GDS labels a met1 port only on the li1
below it, as some of the kit's flip-flops do, the met1 joined to that li1 by mcon
stands in. Every pin of ebrix_sc7t has at least two legal
hit points. The exit codes are grid's, and a library with no GDS is bad input.

`ebrix abut LIB --rows N` places every ordered pair of a library's cells side by
side, each in N and, where its LEF SYMMETRY holds Y, in FN. With `--rows 2` it
also places every cell above every other across the VPWR rail, the upper row
flipped (FS, and S where the SYMMETRY holds X and Y), at every site offset where
the two overlap; with `--rows 3` it does the same across the VGND rail. A cell two
rows high takes both rows. A cell is placed by its LEF SIZE, or by its GDS outline
where it has no LEF. Each finding line names the pair as LEFT|RIGHT or
LOWER|UPPER, their orientations, the rows each takes, the upper cell's offset in
sites, the finding and the kit rule, and gives the place in um from the left or
lower cell's left side and the bottom of row 0:

| finding | meaning |
| --- | --- |
| rail-break | the two cells' li1 or met1 rails do not meet at the same height |
| nwell-break | the two cells' nwell, merged, has a gap under nwell.2a or a width under nwell.1 where they meet |
| implant-break | the same for nsdm, psdm, hvtp and npc (nsd.1, nsd.2, psd.1, psd.2, hvtp.1, hvtp.2, npc.1, npc.2), or one cell's nsdm or psdm over the other's diffusion or tap of the other type |
| spacing | a shape of one cell nearer a shape of the other than the kit's rule: diff and tap (diff/tap.3), poly, licon, li1, mcon, met1 to met5, via to via4, poly to diff and to tap (poly.4, poly.5), poly licon to diffusion (licon.14, licon.9+psdm.5a), N diffusion and P tap to nwell (diff/tap.9, diff/tap.11) |
| cell-internal | a fault of one cell alone, met while judging its seams; reported once, never at a seam |

Enclosures, areas and wide-metal spacing are not judged, since a neighbour cannot
break them, nor cells that meet only at a corner. The check keeps, for each cell,
side and layer, the least distance of any shape from the side at each 0.005 um
step along it, the least within the rule either way along the side, so that
corners offset along a seam are caught. numpy finds the pairs and offsets where
two such distances add up to less than a rule, and KLayout judges only those.
Wells, implants and rails are judged by their cross-sections at each step. stderr
gives the counts of pairs, seams and offsets judged and of candidates and windows
KLayout judged. On sky130_fd_sc_hd, 198,025 ordered pairs with 37.6 million
placements across the rails, `--rows 3` takes about 20 s and 0.7 GB on two cores.

`ebrix lefgds LIB`, or `ebrix lefgds CELL.lef CELL.gds` for one cell, holds each
LEF MACRO to its GDS cell. SIZE and ORIGIN must match the boundary. Each PIN
shape must lie on the GDS shapes of its net on the same layer, the net being
found from the pin's label and followed through the metals, cuts, poly and taps,
and each GDS pin shape of a labelled net must lie in the LEF PIN. Every GDS shape
on li1 to met5 must lie in OBS or a PIN of its layer, and every cut in LEF shapes
of its own layer or of both metals it joins. A label must stand on a shape of its
layer. Its help lists the layers it reads; findings, `--json` and exit codes are
as for grid.

`ebrix wells LIB` proves from the library alone that abutted cells form one
continuous nwell and that every diffusion reaches a tap of its well within the
kit's latch-up distance. The limits are LU.2 (N diffusion to a P tap) and LU.3 (P
diffusion to an N tap), read from the kit's Magic tech file (`--tech`, by default
under $PDK_ROOT). The taps are placed as ORFS's tapcell places them: the tap cell
and `-distance` come from the platform's tapcell.tcl and config.mk (ebrix_sc7t's
block/platform/ebrix_sc7t, found in the library folder or above it; `--platform`
names another), or from `--tap-cell` and `--tap-distance`. tapcell rounds the
distance down to whole sites and puts a tap there along each well, the first that
far from the row's start, alternating between the two rows that share the well.

| finding | meaning |
| --- | --- |
| nwell-edge | the nwell at a cell's left or right side does not span exactly the well range, even where the well stays in one piece |
| isolated-well | an nwell piece, or a region outside the nwell, reaches neither side and holds no tap contact of its own |
| tap-reach | a diffusion lies farther than LU.2 or LU.3 from the nearest tap contact of its well, or lies where no tap can reach it |

The well range is the template's, 1.095 to 2.570 um above the row's bottom, for
ebrix_sc7t, and the tap cell's nwell at its sides for another library; a cell two
rows high takes the range of an N row and an FS row above it. The distance is
measured as the kit's Magic deck measures it, from the centre of a tap's licon and
as the greater of the x and y distances, since the deck grows each tap contact in
squares within its well. Each cell is placed, in N and in FN, at the row's start
with the first tap a tap distance on, and at the row's end a tap distance past the
last tap, against the tap of each row that shares its well; a cell between two taps
lies nearer the one before it than at the row's end, so the two ends hold the worst
of every position. A well piece that holds its own tap is measured to it inside the
cell. stderr gives the tap plan and, for each well, the worst distance with its cell
and place, and the largest tap distance in whole sites that keeps it within the
limit, whether or not anything fails. On ebrix_sc7t the worst is 13.895 um in each
well at ORFS's 13.8 um, and 14.72 um (32 sites) is the largest legal distance; on
sky130_fd_sc_hd with its sky130hd platform's 14 um (13.8 um in whole sites) it is
the same, and the command takes about 3 s on one core.
`python bench/wells_second_method.py` checks the tap reach a second way: for the
stated distance, the largest legal one and one site past it, it builds a row per
well with wells' worst cell at each end and the library's cells tiled between taps,
and runs Magic's full DRC on it with the kit's tech file, whose LU.2 and LU.3 must
pass the first two rows and flag the last.
`ebrix clockload`, the last QA command of the plan, is not built yet.

## Layout

    src/ebrix/tech/sky130.py      rule table (kit rule values with their names), template, vertical stack
    src/ebrix/tech/lyt.py         writes the platform's KLayout technology file from the layer table
    src/ebrix/draw/               primitives, template, LEF writer and antenna areas, the channel router, edge checks
    src/ebrix/cells/              one generator per cell
    src/ebrix/spice/              the ngspice session
    src/ebrix/char/               the characteriser and the Liberty writer
    src/ebrix/library.py          the library reader; findings.py the finding line; checks/ the QA commands
    lib/                          spice/ verilog/ lef/ techlef/ lib/ (gds/ drawn)
    signoff/                      ebrix_sc7t.toml, ebrix_sc7t.limits.toml (locked copy), pending
    tests/                        pytest; cases/ scripts that damage a built file; fixtures/ cut from the kit
    tracks.toml                   the routing grid of ebrix_sc7t, read by ebrix and by the platform
    block/                        platform/ebrix_sc7t (the ORFS platform), sampler/ (the routed block), timing.tcl and
                                  antennas.tcl (run on the final design), result.py
    bench/                        drive benches; flop_transient.py times the characteriser on a flop-size netlist;
                                  dff_ppc_sizing.py sizes dff_ppc_1's clock and output inverters beside dfxtp_1;
                                  flop_second_method.py checks dff_ppc_1's setup, hold and CLK energy;
                                  wells_second_method.py checks ebrix wells' tap reach with Magic
    doc/                          library.md (datasheet), design_review.rst (the review table), hd-findings.md,
                                  hd-readings.toml
