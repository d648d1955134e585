# supply nets carry the cells' own pin names
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
# global_connect passes over dont_touch instances, which would leave the cells that keep.tcl marks
# off the supply nets and fail LVS; lift the mark for the connection and set it again
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept $inst
    $inst setDoNotTouch 0
  }
}
global_connect
foreach inst $kept {
  $inst setDoNotTouch 1
}

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# core grid: followpins on the cells' 0.48 um met1 rails; met4 and met5 on their own tracks
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {core} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {core} -layer {met4} -width {1.6} -pitch {20.24} -offset {5.06}
add_pdn_stripe -grid {core} -layer {met5} -width {1.6} -pitch {20.4} -offset {5.1}
add_pdn_connect -grid {core} -layers {met1 met4}
add_pdn_connect -grid {core} -layers {met4 met5}
