# inputs from the Makefile's block target
foreach name {EBRIX_ODB EBRIX_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "antennas.tcl: $name is not set"
  }
}
set report $::env(EBRIX_REPORT)
file delete -force $report

read_db $::env(EBRIX_ODB)

# input pins with a gate area: with none, check_antennas has no ratio to exceed
set gate_pins 0
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    foreach mterm [$master getMTerms] {
      if { [$mterm getIoType] eq "INPUT" && [$mterm hasDefaultAntennaModel] } {
        incr gate_pins
      }
    }
  }
}

set violations [check_antennas -report_file [file rootname $report].rpt]
if { $violations != [ant::antenna_violation_count] } {
  error "antennas.tcl: check_antennas gave $violations nets, its count is [ant::antenna_violation_count]"
}

set lines [list "antenna_violations = $violations" "antenna_gate_pins = $gate_pins"]
set stream [open $report.part w]
puts $stream [join $lines "\n"]
close $stream
file rename -force $report.part $report
puts [join $lines "\n"]
