# ------------------------------------------------------------------------------------------------
# rx_logic.sdc: rx_logic at ck250, 250 MHz
# ------------------------------------------------------------------------------------------------
if {![info exists ::clock_tree_built]} { set ::clock_tree_built 0 }

# ---------------------------------------------------------------- clock
# ck250 from div4. The uncertainty covers ck250's jitter and the div4 output's duty error.
create_clock -name clk -period 4.000 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {$::clock_tree_built} { set_propagated_clock [get_clocks clk] }

# ---------------------------------------------------------------- derate
# 5 % on cells and nets, early and late, at every corner.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
set inputs_data [get_ports {d[*]}]
set inputs_bus  [get_ports {addr[*] wdata[*] we}]
set outputs_bus [get_ports {rdata[*]}]
set outputs_status [get_ports {locked path_odd matched[*] early[*] late[*] cal_busy cal_fail[*]
                               train_busy train_fail}]
set outputs_trim   [get_ports {tc[*] cb[*] tr[*]}]
set outputs_word [get_ports {word[*] word_valid}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {d[*] addr[*] wdata[*] we rst_n}]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- deser data
# d[15:0] changes between 2.021 and 2.930 ns after ck250 rises at the clk port: the deser bench's
# d_change_min_ns and d_change_max_ns at slow (2.036, 2.930) and fast (2.021, 2.855), the two
# corners timed here, from the clean-clone CI run of commit c0c1bb6. The delays count from the
# ideal edge at the port, so the capture flops see the propagated tree's latency on top.
set_input_delay -clock clk -max 2.930 $inputs_data
set_input_delay -clock clk -min 2.021 $inputs_data

# ---------------------------------------------------------------- register bus and status
# A host on ck250 beside the lane, its flops clocked as the logic's own: the budgets count from
# the mean clock arrival at the logic's registers (at_mean_arrival: -clock clk before the tree,
# a reference pin after it). The host drives addr, wdata and we from its flops (clock to q and
# a buffer): they arrive from 0.2 to 0.6 ns after the edge. rdata and the status outputs must
# be valid 1.6 ns before the next edge and hold 0 ns after it. tc, cb and tr set the analog
# trims, which the logic waits on for TRIM_SETTLE or TRAIN_SETTLE cycles and no flop samples:
# they must settle 0.5 ns before the next edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 0.6 $inputs_bus
set_input_delay  {*}$outside -min 0.2 $inputs_bus
set_output_delay {*}$outside -max 1.6 [concat $outputs_bus $outputs_status]
set_output_delay {*}$outside -min 0.0 [concat $outputs_bus $outputs_status]
set_output_delay {*}$outside -max 0.5 $outputs_trim
set_output_delay {*}$outside -min 0.0 $outputs_trim

# ---------------------------------------------------------------- reset
# rst_n asserts asynchronously and is released synchronously upstream on a ck250 edge: its
# release is timed like a bus input, from 0.2 to 1.6 ns (recovery and removal at the flops).
set_input_delay {*}$outside -max 1.6 [get_ports rst_n]
set_input_delay {*}$outside -min 0.2 [get_ports rst_n]

# ---------------------------------------------------------------- word interface on ck125
# A consumer on ck125 samples word and word_valid as ck125 rises (they change as it falls); its
# flops take 0.3 ns of setup and 0.1 ns of hold at the port. ck125 is a divider's own output,
# where a generated clock stops the tree builder, so it is created once the tree is built; until
# then the outputs carry the same budget against clk.
if {$::clock_tree_built} {
  create_generated_clock -name ck125_out -source [get_ports clk] -divide_by 2 [get_ports ck125]
  set_propagated_clock [all_clocks]
  set_output_delay -clock ck125_out -max  0.3 $outputs_word
  set_output_delay -clock ck125_out -min -0.1 $outputs_word
} else {
  set_output_delay -clock clk -max  0.3 $outputs_word
  set_output_delay -clock clk -min -0.1 $outputs_word
}
