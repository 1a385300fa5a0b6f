# Botbuf mode and trim decoder pins

# Place each pin on a routing track, 1 um deep from the edge
# The inputs sit two met3 tracks (1.36 um) apart. The outputs sit two met2 tracks (0.92 um)
# apart, because the level above runs one straight met2 wire down from each at that pitch.
proc place_row { names layer edge first step } {
    set position $first
    foreach name $names {
        switch $edge {
            bottom { place_pin -pin_name $name -layer $layer -location [list $position 0.5] -pin_size {0.28 1.0} }
            left   { place_pin -pin_name $name -layer $layer -location [list 0.5 $position] -pin_size {1.0 0.3} }
        }
        set position [expr {$position + $step}]
    }
}

# Inputs on the left, top to bottom
place_row {mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0} met3 left 13.94 -1.36

# Outputs on the bottom, left to right in the order of the DAC below
place_row {pd_n pd sink source dac5 dac5_n dac4 dac4_n dac3 dac3_n dac2 dac2_n dac1 dac1_n dac0 dac0_n} \
    met2 bottom 1.15 0.92

# Mode outputs on the bottom, four tracks clear of the outputs and left of the supply pins
place_row {quiet quiet_n} met2 bottom 16.79 1.84
