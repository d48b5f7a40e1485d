set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every port first gets the host budget of 20% of the period
set host_delay [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_input_delay $host_delay -clock clk [all_inputs -no_clocks]
set_output_delay $host_delay -clock clk [all_outputs]

# the macro's pins from make timing, in ns from its CLK pin (setup and hold of CE, WE, A and D,
# then clock to Q min and max)
set macro_timing {
  typ  {-0.041 0.130 -0.034 0.130 -0.013 0.130 -0.041 0.130 1.027 1.114}
  slow {-0.060 0.194 -0.057 0.194 -0.035 0.194 -0.060 0.194 1.714 1.842}
  fast {-0.030 0.104 -0.024 0.101 -0.006 0.104 -0.030 0.104 0.731 0.799}
  sf   {-0.053 0.163 -0.050 0.159 -0.031 0.163 -0.053 0.163 1.374 1.472}
  fs   {-0.048 0.162 -0.045 0.162 -0.015 0.162 -0.048 0.162 1.325 1.440}
}

# worst of the corners, the largest setup and hold and the widest clock to Q
set pins {ce we a d}
foreach pin $pins {
  set setup($pin) -1e9
  set hold($pin) -1e9
}
set q_min 1e9
set q_max -1e9
foreach {corner row} $macro_timing {
  foreach pin $pins {setup_time hold_time} [lrange $row 0 7] {
    set setup($pin) [expr {max($setup($pin), $setup_time)}]
    set hold($pin) [expr {max($hold($pin), $hold_time)}]
  }
  set q_min [expr {min($q_min, [lindex $row 8])}]
  set q_max [expr {max($q_max, [lindex $row 9])}]
}

# CE's real setup is the precharge's lead: the bitlines are precharged only while CLK is low with
# CE high. make ce_lead found 0.532 ns at slow (the first read after RDY, every bitline from VSS)
# the shortest lead with a right read and 150 mV at SAE, longer than at sf; 0.55 ns is kept here
set ce_lead 0.55
set setup(ce) [expr {max($setup(ce), $ce_lead)}]

# the clk port stands for the macro's CLK pin, so the sequencer's own clock tree counts
# against it on the output setup and the Q hold checks
foreach {pin pattern} {ce ce we we a a[*] d d[*]} {
  set_output_delay -clock clk -max $setup($pin) [get_ports $pattern]
  set_output_delay -clock clk -min [expr {-$hold($pin)}] [get_ports $pattern]
}
set_input_delay -clock clk -max $q_max [get_ports {q[*]}]
set_input_delay -clock clk -min $q_min [get_ports {q[*]}]

# rdy is asynchronous and feeds only the first synchroniser flop. The bound keeps that wire
# short, so the flop has the rest of the cycle to resolve.
set_input_delay 0 -clock clk [get_ports rdy]
set_max_delay 2 -ignore_clock_latency -from [get_ports rdy]
set_false_path -hold -from [get_ports rdy]
