* inv_drive: output drive of ebrix_sc7t__inv_1 (Magic-extracted, from `signoff extract`)
* beside sky130_fd_sc_hd__inv_1 (the kit's netlist), tt, 25 C, 1.80 V.
* Pull-down: A high, Y held at 0.90 V; pull-up: A low, Y held at 0.90 V.
* Run: make drive-inv (ngspice -b in build/drive-inv, the kit's spinit and one thread in .spiceinit).
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ROOT/build/extracted/ebrix_sc7t__inv_1.spice"
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
vdd vdd 0 1.8
* ours, pulling down and pulling up
xon  ahi  yon  vdd 0 ebrix_sc7t__inv_1
xop  alo  yop  vdd 0 ebrix_sc7t__inv_1
* the kit's
xkn  ahi 0 0 vdd vdd ykn sky130_fd_sc_hd__inv_1
xkp  alo 0 0 vdd vdd ykp sky130_fd_sc_hd__inv_1
vahi ahi 0 1.8
valo alo 0 0
von yon 0 0.9
vop yop 0 0.9
vkn ykn 0 0.9
vkp ykp 0 0.9
.control
op
* a source's current is positive into its + node: the pull-down draws it out of Y,
* the pull-up pushes it in
let in_ours = -i(von)*1e6
let ip_ours = i(vop)*1e6
let in_kit = -i(vkn)*1e6
let ip_kit = i(vkp)*1e6
let rn = in_ours/in_kit
let rp = ip_ours/ip_kit
echo "pull_down_ours_uA = $&in_ours"
echo "pull_up_ours_uA = $&ip_ours"
echo "pull_down_hd_uA = $&in_kit"
echo "pull_up_hd_uA = $&ip_kit"
echo "ratio_down = $&rn"
echo "ratio_up = $&rp"
quit
.endc
.end
