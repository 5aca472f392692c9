read_db $::env(ROUTED_ODB)

# The flow's 6_final.v leaves out every physical-only cell, antenna diodes
# too, so the netlist for simulation is written here with all of them.
write_verilog $::env(ROUTED_VERILOG)

puts "antenna_violations = [check_antennas]"
