set clk_period 8.0

create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay 1.6 -clock clk [get_ports {CLEAR SI}]
set_output_delay 1.6 -clock clk [get_ports {COUNT[*] SO}]

# A, B and RESTORE are pulsed with CLK held low, and SLEEP changes only
# between those pulses, so no path from them meets a CLK edge.
set_false_path -from [get_ports {A B RESTORE SLEEP}]
set_false_path -to [get_ports SO]
