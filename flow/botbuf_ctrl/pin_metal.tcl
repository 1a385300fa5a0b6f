# Botbuf mode and trim decoder pin metal

# Draw each signal pin's box as wiring of its net
# The router may reach a pin at its inner edge, and the GDS keeps pin boxes on their own
# datatype, so the label would sit on no drawn metal and float in LVS. The DEF writer keeps
# special wiring only on special nets, so each pin's net is marked special.
set block [ord::get_db_block]
foreach term [$block getBTerms] {
    set net [$term getNet]
    if { [$net getSigType] ne "SIGNAL" } {
        continue
    }
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    foreach pin [$term getBPins] {
        foreach box [$pin getBoxes] {
            odb::dbSBox_create $wire [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax] STRIPE
        }
    }
}
