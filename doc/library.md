# ebrix_sc7t datasheet

ebrix_sc7t is a 7-track SKY130 library: cell height 2.38 um (7 x 0.34 um), site
ebrix_sc7t_site 0.46 x 2.38 um, met1 rails 0.48 um wide centred on the top
(VPWR) and bottom (VGND) edges, one nwell edge at y = 1.095 um, pfet_01v8_hvt
pull-ups. Each table names the run that made its figures.

## Area

Run: `signoff run signoff/ebrix_sc7t.toml` (the lvs figure CELL.area_um2, from the
boundary), commit 64ac03b, in `bash .ci/run` on a clean clone. The kit's figures
are SIZE in sky130_fd_sc_hd's LEF (libs.ref/sky130_fd_sc_hd/lef), height 2.72 um.

| ebrix_sc7t cell | sites | width x height (um) | area (um2) | kit cell | width x height (um) | area (um2) | ours / kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | 3 | 1.38 x 2.38 | 3.2844 | sky130_fd_sc_hd__inv_1 | 1.38 x 2.72 | 3.754 | 0.875 |
| ebrix_sc7t__tap_1 | 1 | 0.46 x 2.38 | 1.0948 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.46 x 2.72 | 1.2512 | 0.875 |

inv_1 needs three sites. Its one finger with a contacted source and drain is
0.680 um of diffusion in the drawn GDS (x 0.565 to 1.245 um): two licons of
0.17 um, licon.11's 0.055 um twice, the 0.15 um gate and licon.5a's 0.04 um at
each end. With diff/tap.3's half spacing of 0.135 um at each side that is
0.950 um, over the 0.92 um of two sites.

## Devices

| cell | N device | P device | strip between the rows |
| --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | nfet_01v8 W 0.52 L 0.15 um | pfet_01v8_hvt W 0.79 L 0.15 um | 0.60 um (N diffusion top 0.755, P diffusion bottom 1.355) |
| sky130_fd_sc_hd__inv_1 | nfet_01v8 W 0.65 L 0.15 um | pfet_01v8_hvt W 1.00 L 0.15 um | |

The N width is bound by diff/tap.9 (0.34 um to the nwell at 1.095) and by licon.14
(0.19 um to the gate contact); the P width by the gate contact's 0.235 um to P
diffusion and by poly.8 plus half of poly.2 at the VPWR edge.

## Drive

Run: `make drive` (bench/inv_drive.sp: ngspice 45, tt, 25 C, 1.80 V, input at a
rail, output held at 0.90 V), commit 64ac03b. Ours is the netlist that
`signoff extract` writes; the kit's is its sky130_fd_sc_hd.spice.

| figure | ebrix_sc7t__inv_1 | sky130_fd_sc_hd__inv_1 | ours / kit | hand calculation (W ratio) |
| --- | --- | --- | --- | --- |
| pull-down current (uA) | 203.2 | 263.0 | 0.773 | 0.52 / 0.65 = 0.800 |
| pull-up current (uA) | 87.0 | 109.2 | 0.797 | 0.79 / 1.00 = 0.790 |

The simulated ratios lie within 3.5% of the width ratios, so neither figure is off
by a factor or swapped between the pull-up and the pull-down. inv_1 drives about
0.8 of the kit's inv_1: the 2.38 um height holds no 0.65 um N and 1.00 um P
device in one finger. Delay, slew, capacitance and energy are in section Timing and
power.

## Timing and power

Run: `make liberty JOBS=3` (ngspice 45: 16 transients and 6 operating points in 4
ngspice sessions, 26 s on 3 workers), commit 0510844, corners tt_025C_1v80 and
ss_100C_1v60. The comparison rows come from
`python -m ebrix.char.compare tt_025C_1v80 ss_100C_1v60` at the same commit. The
kit's figures are sky130_fd_sc_hd__inv_1's in sky130_fd_sc_hd's Liberty of the same
corner (libs.ref/sky130_fd_sc_hd/lib).

The characteriser simulates the netlist that `signoff extract` writes, with the
kit's models (libs.tech/combined, section tt or ss). Each input is a straight ramp
from rail to rail in the input slew divided by 0.6. Delay is taken at 50% of the
supply and slew from 20% to 80%, as each Liberty header states. One transient per
input slew holds seven copies of the cell, one per load, each with its own supply
sources, and carries a rising and then a falling input edge. Internal energy is
the supplies' energy over an edge's window less leakage and, where the output
rises, less the load's C V^2. The kit splits the load's C V^2 between its rise and
fall tables, so the table below compares the sum of rise and fall. Input
capacitance is the input's charge over the swing. Leakage is the power of every
source, supplies and inputs, at gmin 1e-15.

### Table index

The input slews are sky130_fd_sc_hd__inv_1's tt index at both corners, 0.01 to
1.5 ns. The kit's largest load, 0.1813 pF, would take inv_1's rising output slew to
2.41 ns at tt and 3.35 ns at ss, past the 1.5 ns max_transition of every pin. The
largest load is therefore the load at which the slowest output slew, at the 10 ps
input slew, reaches 1.5 ns. It is interpolated between the kit's loads in one probe
transient and rounded down to three digits, and it is also the output's
max_capacitance. The kit's loads that lie at least a factor of 1.2 below it fill the
rest of the table when there are six of them, as at tt. At ss only five are, so the
loads there are a geometric series from 0.0005 pF to the largest.

| corner | loads (pF) | largest load (pF) |
| --- | --- | --- |
| tt_025C_1v80 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.112 | 0.112 |
| ss_100C_1v60 | 0.0005, 0.001166, 0.00272, 0.006344, 0.0148, 0.03451, 0.0805 | 0.0805 |

### Beside sky130_fd_sc_hd__inv_1

The tt points lie on the kit's grid. The kit's ss index differs from ours, so its ss
figures, marked (i), are interpolated bilinearly in its tables.

| corner | input slew (ns) | load (pF) | figure | ebrix_sc7t__inv_1 | sky130_fd_sc_hd__inv_1 | ours / kit |
| --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 0.05313 | 0.003565 | delay, output rising (ps) | 74.31 | 56.63 | 1.312 |
| tt_025C_1v80 | 0.05313 | 0.003565 | delay, output falling (ps) | 43.69 | 41.05 | 1.064 |
| tt_025C_1v80 | 0.05313 | 0.003565 | output slew, rising (ps) | 61.85 | 40.42 | 1.530 |
| tt_025C_1v80 | 0.05313 | 0.003565 | output slew, falling (ps) | 28.92 | 25.35 | 1.141 |
| tt_025C_1v80 | 0.05313 | 0.003565 | internal energy, rise plus fall (fJ) | 4.785 | 5.419 | 0.883 |
| tt_025C_1v80 | 0.2823 | 0.02542 | delay, output rising (ps) | 384.2 | 279.9 | 1.372 |
| tt_025C_1v80 | 0.2823 | 0.02542 | delay, output falling (ps) | 222.5 | 202.4 | 1.099 |
| tt_025C_1v80 | 0.2823 | 0.02542 | output slew, rising (ps) | 350.6 | 225.9 | 1.552 |
| tt_025C_1v80 | 0.2823 | 0.02542 | output slew, falling (ps) | 168 | 147.7 | 1.137 |
| tt_025C_1v80 | 0.2823 | 0.02542 | internal energy, rise plus fall (fJ) | 4.913 | 4.871 | 1.009 |
| tt_025C_1v80 | | | input capacitance, rising (fF) | 2.025 | 2.39 | 0.847 |
| tt_025C_1v80 | | | input capacitance, falling (fF) | 2.025 | 2.214 | 0.915 |
| ss_100C_1v60 | 0.05313 | 0.00272 | delay, output rising (ps) | 86.72 | 69.3 (i) | 1.251 |
| ss_100C_1v60 | 0.05313 | 0.00272 | delay, output falling (ps) | 54.33 | 59.23 (i) | 0.917 |
| ss_100C_1v60 | 0.05313 | 0.00272 | output slew, rising (ps) | 71.86 | 52.26 (i) | 1.375 |
| ss_100C_1v60 | 0.05313 | 0.00272 | output slew, falling (ps) | 34.28 | 36.88 (i) | 0.930 |
| ss_100C_1v60 | 0.05313 | 0.00272 | internal energy, rise plus fall (fJ) | 4.068 | 5.041 (i) | 0.807 |
| ss_100C_1v60 | 0.2823 | 0.0148 | delay, output rising (ps) | 358.6 | 277.2 (i) | 1.294 |
| ss_100C_1v60 | 0.2823 | 0.0148 | delay, output falling (ps) | 232.5 | 243.2 (i) | 0.956 |
| ss_100C_1v60 | 0.2823 | 0.0148 | output slew, rising (ps) | 293.9 | 210.9 (i) | 1.394 |
| ss_100C_1v60 | 0.2823 | 0.0148 | output slew, falling (ps) | 155.3 | 154.7 (i) | 1.004 |
| ss_100C_1v60 | 0.2823 | 0.0148 | internal energy, rise plus fall (fJ) | 4.027 | 4.733 (i) | 0.851 |
| ss_100C_1v60 | | | input capacitance, rising (fF) | 1.979 | 2.306 | 0.858 |
| ss_100C_1v60 | | | input capacitance, falling (fF) | 1.979 | 2.174 | 0.910 |

inv_1's falling output is within 15% of the kit's at both corners, in line with its
0.52 um N device against the kit's 0.65 um (section Devices). Its rising output is
25 to 37% slower in delay and 37 to 55% in slew, more than the P widths (0.79 against
1.00 um) explain. The kit's own tables are quicker on the rising side than its drive
currents suggest: at tt, at the 10 ps input slew and 0.06789 pF, the kit's rise to
fall slew ratio is 1.82, while its pull-down to pull-up current ratio from
`make drive` is 2.41. For inv_1 the same two ratios are 2.41 and 2.34. Part of the
gap may thus lie in how the kit's Liberty was made; the cause was not investigated.
inv_1's internal energy is 0.81 to 1.01 of the kit's and its input capacitance 0.85
to 0.92.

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

block/sampler holds every row cell. It is combinational until the library has a
flip-flop: q is d inverted in reversed bit order, e echoes d, and id is the
constant 1010. Its SDC times the ports against a virtual clock of 2.0 ns with
0.5 ns of input and of output delay. Synthesis maps it to ebrix_sc7t's cells
only; the resizer then replaces synthesis's 20 buffers by 48 buf_2 at the ports.
repair_design and CTS run, but repair_design finds nothing to mend and CTS finds
no clock net.

`make block` runs the flow from a clean build/block/sampler and then
block/result.py. It stops with a message when FLOW_HOME or PDK_ROOT is missing or
when a cell's LEF, GDS or Liberty is absent. It fails when the detailed router
leaves a violation, when the router's report and its metric disagree or cannot be
read, and when a point of a row lies farther from a tap that ties its well than
LU.2 and LU.3 allow (15 um, read from the kit's Magic tech file). A well strip is
shared by two rows, so a tap in the neighbouring row counts, one row height away.
signoff's routed check is the block's LVS: ORFS's own `make lvs` fails as
installed.

Run: `taskset -c 0,1 make test` (`make block` with NUM_CORES=2, then pytest and
signoff), commit 2b91e2f. Tools: OpenROAD 26Q2, Yosys 0.69, KLayout 0.30.8.
Timing figures are OpenSTA's at tt_025C_1v80 with OpenRCX parasitics.

| figure | value |
| --- | --- |
| flow wall time, 2 cores (s) | 34 |
| die area (um2) | 853.9 (27.60 x 30.94 um) |
| core area (um2) | 394.1 (18.40 x 21.42 um, 40 sites by 9 rows) |
| utilisation of the core | 71.4% |
| cells | 48 buf_2, 16 inv_1, 4 tie_1, 5 tap_1, 19 fill_1, 42 fill_2 |
| wire length after detailed routing (um) | 575 |
| detailed router violations | 0 |
| nets with an antenna violation | 0 |
| worst setup slack, worst hold slack (ns) | 0.694, 1.209 |
| farthest point of a row from a tap of its well (um) | 14.004 |

In the same run signoff's routed check found every row cell as now drawn, no
violation in Magic's or KLayout's DRC deck and 328 devices matching in LVS, and
signoff's last line was SIGNOFF PASS. The whole `make test` took 65 s.

The farthest point from a tap is a row end, one tap distance along from a tap in
the neighbouring row and one row height across. Between the first and the last
row tapcell puts a tap every two tap distances, so in this 18.4 um core the odd
rows hold no tap of their own. The library has no antenna diode, so the flow
cannot repair an antenna violation and only reports the count.
