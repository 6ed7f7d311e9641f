# Kotile placement padding: one site beside side metal
#
# Kotile cells bring pins and pass-through metal to their sides, where a kit
# cell placed flush would break M1.b (design review, DR-7). Every Kotile cell
# with metal on a side, slice_tap included, gets one site of padding on each
# side. OpenROAD keeps padding in memory only, so flow/config.mk gives this
# script to every ORFS step that legalises placement.

namespace eval ::kotile {}

# List the Kotile masters with side metal
proc ::kotile::side_metal_masters {} {
  if {![info exists ::env(KOTILE_CELLS)] || [llength $::env(KOTILE_CELLS)] == 0} {
    error "padding: KOTILE_CELLS is not set; flow/config.mk lists Kotile's cells"
  }
  set db [ord::get_db]
  set masters {}
  foreach name $::env(KOTILE_CELLS) {
    set master [$db findMaster $name]
    if {$master eq "NULL"} {
      error "padding: no LEF master $name; ADDITIONAL_LEFS must hold Kotile's LEF"
    }
    set width [$master getWidth]
    set boxes [$master getObstructions]
    foreach mterm [$master getMTerms] {
      # Rails meet the kit's rails at every side, so only signal metal counts
      if {[$mterm getSigType] in {POWER GROUND}} {
        continue
      }
      foreach mpin [$mterm getMPins] {
        lappend boxes {*}[$mpin getGeometry]
      }
    }
    foreach box $boxes {
      if {[$box getTechLayer] eq "NULL"} {
        continue
      }
      if {[$box xMin] <= 0 || [$box xMax] >= $width} {
        lappend masters $name
        break
      }
    }
  }
  return $masters
}

# Pad the Kotile masters
proc ::kotile::pad_side_metal {} {
  set masters [::kotile::side_metal_masters]
  if {[llength $masters] == 0} {
    puts "padding: no Kotile cell has metal on its sides"
    return
  }
  set_placement_padding -masters $masters -left 1 -right 1
  puts "padding: one site each side of [join $masters {, }]"
}

# Check the padding after placement
proc ::kotile::check_padding {} {
  set padded [::kotile::side_metal_masters]
  set block [ord::get_db_block]
  set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
  set rows [dict create]
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    dict lappend rows [$box yMin] [list [$box xMin] [$box xMax] [[$inst getMaster] getName] [$inst getName]]
  }
  set faults {}
  dict for {y cells} $rows {
    set cells [lsort -integer -index 0 $cells]
    for {set index 1} {$index < [llength $cells]} {incr index} {
      lassign [lindex $cells [expr {$index - 1}]] left_x0 left_x1 left_master left_name
      lassign [lindex $cells $index] right_x0 right_x1 right_master right_name
      if {$left_master ni $padded && $right_master ni $padded} {
        continue
      }
      if {$right_x0 - $left_x1 < $site_width} {
        lappend faults "$left_name ($left_master) and $right_name ($right_master)"
      }
    }
  }
  if {[llength $faults] > 0} {
    error "padding: [llength $faults] pairs closer than one site: [join $faults {; }]"
  }
  puts "padding: every padded cell keeps one site from its neighbours"
}

if {![info exists ::kotile::procedures_only]} {
  ::kotile::pad_side_metal
}
