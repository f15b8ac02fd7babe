# ==============================================================================
# sh_ctrl.sdc          Clocks, I/O budgets and exceptions of sh_ctrl
# ==============================================================================

current_design sh_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set clk_period 100.0

# ck2 rises half a period after ck1, and each clock falls 1 ns before the other rises
create_clock -name ck1 -period $clk_period -waveform {0.0 49.0} [get_ports ck1]
create_clock -name ck2 -period $clk_period -waveform {50.0 99.0} [get_ports ck2]
set_clock_transition 0.1 [all_clocks]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_input_transition 0.1 [get_ports {tm[0] tm[1] rst_n}]

# tm has no timing to ck1 and enters through a two-stage synchroniser, so its
# path into the first stage is false.
set_false_path -from [get_ports {tm[0] tm[1]}]

# rst_n asserts asynchronously and is released through reset_pipe, so only the
# synchronised reset is checked for recovery and removal.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set phase_outputs [get_ports {ph1 ph1b ph1e ph1eb ph2 ph2b cp1 cp1b cp2 cp2b}]
set test_outputs  [get_ports {tmu tmub tmo tmob tmb tmbb}]

# Every output drives a 0.3 pF class switch gate through its buf_16
set_load 0.3 [all_outputs]

# A new mode starts on a ck1 rising edge and must reach the test switches
# before ck1 falls, 49 ns later.
set_output_delay -max 51.0 -clock ck1 $test_outputs
set_output_delay -min 0.0  -clock ck1 $test_outputs

# The phase outputs are the clocks themselves, gated and buffered, and the
# switches have no capture edge for them. Their order and overlap are set by
# delay_ph1 and the ph1 feedback into ph2, and are checked in the transistor
# benches, so they carry no output budget here.
set_false_path -to $phase_outputs
