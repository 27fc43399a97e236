source [file join [file dirname [info script]] straps.tcl]
set conflicts [osm_straps::clear]
if { [llength $conflicts] > 0 } {
  error "osm_straps: still on a via stack after legalisation: $conflicts"
}
