* buf_drive: output drive of ebrix_sc7t__buf_2 (Magic-extracted, from `signoff extract`)
* beside sky130_fd_sc_hd__buf_2 (the kit's netlist), tt, 25 C, 1.80 V.
* Pull-down: A low, X held at 0.90 V; pull-up: A high, X held at 0.90 V.
* Run: make drive-buf (ngspice -b in build/drive-buf, the kit's spinit and one thread in .spiceinit).
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ROOT/build/extracted/ebrix_sc7t__buf_2.spice"
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
vdd vdd 0 1.8
* ours, pulling down and pulling up
xon  alo  xn  vdd 0 ebrix_sc7t__buf_2
xop  ahi  xp  vdd 0 ebrix_sc7t__buf_2
* the kit's
xkn  alo 0 0 vdd vdd xkn sky130_fd_sc_hd__buf_2
xkp  ahi 0 0 vdd vdd xkp sky130_fd_sc_hd__buf_2
vahi ahi 0 1.8
valo alo 0 0
von xn 0 0.9
vop xp 0 0.9
vkn xkn 0 0.9
vkp xkp 0 0.9
.control
op
* a source's current is positive into its + node: the pull-down draws it out of X,
* the pull-up pushes it in
let in_ours = -i(von)*1e6
let ip_ours = i(vop)*1e6
let in_kit = -i(vkn)*1e6
let ip_kit = i(vkp)*1e6
let rn = in_ours/in_kit
let rp = ip_ours/ip_kit
* hand calculation: current in proportion to the output devices' total width,
* ours N 2 x 0.52 um and P 2 x 0.79 um, the kit's N 2 x 0.65 um and P 2 x 1.00 um
let wn = (2*0.52)/(2*0.65)
let wp = (2*0.79)/(2*1.00)
echo "pull_down_ours_uA = $&in_ours"
echo "pull_up_ours_uA = $&ip_ours"
echo "pull_down_hd_uA = $&in_kit"
echo "pull_up_hd_uA = $&ip_kit"
echo "ratio_down = $&rn"
echo "ratio_up = $&rp"
echo "width_ratio_down = $&wn"
echo "width_ratio_up = $&wp"
quit
.endc
.end
