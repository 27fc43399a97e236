source [file join [file dirname [info script]] slice.tcl]
osm_slice::bridge puf
