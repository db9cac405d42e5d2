# ckld among the half-word pins, so the output register sits beside its clock
set lane_pins {}
for {set bit 0} {$bit < 8} {incr bit} { lappend lane_pins "hw\[$bit\]" }
lappend lane_pins ckld
for {set bit 8} {$bit < 16} {incr bit} { lappend lane_pins "hw\[$bit\]" }
lappend lane_pins run

set_io_pin_constraint -group -order -region bottom:* -pin_names $lane_pins
