# Serial trim register (rtl/trimreg.v): timing constraints for the ORFS run.
# sclk up to 10 MHz from the probe card / bench controller; the load strobe sen
# (falling edge) clocks the shadow register and is treated as its own clock.
current_design trimreg

set clk_period 100.0
create_clock -name sclk -period $clk_period [get_ports sclk]
create_clock -name sen  -period [expr 2 * $clk_period] [get_ports sen]
set_clock_groups -asynchronous -group {sclk} -group {sen}

# sdi set up half a period before the rising sclk; sdo read by the next rising sclk
set_input_delay  [expr 0.5 * $clk_period] -clock sclk [get_ports sdi]
set_input_delay  [expr 0.5 * $clk_period] -clock sclk [get_ports sen]
set_output_delay [expr 0.2 * $clk_period] -clock sclk [get_ports sdo]
# static controls into the analog block: loaded by sen, no timing path out of the tile
set_false_path -to [get_ports {trim[*] mux_sel[*] div4_en buf_en}]
set_false_path -from [get_ports rst_n]
