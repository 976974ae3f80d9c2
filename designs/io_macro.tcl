# OpenSTA timing of the I/O macro for otdrift paths
# The caller sets library, netlist, design, transition, load and starts.
# Each start is {input {outputs} {inputs held low} {{instance pin output} ...}}.
read_liberty $library
read_verilog $netlist
link_design $design

set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

# report each path for both input edges
foreach start $starts {
    lassign $start from ends holds held_arcs

    # Hold the other inputs low as the deck does, so that each mux when is
    # judged at the deck's side levels. Case analysis alone still merges the
    # slew of a held side arc into the output pin, so every arc whose input
    # stays still in the deck is disabled as well.
    foreach port $holds {
        set_case_analysis 0 [get_ports $port]
    }
    foreach arc $held_arcs {
        lassign $arc instance pin output
        set_disable_timing -from $pin -to $output [get_cells $instance]
    }

    foreach to $ends {
        foreach edge {rise fall} {
            puts "otdrift-path $from $to $edge"
            report_checks -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to] \
                -format json
        }
    }

    # release the holds before the next input
    foreach port $holds {
        unset_case_analysis [get_ports $port]
    }
    foreach arc $held_arcs {
        lassign $arc instance pin output
        unset_disable_timing -from $pin -to $output [get_cells $instance]
    }
}
puts "otdrift-end"
