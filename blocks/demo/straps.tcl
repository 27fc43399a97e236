# Keeps cells that carry Metal2 and up over their rails (osm_pufsw_2 crosses
# its middle rail on Metal2 and Metal3) off the power grid's via stacks, which
# pdngen drops on every followpin under a strap before any cell is placed.
# A cell in conflict is moved along its row to the nearest clear site, made
# FIRM, and the rest are legalised around it. A block (the slice) is never
# moved here: it is placed fixed before the grid, and check reports it.

namespace eval osm_straps {
  variable space 210   ;# Metal2 to Metal5 spacing, dbu

  proc upper_shapes { master } {
    set shapes {}
    set boxes [$master getObstructions]
    foreach mterm [$master getMTerms] {
      foreach mpin [$mterm getMPins] {
        lappend boxes {*}[$mpin getGeometry]
      }
    }
    foreach box $boxes {
      set layer [$box getTechLayer]
      if { $layer eq "NULL" || [$layer getType] ne "ROUTING" } { continue }
      if { [$layer getRoutingLevel] < 2 } { continue }
      lappend shapes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
    return $shapes
  }

  proc grid_vias { } {
    set vias {}
    foreach net [[ord::get_db_block] getNets] {
      if { ![$net isSpecial] } { continue }
      foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
          if { [$wire isVia] } {
            lappend vias [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]
          }
        }
      }
    }
    return $vias
  }

  # master shapes placed at x y in orientation orient
  proc placed { shapes master x y orient } {
    set width [$master getWidth]
    set height [$master getHeight]
    set out {}
    foreach shape $shapes {
      lassign $shape x0 y0 x1 y1
      switch $orient {
        R0   { set box [list $x0 $y0 $x1 $y1] }
        MX   { set box [list $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]] }
        MY   { set box [list [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1] }
        R180 { set box [list [expr {$width - $x1}] [expr {$height - $y1}] \
                             [expr {$width - $x0}] [expr {$height - $y0}]] }
        default { error "osm_straps: orientation $orient of [$master getName] is not handled" }
      }
      lassign $box bx0 by0 bx1 by1
      lappend out [list [expr {$bx0 + $x}] [expr {$by0 + $y}] [expr {$bx1 + $x}] [expr {$by1 + $y}]]
    }
    return $out
  }

  proc conflicts { boxes vias } {
    variable space
    set count 0
    foreach box $boxes {
      lassign $box x0 y0 x1 y1
      foreach via $vias {
        lassign $via vx0 vy0 vx1 vy1
        if { $x0 < $vx1 + $space && $vx0 < $x1 + $space
             && $y0 < $vy1 + $space && $vy0 < $y1 + $space } {
          incr count
        }
      }
    }
    return $count
  }

  # cells in conflict after the move, as a list of names
  proc clear { {max_sites 200} } {
    set block [ord::get_db_block]
    set vias [grid_vias]
    if { [llength $vias] == 0 } {
      error "osm_straps: the block has no power grid vias to keep clear of"
    }
    set core [$block getCoreArea]
    set moved 0
    foreach inst [$block getInsts] {
      set master [$inst getMaster]
      if { [$master isBlock] } { continue }
      set shapes [upper_shapes $master]
      if { [llength $shapes] == 0 } { continue }
      lassign [$inst getLocation] x y
      set orient [$inst getOrient]
      if { [conflicts [placed $shapes $master $x $y $orient] $vias] == 0 } { continue }
      set site [[$master getSite] getWidth]
      set found 0
      for { set step 1 } { $step <= $max_sites && !$found } { incr step } {
        foreach sign { -1 1 } {
          set nx [expr {$x + $sign * $step * $site}]
          if { $nx < [$core xMin] || $nx + [$master getWidth] > [$core xMax] } { continue }
          if { [conflicts [placed $shapes $master $nx $y $orient] $vias] == 0 } {
            $inst setLocation $nx $y
            $inst setPlacementStatus FIRM
            puts "osm_straps: [$inst getName] moved from $x to $nx"
            incr moved
            set found 1
            break
          }
        }
      }
      if { !$found } {
        error "osm_straps: no clear site for [$inst getName] within $max_sites sites"
      }
    }
    if { $moved > 0 } {
      detailed_placement
      set violations [check_placement -verbose]
      if { $violations > 0 } {
        error "osm_straps: $violations placement violations after the moves"
      }
    }

    # later legalisation (clock tree, repair) must not move them back
    foreach inst [$block getInsts] {
      if { ![[$inst getMaster] isBlock] && [llength [upper_shapes [$inst getMaster]]] > 0 } {
        $inst setPlacementStatus FIRM
      }
    }
    return [check]
  }

  proc check { } {
    set vias [grid_vias]
    set bad {}
    foreach inst [[ord::get_db_block] getInsts] {
      set master [$inst getMaster]
      set shapes [upper_shapes $master]
      if { [llength $shapes] == 0 } { continue }
      lassign [$inst getLocation] x y
      if { [conflicts [placed $shapes $master $x $y [$inst getOrient]] $vias] > 0 } {
        lappend bad [$inst getName]
      }
    }
    return $bad
  }
}
