# ==============================================================================
# check_supplies.tcl   Supply pins left off VDD and VSS
# ==============================================================================

read_db $::env(FINAL_ODB)

set expected [dict create POWER VDD GROUND VSS]
set open 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set kind [[$iterm getMTerm] getSigType]
    if { ![dict exists $expected $kind] } {
      continue
    }
    set net [$iterm getNet]
    if { $net eq "NULL" || [$net getName] ne [dict get $expected $kind] } {
      puts "open supply pin: [$inst getName]/[[$iterm getMTerm] getName]"
      incr open
    }
  }
}
puts "open_supply_pins = $open"
