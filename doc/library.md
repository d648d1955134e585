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
device in one finger. Delay, slew, capacitance and energy tables come with the
characteriser.
