current_design daric_ctrl

# clock
set period 10000.0
create_clock -name mclk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports mclk]
set_clock_uncertainty -setup 0.25 [get_clocks mclk]
set_clock_uncertainty -hold 0.1 [get_clocks mclk]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# inputs
# rst_n and st_req come from logic that also changes on the falling edge of mclk. The minimum input
# delay of zero takes no credit for that logic's own clock latency, so the flow pads these inputs for hold.
set inputs [get_ports {rst_n st_req}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {mclk rst_n st_req}]
set_input_delay -clock mclk -clock_fall -max 2.0 $inputs
set_input_delay -clock mclk -clock_fall -min 0.0 $inputs

# outputs
# tst_en and tst_pol must settle while phase 1 still holds at the injector, which ends two clock
# generator steps (18 ns at least) after mclk falls. The budget counts back from the next falling edge.
set phase1_tail 18.0
set_load 0.01 [all_outputs]
set_output_delay -clock mclk -clock_fall -max [expr {$period - $phase1_tail}] [get_ports {tst_en tst_pol}]
set_output_delay -clock mclk -clock_fall -min 0.0 [get_ports {tst_en tst_pol}]

# valid is taken where smp falls, a few gate delays after mclk rises
set_output_delay -clock mclk -max 1.0 [get_ports valid]
set_output_delay -clock mclk -min 0.0 [get_ports valid]
