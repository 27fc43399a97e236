# The slice is a block, so the platform's tapcell step cuts the rows around
# it and pdngen draws neither followpins nor via stacks over it: the race on
# its Metal2 to Metal4 stays clear of the grid. Its Metal1 rails are joined
# to the followpins' ends on Metal1 after pdngen instead.

source [file join [file dirname [info script]] straps.tcl]

namespace eval osm_slice {
  proc find { name } {
    set inst [[ord::get_db_block] findInst $name]
    if { $inst eq "NULL" } {
      error "osm_slice: no instance $name"
    }
    if { ![[$inst getMaster] isBlock] } {
      error "osm_slice: $name is a [[$inst getMaster] getName], not a block"
    }
    return $inst
  }

  # lower left corner in um, on a site of an osm_dh row so that the rails lie
  # on the followpins
  proc place { name x y orient } {
    set block [ord::get_db_block]
    set inst [find $name]
    set dbu [$block getDbUnitsPerMicron]
    set x [expr {round($x * $dbu)}]
    set y [expr {round($y * $dbu)}]
    set on_row 0
    foreach row [$block getRows] {
      if { [[$row getSite] getName] ne "osm_dh" } { continue }
      set box [$row getBBox]
      set step [[$row getSite] getWidth]
      if { [$box yMin] == $y && $x >= [$box xMin]
           && ($x - [$box xMin]) % $step == 0 } {
        set on_row 1
      }
    }
    if { !$on_row } {
      error "osm_slice: ($x, $y) is not a site of an osm_dh row"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus LOCKED
    puts "osm_slice: $name at $x $y $orient"
  }

  # Metal1 power shapes that run the block's whole width, placed:
  # {net {x0 y0 x1 y1}}
  proc rails { inst } {
    set master [$inst getMaster]
    lassign [$inst getLocation] x y
    set rails {}
    foreach mterm [$master getMTerms] {
      if { [$mterm getSigType] ni {POWER GROUND} } { continue }
      set net [[$inst findITerm [$mterm getName]] getNet]
      if { $net eq "NULL" } {
        error "osm_slice: [$inst getName]/[$mterm getName] is on no net"
      }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          if { [[$box getTechLayer] getName] ne "Metal1" } { continue }
          if { [$box xMin] > 0 || [$box xMax] < [$master getWidth] } { continue }
          set shape [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
          foreach placed [osm_straps::placed [list $shape] $master $x $y [$inst getOrient]] {
            lappend rails [list $net $placed]
          }
        }
      }
    }
    if { [llength $rails] == 0 } {
      error "osm_slice: [$inst getName] has no Metal1 rail across its width"
    }
    return $rails
  }

  # nearest end of a Metal1 special wire of net on the rail's span in y,
  # left (side -1) or right (side 1) of x; empty if there is none
  proc followpin_end { net y0 y1 x side } {
    set best {}
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if { [$wire isVia] || [[$wire getTechLayer] getName] ne "Metal1" } { continue }
        if { [$wire yMin] != $y0 || [$wire yMax] != $y1 } { continue }
        if { $side < 0 && [$wire xMax] <= $x } {
          if { $best eq "" || [$wire xMax] > $best } { set best [$wire xMax] }
        } elseif { $side > 0 && [$wire xMin] >= $x } {
          if { $best eq "" || [$wire xMin] < $best } { set best [$wire xMin] }
        }
      }
    }
    return $best
  }

  proc bridge { name } {
    set inst [find $name]
    set layer [[ord::get_db_tech] findLayer Metal1]
    foreach rail [rails $inst] {
      lassign $rail net box
      lassign $box x0 y0 x1 y1
      set left [followpin_end $net $y0 $y1 $x0 -1]
      set right [followpin_end $net $y0 $y1 $x1 1]
      if { $left eq "" || $right eq "" } {
        error "osm_slice: no [$net getName] followpin on both sides of $name at y $y0 to $y1"
      }
      set swire [odb::dbSWire_create $net ROUTED]
      foreach { from to } [list $left $x0 $x1 $right] {
        if { $to > $from } {
          odb::dbSBox_create $swire $layer $from $y0 $to $y1 FOLLOWPIN
        }
      }
      puts "osm_slice: [$net getName] rail $y0 to $y1 joined from $left to $right"
    }
  }
}
