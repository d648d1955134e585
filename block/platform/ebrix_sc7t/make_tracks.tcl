# tracks.toml is the one routing grid of ebrix_sc7t; ebrix's own reader turns it into make_tracks lines
set track_lines [exec $::env(EBRIX_PYTHON) $::env(PLATFORM_DIR)/tracks.py $::env(EBRIX_TRACKS)]
foreach line [split $track_lines "\n"] {
  puts $line
  eval $line
}

# every routing layer needs a grid, or the router has no tracks there
set block [ord::get_db_block]
foreach layer [[ord::get_db_tech] getLayers] {
  if { [$layer getType] == "ROUTING" && [$block findTrackGrid $layer] == "NULL" } {
    error "make_tracks: $::env(EBRIX_TRACKS) gives no tracks for routing layer [$layer getName]"
  }
}
