current_design geltrimlna_trim
source /opt/signoff/sdc.tcl

set period 20.0
set half [expr {$period / 2}]
set budget 4.0

# The host lowers sen_n at least half an sclk period before the first rising
# sclk and raises it at least half a period after the last rising sclk, with
# sclk low (SPI mode 0), so the strobe clock puts both sen_n edges on falling
# sclk edges.
create_clock -name sclk -period $period [get_ports sclk]
create_clock -name strobe -period [expr {2 * $period}] \
    -waveform [list $half [expr {3 * $half}]] [get_ports sen_n]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The host changes sdi at falling sclk. It releases rst_n with sen_n high and
# sclk low, which is modelled as 2 to 6 ns after a falling sclk.
set sclk_edge [at_mean_arrival sclk]
set strobe_edge [at_mean_arrival strobe]
set_input_delay {*}$sclk_edge -clock_fall -max $budget [get_ports sdi]
set_input_delay {*}$sclk_edge -clock_fall -min 0.0 [get_ports sdi]
set_input_delay {*}$sclk_edge -clock_fall -max [expr {$budget + 2}] [get_ports rst_n]
set_input_delay {*}$sclk_edge -clock_fall -min 2.0 [get_ports rst_n]
set_output_delay {*}$sclk_edge -max $budget [get_ports sdo]
set_output_delay {*}$sclk_edge -min 0.0 [get_ports sdo]
set_output_delay {*}$strobe_edge -max $budget [get_ports {pd bias[*] tank[*]}]
set_output_delay {*}$strobe_edge -min 0.0 [get_ports {pd bias[*] tank[*]}]
