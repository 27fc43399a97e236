source [file join [file dirname [info script]] slice.tcl]

# Lower left corner on the osm_dh row at 52.92 um, clear of every TopMetal2
# strap, so that no grid via of any layer lies over the slice.
osm_slice::place puf 50.88 52.92 R0
