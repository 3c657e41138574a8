# Event clocks of tdc_ctrl, one conversion at the slow corner (ns)
current_design tdc_ctrl

# conversion timing
# A sample frame is 100 ns (10 MS/s). The speed bench reads a 75 ns conversion at slow
# (extracted array, clean-clone run of commit b6b4201), of which about 12 ns are the end
# phase and re-arm, so the eight decisions come about 7.9 ns apart. We run VALID at 13
# edges a frame (7.69 ns), slightly faster, so that every clock pair repeats each frame.
# One delay-cell period is 3.24 ns at slow and 2.68 ns at fast (startup bench, schematic,
# same run).
set sample 100.0
set decision [expr {$sample / 13.0}]
set cell_slow 3.24
set cell_fast 2.68

set end_in [expr {8 * $decision}]
set end_a [expr {$end_in + $cell_slow}]
set end_d [expr {$end_a + 2 * $cell_slow}]

# event clocks
create_clock -name valid -period $decision -waveform [list 0 [expr {$decision / 2}]] [get_ports valid]
create_clock -name sampled -period $sample -waveform [list 0 $end_d] [get_ports sampled]
create_clock -name timeout -period $sample -waveform [list 0 $end_d] [get_ports timeout]
create_clock -name enda -period $sample -waveform [list $end_a [expr {$end_d + $cell_slow}]] [get_ports enda]
create_clock -name endd -period $sample -waveform [list $end_d [expr {$end_d + 3 * $cell_slow}]] [get_ports endd]


# A time-out that starts a lone-edge conversion clocks start_toggle and timed_out on one
# edge, so their hold check stays. In a sampled conversion it comes three cell periods
# after PH, long after busy has settled, so we drop setup between the two start clocks.
set_false_path -setup -from [get_clocks sampled] -to [get_clocks timeout]
set_false_path -setup -from [get_clocks timeout] -to [get_clocks sampled]

# A second edge can meet the time-out at any instant, because the two come from different
# inputs. The time-out flop then takes either the lone edge or the sample, and both read
# with the right sign, so UP, DN and SAMPLED get no timing check into it. UP keeps its
# check into lone_up, where it has been steady for the whole time-out.
set_false_path -from [get_ports {up down}] -to [get_pins {timed_out*/D}]
set_false_path -from [get_clocks sampled] -to [get_pins {timed_out*/D}]

# VALID is idle at a start, because its last edge came before the previous end phase.
# Its thirteenth edge in a frame lands on the start, so we drop that removal check.
set_false_path -hold -from [get_clocks {sampled timeout}] -to [get_clocks valid]

# comparator and delay-cell inputs
# OUTP settles 300 ps (fast) to 460 ps (slow) ahead of VALID in the comparator bench
# (schematic, valid_after_output_ps, run on commit 5d6094d). We take 170 ps to cover the
# wires. After decisions 1 to 7 OUTP holds until DLY drops CLKC, a cell period after VALID.
set_input_delay -max [expr {$decision - 0.17}] -clock valid [get_ports outp]
set_input_delay -min $cell_fast -clock valid [get_ports outp]

# last decision
# The eighth decision drops CLKC through step[8], the enable that closes its own latch, so
# OUTP falls 0.665 ns after VALID at fast and 1.320 ns at slow instead of a cell period later.
# We time that latch's hold from its own closing edge, which carries the corner. OUTP falls
# at least 0.18 ns after CLKC at the comparator (fine, coarse and speed benches at fast,
# schematic, clean-clone run of commit 6a30807, read by tools/outp_hold.py), and the gate
# and buffer from step[8] to CLKC only add to that.
set reset_to_outp 0.18

set last_latch [get_cells {code[0]$_DLATCH_N_}]
if {[llength $last_latch] != 1} {
  error "no code latch of the eighth decision (code\[0\])"
}
set last_input [get_pins -of_objects $last_latch -filter "name == D"]
set earlier_inputs {}
foreach latch [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtn*"] {
  if {[get_full_name $latch] ne [get_full_name $last_latch]} {
    lappend earlier_inputs [get_pins -of_objects $latch -filter "name == D"]
  }
}
if {[llength $earlier_inputs] != 7} {
  error "expected seven earlier code latches, found [llength $earlier_inputs]"
}

# The code latches close on the rising step bit that the same VALID edge sets. We put a
# clock on their enables so that OpenSTA times OUTP into them, and add it only once the
# tree is built. Added earlier, it makes TritonCTS buffer the step nets as clock nets,
# and repair_timing then aborts on an assertion in OpenSTA.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set enables [get_pins -of_objects [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtn*"] \
    -filter "name == GATE_N"]
  create_generated_clock -name decision -source [get_ports valid] -divide_by 1 \
    -add -master_clock valid $enables

  set_input_delay -min $reset_to_outp -clock decision -add_delay [get_ports outp]
  set_false_path -hold -from [get_clocks valid] -to $last_input
  set_false_path -hold -from [get_clocks decision] -to $earlier_inputs
}
set_input_delay -max $cell_slow -clock valid [get_ports dly]
set_input_delay -min $cell_fast -clock valid [get_ports dly]
set_input_delay -max 0.5 -clock timeout [get_ports {up down}]
set_input_delay -min 0.0 -clock timeout [get_ports {up down}]

# asynchronous inputs
# RST_N and RANGE come from the buck controller's own clock. No event clock edge falls near
# the release of RST_N, and RANGE is loaded at ENDD while the converter sleeps, so we keep
# a bound on their spread into the registers instead of a clocked check.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {rst_n range_in}] -to [all_registers]
set_false_path -hold -from [get_ports {rst_n range_in}]

# outputs into the analog blocks
# The plates, ENDIN and CLKC must follow the event that moves them within one cell period,
# so the DAC settles in the second period before CLKC rises again. CLKC gets a further
# period after DLY. ARM, RANGE_Q, RSTTOP and DONE only have to settle before the next
# sample.
set_max_delay $cell_slow -to [get_ports {dp[*] dn[*] endin clkc}]
set_max_delay [expr {2 * $cell_slow}] -from [get_ports dly] -to [get_ports clkc]
set_output_delay -max 0.0 -clock sampled [get_ports {arm range_q rsttop done}]
set_output_delay -min 0.0 -clock sampled [get_ports {arm range_q rsttop done}]

# A code bit reaches its plate only through the AND with its own step bit, which is low
# while the latch is open, so nothing passes an open latch to a plate.
set_false_path -through [get_pins -of_objects [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtn*"] \
  -filter "direction == output"] -to [get_ports {dp[*] dn[*]}]

# result
# DOUT, OVR and RNG must settle before ENDD raises DONE.
set_output_delay -max 0.0 -clock endd [get_ports {dout[*] ovr rng}]
set_output_delay -min 0.0 -clock endd [get_ports {dout[*] ovr rng}]

# drivers and loads
# VALID, ENDA and ENDD arrive through the clock buffers of the top level. The other inputs
# come straight from analog blocks, whose edges we bound at 0.4 ns (an assumed value).
# Every output drives a buffer next to its block, about 2 fF of pin and 3 fF of wire.
set_input_transition 0.4 [get_ports {rst_n range_in sampled timeout up down outp dly}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports valid]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports {enda endd}]
set_load 0.005 [all_outputs]

# 5% derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
