# Mapping onto an Otdrift library

# Take the paths from the environment
set liberty $::env(MAP_LIBERTY)
set top $::env(MAP_TOP)

# Read the cells and the RTL
yosys read_liberty -lib $liberty
yosys read_verilog $::env(MAP_RTL)
yosys hierarchy -check -top $top
yosys proc
yosys write_json $::env(MAP_PORTS)

# Synthesise and map
# The design has no flops, so dfflibmap is not run. A design with flops needs
# `yosys dfflibmap -liberty $liberty` here, ahead of abc.
yosys synth -flatten -top $top
yosys abc -liberty $liberty
yosys opt_clean -purge

# Buffer outputs driven straight by an input
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# Write the netlist under its own name, so the testbench can hold both modules
yosys rename $top ${top}_mapped
yosys write_verilog -noattr -noexpr $::env(MAP_NETLIST)
yosys write_json $::env(MAP_JSON)
