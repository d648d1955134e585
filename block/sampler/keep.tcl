# remove_buffers and repair_timing would take out the design's own buffer and inverters, and
# repair_tie_fanout its tie cell: every one of them in the synthesised netlist comes from
# sampler.v, which infers nothing but registers, so each is kept as it is
foreach master {ebrix_sc7t__inv_1 ebrix_sc7t__buf_2 ebrix_sc7t__tie_1} {
  set cells [get_cells -filter "ref_name == $master" *]
  if { [llength $cells] == 0 } {
    error "keep.tcl: the synthesised netlist has no $master"
  }
  set_dont_touch $cells
  puts "keep.tcl: [llength $cells] $master kept"
}
