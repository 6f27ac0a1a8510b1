read_db $::env(RESULTS_DIR)/6_final.odb

# ANTENNAS
check_antennas -report_file antennas.rpt

# CELLS BY TYPE
set counts [dict create]
foreach instance [[ord::get_db_block] getInsts] {
  dict incr counts [[$instance getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
  puts "cell $master [dict get $counts $master]"
}

# ROUTED NETLIST
# Fill and tap cells are left out, because they have no signal pins and their kit subcircuits hold
# no device. Decap and diode cells stay, since they load the supply and the nets they sit on.
write_verilog -remove_cells {sky130_fd_sc_hd__fill_* sky130_fd_sc_hd__tapvpwrvgnd_1} $::env(ROUTED_VERILOG)
