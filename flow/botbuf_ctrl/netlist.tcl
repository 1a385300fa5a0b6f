# Botbuf mode and trim decoder netlist with supply pins

read_db $::env(RESULTS_DIR)/6_final.odb

# Leave out the fill and tap cells, which hold no devices
set empty {}
foreach master [[ord::get_db] getLibs] {
    foreach cell [$master getMasters] {
        if { [string match sky130_fd_sc_hd__fill_* [$cell getName]] ||
             [$cell getName] eq "sky130_fd_sc_hd__tapvpwrvgnd_1" } {
            lappend empty [$cell getName]
        }
    }
}
write_verilog -include_pwr_gnd -remove_cells $empty $::env(NETLIST)
