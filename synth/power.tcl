# Liberty power estimate of the synthesised control with the activity of a bench run
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design akipipe_ctrl
create_clock -name clk -period 62.5 [get_ports clk]
read_vcd -scope akipipe_ctrl_cosim/control $::env(VCD)
report_power -digits 6
