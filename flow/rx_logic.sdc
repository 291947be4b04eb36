# Receive logic constraints

# Demux clock
create_clock -name clk250 -period 4.0 [get_ports clk250]

# On-chip variation at the slow and fast corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sort the inputs: demux data, the asynchronous reset and the register bus
set data_ports [get_ports {data[*]}]
set bus_ports {}
foreach port [all_inputs -no_clocks] {
    if {![string match {data*} [get_full_name $port]] && [get_full_name $port] ne "rst_n"} {
        lappend bus_ports $port
    }
}

# The register bus and the outputs face registers on clk250 behind a clock
# tree like this one, so their quarter period counts from the mean clock
# arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk250]
set_input_delay 1.0 {*}$outside $bus_ports
set_output_delay 1.0 {*}$outside [all_outputs]

# The demux changes data near the falling edge of clk250. These are its
# earliest and latest change after the clk250 rise at the logic's pins,
# rounded outward to 10 ps, and tests/demux_order.tcl fails where the demux
# leaves them.
# Earliest: 2.067 ns, tests/demux_order.tcl ff (build/tests/demux/ff)
set data_delay_min 2.06
# Latest: 2.636 ns, tests/demux_order.tcl ss (build/tests/demux/ss)
set data_delay_max 2.64
set_input_delay -min $data_delay_min -clock clk250 $data_ports
set_input_delay -max $data_delay_max -clock clk250 $data_ports

# rst_n is asserted at any time and released through the reset
# synchroniser, so it keeps a bound of one period and no hold check
set_input_delay 0.0 -clock clk250 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
