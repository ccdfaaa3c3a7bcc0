# CDL of the routed logic's final Verilog netlist, for LVS against its GDS
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_verilog $::env(FINAL_VERILOG)
link_design $::env(DESIGN_NAME)

# Supplies
# The Verilog netlist has no supply pins, so we tie every cell's VDD and VSS by name and
# make ports of both nets, as the power grid labels them in the layout.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set block [ord::get_db_block]
foreach name {VDD VSS} {
  odb::dbBTerm_create [$block findNet $name] $name
}

write_cdl -masters $::env(CDL_FILE) $::env(LVS_NETLIST)
