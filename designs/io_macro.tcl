# OpenSTA timing of the I/O macro for otdrift paths
# The caller sets library, netlist, design, transition, load and pairs.
read_liberty $library
read_verilog $netlist
link_design $design

# Side inputs are tied in the netlist rather than held by set_case_analysis,
# because OpenSTA still merges the slew of a held side arc into the output.
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

# report each path for both input edges
foreach pair $pairs {
    lassign $pair from to
    foreach edge {rise fall} {
        puts "otdrift-path $from $to $edge"
        report_checks -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to] \
            -format json
    }
}
puts "otdrift-end"
