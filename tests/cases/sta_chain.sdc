# A retention controller's sequence in a 40 ns frame: CLK high from 0 to
# 10 ns, the A pulse from 20 to 22 ns, B rising b_after_a ns after A falls
# and falling 3 ns later, RESTORE rising 9 ns before A rises and falling
# 1 ns after A falls. OpenSTA checks RESTORE's non-sequential setup against
# the A edge of its own launch, so its rise is given against A rising.
create_clock -name clk -period 40 -waveform {0 10} [get_ports CLK]
create_clock -name scan -period 40 -waveform {20 22} [get_ports A]

set_input_delay -clock clk 2 [get_ports D]
set_input_delay -clock scan -clock_fall 1 [get_ports SI]
set_input_delay -clock scan -clock_fall -min $b_after_a [get_ports B]
set_input_delay -clock scan -clock_fall -max [expr {$b_after_a + 3}] [get_ports B]
set_input_delay -clock scan -max -9 [get_ports RESTORE]
set_input_delay -clock scan -clock_fall -min 1 -add_delay [get_ports RESTORE]
set_load 0.005 [get_ports {Q SO}]
