# ebrix_sc7t datasheet

ebrix_sc7t is a 7-track SKY130 library: cell height 2.38 um (7 x 0.34 um), site
ebrix_sc7t_site 0.46 x 2.38 um, met1 rails 0.48 um wide centred on the top
(VPWR) and bottom (VGND) edges, one nwell edge at y = 1.095 um, pfet_01v8_hvt
pull-ups. Each table names the run that made its figures.

## Cells

| cell | function | sites | kit counterpart |
| --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | Y = !A | 3 | sky130_fd_sc_hd__inv_1 |
| ebrix_sc7t__buf_2 | X = A | 4 | sky130_fd_sc_hd__buf_2 |
| ebrix_sc7t__tie_1 | HI = 1, LO = 0 | 3 | sky130_fd_sc_hd__conb_1 |
| ebrix_sc7t__tap_1 | ties the nwell to VPWR and the substrate to VGND | 1 | sky130_fd_sc_hd__tapvpwrvgnd_1 |
| ebrix_sc7t__fill_1 | filler, LEF CLASS CORE SPACER | 1 | sky130_fd_sc_hd__fill_1 |
| ebrix_sc7t__fill_2 | filler, LEF CLASS CORE SPACER | 2 | sky130_fd_sc_hd__fill_2 |
| ebrix_sc7t__dff_ppc_1 | Q = D at the rising edge of CLK | 20 | sky130_fd_sc_hd__dfxtp_1 |

## Area

Run: `make test` (signoff's lvs figure CELL.area_um2, from the boundary), commit
7abed79, and for dff_ppc_1 `signoff run signoff/ebrix_sc7t.toml` at commit 3256eeb. The kit's figures are SIZE in sky130_fd_sc_hd's LEF
(libs.ref/sky130_fd_sc_hd/lef), height 2.72 um.

| ebrix_sc7t cell | width x height (um) | area (um2) | kit cell | width x height (um) | area (um2) | ours / kit |
| --- | --- | --- | --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | 1.38 x 2.38 | 3.2844 | sky130_fd_sc_hd__inv_1 | 1.38 x 2.72 | 3.7536 | 0.875 |
| ebrix_sc7t__buf_2 | 1.84 x 2.38 | 4.3792 | sky130_fd_sc_hd__buf_2 | 1.84 x 2.72 | 5.0048 | 0.875 |
| ebrix_sc7t__tie_1 | 1.38 x 2.38 | 3.2844 | sky130_fd_sc_hd__conb_1 | 1.38 x 2.72 | 3.7536 | 0.875 |
| ebrix_sc7t__tap_1 | 0.46 x 2.38 | 1.0948 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.46 x 2.72 | 1.2512 | 0.875 |
| ebrix_sc7t__fill_1 | 0.46 x 2.38 | 1.0948 | sky130_fd_sc_hd__fill_1 | 0.46 x 2.72 | 1.2512 | 0.875 |
| ebrix_sc7t__fill_2 | 0.92 x 2.38 | 2.1896 | sky130_fd_sc_hd__fill_2 | 0.92 x 2.72 | 2.5024 | 0.875 |
| ebrix_sc7t__dff_ppc_1 | 9.20 x 2.38 | 21.896 | sky130_fd_sc_hd__dfxtp_1 | 7.36 x 2.72 | 20.0192 | 1.094 |

inv_1 needs three sites. Its one finger with a contacted source and drain is
0.680 um of diffusion in the drawn GDS (x 0.565 to 1.245 um): two licons of
0.17 um, licon.11's 0.055 um twice, the 0.15 um gate and licon.5a's 0.04 um at
each end. With diff/tap.3's half spacing of 0.135 um at each side that is
0.950 um, over the 0.92 um of two sites. tie_1 needs three sites for the same
reason.

buf_2 fills its four sites to 0.005 um. Its diffusion runs from 0.135 to
1.705 um, with licon.11a's 0.05 um between every licon and gate, and its wider
output diffusion starts poly.7's 0.25 um before the first output gate. The spare
0.005 um lies between the A gate and the output diffusion, 0.080 um against
poly.4's 0.075 um.

## Devices

| cell | N devices | P devices | strip between the rows |
| --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | nfet_01v8 W 0.52 | pfet_01v8_hvt W 0.79 | 0.60 um (0.755 to 1.355) |
| ebrix_sc7t__buf_2, input | nfet_01v8 W 0.42 | pfet_01v8_hvt W 0.62 | 0.87 um (0.655 to 1.525) |
| ebrix_sc7t__buf_2, output | nfet_01v8 2 x W 0.52 | pfet_01v8_hvt 2 x W 0.79 | 0.60 um (0.755 to 1.355) |
| ebrix_sc7t__tie_1 | nfet_01v8 W 0.42, gate HI, drain LO | pfet_01v8_hvt W 0.42, gate LO, drain HI | 1.07 um (0.655 to 1.725) |
| sky130_fd_sc_hd__inv_1 | nfet_01v8 W 0.65 | pfet_01v8_hvt W 1.00 | |
| sky130_fd_sc_hd__buf_2 | nfet_01v8 W 0.42, 2 x W 0.65 | pfet_01v8_hvt W 0.64, 2 x W 1.00 | |

Every gate is 0.15 um long (poly.1a). The N width is bound by diff/tap.9 (0.34 um
to the nwell at 1.095) and by licon.14 (0.19 um to a gate contact in the strip);
the P width by a gate contact's 0.235 um to P diffusion and by poly.8 plus half of
poly.2 at the VPWR edge.

buf_2 carries its inner node on one met1 wire at y = 1.53 um, from x 0.215 to
1.625 um. With li1 alone the
output gates' contact would sit between the A gate and the X column, where it
needs 0.76 um (poly.2 from the A gate, li.3 from X) and four sites leave 0.69 um;
right of X, X's li1 closes the strip between the inner node and the contact. A
reaches met1 tracks 0.85 and 1.19, X tracks 0.51, 0.85, 1.19 and 1.87.

## dff_ppc_1

dff_ppc_1 is the PowerPC-style master-slave flip-flop of Transparent Mode Flip-Flops
for Collapsible Pipelines, section 3.1 and Figure 1, with the positive edge of
sky130_fd_sc_hd__dfxtp_1. Its pins are D, CLK and Q; two inverters inside the cell
make clkn and clkp from CLK. The master is a transmission gate from D to m1, open
while CLK is low, an inverter from m1 to m2 and a clocked inverter from m2 back to
m1, on while CLK is high. The slave is a transmission gate from m2 to s1, open while
CLK is high, an inverter from s1 to s2 and a clocked inverter from s2 back to s1, on
while CLK is low. An output inverter drives Q from s1. In each clocked inverter the
device gated by data sits at the supply and the clocked one at the storage node.

### Devices

| stage | N | P | why |
| --- | --- | --- | --- |
| clock inverters, CLK to clkn and clkn to clkp | nfet_01v8 W 0.42 | pfet_01v8_hvt W 0.42 | the least load on CLK; wider ones gain at most 16 ps of clock-to-Q for up to 56% more CLK capacitance |
| transmission gates, clocked inverters and the slave inverter | special_nfet_01v8 W 0.36 | pfet_01v8_hvt W 0.47 | two stacked gate contacts in one column need the P and N widths to sum to 0.835 um or less (DR11) |
| master inverter, m1 to m2 | special_nfet_01v8 W 0.36 | pfet_01v8_hvt W 0.79 | it charges s1 through the slave's transmission gate, the path of Q's fall; its P diffusion is widened under its own gate alone |
| output inverter, s1 to Q | nfet_01v8 W 0.52 | pfet_01v8_hvt W 0.79 | the widest devices of the template, as inv_1 |

The widths were chosen on the schematics, ours beside the kit's
sky130_fd_sc_hd__dfxtp_1 (libs.ref/sky130_fd_sc_hd/spice), with
bench/dff_ppc_sizing.py: CLK and D ramps of 0.0531 ns input slew, 0.0095 pF on Q,
clock-to-Q from CLK 50% to Q 50%. Run: `bench/dff_ppc_sizing.py --no-setup` at
commit 70ac337, corners tt_025C_1v80 and ss_100C_1v60.

| figure | corner | ebrix_sc7t__dff_ppc_1 | sky130_fd_sc_hd__dfxtp_1 | ours / kit |
| --- | --- | --- | --- | --- |
| clock-to-Q, Q rising (ps) | tt_025C_1v80 | 247 | 254 | 0.97 |
| clock-to-Q, Q falling (ps) | tt_025C_1v80 | 224 | 204 | 1.10 |
| clock-to-Q, Q rising (ps) | ss_100C_1v60 | 405 | 395 | 1.03 |
| clock-to-Q, Q falling (ps) | ss_100C_1v60 | 348 | 322 | 1.08 |
| CLK capacitance, charge over swing (fF) | tt_025C_1v80 | 1.09 | 1.33 | 0.82 |

With the master inverter's pull-up at 0.47 um, as the rest of its chain, Q fell in
252 ps at tt and 404 ps at ss, 23% and 25% over dfxtp_1. On the extracted netlist the
clock path is slower than on the schematic: clkp settles 213 ps after CLK at tt
(92 ps on the schematic), for it carries 3.3 fF of wiring across the cell. The
characterised figures are in section Timing and power.

### Layout

The devices sit in three diffusion chains in Euler order, each sharing its supply
contacts: the clock inverters, the master and slave (eight gate columns), and the
output inverter. Each transmission gate and clocked inverter column has a P gate and
an N gate on opposite clocks, so its two gate contacts stand one above the other in
the strip, licon.14 above the N diffusion and licon.9 below the P diffusion, poly.2
apart. The P and N contacts of every signal node meet on one li1 column through the
strip. D and Q are such columns, on li1 tracks 2.07 and 8.51 um, and CLK's contact
is a bar on track 0.69 um that reaches over met1 tracks 0.85 and 1.19. The channel
router (src/ebrix/draw/router.py) joins the rest on li1 and met1: it searches a grid
of wire centres just clear of every drawn shape, keeps li.3, met1.2 and mcon.2
squared at corners as Magic does, and checks its result for width, spacing, notches
and area before the cell is written. Each of D, CLK and Q keeps room for an mcon and
its met1 landing on tracks 0.85 and 1.19 um, which the router's wires keep their
spacing from, so that the block's detailed router can reach every pin in N and FS
rows. Those two tracks then carry no wire of the cell.

Run: `ebrix draw` and `signoff run signoff/ebrix_sc7t.toml --only drc,lvs,pex,lef,abutment,original`
at commit fe187b6, then `--only liberty,arcs,logic,rebuilt` at commit 177b117.

| figure | ebrix_sc7t__dff_ppc_1 | sky130_fd_sc_hd__dfxtp_1 |
| --- | --- | --- |
| width (um) | 9.20 (20 sites) | 7.36 (16 sites) |
| height (um) | 2.38 | 2.72 |
| devices | 22 | 24 |
| strip of the master and slave (um) | 1.08 (0.595 to 1.675), 0.76 under the master inverter | |
| strip of the clock inverters (um) | 1.07 (0.655 to 1.725) | |
| strip of the output inverter (um) | 0.60 (0.755 to 1.355) | |
| met1 wires inside the cell (y, um) | five: clkp 1.53, clkn 0.51 and 1.87, m1 0.51, s1 0.51 | two |

signoff's drc, lvs, pex, lef, abutment, original, rebuilt, logic, liberty and arcs
checks pass it, logic at tt and ss against the Verilog model.

The plan's goal is 16 sites, dfxtp_1's width. What binds is li.3 in the strip: a
signal node's li1 column must stand 0.34 um from an upright gate contact's li1 and
0.42 um from one that lies along x, where the diffusion alone allows 0.21 um, so
each signal node costs about 0.3 um of width over the kit's 2.72 um cells, whose
strip holds li1 jogs that ours cannot. Three attempts were made:

| attempt | devices alone | result |
| --- | --- | --- |
| nodes joined by the router, N 0.36 and P 0.47 | 14.9 sites | the router left clkp, m1 or D open at 16 to 20 sites |
| li1 node columns, pins on tracks, N 0.36 and P 0.47 | 19.1 sites | routed at 20 sites with six met1 wires; seven once the master inverter's pull-up is 0.79 um; five as drawn, with each pin's landing kept on 0.85 and 1.19 um |
| the same with P 0.455, so that both stacked contacts' li1 stand upright in a 1.095 um strip | 18.1 sites | clkp left open at 19 sites |

## Antenna areas

The LEF writer follows each signal pin's net through li1, mcon and met1 to its
licons in the drawn GDS and writes the gate area (poly over diffusion) and the
diffusion area (diffusion outside poly) on that net, as the kit's LEF does, with
no LAYER. Power pins carry neither. Each figure below equals the hand value from
the device sizes and licon.1, licon.5a, licon.11 and licon.11a. Run: `make lef`,
commit 89de712.

| pin | ANTENNAGATEAREA (um2) | ANTENNADIFFAREA (um2) | hand calculation |
| --- | --- | --- | --- |
| inv_1/A | 0.1965 | | (0.52 + 0.79) x 0.15 |
| inv_1/Y | | 0.34715 | drain 0.055 + 0.17 + 0.04 = 0.265 wide, x (0.52 + 0.79) |
| buf_2/A | 0.156 | | (0.42 + 0.62) x 0.15 |
| buf_2/X | | 0.3537 | shared drain 0.05 + 0.17 + 0.05 = 0.27 wide, x (0.52 + 0.79) |
| tie_1/HI | 0.063 | 0.1113 | N gate 0.42 x 0.15; P drain 0.265 x 0.42 |
| tie_1/LO | 0.063 | 0.1113 | P gate 0.42 x 0.15; N drain 0.265 x 0.42 |

The same code on the kit's own GDS gives exactly the figures of the kit's LEF for
sky130_fd_sc_hd__inv_1 (A 0.2475, Y 0.429) and buf_2 (A 0.159, X 0.4455).

## Drive

Run: `make drive` (bench/inv_drive.sp and bench/buf_drive.sp: ngspice 45, tt,
25 C, 1.80 V, input at a rail, output held at 0.90 V), commit 61234ff. Ours is the
netlist that `signoff extract` writes; the kit's is its sky130_fd_sc_hd.spice.

| cell | figure | ebrix_sc7t | sky130_fd_sc_hd | ours / kit | hand calculation (output W ratio) |
| --- | --- | --- | --- | --- | --- |
| inv_1 | pull-down current (uA) | 203.2 | 263.0 | 0.773 | 0.52 / 0.65 = 0.800 |
| inv_1 | pull-up current (uA) | 87.0 | 109.2 | 0.797 | 0.79 / 1.00 = 0.790 |
| buf_2 | pull-down current (uA) | 406.5 | 526.0 | 0.773 | 1.04 / 1.30 = 0.800 |
| buf_2 | pull-up current (uA) | 174.0 | 218.5 | 0.797 | 1.58 / 2.00 = 0.790 |

The simulated ratios lie within 3.5% of the width ratios, so no figure is off by a
factor or swapped between the pull-up and the pull-down. Both cells drive about
0.8 of their kit counterparts: the 2.38 um height holds no 0.65 um N and 1.00 um P
device in one finger.

## Timing and power

The library is characterised at the specification's two corners,
tt_025C_1v80 (tt models, 1.80 V, 25 C) and ss_100C_1v60 (ss models, 1.60 V,
100 C), and they do not bound its timing over temperature. At slow transistors
and 1.60 V the cells are slower at -40 C than at 100 C, and dff_ppc_1 needs a
longer hold, so a block for colder use needs Liberty at that corner, which comes
with the full corner set.

Ours is the committed Liberty, lib/lib at commit 91bdd72, which `make liberty` wrote
and commit fc3f979 committed. `make characterise JOBS=2` at commit f7d6d69 wrote the
same two files byte for byte (ngspice 45: 32 transients and 16 operating points in
12 ngspice sessions, 62 s on 2 workers). The kit's cells characterised here, and
the comparison rows, come from `make kit-compare JOBS=2` at commit bc05dc0 (28
transients and 10 operating points in 6 ngspice sessions, 39 s on 2 workers). The
kit's Liberty is its cell's entry in sky130_fd_sc_hd's Liberty of the same corner
(libs.ref/sky130_fd_sc_hd/lib).

The characteriser simulates the netlist that `signoff extract` writes, with the
kit's models (libs.tech/combined, section tt or ss). Each input is a straight ramp
from rail to rail in the input slew divided by 0.6. Delay is taken at 50% of the
supply and slew from 20% to 80%, as each Liberty header states. One transient per
input slew holds seven copies of the cell, one per load, each with its own supply
sources, and carries a rising and then a falling input edge. The time step is held
under 20 ps, and ngspice's truncation-error control (trtol 1, reltol 1e-4) refines
it around each edge; tests/test_char_runs.py holds every delay and slew of a table
row to within 0.5 ps or 1% of a run at a fiftieth of the input ramp. Internal energy is
the supplies' energy over an edge's window less leakage and, where the output
rises, less the load's C V^2. The kit splits the load's C V^2 between its rise and
fall tables, so the tables below compare the sum of rise and fall. Input
capacitance is the input's charge over the swing. Leakage is the power of every
source, supplies and inputs, at gmin 1e-15 and abstol 1e-15 A; a state that draws
less than abstol times the supply is written as exactly 0. The tables give each Liberty's
cell_leakage_power, which in ours is the mean over the input states.

The kit's cells go through the same characteriser, on the netlists that
`signoff extract` writes for them. Their ports and area come from the kit's LEF and
their functions from the kit's Liberty. Their body pins VPB and VNB are held at the
supply and at ground, and their currents count in the energy and the leakage. The
first comparison, ours against the kit's cell characterised here, is like for like:
one simulator, one set of models, one bench and one table index. The second, ours
against the kit's Liberty, also carries whatever separates the kit's tables from
the kit's cells under the models installed here.

### Table index

The input slews are sky130_fd_sc_hd__inv_1's tt index for every cell at both corners, 0.01 to
1.5 ns. The kit's largest load, 0.1813 pF, would take inv_1's rising output slew to
2.41 ns at tt and 3.35 ns at ss, past the 1.5 ns max_transition of every pin. The
largest load is therefore the load at which the slowest output slew, at the 10 ps
input slew, reaches 1.5 ns. It is interpolated between the kit's loads (for buf_2 at tt, extrapolated past the last) in one probe
transient and rounded down to three digits, and it is also the output's
max_capacitance. Where exactly six of the kit's loads lie at least a factor of 1.2
below it, they fill the rest of the table. Otherwise the loads are a geometric
series from 0.0005 pF to the largest: five fit for inv_1 at ss, and all seven for
buf_2 at tt. The kit's cells characterised here take the loads of our cell beside
them at the same corner, without a probe of their own.

| cell | corner | loads (pF) |
| --- | --- | --- |
| inv_1 | tt_025C_1v80 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.112 |
| inv_1 | ss_100C_1v60 | 0.0005, 0.001166, 0.00272, 0.006344, 0.0148, 0.03451, 0.0805 |
| buf_2 | tt_025C_1v80 | 0.0005, 0.001384, 0.003832, 0.01061, 0.02936, 0.08128, 0.225 |
| buf_2 | ss_100C_1v60 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.161 |
| dff_ppc_1 | tt_025C_1v80 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.112 |
| dff_ppc_1 | ss_100C_1v60 | 0.0005, 0.001165, 0.002716, 0.006329, 0.01475, 0.03437, 0.0801 |

For dff_ppc_1 the input slew is CLK's and the probe is a clock-to-Q transient. Its setup,
hold and minimum pulse tables take the kit's three-point index, 0.01, 0.5 and 1.5 ns,
for the slews of CLK and of D.

### inv_1 beside sky130_fd_sc_hd__inv_1

Run: `make kit-compare JOBS=2`, commit bc05dc0, corners tt_025C_1v80 and
ss_100C_1v60. The kit's Liberty has our tt index, so its tt figures lie on its grid.
Its ss index differs from ours, so its ss figures, marked (i), are interpolated
bilinearly in its tables.

| corner | input slew (ns) | load (pF) | figure | ebrix_sc7t__inv_1 | sky130_fd_sc_hd__inv_1, characterised here | ours / characterised | sky130_fd_sc_hd__inv_1, kit's Liberty | ours / kit's Liberty |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 0.05313 | 0.003565 | delay, output rising (ps) | 74.32 | 67.3 | 1.104 | 56.63 | 1.312 |
| tt_025C_1v80 | 0.05313 | 0.003565 | delay, output falling (ps) | 43.69 | 39.62 | 1.103 | 41.05 | 1.064 |
| tt_025C_1v80 | 0.05313 | 0.003565 | output slew, rising (ps) | 61.86 | 52.38 | 1.181 | 40.42 | 1.531 |
| tt_025C_1v80 | 0.05313 | 0.003565 | output slew, falling (ps) | 28.92 | 25.45 | 1.136 | 25.35 | 1.141 |
| tt_025C_1v80 | 0.05313 | 0.003565 | internal energy, rise plus fall (fJ) | 4.78 | 5.94 | 0.805 | 5.419 | 0.882 |
| tt_025C_1v80 | 0.2823 | 0.02542 | delay, output rising (ps) | 384.2 | 336 | 1.144 | 279.9 | 1.373 |
| tt_025C_1v80 | 0.2823 | 0.02542 | delay, output falling (ps) | 222.5 | 195.3 | 1.139 | 202.4 | 1.099 |
| tt_025C_1v80 | 0.2823 | 0.02542 | output slew, rising (ps) | 350.7 | 283.7 | 1.236 | 225.9 | 1.552 |
| tt_025C_1v80 | 0.2823 | 0.02542 | output slew, falling (ps) | 168 | 144.3 | 1.164 | 147.7 | 1.137 |
| tt_025C_1v80 | 0.2823 | 0.02542 | internal energy, rise plus fall (fJ) | 4.882 | 6.047 | 0.807 | 4.871 | 1.002 |
| tt_025C_1v80 | | | input capacitance, rising (fF) | 2.025 | 2.423 | 0.836 | 2.39 | 0.847 |
| tt_025C_1v80 | | | input capacitance, falling (fF) | 2.025 | 2.423 | 0.836 | 2.214 | 0.915 |
| tt_025C_1v80 | | | leakage (pW) | 1.378 | 1.46 | 0.944 | 5.327 | 0.259 |
| ss_100C_1v60 | 0.05313 | 0.00272 | delay, output rising (ps) | 86.73 | 78.33 | 1.107 | 69.3 (i) | 1.252 |
| ss_100C_1v60 | 0.05313 | 0.00272 | delay, output falling (ps) | 54.34 | 48.97 | 1.110 | 59.23 (i) | 0.917 |
| ss_100C_1v60 | 0.05313 | 0.00272 | output slew, rising (ps) | 71.87 | 60.8 | 1.182 | 52.26 (i) | 1.375 |
| ss_100C_1v60 | 0.05313 | 0.00272 | output slew, falling (ps) | 34.28 | 29.12 | 1.177 | 36.88 (i) | 0.929 |
| ss_100C_1v60 | 0.05313 | 0.00272 | internal energy, rise plus fall (fJ) | 4.066 | 5.054 | 0.804 | 5.041 (i) | 0.806 |
| ss_100C_1v60 | 0.2823 | 0.0148 | delay, output rising (ps) | 358.6 | 316.7 | 1.132 | 277.2 (i) | 1.294 |
| ss_100C_1v60 | 0.2823 | 0.0148 | delay, output falling (ps) | 232.5 | 204.7 | 1.136 | 243.2 (i) | 0.956 |
| ss_100C_1v60 | 0.2823 | 0.0148 | output slew, rising (ps) | 294 | 236.3 | 1.244 | 210.9 (i) | 1.394 |
| ss_100C_1v60 | 0.2823 | 0.0148 | output slew, falling (ps) | 155.2 | 132.8 | 1.169 | 154.7 (i) | 1.004 |
| ss_100C_1v60 | 0.2823 | 0.0148 | internal energy, rise plus fall (fJ) | 4.011 | 4.974 | 0.806 | 4.733 (i) | 0.847 |
| ss_100C_1v60 | | | input capacitance, rising (fF) | 1.979 | 2.372 | 0.834 | 2.306 | 0.858 |
| ss_100C_1v60 | | | input capacitance, falling (fF) | 1.979 | 2.372 | 0.834 | 2.174 | 0.910 |
| ss_100C_1v60 | | | leakage (pW) | 3.427 | 5.173 | 0.662 | 4026 | 0.000851 |

Like for like, inv_1 is 10 to 14% slower than the kit's inv_1 in delay, on both
edges at both corners, and 14 to 24% slower in output slew. Both stay under the
1.25 to 1.29 that its drive currents, 0.77 to 0.80 of the kit's (section Drive),
would give if the load alone set the edge. Its internal energy is 0.80 to 0.81 of
the kit cell's and its input capacitance 0.83 to 0.84, near the 0.79 of its summed
gate widths (section Devices). Its leakage is 0.94 of the kit cell's at tt and 0.66
at ss.

Against the kit's Liberty, inv_1's rising output looks 25 to 37% slower in delay
and its falling output up to 8% quicker at ss. Neither holds for the cell itself:
both come from the kit's Liberty (section The kit's Liberty beside its cells). The
rise to fall slew ratio at tt, at the 10 ps input slew and 0.06789 pF, shows the
same. It is 2.48 for the kit's inv_1 characterised here and 2.41 for ours, near
their pull-down to pull-up current ratios from `make drive` of 2.41 and 2.34, while
the kit's Liberty gives 1.82.

### buf_2 beside sky130_fd_sc_hd__buf_2

Run: `make kit-compare JOBS=2`, commit bc05dc0, corners tt_025C_1v80 and
ss_100C_1v60. buf_2's load index differs from the kit's buf_2 at both corners, so
every figure of the kit's Liberty is interpolated.

| corner | input slew (ns) | load (pF) | figure | ebrix_sc7t__buf_2 | sky130_fd_sc_hd__buf_2, characterised here | ours / characterised | sky130_fd_sc_hd__buf_2, kit's Liberty | ours / kit's Liberty |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 0.05313 | 0.003832 | delay, output rising (ps) | 97.37 | 98.38 | 0.990 | 98.04 (i) | 0.993 |
| tt_025C_1v80 | 0.05313 | 0.003832 | delay, output falling (ps) | 130.9 | 134.5 | 0.973 | 120.8 (i) | 1.083 |
| tt_025C_1v80 | 0.05313 | 0.003832 | output slew, rising (ps) | 39.28 | 35.26 | 1.114 | 32.17 (i) | 1.221 |
| tt_025C_1v80 | 0.05313 | 0.003832 | output slew, falling (ps) | 30.63 | 29.75 | 1.029 | 26.72 (i) | 1.146 |
| tt_025C_1v80 | 0.05313 | 0.003832 | internal energy, rise plus fall (fJ) | 24.89 | 28.63 | 0.869 | 26.14 (i) | 0.952 |
| tt_025C_1v80 | 0.2823 | 0.02936 | delay, output rising (ps) | 279.9 | 260.9 | 1.073 | 254.1 (i) | 1.102 |
| tt_025C_1v80 | 0.2823 | 0.02936 | delay, output falling (ps) | 302 | 296 | 1.020 | 277.1 (i) | 1.090 |
| tt_025C_1v80 | 0.2823 | 0.02936 | output slew, rising (ps) | 206.6 | 167.4 | 1.234 | 151 (i) | 1.369 |
| tt_025C_1v80 | 0.2823 | 0.02936 | output slew, falling (ps) | 96.93 | 81.52 | 1.189 | 80.62 (i) | 1.202 |
| tt_025C_1v80 | 0.2823 | 0.02936 | internal energy, rise plus fall (fJ) | 25.27 | 29.23 | 0.864 | 26.85 (i) | 0.941 |
| tt_025C_1v80 | | | input capacitance, rising (fF) | 1.822 | 1.922 | 0.948 | 1.807 | 1.008 |
| tt_025C_1v80 | | | input capacitance, falling (fF) | 1.822 | 1.922 | 0.948 | 1.647 | 1.106 |
| tt_025C_1v80 | | | leakage (pW) | 4.074 | 4.24 | 0.961 | 3.934 | 1.036 |
| ss_100C_1v60 | 0.05313 | 0.003565 | delay, output rising (ps) | 145.6 | 148.3 | 0.982 | 165.5 (i) | 0.880 |
| ss_100C_1v60 | 0.05313 | 0.003565 | delay, output falling (ps) | 190.6 | 194.3 | 0.981 | 220.4 (i) | 0.865 |
| ss_100C_1v60 | 0.05313 | 0.003565 | output slew, rising (ps) | 55.21 | 49.96 | 1.105 | 52.79 (i) | 1.046 |
| ss_100C_1v60 | 0.05313 | 0.003565 | output slew, falling (ps) | 44.52 | 42.74 | 1.042 | 48.18 (i) | 0.924 |
| ss_100C_1v60 | 0.05313 | 0.003565 | internal energy, rise plus fall (fJ) | 20.03 | 23.01 | 0.871 | 21.91 (i) | 0.914 |
| ss_100C_1v60 | 0.2823 | 0.02542 | delay, output rising (ps) | 386.5 | 361.3 | 1.070 | 391.7 (i) | 0.987 |
| ss_100C_1v60 | 0.2823 | 0.02542 | delay, output falling (ps) | 390.9 | 379.9 | 1.029 | 418.4 (i) | 0.934 |
| ss_100C_1v60 | 0.2823 | 0.02542 | output slew, rising (ps) | 252.6 | 202.3 | 1.249 | 211.1 (i) | 1.197 |
| ss_100C_1v60 | 0.2823 | 0.02542 | output slew, falling (ps) | 133 | 110.7 | 1.202 | 135.1 (i) | 0.985 |
| ss_100C_1v60 | 0.2823 | 0.02542 | internal energy, rise plus fall (fJ) | 20.27 | 23.5 | 0.863 | 22.77 (i) | 0.890 |
| ss_100C_1v60 | | | input capacitance, rising (fF) | 1.778 | 1.878 | 0.947 | 1.753 | 1.014 |
| ss_100C_1v60 | | | input capacitance, falling (fF) | 1.778 | 1.878 | 0.947 | 1.625 | 1.094 |
| ss_100C_1v60 | | | leakage (pW) | 6.282 | 9.247 | 0.679 | 5622 | 0.00112 |

Like for like, buf_2's delays lie within 3% of the kit's buf_2 at the smaller
point and are 2 to 7% slower at the larger, although its output devices are 0.8
of the kit's: its input stage is as wide as the kit's and its inner node carries
less capacitance. Its output slews are 3 to 11% slower at the smaller point and 19
to 25% slower at the larger, where the output devices set the edge. Its internal
energy is 0.86 to 0.87 of the kit cell's, its input capacitance 0.95, and its
leakage 0.96 at tt and 0.68 at ss.

### tie_1 beside sky130_fd_sc_hd__conb_1

Run: `make kit-compare JOBS=2`, commit bc05dc0, corners tt_025C_1v80 and
ss_100C_1v60. Neither cell has an arc, so leakage is the only figure.

| corner | input slew (ns) | load (pF) | figure | ebrix_sc7t__tie_1 | sky130_fd_sc_hd__conb_1, characterised here | ours / characterised | sky130_fd_sc_hd__conb_1, kit's Liberty | ours / kit's Liberty |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | | | leakage (pW) | 0 | 0 | no ratio | 3.24 | 0.000 |
| ss_100C_1v60 | | | leakage (pW) | 0 | 0 | no ratio | 3.033 | 0.000 |

tie_1 and the kit's conb_1 both leak less than the solver resolves, abstol times
the supply (1.8 fW at tt, 1.6 fW at ss), and are written as 0, so the like-for-like
leakage has no ratio. conb_1's extracted netlist holds two poly resistors, VPWR to
HI and LO to VGND, and no transistor. The kit's Liberty lists about 3 pW for it.

### dff_ppc_1 beside sky130_fd_sc_hd__dfxtp_1

The flip-flop goes through the same characteriser and the same models, with
benches of its own (src/ebrix/char/sequential.py). Clock-to-Q, Q's slew and Q's
energy come from one transient per CLK slew that holds seven copies, one per load.
In it an opening clock pulse with D low leaves Q low, the clock pulses with D held
at 0 and then at 1, D rises while the clock is low, and the next clock rise
moves Q. The same sequence follows with D falling. CLK's energy with D held, under
`when` !D and D, is the supplies' energy over those pulses less leakage, and D's
energy is theirs over D's edges while the clock is low. The capacitance of CLK and
of D is its charge over the swing.

Setup and hold are searched by bisection, one transient per step with two copies.
The reference copy's D moves 2.5 ns before the clock for setup and 2 ns after it
for hold, and the other copy's D moves at the trial time. A trial passes when Q
makes its edge no more than 10% later than the reference's, at 0.001335 pF, and
ends at its rail (architecture section 6). The brackets are -0.5 to 1.5 ns for
setup and -1 to 1 ns for hold, halved 13 times to 0.24 ps. For hold, D is set to
the captured level 2.5 ns before the clock. The minimum pulse width, high and
low, is the wider of the least pulses after which Q rises and after which Q
falls, by the same limit and the same 13 halvings. Leakage is the mean over the
eight states of CLK, D and Q. One transient holds each state for 10 ms and reads
it over its last millisecond, which must agree with the millisecond before within
1%, and Q must stay at its state's rail throughout.

Run: the kit's dfxtp_1 by `make kit-compare JOBS=2` at commit f9cea29 (1200
transients in 14 ngspice sessions, 966 s on 2 workers, beside 3 kit cells), on
dff_ppc_1's table index. Ours is lib/lib at commit 177b117, from `make liberty
JOBS=4` (1283 transients in 20 ngspice sessions, 942 s on 4 workers, with the
other 6 cells). The rows come from `python -m ebrix.char.compare --characterised
build/kit --cell dff_ppc_1 tt_025C_1v80 ss_100C_1v60`. A clock-to-Q table point is
a CLK slew and a load, a constraint point a CLK slew and a D slew. The kit's
Liberty marks (i) where its index differs from ours and the figure is
interpolated, and (no when) where it gives CLK one internal power group for both
levels of D. Setup plus clock-to-Q takes both at the 10 ps slews.

| corner | point | figure | ebrix_sc7t__dff_ppc_1 | sky130_fd_sc_hd__dfxtp_1, characterised here | ours / characterised | sky130_fd_sc_hd__dfxtp_1, kit's Liberty | ours / kit's Liberty |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | | area (um2) | 21.9 | 20.02 | 1.094 | 20.02 | 1.094 |
| tt_025C_1v80 | | CLK capacitance, rising (fF) | 1.655 | 2.037 | 0.812 | 1.877 | 0.882 |
| tt_025C_1v80 | | CLK capacitance, falling (fF) | 1.655 | 2.037 | 0.812 | 1.712 | 0.967 |
| tt_025C_1v80 | | D capacitance, rising (fF) | 5.35 | 1.829 | 2.925 | 1.674 | 3.196 |
| tt_025C_1v80 | | D capacitance, falling (fF) | 5.344 | 1.829 | 2.922 | 1.681 | 3.179 |
| tt_025C_1v80 | CLK 0.05313 ns, 0.003565 pF | clock-to-Q, Q rising (ps) | 356.3 | 313.2 | 1.138 | 307.9 (i) | 1.157 |
| tt_025C_1v80 | CLK 0.05313 ns, 0.003565 pF | clock-to-Q, Q falling (ps) | 304.2 | 319.6 | 0.952 | 297.7 (i) | 1.022 |
| tt_025C_1v80 | CLK 0.05313 ns, 0.003565 pF | Q slew, rising (ps) | 74.11 | 55.14 | 1.344 | 48.63 (i) | 1.524 |
| tt_025C_1v80 | CLK 0.05313 ns, 0.003565 pF | Q slew, falling (ps) | 68.48 | 31.25 | 2.191 | 30.98 (i) | 2.210 |
| tt_025C_1v80 | CLK 0.2823 ns, 0.02542 pF | clock-to-Q, Q rising (ps) | 636 | 547.6 | 1.161 | 523.3 (i) | 1.216 |
| tt_025C_1v80 | CLK 0.2823 ns, 0.02542 pF | clock-to-Q, Q falling (ps) | 509.9 | 466.2 | 1.094 | 449.7 (i) | 1.134 |
| tt_025C_1v80 | CLK 0.2823 ns, 0.02542 pF | Q slew, rising (ps) | 355.5 | 282.6 | 1.258 | 244.8 (i) | 1.452 |
| tt_025C_1v80 | CLK 0.2823 ns, 0.02542 pF | Q slew, falling (ps) | 179.4 | 117.7 | 1.524 | 122.2 (i) | 1.468 |
| tt_025C_1v80 | CLK 0.5 ns, D 0.5 ns | setup, D rising (ps) | -2.686 | 98.14 | -0.0274 | 83.79 | -0.0321 |
| tt_025C_1v80 | CLK 0.5 ns, D 0.5 ns | setup, D falling (ps) | 164.6 | 224.9 | 0.732 | 199.8 | 0.824 |
| tt_025C_1v80 | CLK 0.01 ns, D 0.01 ns | setup, D rising (ps) | -35.89 | 72.75 | -0.493 | 50.83 | -0.706 |
| tt_025C_1v80 | CLK 0.01 ns, D 0.01 ns | setup, D falling (ps) | 27.83 | 114 | 0.244 | 103.3 | 0.269 |
| tt_025C_1v80 | CLK 0.5 ns, D 0.5 ns | hold, D rising (ps) | 237.8 | -64.45 | -3.689 | -60.26 | -3.946 |
| tt_025C_1v80 | CLK 0.5 ns, D 0.5 ns | hold, D falling (ps) | -98.63 | -141.4 | 0.698 | -140.8 | 0.700 |
| tt_025C_1v80 | CLK 0.01 ns, D 0.01 ns | hold, D rising (ps) | 82.76 | -31.49 | -2.628 | -28.52 | -2.902 |
| tt_025C_1v80 | CLK 0.01 ns, D 0.01 ns | hold, D falling (ps) | -1.465 | -34.18 | 0.0429 | -46.83 | 0.0313 |
| tt_025C_1v80 | CLK and D 0.01 ns, 0.003565 pF | setup plus clock-to-Q, Q rising (ps) | 304.6 | 370.2 | 0.823 | 343 (i) | 0.888 |
| tt_025C_1v80 | CLK and D 0.01 ns, 0.003565 pF | setup plus clock-to-Q, Q falling (ps) | 316.1 | 418 | 0.756 | 385.3 (i) | 0.820 |
| tt_025C_1v80 | CLK and D 0.01 ns, 0.02542 pF | setup plus clock-to-Q, Q rising (ps) | 513.7 | 533.8 | 0.962 | 484.3 (i) | 1.061 |
| tt_025C_1v80 | CLK and D 0.01 ns, 0.02542 pF | setup plus clock-to-Q, Q falling (ps) | 450.3 | 495.6 | 0.909 | 464.3 (i) | 0.970 |
| tt_025C_1v80 | CLK 0.01 ns | min pulse width, high (ps) | 166.5 | 163.1 | 1.021 | 168.7 | 0.987 |
| tt_025C_1v80 | CLK 0.01 ns | min pulse width, low (ps) | 248.6 | 234.6 | 1.060 | 208.2 | 1.194 |
| tt_025C_1v80 | CLK 0.05313 ns | CLK energy, D held at 0, rise plus fall (fJ) | 43.59 | 41.89 | 1.041 | 39.75 (no when) | 1.097 |
| tt_025C_1v80 | CLK 0.05313 ns | CLK energy, D held at 1, rise plus fall (fJ) | 42.08 | 41.87 | 1.005 | 39.75 (no when) | 1.059 |
| tt_025C_1v80 | CLK 0.05313 ns, 0.003565 pF | D toggling: Q rise plus fall, each with its CLK rise (fJ) | 75.32 | 78.57 | 0.959 | 73.61 (i) (no when) | 1.023 |
| tt_025C_1v80 | D 0.05313 ns | D energy, rise plus fall (fJ) | 10.89 | 30.58 | 0.356 | 4.644 | 2.345 |
| tt_025C_1v80 | | leakage, mean of the states (pW) | 13.99 | 15.27 | 0.917 | 8.439 | 1.658 |
| ss_100C_1v60 | | area (um2) | 21.9 | 20.02 | 1.094 | 20.02 | 1.094 |
| ss_100C_1v60 | | CLK capacitance, rising (fF) | 1.609 | 1.993 | 0.807 | 1.718 | 0.936 |
| ss_100C_1v60 | | CLK capacitance, falling (fF) | 1.609 | 1.993 | 0.807 | 1.596 | 1.008 |
| ss_100C_1v60 | | D capacitance, rising (fF) | 5.4 | 1.783 | 3.029 | 1.536 | 3.516 |
| ss_100C_1v60 | | D capacitance, falling (fF) | 5.394 | 1.783 | 3.025 | 1.62 | 3.330 |
| ss_100C_1v60 | CLK 0.05313 ns, 0.002716 pF | clock-to-Q, Q rising (ps) | 623.6 | 500.1 | 1.247 | 614.6 (i) | 1.015 |
| ss_100C_1v60 | CLK 0.05313 ns, 0.002716 pF | clock-to-Q, Q falling (ps) | 478.2 | 523.8 | 0.913 | 564.8 (i) | 0.847 |
| ss_100C_1v60 | CLK 0.05313 ns, 0.002716 pF | Q slew, rising (ps) | 103.5 | 66.98 | 1.545 | 70.66 (i) | 1.465 |
| ss_100C_1v60 | CLK 0.05313 ns, 0.002716 pF | Q slew, falling (ps) | 91.97 | 41.88 | 2.196 | 49.5 (i) | 1.858 |
| ss_100C_1v60 | CLK 0.2823 ns, 0.01475 pF | clock-to-Q, Q rising (ps) | 897.7 | 724 | 1.240 | 847.2 (i) | 1.060 |
| ss_100C_1v60 | CLK 0.2823 ns, 0.01475 pF | clock-to-Q, Q falling (ps) | 713.1 | 688.6 | 1.036 | 753.2 (i) | 0.947 |
| ss_100C_1v60 | CLK 0.2823 ns, 0.01475 pF | Q slew, rising (ps) | 313.7 | 235.5 | 1.332 | 236.3 (i) | 1.327 |
| ss_100C_1v60 | CLK 0.2823 ns, 0.01475 pF | Q slew, falling (ps) | 201.8 | 114.7 | 1.759 | 145.5 (i) | 1.387 |
| ss_100C_1v60 | CLK 0.5 ns, D 0.5 ns | setup, D rising (ps) | -44.68 | 179.9 | -0.248 | 165.4 (i) | -0.270 |
| ss_100C_1v60 | CLK 0.5 ns, D 0.5 ns | setup, D falling (ps) | 177.5 | 278.1 | 0.638 | 330.7 (i) | 0.537 |
| ss_100C_1v60 | CLK 0.01 ns, D 0.01 ns | setup, D rising (ps) | -50.54 | 142.8 | -0.354 | 122.8 | -0.411 |
| ss_100C_1v60 | CLK 0.01 ns, D 0.01 ns | setup, D falling (ps) | 62.74 | 217 | 0.289 | 260.2 | 0.241 |
| ss_100C_1v60 | CLK 0.5 ns, D 0.5 ns | hold, D rising (ps) | 328.6 | -122.1 | -2.692 | -102.9 (i) | -3.193 |
| ss_100C_1v60 | CLK 0.5 ns, D 0.5 ns | hold, D falling (ps) | -112.1 | -135 | 0.830 | -164.8 (i) | 0.680 |
| ss_100C_1v60 | CLK 0.01 ns, D 0.01 ns | hold, D rising (ps) | 152.1 | -68.36 | -2.225 | -67.58 | -2.251 |
| ss_100C_1v60 | CLK 0.01 ns, D 0.01 ns | hold, D falling (ps) | -11.72 | -49.8 | 0.235 | -96.88 | 0.121 |
| ss_100C_1v60 | CLK and D 0.01 ns, 0.002716 pF | setup plus clock-to-Q, Q rising (ps) | 554.5 | 624.7 | 0.888 | 717.3 (i) | 0.773 |
| ss_100C_1v60 | CLK and D 0.01 ns, 0.002716 pF | setup plus clock-to-Q, Q falling (ps) | 522.2 | 722.7 | 0.723 | 805.5 (i) | 0.648 |
| ss_100C_1v60 | CLK and D 0.01 ns, 0.01475 pF | setup plus clock-to-Q, Q rising (ps) | 732.8 | 751.3 | 0.975 | 846 (i) | 0.866 |
| ss_100C_1v60 | CLK and D 0.01 ns, 0.01475 pF | setup plus clock-to-Q, Q falling (ps) | 659.1 | 791.9 | 0.832 | 891.3 (i) | 0.740 |
| ss_100C_1v60 | CLK 0.01 ns | min pulse width, high (ps) | 302.8 | 286.6 | 1.057 | 375.2 | 0.807 |
| ss_100C_1v60 | CLK 0.01 ns | min pulse width, low (ps) | 455.1 | 403.3 | 1.128 | 454.3 | 1.002 |
| ss_100C_1v60 | CLK 0.05313 ns | CLK energy, D held at 0, rise plus fall (fJ) | 34.71 | 33.27 | 1.043 | 31.4 (i) (no when) | 1.105 |
| ss_100C_1v60 | CLK 0.05313 ns | CLK energy, D held at 1, rise plus fall (fJ) | 33.53 | 33.32 | 1.006 | 31.4 (i) (no when) | 1.068 |
| ss_100C_1v60 | CLK 0.05313 ns, 0.002716 pF | D toggling: Q rise plus fall, each with its CLK rise (fJ) | 60.33 | 62.64 | 0.963 | 59.61 (i) (no when) | 1.012 |
| ss_100C_1v60 | D 0.05313 ns | D energy, rise plus fall (fJ) | 8.795 | 24.3 | 0.362 | 3.6 (i) | 2.443 |
| ss_100C_1v60 | | leakage, mean of the states (pW) | 27.55 | 28.07 | 0.982 | 1.465e+04 | 0.00188 |

dff_ppc_1 is 9% larger than dfxtp_1 and carries 19% less CLK capacitance. Its
clock-to-Q is 14 to 25% slower for Q rising and within 10% for Q falling, and its
Q slews are 1.3 to 2.2 times dfxtp_1's, since its output inverter (N 0.52, P 0.79
um) is the template's widest and dfxtp_1's is N 0.65, P 1.00 um. Setup is shorter on every point: D
rising may even arrive after the clock (setup -2.7 to -51 ps). Hold is the price
of that. D rising must stay 83 to 238 ps after the clock at tt and 152 to 329 ps
at ss, where dfxtp_1 needs none, because D passes the master's transmission gate
directly and the gate closes only when clkn and clkp have switched, about 320 ps
after CLK at ss. The sum of setup and clock-to-Q is 3 to 28% better than
dfxtp_1's. The minimum pulses are 2 to 13% wider than dfxtp_1's. CLK energy with D
held is within 5% of dfxtp_1's, and the energy of a D toggle with its two clock
rises within 4%. D's capacitance is about 3 times dfxtp_1's, for D drives the
master node and its inverter directly where dfxtp_1 buffers D. D's capacitance is
measured with CLK low, while the master's transmission gate is open. With CLK high
D drives only that gate's diffusion and presents a fraction of that figure, so the Liberty's
single figure is the larger one and times the stage that drives D late, which is
optimistic for hold. The extracted leakage is within 9% of dfxtp_1's.

### The kit's Liberty beside its cells

Each entry is the kit's Liberty over the kit's cell characterised here: the quotient
of the two kit columns in the tables above (`make kit-compare JOBS=2`, commit
bc05dc0, corners tt_025C_1v80 and ss_100C_1v60), as the range over the two table
points, or over rising and falling for input capacitance.

| cell | corner | delay, rising | delay, falling | slew, rising | slew, falling | internal energy | input capacitance | leakage |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_1 | tt_025C_1v80 | 0.833 to 0.841 | 1.036 | 0.772 to 0.796 | 0.996 to 1.024 | 0.806 to 0.912 | 0.914 to 0.986 | 3.65 |
| inv_1 | ss_100C_1v60 (i) | 0.875 to 0.885 | 1.188 to 1.210 | 0.860 to 0.893 | 1.165 to 1.266 | 0.952 to 0.997 | 0.917 to 0.972 | 778 |
| buf_2 | tt_025C_1v80 (i) | 0.974 to 0.997 | 0.898 to 0.936 | 0.902 to 0.912 | 0.898 to 0.989 | 0.913 to 0.919 | 0.857 to 0.940 | 0.928 |
| buf_2 | ss_100C_1v60 (i) | 1.084 to 1.116 | 1.101 to 1.134 | 1.043 to 1.057 | 1.127 to 1.220 | 0.952 to 0.969 | 0.865 to 0.933 | 608 |

At tt the kit's Liberty is quick on inv_1's rising output, by 16 to 17% in delay and
20 to 23% in slew, and within 4% on its falling output. On buf_2 at tt it is quick
by 0 to 10% on every edge. At ss it is quick on inv_1's rising output by 11 to 14%
but slow on its falling output by 17 to 27%, and slow on every buf_2 edge by 4 to
22%. The gap is thus no uniform offset: a ratio against the kit's Liberty can be off
by up to 23% one way and 27% the other. Where the kit's figures are interpolated,
marked (i), part of the quotient may be interpolation error; inv_1 at tt, which
needs none, shows the largest gap on the rising side. The kit's Liberty gives
several hundred times the leakage of its cells at ss. The extracted netlists carry
no nwell diode, and the cause was not investigated.

### Second method

At the 10 ps input slew and the largest tt load, 0.112 pF, a constant-current
estimate of the delay, C (VDD / 2) / I with the output currents of section Drive
(commit 64ac03b), gives 496 ps for the falling output (203.2 uA) and 1159 ps for
the rising output (87.0 uA). The tt tables give 477 ps and 1061 ps, 0.962 and
0.916 of the estimates. A factor of 2 or a swap of rise and fall would fall far
outside; a pytest case holds the two table entries to within 15% of the estimates.

In `make test` at commit 3902d8c, signoff's arcs check reran ngspice at one grid
point of each delay and slew table, for the energy at one point and for the input
capacitance, at both corners. Every delay, slew and energy of inv_1 it compared lay
within 0.5% of the tables, and the input capacitance within 0.1%.

dff_ppc_1's setup and hold have a second bench, bench/flop_second_method.py (`make
flop-check`). One transient holds a reference copy, whose D arrives 3 ns before the clock for
setup and does not move after it for hold, and 49 copies whose D arrives in steps
of 2.5 ps around the characteriser's value, after more than 4 ns of clock low. The arrival at which clock-to-Q crosses 110% of the far copy's
is interpolated between the two steps that bracket it. The tolerance is a step
plus the bisection's resolution, 2.74 ps. At the centre of the grid (CLK and D
0.5 ns) and at its 10 ps corner, at both corners, all 16 figures agree within
0.43 ps. Two of them lie too near 0 for the tolerance to tell a factor of 2 or a
sign: setup of D rising at the centre at tt (-2.7 ps) and hold of D falling at the
corner at tt (-1.5 ps). The other 14 would fail by either.

For CLK's energy with D held, the same bench sums the capacitance of the clock
nets CLK, clkn and clkp in the extracted netlist: the wiring capacitors, and the
channel, overlap and junction capacitance of each device on them from the kit's
BSIM4 parameters. At tt the sum is 13.64 fF, 5.08 fF of it wiring. The energy per
cycle at the 10 ps CLK slew lies between 0.96 and 1.00 of C V^2 at both corners.
Counting the charge that VPWR itself supplies, where a capacitor between two nets
that swing apart costs twice, C is 16.20 fF at tt and the energy lies between
0.81 and 0.84 of it. The bench accepts 0.8 to 1.5, under a factor of 2 wide, so a
halved or doubled energy would fall outside.

| corner | CLK energy, D held at 0 (fJ) | held at 1 (fJ) | C V^2 of the clock nets (fJ) |
| --- | --- | --- | --- |
| tt_025C_1v80 | 44.06 | 42.59 | 44.20 |
| ss_100C_1v60 | 34.92 | 33.75 | 35.02 |

Run: `make flop-check` at commit ef303b1, corners tt_025C_1v80 and ss_100C_1v60.

## Routed block

block/platform/ebrix_sc7t is an OpenROAD-flow-scripts platform that holds only
ebrix_sc7t's cells. It reads the kit's technology LEF
(sky130_fd_sc_hd__nom.tlef) for the routing layers and vias, our own
lib/techlef/ebrix_sc7t.tlef for the site, and lib/lef, lib/gds and the
tt_025C_1v80 Liberty for the cells. Its routing grid comes from tracks.toml
through ebrix's own reader. The power grid puts met1 followpins of 0.48 um on the
cells' rails, under met4 and met5 straps of 1.6 um. The flow places tap_1 by
tapcell's checkerboard at 13.8 um (30 sites), fills with fill_1 and fill_2,
buffers and builds clock trees with buf_2 and ties constants to tie_1. It takes
its layer and via RC figures from ORFS's sky130hd platform by path, as the metal
stack is the same.

block/sampler is a clocked block that uses every row cell by design. Eight
dff_ppc_1 registers sample the input d on the rise of clk. Eight instantiated
inv_1 drive q in reversed bit order, so that the wires cross; one instantiated
buf_2 drives four inv_1 for e, a net of fanout four; and a tie_1 drives the two
registers of id with its HI and LO. Fourteen more dff_ppc_1 register q, e and id,
22 in all. block/sampler/keep.tcl marks the instantiated inv_1, buf_2 and tie_1
dont_touch before the flow's repair steps, and stops when synthesis has left
none of one of them. The SDC sets a 3.0 ns clock with 0.75 ns of input and of
output delay, a buf_2 driving each input and 0.005 pF on each output. CTS builds
the clock tree of buf_2 alone: the platform passes -dont_use_dummy_load, as a
dummy load would be an inv_1 on the clock.

`make block` runs the flow from a clean build/block/sampler, then times the final
design at each locked corner in OpenSTA (block/timing.tcl: the final netlist and
SDC, that corner's Liberty from lib/lib and the final design's OpenRCX SPEF), runs
OpenROAD's check_antennas on the final database (block/antennas.tcl), and reads
every report in block/result.py. It stops with a message when FLOW_HOME or
PDK_ROOT is missing or when a cell's LEF, GDS or Liberty is absent. It reports
the clock skew at each corner (the latest less the earliest clock arrival at a
register), the cells that CTS inserted and the count of each library cell. It
fails when the detailed router leaves a violation, when check_antennas finds one,
when setup or hold slack is negative at either corner, when CTS inserted a cell
other than buf_2 or none, when a cell of lib/lef is missing from the final
design, and when a point of a row lies farther from a tap that ties its well than
LU.2 and LU.3 allow (15 um, read from the kit's Magic tech file). A well strip is shared by two rows, so a tap in the
neighbouring row counts, one row height away. A report that is missing, garbled
or lacks a corner fails the block too. signoff's routed check is the block's LVS:
ORFS's own `make lvs` fails as installed.

Run: `taskset -c 2,3 make block NUM_CORES=2`, commit f9bb945. Tools: OpenROAD
26Q2, OpenSTA 3.1.0, Yosys 0.69, KLayout 0.30.8.

| figure | value |
| --- | --- |
| flow wall time, 2 cores (s) | 60 |
| die area (um2) | 1813.0 (42.32 x 42.84 um) |
| core area (um2) | 1103.6 (33.12 x 33.32 um, 72 sites by 14 rows) |
| utilisation of the core | 59.4% |
| cells | 22 dff_ppc_1, 26 buf_2, 12 inv_1, 1 tie_1, 16 tap_1, 29 fill_1, 190 fill_2 |
| buf_2 by role | 1 of the design, 22 port buffers, 3 inserted by CTS |
| wire length after detailed routing (um) | 584 |
| detailed router violations | 0 |
| check_antennas violations | 0 |
| clock skew at tt_025C_1v80, ss_100C_1v60 (ns) | 0.020, 0.027 |
| worst setup slack at tt_025C_1v80, ss_100C_1v60 (ns) | 1.380, 0.798 |
| worst hold slack at tt_025C_1v80, ss_100C_1v60 (ns) | 0.264, 0.120 |
| farthest point of a row from a tap of its well (um) | 14.004 |

In `HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run` on a clean clone at commit
eaa67b4, the flow took 69 s and gave the same figures, and signoff's routed check
found every row cell as now drawn, no violation in Magic's or KLayout's DRC deck
and 666 devices matching in LVS. Its other checks passed but goals, which holds
dff_ppc_1's 16-site goal open (signoff/pending), so signoff's last line was
SIGNOFF OPEN. The whole run took 1275 s, 830 s of it characterisation.

The farthest point from a tap is a row end, one tap distance along from a tap in
the neighbouring row and one row height across. Between the first and the last
row tapcell puts one tap in each row, at 18.4 um in the even rows and at 32.2 um in
the odd ones.

The LEF of inv_1 and buf_2 gives the gate area on A and every output's diffusion
area (section Antenna areas), so check_antennas judges each net's wire against them. The
library has no antenna diode, so the flow cannot repair an antenna violation, and
a violation stops the block. There is one extraction, with the RC figures of
ORFS's sky130hd platform, so the ss corner is timed with the slow Liberty over
nominal wire parasitics.
