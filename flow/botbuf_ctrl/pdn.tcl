# Botbuf mode and trim decoder power grid

# Connect every cell to vdd and vss
add_global_connection -net vdd -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power vdd -ground vss

# Rails on met1 and one strap pair on met2
# met4 is the MIM top plate's layer in the neighbouring blocks, so the grid stops at met2.
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# Keep the strap pair at the right end of the core, where it meets the bottom edge right of
# the signal pins. The offset is to the first strap's centre line.
add_pdn_stripe -grid grid -layer met2 -width 0.8 -pitch 8.28 -spacing 1.96 -offset 20.01 \
    -number_of_straps 1
add_pdn_connect -grid grid -layers {met1 met2}
