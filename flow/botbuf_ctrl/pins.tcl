# Botbuf mode and trim decoder pins

set die [[ord::get_db_block] getDieArea]
set ::pin_width  [ord::dbu_to_microns [$die xMax]]
set ::pin_height [ord::dbu_to_microns [$die yMax]]

# Place each pin on a routing track, 1 um deep from the edge
# Pins sit four met2 tracks (1.84 um) or three met3 tracks (2.04 um) apart, above the 1.5 um
# that the level above needs between its wires.
proc place_row { names layer edge first step } {
    set width $::pin_width
    set height $::pin_height
    set position $first
    foreach name $names {
        switch $edge {
            bottom { place_pin -pin_name $name -layer $layer -location [list $position 0.5] -pin_size {0.28 1.0} }
            top    { place_pin -pin_name $name -layer $layer -location [list $position [expr {$height - 0.5}]] -pin_size {0.28 1.0} }
            right  { place_pin -pin_name $name -layer $layer -location [list [expr {$width - 0.5}] $position] -pin_size {1.0 0.3} }
        }
        set position [expr {$position + $step}]
    }
}

# Inputs on the bottom, left to right
place_row {mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0} met2 bottom 1.61 1.84

# Outputs on the right, bottom to top
place_row {pd_n pd sink source dac5 dac5_n dac4 dac4_n dac3 dac3_n dac2 dac2_n dac1 dac1_n dac0 dac0_n} \
    met3 right 3.06 2.04

# Mode outputs on the top, right of the supply pins
place_row {quiet quiet_n} met2 top 12.65 1.84
