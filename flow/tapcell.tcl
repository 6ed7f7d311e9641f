# Kotile tap columns

# Tie every row with slice_tap, since Kotile cells carry no well ties
# (Kotile architecture, Cells)
namespace eval ::kotile {
  variable tap_master slice_tap
}

# Read the tie distance from the template
proc ::kotile::tie_distance {template} {
  if {![file exists $template]} {
    error "tapcell: template $template is missing; run `make template` first"
  }
  if {[catch {package require json}]} {
    error "tapcell: the Tcl package json (tcllib) is missing; it reads $template"
  }
  set handle [open $template r]
  set text [read $handle]
  close $handle
  if {[catch {::json::json2dict $text} data]} {
    error "tapcell: template $template is not JSON: $data"
  }
  if {![dict exists $data tie distance]} {
    error "tapcell: template $template has no tie distance (tie.distance)"
  }
  set distance [dict get $data tie distance]
  if {![string is double -strict $distance] || $distance <= 0} {
    error "tapcell: tie distance in $template is not a positive number: '$distance'"
  }
  return $distance
}

# Derive the column pitch from the tie distance
#
# The kit allows tie.distance (the least of LU.a and LU.b) from any
# transistor to a tie. Taps stand every 2 x distance less the tap's width
# along a row, so no transistor is farther than the distance from one.
proc ::kotile::column_pitch {template tap_width} {
  set pitch [expr {2.0 * [::kotile::tie_distance $template] - $tap_width}]
  if {$pitch < 2.0 * $tap_width} {
    error "tapcell: tie distance in $template leaves no room between taps"
  }
  return $pitch
}

# Derive tapcell's -distance from the column pitch
#
# OpenROAD's tapcell puts a tap every 2 x -distance along a row (rounded down
# to whole taps) and staggers neighbouring rows by -distance, so -distance is
# half the pitch; two rows that share an NWell hold a tie every -distance,
# and the top and bottom rows take one every -distance on their own.
proc ::kotile::tap_distance {template tap_width} {
  return [expr {[::kotile::column_pitch $template $tap_width] / 2.0}]
}

# Place the taps
proc ::kotile::place_taps {} {
  variable tap_master
  if {![info exists ::env(KOTILE_TEMPLATE)] || $::env(KOTILE_TEMPLATE) eq ""} {
    error "tapcell: KOTILE_TEMPLATE is not set; flow/config.mk names build/template.json"
  }
  set master [[ord::get_db] findMaster $tap_master]
  if {$master eq "NULL"} {
    error "tapcell: no LEF master $tap_master; ADDITIONAL_LEFS must hold Kotile's LEF"
  }
  set tap_width [ord::dbu_to_microns [$master getWidth]]
  set template $::env(KOTILE_TEMPLATE)
  set pitch [::kotile::column_pitch $template $tap_width]
  set distance [::kotile::tap_distance $template $tap_width]
  puts "tapcell: tie distance [::kotile::tie_distance $template] um from $template"
  puts "tapcell: $tap_master ($tap_width um) at most every $pitch um along a row, -distance $distance"
  tapcell -tapcell_master $tap_master -distance $distance
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq $tap_master} {
      incr count
    }
  }
  if {$count == 0} {
    error "tapcell: no $tap_master placed"
  }
  puts "tapcell: $count $tap_master placed"
}

# Place the taps unless ::kotile::procedures_only was set before sourcing;
# the unit tests set it to try the procedures alone
if {![info exists ::kotile::procedures_only]} {
  ::kotile::place_taps
}
