# Botbuf mode and trim decoder supply pins

set block [ord::get_db_block]
set met2 [[ord::get_db_tech] findLayer met2]
set bottom [[$block getDieArea] yMin]

# Run each met2 strap down to the bottom edge and make its first micron the pin
foreach name {vdd vss} {
    set net [$block findNet $name]
    set strap ""
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if { [$box getTechLayer] eq $met2 && ![$box isVia] } {
                if { $strap eq "" || [$box yMin] < [$strap yMin] } {
                    set strap $box
                }
            }
        }
    }
    if { $strap eq "" } {
        utl::error FLW 1 "net $name has no met2 strap"
    }
    set x0 [$strap xMin]
    set x1 [$strap xMax]
    odb::dbSBox_create [$strap getSWire] $met2 $x0 $bottom $x1 [$strap yMin] STRIPE

    set term [odb::dbBTerm_create $net $name]
    $term setIoType INOUT
    $term setSigType [$net getSigType]
    set pin [odb::dbBPin_create $term]
    $pin setPlacementStatus FIRM
    odb::dbBox_create $pin $met2 $x0 $bottom $x1 [expr {$bottom + [ord::microns_to_dbu 1.0]}]
    $net setSpecial
    puts "power pin $name on met2 at x [ord::dbu_to_microns [expr {($x0 + $x1) / 2}]] um"
}
