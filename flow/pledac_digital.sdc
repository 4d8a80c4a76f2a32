# pledac_digital: clk at 200 MHz, cal_clk at 12.5 MHz

create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name cal_clk -period 80.0 [get_ports cal_clk]
set_clock_uncertainty 0.05 [all_clocks]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clock_buffer delay from clk to the latch row, 50% to 50%, as the latch_tran
# bench gave it on the schematic at 81e9608 (ss_cold rise 234.4 ps, ff_hot fall 171.7 ps)
set buffer_slow_rise_ns 0.234
set buffer_fast_fall_ns 0.172

# drive and loads
set clk_outputs [get_ports {therm[*] bin[*]}]
set cal_outputs [get_ports {trim[*] cal_sel[*] ref_sel cmp_clk cal_done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $clk_outputs
set_load 0.020 $cal_outputs

# The latches take therm and bin 0.5 ns before the falling edge reaches them,
# and hold them from the rising edge at clock_buffer's output plus 0.2 ns.
# Setup is judged against the fast buffer and hold against the slow one.
set_output_delay -clock clk -clock_fall -max [expr {0.5 - $buffer_fast_fall_ns}] $clk_outputs
set_output_delay -clock clk -min [expr {-($buffer_slow_rise_ns + 0.2)}] -add_delay $clk_outputs

# code from a register on clk
set_input_delay -clock clk -max 1.0 [get_ports {code[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {code[*]}]

# comparator, strap and trim side, a quarter of cal_clk
set_input_delay -clock cal_clk -max 20.0 [get_ports {cmp_out cal_bypass}]
set_input_delay -clock cal_clk -min 1.0 [get_ports {cmp_out cal_bypass}]
set_output_delay -clock cal_clk -max 20.0 $cal_outputs
set_output_delay -clock cal_clk -min 0.0 $cal_outputs

# cal_bypass is held by a latch that is open while rst_n is low. No clock
# reaches that latch, so its paths are untimed. The strap must be steady while
# rst_n rises, and the sequencer reads it two cal_clk edges later.

# rst_n is released through a pledac_sync in each domain
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

# cal_done enters clk through a two-flop synchroniser. The clocks are
# asynchronous, so the crossing keeps a one-period bound with no hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks cal_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cal_clk] -to [get_clocks clk]

# Only rst_n goes from clk to cal_clk, into cal_clk's own reset synchroniser.
set_false_path -from [get_clocks clk] -to [get_clocks cal_clk]
