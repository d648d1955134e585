# inputs from the Makefile's block target, one corner a run
foreach name {EBRIX_CORNER EBRIX_LIBERTY EBRIX_RESULTS EBRIX_DESIGN EBRIX_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "timing.tcl: $name is not set"
  }
}
set corner $::env(EBRIX_CORNER)
set results $::env(EBRIX_RESULTS)
set report $::env(EBRIX_REPORT)
file delete -force $report

# the final design at this corner
set_cmd_units -time ns
read_liberty $::env(EBRIX_LIBERTY)
read_verilog $results/6_final.v
link_design $::env(EBRIX_DESIGN)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
# after CTS the clock tree is built: time it as routed, as the flow's final report does
set clocks [get_clocks -quiet -filter is_virtual==false *]
if { [llength $clocks] } {
  set_propagated_clock $clocks
}

set libraries [get_libs *]
if { [llength $libraries] != 1 } {
  error "timing.tcl: [llength $libraries] libraries read, not one"
}

# drivers without parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
set unannotated 0
foreach line [split $text "\n"] {
  if { $line eq "" || [regexp {^Found \d+ (partially )?unannotated drivers\.$} $line] } {
    continue
  }
  # a port drives its own net; a tie cell's unused output drives none and has nothing to annotate
  set name [string trim $line]
  set pin [get_pins -quiet $name]
  if { $pin eq "" } {
    if { [get_ports -quiet $name] eq "" } {
      error "timing.tcl: report_parasitic_annotation named $name, no pin or port"
    }
    incr unannotated
  } elseif { [get_nets -quiet -of_objects $pin] ne "NULL" } {
    incr unannotated
  }
}

# endpoints without a required time
sta::redirect_string_begin
check_setup -unconstrained_endpoints
set text [string trim [sta::redirect_string_end]]
if { $text eq "" } {
  set unconstrained 0
} elseif { ![regexp {^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$} $text -> unconstrained] } {
  error "timing.tcl: check_setup said: $text"
}

# worst slack; with no timed path worst_slack would give infinity
foreach {kind delay} {setup max hold min} {
  if { [llength [find_timing_paths -path_delay $delay -group_path_count 1]] == 0 } {
    error "timing.tcl: no $kind path is timed"
  }
  set slack($kind) [worst_slack -$delay]
}

# clock skew: the latest arrival of the clock's rise at a register clock pin less the earliest,
# through the built tree (the library's registers are all positive edge); a pin's arrival is the
# latest of every clock that reaches it, so each pin must have one clock
set clock_pins [all_registers -clock_pins]
if { [llength $clock_pins] == 0 } {
  error "timing.tcl: no register has a clock pin"
}
set earliest ""
set latest ""
foreach pin $clock_pins {
  set reaching [llength [get_property $pin clocks]]
  if { $reaching != 1 } {
    error "timing.tcl: $reaching clocks reach [get_full_name $pin], not one"
  }
  set early [get_property $pin arrival_min_rise]
  set late [get_property $pin arrival_max_rise]
  foreach arrival [list $early $late] {
    if { ![string is double -strict $arrival] || abs($arrival) > 1e6 } {
      error "timing.tcl: the clock's arrival at [get_full_name $pin] is $arrival"
    }
  }
  if { $earliest eq "" || $early < $earliest } {
    set earliest $early
  }
  if { $latest eq "" || $late > $latest } {
    set latest $late
  }
}

set lines [list \
  "corner = $corner" \
  "library = [get_name [lindex $libraries 0]]" \
  "unannotated_drivers = $unannotated" \
  "unconstrained_endpoints = $unconstrained" \
  "setup_slack_ns = [format %.17g $slack(setup)]" \
  "hold_slack_ns = [format %.17g $slack(hold)]" \
  "clock_skew_ns = [format %.17g [expr {$latest - $earliest}]]"]
set stream [open $report.part w]
puts $stream [join $lines "\n"]
close $stream
file rename -force $report.part $report
puts [join $lines "\n"]
