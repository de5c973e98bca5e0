current_design rolid_decoder

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set data_inputs [get_ports {code[*] dem_en}]
set sel_outputs [get_ports {sel_a[*] sel_b[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# driver input (lv inverter and hv level-shift pull-down, 24 fF) and the wire to it
set_load 0.05 $sel_outputs

# Budgets count from the clk port, not from the decoder's own clock tree. The drivers' ck comes
# from the same port through the clock buffer, so the tree's latency is a real part of the delay
# to sel and must stay in every path.

# code and dem_en come from a rising-clk register of the transmitter's logic, which takes
# 1.5 ns for its own clock tree, clock to output and wires; the rest is the full-period stage
set_input_delay -max 1.5 -clock clk $data_inputs
set_input_delay -min 0.1 -clock clk $data_inputs

# rst_n is released by the chip's reset synchroniser on the rising clk; the retime register
# sees its recovery at the falling clk, half a period later, so the release gets 1 ns
set_input_delay -max 1.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.1 -clock clk [get_ports rst_n]

# Setup of sel: the drivers need their data 1.08 ns after the falling clk at the latest (ss_hot,
# the worst of the five corners, data through a kit buf_4); sel's wire takes 0.01 ns of that.
set_output_delay -max 0.93 -clock clk $sel_outputs

# Hold of sel: the ck pulse that takes sel ends at most 0.42 + 0.59 ns after the rising clk.
# sel changes after the falling clk, 2 ns later; the -1.1 ns minimum asks sel to hold past the
# end of the pulse with 0.09 ns to spare.
set_output_delay -min -1.1 -clock clk $sel_outputs
